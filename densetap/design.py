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


def gain_devices(point):
    gain, bias = point["gain"], point["bias"]
    found = []
    order = centroid_order(BITS, int(gain.get("end_dummies", 1)))

    for side in SIDES:
        other = "n" if side == "p" else "p"
        up = side.upper()
        group = f"gain_{side}"

        # Couple the follower output onto a node held at vss, so that the sign switches are NMOS with the whole
        # supply on their gates. At the follower's own level they barely conduct at ss_cold.
        coupling = gain["coupling_s"]
        found.append(_cap(f"CS{up}", f"u_{side}", f"nx_{side}", coupling["c"], group))
        found += _chain(f"RU{up}", f"u_{side}", "vss", coupling["r"], group)

        # sign switch sets, named by the polarity they give; the inverter inverts, so the non-inverting set crosses
        found.append(_mos(f"MNONINV{up}", "sg13_lv_nmos", f"sig_{side}", "sign_b", f"u_{other}", "vss", gain["switch_n"], group))
        found.append(_mos(f"MINV{up}", "sg13_lv_nmos", f"sig_{side}", "sign", f"u_{side}", "vss", gain["switch_n"], group))

        # NMOS gates, low coupling corner
        coupling = gain["coupling_n"]
        found.append(_cap(f"CN{up}", f"gn_{side}", f"sig_{side}", coupling["c"], group))
        found += _chain(f"RN{up}", f"gn_{side}", "vbn", coupling["r"], group)

        # PMOS gates, a high-pass ladder. Its first node is tied to vss, so that the ladder couples no vdd into
        # the follower output, its middle nodes to vdd, and its last node, the gates, to vbpg.
        stages = gain["coupling_p"]
        previous = f"sig_{side}"
        for index, stage in enumerate(stages, 1):
            last = index == len(stages)
            node = f"gp_{side}" if last else f"x{index}_{side}"
            found.append(_cap(f"CP{index}{up}", node, previous, stage["c"], group))
            found += _chain(f"RP{index}{up}", node, "vbpg" if last else ("vss" if index == 1 else "vdd"), stage["r"], group)
            previous = node

        # unit rows, common-centroid with dummies; a dummy has its drain on its source
        for position, bit in enumerate(order):
            drain_n = "vss" if bit is None else f"dn{bit}_{side}"
            drain_p = "vdd" if bit is None else f"dp{bit}_{side}"
            found.append(_mos(f"MUN{up}{position:02d}", "sg13_lv_nmos", drain_n, f"gn_{side}", "vss", "vss", gain["unit_n"], f"array_n_{side}"))
            found.append(_mos(f"MUP{up}{position:02d}", "sg13_lv_pmos", drain_p, f"gp_{side}", "vdd", "vdd", gain["unit_p"], f"array_p_{side}"))

        # slice cascodes, which turn a slice off through their gate lines
        for bit in range(BITS):
            found.append(_mos(f"MCN{bit}{up}", "sg13_lv_nmos", f"out_{side}", f"cn{bit}", f"dn{bit}_{side}", "vss", _times(gain["cascode_n"], 2 ** bit), group))
            found.append(_mos(f"MCP{bit}{up}", "sg13_lv_pmos", f"out_{side}", f"cp{bit}", f"dp{bit}_{side}", "vdd", _times(gain["cascode_p"], 2 ** bit), group))

    # unit bias lines, diodes of the unit devices fed by copies of the reference
    group = "gain_bias"
    found.append(_mos("MBN", "sg13_lv_nmos", "vbn", "vbn", "vss", "vss", gain["diode_n"], group))
    found.append(_mos("MBNS", "sg13_lv_pmos", "vbn", "pg", "vdd", "vdd", _times(bias["core_p"], int(gain["source_copies"])), group))
    found.append(_mos("MBP", "sg13_lv_pmos", "vbpg", "vbpg", "vdd", "vdd", gain["diode_p"], group))
    found.append(_mos("MBPC", "sg13_lv_nmos", "vbpg", "nc", "nm4", "vss", _times(bias["cascode_n"], int(gain["sink_copies"])), group))
    found.append(_mos("MBPS", "sg13_lv_nmos", "nm4", "ng", "vss", "vss", _times(bias["core_n"], int(gain["sink_copies"])), group))

    # Cascode lines, a diode at the cascodes' current density plus the drop of a resistor, so that the
    # slice lines sit at that drop from their rail at every corner.
    found.append(_mos("MBB", "sg13_lv_nmos", "yb", "yb", "vss", "vss", gain["cascode_diode_n"], group))
    found += _chain("RBB", "vbnc", "yb", gain["cascode_offset_n"], group)
    found.append(_mos("MBBS", "sg13_lv_pmos", "vbnc", "pg", "vdd", "vdd", bias["core_p"], group))
    found.append(_mos("MBC", "sg13_lv_pmos", "yc", "yc", "vdd", "vdd", gain["cascode_diode_p"], group))
    found += _chain("RBC", "yc", "vbpc", gain["cascode_offset_p"], group)
    found.append(_mos("MBCC", "sg13_lv_nmos", "vbpc", "nc", "nm5", "vss", bias["cascode_n"], group))
    found.append(_mos("MBCS", "sg13_lv_nmos", "nm5", "ng", "vss", "vss", bias["core_n"], group))

    # control logic, static levels; each cascode line swings between its rail and its bias line
    logic_n, logic_p = gain["logic_n"], gain["logic_p"]
    found.append(_mos("MLSN", "sg13_lv_nmos", "sign_b", "sign", "vss", "vss", logic_n, group))
    found.append(_mos("MLSP", "sg13_lv_pmos", "sign_b", "sign", "vdd", "vdd", logic_p, group))
    for bit in range(BITS):
        found.append(_mos(f"MLAN{bit}", "sg13_lv_nmos", f"bb{bit}", f"b{bit}", "vss", "vss", logic_n, group))
        found.append(_mos(f"MLAP{bit}", "sg13_lv_pmos", f"bb{bit}", f"b{bit}", "vdd", "vdd", logic_p, group))
        found.append(_mos(f"MLBN{bit}", "sg13_lv_nmos", f"cn{bit}", f"bb{bit}", "vss", "vss", logic_n, group))
        found.append(_mos(f"MLBP{bit}", "sg13_lv_pmos", f"cn{bit}", f"bb{bit}", "vbnc", "vdd", logic_p, group))
        found.append(_mos(f"MLCN{bit}", "sg13_lv_nmos", f"cp{bit}", f"b{bit}", "vbpc", "vss", logic_n, group))
        found.append(_mos(f"MLCP{bit}", "sg13_lv_pmos", f"cp{bit}", f"b{bit}", "vdd", "vdd", logic_p, group))

    # decoupling of the gain stage's bias lines
    for name, model, rail, net, size in (("MDG", "sg13_lv_pmos", "vdd", "vbpg", gain["decap_p"]), ("MDC", "sg13_lv_pmos", "vdd", "vbpc", gain["decap_p"]),
                                         ("MDN", "sg13_lv_nmos", "vss", "vbn", gain["decap_n"]), ("MDB", "sg13_lv_nmos", "vss", "vbnc", gain["decap_n"])):
        found.append(_mos(name, model, rail, net, rail, rail, size, "gain_decap"))
    return found


def spice(point, name="tap", whole=False):
    lines = [f".subckt {name} {' '.join(WHOLE_PORTS if whole else PORTS)}"]
    for device in (whole_devices(point) if whole else devices(point)):
        words = [f"X{device.name}", *device.pin_nets(), device.model]
        words += [f"{key}={value}" for key, value in device.params.items() if not (device.model in RESISTORS and key == "m")]
        lines.append(" ".join(words))
    lines.append(".ends")
    return "\n".join(lines) + "\n"
