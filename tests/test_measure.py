"""Bench post-processing"""

import math
from pathlib import Path

import numpy as np
import pytest

from densetap import measure

CASES = Path(__file__).resolve().parent / "cases"


def write_transfer(path, frequency, transfer):
    rows = [f"{f:.9e} {h.real:.9e} {h.imag:.9e}" for f, h in zip(frequency, transfer)]
    path.write_text("\n".join(rows) + "\n")
    return path


def pure_delay(frequency, seconds):
    return np.exp(-2j * math.pi * frequency * seconds)


def first_order(frequency, tau):
    s = 2j * math.pi * frequency
    return (1 - s * tau) / (1 + s * tau)


BAND = np.linspace(1.7e9, 2.2e9, 51)


def test_pure_delay_reads_back(tmp_path):
    print("a 70 ps pure delay gives 70 ps everywhere and no spread")
    path = write_transfer(tmp_path / "delay.txt", BAND, pure_delay(BAND, 70e-12))
    figures = measure.delay([path])
    assert figures["gd_min_ps"] == pytest.approx(70, abs=1e-4)
    assert figures["gd_max_ps"] == pytest.approx(70, abs=1e-4)
    assert figures["gd_spread_pct"] == pytest.approx(0, abs=1e-4)


def test_first_order_against_hand_calculation(tmp_path):
    print("first-order all-pass with tau 80 ps: 2 tau / (1 + (w tau)^2)")
    tau = 80e-12
    path = write_transfer(tmp_path / "delay.txt", BAND, first_order(BAND, tau))
    figures = measure.delay([path])
    # hand values at the band edges: 92.5 ps at 1.7 GHz and 72.0 ps at 2.2 GHz
    low = 2 * tau / (1 + (2 * math.pi * 1.7e9 * tau) ** 2) * 1e12
    high = 2 * tau / (1 + (2 * math.pi * 2.2e9 * tau) ** 2) * 1e12
    assert low == pytest.approx(92.5, abs=0.05)
    assert high == pytest.approx(72.0, abs=0.05)
    assert figures["gd_max_ps"] == pytest.approx(low, abs=0.05)
    assert figures["gd_min_ps"] == pytest.approx(high, abs=0.05)
    assert figures["gd_spread_pct"] == pytest.approx(25.0, abs=0.5)


def test_phase_lead_reads_negative(tmp_path):
    print("a transfer whose phase leads gives a negative mean delay, which is refused")
    path = write_transfer(tmp_path / "delay.txt", BAND, pure_delay(BAND, -50e-12))
    with pytest.raises(measure.MeasureError):
        measure.delay([path])


def test_wrapped_phase_is_unwrapped(tmp_path):
    print("a delay long enough to wrap the phase several times still reads right")
    path = write_transfer(tmp_path / "delay.txt", BAND, pure_delay(BAND, 2e-9))
    assert measure.delay([path])["gd_min_ps"] == pytest.approx(2000, abs=1e-3)


@pytest.mark.parametrize("order", ["short_first", "long_first"])
def test_worst_over_cases_in_both_orders(tmp_path, order):
    print(f"worst of two cases, {order}")
    short = write_transfer(tmp_path / "short.txt", BAND, pure_delay(BAND, 62e-12))
    long = write_transfer(tmp_path / "long.txt", BAND, first_order(BAND, 45e-12))
    paths = [short, long] if order == "short_first" else [long, short]
    figures = measure.delay(paths)
    alone = measure.delay([long])
    assert figures["gd_min_ps"] == pytest.approx(62, abs=1e-4)
    assert figures["gd_max_ps"] == pytest.approx(alone["gd_max_ps"])
    assert figures["gd_spread_pct"] == pytest.approx(alone["gd_spread_pct"])


@pytest.mark.parametrize("order", ["slow_first", "slow_last"])
def test_code_move_is_the_largest_gap_at_one_frequency(tmp_path, order):
    print(f"three codes 70, 70.4 and 70.9 ps, {order}: the move is 0.9 ps whatever the order")
    paths = [write_transfer(tmp_path / f"code{index}.txt", BAND, pure_delay(BAND, seconds))
             for index, seconds in enumerate((70.4e-12, 70e-12, 70.9e-12))]
    if order == "slow_last":
        paths = paths[::-1]
    figures = measure.delay(paths)
    assert figures["gd_code_move_ps"] == pytest.approx(0.9, abs=1e-4)


