"""Gain-stage bench post-processing tests"""

import cmath
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from densetap import gain_measure
from densetap.gain_measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

UNIT = 40e-6
SIGN_PHASE = math.radians(3)
CARRIER_PHASE = math.radians(-35)
CODES = gain_measure.CODE_ORDER


def code(text):
    return (1 if text.startswith("-") else 0, int(text[1:]))


def ideal_tap(unit=UNIT, polarity=1, leak=0.3, leak_angle=60):
    """Y at 100 MHz and at 1.95 GHz of a binary tap, with a leak in LSB at both zero codes."""
    at_sign, at_carrier = {}, {}
    for sign, magnitude in CODES:
        if magnitude == 0:
            at_sign[(sign, 0)] = leak * unit * cmath.exp(1j * (SIGN_PHASE + math.radians(leak_angle)))
            at_carrier[(sign, 0)] = leak * unit * cmath.exp(1j * (CARRIER_PHASE + math.radians(leak_angle)))
            continue
        value = polarity * (-1 if sign else 1) * magnitude * unit
        at_sign[(sign, magnitude)] = value * cmath.exp(1j * SIGN_PHASE)
        at_carrier[(sign, magnitude)] = value * cmath.exp(1j * CARRIER_PHASE)
    return at_sign, at_carrier


def wrdata_row(frequency, vectors, sign, magnitude):
    values = [frequency]
    for vector in vectors:
        values += [vector.real, vector.imag, frequency]
    values += [sign, 0.0, frequency, magnitude, 0.0]
    return " ".join(f"{value: .16e}" for value in values)


def write_codes(path, at_sign, at_carrier, skip=(), extra=()):
    """Rows of both frequencies in a shuffled order, without the (code, frequency) pairs in skip."""
    rows = []
    for frequency, table in ((1e8, at_sign), (1.95e9, at_carrier)):
        for sign, magnitude in CODES:
            if ((sign, magnitude), frequency) not in skip:
                rows.append(wrdata_row(frequency, [table[(sign, magnitude)]], sign, magnitude))
    order = np.random.default_rng(7).permutation(len(rows))
    rows = [rows[index] for index in order] + list(extra)
    path.write_text("\n".join(rows) + "\n")
    return path


def run_codes(tmp_path, at_sign, at_carrier, **options):
    return gain_measure.codes(write_codes(tmp_path / "codes.txt", at_sign, at_carrier, **options))


# codes bench

def test_ideal_tap_reads_clean(tmp_path):
    print("an ideal binary tap with a 0.3 LSB leak at code 0 reads no faults and -24.01 dB at full scale")
    figures = run_codes(tmp_path, *ideal_tap())
    hand = 20 * math.log10(25 * 63 * 40e-6)
    assert hand == pytest.approx(-24.013, abs=1e-3)
    assert figures["wrong_sign_codes"] == 0
    assert figures["nonmonotonic_steps"] == 0
    assert figures["worst_step_code"] == 0
    assert figures["zero_leak_lsb"] == pytest.approx(0.3, rel=1e-9)
    assert figures["gain_fs_db"] == pytest.approx(hand, abs=1e-9)


def test_committed_ideal_case_reads_clean():
    print("tests/cases/gain_codes_ideal.txt, written at 9 digits, reads the same figures")
    figures = gain_measure.codes(CASES / "gain_codes_ideal.txt")
    assert figures["wrong_sign_codes"] == 0
    assert figures["nonmonotonic_steps"] == 0
    assert figures["zero_leak_lsb"] == pytest.approx(0.3, rel=1e-6)
    assert figures["gain_fs_db"] == pytest.approx(-24.013, abs=1e-3)


def test_swapped_sign_bit_makes_every_nonzero_code_wrong(tmp_path):
    print("a tap with the sign bit swapped reads all 126 nonzero codes wrong")
    assert run_codes(tmp_path, *ideal_tap(polarity=-1))["wrong_sign_codes"] == 126


def test_one_flipped_code_is_counted(tmp_path):
    print("flipping +7 at 100 MHz reads one wrong sign and leaves the steps alone")
    at_sign, at_carrier = ideal_tap()
    at_sign[(0, 7)] = -at_sign[(0, 7)]
    figures = run_codes(tmp_path, at_sign, at_carrier)
    assert figures["wrong_sign_codes"] == 1
    assert figures["nonmonotonic_steps"] == 0


@pytest.mark.parametrize("label, degrees, decided", [
    ("+5", 19.5, True), ("+5", -19.5, True), ("+5", 20.5, False), ("+5", -20.5, False),
    ("-5", 160.5, True), ("-5", -160.5, True), ("-5", 159.5, False), ("-5", -159.5, False),
])
def test_sign_window_of_20_degrees(tmp_path, label, degrees, decided):
    outcome = "decided" if decided else "undecided and counted wrong"
    print(f"code {label} at {degrees} degrees and 100 MHz is {outcome}")
    at_sign, at_carrier = ideal_tap()
    at_sign[code(label)] = 5 * UNIT * cmath.exp(1j * math.radians(degrees))
    expected = 1 if abs(degrees) < 90 else -1
    assert gain_measure.absolute_sign(at_sign[code(label)]) == (expected if decided else 0)
    assert run_codes(tmp_path, at_sign, at_carrier)["wrong_sign_codes"] == (0 if decided else 1)


