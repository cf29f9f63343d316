"""Small-signal delay model of the tap"""

import argparse
import math
import os
import re
import shutil
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import corners, design, measure, spice, symmetry, tables
from .delay import BAND_HZ

FREQUENCY_HZ = 1.95e9
BAND_POINTS = 51
WELLS = Path("build/gds/tap.wells.spice")
NETLIST = Path("build/signoff/tap/netlists/tap.spice")
RUNS = Path("build/model")
TABLES = Path("build/tables")
SIDES = ("p", "n")
NODES = ("in", "a", "o", "nx")

# Wiring of each signal node when no extracted netlist is at hand: the capacitance to the
# quiet nets and to each other signal node, in fF, rounded from the extracted netlist of
# the sign-off run at commit 14a2d0c.
WIRING_ESTIMATE_FF = {
    "in": {"": 1.4, "a": 0.56, "o": 0.25},
    "a": {"": 8.2, "a~": 0.74, "o": 0.26, "o~": 0.55},
    "o": {"": 5.2, "nx": 2.12, "o~": 0.19},
    "nx": {"": 20.3},
}
GATE_ESTIMATE_OHM = 82.0

# Passive elements of one side: the two nets that each one joins
ELEMENTS = {
    "c1": (("C1P",), "in_p", "a_p"),
    "rb": (("RBP",), "a_p", "vss"),
    "r": (("RLP",), "a_p", "o_p"),
    "c": (("CLP",), "a_n", "o_p"),
}
# The gain stage's gate networks on the p-side follower output: each device type's coupling capacitor from nx
# to its gate line and the rail resistor from there to the bias line, which the two sides share, so that it is
# an AC ground for the differential signal
GATE_ELEMENTS = {
    "cn": (("CNP",), "nx_p", "gn_p"),
    "rn": (("RNP",), "gn_p", "vbn"),
    "cp": (("CPP",), "nx_p", "gp_p"),
    "rp": (("RPP",), "gp_p", "vbpg"),
}
GATE_TYPES = {"n": ("cn", "rn"), "p": ("cp", "rp")}
RAILS = ("vss", "vbn", "vbpg")
Element = namedtuple("Element", "conductance capacitance shunt_first shunt_second leak_first")
Follower = namedtuple("Follower", "gm gds cgs cgd csd source_cdd source_gds current gate_v source_v bias_v")
Prediction = namedtuple("Prediction", "frequency delay least largest spread_pct")


class ModelError(ValueError):
    pass


def progress(text):
    print(f"-- {text}", flush=True)


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


# Kit libraries of a corner, in the order that the benches load them
def library_lines(corner, kit=None):
    models = Path(kit or kit_root()) / "libs.tech" / "ngspice" / "models"
    diode = {"ss": "ss", "ff": "ff"}.get(corner["process"], "tt")
    return [
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".lib {models}/cornerDIO.lib dio_{diode}",
        f".temp {corner['temp']}",
    ]