def test_code_move_just_past_one_picosecond(tmp_path):
    print("two codes 1.01 ps apart read 1.01 ps, past the 1 ps goal of the whole tap")
    paths = [write_transfer(tmp_path / "zero.txt", BAND, pure_delay(BAND, 65e-12)),
             write_transfer(tmp_path / "full.txt", BAND, pure_delay(BAND, 66.01e-12))]
    assert measure.delay(paths)["gd_code_move_ps"] == pytest.approx(1.01, abs=1e-4)
    assert "gd_code_move_ps" not in measure.delay(paths[:1])


def test_code_move_refuses_cases_on_other_frequencies(tmp_path):
    paths = [write_transfer(tmp_path / "zero.txt", BAND, pure_delay(BAND, 65e-12)),
             write_transfer(tmp_path / "full.txt", BAND * 1.01, pure_delay(BAND * 1.01, 65e-12))]
    with pytest.raises(measure.MeasureError, match="frequencies differ"):
        measure.delay(paths)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_least_and_largest_picked_whatever_the_slope(order):
    print(f"least and largest of a {order} delay")
    delay = np.linspace(60e-12, 80e-12, BAND.size)
    if order == "falling":
        delay = delay[::-1]
    figures = measure.band_figures(BAND, delay)
    assert figures["gd_min_ps"] == pytest.approx(60)
    assert figures["gd_max_ps"] == pytest.approx(80)
    assert figures["gd_spread_pct"] == pytest.approx(20 / 70 * 100)


def test_sweep_just_short_of_the_band_fails():
    print("a sweep that stops 10 MHz short of 2.2 GHz is refused")
    frequency = np.linspace(1.7e9, 2.19e9, 50)
    with pytest.raises(measure.MeasureError):
        measure.band_figures(frequency, np.full(frequency.size, 70e-12))


def test_sweep_starting_just_above_the_band_fails():
    print("a sweep that starts 10 MHz above 1.7 GHz is refused")
    frequency = np.linspace(1.71e9, 2.2e9, 50)
    with pytest.raises(measure.MeasureError):
        measure.band_figures(frequency, np.full(frequency.size, 70e-12))


def test_points_outside_the_band_are_not_judged():
    print("a wider sweep is judged on 1.7 to 2.2 GHz only")
    frequency = np.linspace(1.6e9, 2.3e9, 71)
    delay = np.where((frequency < 1.7e9 - 1) | (frequency > 2.2e9 + 1), 500e-12, 70e-12)
    figures = measure.band_figures(frequency, delay)
    assert figures["gd_max_ps"] == pytest.approx(70)


def test_missing_file_fails(tmp_path):
    print("a missing wrdata file fails")
    with pytest.raises(measure.MeasureError):
        measure.delay([tmp_path / "absent.txt"])


@pytest.mark.parametrize("text", [
    "",
    "1.7e9 1.0 0.0\n1.8e9 1.0 0.0\n",
    "1.7e9 1.0 0.0\n1.8e9 one 0.0\n2.2e9 1.0 0.0\n",
    "1.7e9 1.0\n1.8e9 1.0\n2.2e9 1.0\n",
    "1.7e9 1.0 0.0\n2.2e9 1.0 0.0\n1.8e9 1.0 0.0\n",
    "1.7e9 1.0 0.0\n1.8e9 nan 0.0\n2.2e9 1.0 0.0\n",
    "1.7e9 0.0 0.0\n1.8e9 0.0 0.0\n2.2e9 0.0 0.0\n",
])
def test_garbled_file_fails(tmp_path, text):
    print(f"garbled wrdata file {text[:30]!r} fails")
    path = tmp_path / "delay.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.delay([path])


def test_command_prints_figures_and_fails_on_bad_input(tmp_path, capsys):
    print("the command prints name = value lines, and exits 1 on a bad file")
    good = write_transfer(tmp_path / "delay.txt", BAND, pure_delay(BAND, 70e-12))
    assert measure.main(["delay", str(good)]) == 0
    assert "gd_min_ps = 70" in capsys.readouterr().out
    bad = tmp_path / "bad.txt"
    bad.write_text("garbage\n")
    assert measure.main(["delay", str(bad)]) == 1


def sloped(frequency, at_carrier, seconds=70e-12):
    """A delay whose magnitude rises by 0.1 across the band and reads at_carrier at 1.95 GHz."""
    magnitude = at_carrier + 0.1 * (frequency - 1.95e9) / 0.5e9
    return magnitude * pure_delay(frequency, seconds)


