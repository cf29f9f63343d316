"""Tap design point and device list"""

import dataclasses
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "tap.yaml"
PORTS = ("in_p", "in_n", "nx_p", "nx_n", "vdd", "vss")

# The whole tap adds the gain stage. It is simulated from its schematic until its layout is drawn.
BITS = 6
CONTROLS = ("sign", *(f"b{bit}" for bit in reversed(range(BITS))))
WHOLE_PORTS = ("in_p", "in_n", "nx_p", "nx_n", "out_p", "out_n", *CONTROLS, "vdd", "vss")
GAIN_PORTS = ("nx_p", "nx_n", "out_p", "out_n", *CONTROLS, "vdd", "vss")
SIDES = ("p", "n")
PINS = {
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "rppd": ("plus", "minus", "body"),
    "rhigh": ("plus", "minus", "body"),
    "cap_cmim": ("plus", "minus"),
}


@dataclasses.dataclass
class Device:
    name: str
    model: str
    nets: dict
    params: dict
    group: str

    def pin_nets(self):
        return [self.nets[pin] for pin in PINS[self.model]]


def load(path=DESIGN):
    text = Path(path).read_text()
    point = yaml.safe_load(text)
    if not isinstance(point, dict):
        raise ValueError(f"{path}: not a design point")
    for key in ("attenuator", "lattice", "follower", "bias"):
        if not isinstance(point.get(key), dict):
            raise ValueError(f"{path}: section {key} is missing")
    return point


def _um(value):
    return f"{float(value):g}u"


def _mos(name, model, d, g, s, b, size, group):
    params = {"w": _um(size["w"]), "l": _um(size["l"]), "ng": int(size.get("ng", 1)), "m": 1}
    return Device(name, model, {"d": d, "g": g, "s": s, "b": b}, params, group)


def _times(size, copies):
    return dict(size, w=float(size["w"]) * copies, ng=int(size.get("ng", 1)) * copies)


def _cap(name, plus, minus, size, group):
    return Device(name, "cap_cmim", {"plus": plus, "minus": minus}, {"w": _um(size["w"]), "l": _um(size["l"]), "m": 1}, group)


RESISTORS = ("rppd", "rhigh")


def _res(name, plus, minus, size, group):
    model = size.get("model", "rppd")
    if model not in RESISTORS:
        raise ValueError(f"{name}: resistor model {model} is not one of {', '.join(RESISTORS)}")
    return Device(name, model, {"plus": plus, "minus": minus, "body": "vss"}, {"w": _um(size["w"]), "l": _um(size["l"]), "b": 0, "m": 1}, group)


def _chain(name, plus, minus, size, group):
    """Equal resistor bars in series from plus to minus, named NAME0 onwards, or one bar named NAME."""
    segments = int(size.get("segments", 1))
    if segments == 1:
        return [_res(name, plus, minus, size, group)]
    nodes = [plus, *(f"{name.lower()}{index}" for index in range(1, segments)), minus]
    return [_res(f"{name}{index}", nodes[index], nodes[index + 1], size, group) for index in range(segments)]


