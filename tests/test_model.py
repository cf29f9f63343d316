"""Small-signal delay model tests"""

import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from densetap import corners, delay, design, measure, model
from test_benches import bench_text, gain, nodeset, wells  # noqa: F401, the fixtures are shared
from test_wells import by_hand

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
BAND = np.linspace(1.7e9, 2.2e9, 51)


def ideal(conductance=0.0, capacitance=0.0):
    return model.Element(conductance, capacitance, 0.0, 0.0, 0.0)


def case_point():
    """The design point with the 80 um follower of ten fingers, for which the extracted cases were written."""
    point = design.load()
    point["follower"]["device"] = {"w": 80.0, "l": 0.13, "ng": 10}
    return point


def stiff_follower():
    return model.Follower(1e3, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1e-4, 0.0, 0.5, 0.5)


def test_single_pole_against_hand_calculation():
    print("1 kohm into 1 pF: group delay RC / (1 + (w RC)^2), 1.0 ns at DC, 6.12 ps at 2 GHz")
    network = model.Network()
    network.admittance("in", "0", 1e6)
    network.current("in", 1e6)
    network.admittance("in", "out", 1e-3)
    network.admittance("out", "0", 0.0, 1e-12)
    frequency = np.linspace(1.9e9, 2.1e9, 41)
    voltages = network.solve(frequency)
    transfer = voltages[:, network.index["out"]] / voltages[:, network.index["in"]]
    found = measure.group_delay(frequency, transfer)[20]
    tau = 1e3 * 1e-12
    expected = tau / (1 + (2 * math.pi * 2e9 * tau) ** 2)
    print(f"model {found * 1e12:.3f} ps, hand {expected * 1e12:.3f} ps")
    assert found == pytest.approx(expected, rel=1e-3)


def test_follower_gain_against_hand_calculation():
    print("follower of 3.4 mS and 0.19 mS with no capacitance: gain gm / (gm + gds) = 0.947")
    network = model.Network()
    network.admittance("gate", "0", 1.0)
    network.current("gate", 1.0)
    network.transconductance("0", "out", "gate", "out", 3.4e-3)
    network.admittance("out", "0", 0.19e-3)
    voltages = network.solve([1e6])
    gain = abs(voltages[0, network.index["out"]] / voltages[0, network.index["gate"]])
    assert gain == pytest.approx(3.4 / 3.59, rel=1e-6)


def test_lattice_through_the_tap_against_the_three_term_model():
    print("one tap with ideal R, C and C1 and a stiff follower: the lattice term of densetap.delay")
    resistance, capacitance, c1 = 1e3, 45e-15, 180e-15
    parts = {"c1": ideal(capacitance=c1), "rb": ideal(), "r": ideal(conductance=1 / resistance), "c": ideal(capacitance=capacitance)}
    network = model.Network()
    inputs = {"p": "in_p", "n": "in_n"}
    outputs = {"p": "out_p", "n": "out_n"}
    model.add_tap(network, "tap_", inputs, outputs, parts, stiff_follower(), model.wiring_for("none", design.load()))
    for side, sign in (("p", 0.5), ("n", -0.5)):
        network.admittance(inputs[side], "0", 1e6)
        network.current(inputs[side], sign * 1e6)
    voltages = network.solve(BAND)
    index = network.index
    transfer = (voltages[:, index["out_p"]] - voltages[:, index["out_n"]]) / (voltages[:, index["in_p"]] - voltages[:, index["in_n"]])
    found = measure.group_delay(BAND, transfer)
    expected = delay.lattice(BAND, resistance * capacitance, c1 / (c1 + 4 * capacitance))
    print(f"1.7 GHz: model {found[0] * 1e12:.2f} ps, lattice term {expected[0] * 1e12:.2f} ps")
    assert found[1:-1] == pytest.approx(expected[1:-1], rel=2e-3)

    print("magnitude k sqrt(1 + (w tau)^2) / sqrt(1 + (w k tau)^2) = 0.5394 at 1.7 GHz")
    assert abs(transfer[0]) == pytest.approx(0.5394, rel=1e-3)


