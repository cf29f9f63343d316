"""Gain-stage bench post-processing tests"""

import cmath
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from densetap import design, gain_measure, mismatch
from densetap.gain_measure import MeasureError
from test_benches import TT, NODESET, WELLS, header, printed, simulate, nodeset, wells  # noqa: F401, the wells and nodeset fixtures are shared

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

UNIT = 40e-6
CODES = gain_measure.CODE_ORDER
LOW, CARRIER = gain_measure.LOW_HZ, gain_measure.CARRIER_HZ
WINDOW = gain_measure.SIGN_WINDOW_DEG
SPREAD = gain_measure.CELL_SPREAD_DEG

# The cell's own phase is far from 0, so a sign judged on Y alone would be wrong. At 100 MHz Y / H leads by 70
# degrees, as a gate corner of a few hundred MHz would make it, which must not count.
CELL = {LOW: 0.15 * cmath.exp(-0.1j), CARRIER: 0.14 * cmath.exp(1j * math.radians(-125))}
STRAY = {LOW: 70, CARRIER: 3}


def code(text):
    return (1 if text.startswith("-") else 0, int(text[1:]))


def turn(degrees):
    return cmath.exp(1j * math.radians(degrees))


def along(frequency, degrees=0):
    """Unit phasor of the cell's own phase at the frequency, turned by the tap's stray and the given degrees."""
    return CELL[frequency] / abs(CELL[frequency]) * turn(STRAY[frequency] + degrees)


def ideal_tap(unit=UNIT, polarity=1, leak=0.3, leak_angle=60):
    """Y and H at 100 MHz and at 1.95 GHz of a binary tap, with a leak in LSB at both zero codes."""
    y = {LOW: {}, CARRIER: {}}
    h = {LOW: {}, CARRIER: {}}
    for frequency in y:
        for sign, magnitude in CODES:
            h[frequency][(sign, magnitude)] = CELL[frequency]
            if magnitude == 0:
                y[frequency][(sign, 0)] = leak * unit * along(frequency, leak_angle)
            else:
                y[frequency][(sign, magnitude)] = polarity * (-1 if sign else 1) * magnitude * unit * along(frequency)
    return y, h


def wrdata_row(frequency, vectors, sign, magnitude):
    values = [frequency]
    for vector in vectors:
        values += [vector.real, vector.imag, frequency]
    values += [sign, 0.0, frequency, magnitude, 0.0]
    return " ".join(f"{value: .16e}" for value in values)


def codes_rows(y, h, skip=(), extra=(), digits=16):
    """Rows of both frequencies in a shuffled order, without the (code, frequency) pairs in skip."""
    rows = []
    for frequency in (LOW, CARRIER):
        for sign, magnitude in CODES:
            if ((sign, magnitude), frequency) not in skip:
                rows.append(wrdata_row(frequency, [y[frequency][(sign, magnitude)], h[frequency][(sign, magnitude)]], sign, magnitude))
    order = np.random.default_rng(7).permutation(len(rows))
    rows = [rows[index] for index in order] + list(extra)
    if digits != 16:
        rows = [" ".join(f"{float(word): .{digits}e}" for word in row.split()) for row in rows]
    return rows


def write_codes(path, y, h, **options):
    path.write_text("\n".join(codes_rows(y, h, **options)) + "\n")
    return path


def run_codes(tmp_path, y, h, **options):
    return gain_measure.codes(write_codes(tmp_path / "codes.txt", y, h, **options))


def case_files():
    """Text of the committed codes cases: the ideal tap at 9 digits, the same with a garbled row, and without -17
    at 1.95 GHz."""
    y, h = ideal_tap()
    title = "* Ideal binary tap at 9 digits{}, written by case_files() of tests/test_gain_measure.py; run that file as a script to write it again"
    ideal = codes_rows(y, h, digits=9)
    garbled = list(ideal)
    garbled[80] = garbled[80].replace("e-0", "x-0", 1)
    missing = codes_rows(y, h, skip=(((1, 17), CARRIER),), digits=9)
    texts = {}
    for name, rows, what in (("gain_codes_ideal.txt", ideal, ""), ("gain_codes_garbled.txt", garbled, " with row 81 garbled"),
                             ("gain_codes_missing.txt", missing, " without -17 at 1.95 GHz")):
        texts[name] = "\n".join([title.format(what), *rows]) + "\n"
    return texts


# codes bench

def test_ideal_tap_reads_clean(tmp_path):
    print("an ideal binary tap with a 0.3 LSB leak at code 0 and Y / H 3 degrees off the axis reads no faults and -24.01 dB at full scale")
    figures = run_codes(tmp_path, *ideal_tap())
    hand = 20 * math.log10(25 * 63 * 40e-6)
    assert hand == pytest.approx(-24.013, abs=1e-3)
    assert figures["wrong_sign_codes"] == 0
    assert figures["sign_phase_max_deg"] == pytest.approx(3, abs=1e-9)
    assert figures["nonmonotonic_steps"] == 0
    assert figures["worst_step_code"] == 0
    assert figures["zero_leak_lsb"] == pytest.approx(0.3, rel=1e-9)
    assert figures["gain_fs_db"] == pytest.approx(hand, abs=1e-9)


def test_sign_is_judged_against_the_cell(tmp_path):
    print("the same Y against an H of phase 0 instead of -125 degrees reads every nonzero code with the wrong sign")
    y, h = ideal_tap()
    h[CARRIER] = {key: abs(value) + 0j for key, value in h[CARRIER].items()}
    undecided, wrong = gain_measure.sign_check(y[CARRIER], h[CARRIER])
    assert not undecided
    assert len(wrong) == 126
    assert run_codes(tmp_path, y, h)["wrong_sign_codes"] == 126


def test_committed_cases_match_their_generator():
    print("tests/cases/gain_codes_ideal.txt, _garbled.txt and _missing.txt are what case_files() writes")
    for name, text in case_files().items():
        assert (CASES / name).read_text() == text, f"{name} differs from case_files(), run tests/test_gain_measure.py to write it again"


def test_committed_ideal_case_reads_clean():
    print("tests/cases/gain_codes_ideal.txt, written at 9 digits, reads the same figures")
    figures = gain_measure.codes(CASES / "gain_codes_ideal.txt")
    assert figures["wrong_sign_codes"] == 0
    assert figures["sign_phase_max_deg"] == pytest.approx(3, abs=1e-6)
    assert figures["nonmonotonic_steps"] == 0
    assert figures["zero_leak_lsb"] == pytest.approx(0.3, rel=1e-6)
    assert figures["gain_fs_db"] == pytest.approx(-24.013, abs=1e-3)


def test_swapped_sign_bit_makes_every_nonzero_code_wrong(tmp_path):
    print("a tap with the sign bit swapped reads all 126 nonzero codes wrong, with the same phase stray")
    figures = run_codes(tmp_path, *ideal_tap(polarity=-1))
    assert figures["wrong_sign_codes"] == 126
    assert figures["sign_phase_max_deg"] == pytest.approx(3, abs=1e-9)


def test_one_flipped_code_is_counted(tmp_path):
    print("flipping +7 at 1.95 GHz reads one wrong sign and one step that falls into +7")
    y, h = ideal_tap()
    y[CARRIER][(0, 7)] = -y[CARRIER][(0, 7)]
    figures = run_codes(tmp_path, y, h)
    assert figures["wrong_sign_codes"] == 1
    assert figures["nonmonotonic_steps"] == 1
    assert figures["worst_step_code"] == 7


def test_low_frequency_rows_are_not_judged(tmp_path):
    print("-9 turned to +9 at 100 MHz alone leaves the signs right")
    y, h = ideal_tap()
    y[LOW][(1, 9)] = -y[LOW][(1, 9)]
    assert run_codes(tmp_path, y, h)["wrong_sign_codes"] == 0


@pytest.mark.parametrize("label, offset, decided", [
    ("+5", -0.5, True), ("+5", 0.5, False), ("-5", -0.5, True), ("-5", 0.5, False),
])
@pytest.mark.parametrize("side", [1, -1])
def test_sign_window(tmp_path, label, offset, decided, side):
    degrees = side * (WINDOW + offset) if label.startswith("+") else side * (180 - WINDOW - offset)
    outcome = "decided" if decided else "undecided and counted wrong"
    print(f"code {label} with Y / H at {degrees} degrees and 1.95 GHz, {offset:+} from the {WINDOW} degree window, is {outcome}")
    y, h = ideal_tap()
    y[CARRIER][code(label)] = 5 * UNIT * CELL[CARRIER] / abs(CELL[CARRIER]) * turn(degrees)
    expected = 1 if abs(degrees) < 90 else -1
    assert gain_measure.absolute_sign(y[CARRIER][code(label)], h[CARRIER][code(label)]) == (expected if decided else 0)
    figures = run_codes(tmp_path, y, h)
    assert figures["wrong_sign_codes"] == (0 if decided else 1)
    assert figures["sign_phase_max_deg"] == pytest.approx(WINDOW + offset)


@pytest.mark.parametrize("first, second", [("+3", "-40"), ("-40", "+3")])
def test_largest_of_two_strays_is_reported(tmp_path, capsys, first, second):
    print(f"{first} at 8 degrees and {second} at 12 degrees off the axis read 12 degrees at {second}")
    y, h = ideal_tap()
    for label, degrees in ((first, 8), (second, 12)):
        sign, magnitude = code(label)
        y[CARRIER][(sign, magnitude)] = (-1 if sign else 1) * magnitude * UNIT * along(CARRIER, degrees - STRAY[CARRIER])
    figures = run_codes(tmp_path, y, h)
    assert figures["sign_phase_max_deg"] == pytest.approx(12)
    assert f"at code {second} (" in capsys.readouterr().out
    assert gain_measure.largest_stray(y[CARRIER], h[CARRIER])[0] == code(second)


def test_stray_lagging_below_the_negative_axis(tmp_path):
    print("-20 at -170 degrees strays 10 degrees, as much as at +170")
    y, h = ideal_tap()
    for degrees in (-170, 170):
        y[CARRIER][(1, 20)] = 20 * UNIT * CELL[CARRIER] / abs(CELL[CARRIER]) * turn(degrees)
        assert gain_measure.stray(y[CARRIER][(1, 20)], h[CARRIER][(1, 20)]) == pytest.approx(10)
        assert run_codes(tmp_path, y, h)["sign_phase_max_deg"] == pytest.approx(10)


def test_zero_transfer_has_no_sign(tmp_path):
    print("a nonzero code whose Y is exactly zero at 1.95 GHz is undecided, not positive")
    y, h = ideal_tap()
    y[CARRIER][(0, 9)] = 0j
    assert gain_measure.absolute_sign(0j, CELL[CARRIER]) == 0
    assert run_codes(tmp_path, y, h)["wrong_sign_codes"] == 1


def test_undecided_full_scale_fails(tmp_path):
    print("+63 at 90 degrees from H leaves no sign to project the gain on, which is refused")
    y, h = ideal_tap()
    y[CARRIER][(0, 63)] = 63 * UNIT * CELL[CARRIER] / abs(CELL[CARRIER]) * turn(90)
    with pytest.raises(MeasureError, match="sign of \\+63 is undecided"):
        run_codes(tmp_path, y, h)


def test_negative_full_scale_turns_the_gain_over(tmp_path):
    print("with the sign bit swapped +63 reads negative, and the projected gain still falls towards +63")
    figures = run_codes(tmp_path, *ideal_tap(polarity=-1))
    assert figures["nonmonotonic_steps"] == 126
    assert figures["gain_fs_db"] == pytest.approx(20 * math.log10(25 * 63 * UNIT))


def test_equal_neighbour_is_a_step(tmp_path):
    print("+10 with exactly the gain of +9 counts as one step that does not rise")
    y, h = ideal_tap()
    y[CARRIER][(0, 10)] = y[CARRIER][(0, 9)]
    figures = run_codes(tmp_path, y, h)
    assert figures["nonmonotonic_steps"] == 1
    assert figures["worst_step_code"] == 10


def test_tiny_fall_is_a_step(tmp_path):
    print("+10 a part in 1e9 below +9 counts as one step")
    y, h = ideal_tap()
    y[CARRIER][(0, 10)] = y[CARRIER][(0, 9)] * (1 - 1e-9)
    figures = run_codes(tmp_path, y, h)
    assert figures["nonmonotonic_steps"] == 1
    assert figures["worst_step_code"] == 10