def devices(point):
    att, lat, fol, bias = point["attenuator"], point["lattice"], point["follower"], point["bias"]
    found = []

    # signal path, one copy per side
    for side in SIDES:
        other = "n" if side == "p" else "p"
        up = side.upper()
        found.append(_cap(f"C1{up}", f"a_{side}", f"in_{side}", att["c1"], f"attenuator_{side}"))
        segments = int(att["rb"].get("segments", 1))
        for index in range(segments):
            plus = f"a_{side}" if index == 0 else f"rb{index}_{side}"
            minus = "vss" if index == segments - 1 else f"rb{index + 1}_{side}"
            found.append(_res(f"RB{up}{index}", plus, minus, att["rb"], f"attenuator_{side}"))
        found.append(_res(f"RL{up}", f"a_{side}", f"o_{side}", lat["r"], f"lattice_{side}"))
        found.append(_cap(f"CL{up}", f"o_{side}", f"a_{other}", lat["c"], f"lattice_{side}"))
        found.append(_mos(f"MF{up}", "sg13_lv_pmos", "vss", f"o_{side}", f"nx_{side}", f"nx_{side}", fol["device"], f"follower_{side}"))
        found.append(_mos(f"MS{up}", "sg13_lv_pmos", f"nx_{side}", "vbp", "vdd", "vdd", fol["source"], f"follower_{side}"))

    # constant-gm reference
    core_p = dict(bias["core_p"])
    ratio = int(bias["core_p_ratio"])
    wide_p = dict(core_p, w=float(core_p["w"]) * ratio, ng=int(core_p.get("ng", 1)) * ratio)
    found.append(_mos("MP1", "sg13_lv_pmos", "pg", "pg", "vdd", "vdd", core_p, "bias"))
    found.append(_mos("MP2", "sg13_lv_pmos", "nc", "pg", "rs", "vdd", wide_p, "bias"))
    found += _chain("RS", "vdd", "rs", bias["rs"], "bias")

    # self-biased cascode NMOS mirror, so that MN1 and MN2 see the same drain voltage
    found += _chain("RC", "nc", "ng", bias["rc"], "bias")
    found.append(_mos("MNC1", "sg13_lv_nmos", "pg", "nc", "nm1", "vss", bias["cascode_n"], "bias"))
    found.append(_mos("MNC2", "sg13_lv_nmos", "ng", "nc", "nm2", "vss", bias["cascode_n"], "bias"))
    found.append(_mos("MN1", "sg13_lv_nmos", "nm1", "ng", "vss", "vss", bias["core_n"], "bias"))
    found.append(_mos("MN2", "sg13_lv_nmos", "nm2", "ng", "vss", "vss", bias["core_n"], "bias"))

    # follower bias line, a diode at the follower source's current density
    copies = int(bias.get("line_copies", 1))
    found.append(_mos("MNC3", "sg13_lv_nmos", "vbp", "nc", "nm3", "vss", _times(bias["cascode_n"], copies), "bias"))
    found.append(_mos("MN3", "sg13_lv_nmos", "nm3", "ng", "vss", "vss", _times(bias["core_n"], copies), "bias"))
    found.append(_mos("MP3", "sg13_lv_pmos", "vbp", "vbp", "vdd", "vdd", bias["line_p"], "bias"))

    # start-up diodes into the cascode line, off once the loop runs
    stages = int(bias.get("startup_stages", 2))
    for index in range(stages):
        top = "pg" if index == 0 else f"st{index}"
        bottom = "nc" if index == stages - 1 else f"st{index + 1}"
        found.append(_mos(f"MST{index + 1}", "sg13_lv_nmos", top, top, bottom, "vss", bias["startup"], "bias"))

    # decoupling as inverted MOS gates, the PMOS line to vdd and the NMOS line to vss
    for name, model, rail, net, size in (("MCP", "sg13_lv_pmos", "vdd", "vbp", bias["decap_p"]), ("MCN", "sg13_lv_nmos", "vss", "nc", bias["decap_n"])):
        for index in range(int(size.get("copies", 1))):
            found.append(_mos(f"{name}{index + 1}", model, rail, net, rail, rail, size, "decap"))
    return found


def whole_devices(point):
    if not isinstance(point.get("gain"), dict):
        raise ValueError("the design point has no gain section")
    return devices(point) + gain_devices(point)


def centroid_order(bits=BITS, end_dummies=1):
    """Slice of every unit position in a row, from left to right, None for a dummy. The positions pair
    off about the centre, the central pair holds the one-unit slice and a dummy, and the other pairs
    follow the ruler sequence, so that every slice of 2^k units has its centroid at the centre."""
    pairs = 2 ** (bits - 1)
    half = [None] * pairs
    half[0] = 0
    for index in range(1, pairs):
        trailing = (index & -index).bit_length() - 1
        half[index] = bits - 1 - trailing
    left = list(reversed(half))
    right = [None] + half[1:]
    return [None] * end_dummies + left + right + [None] * end_dummies


def slice_probe(bit, side="p", kind="n", end_dummies=1):
    """Name of the first unit of a slice on one side, whose operating point stands for the slice's units."""
    position = centroid_order(BITS, end_dummies).index(bit)
    return f"MU{kind.upper()}{side.upper()}{position:02d}"