def test_zero_transfer_has_no_sign(tmp_path):
    print("a nonzero code whose Y is exactly zero at 100 MHz is undecided, not positive")
    at_sign, at_carrier = ideal_tap()
    at_sign[(0, 9)] = 0j
    assert gain_measure.absolute_sign(0j) == 0
    assert run_codes(tmp_path, at_sign, at_carrier)["wrong_sign_codes"] == 1


def test_undecided_full_scale_fails(tmp_path):
    print("+63 at 45 degrees leaves no sign to project the gain on, which is refused")
    at_sign, at_carrier = ideal_tap()
    at_sign[(0, 63)] = 63 * UNIT * cmath.exp(1j * math.radians(45))
    with pytest.raises(MeasureError, match="sign of \\+63 is undecided"):
        run_codes(tmp_path, at_sign, at_carrier)


def test_negative_full_scale_turns_the_gain_over(tmp_path):
    print("with the sign bit swapped +63 reads negative, and the projected gain still falls towards +63")
    figures = run_codes(tmp_path, *ideal_tap(polarity=-1))
    assert figures["nonmonotonic_steps"] == 126
    assert figures["gain_fs_db"] == pytest.approx(20 * math.log10(25 * 63 * UNIT))


def test_equal_neighbour_is_a_step(tmp_path):
    print("+10 with exactly the gain of +9 counts as one step that does not rise")
    at_sign, at_carrier = ideal_tap()
    at_carrier[(0, 10)] = at_carrier[(0, 9)]
    figures = run_codes(tmp_path, at_sign, at_carrier)
    assert figures["nonmonotonic_steps"] == 1
    assert figures["worst_step_code"] == 10


def test_tiny_fall_is_a_step(tmp_path):
    print("+10 a part in 1e9 below +9 counts as one step")
    at_sign, at_carrier = ideal_tap()
    at_carrier[(0, 10)] = at_carrier[(0, 9)] * (1 - 1e-9)
    figures = run_codes(tmp_path, at_sign, at_carrier)
    assert figures["nonmonotonic_steps"] == 1
    assert figures["worst_step_code"] == 10


def test_fall_on_the_negative_side(tmp_path):
    print("-30 set to the gain of -32 falls one LSB from -31, one step at code -30")
    at_sign, at_carrier = ideal_tap()
    at_carrier[(1, 30)] = at_carrier[(1, 32)]
    figures = run_codes(tmp_path, at_sign, at_carrier)
    assert figures["nonmonotonic_steps"] == 1
    assert figures["worst_step_code"] == -30


def test_largest_of_two_falls_is_reported(tmp_path):
    print("falls of 1 LSB into +20 and 3 LSB into -40 give two steps, the worst at -40")
    at_sign, at_carrier = ideal_tap()
    at_carrier[(0, 20)] = at_carrier[(0, 18)]
    at_carrier[(1, 40)] = at_carrier[(1, 44)]
    figures = run_codes(tmp_path, at_sign, at_carrier)
    assert figures["nonmonotonic_steps"] == 2
    assert figures["worst_step_code"] == -40


def test_fall_from_minus_zero_to_plus_zero_is_not_judged(tmp_path):
    print("-0 at +0.4 LSB and +0 at -0.4 LSB fall between the zero codes, which is not judged")
    at_sign, at_carrier = ideal_tap()
    along = cmath.exp(1j * CARRIER_PHASE)
    at_carrier[(1, 0)] = 0.4 * UNIT * along
    at_carrier[(0, 0)] = -0.4 * UNIT * along
    figures = run_codes(tmp_path, at_sign, at_carrier)
    assert figures["nonmonotonic_steps"] == 0
    assert figures["zero_leak_lsb"] == pytest.approx(0.4)


@pytest.mark.parametrize("leak", [0.999, 1.001])
@pytest.mark.parametrize("zero", ["+0", "-0"])
def test_zero_leak_near_one_lsb(tmp_path, leak, zero):
    print(f"a leak of {leak} LSB at {zero}, in quadrature so the steps still rise, reads {leak} LSB")
    at_sign, at_carrier = ideal_tap(leak=0.2, leak_angle=90)
    at_carrier[code(zero)] = leak * UNIT * cmath.exp(1j * (CARRIER_PHASE + math.pi / 2))
    figures = run_codes(tmp_path, at_sign, at_carrier)
    assert figures["zero_leak_lsb"] == pytest.approx(leak, rel=1e-9)
    assert (figures["zero_leak_lsb"] > 1) == (leak > 1)
    assert figures["nonmonotonic_steps"] == 0


