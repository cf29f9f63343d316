"""Delay model tests"""

import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from densetap import delay

# Example lattice and follower, SI units
R = 1e3
C = 45e-15
C1 = 180e-15
GM = 3.2e-3
LOAD = 0.15e-12


def test_hand_calculation_at_1p7_ghz():
    print("three-term model at 1.7 GHz against the hand calculation")

    # tau = 1 kohm x 45 fF = 45 ps, k = 180 / (180 + 4 x 45) = 0.5, tau_b = 0.15 pF / 3.2 mS = 46.875 ps
    # omega = 2 pi x 1.7 GHz = 1.06814e10 rad/s
    # omega tau   = 0.480664, squared 0.231038, 45 ps / 1.231038     = 36.5545 ps
    # omega k tau = 0.240332, squared 0.057759, 22.5 ps / 1.057759   = 21.2714 ps
    # omega tau_b = 0.500691, squared 0.250692, 46.875 ps / 1.250692 = 37.4793 ps
    # lattice 36.5545 + 21.2714 = 57.8259 ps, cell 57.8259 + 37.4793 = 95.3052 ps
    frequency = 1.7e9
    assert delay.time_constant(R, C) == pytest.approx(45e-12)
    assert delay.attenuation(C1, C) == pytest.approx(0.5)
    assert delay.follower_time_constant(GM, LOAD) == pytest.approx(46.875e-12)
    assert delay.lattice(frequency, 45e-12, 0.5) * 1e12 == pytest.approx(57.8259, abs=1e-3)
    assert delay.follower(frequency, 46.875e-12) * 1e12 == pytest.approx(37.4793, abs=1e-3)
    assert delay.cell(frequency, R, C, C1, GM, LOAD) * 1e12 == pytest.approx(95.3052, abs=1e-3)

    print("lattice alone at the band edges, 57.8 ps at 1.7 GHz and 53.0 ps at 2.2 GHz")
    assert delay.lattice(2.2e9, 45e-12, 0.5) * 1e12 == pytest.approx(53.0, abs=0.05)


def test_lattice_without_attenuation_is_first_order():
    print("lattice with k = 1 equals the first-order all-pass")
    frequencies = np.array([1.7e9, 2.0e9, 2.2e9])
    assert np.allclose(delay.lattice(frequencies, 80e-12, 1.0), delay.first_order(frequencies, 80e-12))


def test_first_order_dissertation_cell_at_2_ghz():
    print("first-order delay of 500 ohm and 160 fF at 2 GHz is 79.6 ps")
    tau = delay.time_constant(500.0, 160e-15)
    assert delay.first_order(2.0e9, tau) * 1e12 == pytest.approx(79.6, abs=0.1)

    print("band of the same cell, 92.5 ps to 72.0 ps, spread 25 %")
    band = delay.band_figures(delay.first_order(delay.band_frequencies(), tau) * 1e12)
    assert band.largest == pytest.approx(92.5, abs=0.05)
    assert band.least == pytest.approx(72.0, abs=0.05)
    assert band.spread_pct == pytest.approx(25.0, abs=0.1)


def test_band_grid_holds_both_edges():
    print("band grid starts at 1.7 GHz and ends at 2.2 GHz")
    frequencies = delay.band_frequencies()
    assert frequencies[0] == 1.7e9 and frequencies[-1] == 2.2e9
    assert len(frequencies) == 101


@pytest.mark.parametrize("values", [[60.0, 70.0, 80.0], [80.0, 70.0, 60.0], [70.0, 80.0, 60.0]])
def test_band_figures_any_order(values):
    print(f"least, largest and spread of {values}")
    band = delay.band_figures(values)
    assert band.least == 60.0
    assert band.largest == 80.0
    assert band.spread_pct == pytest.approx(100 * 20 / 70)


def test_verdicts_just_past_each_limit():
    limits = {"least_min": 60.0, "largest_max": 100.0, "spread_max_pct": 15.0}

    print("figures exactly on the limits meet them")
    assert delay.verdicts(delay.Band(60.0, 100.0, 15.0), limits) == {"least": True, "largest": True, "spread": True}

    print("figures just past the limits miss them")
    assert delay.verdicts(delay.Band(59.999, 100.001, 15.001), limits) == {"least": False, "largest": False, "spread": False}