def test_cell_gain_reads_back(tmp_path):
    print("a delay whose magnitude rises from 0.07 to 0.17 across the band reads 0.12 at 1.95 GHz")
    path = write_transfer(tmp_path / "delay.txt", BAND, sloped(BAND, 0.12))
    figures = measure.delay([path])
    assert figures["cell_gain"] == pytest.approx(0.12, rel=1e-8)
    assert figures["gd_min_ps"] == pytest.approx(70, abs=1e-4)


@pytest.mark.parametrize("order", ["low_first", "low_last"])
def test_least_cell_gain_over_cases_in_both_orders(tmp_path, order, capsys):
    print(f"three codes with gains 0.131, 0.127 and 0.135, {order}: cell_gain is 0.127 and each file's gain is printed")
    paths = [write_transfer(tmp_path / f"code{index}.txt", BAND, sloped(BAND, gain))
             for index, gain in enumerate((0.131, 0.127, 0.135))]
    if order == "low_last":
        paths = [paths[0], paths[2], paths[1]]
    figures = measure.delay(paths)
    assert figures["cell_gain"] == pytest.approx(0.127, rel=1e-8)
    out = capsys.readouterr().out
    line = next(line for line in out.splitlines() if line.startswith("* cell gain at 1.95e+09 Hz: "))
    print(line)
    for index, gain in enumerate((0.131, 0.127, 0.135)):
        assert f"{tmp_path / f'code{index}.txt'} {gain:.4f}" in line
    assert "a probe of the first design read 0.164 at tt" in line


def test_sweep_without_1_95_ghz_fails(tmp_path):
    print("50 points from 1.7 to 2.2 GHz, 10.2 MHz apart, hold no point at 1.95 GHz")
    frequency = np.linspace(1.7e9, 2.2e9, 50)
    path = write_transfer(tmp_path / "delay.txt", frequency, sloped(frequency, 0.12))
    with pytest.raises(measure.MeasureError, match="delay.txt: the sweep holds no point at 1.95e\\+09 Hz"):
        measure.delay([path])


@pytest.mark.parametrize("offset, found", [(5e-10, True), (-5e-10, True), (2e-9, False), (-2e-9, False)])
def test_carrier_point_within_one_part_in_a_billion(tmp_path, offset, found):
    print(f"the point at 1.95 GHz moved by {offset:g} of itself {'is' if found else 'is not'} taken")
    frequency = BAND.copy()
    frequency[25] = 1.95e9 * (1 + offset)
    path = write_transfer(tmp_path / "delay.txt", frequency, sloped(frequency, 0.12))
    if found:
        assert measure.delay([path])["cell_gain"] == pytest.approx(0.12, rel=1e-6)
    else:
        with pytest.raises(measure.MeasureError, match="no point at 1.95e\\+09 Hz"):
            measure.delay([path])


def test_cell_gain_of_the_bench_file():
    print("tests/cases/delay_tt.txt, from signoff sim of the delay bench on the schematic at tt, reads |H| of its 1.95 GHz row")
    row = next(line.split() for line in (CASES / "delay_tt.txt").read_text().splitlines() if float(line.split()[0]) == 1.95e9)
    expected = abs(complex(float(row[1]), float(row[2])))
    figures = measure.delay([CASES / "delay_tt.txt"])
    print(f"cell_gain {figures['cell_gain']:.4f}")
    assert figures["cell_gain"] == pytest.approx(expected, rel=1e-12)


def test_missing_file_among_the_cases_fails(tmp_path):
    print("a codes run whose second file is missing fails")
    good = write_transfer(tmp_path / "delay_0", BAND, sloped(BAND, 0.12))
    with pytest.raises(measure.MeasureError, match="delay_63: no such file"):
        measure.delay([good, tmp_path / "delay_63", good])


def test_garbled_bench_file_fails(tmp_path):
    print("tests/cases/delay_garbled.txt fails on its 1.95 GHz row, alone and as the last of three cases")
    with pytest.raises(measure.MeasureError, match="delay_garbled.txt:26: not a row of numbers"):
        measure.delay([CASES / "delay_garbled.txt"])
    with pytest.raises(measure.MeasureError, match="delay_garbled.txt:26: not a row of numbers"):
        measure.delay([CASES / "delay_tt.txt", CASES / "delay_tt.txt", CASES / "delay_garbled.txt"])


