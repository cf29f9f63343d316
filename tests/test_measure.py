"""Delay bench post-processing"""

import math

import numpy as np
import pytest

from densetap import measure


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