@pytest.mark.parametrize("bad", [-1.0, 0.0, float("nan"), float("inf"), "72", None, True])
def test_garbled_input_raises(bad):
    print(f"{bad!r} is refused by every entry point")
    with pytest.raises(ValueError):
        delay.band_figures([72.0, bad])
    with pytest.raises(ValueError):
        delay.first_order(bad, 80e-12)
    with pytest.raises(ValueError):
        delay.first_order(2e9, bad)
    with pytest.raises(ValueError):
        delay.time_constant(bad, C)
    with pytest.raises(ValueError):
        delay.attenuation(C1, bad)
    with pytest.raises(ValueError):
        delay.follower_time_constant(bad, LOAD)
    with pytest.raises(ValueError):
        delay.cell(2e9, R, C, C1, GM, bad)


def test_empty_band_and_large_k_raise():
    print("an empty band and k above 1 are refused")
    with pytest.raises(ValueError):
        delay.band_figures([])
    with pytest.raises(ValueError):
        delay.lattice(2e9, 45e-12, 1.5)


# AC run of ideal parts
def _simulated_delay(folder, frequency, follower=None):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, so the model cannot be checked against simulation"

    step = 1e6
    lines = [
        "* C1-driven lattice with ideal parts",
        "vp in_p 0 dc 0 ac 0.5",
        "vn in_n 0 dc 0 ac 0.5 180",
        f"c1p in_p a_p {C1}",
        f"c1n in_n a_n {C1}",
        f"rlp a_p o_p {R}",
        f"clp a_n o_p {C}",
        f"rln a_n o_n {R}",
        f"cln a_p o_n {C}",
        "rdcp a_p 0 1e9",
        "rdcn a_n 0 1e9",
    ]
    out = ("o_p", "o_n")
    if follower:
        resistance, capacitance = follower
        lines += [
            "ebp f_p 0 o_p 0 1",
            "ebn f_n 0 o_n 0 1",
            f"rbp f_p b_p {resistance}",
            f"rbn f_n b_n {resistance}",
            f"cbp b_p 0 {capacitance}",
            f"cbn b_n 0 {capacitance}",
        ]
        out = ("b_p", "b_n")
    lines += [
        ".control",
        "set num_threads=1",
        f"ac lin 3 {frequency - step} {frequency + step}",
        f"let h = (v({out[0]}) - v({out[1]})) / (v(in_p) - v(in_n))",
        "wrdata ac.txt real(h) imag(h)",
        "quit",
        ".endc",
        ".end",
    ]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    table = np.loadtxt(folder / "ac.txt", ndmin=2)
    assert table.shape == (3, 4), f"unexpected AC table {table.shape}"

    # Take the phase slope across the centre point
    frequencies = table[:, 0]
    phase = np.unwrap(np.angle(table[:, 1] + 1j * table[:, 3]))
    return -(phase[2] - phase[0]) / (2 * math.pi * (frequencies[2] - frequencies[0]))


def test_lattice_against_ngspice(tmp_path):
    frequency = 1.95e9
    print(f"C1-driven lattice model against an ngspice AC run at {frequency / 1e9:g} GHz, within 0.5 ps")
    simulated = _simulated_delay(tmp_path, frequency)
    modelled = delay.lattice(frequency, delay.time_constant(R, C), delay.attenuation(C1, C))
    print(f"model {modelled * 1e12:.3f} ps, ngspice {simulated * 1e12:.3f} ps")
    assert abs(modelled - simulated) < 0.5e-12


def test_three_terms_against_ngspice(tmp_path):
    frequency = 1.95e9
    resistance, capacitance = 1 / GM, LOAD
    print(f"three-term model against ngspice with an ideal follower pole at {frequency / 1e9:g} GHz, within 0.5 ps")
    simulated = _simulated_delay(tmp_path, frequency, follower=(resistance, capacitance))
    modelled = delay.cell(frequency, R, C, C1, GM, LOAD)
    print(f"model {modelled * 1e12:.3f} ps, ngspice {simulated * 1e12:.3f} ps")
    assert abs(modelled - simulated) < 0.5e-12