def test_missing_codes_file_fails(tmp_path):
    print("a missing codes file fails")
    with pytest.raises(MeasureError, match="no such file"):
        gain_measure.codes(tmp_path / "absent.txt")


def test_committed_garbled_case_fails():
    print("tests/cases/gain_codes_garbled.txt fails on its line 82")
    with pytest.raises(MeasureError, match=":82: not a row of numbers"):
        gain_measure.codes(CASES / "gain_codes_garbled.txt")


def test_committed_missing_code_fails():
    print("tests/cases/gain_codes_missing.txt lacks -17 at 1.95 GHz and fails")
    with pytest.raises(MeasureError, match="at 1.95e\\+09 Hz for code -17"):
        gain_measure.codes(CASES / "gain_codes_missing.txt")


@pytest.mark.parametrize("fault, reason", [
    ("empty", "no rows"),
    ("garbled", "not a row of numbers"),
    ("short_row", "expected 9 columns"),
    ("long_row", "expected 9 columns"),
    ("not_finite", "not finite"),
    ("infinite", "not finite"),
    ("frequency_column", "disagrees"),
    ("other_frequency", "neither"),
    ("duplicate", "appears twice"),
    ("missing_at_carrier", "at 1.95e\\+09 Hz for code \\+12"),
    ("missing_at_sign", "at 1e\\+08 Hz for code -0"),
    ("sign_two", "sign bit is 2"),
    ("magnitude_64", "magnitude is 64"),
    ("magnitude_fraction", "not a whole number"),
    ("complex_sign", "must be real"),
    ("header", "not a row of numbers"),
])
def test_faulty_codes_file_fails(tmp_path, fault, reason):
    print(f"a codes file with the fault {fault} fails with {reason!r}")
    at_sign, at_carrier = ideal_tap()
    path = tmp_path / "codes.txt"
    skip, extra = (), ()
    if fault == "missing_at_carrier":
        skip = (((0, 12), 1.95e9),)
    elif fault == "missing_at_sign":
        skip = (((1, 0), 1e8),)
    elif fault == "duplicate":
        extra = (wrdata_row(1.95e9, [at_carrier[(0, 5)]], 0, 5),)
    elif fault == "other_frequency":
        extra = (wrdata_row(1e9, [at_carrier[(0, 5)]], 0, 5),)
    elif fault == "sign_two":
        extra = (wrdata_row(1e8, [at_sign[(0, 5)]], 2, 5),)
    elif fault == "magnitude_64":
        extra = (wrdata_row(1e8, [at_sign[(0, 5)]], 0, 64),)
    elif fault == "magnitude_fraction":
        extra = (wrdata_row(1e8, [at_sign[(0, 5)]], 0, 5.5),)
    write_codes(path, at_sign, at_carrier, skip=skip, extra=extra)
    lines = path.read_text().splitlines()
    words = lines[40].split()
    if fault == "empty":
        lines = []
    elif fault == "garbled":
        words[1] = words[1].replace("e", "x")
    elif fault == "short_row":
        words = words[:8]
    elif fault == "long_row":
        words.append("0")
    elif fault == "not_finite":
        words[2] = "nan"
    elif fault == "infinite":
        words[1] = "inf"
    elif fault == "frequency_column":
        words[3] = "1.5e9"
    elif fault == "complex_sign":
        words[5] = "1e-3"
    elif fault == "header":
        lines.insert(0, "frequency y sign magnitude")
    if lines and fault != "header":
        lines[40] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=reason):
        gain_measure.codes(path)


def test_zero_full_scale_at_carrier_fails(tmp_path):
    print("Y(+63) of zero at 1.95 GHz leaves no LSB, which is refused")
    at_sign, at_carrier = ideal_tap()
    at_carrier[(0, 63)] = 0j
    with pytest.raises(MeasureError, match="Y\\(\\+63\\) is zero"):
        run_codes(tmp_path, at_sign, at_carrier)


def test_codes_command_prints_figures(tmp_path, capsys):
    print("the codes command prints progress lines, then the five figures")
    at_sign, at_carrier = ideal_tap()
    at_sign[(1, 3)] = 3 * UNIT * cmath.exp(1j * math.radians(100))
    at_carrier[(0, 10)] = at_carrier[(0, 9)]
    assert gain_measure.main(["codes", str(write_codes(tmp_path / "codes.txt", at_sign, at_carrier))]) == 0
    out = capsys.readouterr().out
    assert "* undecided sign at 1e+08 Hz, counted wrong: -3\n" in out
    assert "* 1 of 126 steps do not rise, the largest fall is 0 LSB into code +10\n" in out
    assert out.endswith(
        "wrong_sign_codes = 1\nnonmonotonic_steps = 1\nworst_step_code = 10\n"
        "zero_leak_lsb = 0.3\ngain_fs_db = -24.0132\n"
    )


