# Tap device blocks

import dataclasses

try:
    import pya as db
except ImportError:
    import klayout.db as db

LIBRARY = "SG13_dev"
GRID = 0.005
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Metal4": (50, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
}
MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# MOS wider than this get a body tap at each end
LATCH_UP_SPAN = 18.0

# Metal2 stub width and spacing
STUB = 0.29
STUB_SPACE = 0.21


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def microns(text):
    text = str(text).strip()
    return float(text[:-1]) if text.endswith("u") else float(text)


@dataclasses.dataclass
class Pin:
    net: str
    x: float
    y: float
    reach: str = "Metal2"


@dataclasses.dataclass
class Block:
    name: str
    cell: object
    pins: list
    kind: str
    well: bool = False
    junctions: list = dataclasses.field(default_factory=list)

    def box(self):
        return self.cell.dbbox()


class Kit:
    def __init__(self, layout):
        self.layout = layout
        if db.Library.library_by_name(LIBRARY) is None:
            raise RuntimeError(f"PCell library {LIBRARY} is not loaded; set KLAYOUT_PATH to the kit's klayout folder")
        self.layers = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.variants = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted((k, str(v)) for k, v in params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, LIBRARY, {k: v for k, v in params.items()})
            if cell is None:
                raise ValueError(f"{LIBRARY} has no PCell {name}")

            # Drop the well and sub! texts of a tap, because the kit's LVS deck turns a labelled
            # tap into an ntap1 or ptap1 device that the schematic does not hold.
            if name in ("ntap1", "ptap1"):
                cell = self.layout.cell(self.layout.convert_cell_to_static(cell.cell_index()))
                text = self.layout.find_layer(63, 0)
                if text is not None:
                    cell.shapes(text).clear()
            self.variants[key] = cell
        return self.variants[key]

    def place(self, cell, child, x=0.0, y=0.0, rotation=0, mirror=False):
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(rotation, mirror, snap(x), snap(y))))

    def rect(self, cell, layer, left, bottom, right, top):
        cell.shapes(self.layers[layer]).insert(db.DBox(snap(left), snap(bottom), snap(right), snap(top)))

    def via(self, cell, bottom, top, x, y, columns=1, rows=1):
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
        self.place(cell, self.pcell("via_stack", **params), x, y)

    def boxes(self, cell, layer, trans=None):
        """Distinct boxes of one layer in a cell and its children, in um."""
        index = self.layout.find_layer(*LAYERS[layer])
        if index is None:
            return []
        found = set()
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if not shape.is_text():
                box = shape.polygon.transformed(shapes.trans()).bbox().to_dtype(self.layout.dbu)
                if trans is not None:
                    box = box.transformed(trans)
                found.add((round(box.left, 4), round(box.bottom, 4), round(box.right, 4), round(box.top, 4)))
            shapes.next()
        return [db.DBox(*one) for one in sorted(found)]


def mos(kit, device):
    params = device.params
    fingers = int(params.get("ng", 1))
    width = microns(params["w"])
    if fingers < 1 or width / fingers < 0.15:
        raise ValueError(f"{device.name}: finger width {width / max(fingers, 1):g} um is under 0.15 um")
    if round(width / fingers / 0.01, 6) % 1 and width / fingers < 0.3:
        raise ValueError(f"{device.name}: finger width under 0.3 um must be a multiple of 10 nm")
    primitive = kit.pcell(MOS[device.model], model=device.model, w=params["w"], l=params["l"], ng=str(fingers), m="1")
    cell = kit.layout.create_cell(f"tap_{device.name}")
    kit.place(cell, primitive)
    pins = []

    # read strips and fingers back from the PCell
    active = db.DBox()
    for box in kit.boxes(primitive, "Activ"):
        active += box
    strips = [box for box in kit.boxes(primitive, "Metal1") if box.height() > 0.2]
    gates = kit.boxes(primitive, "GatPoly")
    if len(strips) != fingers + 1 or not kit.boxes(primitive, "Cont"):
        raise ValueError(f"{device.name}: the {MOS[device.model]} PCell drew no contacts for w={params['w']} ng={fingers}")
    top = active.top

    # join the gates above the channel
    gate_x = active.left - 0.6
    gate_y = top + 0.35
    kit.rect(cell, "GatPoly", gate_x - 0.15, top + 0.15, max(box.right for box in gates), top + 0.5)
    kit.rect(cell, "Metal1", gate_x - 0.2, top + 0.2, gate_x + 0.2, top + 0.5)
    kit.via(cell, "GatPoly", "Metal2", gate_x, gate_y)
    pins.append(Pin(device.nets["g"], gate_x, gate_y))

    # take source and drain down from each strip
    for index, strip in enumerate(strips):
        net = device.nets["s"] if index % 2 == 0 else device.nets["d"]
        x, y = strip.center().x, strip.bottom + 0.105
        if strip.height() < 0.6:
            # pad short strips to the Metal1 area rule
            kit.rect(cell, "Metal1", x - STUB / 2, strip.bottom, x + STUB / 2, strip.bottom + 0.32)
        kit.via(cell, "Metal1", "Metal2", x, y)
        pins.append(Pin(net, x, y))

    # Tie the body with a tap as tall as the active, at both ends of a wide device, because every part of
    # the active must lie within the latch-up distance of a tap (20 um) and a short tap at one end leaves
    # the far corners of a wide, tall device beyond it.
    tap_x = active.right + 0.5
    height = max(1.0, snap(active.height()))
    places = [tap_x] if active.width() < LATCH_UP_SPAN else [gate_x - 1.5, tap_x]
    if device.model == "sg13_lv_pmos":
        tap = kit.pcell("ntap1", w="1u", l=f"{height:g}u")
        well = db.DBox()
        for box in kit.boxes(primitive, "NWell"):
            well += box
        for x in places:
            kit.place(cell, tap, x, active.bottom)
            for box in kit.boxes(tap, "NWell", db.DTrans(x, active.bottom)):
                well += box
        kit.rect(cell, "NWell", well.left, well.bottom, well.right, well.top)
        junctions = [(device.nets["b"], well)]

        # Cover the tap's nBuLay and the well's with one rectangle, because the deck grows nBuLay
        # 1 um inside a wide well and the two pieces would otherwise meet in a neck that fails NBL.a.
        if well.width() > 3.0 and well.height() > 3.0:
            kit.rect(cell, "nBuLay", well.left + 1.0, min(-0.24, well.bottom + 1.0), well.right - 1.0 if len(places) > 1 else well.right, well.top - 1.0)
    else:
        junctions = []
        tap = kit.pcell("ptap1", w="1u", l=f"{height:g}u")
        for x in places:
            kit.place(cell, tap, x, active.bottom)
    for x in places:
        kit.via(cell, "Metal1", "Metal2", x + 0.5, 0.5)
        pins.append(Pin(device.nets["b"], x + 0.5, 0.5))
    return Block(device.name, cell, pins, "mos", well=device.model == "sg13_lv_pmos", junctions=junctions)


