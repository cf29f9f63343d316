"""Gate networks and dump resistors against second simulations"""

import cmath
import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from densetap import design, gain_measure, passive, tables
from densetap.measure import SUPPLY_BAND_HZ, in_band
from test_benches import TT, header, simulate, nodeset, wells  # noqa: F401, the wells and nodeset fixtures are shared
from test_ripple_sigma import code_one_deck

CODE = (0, 1)
LINE_HZ = 1e8

# the kit's MIM, typical corner: area and perimeter capacitance
MIM_AREA_F_UM2 = 1.5e-15
MIM_EDGE_F_UM = 40e-18


def series_offset(netlist, name, pin_net, ohms):
    """The netlist with an ideal resistor of `ohms` in series with device `name` at its net `pin_net`."""
    match = re.search(rf"(?m)^X{name} (.*)$", netlist)
    assert match, f"the whole tap holds no X{name}"
    words = match[1].split()
    assert pin_net in words, f"X{name} does not touch {pin_net}"
    words[words.index(pin_net)] = f"{pin_net}_offset"
    return netlist.replace(match[0], f"X{name} {' '.join(words)}\nRoffset {pin_net} {pin_net}_offset {ohms:.6g}")


def gate_deck(point, wells, nodeset):
    """Code +1 at tt with 1 V of AC on vdd at 100 MHz, printing the PMOS gate, its line, the follower output, every
    slice's tail node and drain, RP, and the operating point of every slice's first p-side PMOS unit."""
    bits = [(CODE[1] >> bit) & 1 for bit in range(design.BITS)]
    lines = ["* pmos gate common mode", *header(TT), design.spice(point, whole=True).strip(),
             f".include {wells}", "Xwells nx_p nx_n 0 tap_wells", f".include {nodeset}",
             "Vdd vdd 0 dc 1.2 ac 1", "Vin_p in_p 0 0", "Vin_n in_n 0 0",
             "Xtap in_p in_n nx_p nx_n out_p out_n sign b5 b4 b3 b2 b1 b0 vdd 0 tap",
             "Vreceiver receiver 0 0.6", "Rload_p out_p receiver 25", "Rload_n out_n receiver 25",
             "Vsign sign 0 0", *(f"Vb{bit} b{bit} 0 {1.2 * bits[bit]}" for bit in range(design.BITS)), ".control", "op",
             'let r_p = @n.xtap.xrpp.nr1[r_ac]', 'echo "r_p = $&r_p"']
    for bit in range(design.BITS):
        name = design.slice_probe(bit, "p", "p").lower()
        for quantity in ("vgs", "vds", "ids"):
            lines += [f"let {quantity}{bit} = @n.xtap.x{name}.nsg13_lv_pmos[{quantity}]", f'echo "{quantity}{bit} = $&{quantity}{bit}"']
    lines.append(f"ac lin 1 {LINE_HZ:g} {LINE_HZ:g}")
    probes = {"gate": "v(xtap.gp_p)", "line": "v(xtap.vbpg)", "follower": "v(nx_p)",
              **{f"tail{bit}": f"v(xtap.tp{bit})" for bit in range(design.BITS)}, **{f"drain{bit}": f"v(xtap.d{bit}_p)" for bit in range(design.BITS)}}
    for name, probe in probes.items():
        lines += [f"let {name}_re = real({probe})", f"let {name}_im = imag({probe})", f'echo "{name}_re = $&{name}_re"', f'echo "{name}_im = $&{name}_im"']
    lines += [".endc", ".end"]
    return lines


def value(text, name):
    match = re.search(rf"(?m)^{name} = (\S+)$", text)
    assert match, f"the run printed no {name}"
    return float(match[1])