def test_codes_module_runs_and_fails_with_a_reason():
    print("python3 -m densetap.gain_measure codes exits 0 on the ideal case and 1 on the missing code")
    command = [sys.executable, "-m", "densetap.gain_measure", "codes"]
    good = subprocess.run(command + [str(CASES / "gain_codes_ideal.txt")], capture_output=True, text=True, cwd=ROOT)
    assert good.returncode == 0
    assert "wrong_sign_codes = 0\n" in good.stdout
    assert "* every step rises, so worst_step_code reads 0\n" in good.stdout
    bad = subprocess.run(command + [str(CASES / "gain_codes_missing.txt")], capture_output=True, text=True, cwd=ROOT)
    assert bad.returncode == 1
    assert bad.stderr.startswith("gain_measure: ") and "-17" in bad.stderr


# ripple bench

SWEEP = np.logspace(4, 8, 41)
MISMATCH = 0.3
LEAK = {0: 100 * UNIT * cmath.exp(0.7j), 1: 80 * UNIT * cmath.exp(-2.1j)}
ZERO_RIPPLE = {
    0: (2e-3 * np.exp(-1j * np.linspace(0, 2, SWEEP.size)), 3e-3 * np.exp(1j * np.linspace(0, 1, SWEEP.size))),
    1: (4e-3 * np.exp(1j * np.linspace(0, 3, SWEEP.size)), 1e-3 * np.exp(-1j * np.linspace(0, 2, SWEEP.size))),
}


def shape(where, frequency=SWEEP):
    """A ripple profile with its peak of exactly 1 at the start, the middle (1 MHz) or the end of the sweep."""
    if where == "start":
        profile = 1 / (1 + 1j * frequency / 1e6)
    elif where == "end":
        profile = (1j * frequency / 1e7) / (1 + 1j * frequency / 1e7)
    else:
        centre = 1j * frequency / (2 * 1e6)
        profile = centre / (1 - (frequency / 1e6) ** 2 + centre)
    return profile / np.max(np.abs(profile))


def ripple_signal():
    """Y at 1.95 GHz of each ripple code, with a large leak shared by every code of a sign bit."""
    return {(sign, magnitude): LEAK[sign] + (-1 if sign else 1) * magnitude * UNIT * cmath.exp(-0.6j) for sign, magnitude in gain_measure.RIPPLE_CODES}


def ripple_supply(nominal=None, sigma=None, nominal_at="middle", sigma_at="middle", side="p", mismatch=MISMATCH):
    """yd, yp and yn of each code, set so each code reads the given rejections in dB (60 dB unless given)."""
    nominal, sigma = nominal or {}, sigma or {}
    supply = {}
    for sign, magnitude in gain_measure.RIPPLE_CODES:
        zero_p, zero_n = ZERO_RIPPLE[sign]
        if magnitude == 0:
            supply[(sign, 0)] = (1e-3 * shape("start"), zero_p, zero_n)
            continue
        label = gain_measure.label((sign, magnitude))
        transconductance = magnitude * UNIT
        total = transconductance / 10 ** (nominal.get(label, 60) / 20) * shape(nominal_at)
        peak = transconductance / (mismatch / math.sqrt(magnitude) * 10 ** (sigma.get(label, 60) / 20))
        louder = peak * shape(sigma_at)
        quieter = 0.5 * peak * np.exp(-1j * np.linspace(0, 1, SWEEP.size))
        if side == "p":
            supply[(sign, magnitude)] = (total, zero_p + louder, zero_n + quieter)
        else:
            supply[(sign, magnitude)] = (total, zero_p + quieter, zero_n + louder)
    return SWEEP, supply


def edit_row(path, index, change):
    """Replace one word of a file's row, given as (column, text), or cut the row to a number of words."""
    if change is None:
        return
    lines = path.read_text().splitlines()
    words = lines[index].split()
    if isinstance(change, int):
        words = words[:change]
    else:
        words[change[0]] = change[1]
    lines[index] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")


def write_signal(path, signal, skip=(), extra=()):
    rows = [wrdata_row(1.95e9, [value], *code) for code, value in signal.items() if code not in skip]
    path.write_text("\n".join(rows + list(extra)) + "\n")
    return path


def write_supply(path, frequency, supply, interleaved=False, skip=(), extra=()):
    keys = [(code, index) for code in supply for index in range(frequency.size) if (code, index) not in skip]
    if interleaved:
        keys.sort(key=lambda key: key[1])
    rows = [wrdata_row(frequency[index], [vector[index] for vector in supply[code]], *code) for code, index in keys]
    path.write_text("\n".join(rows + list(extra)) + "\n")
    return path


def run_ripple(tmp_path, signal=None, supply=None, mismatch=MISMATCH, interleaved=False):
    signal = ripple_signal() if signal is None else signal
    frequency, supply = ripple_supply() if supply is None else supply
    signal_path = write_signal(tmp_path / "signal.txt", signal)
    supply_path = write_supply(tmp_path / "supply.txt", frequency, supply, interleaved)
    return gain_measure.ripple(signal_path, supply_path, mismatch)