def test_lattice_sides_swapped_is_not_an_all_pass():
    print("the lattice capacitor on its own side instead of across gives a low-pass, not the lattice delay")
    parts = {"c1": ideal(capacitance=180e-15), "rb": ideal(), "r": ideal(conductance=1e-3), "c": ideal(capacitance=45e-15)}
    wiring = model.wiring_for("none", design.load())
    attach = dict(wiring.attach)
    attach[("c", "p")], attach[("c", "n")] = ("a_p", "o_p"), ("a_n", "o_n")
    network = model.Network()
    model.add_tap(network, "tap_", {"p": "in_p", "n": "in_n"}, {"p": "out_p", "n": "out_n"}, parts, stiff_follower(), wiring._replace(attach=attach))
    for side, sign in (("p", 0.5), ("n", -0.5)):
        network.admittance(f"in_{side}", "0", 1e6)
        network.current(f"in_{side}", sign * 1e6)
    voltages = network.solve(BAND)
    index = network.index
    transfer = (voltages[:, index["out_p"]] - voltages[:, index["out_n"]]) / (voltages[:, index["in_p"]] - voltages[:, index["in_n"]])
    found = measure.group_delay(BAND, transfer)
    expected = delay.lattice(BAND, 45e-12, 0.5)
    assert not found[25] == pytest.approx(expected[25], rel=0.1)


def test_kit_printout_gives_elements():
    print("the kit deck's printout of tt gives the lattice R, C and C1 and the rhigh chain as a one-port")
    deck, probes, measures = model.kit_deck(design.load(), TT, "* wells")
    values, admittances = model.parse_kit((CASES / "model_kit_valid.txt").read_text(), probes, measures)
    parts = model.elements(admittances)
    print({name: part for name, part in parts.items()})
    assert 1 / parts["r"].conductance == pytest.approx(918, rel=0.01)
    assert parts["c"].capacitance == pytest.approx(21.7e-15, rel=0.01)
    assert parts["c1"].capacitance == pytest.approx(31.1e-15, rel=0.01)
    assert parts["rb"].conductance == 0 and parts["rb"].leak_first > 0
    assert values["v(nx_p)"] == pytest.approx(0.474, abs=1e-3)

    print("hand value of the lattice resistor from 260 ohm/sq and 70 ohm um of heads: 928 ohm for 1 um x 3.3 um")
    assert 260 * 3.3 / 1.0 + 70 / 1.0 == pytest.approx(1 / parts["r"].conductance, rel=0.02)

    print("hand value of the well from the kit's ddnwpsub coefficients at the follower source, 20.7 fF")
    well = admittances["y_well_p"].imag / (2 * math.pi * model.FREQUENCY_HZ)
    assert by_hand(64.219, 32.14, values["v(nx_p)"]) == pytest.approx(well, rel=0.02)

    print("hand values of the cmim elements from the kit's 1.5 fF/um2 and 40 aF/um: C 21.7 fF, C1 31.1 fF")
    assert 1.5e-15 * 3.75 ** 2 + 40e-18 * 4 * 3.75 == pytest.approx(parts["c"].capacitance, rel=0.01)
    assert 1.5e-15 * 4.5 ** 2 + 40e-18 * 4 * 4.5 == pytest.approx(parts["c1"].capacitance, rel=0.01)


@pytest.mark.parametrize("name", ["model_kit_garbled.txt", "model_kit_missing.txt"])
def test_bad_kit_printout_fails(name):
    print(f"{name} must not parse")
    deck, probes, measures = model.kit_deck(design.load(), TT, "* wells")
    with pytest.raises(model.ModelError):
        model.parse_kit((CASES / name).read_text(), probes, measures)


def test_negative_series_conductance_fails():
    print("a resistor that reads a negative conductance is refused")
    deck, probes, measures = model.kit_deck(design.load(), TT, "* wells")
    values, admittances = model.parse_kit((CASES / "model_kit_valid.txt").read_text(), probes, measures)
    admittances["y_r_21"] = -admittances["y_r_21"]
    admittances["y_r_12"] = -admittances["y_r_12"]
    with pytest.raises(model.ModelError, match="negative"):
        model.elements(admittances)


def test_extracted_wiring_places_each_device():
    print("the extracted case: each element lands on its own subnode, fingers shared by width")
    wiring = model.wiring_from_netlist(CASES / "model_extracted_valid.spice", case_point())
    attach = wiring.attach
    assert attach[("c1", "p")] == ("in_p__t0", "a_p__t0")
    assert attach[("r", "n")] == ("a_n__t1", "o_n__t0")
    assert attach[("c", "p")] == ("a_n__t2", "o_p__t1")
    assert attach[("c", "n")] == ("a_p__t2", "o_n__t1")
    assert attach[("rb", "p")] == ("a_p__t3", "0")
    assert sorted(attach[("mf", "p")]) == [("o_p", "nx_p__t0", 0.5), ("o_p", "nx_p__t1", 0.5)]
    assert attach[("mf", "n")] == [("o_n", "nx_n__t0", 1.0)]
    assert attach[("ms", "n")] == [("nx_n", 1.0)]

    print("wire resistors on signal nets only, capacitors to quiet nets taken to ground, the floating body kept")
    assert ("vdd", "vdd__t0", 3.0) not in wiring.resistors
    assert ("o_p__t1", "o_p", 60.0) in wiring.resistors
    assert ("nx_p", "0", 10e-15) in wiring.capacitors
    assert ("a_p__t1", "a_n__t1", 0.7e-15) in wiring.capacitors
    assert ("o_p__t1", "body1", 1e-15) in wiring.capacitors
    assert ("body1", "0", 2e-15) in wiring.capacitors
    assert not [item for item in wiring.capacitors if item[:2] == ("0", "0")]


