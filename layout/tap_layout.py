# Tap layout generator

import dataclasses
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
SHIELD = "vss"
SIDE_GROUPS = ("attenuator", "lattice", "follower")

# Block order, signal path from the axis outward and bias from the left edge. MS stands outermost,
# so that its vdd and vbp stubs cross no lattice track.
HALF_ORDER = ("CL", "RL", "MF", "C1", "RB", "MS")
BIAS_ORDER = ("RS", "MP2", "MP1", "MST", "RC", "MNC", "MN", "MP3")
ROWS = ("tap_signal", "tap_bias", "tap_decap", "tap_decap_row")
CHANNEL_GAP = 0.8
PAD = 0.5
STRAP_PITCH = 1.0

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


def place(row, block, x, mirror=False):
    """Put a block in a row cell, mirrored about its vertical axis if asked, with its box's left edge on x and bottom on y = 0."""
    box = block.box()
    if mirror:
        trans = db.DTrans(2, True, snap(x + box.right), snap(-box.bottom))
    else:
        trans = db.DTrans(0, False, snap(x - box.left), snap(-box.bottom))
    row.insert(db.DCellInstArray(block.cell.cell_index(), trans))
    pins = []
    for pin in block.pins:
        point = trans * db.DPoint(pin.x, pin.y)
        pins.append(blocks.Pin(pin.net, round(point.x, 4), round(point.y, 4), pin.reach))
    return pins


def place_row(row, members, mirrored=()):
    """Place blocks left to right in a row cell, and return their pins and each block's left edge."""
    pins, x, previous, lefts = [], 0.0, None, {}
    for block in members:
        x += gap(previous, block) if previous else 0.0
        pins += place(row, block, x, mirror=block.name in mirrored)
        lefts[block.name] = x
        x += block.box().width()
        previous = block
    return pins, lefts


def group(net, upper, lower):
    """Channel band of a net, counted from the top: bias row only, shared, shield, signal row only."""
    if net == SHIELD:
        return 2
    if net in lower and net not in upper:
        return 3
    return 0 if net not in lower else 1


def spans_of(pins):
    spans = {}
    for pin in pins:
        low, high = spans.get(pin.net, (pin.x, pin.x))
        spans[pin.net] = (min(low, pin.x), max(high, pin.x))
    return spans


def assign_tracks(upper, lower, straps=None):
    """Tracks of the main channel; straps {net: x} stretch a net's track to where a strap lands."""
    spans = spans_of(upper + lower)
    for net, x in (straps or {}).items():
        if net not in spans:
            raise RuntimeError(f"decap net {net} has no track in the main channel")
        spans[net] = (min(spans[net][0], x), max(spans[net][1], x))

    # Give the signal nets the bottom rows, next to the signal row, and run vss right above them as a
    # shield, because the bias lines follow vdd and would couple supply ripple into the lattice nodes.
    top_nets = {pin.net for pin in upper}
    bottom_nets = {pin.net for pin in lower}
    signal = [spans[net] for net in spans if group(net, top_nets, bottom_nets) == 3]
    if signal and SHIELD in spans:
        low, high = spans[SHIELD]
        spans[SHIELD] = (min(low, *(span[0] for span in signal)), max(high, *(span[1] for span in signal)))

    # pack each band into rows of its own
    bands = [[net for net in spans if group(net, top_nets, bottom_nets) == band] for band in range(4)]
    return pack(spans, bands)


def check_stubs(pins):
    ordered = sorted(pins, key=lambda pin: pin.x)
    for index, pin in enumerate(ordered):
        for other in ordered[index + 1:]:
            if other.x - pin.x >= STUB + STUB_SPACE - 1e-6:
                break
            if other.net != pin.net:
                raise RuntimeError(f"stubs of {pin.net} and {other.net} collide at x={pin.x:.3f}")


def pack(spans, bands):
    """Rows of tracks, each band of nets in rows of its own, shortest nets first; returns {net: (row, low, high)} and the row count."""
    rows, tracks = [], {}
    for members in bands:
        first = len(rows)
        for net in sorted(members, key=lambda net: (spans[net][1] - spans[net][0], net)):
            low, high = spans[net][0] - STUB / 2, spans[net][1] + STUB / 2
            if high - low < TRACK_LENGTH:
                middle = (low + high) / 2
                low, high = middle - TRACK_LENGTH / 2, middle + TRACK_LENGTH / 2
            for index in range(first, len(rows)):
                if all(high + TRACK_SPACE <= start or low >= end + TRACK_SPACE for start, end in rows[index]):
                    break
            else:
                index = len(rows)
                rows.append([])
            rows[index].append((low, high))
            tracks[net] = (index, low, high)
    return tracks, len(rows)


def route(kit, top, upper, lower, tracks):
    check_stubs(upper)
    check_stubs(lower)
    track_y = lambda net: CHANNEL_TOP - tracks[net][0] * TRACK_PITCH

    # draw one Metal3 track per net
    for net, (row, low, high) in tracks.items():
        y = track_y(net)
        kit.rect(top, "Metal3", low, y - TRACK / 2, high, y + TRACK / 2)

    # drop a Metal2 stub from each bias-row terminal onto its track
    for pin in upper:
        y = track_y(pin.net)
        kit.rect(top, "Metal2", pin.x - STUB / 2, y - TRACK / 2, pin.x + STUB / 2, pin.y)
        kit.via(top, "Metal2", "Metal3", pin.x, y)

    # Raise a Metal4 stub from each signal-row terminal, so that it crosses the Metal2 stubs from above.
    # A capacitor terminal already stacks up to Metal5, and a second stack there would crowd its vias.
    for pin in lower:
        y = track_y(pin.net)
        if pin.reach == "Metal2":
            for layer in ("Metal2", "Metal3"):
                kit.rect(top, layer, pin.x - STUB / 2, pin.y - PAD / 2, pin.x + STUB / 2, pin.y + PAD / 2)
            kit.via(top, "Metal2", "Metal4", pin.x, pin.y)
        kit.rect(top, "Metal4", pin.x - STUB / 2, pin.y, pin.x + STUB / 2, y + TRACK / 2)
        kit.via(top, "Metal3", "Metal4", pin.x, y)


