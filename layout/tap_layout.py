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

# The supplies run three rows wide, because their wire resistance moves the reference and the follower
# sources with the supply and shows as ripple at the follower outputs.
SUPPLY_ROWS = {"vdd": 3, "vss": 3}
SIDE_GROUPS = ("attenuator", "lattice", "follower")

# Block order, signal path from the axis outward and bias from the left edge. The lattice sits between
# the halves and each follower beside its current source. MS stands outermost, so that its vdd and vbp
# stubs cross no lattice track.
HALF_ORDER = ("CL", "RL", "C1", "RB", "MF", "MS")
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
        if device.model not in (*blocks.MOS, *design.RESISTORS, "cap_cmim"):
            raise ValueError(f"{device.name}: model {device.model} has no PCell in the kit")
        if device.model in design.RESISTORS and int(device.params.get("b", 0)):
            raise ValueError(f"{device.name}: bent resistors are not drawn, set b=0")
        if device.model == "sg13_lv_nmos" and device.nets["b"] != "vss":
            raise ValueError(f"{device.name}: an NMOS body must be vss, the substrate")


def chains(resistors, uses):
    """Series runs of equal resistor bars joined by nets that nothing else touches."""
    inner = {net for net, count in uses.items() if count == 2 and net not in design.PORTS}
    size = lambda one: (one.model, one.params["w"], one.params["l"])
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
    for run in chains([one for one in devices if one.model in design.RESISTORS], uses):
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


def mate(net):
    """The net's mirror image in the other half, or the net itself when it has no side."""
    for side, other in (("_p", "_n"), ("_n", "_p")):
        if net.endswith(side):
            return net[: -len(side)] + other
    return net


def spans_of(pins):
    spans = {}
    for pin in pins:
        low, high = spans.get(pin.net, (pin.x, pin.x))
        spans[pin.net] = (min(low, pin.x), max(high, pin.x))
    return spans


@dataclasses.dataclass
class Channel:
    tracks: dict
    shields: list
    raised: dict
    count: int


def assign_tracks(upper, lower, straps=None, axis=None):
    """Tracks of the main channel; straps {net: x} stretch a net's track to where a strap lands, and with an
    axis the tracks of the signal row's nets are laid out as mirror images about it. Returns a Channel of
    the tracks {net: (row, low, high)}, the extra vss shields [(row, low, high)], the rows {net: row} up to
    which a net's stubs rise past its own track, and the row count."""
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

    # make every track that the signal row reaches a mirror image of its partner's
    if axis is not None:
        for net in sorted((bottom_nets | {SHIELD}) & set(spans)):
            low, high = spans[net]
            if mate(net) == net:
                spans[net] = (min(low, 2 * axis - high), max(high, 2 * axis - low))
            elif mate(net) not in spans:
                raise RuntimeError(f"{net} has no partner {mate(net)} in the signal row")
            else:
                other = spans[mate(net)]
                if abs(other[0] - (2 * axis - high)) > 1e-3 or abs(other[1] - (2 * axis - low)) > 1e-3:
                    raise RuntimeError(f"the terminals of {net} and {mate(net)} do not mirror about x={axis:.3f}")

    # pack each band into rows of its own
    bands = [[net for net in spans if group(net, top_nets, bottom_nets) == band] for band in range(4)]
    if axis is None:
        tracks, count = pack(spans, bands, SUPPLY_ROWS)
        return Channel(tracks, [], {}, count)
    tracks, count = pack(spans, bands[:3], SUPPLY_ROWS)
    signal_tracks, shields, raised, count = pack_mirrored(spans, bands[3], count)
    tracks.update(signal_tracks)
    return Channel(tracks, shields, raised, count)


def extent(span):
    low, high = span[0] - STUB / 2, span[1] + STUB / 2
    if high - low < TRACK_LENGTH:
        middle = (low + high) / 2
        low, high = middle - TRACK_LENGTH / 2, middle + TRACK_LENGTH / 2
    return low, high