def _nand(name, out, first, second, size_n, size_p, group, supply="vdd"):
    return [
        _mos(f"{name}P1", "sg13_lv_pmos", out, first, supply, supply, size_p, group),
        _mos(f"{name}P2", "sg13_lv_pmos", out, second, supply, supply, size_p, group),
        _mos(f"{name}N1", "sg13_lv_nmos", out, first, f"{name.lower()}x", "vss", size_n, group),
        _mos(f"{name}N2", "sg13_lv_nmos", f"{name.lower()}x", second, "vss", "vss", size_n, group),
    ]


def _inverter(name, out, gate, size_n, size_p, group, supply="vdd"):
    return [
        _mos(f"{name}P", "sg13_lv_pmos", out, gate, supply, supply, size_p, group),
        _mos(f"{name}N", "sg13_lv_nmos", out, gate, "vss", "vss", size_n, group),
    ]


def _gate(name, plus, minus, size, group):
    """Transmission gate, the NMOS closed by plus high and the PMOS by minus low. The PMOS sits in a well on
    its slice-side terminal, because with its well on vdd the body effect leaves it barely on at the receiver's
    level of 0.6 V at ss_cold."""
    return lambda a, b: [
        _mos(f"{name}N", "sg13_lv_nmos", a, plus, b, "vss", size["n"], group),
        _mos(f"{name}P", "sg13_lv_pmos", a, minus, b, b, size["p"], group),
    ]


def unit_size(gain, bit, kind):
    """Unit size of one slice. The small slices may take larger units of one type, because their mismatch
    sets the ripple figure of the low codes; a wider unit's gm at the tail's current rises too, so the
    slices below a larger one must stay under its gm (monotonic codes)."""
    slices = gain.get("slice_units", {})
    scaled = (slices.get(bit) or slices.get(str(bit)) or {}).get(kind)
    return scaled if scaled else gain[f"unit_{kind}"]


def _filtered(name, node, line, size, group):
    """A bias line reached from its source node through a low-pass resistor into the line's bank, or the
    source node itself when no resistor is given."""
    return _chain(name, node, line, size, group) if size else []