def test_command_prints_the_cell_gain(capsys):
    print("the delay command prints cell_gain after the delay figures")
    assert measure.main(["delay", str(CASES / "delay_tt.txt")]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines() if " = " in line]
    print(", ".join(names))
    assert names == ["gd_min_ps", "gd_max_ps", "gd_spread_pct", "cell_gain"]
    assert measure.main(["delay", str(CASES / "delay_garbled.txt")]) == 1


SWEEP = np.logspace(4, 8, 41)


def write_ripple(path, frequency, ripple_p, ripple_n):
    rows = []
    for f, p, n in zip(frequency, ripple_p, ripple_n):
        rows.append(" ".join(f"{value: .8e}" for value in (f, p.real, p.imag, f, n.real, n.imag)))
    path.write_text("\n".join(rows) + "\n")
    return path


def flat(magnitude, frequency=SWEEP):
    # turn the phase along the sweep so the real and imaginary parts both matter
    return magnitude * np.exp(-1j * np.linspace(0, 3, frequency.size))


def band_pass(magnitude, centre, frequency=SWEEP):
    shape = 1j * frequency / (2 * centre)
    return magnitude * shape / (1 - (frequency / centre) ** 2 + shape)


def low_pass(magnitude, corner, frequency=SWEEP):
    return magnitude / (1 + 1j * frequency / corner)


def test_flat_ripple_reads_back(tmp_path):
    print("a flat ripple of 0.01 on both sides reads -40 dB")
    path = write_ripple(tmp_path / "supply.txt", SWEEP, flat(0.01), flat(0.01))
    figures = measure.supply(path)
    assert figures["ripple_p_db"] == pytest.approx(-40, abs=1e-6)
    assert figures["ripple_n_db"] == pytest.approx(-40, abs=1e-6)
    assert figures["ripple_db"] == pytest.approx(-40, abs=1e-6)


@pytest.mark.parametrize("level", [-34.9, -35.1])
def test_ripple_near_the_bound_is_resolved(tmp_path, level):
    print(f"a flat ripple of {level} dB reads {level} dB, on its own side of -35 dB")
    magnitude = 10 ** (level / 20)
    path = write_ripple(tmp_path / "supply.txt", SWEEP, flat(magnitude), flat(magnitude))
    figures = measure.supply(path)
    for name in ("ripple_p_db", "ripple_n_db", "ripple_db"):
        assert figures[name] == pytest.approx(level, abs=1e-3)
    assert (figures["ripple_db"] > -35) == (level > -35)


@pytest.mark.parametrize("louder", ["p", "n"])
def test_worse_side_is_reported_in_both_orders(tmp_path, louder):
    print(f"with {louder} the louder side, ripple_db follows it and each side keeps its own figure")
    loud, quiet = flat(0.02), flat(0.005)
    ripple_p, ripple_n = (loud, quiet) if louder == "p" else (quiet, loud)
    figures = measure.supply(write_ripple(tmp_path / "supply.txt", SWEEP, ripple_p, ripple_n))
    loud_db, quiet_db = 20 * math.log10(0.02), 20 * math.log10(0.005)
    assert figures["ripple_p_db"] == pytest.approx(loud_db if louder == "p" else quiet_db, abs=1e-6)
    assert figures["ripple_n_db"] == pytest.approx(quiet_db if louder == "p" else loud_db, abs=1e-6)
    assert figures["ripple_db"] == pytest.approx(loud_db, abs=1e-6)


def test_peak_in_mid_band_is_found():
    print("a band-pass ripple of 0.05 peaking at 1 MHz reads -26.02 dB at 1 MHz")
    ripple = band_pass(0.05, 1e6)
    level, where = measure.ripple_peak(SWEEP, ripple)
    assert level == pytest.approx(-26.02, abs=0.01)
    assert where == pytest.approx(1e6)
    assert abs(ripple[0]) < 0.01 and abs(ripple[-1]) < 0.01
    figures = measure.ripple_figures(SWEEP, ripple, flat(0.001))
    assert figures["ripple_p_db"] == pytest.approx(level)
    assert figures["ripple_db"] == pytest.approx(level)


def test_ripple_outside_the_band_is_not_judged():
    print("a sweep from 1 kHz to 1 GHz is judged on 10 kHz to 100 MHz only")
    frequency = np.logspace(3, 9, 61)
    ripple = np.where((frequency < 5e3) | (frequency > 1.5e8), 10.0, 0.01) + 0j
    figures = measure.ripple_figures(frequency, ripple, ripple)
    assert abs(ripple[-1]) == 10
    assert figures["ripple_db"] == pytest.approx(-40)