@pytest.mark.parametrize("name, words", [
    ("model_extracted_garbled.spice", "not a number"),
    ("model_extracted_cut_short.spice", "no complete"),
    ("model_extracted_no_lattice_r.spice", "no device for r n"),
    ("model_extracted_short_finger.spice", "add up to 70 um"),
    ("model_extracted_stray_device.spice", "not one of the delay cell's devices"),
    ("model_extracted_absent.spice", "no such file"),
])
def test_bad_extracted_netlist_fails(name, words):
    print(f"{name} must fail with '{words}'")
    with pytest.raises(model.ModelError, match=words):
        model.wiring_from_netlist(CASES / name, case_point())


def test_estimate_is_mirrored():
    print("the wiring estimate is the same on both sides, mirrored")
    wiring = model.wiring_estimate()
    for first, second, farads in wiring.capacitors:
        if first.endswith("_p"):
            mirrored = (first[:-2] + "_n", second if second == "0" else second[:-2] + ("_n" if second.endswith("_p") else "_p"), farads)
            assert mirrored in wiring.capacitors or (mirrored[1], mirrored[0], farads) in wiring.capacitors, mirrored


def test_unknown_wiring_and_missing_netlist_fail(tmp_path):
    print("a wiring kind that does not exist, and an extracted netlist that is not there, both fail")
    with pytest.raises(model.ModelError, match="not one of"):
        model.wiring_for("guessed", design.load())
    with pytest.raises(model.ModelError, match="no extracted netlist"):
        model.wiring_for("extracted", design.load(), tmp_path / "tap.spice")


def test_missing_wells_fail(tmp_path):
    print("the kit deck needs the layout's well file")
    with pytest.raises(model.ModelError, match="run make gds"):
        model.run_kit(design.load(), TT, tmp_path / "run", tmp_path / "tap.wells.spice")


def test_current_beyond_the_table_fails():
    print("a current density that the table's device never reaches is refused")
    from densetap import tables
    table = tables.load("tt", "pmos")
    with pytest.raises(model.ModelError, match="more than"):
        model._density_gate(table, 0.13, 1.0, 0.5)


