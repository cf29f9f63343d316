# Tap layout generator

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
for folder in (HERE.parent, HERE):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import densetap.design as design
import tap_blocks as blocks
from tap_blocks import STUB, STUB_SPACE, db, snap

CELL = "tap"
GAP = 1.0
WELL_GAP = 2.0
CAP_GAP = 1.8
TRACK = 0.2
TRACK_PITCH = 0.5
TRACK_SPACE = 0.5
TRACK_LENGTH = 0.8
CHANNEL_TOP = -0.8
CRITICAL = ("a_", "o_", "nx_")
SIDE_GROUPS = ("attenuator", "lattice", "follower")

# Block order, signal path from the axis outward and bias from the left edge
HALF_ORDER = ("CL", "RL", "MF", "MS", "C1", "RB")
BIAS_ORDER = ("RS", "MP2", "MP1", "MST", "MN1", "MN2", "MN3", "MP3", "CD")

# Draw these mirrored in the p half to turn their a_, o_ and nx_ terminals toward their partners.
FLIPPED = ("CL", "MF", "RB")


def rank(name, order):
    for index, prefix in enumerate(order):
        if name.startswith(prefix):
            return index
    return len(order)


def check_models(devices):
    for device in devices:
        if device.model not in (*blocks.MOS, "rppd", "cap_cmim"):
            raise ValueError(f"{device.name}: model {device.model} has no PCell in the kit")
        if device.model == "rppd" and int(device.params.get("b", 0)):
            raise ValueError(f"{device.name}: bent resistors are not drawn, set b=0")
        if device.model == "sg13_lv_nmos" and device.nets["b"] != "vss":
            raise ValueError(f"{device.name}: an NMOS body must be vss, the substrate")


def chains(resistors, uses):
    """Series runs of equal rppd bars joined by nets that nothing else touches."""
    inner = {net for net, count in uses.items() if count == 2 and net not in design.PORTS}
    size = lambda one: (one.params["w"], one.params["l"])
    ends = lambda one: (one.nets["plus"], one.nets["minus"])
    left = list(resistors)
    found = []
    while left:
        starts = [one for one in left if not set(ends(one)) <= inner]
        device = (starts or left)[0]
        left.remove(device)
        plus, minus = ends(device)
        near, far = (minus, plus) if plus in inner and minus not in inner else (plus, minus)
        run = [(device, near, far)]
        while far in inner:
            following = [one for one in left if far in ends(one) and size(one) == size(device)]
            if not following:
                break
            device = following[0]
            left.remove(device)
            plus, minus = ends(device)
            near, far = far, (minus if plus == far else plus)
            run.append((device, near, far))
        found.append(run)
    return found


def build(kit, devices, uses):
    built = []
    for device in devices:
        if device.model in blocks.MOS:
            built.append(blocks.mos(kit, device))
        elif device.model == "cap_cmim":
            built.append(blocks.capacitor(kit, device))
    for run in chains([one for one in devices if one.model == "rppd"], uses):
        name = run[0][0].name if len(run) == 1 else f"{run[0][0].name}_{run[-1][0].name}"
        built.append(blocks.resistors(kit, name, run))
    return built


def gap(one, other):
    if one.well and other.well:
        return WELL_GAP
    if one.kind == other.kind == "cap":
        return CAP_GAP
    return GAP


def place(top, block, x, mirror=False):
    """Put a block, mirrored about its vertical axis if asked, with its box's left edge on x and bottom on y = 0."""
    box = block.box()
    if mirror:
        trans = db.DTrans(2, True, snap(x + box.right), snap(-box.bottom))
    else:
        trans = db.DTrans(0, False, snap(x - box.left), snap(-box.bottom))
    top.insert(db.DCellInstArray(block.cell.cell_index(), trans))
    pins = []
    for pin in block.pins:
        point = trans * db.DPoint(pin.x, pin.y)
        pins.append(blocks.Pin(pin.net, round(point.x, 4), round(point.y, 4)))
    return pins


def assign_tracks(pins):
    spans = {}
    for pin in pins:
        low, high = spans.get(pin.net, (pin.x, pin.x))
        spans[pin.net] = (min(low, pin.x), max(high, pin.x))
    order = sorted(spans, key=lambda net: (not net.startswith(CRITICAL), spans[net][1] - spans[net][0], net))
    rows, tracks = [], {}
    for net in order:
        low, high = spans[net][0] - STUB / 2, spans[net][1] + STUB / 2
        if high - low < TRACK_LENGTH:
            middle = (low + high) / 2
            low, high = middle - TRACK_LENGTH / 2, middle + TRACK_LENGTH / 2
        for index, taken in enumerate(rows):
            if all(high + TRACK_SPACE <= start or low >= end + TRACK_SPACE for start, end in taken):
                break
        else:
            index = len(rows)
            rows.append([])
        rows[index].append((low, high))
        tracks[net] = (index, low, high)
    return tracks


