"""Gain-stage bench post-processing"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from .measure import SUPPLY_BAND_HZ, MeasureError, in_band, read_rows, report

LOAD_OHM = 25
SIGN_HZ = 1e8
CARRIER_HZ = 1.95e9
FREQUENCY_RTOL = 1e-6
SIGN_WINDOW_DEG = 20
FULL_SCALE = 63

# signed codes from -63 to -0, then +0 to +63, as (sign bit, magnitude)
CODE_ORDER = [(1, magnitude) for magnitude in range(FULL_SCALE, -1, -1)] + [(0, magnitude) for magnitude in range(FULL_SCALE + 1)]
RIPPLE_CODES = [(0, 0), (0, 1), (0, 2), (0, 4), (0, 8), (0, 16), (0, 32), (0, 63), (1, 0), (1, 63)]
POWER_CODES = [(0, 0), (0, 63), (1, 63)]


def label(code):
    sign, magnitude = code
    return f"{'-' if sign else '+'}{magnitude}"


def signed(code):
    sign, magnitude = code
    return -magnitude if sign else magnitude


def labels(codes, limit=8):
    names = [label(code) for code in codes]
    if len(names) > limit:
        return ", ".join(names[:limit]) + f" and {len(names) - limit} more"
    return ", ".join(names)


def whole(value, where, what):
    if abs(value - round(value)) > 1e-9:
        raise MeasureError(f"{where}: the {what} {value!r} is not a whole number")
    return int(round(value))


def parse_code(sign, magnitude, where):
    """Code as (sign bit, magnitude), refusing any sign but 0 or 1 and any magnitude outside 0 to 63."""
    sign = whole(sign, where, "sign bit")
    magnitude = whole(magnitude, where, "magnitude")
    if sign not in (0, 1):
        raise MeasureError(f"{where}: the sign bit is {sign}, not 0 or 1")
    if not 0 <= magnitude <= FULL_SCALE:
        raise MeasureError(f"{where}: the magnitude is {magnitude}, outside 0 to {FULL_SCALE}")
    return sign, magnitude


def near(frequency, target):
    return abs(frequency - target) <= FREQUENCY_RTOL * target


def row_code(path, number, sign, magnitude):
    # The sign and magnitude are real vectors, so ngspice writes a zero imaginary part for them.
    where = f"{path}:{number}"
    if sign.imag != 0 or magnitude.imag != 0:
        raise MeasureError(f"{where}: the sign and magnitude columns must be real")
    return parse_code(sign.real, magnitude.real, where)


def require_codes(path, found, wanted, where=""):
    missing = [code for code in wanted if code not in found]
    extra = sorted(set(found) - set(wanted))
    if missing:
        raise MeasureError(f"{path}: no row{where} for code {labels(missing)}")
    if extra:
        raise MeasureError(f"{path}: code {labels(extra)} is not expected")


def read_codes(path):
    """Y of every code at 100 MHz and at 1.95 GHz from the codes bench, each as a dict by code."""
    at_sign, at_carrier = {}, {}
    for number, frequency, (transfer, sign, magnitude) in read_rows(path, 3):
        code = row_code(path, number, sign, magnitude)
        if near(frequency, SIGN_HZ):
            table = at_sign
        elif near(frequency, CARRIER_HZ):
            table = at_carrier
        else:
            raise MeasureError(f"{path}:{number}: frequency {frequency:.6g} Hz is neither {SIGN_HZ:.6g} nor {CARRIER_HZ:.6g} Hz")
        if code in table:
            raise MeasureError(f"{path}:{number}: code {label(code)} appears twice at {frequency:.6g} Hz")
        table[code] = transfer

    require_codes(path, at_sign, CODE_ORDER, f" at {SIGN_HZ:.6g} Hz")
    require_codes(path, at_carrier, CODE_ORDER, f" at {CARRIER_HZ:.6g} Hz")
    return at_sign, at_carrier


def absolute_sign(transfer):
    """+1 or -1 when the phase lies within 20 degrees of 0 or 180 degrees, else 0 for undecided."""
    # Leave a zero transfer undecided, because atan2 gives it a phase of 0, which would read positive.
    if transfer == 0:
        return 0
    phase = abs(math.degrees(math.atan2(transfer.imag, transfer.real)))
    if phase <= SIGN_WINDOW_DEG:
        return 1
    if phase >= 180 - SIGN_WINDOW_DEG:
        return -1
    return 0


def sign_check(at_sign):
    """Nonzero codes whose sign is undecided and those whose sign differs from the sign bit, undecided ones included."""
    undecided, wrong = [], []
    for code in CODE_ORDER:
        sign, magnitude = code
        if magnitude == 0:
            continue
        reading = absolute_sign(at_sign[code])
        if reading == 0:
            undecided.append(code)
        if reading != (-1 if sign else 1):
            wrong.append(code)
    return undecided, wrong


def signed_gain(at_carrier, orientation):
    """Gain of every code projected on Y(+63) and signed by the absolute sign of +63."""
    full = at_carrier[(0, FULL_SCALE)]
    if full == 0:
        raise MeasureError("Y(+63) is zero at 1.95 GHz, so no gain can be projected")
    return {code: orientation * (at_carrier[code] * full.conjugate()).real / abs(full) for code in CODE_ORDER}


def failing_steps(gain):
    """Steps of CODE_ORDER whose gain does not rise, as (code, fall); the step from -0 to +0 is not judged."""
    steps = []
    for previous, following in zip(CODE_ORDER, CODE_ORDER[1:]):
        if previous == (1, 0) and following == (0, 0):
            continue
        fall = gain[previous] - gain[following]
        if fall >= 0:
            steps.append((following, fall))
    return steps


def codes(path):
    at_sign, at_carrier = read_codes(path)
    print(f"* {path}: 128 codes at {SIGN_HZ:.6g} and {CARRIER_HZ:.6g} Hz", flush=True)

    # judge the signs at 100 MHz
    undecided, wrong = sign_check(at_sign)
    if undecided:
        print(f"* undecided sign at {SIGN_HZ:.6g} Hz, counted wrong: {labels(undecided, 16)}", flush=True)
    if wrong:
        print(f"* wrong sign: {labels(wrong, 16)}", flush=True)
    orientation = absolute_sign(at_sign[(0, FULL_SCALE)])
    if orientation == 0:
        raise MeasureError(f"the sign of +63 is undecided at {SIGN_HZ:.6g} Hz, so no gain can be projected")

    # project the gain at 1.95 GHz
    gain = signed_gain(at_carrier, orientation)
    lsb = abs(at_carrier[(0, FULL_SCALE)]) / FULL_SCALE
    print(f"* +63 reads {'positive' if orientation > 0 else 'negative'}, one LSB is {lsb * 1e6:.4g} uA/V at {CARRIER_HZ:.6g} Hz", flush=True)

    # find the steps that do not rise
    steps = failing_steps(gain)
    if steps:
        code, fall = max(steps, key=lambda step: step[1])
        worst_step = signed(code)
        print(f"* {len(steps)} of 126 steps do not rise, the largest fall is {fall / lsb:.4g} LSB into code {label(code)}", flush=True)
    else:
        worst_step = 0
        print("* every step rises, so worst_step_code reads 0", flush=True)

    leak = max(abs(at_carrier[(0, 0)]), abs(at_carrier[(1, 0)]))
    return {
        "wrong_sign_codes": len(wrong),
        "nonmonotonic_steps": len(steps),
        "worst_step_code": worst_step,
        "zero_leak_lsb": leak / lsb,
        "gain_fs_db": 20 * math.log10(LOAD_OHM * abs(at_carrier[(0, FULL_SCALE)])),
    }


def read_signal(path):
    """Y of each ripple-bench code at 1.95 GHz, as a dict by code."""
    signal = {}
    for number, frequency, (transfer, sign, magnitude) in read_rows(path, 3):
        code = row_code(path, number, sign, magnitude)
        if not near(frequency, CARRIER_HZ):
            raise MeasureError(f"{path}:{number}: frequency {frequency:.6g} Hz is not {CARRIER_HZ:.6g} Hz")
        if code in signal:
            raise MeasureError(f"{path}:{number}: code {label(code)} appears twice")
        signal[code] = transfer
    require_codes(path, signal, RIPPLE_CODES)
    return signal


def read_supply(path):
    """Common frequency and, by code, the sweeps of yd, yp and yn from the ripple bench."""
    sweeps = {}
    for number, frequency, (total, side_p, side_n, sign, magnitude) in read_rows(path, 5):
        code = row_code(path, number, sign, magnitude)
        sweeps.setdefault(code, []).append((frequency, total, side_p, side_n))
    require_codes(path, sweeps, RIPPLE_CODES)

    # check each sweep against the band and against +0
    supply = {}
    reference = None
    for code in RIPPLE_CODES:
        frequency = np.array([row[0] for row in sweeps[code]])
        if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
            raise MeasureError(f"{path}: the frequencies of code {label(code)} do not rise")
        try:
            in_band(frequency, SUPPLY_BAND_HZ)
        except MeasureError as error:
            raise MeasureError(f"{path}: code {label(code)}: {error}") from None
        if reference is None:
            reference = frequency
        elif frequency.size != reference.size or not np.allclose(frequency, reference, rtol=FREQUENCY_RTOL, atol=0):
            raise MeasureError(f"{path}: the sweep of code {label(code)} differs from that of +0")
        supply[code] = tuple(np.array([row[index] for row in sweeps[code]]) for index in (1, 2, 3))
    return reference, supply


def parse_mismatch(value):
    try:
        mismatch = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"the mismatch {value!r} is not a number") from None
    if not 0 < mismatch < 1:
        raise MeasureError(f"the mismatch {value!r} must lie between 0 and 1")
    return mismatch


def code_rejection(transconductance, frequency, ripple, zero_ripple, mismatch, units):
    """Nominal and 3-sigma ripple rejection of one code in dB, where each peaks, and the one that decides."""
    if transconductance == 0:
        raise MeasureError("the in-band transconductance is zero, so the rejection has no level in dB")
    inside = in_band(frequency, SUPPLY_BAND_HZ)
    band = frequency[inside]
    total, side_p, side_n = (vector[inside] for vector in ripple)
    _, zero_p, zero_n = (vector[inside] for vector in zero_ripple)

    # nominal, from the differential ripple
    level = np.abs(total)
    nominal_index = int(np.argmax(level))
    if level[nominal_index] == 0:
        raise MeasureError("the differential ripple is zero over the band, so the rejection has no level in dB")
    nominal_db = 20 * math.log10(transconductance / level[nominal_index])

    # 3-sigma, from the code-dependent ripple of the worse side
    sides = {"p": np.abs(side_p - zero_p), "n": np.abs(side_n - zero_n)}
    side = max(sides, key=lambda name: np.max(sides[name]))
    sigma_index = int(np.argmax(sides[side]))
    denominator = mismatch / math.sqrt(units) * sides[side][sigma_index]
    if denominator == 0:
        raise MeasureError("the code-dependent ripple is zero over the band, so the rejection has no level in dB")
    sigma_db = 20 * math.log10(transconductance / denominator)

    nominal_decides = nominal_db <= sigma_db
    return {
        "nominal_db": nominal_db,
        "nominal_hz": float(band[nominal_index]),
        "sigma_db": sigma_db,
        "sigma_hz": float(band[sigma_index]),
        "side": side,
        "rejection_db": min(nominal_db, sigma_db),
        "decided_by": "nominal" if nominal_decides else "3-sigma",
        "worst_hz": float(band[nominal_index] if nominal_decides else band[sigma_index]),
    }


def ripple_table(signal, frequency, supply, mismatch):
    """Rejection of every nonzero ripple-bench code, as a dict by code in bench order."""
    mismatch = parse_mismatch(mismatch)
    table = {}
    for code in RIPPLE_CODES:
        sign, magnitude = code
        if magnitude == 0:
            continue
        zero = (sign, 0)
        try:
            table[code] = code_rejection(abs(signal[code] - signal[zero]), frequency, supply[code], supply[zero], mismatch, magnitude)
        except MeasureError as error:
            raise MeasureError(f"code {label(code)}: {error}") from None
    return table


def ripple_figures(table):
    worst = min(table, key=lambda code: table[code]["rejection_db"])
    return {
        "psrr_min_db": table[worst]["rejection_db"],
        "psrr_nominal_db": min(row["nominal_db"] for row in table.values()),
        "psrr_3sigma_db": min(row["sigma_db"] for row in table.values()),
        "worst_code": signed(worst),
        "worst_freq_hz": table[worst]["worst_hz"],
    }


def ripple(signal_path, supply_path, mismatch):
    mismatch = parse_mismatch(mismatch)
    signal = read_signal(signal_path)
    frequency, supply = read_supply(supply_path)
    print(f"* {signal_path}, {supply_path}: {len(RIPPLE_CODES)} codes, {frequency.size} points from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, 3-sigma unit mismatch {mismatch:.4g}", flush=True)

    table = ripple_table(signal, frequency, supply, mismatch)
    for code, row in table.items():
        print(f"* {label(code)}: nominal {row['nominal_db']:.2f} dB at {row['nominal_hz']:.4g} Hz, "
              f"3-sigma {row['sigma_db']:.2f} dB at {row['sigma_hz']:.4g} Hz on side {row['side']}, {row['decided_by']} decides", flush=True)
    return ripple_figures(table)


def read_power(path):
    """Supply current and vdd of each power-bench code, as a dict by code."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    table = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        where = f"{path}:{number}"
        try:
            values = [float(word) for word in text.split()]
        except ValueError:
            raise MeasureError(f"{where}: not a row of numbers: {text!r}") from None
        if len(values) != 4:
            raise MeasureError(f"{where}: expected 4 columns, sign, magnitude, supply current and vdd, found {len(values)}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{where}: a value is not finite")

        code = parse_code(values[0], values[1], where)
        current, vdd = values[2], values[3]
        if current <= 0:
            raise MeasureError(f"{where}: code {label(code)} draws {current:.6g} A from vdd, not a positive current")
        if vdd <= 0:
            raise MeasureError(f"{where}: vdd is {vdd:.6g} V, not a positive supply")
        if code in table:
            raise MeasureError(f"{where}: code {label(code)} appears twice")
        table[code] = (current, vdd)
    require_codes(path, table, POWER_CODES)
    return table