@pytest.mark.parametrize("interleaved", [False, True])
def test_even_ripple_reads_60_db(tmp_path, interleaved):
    arrangement = "interleaved" if interleaved else "grouped by code"
    print(f"every code at 60 dB on both figures, rows {arrangement}, reads 60 dB")
    figures = run_ripple(tmp_path, interleaved=interleaved)
    assert figures["psrr_min_db"] == pytest.approx(60, abs=1e-9)
    assert figures["psrr_nominal_db"] == pytest.approx(60, abs=1e-9)
    assert figures["psrr_3sigma_db"] == pytest.approx(60, abs=1e-9)


def test_nominal_figure_decides(tmp_path):
    print("+63 at 40 dB nominal and 50 dB 3-sigma reads 40 dB, set by the nominal peak at 1 MHz")
    figures = run_ripple(tmp_path, supply=ripple_supply(nominal={"+63": 40}, sigma={"+63": 50}))
    assert figures["psrr_min_db"] == pytest.approx(40, abs=1e-9)
    assert figures["psrr_nominal_db"] == pytest.approx(40, abs=1e-9)
    assert figures["psrr_3sigma_db"] == pytest.approx(50, abs=1e-9)
    assert figures["worst_code"] == 63
    assert figures["worst_freq_hz"] == pytest.approx(1e6)


def test_three_sigma_figure_decides(tmp_path):
    print("+1 at 50 dB nominal and 35 dB 3-sigma reads 35 dB")
    figures = run_ripple(tmp_path, supply=ripple_supply(nominal={"+1": 50}, sigma={"+1": 35}))
    assert figures["psrr_min_db"] == pytest.approx(35, abs=1e-9)
    assert figures["psrr_nominal_db"] == pytest.approx(50, abs=1e-9)
    assert figures["psrr_3sigma_db"] == pytest.approx(35, abs=1e-9)
    assert figures["worst_code"] == 1


@pytest.mark.parametrize("figure", ["nominal", "sigma"])
@pytest.mark.parametrize("worst, other", [("+1", "-63"), ("-63", "+1")])
def test_worst_code_first_and_last(tmp_path, figure, worst, other):
    print(f"{worst} at 41 dB and {other} at 42 dB on the {figure} figure: {worst} is the worst code")
    levels = {worst: 41, other: 42}
    supply = ripple_supply(nominal=levels) if figure == "nominal" else ripple_supply(sigma=levels)
    figures = run_ripple(tmp_path, supply=supply)
    assert figures["psrr_min_db"] == pytest.approx(41, abs=1e-9)
    assert figures["worst_code"] == int(worst)


@pytest.mark.parametrize("figure", ["nominal", "sigma"])
@pytest.mark.parametrize("where, expected", [("start", 1e4), ("end", 1e8)])
def test_worst_frequency_at_the_sweep_ends(tmp_path, figure, where, expected):
    print(f"a {figure} ripple peaking at the {where} of the sweep reads worst_freq_hz {expected:.0e}")
    if figure == "nominal":
        supply = ripple_supply(nominal={"+8": 35}, nominal_at=where, sigma_at="middle")
    else:
        supply = ripple_supply(sigma={"+8": 35}, nominal_at="middle", sigma_at=where)
    figures = run_ripple(tmp_path, supply=supply)
    assert figures["psrr_min_db"] == pytest.approx(35, abs=1e-9)
    assert figures["worst_code"] == 8
    assert figures["worst_freq_hz"] == pytest.approx(expected)


@pytest.mark.parametrize("side", ["p", "n"])
def test_louder_side_is_picked(tmp_path, side):
    print(f"a code-dependent ripple louder on side {side} sets the 3-sigma figure from side {side}")
    frequency, supply = ripple_supply(sigma={"+4": 38}, side=side)
    table = gain_measure.ripple_table(ripple_signal(), frequency, supply, MISMATCH)
    assert table[(0, 4)]["side"] == side
    assert table[(0, 4)]["sigma_db"] == pytest.approx(38, abs=1e-9)
    assert run_ripple(tmp_path, supply=(frequency, supply))["psrr_3sigma_db"] == pytest.approx(38, abs=1e-9)


def test_code_independent_leak_cancels(tmp_path):
    print("T(+1) = abs(Y(+1) - Y(+0)) = 40 uA/V under a 100 LSB leak, so a 0.4 uA/V ripple reads 40 dB")
    signal = ripple_signal()
    assert abs(signal[(0, 1)]) > 90 * UNIT
    assert abs(signal[(0, 1)] - signal[(0, 0)]) == pytest.approx(UNIT)
    frequency, supply = ripple_supply()
    supply[(0, 1)] = (0.4e-6 * shape("middle"), *supply[(0, 1)][1:])
    figures = run_ripple(tmp_path, signal=signal, supply=(frequency, supply))
    assert figures["psrr_min_db"] == pytest.approx(40, abs=1e-9)
    assert figures["worst_code"] == 1