def test_fall_on_the_negative_side(tmp_path):
    print("-30 set to the gain of -32 falls one LSB from -31, one step at code -30")
    y, h = ideal_tap()
    y[CARRIER][(1, 30)] = y[CARRIER][(1, 32)]
    figures = run_codes(tmp_path, y, h)
    assert figures["nonmonotonic_steps"] == 1
    assert figures["worst_step_code"] == -30


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_of_two_falls_is_reported(tmp_path, reverse):
    falls = [((0, 20), (0, 18)), ((1, 40), (1, 44))]
    if reverse:
        falls = [((1, 20), (1, 22)), ((0, 40), (0, 36))]
    worst = -40 if not reverse else 40
    print(f"falls of 1 LSB into {gain_measure.label(falls[0][0])} and 3 LSB into {gain_measure.label(falls[1][0])} give two steps, the worst at {worst:+d}")
    y, h = ideal_tap()
    for target, source in falls:
        y[CARRIER][target] = y[CARRIER][source]
    figures = run_codes(tmp_path, y, h)
    assert figures["nonmonotonic_steps"] == 2
    assert figures["worst_step_code"] == worst


def test_fall_from_minus_zero_to_plus_zero_is_not_judged(tmp_path):
    print("-0 at +0.4 LSB and +0 at -0.4 LSB fall between the zero codes, which is not judged")
    y, h = ideal_tap()
    y[CARRIER][(1, 0)] = 0.4 * UNIT * along(CARRIER)
    y[CARRIER][(0, 0)] = -0.4 * UNIT * along(CARRIER)
    figures = run_codes(tmp_path, y, h)
    assert figures["nonmonotonic_steps"] == 0
    assert figures["zero_leak_lsb"] == pytest.approx(0.4)


@pytest.mark.parametrize("leak", [0.999, 1.001])
@pytest.mark.parametrize("zero", ["+0", "-0"])
def test_zero_leak_near_one_lsb(tmp_path, leak, zero):
    print(f"a leak of {leak} LSB at {zero}, in quadrature so the steps still rise, reads {leak} LSB")
    y, h = ideal_tap(leak=0.2, leak_angle=90)
    y[CARRIER][code(zero)] = leak * UNIT * along(CARRIER, 90)
    figures = run_codes(tmp_path, y, h)
    assert figures["zero_leak_lsb"] == pytest.approx(leak, rel=1e-9)
    assert (figures["zero_leak_lsb"] > 1) == (leak > 1)
    assert figures["nonmonotonic_steps"] == 0


@pytest.mark.parametrize("offset, passes", [(-0.5, True), (0.5, False)])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("frequency", [LOW, CARRIER])
def test_cell_spread_window(tmp_path, offset, passes, side, frequency):
    # One code of 128 moves the mean phase by about 1/128 of its own turn, which the half degree covers.
    degrees = side * (SPREAD + offset)
    print(f"H of +33 turned {degrees} degrees at {frequency:.3g} Hz, {offset:+} from the {SPREAD} degree spread, "
          f"{'reads' if passes else 'fails'}")
    y, h = ideal_tap()
    h[frequency][(0, 33)] = CELL[frequency] * turn(degrees)
    y[frequency][(0, 33)] = 33 * UNIT * along(frequency, degrees)
    if passes:
        assert run_codes(tmp_path, y, h)["wrong_sign_codes"] == 0
    else:
        with pytest.raises(MeasureError, match="H of code \\+33 at .* degrees from the mean phase of H"):
            run_codes(tmp_path, y, h)


def test_h_holding_y_fails(tmp_path):
    print("an H column that holds Y again turns by 180 degrees between the signs, which fails")
    y, h = ideal_tap()
    with pytest.raises(MeasureError, match="mean phase of H|phases of H .* cancel"):
        run_codes(tmp_path, y, {frequency: dict(table) for frequency, table in y.items()})


def test_h_of_one_sign_turned_over_fails(tmp_path):
    print("H of every negative code turned over, as a bench that swapped nx_p and nx_n there would write, fails")
    y, h = ideal_tap()
    for key in h[CARRIER]:
        if key[0] == 1:
            h[CARRIER][key] = -h[CARRIER][key]
    with pytest.raises(MeasureError, match="H"):
        run_codes(tmp_path, y, h)


def test_zero_h_fails(tmp_path):
    print("an H of exactly zero leaves the sign of its code without a reference, which fails")
    y, h = ideal_tap()
    h[CARRIER][(1, 5)] = 0j
    with pytest.raises(MeasureError, match="H of code -5 is zero"):
        run_codes(tmp_path, y, h)


def test_missing_codes_file_fails(tmp_path):
    print("a missing codes file fails")
    with pytest.raises(MeasureError, match="no such file"):
        gain_measure.codes(tmp_path / "absent.txt")


def test_committed_garbled_case_fails():
    print("tests/cases/gain_codes_garbled.txt fails on its line 82, row 81 after the title")
    with pytest.raises(MeasureError, match=":82: not a row of numbers"):
        gain_measure.codes(CASES / "gain_codes_garbled.txt")


def test_committed_missing_code_fails():
    print("tests/cases/gain_codes_missing.txt lacks -17 at 1.95 GHz and fails")
    with pytest.raises(MeasureError, match="at 1.95e\\+09 Hz for code -17"):
        gain_measure.codes(CASES / "gain_codes_missing.txt")


@pytest.mark.parametrize("fault, reason", [
    ("empty", "no rows"),
    ("comments_only", "no rows"),
    ("garbled", "not a row of numbers"),
    ("garbled_h", "not a row of numbers"),
    ("missing_h", "expected 12 columns"),
    ("short_row", "expected 12 columns"),
    ("long_row", "expected 12 columns"),
    ("not_finite", "not finite"),
    ("infinite", "not finite"),
    ("h_not_finite", "not finite"),
    ("frequency_column", "vector 2 disagrees"),
    ("other_frequency", "neither"),
    ("duplicate", "appears twice"),
    ("missing_at_carrier", "at 1.95e\\+09 Hz for code \\+12"),
    ("missing_at_low", "at 1e\\+08 Hz for code -0"),
    ("sign_two", "sign bit is 2"),
    ("magnitude_64", "magnitude is 64"),
    ("magnitude_fraction", "not a whole number"),
    ("complex_sign", "must be real"),
    ("header", "not a row of numbers"),
])
def test_faulty_codes_file_fails(tmp_path, fault, reason):
    print(f"a codes file with the fault {fault} fails with {reason!r}")
    y, h = ideal_tap()
    path = tmp_path / "codes.txt"
    skip, extra = (), ()
    if fault == "missing_at_carrier":
        skip = (((0, 12), CARRIER),)
    elif fault == "missing_at_low":
        skip = (((1, 0), LOW),)
    elif fault == "duplicate":
        extra = (wrdata_row(CARRIER, [y[CARRIER][(0, 5)], CELL[CARRIER]], 0, 5),)
    elif fault == "other_frequency":
        extra = (wrdata_row(1e9, [y[CARRIER][(0, 5)], CELL[CARRIER]], 0, 5),)
    elif fault == "sign_two":
        extra = (wrdata_row(LOW, [y[LOW][(0, 5)], CELL[LOW]], 2, 5),)
    elif fault == "magnitude_64":
        extra = (wrdata_row(LOW, [y[LOW][(0, 5)], CELL[LOW]], 0, 64),)
    elif fault == "magnitude_fraction":
        extra = (wrdata_row(LOW, [y[LOW][(0, 5)], CELL[LOW]], 0, 5.5),)
    write_codes(path, y, h, skip=skip, extra=extra)
    lines = path.read_text().splitlines()
    words = lines[40].split()
    if fault == "empty":
        lines = []
    elif fault == "comments_only":
        lines = ["* codes bench", "*"]
    elif fault == "garbled":
        words[1] = words[1].replace("e", "x")
    elif fault == "garbled_h":
        words[4] = words[4].replace("e", "x")
    elif fault == "missing_h":
        words = words[:3] + words[6:]
    elif fault == "short_row":
        words = words[:11]
    elif fault == "long_row":
        words.append("0")
    elif fault == "not_finite":
        words[2] = "nan"
    elif fault == "infinite":
        words[1] = "inf"
    elif fault == "h_not_finite":
        words[5] = "nan"
    elif fault == "frequency_column":
        words[3] = "1.5e9"
    elif fault == "complex_sign":
        words[8] = "1e-3"
    elif fault == "header":
        lines.insert(0, "frequency y h sign magnitude")
    if lines and fault not in ("header", "comments_only"):
        lines[40] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=reason):
        gain_measure.codes(path)


def test_comment_lines_are_left_out(tmp_path):
    print("a title line and a blank line in a codes file are left out")
    path = write_codes(tmp_path / "codes.txt", *ideal_tap())
    path.write_text("* codes bench\n\n" + path.read_text())
    assert gain_measure.codes(path)["wrong_sign_codes"] == 0


def test_zero_full_scale_at_carrier_fails(tmp_path):
    print("Y(+63) of zero at 1.95 GHz leaves no sign to project on, which is refused")
    y, h = ideal_tap()
    y[CARRIER][(0, 63)] = 0j
    with pytest.raises(MeasureError, match="sign of \\+63 is undecided"):
        run_codes(tmp_path, y, h)


def test_zero_full_scale_has_no_gain():
    print("signed_gain refuses a Y(+63) of zero")
    y, _ = ideal_tap()
    y[CARRIER][(0, 63)] = 0j
    with pytest.raises(MeasureError, match="Y\\(\\+63\\) is zero"):
        gain_measure.signed_gain(y[CARRIER], 1)


def test_codes_command_prints_figures(tmp_path, capsys):
    print("the codes command prints progress lines, then the six figures; -3 at 100 degrees is undecided and its projection, "
          "3 cos(97 degrees) LSB against +63, falls into -2")
    y, h = ideal_tap()
    y[CARRIER][(1, 3)] = 3 * UNIT * CELL[CARRIER] / abs(CELL[CARRIER]) * turn(100)
    y[CARRIER][(0, 10)] = y[CARRIER][(0, 9)]
    assert gain_measure.main(["codes", str(write_codes(tmp_path / "codes.txt", y, h))]) == 0
    out = capsys.readouterr().out
    assert "* undecided sign at 1.95e+09 Hz, counted wrong: -3\n" in out
    assert "* Y / H strays at most 80 degrees from the real axis at 1.95e+09 Hz, at code -3 (100 degrees)" in out
    assert "* at 1e+08 Hz, not judged, Y / H strays at most 70 degrees" in out
    fall = 3 * math.cos(math.radians(97)) + 2
    assert f"* 2 of 126 steps do not rise, the largest fall is {fall:.4g} LSB into code -2\n" in out
    assert out.endswith(
        "wrong_sign_codes = 1\nsign_phase_max_deg = 80\nnonmonotonic_steps = 2\nworst_step_code = -2\n"
        "zero_leak_lsb = 0.3\ngain_fs_db = -24.0132\n"
    )


def test_codes_module_runs_and_fails_with_a_reason():
    print("python3 -m densetap.gain_measure codes exits 0 on the ideal case and 1 on the missing code")
    command = [sys.executable, "-m", "densetap.gain_measure", "codes"]
    good = subprocess.run(command + [str(CASES / "gain_codes_ideal.txt")], capture_output=True, text=True, cwd=ROOT)
    assert good.returncode == 0
    assert "wrong_sign_codes = 0\n" in good.stdout
    assert "sign_phase_max_deg = 3\n" in good.stdout
    assert "* every step rises, so worst_step_code reads 0\n" in good.stdout
    bad = subprocess.run(command + [str(CASES / "gain_codes_missing.txt")], capture_output=True, text=True, cwd=ROOT)
    assert bad.returncode == 1
    assert bad.stderr.startswith("gain_measure: ") and "-17" in bad.stderr


# ripple bench

SWEEP = np.logspace(4, 8, 41)
SIGMAS = {"n": 0.2, "p": 0.1}
UNIT_GM = {"n": 40e-6, "p": 30e-6}
UNIT_IDS = {"n": 2.5e-6, "p": 2e-6}
LEAK = {0: 100 * UNIT * cmath.exp(0.7j), 1: 80 * UNIT * cmath.exp(-2.1j)}
SIDE_RIPPLE = {
    0: (2e-3 * np.exp(-1j * np.linspace(0, 2, SWEEP.size)), 3e-3 * np.exp(1j * np.linspace(0, 1, SWEEP.size))),
    1: (4e-3 * np.exp(1j * np.linspace(0, 3, SWEEP.size)), 1e-3 * np.exp(-1j * np.linspace(0, 2, SWEEP.size))),
}
BITS = gain_measure.BITS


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


