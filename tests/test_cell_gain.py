"""Cell gain by hand against the delay bench"""

import cmath
import math

import pytest

from densetap import cell_gain, corners, delay, design, measure
from test_benches import bench_deck, simulate, gain, nodeset, wells  # noqa: F401, the fixtures are shared

BENCH_BOUND = 0.03
PHASE_BOUND_DEG = 3.0

# Round values of a made-up cell for the checks of the formula itself, in SI units
MADE_UP = {
    "c1": 180e-15, "r": 1e3, "c": 45e-15, "gm": 3.4e-3, "cn": 180e-15, "cp": 250e-15,
    "a_f": 2e-15, "a_s": 1e-5, "o_f": 0.5e-15, "gds": 0.19e-3, "cgs": 60e-15, "cgd": 30e-15, "csd": 6e-15,
    "source_f": 20e-15, "source_s": 10e-6, "well_f": 20e-15, "gn_f": 50e-15, "gn_s": 0.5e-3, "gp_f": 90e-15, "gp_s": 0.5e-3,
}
CODES = (0, 63, 163)


@pytest.fixture(scope="module")
def point():
    return design.load()


@pytest.fixture(scope="module")
def typical():
    found = {corner["name"]: corner for corner in corners.corners()}
    assert "tt" in found, "the limits hold no tt corner"
    return found["tt"]


def test_hand_gain_against_the_delay_bench(point, typical, wells, gain, tmp_path):
    # run the delay bench on the design point's netlist, and take the phase of the code that reads the least gain
    print("\ndelay bench on the design point's schematic netlist at tt")
    simulate(tmp_path / "bench", "delay", bench_deck("delay", point, typical, wells, gain))
    files = [tmp_path / "bench" / f"delay_{code}" for code in CODES]
    bench = measure.delay(files)["cell_gain"]
    runs = [measure.read_transfer(path) for path in files]
    frequency, transfer = min(runs, key=lambda run: measure.gain_at(*run))
    bench_phase = math.degrees(cmath.phase(transfer[abs(frequency - measure.GAIN_HZ) <= 1e-9 * measure.GAIN_HZ][0]))

    # take the hand figure from the kit's elements and devices
    print("kit elements, well and devices at tt")
    values = cell_gain.kit_values(point, typical, tmp_path / "kit", wells)
    gain = cell_gain.hand_gain(values)
    for line in cell_gain.summary(values, gain).splitlines():
        print(line)
    hand = abs(gain.cell)
    print(f"cell gain at 1.95 GHz: hand {hand:.4f}, bench {bench:.4f}, ratio {bench / hand:.3f}")
    hand_phase = math.degrees(cmath.phase(gain.cell))
    print(f"phase at 1.95 GHz: hand {hand_phase:.1f} deg, bench {bench_phase:.1f} deg")
    assert abs(bench / hand - 1) <= BENCH_BOUND
    assert abs((bench_phase - hand_phase + 180) % 360 - 180) <= PHASE_BOUND_DEG

    # check that the bound would catch a factor of 2 either way
    assert abs(bench / (2 * hand) - 1) > BENCH_BOUND and abs(bench / (hand / 2) - 1) > BENCH_BOUND


def test_ideal_cell_reduces_to_the_lattice_term():
    print("a stiff follower and no shunts leave k sqrt(1 + (w tau)^2) / sqrt(1 + (w k tau)^2) of densetap.delay")
    values = dict(MADE_UP, gm=1e3, gds=0.0, cgs=0.0, cgd=0.0, csd=0.0, a_f=0.0, a_s=0.0, o_f=0.0, source_s=0.0)
    gain = cell_gain.hand_gain(values)
    omega = 2 * math.pi * measure.GAIN_HZ
    tau = delay.time_constant(values["r"], values["c"])
    k = delay.attenuation(values["c1"], values["c"])
    expected = k * math.sqrt(1 + (omega * tau) ** 2) / math.sqrt(1 + (omega * k * tau) ** 2)
    print(f"hand {abs(gain.cell):.5f}, lattice term {expected:.5f}")
    assert abs(gain.lattice) == pytest.approx(1, rel=1e-9)
    assert abs(gain.cell) == pytest.approx(expected, rel=1e-5)