def check_stubs(pins):
    ordered = sorted(pins, key=lambda pin: pin.x)
    for index, pin in enumerate(ordered):
        for other in ordered[index + 1:]:
            if other.x - pin.x >= STUB + STUB_SPACE - 1e-6:
                break
            if other.net != pin.net:
                raise RuntimeError(f"stubs of {pin.net} and {other.net} collide at x={pin.x:.3f}")


def route(kit, top, pins):
    check_stubs(pins)
    tracks = assign_tracks(pins)

    # draw one Metal3 track per net
    for net, (row, low, high) in tracks.items():
        y = CHANNEL_TOP - row * TRACK_PITCH
        kit.rect(top, "Metal3", low, y - TRACK / 2, high, y + TRACK / 2)

    # drop a Metal2 stub from each terminal onto its track
    for pin in pins:
        y = CHANNEL_TOP - tracks[pin.net][0] * TRACK_PITCH
        kit.rect(top, "Metal2", pin.x - STUB / 2, y - TRACK / 2, pin.x + STUB / 2, pin.y)
        kit.via(top, "Metal2", "Metal3", pin.x, y)
    return tracks


def label(kit, top, tracks):
    for port in design.PORTS:
        if port not in tracks:
            raise RuntimeError(f"port {port} reaches no device")
        row, low, high = tracks[port]
        y = CHANNEL_TOP - row * TRACK_PITCH
        kit.rect(top, "Metal3.pin", low, y - TRACK / 2, high, y + TRACK / 2)
        x = snap((low + high) / 2)
        for layer in ("Metal3.pin", "Metal3.text"):
            top.shapes(kit.layers[layer]).insert(db.DText(port, db.DTrans(x, y)))


def generate(out, design_path=None):
    point = design.load(design_path) if design_path else design.load()
    devices = design.devices(point)
    check_models(devices)
    groups = {}
    for device in devices:
        groups.setdefault(device.group, []).append(device)
    for name in [f"{group}_{side}" for group in SIDE_GROUPS for side in design.SIDES] + ["bias"]:
        if not groups.get(name):
            raise ValueError(f"group {name} holds no device")
    uses = {}
    for device in devices:
        for pin, net in device.nets.items():
            if pin != "body":
                uses[net] = uses.get(net, 0) + 1

    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    kit = blocks.Kit(layout)
    top = layout.create_cell(CELL)

    # build every block, sides apart
    bias = sorted(build(kit, groups["bias"], uses), key=lambda block: (rank(block.name, BIAS_ORDER), block.name))
    halves = {}
    for side in design.SIDES:
        members = [device for group in SIDE_GROUPS for device in groups[f"{group}_{side}"]]
        halves[side] = sorted(build(kit, members, uses), key=lambda block: (rank(block.name, HALF_ORDER), block.name))
    if [len(halves[side]) for side in design.SIDES] != [len(halves["p"])] * 2:
        raise ValueError("the p and n halves hold different devices")

    # place the bias at the left, then the p half, then the n half mirrored
    pins, x, previous, lefts = [], 0.0, None, {}
    for block in bias + list(reversed(halves["p"])):
        x += gap(previous, block) if previous else 0.0
        pins += place(top, block, x, mirror=block in halves["p"] and block.name.startswith(FLIPPED))
        lefts[block.name] = x
        x += block.box().width()
        previous = block
    axis = x + gap(previous, halves["n"][0]) / 2
    for mate, block in zip(halves["p"], halves["n"]):
        pins += place(top, block, 2 * axis - lefts[mate.name] - mate.box().width(), mirror=not block.name.startswith(FLIPPED))

    # route and label
    tracks = route(kit, top, pins)
    label(kit, top, tracks)
    layout.write(str(out))
    box = top.dbbox()
    print(f"tap: {len(devices)} devices, {len(tracks)} tracks, {box.width():.2f} x {box.height():.2f} um = {box.area():.0f} um2")
    return layout


# Run from klayout -zz with -rd out=PATH and, for another design point, -rd point=PATH.
if __name__ == "__main__" or "out" in globals():
    target = globals().get("out")
    if not target:
        raise SystemExit("tap_layout.py: give the GDS path with -rd out=PATH")
    generate(Path(target), globals().get("point"))