def ripple_supply(nominal=None, at="middle", frequency=SWEEP):
    """yd, yp and yn of each code, yd set so each code reads the given nominal rejection in dB (60 unless given)."""
    nominal = nominal or {}
    supply = {}
    for code in gain_measure.RIPPLE_CODES:
        sign, magnitude = code
        side_p, side_n = (np.interp(frequency, SWEEP, vector.real) + 1j * np.interp(frequency, SWEEP, vector.imag) for vector in SIDE_RIPPLE[sign])
        if magnitude == 0:
            supply[code] = (1e-3 * shape("start", frequency), side_p, side_n)
            continue
        total = magnitude * UNIT / 10 ** (nominal.get(gain_measure.label(code), 60) / 20) * shape(at, frequency)
        supply[code] = (total, side_p, side_n)
    return frequency, supply


def ripple_units(sigma=None, at="middle", share=0.6, frequency=SWEEP, sigmas=SIGMAS):
    """vn and vp of every code, alike on every slice, set so each nonzero code reads the given 3-sigma rejection
    in dB (60 unless given) with the NMOS term at `share` of the quadrature sum."""
    sigma = sigma or {}
    units = {}
    for code in gain_measure.RIPPLE_CODES:
        sign, magnitude = code
        if magnitude == 0:
            flat = np.full(frequency.size, 1e-2 + 0j)
            units[code] = (np.tile(flat, (BITS, 1)), np.tile(-flat, (BITS, 1)))
            continue
        noise = magnitude * UNIT / (3 * 10 ** (sigma.get(gain_measure.label(code), 60) / 20))
        vn = noise * share / (math.sqrt(magnitude) * sigmas["n"] * UNIT_GM["n"]) * shape(at, frequency)
        vp = -noise * math.sqrt(1 - share ** 2) / (math.sqrt(magnitude) * sigmas["p"] * UNIT_GM["p"]) * shape(at, frequency)
        units[code] = (np.tile(vn, (BITS, 1)), np.tile(vp, (BITS, 1)))
    return units


def ripple_gm():
    """gm and ids of the n and p unit of every slice, alike at every code."""
    return {code: tuple(np.full(BITS, value) for value in (UNIT_GM["n"], UNIT_IDS["n"], UNIT_GM["p"], UNIT_IDS["p"]))
            for code in gain_measure.RIPPLE_CODES}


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


def unit_row(unit, index, slices=BITS):
    """One point of a code's vectors in the order of the units file, zero drain and bulk ripple unless given."""
    vn, vp, *rest = unit
    drain_n, bulk_n, drain_p = rest or (np.zeros_like(vn), np.zeros_like(vn), np.zeros_like(vp))
    return [*vn[:slices, index], *vp[:slices, index], *drain_n[:slices, index], *bulk_n[:slices, index], *drain_p[:slices, index]]


def write_units(path, frequency, units, interleaved=False, skip=(), extra=(), slices=BITS):
    """The wrdata file of vn, vp, the NMOS drain and bulk ripple and the PMOS drain ripple of six slices each
    (zero unless given), sign and magnitude, or of fewer slices of each."""
    keys = [(code, index) for code in units for index in range(frequency.size) if (code, index) not in skip]
    if interleaved:
        keys.sort(key=lambda key: key[1])
    rows = []
    for code, index in keys:
        rows.append(wrdata_row(frequency[index], unit_row(units[code], index, slices), *code))
    path.write_text("\n".join(rows + list(extra)) + "\n")
    return path


def gm_row(code, values):
    gm_n, ids_n, gm_p, ids_p, *rest = values
    gds_n, gmb_n, gds_p = rest or (np.zeros_like(gm_n), np.zeros_like(gm_n), np.zeros_like(gm_p))
    words = [*code]
    for bit in range(len(gm_n)):
        words += [gm_n[bit], ids_n[bit], gds_n[bit], gmb_n[bit], gm_p[bit], ids_p[bit], gds_p[bit]]
    return " ".join(f"{word:.6g}" for word in words)


def write_gm(path, operating, skip=(), extra=()):
    rows = [gm_row(code, values) for code, values in operating.items() if code not in skip]
    path.write_text("\n".join(rows + list(extra)) + "\n")
    return path


# Gate networks of the ripple cases: RN and RP of 4 kohm, the gates following a line as quiet as the follower, so that
# their mismatch terms stay more than 100 dB below the units' and leave the cases' figures as they are.
NETWORK_OHM = 4e3
NETWORK_F = {"n": 200e-15, "p": 300e-15}
COUPLING_F = {"n": 150e-15, "p": 220e-15}
NETWORK_POINT = {"gain": {"unit_n": {"w": 0.6, "l": 0.13}, "unit_p": {"w": 1.2, "l": 0.13},
                          "coupling_n": {"c": {"w": 12.0, "l": 12.0}, "r": {"w": 0.5, "l": 7.7}},
                          "coupling_p": {"c": {"w": 15.0, "l": 15.0}, "r": {"w": 0.5, "l": 7.7}}, "dump_r": {"w": 4.0, "l": 60.0}}}
TAIL = {"n": (57e-6, 2.5e-6), "p": (45e-6, 0.87e-6)}
DUMP_OHM = 4e3


class PassiveTable:
    """The resistor and capacitor pair sigmas that the cases take, 1.5 % and 0.1 %."""

    def __init__(self, resistor=0.015, capacitor=0.001):
        self.values = (resistor, capacitor)

    def resistor(self, size):
        return self.values[0]

    def capacitor(self, size):
        return self.values[1]


def drive(kind, resistance=NETWORK_OHM):
    """Gate drive j w R Cc / (1 + j w R Ct) of one network at 1.95 GHz."""
    omega = 2 * math.pi * gain_measure.CARRIER_HZ
    return 1j * omega * resistance * COUPLING_F[kind] / (1 + 1j * omega * resistance * NETWORK_F[kind])


def ripple_lines(frequency=SWEEP, line=1e-15, follower=1e-15):
    """Every code's gate lines and gates at `line` of vdd, the follower output at `follower`, the tail lines quiet."""
    flat = np.ones(frequency.size, complex)
    return {code: {"line_n": line * flat, "line_p": line * flat, "gate_n": line * flat, "gate_p": line * flat,
                   "follower": follower * flat, "tail_n": 1e-9 * flat, "tail_p": (1 - 1e-9) * flat, "dump": line * flat, "output": 0 * flat}
            for code in gain_measure.RIPPLE_CODES}


def write_lines(path, frequency, lines, skip=(), extra=()):
    rows = [wrdata_row(frequency[index], [lines[code][name][index] for name in gain_measure.LINE_NAMES], *code)
            for code in lines for index in range(frequency.size) if (code, index) not in skip]
    path.write_text("\n".join(rows + list(extra)) + "\n")
    return path


def gate_row(code, drives=None, resistance=(NETWORK_OHM, NETWORK_OHM)):
    drives = drives or {kind: drive(kind) for kind in ("n", "p")}
    words = [*code, drives["n"].real, drives["n"].imag, drives["p"].real, drives["p"].imag, *resistance, *TAIL["n"], *TAIL["p"], DUMP_OHM]
    return " ".join(f"{word:.8g}" for word in words)


def write_gate(path, rows=None, skip=(), extra=()):
    rows = rows or {code: gate_row(code) for code in gain_measure.RIPPLE_CODES}
    path.write_text("\n".join([row for code, row in rows.items() if code not in skip] + list(extra)) + "\n")
    return path


def ripple_files(tmp_path, signal=None, supply=None, units=None, operating=None, interleaved=False, lines=None):
    frequency, supply = ripple_supply() if supply is None else supply
    return (write_signal(tmp_path / "signal.txt", ripple_signal() if signal is None else signal),
            write_supply(tmp_path / "supply.txt", frequency, supply, interleaved),
            write_units(tmp_path / "units.txt", frequency, ripple_units() if units is None else units, interleaved),
            write_gm(tmp_path / "gm.txt", ripple_gm() if operating is None else operating),
            write_lines(tmp_path / "lines.txt", frequency, ripple_lines(frequency) if lines is None else lines),
            write_gate(tmp_path / "gate.txt"))


def run_ripple(tmp_path, sigmas=SIGMAS, passive=None, **files):
    return gain_measure.ripple(*ripple_files(tmp_path, **files), None, NETWORK_POINT, None, passive or PassiveTable(), sigmas=sigmas)


def read_table(tmp_path, sigmas=SIGMAS, **files):
    signal_path, supply_path, units_path, gm_path, *_ = ripple_files(tmp_path, **files)
    frequency, supply = gain_measure.read_supply(supply_path)
    units = gain_measure.read_units(units_path, frequency)
    operating = gain_measure.read_gm(gm_path)
    return gain_measure.ripple_table(gain_measure.read_signal(signal_path), frequency, supply, units, operating, sigmas)


@pytest.mark.parametrize("interleaved", [False, True])
def test_even_ripple_reads_60_db(tmp_path, interleaved):
    arrangement = "interleaved" if interleaved else "grouped by code"
    print(f"every code at 60 dB on both figures, rows {arrangement}, reads 60 dB")
    figures = run_ripple(tmp_path, interleaved=interleaved)
    assert figures["psrr_min_db"] == pytest.approx(60, abs=1e-9)
    assert figures["psrr_nominal_db"] == pytest.approx(60, abs=1e-9)
    assert figures["psrr_3sigma_db"] == pytest.approx(60, abs=1e-9)
    for name in ("p1", "p2", "p4", "p8", "p16", "p32", "p63", "m63"):
        assert figures[f"psrr_nominal_{name}_db"] == pytest.approx(60, abs=1e-9)
        assert figures[f"psrr_3sigma_{name}_db"] == pytest.approx(60, abs=1e-9)


def test_nominal_figure_decides(tmp_path):
    print("+63 at 40 dB nominal and 50 dB 3-sigma reads 40 dB, set by the nominal peak at 1 MHz")
    figures = run_ripple(tmp_path, supply=ripple_supply(nominal={"+63": 40}), units=ripple_units(sigma={"+63": 50}))
    assert figures["psrr_min_db"] == pytest.approx(40, abs=1e-9)
    assert figures["psrr_nominal_db"] == pytest.approx(40, abs=1e-9)
    assert figures["psrr_3sigma_db"] == pytest.approx(50, abs=1e-9)
    assert figures["worst_code"] == 63
    assert figures["worst_freq_hz"] == pytest.approx(1e6)


def test_three_sigma_figure_decides(tmp_path):
    print("+1 at 50 dB nominal and 35 dB 3-sigma reads 35 dB")
    figures = run_ripple(tmp_path, supply=ripple_supply(nominal={"+1": 50}), units=ripple_units(sigma={"+1": 35}))
    assert figures["psrr_min_db"] == pytest.approx(35, abs=1e-9)
    assert figures["psrr_nominal_db"] == pytest.approx(50, abs=1e-9)
    assert figures["psrr_3sigma_db"] == pytest.approx(35, abs=1e-9)
    assert figures["worst_code"] == 1
    assert figures["sigma_worst_code"] == 1
    assert figures["psrr_3sigma_p1_db"] == pytest.approx(35, abs=1e-9)


@pytest.mark.parametrize("figure", ["nominal", "sigma"])
@pytest.mark.parametrize("worst, other", [("+1", "-63"), ("-63", "+1")])
def test_worst_code_first_and_last(tmp_path, figure, worst, other):
    print(f"{worst} at 41 dB and {other} at 42 dB on the {figure} figure: {worst} is the worst code")
    levels = {worst: 41, other: 42}
    files = {"supply": ripple_supply(nominal=levels)} if figure == "nominal" else {"units": ripple_units(sigma=levels)}
    figures = run_ripple(tmp_path, **files)
    assert figures["psrr_min_db"] == pytest.approx(41, abs=1e-9)
    assert figures["worst_code"] == int(worst)