def test_follower_without_capacitance_against_hand_calculation():
    print("a follower of 3.4 mS and 0.19 mS into 10 uS and no capacitance: gm / (gm + gds + 10 uS) = 0.9444")
    values = dict(MADE_UP, cgs=0.0, cgd=0.0, csd=0.0, source_f=0.0, well_f=0.0, cn=1e-30, cp=1e-30, c1=1e-30)
    gain = cell_gain.hand_gain(values)
    assert abs(gain.follower) == pytest.approx(3.4 / (3.4 + 0.19 + 0.01), rel=1e-6)


def test_gate_networks_against_hand_calculation():
    print("CN and CP into gate nodes without a rail are series capacitors: 180 fF with 50 fF and 250 fF with 90 fF, 105.3 fF")
    values = dict(MADE_UP, gn_s=0.0, gp_s=0.0)
    omega = 2 * math.pi * measure.GAIN_HZ
    found = cell_gain.gate_admittance(omega, values)
    print(f"hand {found.imag / omega * 1e15:.2f} fF and {found.real * 1e6:.3f} uS")
    assert found.imag / omega == pytest.approx(180 * 50 / 230 * 1e-15 + 250 * 90 / 340 * 1e-15, rel=1e-9)
    assert found.real == pytest.approx(0, abs=1e-15)

    print("a rail of 2 kohm on each gate node loads nx with a conductance, which lowers the follower's gain")
    railed = cell_gain.hand_gain(MADE_UP)
    bare = cell_gain.hand_gain(values)
    assert cell_gain.gate_admittance(omega, MADE_UP).real > 0.1e-3
    assert abs(railed.follower) < abs(bare.follower)


def test_made_up_cell_gives_a_gain_below_one():
    gain = cell_gain.hand_gain(MADE_UP)
    print(f"made-up cell: attenuator {abs(gain.attenuator):.4f}, lattice {abs(gain.lattice):.4f}, follower {abs(gain.follower):.4f}")
    assert 0 < abs(gain.cell) < abs(gain.attenuator) < 1
    assert abs(gain.cell) == pytest.approx(abs(gain.attenuator) * abs(gain.lattice) * abs(gain.follower))


@pytest.mark.parametrize("name", cell_gain.INPUTS)
def test_missing_input_is_refused(name):
    print(f"no {name}")
    values = dict(MADE_UP)
    del values[name]
    with pytest.raises(cell_gain.CellGainError, match=f"no value for {name}"):
        cell_gain.hand_gain(values)


@pytest.mark.parametrize("value", ["180f", "1.8e-13", None, True, float("nan"), float("inf"), 1.8e-13 + 0j, [1.8e-13]])
def test_non_numeric_input_is_refused(value):
    print(f"c1 = {value!r}")
    with pytest.raises(cell_gain.CellGainError, match="c1 must be a finite number"):
        cell_gain.hand_gain(dict(MADE_UP, c1=value))


@pytest.mark.parametrize("name, value", [("c1", 0.0), ("r", -1e3), ("gm", 0.0), ("well_f", -1e-15)])
def test_out_of_range_input_is_refused(name, value):
    print(f"{name} = {value!r}")
    with pytest.raises(cell_gain.CellGainError, match=f"{name} must be"):
        cell_gain.hand_gain(dict(MADE_UP, **{name: value}))


def test_unknown_input_and_bad_frequency_are_refused():
    print("a misspelt input and a frequency of 0 Hz or text are refused")
    with pytest.raises(cell_gain.CellGainError, match="unknown input well"):
        cell_gain.hand_gain(dict(MADE_UP, well=20e-15))
    for frequency in (0.0, "1.95e9", None):
        with pytest.raises(cell_gain.CellGainError, match="frequency"):
            cell_gain.hand_gain(MADE_UP, frequency)


def test_command_refuses_an_unknown_corner(capsys):
    print("python3 -m densetap.cell_gain --corner nocorner exits 1 before any run")
    assert cell_gain.main(["--corner", "nocorner"]) == 1
    assert "no corner named nocorner" in capsys.readouterr().err
