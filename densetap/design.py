"""Tap design point and device list"""

import dataclasses
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "tap.yaml"
PORTS = ("in_p", "in_n", "nx_p", "nx_n", "vdd", "vss")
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


def spice(point, name="tap"):
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for device in devices(point):
        words = [f"X{device.name}", *device.pin_nets(), device.model]
        words += [f"{key}={value}" for key, value in device.params.items() if not (device.model in RESISTORS and key == "m")]
        lines.append(" ".join(words))
    lines.append(".ends")
    return "\n".join(lines) + "\n"