@pytest.mark.parametrize("figure", ["nominal", "sigma"])
@pytest.mark.parametrize("where, expected", [("start", 1e4), ("end", 1e8)])
def test_worst_frequency_at_the_sweep_ends(tmp_path, figure, where, expected):
    print(f"a {figure} ripple peaking at the {where} of the sweep reads worst_freq_hz {expected:.0e}")
    if figure == "nominal":
        files = {"supply": ripple_supply(nominal={"+8": 35}, at=where), "units": ripple_units(at="middle")}
    else:
        files = {"supply": ripple_supply(at="middle"), "units": ripple_units(sigma={"+8": 35}, at=where)}
    figures = run_ripple(tmp_path, **files)
    assert figures["psrr_min_db"] == pytest.approx(35, abs=1e-9)
    assert figures["worst_code"] == 8
    assert figures["worst_freq_hz"] == pytest.approx(expected)
    if figure == "sigma":
        assert figures["sigma_worst_freq_hz"] == pytest.approx(expected)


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
    print("-63 is measured against -0, whose leak differs from that of +0")
    table = read_table(tmp_path, supply=ripple_supply(nominal={"-63": 45}), units=ripple_units(sigma={"-63": 39}))
    assert table[(1, 63)]["nominal_db"] == pytest.approx(45, abs=1e-9)
    assert table[(1, 63)]["sigma_db"] == pytest.approx(39, abs=1e-9)


def test_three_sigma_against_hand_calculation(tmp_path):
    print("flat ripple, slices with their own gm and ripple, sigma_n 0.2 and sigma_p 0.1: +2 and +63 against a hand calculation")
    units, operating = ripple_units(), ripple_gm()
    flat = np.ones(SWEEP.size, complex)
    for code in ((0, 2), (0, 63)):
        gm_n, ids_n, gm_p, ids_p = (values.copy() for values in operating[code])
        gm_n[:], gm_p[:] = 40e-6, 30e-6
        vn = np.array([0.01 * flat] * 5 + [0.02 * flat])
        vp = np.array([0.02 * flat] * BITS)
        if code == (0, 2):
            # slices 0 and 2 to 5 are off at +2, so their loud ripple and small gm must not count
            vn[[0, 2, 3, 4, 5]] = 0.5
            gm_n[[0, 2, 3, 4, 5]] = 1e-6
        units[code] = (vn, vp)
        operating[code] = (gm_n, ids_n, gm_p, ids_p)
    table = read_table(tmp_path, units=units, operating=operating)

    # +2, slice 1 of two units: 2 * ((0.2 * 40 uS * 0.01)^2 + (0.1 * 30 uS * 0.02)^2) = 2 * (8e-8^2 + 6e-8^2) = 2e-14
    noise = math.sqrt(2e-14)
    hand = 20 * math.log10(2 * 40e-6 / (3 * noise))
    print(f"+2: hand {hand:.3f} dB, post {table[(0, 2)]['sigma_db']:.3f} dB")
    assert hand == pytest.approx(45.509, abs=1e-3)
    assert table[(0, 2)]["sigma_db"] == pytest.approx(hand, abs=1e-9)
    assert table[(0, 2)]["term_n"] == pytest.approx(3 * math.sqrt(2) * 8e-8)
    assert table[(0, 2)]["term_p"] == pytest.approx(3 * math.sqrt(2) * 6e-8)

    # +63: (1 + 2 + 4 + 8 + 16) * 8e-8^2 + 32 * 16e-8^2 + 63 * 6e-8^2 = 1.2444e-12
    noise = math.sqrt(31 * 8e-8 ** 2 + 32 * 16e-8 ** 2 + 63 * 6e-8 ** 2)
    hand = 20 * math.log10(63 * 40e-6 / (3 * noise))
    print(f"+63: hand {hand:.3f} dB, post {table[(0, 63)]['sigma_db']:.3f} dB")
    assert noise ** 2 == pytest.approx(1.2444e-12)
    assert hand == pytest.approx(57.535, abs=1e-3)
    assert table[(0, 63)]["sigma_db"] == pytest.approx(hand, abs=1e-9)


def test_cancelling_types_read_the_quadrature_sum(tmp_path):
    print("at +1, g_n vn = -g_p vp = 1.2 uA/V, so a side's net ripple current is zero; the figure still reads 31.88 dB")
    units, operating = ripple_units(), ripple_gm()
    flat = np.ones(SWEEP.size, complex)
    units[(0, 1)] = (np.tile(0.03 * flat, (BITS, 1)), np.tile(-0.04 * flat, (BITS, 1)))
    net = UNIT_GM["n"] * units[(0, 1)][0][0] + UNIT_GM["p"] * units[(0, 1)][1][0]
    assert np.max(np.abs(net)) < 1e-18
    sigmas = {"n": 0.2, "p": 0.2}
    table = read_table(tmp_path, sigmas=sigmas, units=units, operating=operating)

    # each term 3 * 0.2 * 1.2 uA/V = 0.72 uA/V, in quadrature 1.018 uA/V against 40 uA/V
    hand = 20 * math.log10(40e-6 / (3 * math.hypot(0.2 * 1.2e-6, 0.2 * 1.2e-6)))
    row = table[(0, 1)]
    print(f"hand {hand:.3f} dB, post {row['sigma_db']:.3f} dB, NMOS {row['term_n']:.4g} A/V, PMOS {row['term_p']:.4g} A/V")
    assert hand == pytest.approx(31.884, abs=1e-3)
    assert row["sigma_db"] == pytest.approx(hand, abs=1e-9)
    assert row["term_n"] == pytest.approx(0.72e-6) and row["term_p"] == pytest.approx(0.72e-6)
    assert run_ripple(tmp_path, sigmas=sigmas, units=units, operating=operating)["psrr_3sigma_db"] == pytest.approx(hand, abs=1e-9)


@pytest.mark.parametrize("sigma_n, sigma_p", [(0.3, 0.1), (0.1, 0.3)])
@pytest.mark.parametrize("louder", ["n", "p"])
def test_unequal_sigmas_and_the_limiting_type(tmp_path, sigma_n, sigma_p, louder):
    print(f"sigma_n {sigma_n}, sigma_p {sigma_p}, the {louder.upper()}MOS ripple 50 times the other: {louder.upper()}MOS limits")
    units, operating = ripple_units(), ripple_gm()
    quiet, loud = 0.001 * shape("middle"), 0.05 * shape("middle")
    units[(0, 4)] = (np.tile(loud if louder == "n" else quiet, (BITS, 1)), np.tile(quiet if louder == "n" else loud, (BITS, 1)))
    sigmas = {"n": sigma_n, "p": sigma_p}
    table = read_table(tmp_path, sigmas=sigmas, units=units, operating=operating)
    row = table[(0, 4)]
    term_n = 3 * sigma_n * UNIT_GM["n"] * (0.05 if louder == "n" else 0.001) * 2
    term_p = 3 * sigma_p * UNIT_GM["p"] * (0.05 if louder == "p" else 0.001) * 2
    print(f"NMOS {row['term_n']:.4g} A/V (hand {term_n:.4g}), PMOS {row['term_p']:.4g} A/V (hand {term_p:.4g}), {row['limited_by']} limits")
    assert row["term_n"] == pytest.approx(term_n)
    assert row["term_p"] == pytest.approx(term_p)
    assert row["limited_by"] == ("NMOS units" if louder == "n" else "PMOS units")
    assert row["sigma_db"] == pytest.approx(20 * math.log10(4 * UNIT / math.hypot(term_n, term_p)), abs=1e-9)

    # the worst code reports the same terms
    figures = run_ripple(tmp_path, sigmas=sigmas, units=units, operating=operating)
    assert figures["sigma_worst_code"] == 4
    assert figures["sigma_term_n_a_v"] == pytest.approx(term_n)
    assert figures["sigma_term_p_a_v"] == pytest.approx(term_p)


def test_array_change_against_hand_calculation(tmp_path):
    print("code +63 at 100 MHz: NMOS 81.52 %/V and PMOS 3 %/V by hand")
    units, operating = ripple_units(), ripple_gm()
    peak = shape("end")
    units[(0, 63)] = (np.array([0.01 * (bit + 1) * peak for bit in range(BITS)]), np.tile(-0.002 * peak, (BITS, 1)))

    # NMOS: 40 uS * 0.01 V/V * (2*1 + 4*2 + 8*3 + 16*4 + 32*5 + 64*6) / (126 * 2.5 uA)
    nmos = 100 * 40e-6 * 0.01 * 642 / (126 * 2.5e-6)
    pmos = 100 * 30e-6 * 0.002 / 2e-6
    assert nmos == pytest.approx(81.524, abs=1e-3)
    figures = run_ripple(tmp_path, units=units, operating=operating)
    print(f"post: NMOS {figures['array_ac_n_pct_v']:.4f} %/V, PMOS {figures['array_ac_p_pct_v']:.4f} %/V")
    assert figures["array_ac_n_pct_v"] == pytest.approx(nmos, rel=1e-5)
    assert figures["array_ac_p_pct_v"] == pytest.approx(pmos, rel=1e-5)


def test_array_change_needs_a_point_at_100_mhz(tmp_path):
    print("a sweep that covers the band without a point at exactly 100 MHz fails the array change")
    frequency = np.logspace(4, math.log10(1.01e8), 41)
    with pytest.raises(MeasureError, match="no point at 1e\\+08 Hz"):
        run_ripple(tmp_path, supply=ripple_supply(frequency=frequency), units=ripple_units(frequency=frequency))


@pytest.mark.parametrize("figure", ["nominal", "sigma"])
@pytest.mark.parametrize("level", [29.99, 30.01])
def test_rejection_near_30_db_is_resolved(tmp_path, figure, level):
    print(f"+8 at {level} dB on the {figure} figure reads {level} dB, on its own side of 30 dB")
    files = {"supply": ripple_supply(nominal={"+8": level})} if figure == "nominal" else {"units": ripple_units(sigma={"+8": level})}
    figures = run_ripple(tmp_path, **files)
    assert figures["psrr_min_db"] == pytest.approx(level, abs=1e-6)
    assert (figures["psrr_min_db"] > 30) == (level > 30)


@pytest.mark.parametrize("missing", range(6))
def test_missing_ripple_files_fail(tmp_path, missing):
    paths = list(ripple_files(tmp_path))
    print(f"a missing {paths[missing].name} fails")
    paths[missing] = tmp_path / "absent.txt"
    with pytest.raises(MeasureError, match="absent.txt: no such file"):
        gain_measure.ripple(*paths, None, NETWORK_POINT, None, PassiveTable(), sigmas=SIGMAS)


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
    signal_path, *others = ripple_files(tmp_path)
    write_signal(signal_path, signal, skip, extra)
    edit_row(signal_path, 2, {"garbled": (2, "0.0.1"), "short_row": 8, "not_finite": (1, "NaN")}.get(fault))
    with pytest.raises(MeasureError, match=reason):
        gain_measure.ripple(signal_path, *others, None, NETWORK_POINT, None, PassiveTable(), sigmas=SIGMAS)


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
    signal_path, supply_path, *others = ripple_files(tmp_path)
    write_supply(supply_path, frequency, supply, skip=skip, extra=extra)
    edit_row(supply_path, 5, {"garbled": (4, "1,5e-3"), "short_row": 14, "not_finite": (7, "-inf")}.get(fault))
    with pytest.raises(MeasureError, match=reason):
        gain_measure.ripple(signal_path, supply_path, *others, None, NETWORK_POINT, None, PassiveTable(), sigmas=SIGMAS)


@pytest.mark.parametrize("fault, reason", [
    ("empty", "no rows"),
    ("garbled", "not a row of numbers"),
    ("missing_slice", "expected 96 columns"),
    ("short_row", "expected 96 columns"),
    ("not_finite", "not finite"),
    ("missing_code", "no row for code \\+8"),
    ("extra_code", "code \\+3 is not expected"),
    ("missing_point", "sweep of code -0 differs from that of the supply file"),
    ("duplicate_point", "frequencies of code \\+63 do not rise"),
    ("other_sweep", "sweep of code \\+0 differs from that of the supply file"),
    ("sign_two", "sign bit is 2"),
])
def test_faulty_units_file_fails(tmp_path, fault, reason):
    print(f"a units file with the fault {fault} fails with {reason!r}")
    units = ripple_units()
    frequency, slices, skip, extra = SWEEP, BITS, (), ()
    if fault == "missing_slice":
        slices = BITS - 1
    elif fault == "missing_code":
        del units[(0, 8)]
    elif fault == "extra_code":
        extra = tuple(wrdata_row(SWEEP[index], unit_row(units[(0, 2)], index), 0, 3) for index in range(SWEEP.size))
    elif fault == "missing_point":
        skip = (((1, 0), 7),)
    elif fault == "duplicate_point":
        extra = (wrdata_row(SWEEP[12], unit_row(units[(0, 63)], 12), 0, 63),)
    elif fault == "other_sweep":
        frequency = SWEEP.copy()
        frequency[20] *= 1.001
    elif fault == "sign_two":
        extra = (wrdata_row(SWEEP[0], unit_row(units[(0, 1)], 0), 2, 1),)
    signal_path, supply_path, units_path, gm_path, *others = ripple_files(tmp_path)
    write_units(units_path, frequency, units, skip=skip, extra=extra, slices=slices)
    edit_row(units_path, 3, {"garbled": (10, "4.2e-3j"), "short_row": 41, "not_finite": (20, "nan")}.get(fault))
    if fault == "empty":
        units_path.write_text("\n")
    with pytest.raises(MeasureError, match=reason):
        gain_measure.ripple(signal_path, supply_path, units_path, gm_path, *others, None, NETWORK_POINT, None, PassiveTable(), sigmas=SIGMAS)