def bench_on_schematic(folder, corner, netlist, wells, gain):
    """The delay bench at one corner on the given netlist, run as signoff lays it out, with the worst of its codes."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    bench = bench_text("delay", wells, gain).split("\n", 1)[1]
    lines = [f"* delay bench at {corner['name']}", ".option num_threads=1", *model.library_lines(corner), netlist, bench]
    (folder / "run.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"), timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return measure.delay([folder / f"delay_{code}" for code in (0, 63, 163)])


def test_model_against_the_schematic_bench_at_tt(tmp_path, wells, gain):
    print("the model without wiring against an ngspice AC run of the schematic netlist at tt, least and largest within 5 %")
    point = design.load()
    simulated = bench_on_schematic(tmp_path / "bench", TT, design.spice(point), wells, gain)
    found = model.model_all(point, ["tt"], wiring="none", folder=tmp_path / "model", wells=wells)["tt"][3]
    print(f"model {found.least:.2f} to {found.largest:.2f} ps, bench {simulated['gd_min_ps']:.2f} to {simulated['gd_max_ps']:.2f} ps")
    assert found.least == pytest.approx(simulated["gd_min_ps"], rel=0.05)
    assert found.largest == pytest.approx(simulated["gd_max_ps"], rel=0.05)


def design_point_at_tt(tmp_path, wells):
    point = design.load()
    parts, source, well, _ = model.model_all(point, ["tt"], wiring="none", folder=tmp_path / "model", wells=wells)["tt"]
    return parts, source, well, model.wiring_for("none", point)


def test_gate_networks_load_the_follower(tmp_path, wells):
    print("larger unit gates pull the follower's pole into the band, so the largest delay rises and the spread widens;")
    print("rails of twice the design point's resistance damp that pole less and widen the spread")
    parts, source, well, wiring = design_point_at_tt(tmp_path, wells)
    found = model.predict(parts, source, well, wiring)
    heavy = dict(parts, **{f"gate_{kind}": parts[f"gate_{kind}"]._replace(capacitance=2 * parts[f"gate_{kind}"].capacitance) for kind in "np"})
    light = dict(parts, **{rail: parts[rail]._replace(leak_first=parts[rail].leak_first / 2) for rail in ("rn", "rp")})
    heavier = model.predict(heavy, source, well, wiring)
    lighter = model.predict(light, source, well, wiring)
    for label, prediction in (("design point", found), ("doubled gates", heavier), ("rails of twice the resistance", lighter)):
        print(f"{label}: {prediction.least:.2f} to {prediction.largest:.2f} ps, spread {prediction.spread_pct:.2f} %")
    assert 1 / parts["rn"].leak_first < 5e3 and 1 / parts["rp"].leak_first < 5e3
    assert heavier.largest > found.largest + 1 and heavier.spread_pct > found.spread_pct + 2
    assert lighter.spread_pct > found.spread_pct + 2

    print("the gain stage's load reads CN and the NMOS gates in series plus CP and the PMOS gates in series")
    omega = 2 * math.pi * model.FREQUENCY_HZ
    series = sum(1 / (1 / parts[coupling].capacitance + 1 / (parts[f"gate_{kind}"].capacitance + parts[rail].shunt_first))
                 for kind, (coupling, rail) in model.GATE_TYPES.items())
    assert complex(model.gate_load(parts, model.FREQUENCY_HZ)).imag / omega == pytest.approx(series, rel=0.02)


@pytest.mark.xfail(strict=True, reason="listed miss: at the design of 49cba67 (units of slices 0 to 2 at 0.6 um, quiet gate lines) "
                                       "doubled unit gates lower the least delay at tt by 0.64 ps in the model (59.48 to 58.84 ps) "
                                       "and raise the largest by 4.6 ps, so the 1 ps fall written at 09396c6 no longer holds")
def test_doubled_gates_lower_the_least_delay(tmp_path, wells):
    print("doubled unit gates against the design point's own at tt: the least delay falls by more than 1 ps")
    parts, source, well, wiring = design_point_at_tt(tmp_path, wells)
    found = model.predict(parts, source, well, wiring)
    heavy = dict(parts, **{f"gate_{kind}": parts[f"gate_{kind}"]._replace(capacitance=2 * parts[f"gate_{kind}"].capacitance) for kind in "np"})
    heavier = model.predict(heavy, source, well, wiring)
    print(f"design point {found.least:.2f} ps, doubled gates {heavier.least:.2f} ps")
    assert heavier.least < found.least - 1


@pytest.mark.xfail(strict=True, reason="the design point's rails are about 1 kohm since the re-centring on the revised gain stage "
                                       "(2.1 kohm before it), so rails of 2 kohm damp the follower less and widen the spread")
def test_two_kohm_rails_narrow_the_spread(tmp_path, wells):
    print("rails of 2 kohm on the gate nodes against the design point's own, at tt")
    parts, source, well, wiring = design_point_at_tt(tmp_path, wells)
    found = model.predict(parts, source, well, wiring)
    damped = model.predict(dict(parts, **{rail: parts[rail]._replace(leak_first=0.5e-3) for rail in ("rn", "rp")}), source, well, wiring)
    print(f"design point {found.spread_pct:.2f} %, 2 kohm rails {damped.spread_pct:.2f} %")
    assert damped.spread_pct < found.spread_pct - 2


def test_network_load_against_hand_calculation():
    print("1 mA into 1 mS in parallel with a load of 1 mS + j2 mS: 0.447 V")
    network = model.Network()
    network.admittance("out", "0", 1e-3)
    network.current("out", 1e-3)
    network.load("out", lambda frequency: np.full(np.shape(frequency), 1e-3 + 2e-3j))
    voltage = network.solve([1e9])[0, network.index["out"]]
    assert abs(voltage) == pytest.approx(1 / abs(2 + 2j), rel=1e-9)


def test_follower_gm_against_the_operating_point(tmp_path):
    print("the follower's gm from the table at its current density against the PSP operating point, within 3 %")
    point = design.load()
    corner, values, parts, well = model.characterise(point, ["tt"], folder=tmp_path)["tt"]
    source = model.follower(point, corner, values)
    printed = values["@n.xtap.xmfp.nsg13_lv_pmos[gm]"]
    print(f"table {source.gm * 1e3:.3f} mS, operating point {printed * 1e3:.3f} mS at {source.current * 1e6:.1f} uA")
    assert source.gm == pytest.approx(printed, rel=0.03)

    print("the layout flavour carries the same current and gm but less gate capacitance")
    layout = model.follower(point, corner, values, flavour="layout")
    assert layout.gm == pytest.approx(source.gm, rel=0.03)
    assert layout.cgs + layout.cgd < 0.85 * (source.cgs + source.cgd)