def test_minus_63_takes_minus_zero_as_its_zero(tmp_path):
    print("-63 is measured against -0, whose leak and ripple differ from those of +0")
    frequency, supply = ripple_supply(nominal={"-63": 45}, sigma={"-63": 39})
    table = gain_measure.ripple_table(ripple_signal(), frequency, supply, MISMATCH)
    assert table[(1, 63)]["nominal_db"] == pytest.approx(45, abs=1e-9)
    assert table[(1, 63)]["sigma_db"] == pytest.approx(39, abs=1e-9)


def test_mismatch_scales_with_root_of_units(tmp_path):
    print("a flat 1 uA/V side ripple with M = 0.2 reads 20 log10(N^1.5 * 40e-6 / 0.2e-6): 46.02 dB at +1, 82.14 dB at +16")
    frequency = SWEEP
    supply = {}
    for sign, magnitude in gain_measure.RIPPLE_CODES:
        zero_p, zero_n = ZERO_RIPPLE[sign]
        supply[(sign, magnitude)] = (np.full(frequency.size, 1e-12 + 0j), zero_p + (1e-6 if magnitude else 0), zero_n)
    table = gain_measure.ripple_table(ripple_signal(), frequency, supply, 0.2)
    assert table[(0, 1)]["sigma_db"] == pytest.approx(46.0206, abs=1e-4)
    assert table[(0, 16)]["sigma_db"] == pytest.approx(82.1442, abs=1e-4)
    for (sign, magnitude), row in table.items():
        assert row["sigma_db"] == pytest.approx(20 * math.log10(magnitude ** 1.5 * 40e-6 / 0.2e-6), abs=1e-9)
    figures = run_ripple(tmp_path, supply=(frequency, supply), mismatch=0.2)
    assert figures["psrr_3sigma_db"] == pytest.approx(46.0206, abs=1e-4)
    assert figures["worst_code"] == 1


@pytest.mark.parametrize("figure", ["nominal", "sigma"])
@pytest.mark.parametrize("level", [29.99, 30.01])
def test_rejection_near_30_db_is_resolved(tmp_path, figure, level):
    print(f"+8 at {level} dB on the {figure} figure reads {level} dB, on its own side of 30 dB")
    supply = ripple_supply(nominal={"+8": level}) if figure == "nominal" else ripple_supply(sigma={"+8": level})
    figures = run_ripple(tmp_path, supply=supply)
    assert figures["psrr_min_db"] == pytest.approx(level, abs=1e-6)
    assert (figures["psrr_min_db"] > 30) == (level > 30)


def test_missing_ripple_files_fail(tmp_path):
    print("a missing signal or supply file fails")
    signal_path = write_signal(tmp_path / "signal.txt", ripple_signal())
    supply_path = write_supply(tmp_path / "supply.txt", *ripple_supply())
    with pytest.raises(MeasureError, match="no such file"):
        gain_measure.ripple(tmp_path / "absent.txt", supply_path, MISMATCH)
    with pytest.raises(MeasureError, match="no such file"):
        gain_measure.ripple(signal_path, tmp_path / "absent.txt", MISMATCH)


@pytest.mark.parametrize("fault, reason", [
    ("garbled", "not a row of numbers"),
    ("short_row", "expected 9 columns"),
    ("not_finite", "not finite"),
    ("missing_code", "no row for code \\+4"),
    ("extra_code", "code \\+5 is not expected"),
    ("duplicate", "appears twice"),
    ("other_frequency", "is not 1.95e\\+09 Hz"),
])
def test_faulty_signal_file_fails(tmp_path, fault, reason):
    print(f"a signal file with the fault {fault} fails with {reason!r}")
    signal = ripple_signal()
    skip, extra = (), ()
    if fault == "missing_code":
        skip = ((0, 4),)
    elif fault == "extra_code":
        extra = (wrdata_row(1.95e9, [5 * UNIT], 0, 5),)
    elif fault == "duplicate":
        extra = (wrdata_row(1.95e9, [signal[(0, 8)]], 0, 8),)
    elif fault == "other_frequency":
        skip = ((0, 8),)
        extra = (wrdata_row(1.9e9, [signal[(0, 8)]], 0, 8),)
    path = write_signal(tmp_path / "signal.txt", signal, skip, extra)
    edit_row(path, 2, {"garbled": (2, "0.0.1"), "short_row": 8, "not_finite": (1, "NaN")}.get(fault))
    supply_path = write_supply(tmp_path / "supply.txt", *ripple_supply())
    with pytest.raises(MeasureError, match=reason):
        gain_measure.ripple(path, supply_path, MISMATCH)