def gain_devices(point):
    gain = point["gain"]
    found = []
    order = centroid_order(BITS, int(gain.get("end_dummies", 1)))

    for side in SIDES:
        other = "n" if side == "p" else "p"
        up = side.upper()
        group = f"gain_{side}"

        # gate drive straight from the follower, one coupling capacitor per device type
        for kind, line in (("n", "vbn"), ("p", "vbpg")):
            coupling = gain[f"coupling_{kind}"]
            found.append(_cap(f"C{kind.upper()}{up}", f"g{kind}_{side}", f"nx_{side}", coupling["c"], group))
            found += _chain(f"R{kind.upper()}{up}", f"g{kind}_{side}", line, coupling["r"], group)

        # Unit rows, common-centroid with dummies. The two sides of a slice share its tails, and every PMOS
        # unit sits in its slice's own well on the tail node, so that no unit junction loads that node from vdd.
        for position, bit in enumerate(order):
            if bit is None:
                found.append(_mos(f"MUN{up}{position:02d}", "sg13_lv_nmos", "vss", "vss", "vss", "vss", gain["unit_n"], f"array_n_{side}"))
                found.append(_mos(f"MUP{up}{position:02d}", "sg13_lv_pmos", "vdd", "vdd", "vdd", "vdd", gain["unit_p"], f"array_p_{side}"))
                continue
            found.append(_mos(f"MUN{up}{position:02d}", "sg13_lv_nmos", f"d{bit}_{side}", f"gn_{side}", f"tn{bit}", "vss", unit_size(gain, bit, "n"), f"array_n_{side}"))
            found.append(_mos(f"MUP{up}{position:02d}", "sg13_lv_pmos", f"d{bit}_{side}", f"gp_{side}", f"tp{bit}", f"tp{bit}", unit_size(gain, bit, "p"), f"array_p_{side}"))

        # Steering at the output. The inverter inverts, so sign 0 (non-inverting) takes the crossed gates, and an
        # off slice goes to its side's dump node.
        for bit in range(BITS):
            size = {kind: _times(gain[f"steer_{kind}"], 2 ** bit) for kind in ("n", "p")}
            group = f"steer_{side}"
            found += _gate(f"MSS{bit}{up}", f"ss{bit}", f"ss{bit}_b", size, group)(f"out_{side}", f"d{bit}_{side}")
            found += _gate(f"MSC{bit}{up}", f"sc{bit}", f"sc{bit}_b", size, group)(f"out_{other}", f"d{bit}_{side}")
            found += _gate(f"MSD{bit}{up}", f"sd{bit}", f"sd{bit}_b", size, group)(f"dump_{side}", f"d{bit}_{side}")

    # slice tails, one NMOS to vss and one PMOS from vdd for the two sides of a slice
    group = "gain_tail"
    shunt = gain.get("tail_shunt_p")
    for bit in range(BITS):
        found.append(_mos(f"MTN{bit}", "sg13_lv_nmos", f"tn{bit}", "vbnt", "vss", "vss", _times(gain["tail_n"], 2 ** bit), group))
        found.append(_mos(f"MTP{bit}", "sg13_lv_pmos", f"tp{bit}", "vbpt", "vdd", "vdd", _times(gain["tail_p"], 2 ** bit), group))

        # The PMOS tail node is quiet above the gate lines' corner, so a capacitor to vss there takes the
        # tail's own capacitive current from vdd away from the units.
        if shunt and bit in shunt.get("slices", range(BITS)):
            found.append(_mos(f"MCT{bit}", "sg13_lv_nmos", "vss", f"tp{bit}", "vss", "vss", _times(shunt, 2 ** bit), group))

    # Constant-gm reference of the gain stage. The PMOS diode is a low-voltage cascode whose cascode gate gpc
    # comes from its own branch, so that no offset drop sits in the reference branches. The NMOS diode is a plain
    # cascode stack, so that every NMOS mirror output sits at the diode's own drain voltage.
    reference = gain["reference"]
    group = "gain_reference"
    wide_p = _times(reference["core_p"], int(reference["core_p_ratio"]))
    found.append(_mos("MGP1", "sg13_lv_pmos", "ga1", "gpg", "vdd", "vdd", reference["core_p"], group))
    found.append(_mos("MGPC1", "sg13_lv_pmos", "gpg", "gpc", "ga1", "vdd", reference["cascode_p"], group))
    found.append(_mos("MGNC1", "sg13_lv_nmos", "gpg", "gnc", "ga2", "vss", reference["cascode_n"], group))
    found.append(_mos("MGN1", "sg13_lv_nmos", "ga2", "gng", "vss", "vss", reference["core_n"], group))
    found += _chain("RGS", "vdd", "grs", reference["rs"], group)
    found.append(_mos("MGP2", "sg13_lv_pmos", "gb1", "gpg", "grs", "vdd", wide_p, group))
    found.append(_mos("MGPC2", "sg13_lv_pmos", "gnc", "gpd", "gb1", "vdd", reference["cascode_p"], group))
    found.append(_mos("MGNC2", "sg13_lv_nmos", "gnc", "gnc", "gng", "vss", reference["cascode_n"], group))
    found.append(_mos("MGN2", "sg13_lv_nmos", "gng", "gng", "vss", "vss", reference["core_n"], group))

    # PMOS cascode gates, a diode at the cascodes' density plus offset drops from a copy of the reference current
    found.append(_mos("MGPB", "sg13_lv_pmos", "gpb", "gpb", "vdd", "vdd", reference["cascode_p"], group))
    found += _chain("RGP", "gpb", "gpc", reference["offset_p"], group)
    found += _chain("RGD", "gpc", "gpd", reference["offset_d"], group)
    found.append(_mos("MGNB", "sg13_lv_nmos", "gpd", "gng", "vss", "vss", reference["core_n"], group))

    # Start-up. While gnc is low the weak MGST2 raises gst, and MGST1 pulls the PMOS cascode gates down and
    # feeds the NMOS diode. Once the loop runs MGST3 holds gst at vss, so that any leakage of MGST2 goes to vss
    # and none enters the loop.
    found.append(_mos("MGST1", "sg13_lv_nmos", "gpd", "gst", "gnc", "vss", reference["startup"], group))
    found.append(_mos("MGST2", "sg13_lv_pmos", "gst", "gnc", "gpd", "vdd", reference["startup_sense"], group))
    found.append(_mos("MGST3", "sg13_lv_nmos", "gst", "gng", "vss", "vss", reference["startup_hold"], group))

    # Tail lines. Cascoded copies of the reference feed a diode at the tails' current density, so that the
    # tails copy a current that does not move with vdd; the tails themselves see drains held by the gate lines.
    group = "gain_bias"
    filters = gain.get("filters", {})
    tail_n = "vbnt_d" if filters.get("tail_n") else "vbnt"
    tail_p = "vbpt_d" if filters.get("tail_p") else "vbpt"
    found.append(_mos("MGP3", "sg13_lv_pmos", "gc1", "gpg", "vdd", "vdd", reference["core_p"], group))
    found.append(_mos("MGPC3", "sg13_lv_pmos", tail_n, "gpc", "gc1", "vdd", reference["cascode_p"], group))
    found.append(_mos("MLN", "sg13_lv_nmos", tail_n, tail_n, "vss", "vss", gain["tail_n"], group))
    found += _filtered("RFTN", tail_n, "vbnt", filters.get("tail_n"), group)
    found.append(_mos("MGNC3", "sg13_lv_nmos", tail_p, "gnc", "gc2", "vss", reference["cascode_n"], group))
    found.append(_mos("MGN3", "sg13_lv_nmos", "gc2", "gng", "vss", "vss", reference["core_n"], group))
    found.append(_mos("MLP", "sg13_lv_pmos", tail_p, tail_p, "vdd", "vdd", gain["tail_p"], group))
    found += _filtered("RFTP", tail_p, "vbpt", filters.get("tail_p"), group)

    # Gate lines. A replica of one unit finger sits on an offset resistor, so that its source is at the tail
    # node's level. Only the replica's current comes from an uncascoded copy, because the line is within a few
    # hundred mV of the far rail at ss; a cascoded copy into the resistor carries the rest.
    replica = float(gain["replica_units"])
    gate_n = "vbn_d" if filters.get("gate_n") else "vbn"
    gate_p = "vbpg_d" if filters.get("gate_p") else "vbpg"
    found.append(_mos("MGP4", "sg13_lv_pmos", gate_n, "gpg", "vdd", "vdd", reference["line_p"], group))
    found.append(_mos("MRN", "sg13_lv_nmos", gate_n, gate_n, "yn", "vss", _times(gain["unit_n"], replica), group))
    found += _filtered("RFGN", gate_n, "vbn", filters.get("gate_n"), group)
    found.append(_mos("MGP5", "sg13_lv_pmos", "gd1", "gpg", "vdd", "vdd", reference["core_p"], group))
    found.append(_mos("MGPC5", "sg13_lv_pmos", "yn", "gpc", "gd1", "vdd", reference["cascode_p"], group))
    found += _chain("RNO", "yn", "vss", gain["offset_n"], group)
    found += _chain("RPO", "vdd", "yp", gain["offset_p"], group)
    found.append(_mos("MRP", "sg13_lv_pmos", gate_p, gate_p, "yp", "yp", _times(gain["unit_p"], replica), group))
    found.append(_mos("MGNC5", "sg13_lv_nmos", "yp", "gnc", "gd2", "vss", reference["cascode_n"], group))
    found.append(_mos("MGN5", "sg13_lv_nmos", "gd2", "gng", "vss", "vss", reference["core_n"], group))
    found.append(_mos("MGN4", "sg13_lv_nmos", gate_p, "gng", "vss", "vss", reference["line_n"], group))
    found += _filtered("RFGP", gate_p, "vbpg", filters.get("gate_p"), group)

    # Dump node, tied to both outputs through RD so that an off slice's drains sit at the receiver's level, and
    # reached from each side through RE, the receiver's own 25 ohm, so that they see the same impedance on or off.
    # The off slices' common-mode ripple flows through RD to the outputs, so RD are drawn large to match well and
    # the dump's bank takes most of that ripple.
    for side in SIDES:
        found += _chain(f"RD{side.upper()}", f"out_{side}", "dump", gain["dump_r"], group)
        found += _chain(f"RE{side.upper()}", f"dump_{side}", "dump", gain["dump_load"], group)

    # Control logic, static levels. Its supply may come through a low-pass, because every steering gate's channel
    # and overlap couple a high control line into the outputs, and vdd there would reach them as common mode.
    logic_n, logic_p = gain["logic_n"], gain["logic_p"]
    group = "gain_logic"
    quiet = gain.get("logic_filter")
    supply = "vdl" if quiet else "vdd"
    if quiet:
        found += _chain("RFL", "vdd", "vdl", quiet["r"], group)
        found.append(_mos("MDL", "sg13_lv_nmos", "vss", "vdl", "vss", "vss", quiet["bank"], group))
    found += _inverter("MLS", "sign_b", "sign", logic_n, logic_p, group, supply)
    for bit in range(BITS):
        found += _nand(f"MLST{bit}", f"ss{bit}_b", f"b{bit}", "sign", logic_n, logic_p, group, supply)
        found += _inverter(f"MLSI{bit}", f"ss{bit}", f"ss{bit}_b", logic_n, logic_p, group, supply)
        found += _nand(f"MLCR{bit}", f"sc{bit}_b", f"b{bit}", "sign_b", logic_n, logic_p, group, supply)
        found += _inverter(f"MLCI{bit}", f"sc{bit}", f"sc{bit}_b", logic_n, logic_p, group, supply)
        found += _inverter(f"MLDM{bit}", f"sd{bit}", f"b{bit}", logic_n, logic_p, group, supply)
        found += _inverter(f"MLDI{bit}", f"sd{bit}_b", f"sd{bit}", logic_n, logic_p, group, supply)

    # Decoupling, NMOS lines to vss and PMOS lines to vdd. Each tail line's bank is sized to its diode's gm,
    # so that the two lines follow the reference with the same time constant. The gate lines' banks hold them
    # to vss behind their filters, so that the gates stay quiet from a few kHz up; as cap_cmim ("mim") they
    # leak nothing, which a MOS bank's gate current would drop across the filter.
    group = "gain_decap"
    banks = {"MDGN": gain.get("gate_bank_n", "vss"), "MDGP": gain.get("gate_bank_p", "vdd")}
    for name, bank in banks.items():
        if bank not in ("vss", "vdd", "mim"):
            raise ValueError(f"{name}: gate line bank {bank!r} is not one of vss, vdd, mim")
    mos = {"vss": ("sg13_lv_nmos", "vss"), "vdd": ("sg13_lv_pmos", "vdd")}
    for name, net, size in (("MDTN", "vbnt", gain["decap_tail_n"]), ("MDTP", "vbpt", gain["decap_tail_p"]),
                            ("MDGN", "vbn", gain.get("decap_gate_n")), ("MDGP", "vbpg", gain.get("decap_gate_p")),
                            ("MDD", "dump", gain["decap_dump"])):
        bank = banks.get(name, "vdd" if name == "MDTP" else "vss")
        if not size:
            continue
        if bank == "mim":
            found += [_cap(f"{name}{copy}", net, "vss", size, group) for copy in range(int(size.get("copies", 1)))]
        else:
            model, rail = mos[bank]
            found.append(_mos(name, model, rail, net, rail, rail, size, group))
    return found


def device_line(device, name=None, nets=None):
    words = [f"X{name or device.name}", *(nets or device.pin_nets()), device.model]
    words += [f"{key}={value}" for key, value in device.params.items() if not (device.model in RESISTORS and key == "m")]
    return " ".join(words)


def spice(point, name="tap", whole=False):
    lines = [f".subckt {name} {' '.join(WHOLE_PORTS if whole else PORTS)}"]
    lines += [device_line(device) for device in (whole_devices(point) if whole else devices(point))]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def gain_spice(point, name="tap_gain", extra=()):
    """The gain stage alone, on the follower outputs, with any extra lines (nodesets) inside the subcircuit."""
    if not isinstance(point.get("gain"), dict):
        raise ValueError("the design point has no gain section")
    lines = [f".subckt {name} {' '.join(GAIN_PORTS)}"]
    lines += [device_line(device) for device in gain_devices(point)]
    lines += list(extra)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