@pytest.mark.parametrize("fault, reason", [
    ("empty", "holds no rows"),
    ("garbled", "not a row of numbers"),
    ("missing_slice", "expected 44 columns"),
    ("long_row", "expected 44 columns"),
    ("not_finite", "not finite"),
    ("missing_code", "no row for code -63"),
    ("extra_code", "code \\+7 is not expected"),
    ("duplicate", "code \\+16 appears twice"),
    ("zero_gm", "gm of the n unit of slice 3 is 0 S, not positive"),
    ("negative_gm", "gm of the p unit of slice 0 is -3e-05 S, not positive"),
    ("zero_current", "the p unit of slice 5 carries no current"),
    ("header", "not a row of numbers"),
])
def test_faulty_gm_file_fails(tmp_path, fault, reason):
    print(f"a gm file with the fault {fault} fails with {reason!r}")
    operating = ripple_gm()
    skip, extra = (), ()
    if fault == "missing_code":
        skip = ((1, 63),)
    elif fault == "extra_code":
        extra = (gm_row((0, 7), operating[(0, 8)]),)
    elif fault == "duplicate":
        extra = (gm_row((0, 16), operating[(0, 16)]),)
    elif fault == "missing_slice":
        operating[(0, 4)] = tuple(values[:-1] for values in operating[(0, 4)])
    elif fault == "zero_gm":
        operating[(0, 2)][0][3] = 0
    elif fault == "negative_gm":
        operating[(0, 2)][2][0] = -30e-6
    elif fault == "zero_current":
        operating[(0, 2)][3][5] = 0
    signal_path, supply_path, units_path, gm_path, *others = ripple_files(tmp_path)
    write_gm(gm_path, operating, skip=skip, extra=extra)
    edit_row(gm_path, 4, {"garbled": (6, "3.5E-O5"), "long_row": (25, "2e-6 1e-6"), "not_finite": (9, "inf")}.get(fault))
    if fault == "empty":
        gm_path.write_text("\n\n")
    elif fault == "header":
        gm_path.write_text("sign magnitude gm_n ids_n gm_p ids_p\n" + gm_path.read_text())
    with pytest.raises(MeasureError, match=reason):
        gain_measure.ripple(signal_path, supply_path, units_path, gm_path, *others, None, NETWORK_POINT, None, PassiveTable(), sigmas=SIGMAS)


def write_shift(path, frequency, shifts, skip=(), extra=()):
    """The threshold-shift file: one sweep of yd per shifted unit, then its type, slice and shift."""
    rows = []
    for (kind, bit), (sweep, shift) in shifts.items():
        if (kind, bit) in skip:
            continue
        rows += [wrdata_row(frequency[index], [sweep[index], gain_measure.SHIFT_KINDS.index(kind)], bit, shift) for index in range(frequency.size)]
    path.write_text("\n".join(rows + list(extra)) + "\n")
    return path


def shift_case(reference, moved=None):
    """Every unit moved by 5 mV, its sweep the reference plus `moved` A/V per volt of shift (1e-6 unless given)."""
    moved = moved or {}
    return {(kind, bit): (reference + moved.get((kind, bit), 1e-6) * 0.005, 0.005) for kind in gain_measure.SHIFT_KINDS for bit in range(BITS)}


def length_case(reference, moved=None):
    """Every unit lengthened by 2 nm, its sweep the reference plus `moved` A/V per metre times 5e-3 / 2e-9 (so 1e-6 A/V
    per 5 mV-equivalent unless given)."""
    moved = moved or {}
    return {(kind, bit): (reference + moved.get((kind, bit), 1e-6) * 0.005, 2e-9) for kind in gain_measure.SHIFT_KINDS for bit in range(BITS)}


def figure_files(tmp_path, moved_threshold, moved_length):
    supply = ripple_supply()
    reference = supply[1][(0, 63)][0]
    paths = ripple_files(tmp_path, supply=supply)
    shift = write_shift(tmp_path / "shift.txt", SWEEP, shift_case(reference, moved_threshold))
    length = write_shift(tmp_path / "length.txt", SWEEP, length_case(reference, moved_length))
    return paths, shift, length


def read_figure_table(paths, shift, length, root=None):
    signal_path, supply_path, units_path, gm_path, lines_path, gate_path = paths
    frequency, supply = gain_measure.read_supply(supply_path)
    return gain_measure.figure_table(gain_measure.read_signal(signal_path), frequency, supply, gain_measure.read_units(units_path, frequency),
                                     gain_measure.read_gm(gm_path), gain_measure.read_lines(lines_path, frequency), gain_measure.read_gate(gate_path),
                                     shift, NETWORK_POINT, mismatch.load(), PassiveTable(), length_path=length, root=root)


@pytest.mark.parametrize("larger", ["threshold", "length"])
def test_length_and_threshold_terms_add_in_quadrature(tmp_path, larger):
    print(f"the unit term of code +1 is the threshold term and the length term in quadrature, the {larger} term the larger:")
    print("each is sqrt(2) times its sigma times its sweep's change per unit of shift")
    big, small = 4e-6, 1e-6
    moved_threshold = {(kind, bit): big if larger == "threshold" else small for kind in "np" for bit in range(BITS)}
    moved_length = {(kind, bit): big if larger == "length" else small for kind in "np" for bit in range(BITS)}
    table, *_ = read_figure_table(*figure_files(tmp_path, moved_threshold, moved_length))
    thresholds = gain_measure.threshold_sigmas(gain_measure.unit_sizes(NETWORK_POINT), mismatch.load())
    sigma_length = mismatch.length_sigma("pmos")
    per_volt = moved_threshold[("p", 0)]
    per_metre = moved_length[("p", 0)] * 0.005 / 2e-9
    hand = 3 * math.sqrt(2) * math.hypot(thresholds["p"][0] * per_volt, sigma_length * per_metre)
    print(f"PMOS: threshold sigma {thresholds['p'][0] * 1e3:.3g} mV, length sigma {sigma_length * 1e9:.3g} nm; hand {hand:.6g} A/V, "
          f"post {table[(0, 1)]['term_p']:.6g} A/V")
    assert table[(0, 1)]["term_p"] == pytest.approx(hand, rel=1e-6)


def test_missing_length_file_fails(tmp_path):
    print("the figure from the bench's own sweeps fails without the length-shift file, or with one that is absent")
    paths, shift, length = figure_files(tmp_path, {}, {})
    with pytest.raises(MeasureError, match="needs the length-shift file"):
        read_figure_table(paths, shift, None)
    with pytest.raises(MeasureError, match="absent.txt: no such file"):
        read_figure_table(paths, shift, tmp_path / "absent.txt")


@pytest.mark.parametrize("fault, reason", [
    ("missing_unit", "no sweep of the lengthened PMOS unit of slice 4"),
    ("zero_shift", "the shift 0 m is not positive"),
])
def test_faulty_length_file_fails(tmp_path, fault, reason):
    print(f"a length-shift file with the fault {fault} fails with {reason!r}")
    reference = 1e-8 * shape("middle", SWEEP)
    shifts = length_case(reference)
    skip = (("p", 4),) if fault == "missing_unit" else ()
    if fault == "zero_shift":
        shifts[("n", 2)] = (shifts[("n", 2)][0], 0.0)
    path = write_shift(tmp_path / "length.txt", SWEEP, shifts, skip)
    with pytest.raises(MeasureError, match=reason):
        gain_measure.read_shift(path, SWEEP, what="lengthened", unit="m")


def test_ripple_bench_moves_each_unit_from_its_own_values():
    print("the threshold and length sweeps move each unit from the threshold shift and length that it already has and "
          "put those back, so a Monte Carlo sample keeps its own mismatch in the later sweeps")
    text = (ROOT / "benches" / "ripple.sp").read_text()
    alters = re.findall(r"(?m)^\s*alter @n\.xtap\.xmu\S+\[(delvto|l)\] = (\S+)$", text)
    print(f"alter lines: {alters}")
    assert sorted(alters) == [("delvto", "$moved"), ("delvto", "$own"), ("l", "$moved"), ("l", "$nominal")]
    for name, source in (("own", "threshold_own"), ("nominal", "length_nominal")):
        assert f'set {name} = "$&{source}"' in text, name


def fake_kit(tmp_path, text):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / mismatch.LENGTH_FILE).write_text(text)
    return tmp_path


@pytest.mark.parametrize("value, good", [("2e-9", True), ("0.99e-7", True), ("1.01e-7", False), ("0", False), ("-2e-9", False)])
def test_kit_length_sigma_limits(tmp_path, value, good):
    print(f"a kit length sigma of {value} m is {'read' if good else 'refused'}; the limit is 1e-7 m")
    root = fake_kit(tmp_path, f".param sg13g2_lv_nmos_dl_mm = 3e-9\n.param sg13g2_lv_pmos_dl_mm = {value}\n")
    assert mismatch.length_sigma("nmos", root) == 3e-9
    if good:
        assert mismatch.length_sigma("pmos", root) == float(value)
    else:
        with pytest.raises(mismatch.MismatchError, match="not a length sigma"):
            mismatch.length_sigma("pmos", root)


@pytest.mark.parametrize("text, reason", [
    (None, "is missing"),
    (".param sg13g2_lv_pmos_dl_mm = 2e-9\n", "gives sg13g2_lv_nmos_dl_mm 0 times"),
    (".param sg13g2_lv_nmos_dl_mm = 2e-9\n.param sg13g2_lv_nmos_dl_mm = 3e-9\n", "gives sg13g2_lv_nmos_dl_mm 2 times"),
    (".param sg13g2_lv_nmos_dl_mm = two\n", "is not a number"),
])
def test_missing_or_garbled_kit_length_sigma_fails(tmp_path, text, reason):
    print(f"the kit's length sigma fails with {reason!r}; a kit root named nokit holds no file")
    root = tmp_path / "nokit" if text is None else fake_kit(tmp_path, text)
    with pytest.raises(mismatch.MismatchError, match=reason):
        mismatch.length_sigma("nmos", root)


def test_figure_fails_on_a_kit_without_length_sigma(tmp_path):
    print("the figure from the bench's own sweeps fails when the kit gives no length sigma")
    paths, shift, length = figure_files(tmp_path, {}, {})
    with pytest.raises(MeasureError, match="unit length mismatch"):
        read_figure_table(paths, shift, length, root=tmp_path / "nokit")


@pytest.mark.parametrize("magnitude", [1, 6, 63])
def test_shift_terms_against_hand_calculation(tmp_path, magnitude):
    print(f"code +{magnitude}: each slice k's term is the unit's threshold sigma times its sweep's change per volt times sqrt(2^(k+1))")
    frequency = SWEEP
    reference = 1e-8 * shape("middle", frequency)
    moved = {("n", bit): (bit + 1) * 1e-6 for bit in range(BITS)}
    moved.update({("p", bit): (BITS - bit) * 2e-6 for bit in range(BITS)})
    shifts = gain_measure.read_shift(write_shift(tmp_path / "shift.txt", frequency, shift_case(reference, moved)), frequency)
    thresholds = {"n": np.linspace(1e-3, 6e-3, BITS), "p": np.linspace(2e-3, 4e-3, BITS)}
    terms = gain_measure.shift_terms(magnitude, shifts, reference, thresholds)
    for kind in ("n", "p"):
        hand = math.sqrt(sum(2 ** (bit + 1) * (thresholds[kind][bit] * moved[(kind, bit)]) ** 2 for bit in gain_measure.slices(magnitude)))
        print(f"{kind.upper()}MOS: hand {hand:.6g} A/V, post {terms[kind][0]:.6g} A/V")
        assert np.allclose(terms[kind], hand, rtol=1e-6)