def test_pmos_gate_common_mode_against_hand(wells, nodeset, tmp_path):
    print("PMOS gate's ripple at 100 MHz and code +1, tt: AC run against the node equation of RP, CP and the units' gates")
    point = design.load()
    text = simulate(tmp_path, "gate", gate_deck(point, wells, nodeset))
    phasor = {name: complex(value(text, f"{name}_re"), value(text, f"{name}_im"))
              for name in ("gate", "line", "follower", *(f"tail{bit}" for bit in range(design.BITS)), *(f"drain{bit}" for bit in range(design.BITS)))}

    # coupling capacitor from the kit's MIM and the units' gates from the gm/ID tables
    coupling = point["gain"]["coupling_p"]["c"]
    width, length = float(coupling["w"]), float(coupling["l"])
    cp = MIM_AREA_F_UM2 * width * length + MIM_EDGE_F_UM * 2 * (width + length)
    table = tables.load("tt", "pmos")
    counts = {}
    for device in design.gain_devices(point):
        if device.name.startswith("MUPP") and device.nets["g"] == "gp_p":
            bit = int(re.fullmatch(r"d(\d+)_p", device.nets["d"])[1])
            counts[bit] = counts.get(bit, 0) + 1
    omega = 2 * math.pi * LINE_HZ
    admittance = 1 / value(text, "r_p") + 1j * omega * cp
    current = phasor["line"] / value(text, "r_p") + 1j * omega * cp * phasor["follower"]
    gate_f = 0.0
    for bit, count in counts.items():
        size = design.unit_size(point["gain"], bit, "p")
        per_um = table.at(float(size["l"]), abs(value(text, f"vgs{bit}")), abs(value(text, f"vds{bit}")))
        width_um = float(size["w"]) * count
        to_drain = per_um["cgd"] * width_um
        to_tail = (per_um["cgg"] - per_um["cgd"]) * width_um
        gate_f += to_drain + to_tail
        admittance += 1j * omega * (to_drain + to_tail)
        current += 1j * omega * (to_tail * phasor[f"tail{bit}"] + to_drain * phasor[f"drain{bit}"])
    hand = current / admittance
    ratio = abs(hand) / abs(phasor["gate"])
    print(f"RP {value(text, 'r_p'):.0f} ohm, CP {cp * 1e15:.1f} fF, the side's PMOS gates {gate_f * 1e15:.1f} fF; line {abs(phasor['line']):.4g}, "
          f"follower {abs(phasor['follower']):.4g}; gate: AC {abs(phasor['gate']):.4g} at {math.degrees(cmath.phase(phasor['gate'])):.1f} deg, "
          f"hand {abs(hand):.4g} at {math.degrees(cmath.phase(hand)):.1f} deg, ratio {ratio:.3f}")
    assert 0.9 < ratio < 1.1


@pytest.fixture(scope="module")
def offsets(wells, nodeset, tmp_path_factory):
    """The ripple bench at code +1 and tt, nominal and with the p side's RP, then RD, 3 sigma longer than its partner."""
    point = design.load()
    try:
        table = passive.load()
    except passive.PassiveError as error:
        pytest.fail(f"{error}; build it with make tables")
    deltas = {"rp": table.resistor(point["gain"]["coupling_p"]["r"]), "rd": table.resistor(point["gain"]["dump_r"])}
    folder = tmp_path_factory.mktemp("offsets")
    nominal = design.spice(point, whole=True)
    simulate(folder / "nominal", "ripple", code_one_deck(nominal, wells, nodeset))
    gate = gain_measure.read_gate(folder / "nominal" / "ripple_gate.txt", codes=[CODE, (0, 63)])[CODE]
    ohms = {"rp": 3 * deltas["rp"] * gate["r"]["p"], "rd": 3 * deltas["rd"] * gate["r"]["d"]}
    netlists = {"rp": series_offset(nominal, "RPP", "vbpg", ohms["rp"]), "rd": series_offset(nominal, "RDP", "dump", ohms["rd"])}
    for name in netlists:
        print(f"\n{name.upper()}: 1-sigma pair mismatch {deltas[name]:.4g}, offset {ohms[name]:.4g} ohm")

    def run(name):
        simulate(folder / name, "ripple", code_one_deck(netlists[name], wells, nodeset))
        return folder / name

    with ThreadPoolExecutor(max_workers=2) as pool:
        found = dict(zip(netlists, pool.map(run, netlists)))
    return {"folder": folder, "deltas": deltas, **found}


@pytest.mark.parametrize("name", ["rp", "rd"])
def test_offset_resistor_against_its_term(offsets, name):
    codes = [CODE, (0, 63)]
    nominal = offsets["folder"] / "nominal"
    frequency, supply = gain_measure.read_supply(nominal / "ripple_supply.txt", codes=codes)
    operating = gain_measure.read_gm(nominal / "ripple_gm.txt", codes=codes)
    lines = gain_measure.read_lines(nominal / "ripple_lines.txt", frequency, codes=codes)
    gate = gain_measure.read_gate(nominal / "ripple_gate.txt", codes=codes)
    _, shifted = gain_measure.read_supply(offsets[name] / "ripple_supply.txt", codes=codes)

    # find the post's own term at its peak
    deltas = {"n": (offsets["deltas"]["rp"], 0.0), "p": (offsets["deltas"]["rp"], 0.0)}
    if name == "rp":
        term = 3 * gain_measure.network_terms(CODE[1], lines[CODE], gate[CODE], operating[CODE], deltas, frequency)["p"]
    else:
        term = 3 * gain_measure.dump_term(lines[CODE], gate[CODE], offsets["deltas"]["rd"])
    inside = in_band(frequency, SUPPLY_BAND_HZ)
    index = int(np.flatnonzero(inside)[np.argmax(term[inside])])

    # subtract the nominal ripple
    moved = np.abs(shifted[CODE][0] - supply[CODE][0])
    ratio = moved[index] / term[index]
    print(f"{name.upper()}: 3-sigma term {term[index]:.4g} A/V at {frequency[index]:.4g} Hz, offset run {moved[index]:.4g} A/V there "
          f"(nominal {abs(supply[CODE][0][index]):.3g} A/V), ratio {ratio:.3f}")
    assert 0.5 < ratio < 2