def pack_mirrored(spans, members, first):
    """Rows of the signal band from row `first` down. A pair whose tracks overlap, as the lattice's cross
    connections do, takes two rows of its own between two narrow vss shields, so that each side has a
    shield on one face and its partner on the other. The lower side's stubs rise on to the upper side's
    row, so that each side's stubs cross the other's track once and are as long. Every other pair shares
    a row with its mirror image."""
    tracks, shields, raised, rows = {}, [], {}, []
    pairs = sorted({tuple(sorted((net, mate(net)))) for net in members}, key=lambda pair: (pair[0][:-2], pair))
    overlaps = lambda one, other: not (one[1] + TRACK_SPACE <= other[0] or other[1] + TRACK_SPACE <= one[0])
    crossing = [pair for pair in pairs if len(set(pair)) == 2 and overlaps(extent(spans[pair[0]]), extent(spans[pair[1]]))]
    cover = [extent(spans[net]) for pair in crossing for net in pair]
    row = first
    if crossing:
        shields.append((row, min(one[0] for one in cover), max(one[1] for one in cover)))
        row += 1
    for pair in crossing:
        upper, lower = sorted(pair, key=lambda net: not net.endswith("_p"))
        tracks[upper] = (row, *extent(spans[upper]))
        tracks[lower] = (row + 1, *extent(spans[lower]))
        raised[lower] = row
        row += 2
    if crossing:
        shields.append((row, min(one[0] for one in cover), max(one[1] for one in cover)))
        row += 1

    # pack the other pairs, shortest first, a pair a row at a time
    start = row
    for pair in sorted((pair for pair in pairs if pair not in crossing), key=lambda pair: (spans[pair[0]][1] - spans[pair[0]][0], pair)):
        pieces = [extent(spans[net]) for net in pair]
        for index in range(len(rows)):
            if all(not overlaps(piece, taken) for piece in pieces for taken in rows[index]):
                break
        else:
            index = len(rows)
            rows.append([])
        rows[index] += pieces
        for net in pair:
            tracks[net] = (start + index, *extent(spans[net]))
    return tracks, shields, raised, start + len(rows)


def check_stubs(pins):
    ordered = sorted(pins, key=lambda pin: pin.x)
    for index, pin in enumerate(ordered):
        for other in ordered[index + 1:]:
            if other.x - pin.x >= STUB + STUB_SPACE - 1e-6:
                break
            if other.net != pin.net:
                raise RuntimeError(f"stubs of {pin.net} and {other.net} collide at x={pin.x:.3f}")