def test_ripple_sweep_just_short_of_the_band_fails():
    print("a ripple sweep that stops at 99 MHz is refused")
    frequency = np.logspace(4, math.log10(99e6), 41)
    with pytest.raises(measure.MeasureError):
        measure.ripple_figures(frequency, flat(0.01, frequency), flat(0.01, frequency))


def test_ripple_sweep_starting_just_above_the_band_fails():
    print("a ripple sweep that starts at 10.1 kHz is refused")
    frequency = np.logspace(math.log10(10.1e3), 8, 41)
    with pytest.raises(measure.MeasureError):
        measure.ripple_figures(frequency, flat(0.01, frequency), flat(0.01, frequency))


def test_missing_ripple_file_fails(tmp_path):
    print("a missing supply wrdata file fails")
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.supply(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, reason", [
    ("", "0 points"),
    ("1e4 0.01 0 1e4 0.01 0\n1e8 0.01 0 1e8 0.01 0\n", "2 points"),
    ("1e4 0.01 0 1e4 0.01 0\n1e6 0.01 zero 1e6 0.01 0\n1e8 0.01 0 1e8 0.01 0\n", "not a row of numbers"),
    ("1e4 0.01 0\n1e6 0.01 0\n1e8 0.01 0\n", "expected 6 columns"),
    ("1e4 0.01 0 1e4 0.01 0\n1e8 0.01 0 1e8 0.01 0\n1e6 0.01 0 1e6 0.01 0\n", "do not rise"),
    ("1e4 0.01 0 1e4 0.01 0\n1e6 0.01 0 1e6 nan 0\n1e8 0.01 0 1e8 0.01 0\n", "not finite"),
    ("1e4 0.01 0 1e4 0.01 0\n1e6 0.01 0 2e6 0.01 0\n1e8 0.01 0 1e8 0.01 0\n", "disagrees"),
    ("1e4 0.01 0 1e4 0.01 0\n1e6 0.01 0 1e6 0 0\n1e8 0.01 0 1e8 0.01 0\n", "zero"),
])
def test_garbled_ripple_file_fails(tmp_path, text, reason):
    print(f"garbled supply wrdata file {text[:30]!r} fails with {reason!r}")
    path = tmp_path / "supply.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=reason):
        measure.supply(path)


def test_clean_rows_of_the_garbled_cases_read():
    print("the rows the garbled cases start from read as -40 dB, so each case fails on its own fault")
    frequency = np.array([1e4, 1e6, 1e8])
    figures = measure.ripple_figures(frequency, np.full(3, 0.01 + 0j), np.full(3, 0.01 + 0j))
    assert figures["ripple_db"] == pytest.approx(-40)


def test_supply_command_prints_figures_and_fails_on_bad_input(tmp_path, capsys):
    print("the supply command prints three name = value lines, and exits 1 on a bad file")
    good = write_ripple(tmp_path / "supply.txt", SWEEP, low_pass(0.02, 1e6), band_pass(0.005, 1e6))
    assert measure.main(["supply", str(good)]) == 0
    out = capsys.readouterr().out
    assert f"* {good}: ripple_p_db -33.98 at 1e+04 Hz, ripple_n_db -46.02 at 1e+06 Hz\n" in out
    assert out.endswith("ripple_p_db = -33.9798\nripple_n_db = -46.0206\nripple_db = -33.9798\n")
    bad = tmp_path / "bad.txt"
    bad.write_text(good.read_text().replace("e+08", "e+07"))
    assert measure.main(["supply", str(bad)]) == 1
    assert capsys.readouterr().err.startswith("measure: ")


def test_low_pass_ripple_against_hand_calculation(tmp_path):
    print("a ripple of 0.02 / (1 + j f / 1 MHz) peaks at 10 kHz with 20 log10(0.02 / sqrt(1 + 0.01^2)) = -33.98 dB")
    ripple = low_pass(0.02, 1e6)
    path = write_ripple(tmp_path / "supply.txt", SWEEP, ripple, flat(0.001))
    figures = measure.supply(path)
    hand = 20 * math.log10(0.02) - 10 * math.log10(1 + 0.01 ** 2)
    assert hand == pytest.approx(-33.98, abs=0.001)
    assert figures["ripple_p_db"] == pytest.approx(hand, abs=0.01)
    assert figures["ripple_n_db"] == pytest.approx(-60, abs=1e-6)
    assert figures["ripple_db"] == figures["ripple_p_db"]
    assert measure.ripple_peak(SWEEP, ripple)[1] == pytest.approx(1e4)