@pytest.mark.parametrize("fault, reason", [
    ("missing_unit", "no sweep of the shifted PMOS unit of slice 4"),
    ("garbled", "not a row of numbers"),
    ("short_row", "expected 12 columns"),
    ("bad_type", "type 2 and slice 0 name no unit"),
    ("bad_slice", "type 0 and slice 6 name no unit"),
    ("zero_shift", "the shift 0 V is not positive"),
    ("other_sweep", "differs from the supply file's"),
    ("two_shifts", "has more than one shift"),
])
def test_faulty_shift_file_fails(tmp_path, fault, reason):
    print(f"a shift file with the fault {fault} fails with {reason!r}")
    frequency = SWEEP
    reference = 1e-8 * shape("middle", frequency)
    shifts = shift_case(reference)
    skip, extra = (), ()
    if fault == "missing_unit":
        skip = (("p", 4),)
    elif fault == "bad_type":
        extra = (wrdata_row(frequency[0], [1e-9, 2], 0, 0.005),)
    elif fault == "bad_slice":
        extra = (wrdata_row(frequency[0], [1e-9, 0], 6, 0.005),)
    elif fault == "zero_shift":
        shifts[("n", 1)] = (shifts[("n", 1)][0], 0.0)
    elif fault == "other_sweep":
        extra = (wrdata_row(frequency[3] * 1.01, [1e-9, 1], 2, 0.005),)
    elif fault == "two_shifts":
        extra = (wrdata_row(frequency[-1] * 10, [1e-9, 0], 3, 0.01),)
    path = write_shift(tmp_path / "shift.txt", frequency, shifts, skip, extra)
    edit_row(path, 7, {"garbled": (2, "1,0e-9"), "short_row": 9}.get(fault))
    with pytest.raises(MeasureError, match=reason):
        gain_measure.read_shift(path, frequency)


def test_missing_shift_file_fails(tmp_path):
    print("the ripple figure from the bench's own sweeps fails without the shift file")
    paths = list(ripple_files(tmp_path))
    with pytest.raises(MeasureError, match="absent.txt: no such file"):
        gain_measure.ripple(*paths, tmp_path / "absent.txt", NETWORK_POINT, mismatch.load(), PassiveTable())


@pytest.mark.parametrize("fault, reason", [
    ("garbled", "not a row of numbers"),
    ("short_row", "expected 13 columns"),
    ("zero_resistor", "r_p is 0, not positive"),
    ("negative_gds", "gds_tn is -1e-06, negative"),
    ("zero_drive", "the gate drive a_n is zero"),
    ("missing_code", "no row for code \\+8"),
    ("duplicate", "code \\+2 appears twice"),
    ("empty", "holds no rows"),
])
def test_faulty_gate_file_fails(tmp_path, fault, reason):
    print(f"a gate file with the fault {fault} fails with {reason!r}")
    rows = {code: gate_row(code) for code in gain_measure.RIPPLE_CODES}
    skip, extra = (), ()
    if fault == "zero_resistor":
        rows[(0, 4)] = gate_row((0, 4), resistance=(NETWORK_OHM, 0.0))
    elif fault == "negative_gds":
        words = rows[(0, 4)].split()
        words[9] = "-1e-06"
        rows[(0, 4)] = " ".join(words)
    elif fault == "zero_drive":
        rows[(0, 4)] = gate_row((0, 4), drives={"n": 0j, "p": drive("p")})
    elif fault == "missing_code":
        skip = ((0, 8),)
    elif fault == "duplicate":
        extra = (gate_row((0, 2)),)
    path = write_gate(tmp_path / "gate.txt", rows, skip, extra)
    edit_row(path, 2, {"garbled": (3, "0,5"), "short_row": 12}.get(fault))
    if fault == "empty":
        path.write_text("* no rows\n")
    with pytest.raises(MeasureError, match=reason):
        gain_measure.read_gate(path)


@pytest.mark.parametrize("fault, reason", [
    ("garbled", "not a row of numbers"),
    ("short_row", "expected 33 columns"),
    ("other_sweep", "differs from that of the supply file"),
    ("missing_code", "no row for code -63"),
])
def test_faulty_lines_file_fails(tmp_path, fault, reason):
    print(f"a lines file with the fault {fault} fails with {reason!r}")
    frequency = SWEEP
    lines = ripple_lines(frequency)
    skip, extra = (), ()
    if fault == "missing_code":
        skip = tuple(((1, 63), index) for index in range(frequency.size))
    path = write_lines(tmp_path / "lines.txt", frequency if fault != "other_sweep" else frequency * np.linspace(1, 1.01, frequency.size), lines, skip, extra)
    edit_row(path, 4, {"garbled": (5, "1e-3j"), "short_row": 30}.get(fault))
    with pytest.raises(MeasureError, match=reason):
        gain_measure.read_lines(path, frequency)


def test_network_and_dump_terms_against_hand_calculation():
    print("a PMOS line at 0.2 of vdd, its gate at 0.1, RD carrying 1 mV over 4 kohm: terms against the hand formulas at 1 MHz")
    frequency = np.array([1e6])
    flat = np.ones(1, complex)
    lines = {"line_n": 0 * flat, "line_p": 0.2 * flat, "gate_n": 0 * flat, "gate_p": 0.1 * flat, "follower": 0.01 * flat,
             "tail_n": 0 * flat, "tail_p": flat, "dump": 1e-3 * flat, "output": 0 * flat}
    gate = {"a": {kind: drive(kind) for kind in ("n", "p")}, "r": {"n": NETWORK_OHM, "p": NETWORK_OHM, "d": 4e3}}
    operating = {"n": (np.full(BITS, 40e-6),), "p": (np.full(BITS, 30e-6),)}
    deltas = {"n": (0.01, 0.001), "p": (0.01, 0.001)}
    terms = gain_measure.network_terms(3, lines, gate, operating, deltas, frequency)
    omega = 2 * math.pi * 1e6
    coupling, total = gain_measure.network_capacitance(drive("p"), NETWORK_OHM)
    assert coupling == pytest.approx(COUPLING_F["p"], rel=1e-9) and total == pytest.approx(NETWORK_F["p"], rel=1e-9)
    shift = math.hypot(0.01 * 0.1, 0.001 * omega * NETWORK_OHM * COUPLING_F["p"] * 0.09) / abs(1 + 1j * omega * NETWORK_OHM * NETWORK_F["p"])
    hand = shift * 3 * 30e-6
    print(f"PMOS gate network: hand {hand:.6g} A/V, post {terms['p'][0]:.6g} A/V; NMOS {terms['n'][0]:.3g} A/V")
    assert terms["p"][0] == pytest.approx(hand, rel=1e-9)
    dump = gain_measure.dump_term(lines, gate, 0.002)
    print(f"dump resistors: hand {0.002 * 1e-3 / 4e3:.6g} A/V, post {dump[0]:.6g} A/V")
    assert dump[0] == pytest.approx(0.002 * 1e-3 / 4e3, rel=1e-12)


def test_sampled_run_takes_its_own_figure(tmp_path):
    print("+1 at 50 dB nominal and 35 dB 3-sigma: a nominal run reads 35 dB, a Monte Carlo sample its own 50 dB")
    files = {"supply": ripple_supply(nominal={"+1": 50}), "units": ripple_units(sigma={"+1": 35})}
    (tmp_path / "nominal").mkdir()
    (tmp_path / "sample").mkdir()
    assert run_ripple(tmp_path / "nominal", **files)["psrr_min_db"] == pytest.approx(35, abs=1e-9)
    figures = gain_measure.ripple(*ripple_files(tmp_path / "sample", **files), None, NETWORK_POINT, None, PassiveTable(), sigmas=SIGMAS, sampled=True)
    assert figures["psrr_min_db"] == pytest.approx(50, abs=1e-9)
    assert figures["psrr_3sigma_db"] == pytest.approx(35, abs=1e-9)
    assert figures["worst_code"] == 1


def test_committed_gm_cases():
    print("tests/cases/gain_ripple_gm_tt.txt, from the ripple bench at tt, reads 10 codes; the garbled copy fails on its line 6")
    operating = gain_measure.read_gm(CASES / "gain_ripple_gm_tt.txt")
    gm, ids, gds, gmb = operating[(0, 1)]["n"]
    print(f"+1: b0 NMOS unit {gm[0] * 1e6:.2f} uS at {ids[0] * 1e6:.3f} uA, gm/ID {gm[0] / ids[0]:.2f}, gds {gds[0] * 1e9:.0f} nS, gmb {gmb[0] * 1e6:.2f} uS")
    assert len(operating) == 10
    assert 10 < gm[0] / ids[0] < 25
    with pytest.raises(MeasureError, match="gain_ripple_gm_garbled.txt:6: not a row of numbers"):
        gain_measure.read_gm(CASES / "gain_ripple_gm_garbled.txt")


def test_wider_sweep_is_judged_in_band_only(tmp_path):
    print("a sweep from 1 kHz to 1 GHz with a loud ripple outside 10 kHz to 100 MHz is judged in the band only")
    frequency = np.logspace(3, 9, 61)
    outside = (frequency < 5e3) | (frequency > 1.5e8)
    _, supply = ripple_supply(frequency=frequency)
    units = ripple_units(frequency=frequency)
    for code in gain_measure.RIPPLE_CODES:
        if code[1]:
            supply[code] = (np.where(outside, 1.0, code[1] * UNIT / 1e3) + 0j, *supply[code][1:])
            units[code] = tuple(np.where(outside, 1.0, np.abs(vector)) + 0j for vector in units[code])
    figures = run_ripple(tmp_path, supply=(frequency, supply), units=units)
    assert figures["psrr_nominal_db"] == pytest.approx(60, abs=1e-9)
    assert figures["psrr_3sigma_db"] < 61
    assert 1e4 <= figures["worst_freq_hz"] <= 1e8
    assert 1e4 <= figures["sigma_worst_freq_hz"] <= 1e8


@pytest.mark.parametrize("fault, reason", [
    ("zero_transconductance", "code \\+2: the in-band transconductance is zero"),
    ("zero_total", "code \\+16: the differential ripple is zero"),
    ("zero_units", "code -63: the units' ripple current is zero"),
])
def test_zero_levels_fail(tmp_path, fault, reason):
    print(f"{fault.replace('_', ' ')} leaves no level in dB and fails")
    signal = ripple_signal()
    frequency, supply = ripple_supply()
    units = ripple_units()
    if fault == "zero_transconductance":
        signal[(0, 2)] = signal[(0, 0)]
    elif fault == "zero_total":
        supply[(0, 16)] = (np.zeros(frequency.size, complex), *supply[(0, 16)][1:])
    else:
        units[(1, 63)] = tuple(np.zeros_like(vector) for vector in units[(1, 63)])
    with pytest.raises(MeasureError, match=reason):
        run_ripple(tmp_path, signal=signal, supply=(frequency, supply), units=units)


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("sigma", [0, 1, -0.1, 1.5, float("nan"), float("inf"), "abc"])
def test_sigma_out_of_range_fails(tmp_path, kind, sigma):
    print(f"sigma_{kind} of {sigma!r} is refused")
    with pytest.raises(MeasureError, match=f"sigma_{kind}"):
        run_ripple(tmp_path, sigmas=dict(SIGMAS, **{kind: sigma}))


def test_ripple_command_prints_figures_and_fails_on_a_missing_table(tmp_path, capsys):
    print("the ripple command takes each slice's mismatch from the project's table at the design point's unit sizes "
          "and prints a line per code and its figures; it exits 1 without the table")
    supply = ripple_supply(nominal={"-63": 33}, at="end")
    paths = [str(path) for path in ripple_files(tmp_path, supply=supply)]
    moved = {(kind, bit): 1e-13 for kind in "np" for bit in range(BITS)}
    paths.append(str(write_shift(tmp_path / "shift.txt", SWEEP, shift_case(supply[1][(0, 63)][0], moved))))
    paths.append(str(write_shift(tmp_path / "length.txt", SWEEP, length_case(supply[1][(0, 63)][0], moved))))
    try:
        table = mismatch.load()
    except mismatch.MismatchError as error:
        pytest.fail(f"{error}; build it with make tables")
    point = design.load()
    low = {kind: table.sigma(f"{kind}mos", float(design.unit_size(point["gain"], 0, kind)["l"]), float(design.unit_size(point["gain"], 0, kind)["w"]),
                             UNIT_GM[kind] / UNIT_IDS[kind], figure="gm") for kind in ("n", "p")}
    assert gain_measure.main(["ripple", *paths]) == 0
    out = capsys.readouterr().out
    line = next(text for text in out.splitlines() if text.startswith("* +1: "))
    print(line)
    assert f"unit gm sigma of slice 0 {low['n']:.3g} (NMOS) and {low['p']:.3g} (PMOS)" in line
    assert "psrr_min_db = 33\npsrr_nominal_db = 33\n" in out and "\nworst_code = -63\nworst_freq_hz = 1e+08\n" in out
    assert "\narray_ac_n_pct_v = " in out and "\nsigma_term_gate_p_a_v = " in out
    assert gain_measure.main(["ripple", *paths, "--mismatch", str(tmp_path / "absent.npz")]) == 1
    assert capsys.readouterr().err.startswith("gain_measure: ") 