def pack(spans, bands, wide=None):
    """Rows of tracks, each band of nets in rows of its own, shortest nets first; returns {net: (row, low, high)} and the row count.
    A net in wide takes that many rows of its own, an odd number, and its track row is the middle one."""
    rows, tracks = [], {}
    for members in bands:
        first = len(rows)
        for net in sorted(members, key=lambda net: (spans[net][1] - spans[net][0], net)):
            low, high = extent(spans[net])
            count = (wide or {}).get(net, 1)
            if count > 1:
                tracks[net] = (len(rows) + count // 2, low, high)
                rows += [[(float("-inf"), float("inf"))] for _ in range(count)]
                continue
            for index in range(first, len(rows)):
                if all(high + TRACK_SPACE <= start or low >= end + TRACK_SPACE for start, end in rows[index]):
                    break
            else:
                index = len(rows)
                rows.append([])
            rows[index].append((low, high))
            tracks[net] = (index, low, high)
    return tracks, len(rows)


def route(kit, top, upper, lower, channel):
    tracks, shields = channel.tracks, channel.shields
    check_stubs(upper)
    check_stubs(lower)
    track_y = lambda net: CHANNEL_TOP - tracks[net][0] * TRACK_PITCH

    # draw one Metal3 track per net, the supplies over several rows
    for net, (row, low, high) in tracks.items():
        y = track_y(net)
        half = TRACK / 2 + SUPPLY_ROWS.get(net, 1) // 2 * TRACK_PITCH
        kit.rect(top, "Metal3", low, y - half, high, y + half)

    # Draw the extra shields, each tied up to the vss track by a Metal4 jumper past both of its ends,
    # where no track of the rows between reaches, and to every vss stub that rises through it.
    main_y = track_y(SHIELD)
    for row, low, high in shields:
        y = CHANNEL_TOP - row * TRACK_PITCH
        between = [(low_, high_) for net, (row_, low_, high_) in tracks.items() if tracks[SHIELD][0] < row_ < row]
        reach = max([STUB / 2 + TRACK_SPACE] + [high_ + TRACK_SPACE + STUB / 2 - high for low_, high_ in between if high_ > high - STUB])
        ends = [snap(low - reach), snap(high + reach)]
        for x in ends:
            clash = [pin for pin in lower if abs(pin.x - x) < STUB + STUB_SPACE]
            if clash:
                raise RuntimeError(f"the shield jumper at x={x:.3f} meets the stub of {clash[0].net}")
            if not (tracks[SHIELD][1] <= x - STUB / 2 and x + STUB / 2 <= tracks[SHIELD][2]):
                raise RuntimeError(f"the shield jumper at x={x:.3f} misses the vss track")
            kit.rect(top, "Metal4", x - STUB / 2, y - TRACK / 2, x + STUB / 2, main_y + TRACK / 2)
            kit.via(top, "Metal3", "Metal4", x, y)
            kit.via(top, "Metal3", "Metal4", x, main_y)
        kit.rect(top, "Metal3", ends[0] - STUB / 2, y - TRACK / 2, ends[1] + STUB / 2, y + TRACK / 2)
        for pin in lower:
            if pin.net == SHIELD and ends[0] < pin.x < ends[1]:
                kit.via(top, "Metal3", "Metal4", pin.x, y)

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
        end = CHANNEL_TOP - channel.raised[pin.net] * TRACK_PITCH if pin.net in channel.raised else y
        kit.rect(top, "Metal4", pin.x - STUB / 2, pin.y, pin.x + STUB / 2, end + TRACK / 2)
        kit.via(top, "Metal3", "Metal4", pin.x, y)


def strap_places(pins, left, axis=None, shared=(), lower=()):
    """One strap a decap net. A net that the signal row shares, the follower bias line, lands on the axis so
    that both halves see the same wire from its decoupling; the others go left of every terminal."""
    places = {}
    for index, net in enumerate(sorted({pin.net for pin in pins} - set(shared if axis is not None else ()))):
        places[net] = snap(left - STRAP_PITCH * index)
    for net in sorted({pin.net for pin in pins} & set(shared if axis is not None else ())):
        clash = [pin for pin in lower if abs(pin.x - axis) < STUB + STUB_SPACE]
        if clash:
            raise RuntimeError(f"the strap of {net} on the axis meets the stub of {clash[0].net} at x={clash[0].x:.3f}")
        places[net] = snap(axis)
    return places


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
    """Pin and name every port on its track. Inner nets carry no label, because the kit's KLayout LVS
    deck would take a labelled net for a top-level port."""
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
    axis = (lefts[inner_p.name] + lefts[inner_n.name] + inner_n.box().width()) / 2
    for partner, block in zip(halves["p"], halves["n"]):
        if abs(lefts[partner.name] + lefts[block.name] + block.box().width() - 2 * axis) > 1e-3:
            raise RuntimeError(f"{partner.name} and {block.name} do not mirror about the axis")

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
        shared = {pin.net for pin in lower} - {"vdd", "vss"}
        straps = strap_places(decaps, snap(min(pin.x for pin in upper + lower + decaps) - STRAP_PITCH), axis, shared, lower)

    # flip the signal row below the channel, terminals up
    channel = assign_tracks(upper, lower, straps, axis)
    tracks = channel.tracks
    below = snap(CHANNEL_TOP - (channel.count - 1) * TRACK_PITCH + CHANNEL_TOP)
    top.insert(db.DCellInstArray(signal_row.cell_index(), db.DTrans(0, True, 0, below)))
    lower = [dataclasses.replace(pin, y=round(below - pin.y, 4)) for pin in lower]
    route(kit, top, upper, lower, channel)

    # lift the decap row over a channel of its own
    if decap:
        holder = layout.create_cell(ROWS[3])
        holder.insert(db.DCellInstArray(decap_row.cell_index(), db.DTrans(shift, 0)))
        route_decaps(kit, top, holder, decaps, bias_row.dbbox().top, tracks, straps)
    label(kit, top, tracks)
    layout.write(str(out))
    write_junctions(Path(out).with_suffix(".wells.spice"), [block for blocks_ in (bias, decap, *halves.values()) for block in blocks_])
    box = top.dbbox()
    print(f"tap: {len(devices)} devices, {len(tracks)} tracks, {box.width():.2f} x {box.height():.2f} um = {box.area():.0f} um2")
    return layout


def write_junctions(path, built):
    """Write the n-well junctions that carry a signal as the kit's well-to-substrate diode, because the
    kit's Magic rules extract no well capacitance and the PMOS model holds no well junction."""
    wells = sorted((net, block.name, box) for block in built for net, box in block.junctions if net not in ("vdd", "vss"))
    nets = [port for port in design.PORTS if port in {net for net, _, _ in wells}]
    outside = sorted({net for net, _, _ in wells} - set(design.PORTS))
    if outside:
        raise RuntimeError(f"the wells on {', '.join(outside)} are not on a port, so a bench cannot reach them")
    lines = [
        "* Well junctions of the tap layout, written by layout/tap_layout.py with the GDS; do not edit",
        "* net, device, well width and height (um), area (um2) and perimeter (um)",
    ]
    for net, name, box in wells:
        lines.append(f"* {net} {name} {box.width():.3f} {box.height():.3f} {box.area():.4f} {2 * (box.width() + box.height()):.3f}")
    lines.append(f".subckt tap_wells {' '.join(nets)} vss")
    for net, name, box in wells:
        area, perimeter = box.area(), 2 * (box.width() + box.height())
        lines.append(f"Xwell_{name} {net} vss ddnwpsub w={box.width():.3f}u l={box.height():.3f}u ab={area:.4f}p pb={perimeter:.3f}u")
    lines.append(".ends tap_wells")
    Path(path).write_text("\n".join(lines) + "\n")


# Run from klayout -zz with -rd out=PATH and, for another design point, -rd point=PATH.
if __name__ == "__main__" or "out" in globals():
    target = globals().get("out")
    if not target:
        raise SystemExit("tap_layout.py: give the GDS path with -rd out=PATH")
    generate(Path(target), globals().get("point"))