@pytest.mark.parametrize("fault, reason", [
    ("garbled", "not a row of numbers"),
    ("short_row", "expected 15 columns"),
    ("not_finite", "not finite"),
    ("missing_code", "no row for code \\+32"),
    ("missing_point", "sweep of code \\+16 differs"),
    ("duplicate_point", "frequencies of code \\+2 do not rise"),
    ("short_sweep", "does not cover"),
    ("one_short_sweep", "code -63: the sweep"),
    ("late_start", "does not cover"),
    ("other_sweep", "sweep of code \\+1 differs"),
])
def test_faulty_supply_file_fails(tmp_path, fault, reason):
    print(f"a supply file with the fault {fault} fails with {reason!r}")
    frequency, supply = ripple_supply()
    skip, extra = (), ()
    if fault == "missing_code":
        del supply[(0, 32)]
    elif fault == "missing_point":
        skip = (((0, 16), 20),)
    elif fault == "duplicate_point":
        extra = (wrdata_row(frequency[30], [vector[30] for vector in supply[(0, 2)]], 0, 2),)
    elif fault == "short_sweep":
        frequency = np.logspace(4, math.log10(99e6), SWEEP.size)
    elif fault == "one_short_sweep":
        skip = (((1, 63), SWEEP.size - 1),)
    elif fault == "late_start":
        frequency = np.logspace(math.log10(10.1e3), 8, SWEEP.size)
    elif fault == "other_sweep":
        shifted = {code: tuple(vector[:-1] for vector in vectors) for code, vectors in supply.items() if code == (0, 1)}
        write_supply(tmp_path / "shifted.txt", np.logspace(4, 8, SWEEP.size - 1), shifted)
        extra = tuple((tmp_path / "shifted.txt").read_text().splitlines())
        skip = tuple(((0, 1), index) for index in range(SWEEP.size))
    path = write_supply(tmp_path / "supply.txt", frequency, supply, skip=skip, extra=extra)
    edit_row(path, 5, {"garbled": (4, "1,5e-3"), "short_row": 14, "not_finite": (7, "-inf")}.get(fault))
    signal_path = write_signal(tmp_path / "signal.txt", ripple_signal())
    with pytest.raises(MeasureError, match=reason):
        gain_measure.ripple(signal_path, path, MISMATCH)


def test_wider_sweep_is_judged_in_band_only(tmp_path):
    print("a sweep from 1 kHz to 1 GHz with a loud ripple outside 10 kHz to 100 MHz is judged in the band only")
    frequency = np.logspace(3, 9, 61)
    outside = (frequency < 5e3) | (frequency > 1.5e8)
    supply = {}
    for sign, magnitude in gain_measure.RIPPLE_CODES:
        zero_p, zero_n = np.full(frequency.size, 1e-3 + 0j), np.full(frequency.size, 2e-3 + 0j)
        if magnitude == 0:
            supply[(sign, 0)] = (np.full(frequency.size, 1e-3 + 0j), zero_p, zero_n)
            continue
        total = np.where(outside, 1.0, magnitude * UNIT / 1e3) + 0j
        supply[(sign, magnitude)] = (total, zero_p + np.where(outside, 1.0, 1e-12), zero_n)
    figures = run_ripple(tmp_path, supply=(frequency, supply))
    assert figures["psrr_nominal_db"] == pytest.approx(60, abs=1e-9)
    assert 1e4 <= figures["worst_freq_hz"] <= 1e8


@pytest.mark.parametrize("fault, reason", [
    ("zero_transconductance", "code \\+2: the in-band transconductance is zero"),
    ("zero_total", "code \\+16: the differential ripple is zero"),
    ("zero_sides", "code -63: the code-dependent ripple is zero"),
])
def test_zero_levels_fail(tmp_path, fault, reason):
    print(f"{fault.replace('_', ' ')} leaves no level in dB and fails")
    signal = ripple_signal()
    frequency, supply = ripple_supply()
    if fault == "zero_transconductance":
        signal[(0, 2)] = signal[(0, 0)]
    elif fault == "zero_total":
        supply[(0, 16)] = (np.zeros(frequency.size, complex), *supply[(0, 16)][1:])
    else:
        supply[(1, 63)] = (supply[(1, 63)][0], *supply[(1, 0)][1:])
    with pytest.raises(MeasureError, match=reason):
        run_ripple(tmp_path, signal=signal, supply=(frequency, supply))


@pytest.mark.parametrize("mismatch", [0, 1, -0.1, 1.5, float("nan"), float("inf"), "abc"])
def test_mismatch_out_of_range_fails(tmp_path, mismatch):
    print(f"a mismatch of {mismatch!r} is refused")
    with pytest.raises(MeasureError, match="mismatch"):
        run_ripple(tmp_path, mismatch=mismatch)