# bias bench

SOURCES_N = [f"mtn{bit}" for bit in range(BITS)] + ["mgn3", "mgnc3", "mgn5", "mgnc5", "mgn4"]
SOURCES_P = [f"mtp{bit}" for bit in range(BITS)] + ["mgp3", "mgpc3", "mgp5", "mgpc5", "mgp4"]
PROBES = [design.slice_probe(bit, kind=kind).lower() for kind in "np" for bit in range(BITS)]
TOML = ROOT / "signoff" / "tap_whole.toml"


def bias_lines(margin=0.3, margin_at=("zero", "mgn3"), sensitivity=1.0, drop=0.02, closed="msc", vdd=1.2, step=0.01):
    """A bias file of the bench's layout: every current source 0.3 V from saturation but one, the PMOS tails moving
    `sensitivity` %/V and the NMOS tails half as much, one closed gate a slice and side with the largest drop on b5."""
    values = {}
    for case, level in (("full", vdd), ("zero", vdd), ("step", vdd + step)):
        values[(case, "supply", "vdd", "v")] = level
        for device in SOURCES_N + SOURCES_P:
            values[(case, "source", device, "vsat")] = margin if (case, device) == margin_at else 0.3
            if device[:2] == "mt":
                current = 4e-6 * 2 ** int(device[3:])
                moved = sensitivity if device[2] == "p" else sensitivity / 2
                values[(case, "source", device, "ids")] = current * (1 + moved / 100 * step if case == "step" else 1)
            else:
                values[(case, "source", device, "ids")] = 4.2e-6
        for index, unit in enumerate(PROBES):
            values[(case, "unit", unit, "vsat")] = 0.15 + 0.001 * index
    for gate in ("mss", "msc", "msd"):
        for bit in range(BITS):
            for side in "pn":
                for kind in "np":
                    device = f"{gate}{bit}{side}{kind}"
                    values[("full", "steer", device, "vgs")] = 0.6 if gate == closed else -0.6
                    values[("full", "steer", device, "vds")] = drop if (gate, bit) == (closed, 5) else 1e-4
    for quantity, value in (("cjd", 0.5e-15), ("cgdol", 0.75e-15), ("cgd", 0.05e-15)):
        values[("full", "tail", "mtp0", quantity)] = value
    return values


def write_bias(path, values, drop=(), extra=()):
    lines = ["* case role device quantity value"]
    lines += [f"{' '.join(key)} {value:.10g}" for key, value in values.items() if key not in drop]
    path.write_text("\n".join(lines + list(extra)) + "\n")
    return path


def goal(name):
    """The bound of a [[goal]] of signoff/tap_whole.toml, as (figure, min or None, max or None)."""
    config = tomllib.loads(TOML.read_text())
    row = next(spec for spec in config["spec"] if spec["name"] == name)
    bound = next(entry for entry in config["goal"] if entry["figure"] == f"spec.{name}")
    return row["figure"], bound.get("min"), bound.get("max")


def test_committed_bias_case_reads():
    print("tests/cases/gain_bias_tt.txt, from the bias bench at tt, reads its figures")
    figures = gain_measure.bias(CASES / "gain_bias_tt.txt")
    assert figures["margin_min_v"] == pytest.approx(0.0826662)
    assert figures["tail_margin_min_v"] == pytest.approx(0.10089)
    assert figures["steer_drop_mv"] == pytest.approx(0.0611727)
    assert figures["unit_margin_min_v"] == pytest.approx(0.17446)
    assert figures["array_ua"] == pytest.approx(256.103, abs=1e-3)
    assert figures["sensitivity_pct_v"] == pytest.approx(2.04878, abs=1e-4)
    assert figures["tail_c_ff"] == pytest.approx(3.47063, abs=1e-4)


def test_synthetic_bias_figures(tmp_path, capsys):
    print("a synthetic bias file reads its margin, drop, unit margin, current, sensitivity and tail capacitance")
    figures = gain_measure.bias(write_bias(tmp_path / "bias.txt", bias_lines(margin=0.25, sensitivity=2.0, drop=0.035)))
    out = capsys.readouterr().out
    assert "* least current source margin 0.25 V on MGN3 at code 0\n" in out
    assert "* 24 closed steering devices at +63, the largest drop 35 mV on MSC5NN\n" in out
    assert figures["margin_min_v"] == pytest.approx(0.25)
    assert figures["steer_drop_mv"] == pytest.approx(35)
    assert figures["unit_margin_min_v"] == pytest.approx(0.15)
    assert figures["array_ua"] == pytest.approx(4 * 63)
    assert figures["sensitivity_pct_v"] == pytest.approx(2.0, rel=1e-6)
    assert figures["sensitivity_n_pct_v"] == pytest.approx(1.0, rel=1e-6)
    assert figures["tail_c_ff"] == pytest.approx(1.3)


@pytest.mark.parametrize("margin, passes", [(0.099, False), (0.101, True)])
@pytest.mark.parametrize("where", [("full", "mtp0"), ("zero", "mgpc5"), ("full", "mgn4")])
def test_margin_just_past_its_goal(tmp_path, margin, passes, where):
    figure, least, _ = goal("current_source_margin")
    print(f"{where[1].upper()} at {margin} V in case {where[0]}: {figure} against its goal of {least} V {'holds' if passes else 'fails'}")
    assert figure == "bias.margin_min_v" and least == 0.1
    figures = gain_measure.bias(write_bias(tmp_path / "bias.txt", bias_lines(margin=margin, margin_at=where)))
    assert figures["margin_min_v"] == pytest.approx(margin)
    assert (figures["margin_min_v"] >= least) == passes


@pytest.mark.parametrize("margin, passes", [(0.099, False), (0.101, True)])
@pytest.mark.parametrize("where", [("full", "mtp0"), ("zero", "mtn5")])
def test_tail_margin_just_past_its_goal(tmp_path, margin, passes, where):
    figure, least, _ = goal("tail_margin")
    print(f"{where[1].upper()} at {margin} V in case {where[0]}: {figure} against its goal of {least} V {'holds' if passes else 'fails'}")
    assert figure == "bias.tail_margin_min_v" and least == 0.1
    figures = gain_measure.bias(write_bias(tmp_path / "bias.txt", bias_lines(margin=margin, margin_at=where)))
    assert figures["tail_margin_min_v"] == pytest.approx(margin)
    assert (figures["tail_margin_min_v"] >= least) == passes


@pytest.mark.parametrize("order", ["tail_first", "copy_first"])
def test_tail_margin_leaves_the_bias_copies_out(tmp_path, order):
    print(f"MGN4 at 0.05 V and MTP2 at 0.12 V ({order}): the tail figure reads 0.12 V and the whole figure 0.05 V")
    values = bias_lines()
    values[("full", "source", "mgn4", "vsat")] = 0.05
    values[("full", "source", "mtp2", "vsat")] = 0.12
    if order == "copy_first":
        values = dict(sorted(values.items(), key=lambda item: item[0][2] != "mgn4"))
    figures = gain_measure.bias(write_bias(tmp_path / "bias.txt", values))
    assert figures["tail_margin_min_v"] == pytest.approx(0.12)
    assert figures["margin_min_v"] == pytest.approx(0.05)


def test_step_case_margin_is_not_judged(tmp_path):
    print("a source near saturation only at vdd + 10 mV leaves margin_min_v at 0.3 V")
    figures = gain_measure.bias(write_bias(tmp_path / "bias.txt", bias_lines(margin=0.01, margin_at=("step", "mtn3"))))
    assert figures["margin_min_v"] == pytest.approx(0.3)


@pytest.mark.parametrize("sensitivity, passes", [(3.01, False), (2.99, True)])
def test_sensitivity_just_past_its_goal(tmp_path, sensitivity, passes):
    figure, _, most = goal("array_sensitivity")
    print(f"PMOS tails moving {sensitivity} %/V: {figure} against its goal of {most} %/V {'holds' if passes else 'fails'}")
    assert figure == "bias.sensitivity_pct_v" and most == 3
    figures = gain_measure.bias(write_bias(tmp_path / "bias.txt", bias_lines(sensitivity=sensitivity)))
    assert figures["sensitivity_pct_v"] == pytest.approx(sensitivity, rel=1e-6)
    assert (figures["sensitivity_pct_v"] <= most) == passes


def test_falling_tail_current_reads_positive(tmp_path):
    print("tails that fall by 3.01 %/V read 3.01 %/V, so a falling current cannot pass a max bound")
    figures = gain_measure.bias(write_bias(tmp_path / "bias.txt", bias_lines(sensitivity=-3.01)))
    assert figures["sensitivity_pct_v"] == pytest.approx(3.01, rel=1e-6)


def test_missing_and_garbled_bias_files_fail(tmp_path):
    print("a missing bias file and tests/cases/gain_bias_garbled.txt both fail")
    with pytest.raises(MeasureError, match="no such file"):
        gain_measure.bias(tmp_path / "absent.txt")
    with pytest.raises(MeasureError, match="gain_bias_garbled.txt:4: the value '4.00036E-O6' is not a number"):
        gain_measure.bias(CASES / "gain_bias_garbled.txt")


@pytest.mark.parametrize("fault, reason", [
    ("empty", "holds no rows"),
    ("four_words", "expected 5 words"),
    ("six_words", "expected 5 words"),
    ("other_case", "case 'half' is not one of"),
    ("other_role", "role 'mirror' is not one of"),
    ("not_finite", "not finite"),
    ("duplicate", "full source mtp2 vsat appears twice"),
    ("no_step_supply", "no supply level in case step"),
    ("step_below", "is not above"),
    ("no_step_ids", "no ids of source device mtp3 in case step"),
    ("source_missing_at_zero", "no vsat of source device mgp3 in case zero"),
    ("extra_source_at_step", "current sources of case step differ"),
    ("no_units", "no unit device in case full"),
    ("no_steering", "no steer device in case full"),
    ("no_closed_gate", "slice 0 side p does not have exactly one closed gate"),
    ("two_closed_gates", "slice 2 side n does not have exactly one closed gate"),
    ("half_closed_gate", "slice 4 side p does not have exactly one closed gate"),
    ("odd_steering_name", "is not named"),
    ("no_tail_cgdol", "needs cjd, cgdol, cgd of MTP0"),
    ("missing_tail", "5 MTN tails"),
    ("zero_tail_current", "MTP tails carry no current"),
])
def test_faulty_bias_file_fails(tmp_path, fault, reason):
    print(f"a bias file with the fault {fault} fails with {reason!r}")
    values = bias_lines()
    drop, extra = set(), []
    if fault == "four_words":
        extra = ["full source mtp0 0.3"]
    elif fault == "six_words":
        extra = ["full source mtp0 vsat 0.3 V"]
    elif fault == "other_case":
        extra = ["half source mtp0 vsat 0.3"]
    elif fault == "other_role":
        extra = ["full mirror mtp0 vsat 0.3"]
    elif fault == "not_finite":
        extra = ["full source mtp9 vsat nan"]
    elif fault == "duplicate":
        extra = ["full source mtp2 vsat 0.3"]
    elif fault == "no_step_supply":
        drop = {("step", "supply", "vdd", "v")}
    elif fault == "step_below":
        values[("step", "supply", "vdd", "v")] = 1.19
    elif fault == "no_step_ids":
        drop = {("step", "source", "mtp3", "ids")}
    elif fault == "source_missing_at_zero":
        drop = {("zero", "source", "mgp3", "vsat")}
    elif fault == "extra_source_at_step":
        extra = ["step source mgp9 vsat 0.3", "step source mgp9 ids 4e-6"]
    elif fault == "no_units":
        drop = {key for key in values if key[:2] == ("full", "unit")}
    elif fault == "no_steering":
        drop = {key for key in values if key[1] == "steer"}
    elif fault == "no_closed_gate":
        for kind in "np":
            values[("full", "steer", f"msc0p{kind}", "vgs")] = -0.6
    elif fault == "two_closed_gates":
        for kind in "np":
            values[("full", "steer", f"msd2n{kind}", "vgs")] = 0.6
    elif fault == "half_closed_gate":
        values[("full", "steer", "msc4pp", "vgs")] = -0.6
    elif fault == "odd_steering_name":
        extra = ["full steer msx0pn vds 1e-4", "full steer msx0pn vgs -0.6"]
    elif fault == "no_tail_cgdol":
        drop = {("full", "tail", "mtp0", "cgdol")}
    elif fault == "missing_tail":
        drop = {key for key in values if key[2] == "mtn5"}
    elif fault == "zero_tail_current":
        for bit in range(BITS):
            values[("full", "source", f"mtp{bit}", "ids")] = 0.0
    path = write_bias(tmp_path / "bias.txt", values, drop, extra)
    if fault == "empty":
        path.write_text("* case role device quantity value\n\n")
    with pytest.raises(MeasureError, match=reason):
        gain_measure.bias(path)