def _wells_subcircuit(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no well junction file, run make gds")
    match = re.search(r"(?ms)^\.subckt tap_wells nx_p nx_n vss$.*?^\.ends tap_wells$", path.read_text())
    if not match:
        raise ModelError(f"{path}: no .subckt tap_wells nx_p nx_n vss")
    return match[0]


def _member(name, prefixes):
    """A device of the element: its own name, or a bar of its chain (NAME0 onwards)."""
    return any(name == prefix or name.startswith(prefix) and name[len(prefix):].isdigit() for prefix in prefixes)


def _element_lines(point, name, copy):
    """The side's devices of one element between two port nodes, and the names of those nodes."""
    table = GATE_ELEMENTS if name in GATE_ELEMENTS else ELEMENTS
    prefixes, first, second = table[name]
    ports = {first: f"{name}{copy}_1", second: f"{name}{copy}_2"}
    lines = []
    for device in (design.gain_devices(point) if name in GATE_ELEMENTS else design.devices(point)):
        if not _member(device.name, prefixes):
            continue
        nodes = []
        for pin in design.PINS[device.model]:
            net = device.nets[pin]
            if pin == "body":
                nodes.append("0")
            else:
                nodes.append(ports.get(net, f"{name}{copy}_{net}"))
        lines.append(design.device_line(device, f"{name}{copy}_{device.name}", nodes))
    if not lines:
        raise ModelError(f"the design point has no device for element {name}")
    return lines, ports[first], ports[second]


def unit_counts(point, side="p"):
    """Units of each device type and slice whose gates sit on the side's gate lines."""
    counts = {}
    for device in design.gain_devices(point):
        for kind in GATE_TYPES:
            if device.name.startswith(f"MU{kind.upper()}{side.upper()}") and device.nets["g"] == f"g{kind}_{side}":
                bit = int(re.fullmatch(r"d(\d+)_" + side, device.nets["d"])[1])
                counts[(kind, bit)] = counts.get((kind, bit), 0) + 1
    return counts


def _unit_lines(point):
    """A copy of one unit of every slice and type, whose four terminals follow the gain stage's own nodes through
    ideal buffers, so that its gate current is a unit's at its operating point, with the Miller current of the
    drain's swing. The copies load no node of the gain stage."""
    found = {device.name: device for device in design.gain_devices(point)}
    lines, measures = [], {}
    for kind in GATE_TYPES:
        terms = []
        for (unit_kind, bit), count in sorted(unit_counts(point).items()):
            if unit_kind != kind:
                continue
            device = found[design.slice_probe(bit, "p", kind)]
            copy = f"unit_{kind}{bit}"
            nets = {pin: device.nets[pin] for pin in ("d", "g", "s", "b")}
            nodes = []
            for pin in ("d", "g", "s", "b"):
                node = f"{copy}_{pin}"
                if pin == "g":
                    lines.append(f"E{copy}_gdc {copy}_gdc 0 xgain.{nets[pin]} 0 1")
                    lines.append(f"V{copy} {node} {copy}_gdc 0")
                elif nets[pin] == "vss":
                    node = "0"
                else:
                    lines.append(f"E{copy}_{pin} {node} 0 xgain.{nets[pin]} 0 1")
                nodes.append(node)
            lines.append(design.device_line(device, copy, nodes))
            terms.append(f"{count} * i(v{copy})")
        if not terms:
            raise ModelError(f"the design point has no {kind.upper()} unit on the p side's gate line")
        measures[f"y_gate_{kind}"] = "-(" + " + ".join(terms) + f") / v(xgain.g{kind}_p)"
    return lines, measures


def kit_deck(point, corner, wells_text, kit=None):
    supply = corner["vdd"]
    lines = [f"* tap elements at {corner['name']}", ".option num_threads=1", *library_lines(corner, kit), design.spice(point).strip(),
             design.gain_spice(point).strip(), wells_text]
    lines += [
        f"Vdd vdd 0 {supply}",
        "Vin_p in_p 0 0",
        "Vin_n in_n 0 0",
        "Xtap in_p in_n nx_p nx_n vdd 0 tap",
    ]

    # Gain stage at code +63 on the receiver's level, its inputs at the follower outputs' level and driven in
    # antiphase, for the operating point and the terminal swings of its units
    lines += [
        "Egain_p gain_dc_p 0 nx_p 0 1",
        "Egain_n gain_dc_n 0 nx_n 0 1",
        "Vgain_p gain_p gain_dc_p dc 0 ac 0.5",
        "Vgain_n gain_n gain_dc_n dc 0 ac -0.5",
        f"Xgain gain_p gain_n out_p out_n {' '.join(design.CONTROLS)} vdd 0 tap_gain",
        "Vreceiver receiver 0 0.6",
        "Rload_p out_p receiver 25",
        "Rload_n out_n receiver 25",
        "Vsign sign 0 0",
        *(f"V{control} {control} 0 {supply}" for control in design.CONTROLS[1:]),
    ]

    # follower wells at the follower source voltage
    for side in SIDES:
        lines.append(f"Ewell_{side} wdc_{side} 0 nx_{side} 0 1")
        lines.append(f"Vwell_{side} well_{side} wdc_{side} dc 0 ac 1")
    lines.append("Xwells well_p well_n 0 tap_wells")

    # each element twice, once driven from each end
    measures = [f"y_well_{side} = -i(vwell_{side})" for side in SIDES]
    for name in (*ELEMENTS, *GATE_ELEMENTS):
        for copy, driven in ((1, 1), (2, 2)):
            element, first, second = _element_lines(point, name, copy)
            lines += element
            lines.append(f"V{first} {first} 0 dc 0" + (" ac 1" if driven == 1 else ""))
            lines.append(f"V{second} {second} 0 dc 0" + (" ac 1" if driven == 2 else ""))
            here, there = (first, second) if driven == 1 else (second, first)
            measures.append(f"y_{name}_{driven}{driven} = -i(v{here})")
            measures.append(f"y_{name}_{3 - driven}{driven} = -i(v{there})")

    # the units' gate admittance
    units, unit_measures = _unit_lines(point)
    lines += units
    measures += [f"{name} = {value}" for name, value in unit_measures.items()]

    probes = [f"v(nx_{side})" for side in SIDES] + ["v(xtap.o_p)", "v(xtap.vbp)", "@n.xtap.xmfp.nsg13_lv_pmos[ids]", "@n.xtap.xmsp.nsg13_lv_pmos[ids]",
                                                                "@n.xtap.xmfp.nsg13_lv_pmos[gm]", "v(xgain.gn_p)", "v(xgain.gp_p)"]
    lines += [".control", "op", *(f"print {probe}" for probe in probes), f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}"]
    for text in measures:
        name, value = (part.strip() for part in text.split("=", 1))
        lines.append(f"let {name}_re = real({value})")
        lines.append(f"let {name}_im = imag({value})")
        lines.append(f"print {name}_re {name}_im")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", probes, [text.split("=")[0].strip() for text in measures]


def _value(text, name):
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)$", text)
    if len(found) != 1:
        raise ModelError(f"ngspice printed {len(found)} values for {name}, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise ModelError(f"ngspice printed {found[0]!r} for {name}") from None
    if not math.isfinite(value):
        raise ModelError(f"ngspice printed {found[0]!r} for {name}")
    return value


def parse_kit(text, probes, measures):
    """Operating point and admittances at the model frequency from the kit deck's printout."""
    values = {probe: _value(text, probe) for probe in probes}
    admittances = {name: complex(_value(text, f"{name}_re"), _value(text, f"{name}_im")) for name in measures}
    return values, admittances


def elements(admittances, frequency=FREQUENCY_HZ):
    """Series conductance and capacitance and the shunt capacitance at each end of every element. An element
    with one end on a rail is kept as the admittance into its other end, because a long rhigh chain is a
    distributed line at the model frequency. The units' gate admittance of each type is kept as a series R and C
    to ground, whose loss grows with frequency as the units' does."""
    omega = 2 * math.pi * frequency
    found = {}
    for name, (_, first, second) in (*ELEMENTS.items(), *GATE_ELEMENTS.items()):
        y11, y21, y12, y22 = (admittances[f"y_{name}_{index}"] for index in ("11", "21", "12", "22"))
        if second in RAILS:
            found[name] = Element(0.0, 0.0, y11.imag / omega, 0.0, y11.real)
        else:
            series = -(y21 + y12) / 2
            found[name] = Element(series.real, series.imag / omega, (y11 + y21).imag / omega, (y22 + y12).imag / omega, 0.0)
        if found[name].conductance < 0 or found[name].leak_first < 0:
            raise ModelError(f"element {name} reads a negative conductance: {found[name]}")
    for kind in GATE_TYPES:
        gate = admittances[f"y_gate_{kind}"]
        if not gate.imag > 0 or gate.real < 0:
            raise ModelError(f"the {kind.upper()} units' gate admittance reads {gate!r}, not a capacitance with a loss")
        impedance = 1 / gate
        found[f"gate_{kind}"] = Element(1 / impedance.real if impedance.real > 0 else math.inf, -1 / (omega * impedance.imag), 0.0, 0.0, 0.0)
    return found


def series_admittance(element, frequency):
    """Admittance of an element's series conductance and capacitance, as a shunt to ground."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    return 1 / (1 / element.conductance + 1 / (1j * omega * element.capacitance))


def gate_branch(parts, kind, frequency):
    """Admittance of one device type's gate network on a follower output: the coupling capacitor into the gate
    node, which carries the rail resistor and the units' gates."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    coupling, rail = GATE_TYPES[kind]
    coupling, rail = parts[coupling], parts[rail]
    series = coupling.conductance + 1j * omega * coupling.capacitance
    node = rail.leak_first + 1j * omega * (rail.shunt_first + coupling.shunt_second) + series_admittance(parts[f"gate_{kind}"], frequency)
    return 1j * omega * coupling.shunt_first + series * node / (series + node)


def gate_load(parts, frequency):
    """Admittance of the gain stage's gate networks on one follower output."""
    return sum(gate_branch(parts, kind, frequency) for kind in GATE_TYPES)


def run_kit(point, corner, folder, wells=WELLS, kit=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(kit or kit_root())
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    deck, probes, measures = kit_deck(point, corner, _wells_subcircuit(wells), kit)
    (folder / "kit.sp").write_text(deck)
    return parse_kit(spice.run(folder, "kit.sp", ModelError), probes, measures)


def _density_gate(table, length, current_per_um, vds):
    """Gate voltage at which the table's device carries the given current per um."""
    low, high = 0.0, 1.2
    if not table.at(length, high, vds)["id_w"] >= current_per_um:
        raise ModelError(f"{current_per_um * 1e6:.3g} uA/um is more than the table's device carries at |VGS| 1.2 V")
    for _ in range(60):
        middle = (low + high) / 2
        if table.at(length, middle, vds)["id_w"] < current_per_um:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def _size(device):
    return float(device.params["w"].rstrip("u")), float(device.params["l"].rstrip("u"))


def follower(point, corner, values, folder=TABLES, flavour="schematic"):
    """Small-signal follower and its current source from the gm/ID tables at the operating point."""
    table = tables.load(corner["name"], "pmos", folder, flavour)
    found = {device.name: device for device in design.devices(point)}
    width, length = _size(found["MFP"])
    source_width, source_length = _size(found["MSP"])
    current = abs(values["@n.xtap.xmfp.nsg13_lv_pmos[ids]"])
    gate, source, bias = values["v(xtap.o_p)"], values["v(nx_p)"], values["v(xtap.vbp)"]
    if not current > 0:
        raise ModelError(f"the follower carries {current:.3g} A at {corner['name']}")

    # follower at its own current density, bulk on source
    vgs = _density_gate(table, length, current / width, source)
    here = table.at(length, vgs, source)
    gm, gds = here["gm_id"] * current, here["gds_id"] * current
    cgd = here["cgd"] * width
    cgs = (here["cgg"] - here["cgd"]) * width
    csd = (here["cdd"] - here["cgd"]) * width

    # current source, gate and source held by the decoupled bias line and vdd
    supply = corner["vdd"]
    there = table.at(source_length, supply - bias, supply - source)
    source_current = abs(values["@n.xtap.xmsp.nsg13_lv_pmos[ids]"])
    return Follower(gm, gds, cgs, cgd, csd, there["cdd"] * source_width, there["gds_id"] * source_current,
                    current, gate, source, bias)


Wiring = namedtuple("Wiring", "resistors capacitors attach")


def _default_attach():
    attach = {}
    for side in SIDES:
        other = "n" if side == "p" else "p"
        attach[("c1", side)] = (f"in_{side}", f"a_{side}")
        attach[("rb", side)] = (f"a_{side}", "0")
        attach[("r", side)] = (f"a_{side}", f"o_{side}")
        attach[("c", side)] = (f"a_{other}", f"o_{side}")
        attach[("mf", side)] = [(f"o_{side}", f"nx_{side}", 1.0)]
        attach[("ms", side)] = [(f"nx_{side}", 1.0)]
    return attach


def _signal(net):
    return net in {f"{node}_{side}" for node in NODES for side in SIDES}


def read_extracted(path):
    """The extracted tap's wire resistors and capacitors on the signal nets and the subnode at which each
    terminal of the delay cell's devices lands. Every other net is taken as AC ground."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    devices, resistors, capacitors, floating = [], [], [], set()
    state = "before"
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        where = f"{path}:{number}"
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if state != "before" or words[1:2] != ["tap"]:
                raise ModelError(f"{where}: unexpected {line.strip()!r}")
            state = "inside"
            continue
        if head == ".ends":
            state = "after"
            continue
        if state != "inside":
            raise ModelError(f"{where}: {line.strip()!r} lies outside .subckt tap")
        if head.startswith("+"):
            if not devices:
                raise ModelError(f"{where}: a continuation line with no device before it")
            devices[-1][2].update(word.split("=", 1) for word in words[1:] if "=" in word)
            continue
        if head[0] == "x":
            named = [word for word in words[1:] if "=" not in word]
            if len(named) < 3:
                raise ModelError(f"{where}: a device line without nodes and a model")
            devices.append((named[:-1], named[-1], dict(word.split("=", 1) for word in words[1:] if "=" in word)))
            continue
        if head[0] not in "rc" or len(words) != 4:
            raise ModelError(f"{where}: not a device, a resistor or a capacitor of four words: {line.strip()!r}")
        try:
            value = float(words[3])
        except ValueError:
            raise ModelError(f"{where}: value {words[3]!r} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise ModelError(f"{where}: value {words[3]!r} is not a finite positive number")
        if head.startswith("rfloat"):
            floating.add(symmetry.net_of(words[1]))
        elif head[0] == "r":
            resistors.append((words[1], words[2], value))
        else:
            capacitors.append((words[1], words[2], value))
    if state != "after":
        raise ModelError(f"{path}: no complete .subckt tap")
    return devices, resistors, capacitors, floating


def wiring_from_netlist(path, point):
    devices, resistors, capacitors, floating = read_extracted(path)

    def kept(node):
        return _signal(symmetry.net_of(node)) or symmetry.net_of(node) in floating

    def ground(node):
        return node if kept(node) else "0"

    # the delay cell's devices by the signal nets that they touch
    attach = {}
    widths = {}
    sizes = {device.name: _size(device) for device in design.devices(point)}
    for nodes, model, params in devices:
        nets = [symmetry.net_of(node) for node in nodes]
        touched = [net for net in nets if _signal(net)]
        if not touched:
            continue
        side = touched[0][-1]
        other = "n" if side == "p" else "p"
        key = None
        if model == "cap_cmim" and set(nets) == {f"in_{side}", f"a_{side}"}:
            key, order = ("c1", side), (f"in_{side}", f"a_{side}")
        elif model == "cap_cmim" and set(nets) == {f"o_{side}", f"a_{other}"}:
            key, order = ("c", side), (f"a_{other}", f"o_{side}")
        elif model == "cap_cmim" and set(nets) == {f"a_{side}", f"o_{other}"}:
            key, order = ("c", other), (f"a_{side}", f"o_{other}")
        elif model == "rppd" and set(nets[:2]) == {f"a_{side}", f"o_{side}"}:
            key, order = ("r", side), (f"a_{side}", f"o_{side}")
        elif model == "rhigh" and touched == [f"a_{side}"]:
            key = ("rb", side)
            attach[key] = (nodes[nets.index(f"a_{side}")], "0")
            continue
        elif model == "sg13_lv_pmos" and nets[1] == f"o_{side}":
            source = 0 if nets[0] == f"nx_{side}" else 2
            if nets[source] != f"nx_{side}" or nets[3] != f"nx_{side}":
                raise ModelError(f"{path}: a follower finger on {nodes} has no terminal on nx_{side}")
            attach.setdefault(("mf", side), []).append((nodes[1], nodes[source], float(params["w"].rstrip("u"))))
            continue
        elif model == "sg13_lv_pmos" and f"nx_{side}" in (nets[0], nets[2]) and nets[1] not in touched:
            drain = 0 if nets[0] == f"nx_{side}" else 2
            attach.setdefault(("ms", side), []).append((nodes[drain], float(params["w"].rstrip("u"))))
            continue
        if key is None:
            raise ModelError(f"{path}: a {model} on {' '.join(nodes)} is not one of the delay cell's devices")
        if key in attach:
            raise ModelError(f"{path}: two devices for {key[0]} on the {key[1]} side")
        attach[key] = tuple(nodes[nets.index(net)] for net in order)

    # fingers share the device by width
    for name, device in (("mf", "MF"), ("ms", "MS")):
        for side in SIDES:
            fingers = attach.get((name, side))
            if not fingers:
                raise ModelError(f"{path}: no finger of {device}{side.upper()}")
            total = sum(finger[-1] for finger in fingers)
            expected = sizes[f"{device}{side.upper()}"][0]
            if not math.isclose(total, expected, rel_tol=1e-6):
                raise ModelError(f"{path}: the fingers of {device}{side.upper()} add up to {total:g} um, not {expected:g} um")
            attach[(name, side)] = [(*finger[:-1], finger[-1] / total) for finger in fingers]
    missing = sorted(f"{name} {side}" for name in ("c1", "rb", "r", "c") for side in SIDES if (name, side) not in attach)
    if missing:
        raise ModelError(f"{path}: no device for {', '.join(missing)}")

    kept_resistors = [(first, second, ohms) for first, second, ohms in resistors if kept(first) and kept(second)]
    kept_capacitors = [(ground(first), ground(second), farads) for first, second, farads in capacitors
                       if (kept(first) or kept(second)) and ground(first) != ground(second)]
    return Wiring(kept_resistors, kept_capacitors, attach)


def wiring_estimate():
    capacitors = []
    for side in SIDES:
        other = "n" if side == "p" else "p"
        for node, row in WIRING_ESTIMATE_FF.items():
            for key, value in row.items():
                if key == "":
                    net = "0"
                elif key.endswith("~"):
                    net = f"{key[:-1]}_{other}"
                else:
                    net = f"{key}_{side}"
                if net == "0" or (net, f"{node}_{side}") not in [(first, second) for first, second, _ in capacitors]:
                    capacitors.append((f"{node}_{side}", net, value * 1e-15))
    attach = _default_attach()
    resistors = []
    for side in SIDES:
        attach[("mf", side)] = [(f"gate_{side}", f"nx_{side}", 1.0)]
        resistors.append((f"o_{side}", f"gate_{side}", GATE_ESTIMATE_OHM))
    return Wiring(resistors, capacitors, attach)


class Network:
    """Nodal admittance matrix of a linear network, node 0 being ground."""

    def __init__(self):
        self.index = {}
        self.branches = []
        self.sources = []

    def node(self, name):
        if name == "0":
            return None
        return self.index.setdefault(name, len(self.index))

    def admittance(self, first, second, conductance=0.0, capacitance=0.0):
        self.branches.append(("y", self.node(first), self.node(second), conductance, capacitance))

    def transconductance(self, out_plus, out_minus, in_plus, in_minus, gm):
        """Current gm (v(in_plus) - v(in_minus)) flowing from out_plus through the element to out_minus."""
        self.branches.append(("g", self.node(out_plus), self.node(out_minus), self.node(in_plus), self.node(in_minus), gm))

    def load(self, node, admittance):
        """A shunt whose admittance to ground is admittance(frequency) in S."""
        self.branches.append(("f", self.node(node), admittance))

    def current(self, node, amps):
        self.sources.append((self.node(node), amps))

    def solve(self, frequency):
        omega = 2 * math.pi * np.asarray(frequency, dtype=float)
        size = len(self.index)
        matrix = np.zeros((omega.size, size, size), dtype=complex)
        drive = np.zeros((omega.size, size), dtype=complex)
        for branch in self.branches:
            if branch[0] == "y":
                _, first, second, conductance, capacitance = branch
                value = conductance + 1j * omega * capacitance
                for a, b, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
                    if a is not None and b is not None:
                        matrix[:, a, b] += sign * value
            elif branch[0] == "f":
                _, node, admittance = branch
                if node is not None:
                    matrix[:, node, node] += np.broadcast_to(admittance(np.asarray(frequency, dtype=float)), omega.shape)
            else:
                _, out_plus, out_minus, in_plus, in_minus, gm = branch
                for row, row_sign in ((out_plus, 1), (out_minus, -1)):
                    for column, column_sign in ((in_plus, 1), (in_minus, -1)):
                        if row is not None and column is not None:
                            matrix[:, row, column] += row_sign * column_sign * gm
        for node, amps in self.sources:
            if node is not None:
                drive[:, node] += amps
        return np.linalg.solve(matrix, drive[..., None])[..., 0]


def add_tap(network, prefix, inputs, outputs, parts, source, wiring):
    """One tap between the given input and output nodes. Its inner nodes carry the prefix."""
    ports = {"0": "0"}
    for side in SIDES:
        ports[f"in_{side}"] = inputs[side]
        ports[f"nx_{side}"] = outputs[side]

    def node(name):
        return ports.get(name, prefix + name)

    # passive elements
    for side in SIDES:
        for name in ELEMENTS:
            value = parts[name]
            first, second = (node(terminal) for terminal in wiring.attach[(name, side)])
            if second != "0" or value.conductance or value.capacitance:
                network.admittance(first, second, value.conductance, value.capacitance)
            network.admittance(first, "0", value.leak_first, value.shunt_first)
            network.admittance(second, "0", 0.0, value.shunt_second)

        # follower fingers, drain on vss and bulk on source
        for gate, out, share in wiring.attach[("mf", side)]:
            gate, out = node(gate), node(out)
            network.transconductance("0", out, gate, out, share * source.gm)
            network.admittance(out, "0", share * source.gds, share * source.csd)
            network.admittance(gate, out, 0.0, share * source.cgs)
            network.admittance(gate, "0", 0.0, share * source.cgd)

        # current source fingers
        for drain, share in wiring.attach[("ms", side)]:
            network.admittance(node(drain), "0", share * source.source_gds, share * source.source_cdd)

    # wiring
    for first, second, ohms in wiring.resistors:
        network.admittance(node(first), node(second), 1 / max(ohms, 1e-3))
    for first, second, farads in wiring.capacitors:
        network.admittance(node(first), node(second), 0.0, farads)


def predict(parts, source, well, wiring, frequency=None):
    """Transfer and group delay of the delay bench: two taps in cascade from a 9 ohm source, the second loading
    the first, and the gain stage's gate networks on every follower output."""
    if frequency is None:
        frequency = np.linspace(*BAND_HZ, BAND_POINTS)
    network = Network()
    first = {side: f"in_{side}" for side in SIDES}
    middle = {side: f"mid_{side}" for side in SIDES}
    end = {side: f"end_{side}" for side in SIDES}
    add_tap(network, "first_", first, middle, parts, source, wiring)
    add_tap(network, "second_", middle, end, parts, source, wiring)

    # wells and the gain stage on every follower output
    for outputs in (middle, end):
        for side in SIDES:
            network.admittance(outputs[side], "0", 0.0, well)
            network.load(outputs[side], lambda hertz: gate_load(parts, hertz))

    # 0.5 V from each side's 4.5 ohm source
    for side, sign in (("p", 0.5), ("n", -0.5)):
        network.admittance(first[side], "0", 1 / 4.5)
        network.current(first[side], sign / 4.5)

    voltages = network.solve(frequency)
    pick = network.index
    transfer = (voltages[:, pick["mid_p"]] - voltages[:, pick["mid_n"]]) / (voltages[:, pick["in_p"]] - voltages[:, pick["in_n"]])
    delay = measure.group_delay(frequency, transfer)
    figures = measure.band_figures(frequency, delay)
    return Prediction(frequency, delay, figures["gd_min_ps"], figures["gd_max_ps"], figures["gd_spread_pct"])


def wiring_for(kind, point, netlist=NETLIST):
    if kind == "none":
        return Wiring([], [], _default_attach())
    if kind == "estimate":
        return wiring_estimate()
    if kind == "extracted":
        if not Path(netlist).is_file():
            raise ModelError(f"{netlist}: no extracted netlist, run make signoff or take the estimate")
        return wiring_from_netlist(netlist, point)
    raise ModelError(f"wiring {kind!r} is not one of none, estimate, extracted")


def characterise(point, names=None, jobs=None, folder=RUNS, wells=WELLS):
    """Operating point, kit elements and well junction at each corner, one kit deck a corner."""
    table = corners.corners()
    if names:
        unknown = sorted(set(names) - {corner["name"] for corner in table})
        if unknown:
            raise ModelError(f"no corner named {', '.join(unknown)}")
        table = [corner for corner in table if corner["name"] in names]
    folder = Path(folder)
    with ThreadPoolExecutor(max(1, jobs or os.cpu_count() or 1)) as pool:
        results = list(pool.map(lambda corner: run_kit(point, corner, folder / corner["name"], wells), table))
    found = {}
    for corner, (values, admittances) in zip(table, results):
        well = admittances["y_well_p"].imag / (2 * math.pi * FREQUENCY_HZ)
        found[corner["name"]] = (corner, values, elements(admittances), well)
    return found


def model_all(point, names=None, wiring="extracted", jobs=None, netlist=NETLIST, folder=RUNS, wells=WELLS, table_folder=TABLES,
              characterised=None):
    """Parts, follower, well and predicted delay at each corner. The layout flavour of the tables goes with any
    wiring, because the extracted fingers leave out the overlap and fringe that the schematic device holds."""
    layout = wiring_for(wiring, point, netlist)
    flavour = "schematic" if wiring == "none" else "layout"
    if characterised is None:
        characterised = characterise(point, names, jobs, folder, wells)
    found = {}
    for name, (corner, values, parts, well) in characterised.items():
        source = follower(point, corner, values, table_folder, flavour)
        found[name] = (parts, source, well, predict(parts, source, well, layout))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m densetap.model", description="group delay of the tap from its small-signal model")
    parser.add_argument("--corner", action="append", help="one corner, repeatable; every corner by default")
    parser.add_argument("--wiring", default="extracted", choices=("none", "estimate", "extracted"))
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)
    try:
        found = model_all(design.load(), args.corner, args.wiring, args.jobs, netlist=args.netlist)
    except (ModelError, tables.TableError, corners.CornerError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    # the gain stage's load at the model frequency, as a series C and R
    omega = 2 * math.pi * FREQUENCY_HZ
    print(f"{'corner':<8} {'least ps':>9} {'largest ps':>10} {'spread %':>9} {'gm mS':>7} {'R ohm':>7} {'C fF':>6} {'C1 fF':>6} {'well fF':>7} "
          f"{'load fF':>7} {'load ohm':>8}")
    for name, (parts, source, well, prediction) in found.items():
        load = 1 / gate_load(parts, FREQUENCY_HZ)
        print(f"{name:<8} {prediction.least:9.2f} {prediction.largest:10.2f} {prediction.spread_pct:9.2f} {source.gm * 1e3:7.3f} "
              f"{1 / parts['r'].conductance:7.1f} {parts['c'].capacitance * 1e15:6.2f} {parts['c1'].capacitance * 1e15:6.2f} {well * 1e15:7.2f} "
              f"{-1e15 / (omega * load.imag):7.1f} {load.real:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