def test_ripple_command_prints_figures_and_fails_on_bad_mismatch(tmp_path, capsys):
    print("the ripple command prints a line per code and five figures, and exits 1 on --mismatch 1.2")
    signal_path = write_signal(tmp_path / "signal.txt", ripple_signal())
    supply_path = write_supply(tmp_path / "supply.txt", *ripple_supply(nominal={"-63": 33}, nominal_at="end"))
    assert gain_measure.main(["ripple", str(signal_path), str(supply_path), "--mismatch", "0.3"]) == 0
    out = capsys.readouterr().out
    assert "* -63: nominal 33.00 dB at 1e+08 Hz, 3-sigma 60.00 dB at 1e+06 Hz on side p, nominal decides\n" in out
    assert out.endswith(
        "psrr_min_db = 33\npsrr_nominal_db = 33\npsrr_3sigma_db = 60\nworst_code = -63\nworst_freq_hz = 1e+08\n"
    )
    assert gain_measure.main(["ripple", str(signal_path), str(supply_path), "--mismatch", "1.2"]) == 1
    assert capsys.readouterr().err.startswith("gain_measure: the mismatch")


# power bench

def write_power(path, rows):
    path.write_text("* sign magnitude supply_current_A vdd_V\n" + "".join(f"{row}\n" for row in rows))
    return path


def test_committed_power_case_reads():
    print("tests/cases/gain_power_valid.txt reads 1.26 mW at -63")
    figures = gain_measure.power(CASES / "gain_power_valid.txt")
    assert figures["power_mw"] == pytest.approx(1.26)
    assert figures["power_code"] == -63


@pytest.mark.parametrize("largest", ["+0", "+63", "-63"])
@pytest.mark.parametrize("reverse", [False, True])
def test_largest_power_in_both_orders(tmp_path, largest, reverse):
    order = "reversed" if reverse else "bench"
    print(f"{largest} drawing the most current, rows in {order} order, sets power_mw")
    rows = []
    for label in ("+0", "+63", "-63"):
        sign, magnitude = code(label)
        current = 1.1e-3 if label == largest else 0.9e-3
        rows.append(f"{sign} {magnitude} {current:.6e} 1.2")
    if reverse:
        rows.reverse()
    figures = gain_measure.power(write_power(tmp_path / "power.txt", rows))
    assert figures["power_mw"] == pytest.approx(1.32)
    assert figures["power_code"] == int(largest)


def test_committed_garbled_power_case_fails():
    print("tests/cases/gain_power_garbled.txt fails on its line 4")
    with pytest.raises(MeasureError, match=":4: not a row of numbers"):
        gain_measure.power(CASES / "gain_power_garbled.txt")


@pytest.mark.parametrize("rows, reason", [
    (["0 0 4e-4 1.2", "0 63 1e-3 1.2", "1 63 -1e-3 1.2"], "not a positive current"),
    (["0 0 4e-4 1.2", "0 63 0 1.2", "1 63 1e-3 1.2"], "not a positive current"),
    (["0 0 4e-4 1.2", "0 63 1e-3 0", "1 63 1e-3 1.2"], "not a positive supply"),
    (["0 0 4e-4 1.2", "0 63 1e-3 1.2"], "no row for code -63"),
    (["0 0 4e-4 1.2", "0 63 1e-3 1.2", "1 63 1e-3 1.2", "0 63 1e-3 1.2"], "appears twice"),
    (["0 0 4e-4 1.2", "0 63 1e-3 1.2", "1 63 1e-3 1.2", "1 0 4e-4 1.2"], "code -0 is not expected"),
    (["0 0 4e-4 1.2", "0 63 1e-3", "1 63 1e-3 1.2"], "expected 4 columns"),
    (["0 0 4e-4 1.2", "0 63 nan 1.2", "1 63 1e-3 1.2"], "not finite"),
    (["0 0 4e-4 1.2", "0 63 1e-3 1.2", "1 64 1e-3 1.2"], "magnitude is 64"),
    ([], "no row for code \\+0"),
])
def test_faulty_power_file_fails(tmp_path, rows, reason):
    print(f"a power file {rows} fails with {reason!r}")
    with pytest.raises(MeasureError, match=reason):
        gain_measure.power(write_power(tmp_path / "power.txt", rows))


def test_missing_power_file_fails(tmp_path):
    print("a missing power file fails")
    with pytest.raises(MeasureError, match="no such file"):
        gain_measure.power(tmp_path / "absent.txt")


def test_power_command_prints_figures_and_fails(tmp_path, capsys):
    print("the power command prints a line per code and two figures, and exits 1 on the garbled case")
    assert gain_measure.main(["power", str(CASES / "gain_power_valid.txt")]) == 0
    out = capsys.readouterr().out
    assert "* -63: 1.05 mA at 1.2 V, 1.26 mW\n" in out
    assert out.endswith("power_mw = 1.26\npower_code = -63\n")
    assert gain_measure.main(["power", str(CASES / "gain_power_garbled.txt")]) == 1
    assert capsys.readouterr().err.startswith("gain_measure: ")