def capacitor(kit, device):
    width, length = microns(device.params["w"]), microns(device.params["l"])
    primitive = kit.pcell("cmim", model="cap_cmim", w=device.params["w"], l=device.params["l"], m="1")
    cell = kit.layout.create_cell(f"tap_{device.name}")
    kit.place(cell, primitive)
    plates = kit.boxes(primitive, "TopMetal1")
    if not plates or not kit.boxes(primitive, "Metal5"):
        raise ValueError(f"{device.name}: the cmim PCell drew no plates for w={width:g} l={length:g}")
    plate = plates[0]

    # reach the bottom plate through a Metal5 tongue below the MIM
    kit.rect(cell, "Metal5", -0.6, -1.505, 0.1, -0.6)
    kit.via(cell, "Metal2", "Metal5", -0.25, -1.2, 2, 2)

    # reach the top plate through a TopMetal1 strap beside the bottom plate
    strap_x = width + 1.3
    strap_y = plate.bottom + 0.82
    kit.rect(cell, "TopMetal1", min(plate.right - 0.5, plate.left), plate.bottom, strap_x + 0.82, strap_y + 0.82)
    kit.via(cell, "Metal2", "TopMetal1", strap_x, strap_y, 2, 2)
    pins = [Pin(device.nets["minus"], -0.25, -1.2, "Metal5"), Pin(device.nets["plus"], strap_x, strap_y, "TopMetal1")]
    return Block(device.name, cell, pins, "cap")


def resistors(kit, name, segments):
    """A column of equal resistor bars in series, drawn horizontally; segments is [(device, near net, far net)]."""
    first = segments[0][0]
    width, length = microns(first.params["w"]), microns(first.params["l"])
    pitch = snap(width + 0.9)
    primitive = kit.pcell(first.model, model=f"res_{first.model}", w=first.params["w"], l=first.params["l"], b="0", m="1")
    cell = kit.layout.create_cell(f"tap_{name}")
    for index in range(len(segments)):
        kit.place(cell, primitive, length, index * pitch, rotation=1)
    pads = sorted(kit.boxes(primitive, "Metal1", db.DTrans(1, False, length, 0)), key=lambda box: box.left)
    if len(pads) != 2:
        raise ValueError(f"{first.name}: the {first.model} PCell drew {len(pads)} contact pads")
    left, right = pads

    # join neighbours at alternate ends
    for index in range(len(segments) - 1):
        pad = right if index % 2 == 0 else left
        kit.rect(cell, "Metal1", pad.left, pad.bottom + index * pitch, pad.right, pad.top + (index + 1) * pitch)

    # bring out both ends of the column
    pins = []
    start = left.center()
    kit.via(cell, "Metal1", "Metal2", start.x, start.y)
    pins.append(Pin(segments[0][1], start.x, start.y))
    last = len(segments) - 1
    pad = left if last % 2 == 1 else right
    y = pad.center().y + last * pitch
    x = pad.center().x
    if last and pad is left:
        x = pad.center().x - (STUB + STUB_SPACE + 0.1)
        kit.rect(cell, "Metal1", x - 0.15, pad.bottom + last * pitch, pad.right, pad.top + last * pitch)
    kit.via(cell, "Metal1", "Metal2", x, y)
    pins.append(Pin(segments[-1][2], x, y))
    return Block(name, cell, pins, "res")