def strap_places(pins, left):
    """One strap a decap net, left of every other terminal, where no Metal4 stub stands."""
    return {net: snap(left - STRAP_PITCH * index) for index, net in enumerate(sorted({pin.net for pin in pins}))}


def route_decaps(kit, top, row, pins, base, tracks, straps):
    """Put the decap row above base over a channel of its own, and strap each of its nets down to its
    main track in Metal4."""
    check_stubs(pins)
    spans = spans_of(pins)
    for net, x in straps.items():
        spans[net] = (min(spans[net][0], x), spans[net][1])
    local, count = pack(spans, [list(spans)])
    local_y = lambda net: base + CHANNEL_GAP + (count - 1 - local[net][0]) * TRACK_PITCH

    # lift the row clear of its channel
    rise = snap(base + 2 * CHANNEL_GAP + (count - 1) * TRACK_PITCH)
    top.insert(db.DCellInstArray(row.cell_index(), db.DTrans(0, rise)))

    # draw the local tracks and the decap stubs
    for net, (index, low, high) in local.items():
        y = local_y(net)
        kit.rect(top, "Metal3", low, y - TRACK / 2, high, y + TRACK / 2)
    for pin in pins:
        y = local_y(pin.net)
        kit.rect(top, "Metal2", pin.x - STUB / 2, y - TRACK / 2, pin.x + STUB / 2, pin.y + rise)
        kit.via(top, "Metal2", "Metal3", pin.x, y)

    # strap each net to its main track, which assign_tracks stretched to meet the strap
    for net, x in straps.items():
        main_y = CHANNEL_TOP - tracks[net][0] * TRACK_PITCH
        kit.rect(top, "Metal4", x - STUB / 2, main_y - TRACK / 2, x + STUB / 2, local_y(net) + TRACK / 2)
        kit.via(top, "Metal3", "Metal4", x, main_y)
        kit.via(top, "Metal3", "Metal4", x, local_y(net))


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
    decap = sorted(build(kit, groups.get("decap", []), uses), key=lambda block: block.name)
    halves = {}
    for side in design.SIDES:
        members = [device for group in SIDE_GROUPS for device in groups[f"{group}_{side}"]]
        halves[side] = sorted(build(kit, members, uses), key=lambda block: (rank(block.name, HALF_ORDER), block.name))
    if [len(halves[side]) for side in design.SIDES] != [len(halves["p"])] * 2:
        raise ValueError("the p and n halves hold different devices")

    # lay the halves out as mirror images about the axis, lattice in the middle
    signal_row = layout.create_cell(ROWS[0])
    members = list(reversed(halves["p"])) + halves["n"]
    mirrored = {block.name for block in halves["p"] if block.name.startswith(FLIPPED)}
    mirrored |= {block.name for block in halves["n"] if not block.name.startswith(FLIPPED)}
    lower, lefts = place_row(signal_row, members, mirrored)
    inner_p, inner_n = halves["p"][0], halves["n"][0]
    axis = lefts[inner_p.name] + lefts[inner_n.name] + inner_n.box().width()
    for mate, block in zip(halves["p"], halves["n"]):
        if abs(lefts[mate.name] + lefts[block.name] + block.box().width() - axis) > 1e-3:
            raise RuntimeError(f"{mate.name} and {block.name} do not mirror about the axis")

    # put the bias row above the channel, centred on the signal row
    width = signal_row.dbbox().width()
    bias_row = layout.create_cell(ROWS[1])
    upper, _ = place_row(bias_row, bias)
    shift = snap((width - bias_row.dbbox().width()) / 2)
    top.insert(db.DCellInstArray(bias_row.cell_index(), db.DTrans(shift, 0)))
    upper = [dataclasses.replace(pin, x=round(pin.x + shift, 4)) for pin in upper]

    # place the decap row centred too, and choose where its straps land
    decaps, straps = [], {}
    if decap:
        decap_row = layout.create_cell(ROWS[2])
        decaps, _ = place_row(decap_row, decap)
        shift = snap((width - decap_row.dbbox().width()) / 2)
        decaps = [dataclasses.replace(pin, x=round(pin.x + shift, 4)) for pin in decaps]
        straps = strap_places(decaps, snap(min(pin.x for pin in upper + lower + decaps) - STRAP_PITCH))

    # flip the signal row below the channel, terminals up
    tracks, count = assign_tracks(upper, lower, straps)
    below = snap(CHANNEL_TOP - (count - 1) * TRACK_PITCH + CHANNEL_TOP)
    top.insert(db.DCellInstArray(signal_row.cell_index(), db.DTrans(0, True, 0, below)))
    lower = [dataclasses.replace(pin, y=round(below - pin.y, 4)) for pin in lower]
    route(kit, top, upper, lower, tracks)

    # lift the decap row over a channel of its own
    if decap:
        holder = layout.create_cell(ROWS[3])
        holder.insert(db.DCellInstArray(decap_row.cell_index(), db.DTrans(shift, 0)))
        route_decaps(kit, top, holder, decaps, bias_row.dbbox().top, tracks, straps)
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