def test_bias_command_prints_figures_and_fails(tmp_path, capsys):
    print("the bias command prints progress lines and its figures, and exits 1 on the garbled case")
    assert gain_measure.main(["bias", str(CASES / "gain_bias_tt.txt")]) == 0
    out = capsys.readouterr().out
    assert "* least current source margin 0.08267 V on MGP3 at code +63\n" in out
    assert "\nmargin_min_v = 0.0826662\ntail_margin_min_v = 0.10089\nsteer_drop_mv = 0.0611727\n" in out
    assert gain_measure.main(["bias", str(CASES / "gain_bias_garbled.txt")]) == 1
    assert capsys.readouterr().err.startswith("gain_measure: ")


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


# benches against the design

def bench_list(text, name):
    match = re.search(rf"(?m)^set {name} = \( ([a-z0-9 ]+) \)$", text)
    assert match, f"benches/bias.sp holds no list {name}"
    return match[1].split()


def test_bench_probes_are_the_slices_first_units():
    ripple_text = (ROOT / "benches" / "ripple.sp").read_text()
    positions = re.search(r"(?m)^\s*foreach position ([0-9 ]+)$", ripple_text)[1].split()
    print(f"ripple bench positions {positions}")
    for kind, unit in (("n", "xmunp{$position}.nsg13_lv_nmos"), ("p", "xmupp{$position}.nsg13_lv_pmos")):
        assert unit in ripple_text
        assert [f"MU{kind.upper()}P{position}" for position in positions] == [design.slice_probe(bit, "p", kind) for bit in range(BITS)]

    bias_text = (ROOT / "benches" / "bias.sp").read_text()
    for kind in "np":
        units = bench_list(bias_text, f"units_{kind}")
        print(f"bias bench units_{kind}: {units}")
        assert units == [design.slice_probe(bit, "p", kind).lower() for bit in range(BITS)]


def test_bias_bench_devices_exist_with_their_type():
    models = {device.name.lower(): device.model for device in design.whole_devices(design.load())}
    text = (ROOT / "benches" / "bias.sp").read_text()
    for kind in "np":
        sources = bench_list(text, f"sources_{kind}")
        print(f"sources_{kind}: {' '.join(sources)}")
        assert {f"mt{kind}{bit}" for bit in range(BITS)} <= set(sources)
        for name in sources + bench_list(text, f"units_{kind}"):
            assert models.get(name) == f"sg13_lv_{kind}mos", f"{name} is not an sg13_lv_{kind}mos of the whole tap"
    for gate in ("mss", "msc", "msd"):
        for bit in range(BITS):
            for side in "pn":
                for kind in "np":
                    assert models.get(f"{gate}{bit}{side}{kind}") == f"sg13_lv_{kind}mos"
    assert models.get("mtp0") == "sg13_lv_pmos"


def whole_deck(bench, wells, nodeset, cut=()):
    body = (ROOT / "benches" / f"{bench}.sp").read_text().replace(WELLS, str(wells)).replace(NODESET, str(nodeset))
    for old, new in cut:
        assert old in body, f"{bench}.sp holds no line {old!r}"
        body = body.replace(old, new)
    lines = body.splitlines()
    return [lines[0], *header(TT), design.spice(design.load(), whole=True).strip(), *lines[1:]]


def fixed_circuit(point, supply=1.2):
    """The whole tap at code +63 with the receiver loads, for decks of the tests' own."""
    return [design.spice(point, whole=True).strip(), f"Vdd vdd 0 {supply}", "Vin_p in_p 0 0", "Vin_n in_n 0 0",
            "Xtap in_p in_n nx_p nx_n out_p out_n sign b5 b4 b3 b2 b1 b0 vdd 0 tap",
            "Vreceiver receiver 0 0.6", "Rload_p out_p receiver 25", "Rload_n out_n receiver 25", "Vsign sign 0 0",
            *(f"Vb{bit} b{bit} 0 {supply}" for bit in range(BITS))]


def test_slice_sigmas_follow_the_table_at_each_slice(tmp_path):
    print("each slice's mismatch is the table's at its own unit size and gm/ID in the run, for the b0 unit's op at tt")
    point = design.load()
    probes = {kind: design.slice_probe(0, "p", kind).lower() for kind in "np"}
    lines = ["* b0 units at tt", *header(TT), *fixed_circuit(point), ".control", "op"]
    for kind, name in probes.items():
        for quantity in ("gm", "ids"):
            lines += [f"let {quantity}_{kind} = @n.xtap.x{name}.nsg13_lv_{kind}mos[{quantity}]", f'echo "{quantity}_{kind} = $&{quantity}_{kind}"']
    lines += [".endc", ".end"]
    text = simulate(tmp_path, "units", lines)

    try:
        table = mismatch.load()
    except mismatch.MismatchError as error:
        pytest.fail(f"{error}; build it with make tables")
    gm = {kind: printed(text, f"gm_{kind}") for kind in "np"}
    ids = {kind: abs(printed(text, f"ids_{kind}")) for kind in "np"}
    operating = {"n": (np.full(BITS, gm["n"]), np.full(BITS, ids["n"]), np.zeros(BITS), np.zeros(BITS)),
                 "p": (np.full(BITS, gm["p"]), np.full(BITS, ids["p"]), np.zeros(BITS))}
    sigmas = gain_measure.slice_sigmas(operating, gain_measure.unit_sizes(point), table)
    for kind in "np":
        for bit in (0, 3):
            unit = design.unit_size(point["gain"], bit, kind)
            gm_id = gm[kind] / ids[kind]
            if gm_id > table.gm_id[-1]:
                top = table.sigma(f"{kind}mos", float(unit["l"]), float(unit["w"]), table.gm_id[-1], figure="gm")
                print(f"{kind.upper()}MOS slice {bit} at gm/ID {gm_id:.2f}, past the table's top: post {sigmas[kind][bit]:.4f} against the top's {top:.4f}")
                assert sigmas[kind][bit] >= top * gm_id / table.gm_id[-1] * (1 - 1e-9)
                continue
            expected = table.sigma(f"{kind}mos", float(unit["l"]), float(unit["w"]), gm_id, figure="gm")
            print(f"{kind.upper()}MOS slice {bit} unit {unit['w']}/{unit['l']} um at gm/ID {gm[kind] / ids[kind]:.2f}: table {expected:.4f}, "
                  f"post {sigmas[kind][bit]:.4f}")
            assert sigmas[kind][bit] == pytest.approx(expected, rel=1e-9)
    small, unit = (design.unit_size(point["gain"], bit, "p") for bit in (0, 3))
    area = float(small["w"]) * float(small["l"]) / (float(unit["w"]) * float(unit["l"]))
    print(f"the small PMOS slices' units of {area:.2f} times the area lower the mismatch: {sigmas['p'][0]:.4f} against "
          f"{sigmas['p'][3]:.4f}, by hand {sigmas['p'][3] / math.sqrt(area):.4f}")
    assert sigmas["p"][0] == pytest.approx(sigmas["p"][3] / math.sqrt(area), rel=0.1)


@pytest.mark.parametrize("gm_id", [21.9, 22.1, 25.0])
def test_slice_sigmas_beyond_the_table_grow_at_least_with_gm_id(gm_id):
    print(f"a unit at gm/ID {gm_id}, near or past the table's top of 22, takes at least the top's mismatch times gm/ID / 22")
    try:
        table = mismatch.load()
    except mismatch.MismatchError as error:
        pytest.fail(f"{error}; build it with make tables")
    sizes = {kind: [{"w": 0.6, "l": 0.13}] * BITS for kind in "np"}
    operating = {"n": (np.full(BITS, gm_id * 1e-6), np.full(BITS, 1e-6), np.zeros(BITS), np.zeros(BITS)),
                 "p": (np.full(BITS, gm_id * 1e-6), np.full(BITS, 1e-6), np.zeros(BITS))}
    sigmas = gain_measure.slice_sigmas(operating, sizes, table)
    top = table.sigma("nmos", 0.13, 0.6, 22, figure="gm")
    print(f"NMOS 0.6/0.13: top {top:.4f}, at {gm_id} {sigmas['n'][0]:.4f}")
    if gm_id <= 22:
        assert sigmas["n"][0] == pytest.approx(table.sigma("nmos", 0.13, 0.6, gm_id, figure="gm"), rel=1e-9)
    else:
        assert sigmas["n"][0] >= top * gm_id / 22 * (1 - 1e-9)
        assert sigmas["n"][0] < top * (gm_id / 22) ** 3


def test_slice_sigmas_fail_outside_the_table():
    print("a unit narrower than the table's narrowest and a garbled size fail with a message")
    table = mismatch.load()
    operating = {"n": (np.full(BITS, 16e-6), np.full(BITS, 1e-6), np.zeros(BITS), np.zeros(BITS)),
                 "p": (np.full(BITS, 16e-6), np.full(BITS, 1e-6), np.zeros(BITS))}
    narrow = {"n": [{"w": 0.6, "l": 0.13}] * BITS, "p": [{"w": 0.6, "l": 0.13}] * (BITS - 1) + [{"w": 0.2, "l": 0.13}]}
    with pytest.raises(MeasureError, match="slice 5 PMOS unit 0.2/0.13 um"):
        gain_measure.slice_sigmas(operating, narrow, table)


def test_sensitivity_against_a_dc_sweep(wells, nodeset, tmp_path):
    print("bias bench at tt, then a DC sweep of vdd from 1.15 to 1.25 V at code +63")
    simulate(tmp_path / "bias", "bias", whole_deck("bias", wells, nodeset))
    figures = gain_measure.bias(tmp_path / "bias" / "bias.txt")

    # sweep vdd at code +63
    point = design.load()
    tails = {kind: [f"@n.xtap.xmt{kind}{bit}.nsg13_lv_{kind}mos[ids]" for bit in range(BITS)] for kind in "np"}
    lines = ["* tail currents against vdd", *header(TT), *fixed_circuit(point), ".control",
             "save " + " ".join(tails["n"] + tails["p"]), "dc vdd 1.15 1.25 0.01"]
    lines += [f"let tail_{kind} = abs(" + " + ".join(tails[kind]) + ")" for kind in "np"]
    lines += ["wrdata tails.txt tail_n tail_p", ".endc", ".end"]
    simulate(tmp_path / "sweep", "sweep", lines)
    rows = np.array([[float(word) for word in line.split()] for line in (tmp_path / "sweep" / "tails.txt").read_text().splitlines() if line.strip()])
    assert rows.shape == (11, 4)
    supply = rows[:, 0]
    swept = {}
    for kind, column in (("n", 1), ("p", 3)):
        slope = np.polyfit(supply, rows[:, column], 1)[0]
        swept[kind] = abs(slope / np.interp(1.2, supply, rows[:, column])) * 100
        print(f"{kind.upper()}MOS tails: bench {figures[f'sensitivity_{kind}_pct_v']:.3f} %/V, sweep {swept[kind]:.3f} %/V")
    ratio = figures["sensitivity_pct_v"] / max(swept.values())
    print(f"sensitivity_pct_v {figures['sensitivity_pct_v']:.3f} %/V against the sweep's {max(swept.values()):.3f} %/V, ratio {ratio:.3f}")
    assert 0.8 < ratio < 1.2


if __name__ == "__main__":
    for name, text in case_files().items():
        (CASES / name).write_text(text)
        print(f"wrote {CASES / name}")