def power(path):
    table = read_power(path)
    milliwatts = {code: current * vdd * 1e3 for code, (current, vdd) in table.items()}
    for code, (current, vdd) in table.items():
        print(f"* {label(code)}: {current * 1e3:.4g} mA at {vdd:.4g} V, {milliwatts[code]:.4g} mW", flush=True)
    worst = max(milliwatts, key=milliwatts.get)
    return {"power_mw": milliwatts[worst], "power_code": signed(worst)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m densetap.gain_measure")
    commands = parser.add_subparsers(dest="command", required=True)
    codes_parser = commands.add_parser("codes", help="sign, monotonicity, zero leak and full-scale gain from the wrdata file of the codes bench")
    codes_parser.add_argument("file")
    ripple_parser = commands.add_parser("ripple", help="ripple rejection from the wrdata files of the ripple bench (signal at 1.95 GHz, supply sweep)")
    ripple_parser.add_argument("signal_file")
    ripple_parser.add_argument("supply_file")
    ripple_parser.add_argument("--mismatch", required=True, help="3-sigma relative gm difference of one unit between the sides")
    power_parser = commands.add_parser("power", help="largest power over the codes from the power bench")
    power_parser.add_argument("file")
    args = parser.parse_args(argv)
    commands = {
        "codes": lambda: codes(args.file),
        "ripple": lambda: ripple(args.signal_file, args.supply_file, args.mismatch),
        "power": lambda: power(args.file),
    }
    return report("gain_measure", commands[args.command])


if __name__ == "__main__":
    sys.exit(main())
