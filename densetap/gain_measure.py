"""Gain-stage bench post-processing"""

import argparse
import cmath
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import design, mismatch, passive
from .measure import SUPPLY_BAND_HZ, MeasureError, in_band, read_rows, report

LOAD_OHM = 25
LOW_HZ = 1e8
CARRIER_HZ = 1.95e9
FREQUENCY_RTOL = 1e-6
# Y / H lags 23 degrees (ff_hot) to 63 degrees (ss_cold) on the schematic at 1.95 GHz, because each closed
# transmission gate feeds its slice output's capacitance. The window keeps 12 degrees over that and 15 below quadrature.
SIGN_WINDOW_DEG = 75
CELL_SPREAD_DEG = 10
BITS = 6
FULL_SCALE = 2 ** BITS - 1
FULL_CODE = (0, FULL_SCALE)
ARRAY_HZ = 1e8

# signed codes from -63 to -0, then +0 to +63, as (sign bit, magnitude)
CODE_ORDER = [(1, magnitude) for magnitude in range(FULL_SCALE, -1, -1)] + [(0, magnitude) for magnitude in range(FULL_SCALE + 1)]
RIPPLE_CODES = [(0, 0), (0, 1), (0, 2), (0, 4), (0, 8), (0, 16), (0, 32), (0, 63), (1, 0), (1, 63)]
POWER_CODES = [(0, 0), (0, 63), (1, 63)]
BIAS_CASES = ("full", "zero", "step")
BIAS_ROLES = ("supply", "source", "unit", "steer", "tail")
TAIL_CAPACITANCES = ("cjd", "cgdol", "cgd")
LINE_NAMES = ("line_n", "line_p", "gate_n", "gate_p", "follower", "tail_n", "tail_p", "dump", "output")
GATE_COLUMNS = ("a_n_re", "a_n_im", "a_p_re", "a_p_im", "r_n", "r_p", "gm_tn", "gds_tn", "gm_tp", "gds_tp", "r_d")
TERM_NAMES = {"n": "NMOS units", "p": "PMOS units", "gate_n": "NMOS gate network", "gate_p": "PMOS gate network", "dump": "dump resistors"}
SHIFT_KINDS = ("n", "p")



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


def commented_rows(path, count):
    """Rows of a wrdata-style file of `count` vectors, as (where, frequency, vectors), with blank lines and
    comment lines that begin with '*' left out."""
    rows = []
    for where, text in data_lines(path):
        try:
            values = [float(word) for word in text.split()]
        except ValueError:
            raise MeasureError(f"{where}: not a row of numbers: {text!r}") from None
        if len(values) != 3 * count:
            raise MeasureError(f"{where}: expected {3 * count} columns, frequency, real and imaginary part of each of "
                               f"{count} vectors, found {len(values)}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{where}: a value is not finite")
        frequency = values[0]
        for index in range(1, count):
            if not math.isclose(values[3 * index], frequency, rel_tol=1e-9, abs_tol=0):
                raise MeasureError(f"{where}: the frequency column of vector {index + 1} disagrees with the first")
        rows.append((where, frequency, [complex(values[3 * index + 1], values[3 * index + 2]) for index in range(count)]))
    if not rows:
        raise MeasureError(f"{path}: the file holds no rows")
    return rows


def read_codes(path, codes=CODE_ORDER):
    """Y and the delay cell's H of every code from the codes bench, as y[frequency][code] and h[frequency][code]
    for the frequencies LOW_HZ and CARRIER_HZ."""
    y = {LOW_HZ: {}, CARRIER_HZ: {}}
    h = {LOW_HZ: {}, CARRIER_HZ: {}}
    for where, frequency, (transfer, cell, sign, magnitude) in commented_rows(path, 4):
        if sign.imag != 0 or magnitude.imag != 0:
            raise MeasureError(f"{where}: the sign and magnitude columns must be real")
        code = parse_code(sign.real, magnitude.real, where)
        found = [target for target in y if near(frequency, target)]
        if not found:
            raise MeasureError(f"{where}: frequency {frequency:.6g} Hz is neither {LOW_HZ:.6g} nor {CARRIER_HZ:.6g} Hz")
        target = found[0]
        if code in y[target]:
            raise MeasureError(f"{where}: code {label(code)} appears twice at {target:.6g} Hz")
        if cell == 0:
            raise MeasureError(f"{where}: H of code {label(code)} is zero, so its sign has no reference")
        y[target][code] = transfer
        h[target][code] = cell

    for target in y:
        require_codes(path, y[target], codes, f" at {target:.6g} Hz")
        check_cell(path, h[target], target)
    return y, h


def check_cell(path, cell, frequency):
    """Refuse an H whose phase lies more than CELL_SPREAD_DEG from the mean phase of every code's H."""
    # The code moves the cell's delay by well under 1 ps, so a wider spread means the H column holds something else.
    mean = sum(value / abs(value) for value in cell.values())
    if mean == 0:
        raise MeasureError(f"{path}: the phases of H at {frequency:.6g} Hz cancel, so H is not the cell's transfer")
    for code, value in cell.items():
        spread = abs(math.degrees(cmath.phase(value / mean)))
        if spread > CELL_SPREAD_DEG:
            raise MeasureError(f"{path}: H of code {label(code)} at {frequency:.6g} Hz lies {spread:.3g} degrees from the mean phase "
                               f"of H, more than {CELL_SPREAD_DEG} degrees")


def phase_to_cell(transfer, cell):
    """Phase of Y / H in degrees, from -180 to 180."""
    return math.degrees(cmath.phase(transfer / cell))


def stray(transfer, cell):
    """Distance in degrees of the phase of Y / H from the nearer of 0 and 180 degrees."""
    phase = abs(phase_to_cell(transfer, cell))
    return min(phase, 180 - phase)


def absolute_sign(transfer, cell):
    """+1 or -1 when the phase of Y / H lies within SIGN_WINDOW_DEG of 0 or 180 degrees, else 0 for undecided."""
    # Leave a zero transfer undecided, because it has a phase of 0, which would read positive.
    if transfer == 0:
        return 0
    phase = abs(phase_to_cell(transfer, cell))
    if phase <= SIGN_WINDOW_DEG:
        return 1
    if phase >= 180 - SIGN_WINDOW_DEG:
        return -1
    return 0


def sign_check(y, h, codes=CODE_ORDER):
    """Nonzero codes whose sign is undecided and those whose sign differs from the sign bit, undecided ones included."""
    undecided, wrong = [], []
    for code in codes:
        sign, magnitude = code
        if magnitude == 0:
            continue
        reading = absolute_sign(y[code], h[code])
        if reading == 0:
            undecided.append(code)
        if reading != (-1 if sign else 1):
            wrong.append(code)
    return undecided, wrong


def largest_stray(y, h, codes=CODE_ORDER):
    """Nonzero code whose Y / H strays furthest from the real axis, and that stray in degrees."""
    nonzero = [code for code in codes if code[1] != 0 and y[code] != 0]
    if not nonzero:
        raise MeasureError("no nonzero code with a nonzero Y to judge")
    worst = max(nonzero, key=lambda code: stray(y[code], h[code]))
    return worst, stray(y[worst], h[worst])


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
    y, h = read_codes(path)
    at_carrier = y[CARRIER_HZ]
    print(f"* {path}: 128 codes at {LOW_HZ:.6g} and {CARRIER_HZ:.6g} Hz, signs judged on Y / H at {CARRIER_HZ:.6g} Hz", flush=True)

    # judge the signs against the cell at 1.95 GHz
    undecided, wrong = sign_check(at_carrier, h[CARRIER_HZ])
    if undecided:
        print(f"* undecided sign at {CARRIER_HZ:.6g} Hz, counted wrong: {labels(undecided, 16)}", flush=True)
    if wrong:
        print(f"* wrong sign: {labels(wrong, 16)}", flush=True)
    worst, largest = largest_stray(at_carrier, h[CARRIER_HZ])
    print(f"* Y / H strays at most {largest:.3g} degrees from the real axis at {CARRIER_HZ:.6g} Hz, at code {label(worst)} "
          f"({phase_to_cell(at_carrier[worst], h[CARRIER_HZ][worst]):.4g} degrees), against a window of {SIGN_WINDOW_DEG} degrees", flush=True)
    low_worst, low_largest = largest_stray(y[LOW_HZ], h[LOW_HZ])
    print(f"* at {LOW_HZ:.6g} Hz, not judged, Y / H strays at most {low_largest:.3g} degrees, at code {label(low_worst)}", flush=True)
    orientation = absolute_sign(at_carrier[FULL_CODE], h[CARRIER_HZ][FULL_CODE])
    if orientation == 0:
        raise MeasureError(f"the sign of +63 is undecided at {CARRIER_HZ:.6g} Hz, so no gain can be projected")

    # project the gain at 1.95 GHz
    gain = signed_gain(at_carrier, orientation)
    lsb = abs(at_carrier[FULL_CODE]) / FULL_SCALE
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
        "sign_phase_max_deg": largest,
        "nonmonotonic_steps": len(steps),
        "worst_step_code": worst_step,
        "zero_leak_lsb": leak / lsb,
        "gain_fs_db": 20 * math.log10(LOAD_OHM * abs(at_carrier[FULL_CODE])),
    }


def read_signal(path, codes=RIPPLE_CODES):
    """Y of each ripple-bench code at 1.95 GHz, as a dict by code."""
    signal = {}
    for number, frequency, (transfer, sign, magnitude) in read_rows(path, 3):
        code = row_code(path, number, sign, magnitude)
        if not near(frequency, CARRIER_HZ):
            raise MeasureError(f"{path}:{number}: frequency {frequency:.6g} Hz is not {CARRIER_HZ:.6g} Hz")
        if code in signal:
            raise MeasureError(f"{path}:{number}: code {label(code)} appears twice")
        signal[code] = transfer
    require_codes(path, signal, codes)
    return signal


def read_sweeps(path, count, codes, reference=None):
    """Common frequency and, by code, an array (vectors, points) of the `count` vectors that precede the
    sign and magnitude columns of a ripple-bench wrdata file. Each sweep must rise, cover the band and
    match the first code's sweep, or the reference sweep when one is given."""
    sweeps = {}
    for number, frequency, vectors in read_rows(path, count + 2):
        code = row_code(path, number, vectors[-2], vectors[-1])
        sweeps.setdefault(code, []).append((frequency, vectors[:-2]))
    require_codes(path, sweeps, codes)

    # check each sweep against the band and the first
    table = {}
    against = "that of " + label(codes[0]) if reference is None else "that of the supply file"
    for code in codes:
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
            raise MeasureError(f"{path}: the sweep of code {label(code)} differs from {against}")
        table[code] = np.array([row[1] for row in sweeps[code]]).T
    return reference, table


def read_supply(path, codes=RIPPLE_CODES):
    """Common frequency and, by code, the sweeps of yd, yp and yn from the ripple bench."""
    frequency, table = read_sweeps(path, 3, codes)
    return frequency, {code: tuple(vectors) for code, vectors in table.items()}


def read_units(path, frequency, codes=RIPPLE_CODES):
    """Small-signal terminal ripple of the p-side units of every slice, by code, each an array (slices, points):
    NMOS gate-source, drain-source and bulk-source, and PMOS source-gate and source-drain."""
    _, table = read_sweeps(path, 5 * BITS, codes, frequency)
    return {code: {"n": (vectors[:BITS], vectors[2 * BITS:3 * BITS], vectors[3 * BITS:4 * BITS]),
                   "p": (vectors[BITS:2 * BITS], vectors[4 * BITS:])} for code, vectors in table.items()}


def read_gm(path, codes=RIPPLE_CODES):
    """Small-signal parameters and current of the first unit of every slice and device type, by code: for the
    NMOS gm, ids, gds and gmb, for the PMOS gm, ids and gds, each an array over the slices."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    columns = 2 + 7 * BITS
    table = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        where = f"{path}:{number}"
        try:
            values = [float(word) for word in text.split()]
        except ValueError:
            raise MeasureError(f"{where}: not a row of numbers: {text!r}") from None
        if len(values) != columns:
            raise MeasureError(f"{where}: expected {columns} columns, sign, magnitude, then gm, ids, gds and gmb of the n unit "
                               f"and gm, ids and gds of the p unit of {BITS} slices, found {len(values)}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{where}: a value is not finite")

        code = parse_code(values[0], values[1], where)
        if code in table:
            raise MeasureError(f"{where}: code {label(code)} appears twice")
        gm_n, ids_n, gds_n, gmb_n, gm_p, ids_p, gds_p = np.array(values[2:]).reshape(BITS, 7).T
        for kind, gm, ids, gds in (("n", gm_n, ids_n, gds_n), ("p", gm_p, ids_p, gds_p)):
            for bit in range(BITS):
                if gm[bit] <= 0:
                    raise MeasureError(f"{where}: gm of the {kind} unit of slice {bit} is {gm[bit]:.6g} S, not positive")
                if gds[bit] < 0:
                    raise MeasureError(f"{where}: gds of the {kind} unit of slice {bit} is {gds[bit]:.6g} S, negative")
                if ids[bit] == 0:
                    raise MeasureError(f"{where}: the {kind} unit of slice {bit} carries no current")
        table[code] = {"n": (gm_n, np.abs(ids_n), gds_n, gmb_n), "p": (gm_p, np.abs(ids_p), gds_p)}
    if not table:
        raise MeasureError(f"{path}: the file holds no rows")
    require_codes(path, table, codes)
    return table


def unit_currents(ripple, operating):
    """Ripple current of one unit of each slice and device type over the sweep, in A/V: gm times the
    gate-source ripple plus gds times the drain-source ripple, and for the NMOS gmb times the bulk-source ripple.
    A gate-source ripple that only offsets the drain's pull on a tail-fed unit so carries no current."""
    gm_n, _, gds_n, gmb_n = operating["n"]
    gate_n, drain_n, bulk_n = ripple["n"]
    gm_p, _, gds_p = operating["p"]
    gate_p, drain_p = ripple["p"]
    return {"n": gm_n[:, None] * gate_n + gds_n[:, None] * drain_n + gmb_n[:, None] * bulk_n,
            "p": gm_p[:, None] * gate_p + gds_p[:, None] * drain_p}


def parse_sigma(value, name):
    try:
        sigma = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} {value!r} is not a number") from None
    if not 0 < sigma < 1:
        raise MeasureError(f"{name} {value!r} must lie strictly between 0 and 1")
    return sigma


def parse_sigmas(sigma_n, sigma_p):
    return {"n": parse_sigma(sigma_n, "sigma_n"), "p": parse_sigma(sigma_p, "sigma_p")}


def slices(magnitude):
    return [bit for bit in range(BITS) if magnitude >> bit & 1]


def slice_sigma(sigma, bit):
    """A type's 1-sigma unit mismatch for one slice, from one value for every slice or a value per slice."""
    return float(sigma[bit]) if np.ndim(sigma) else float(sigma)


def sigma_terms(magnitude, ripple, operating, sigmas):
    """1-sigma differential ripple current of each device type over the sweep in A/V, the code's slices
    added in quadrature, each slice of 2^k units with its own unit ripple current and its own mismatch."""
    currents = unit_currents(ripple, operating)
    terms = {}
    for kind in ("n", "p"):
        power = sum(2 ** bit * (slice_sigma(sigmas[kind], bit) * np.abs(currents[kind][bit])) ** 2 for bit in slices(magnitude))
        terms[kind] = np.sqrt(power)
    return terms


def read_shift(path, frequency, what="shifted", unit="V"):
    """Differential supply transconductance of the sweeps with one unit's threshold moved (or, with what and unit
    "lengthened" and "m", its length), as a dict by (type, slice) of (sweep, shift), on the supply file's frequencies."""
    sweeps = {}
    for number, point, vectors in read_rows(path, 4):
        where = f"{path}:{number}"
        transfer, kind, bit, shift = vectors
        if kind.imag != 0 or bit.imag != 0 or shift.imag != 0:
            raise MeasureError(f"{where}: the type, slice and shift columns must be real")
        kind = whole(kind.real, where, "type")
        bit = whole(bit.real, where, "slice")
        if kind not in (0, 1) or not 0 <= bit < BITS:
            raise MeasureError(f"{where}: type {kind} and slice {bit} name no unit")
        if not shift.real > 0:
            raise MeasureError(f"{where}: the shift {shift.real:.4g} {unit} is not positive")
        sweeps.setdefault((SHIFT_KINDS[kind], bit), []).append((point, transfer, shift.real))
    table = {}
    for kind in SHIFT_KINDS:
        for bit in range(BITS):
            rows = sweeps.get((kind, bit))
            if not rows:
                raise MeasureError(f"{path}: no sweep of the {what} {kind.upper()}MOS unit of slice {bit}")
            shifts = {row[2] for row in rows}
            if len(shifts) != 1:
                raise MeasureError(f"{path}: the {what} {kind.upper()}MOS unit of slice {bit} has more than one shift")
            points = np.array([row[0] for row in rows])
            if points.size != frequency.size or not np.allclose(points, frequency, rtol=FREQUENCY_RTOL, atol=0):
                raise MeasureError(f"{path}: the sweep of the {what} {kind.upper()}MOS unit of slice {bit} differs from the supply file's")
            table[(kind, bit)] = (np.array([row[1] for row in rows]), shifts.pop())
    return table


def threshold_sigmas(sizes, table):
    """1-sigma threshold shift of one unit of every slice and type in V, from the mismatch table's A_VT."""
    try:
        return {kind: np.array([table.threshold_sigma(f"{kind}mos", float(size["l"]), float(size["w"])) for size in sizes[kind]])
                for kind in ("n", "p")}
    except ValueError as error:
        raise MeasureError(f"unit threshold mismatch: {error}") from None


def shift_terms(magnitude, shifts, reference, thresholds):
    """1-sigma differential ripple current of each device type over the sweep in A/V from the threshold-shift sweeps:
    one unit moves the differential transconductance by (shifted - reference) / shift per volt, each of a slice's
    2^k units a side draws its own threshold, and the code's slices add in quadrature."""
    terms = {}
    for kind in ("n", "p"):
        power = 0
        for bit in slices(magnitude):
            sweep, shift = shifts[(kind, bit)]
            power = power + 2 ** (bit + 1) * (thresholds[kind][bit] * np.abs(sweep - reference) / shift) ** 2
        terms[kind] = np.sqrt(power)
    return terms


def quadrature(*terms):
    """Terms of each device type added in quadrature, type by type."""
    return {kind: np.sqrt(sum(np.asarray(term[kind]) ** 2 for term in terms)) for kind in terms[0]}


def dump_term(lines, gate, delta):
    """1-sigma differential ripple current of the dump resistors' mismatch in A/V over the sweep: the off slices'
    common-mode ripple reaches both outputs through RD, and a relative difference delta between the two RD
    splits it unequally."""
    return delta * np.abs(lines["dump"] - lines["output"]) / gate["r"]["d"]


def slice_sigmas(operating, sizes, table):
    """1-sigma gm mismatch between the two sides' units of every slice and type, from the mismatch table at the
    unit's size and at its gm/ID in this run, so that each corner takes its own inversion level. The table is
    swept at 27 C, and a cold corner's units run above its highest gm/ID. There the mismatch is carried on from
    the table's top along the table's own log-log slope over its last two gm/ID steps, and at least in
    proportion to gm/ID, as the threshold term grows in weak inversion."""
    top, below = float(table.gm_id[-1]), float(table.gm_id[-3])
    sigmas = {}
    for kind in ("n", "p"):
        gm, ids = operating[kind][0], operating[kind][1]
        values = []
        for bit in range(BITS):
            size = sizes[kind][bit]
            gm_id = gm[bit] / ids[bit]
            at = min(gm_id, top)
            try:
                value = table.sigma(f"{kind}mos", float(size["l"]), float(size["w"]), at, figure="gm")
                if gm_id > top:
                    lower = table.sigma(f"{kind}mos", float(size["l"]), float(size["w"]), below, figure="gm")
                    slope = max(1.0, math.log(value / lower) / math.log(top / below))
                    value *= (gm_id / top) ** slope
            except ValueError as error:
                raise MeasureError(f"slice {bit} {kind.upper()}MOS unit {size['w']}/{size['l']} um at gm/ID {gm_id:.3g}: {error}") from None
            if not 0 < value < 1:
                raise MeasureError(f"slice {bit} {kind.upper()}MOS unit at gm/ID {gm_id:.3g}: the table gives a mismatch of {value:.3g}")
            values.append(value)
        sigmas[kind] = np.array(values)
    return sigmas


def network_capacitance(drive, resistance):
    """Coupling capacitance and the gate node's whole capacitance of one gate network, from its drive
    a = j w R Cc / (1 + j w R Ct) at 1.95 GHz and its bias resistor R."""
    if drive == 0 or resistance <= 0:
        raise MeasureError(f"a gate drive of {drive:.4g} with a bias resistor of {resistance:.4g} ohm is no high-pass")
    inverse = 1 / drive
    if inverse.imag >= 0:
        raise MeasureError(f"the gate drive {drive:.4g} does not lead as a high-pass does")
    omega = 2 * math.pi * CARRIER_HZ
    coupling = -1 / (omega * resistance * inverse.imag)
    total = coupling * inverse.real
    if total < coupling:
        raise MeasureError(f"the gate drive {drive:.4g} leaves the gate node less capacitance than its coupling capacitor")
    return coupling, total


def network_terms(magnitude, lines, gate, operating, deltas, frequency):
    """1-sigma differential ripple current of each gate network's resistor and capacitor mismatch between the
    two sides, in A/V over the sweep. A relative change d of one side's R moves its gate by
    -d (v_line - v_gate) / (1 + j w R Ct), and one of its coupling capacitor by d j w R Cc (v_nx - v_gate) over
    the same, and every unit of that side that is on turns it into current through its gm."""
    omega = 2 * math.pi * np.asarray(frequency)
    terms = {}
    for kind in ("n", "p"):
        resistance = gate["r"][kind]
        coupling, total = network_capacitance(gate["a"][kind], resistance)
        node = lines[f"gate_{kind}"]
        sigma_r, sigma_c = deltas[kind]
        shift = np.hypot(sigma_r * np.abs(lines[f"line_{kind}"] - node), sigma_c * omega * resistance * coupling * np.abs(lines["follower"] - node))
        shift = shift / np.abs(1 + 1j * omega * resistance * total)
        terms[kind] = shift * sum(2 ** bit * operating[kind][0][bit] for bit in slices(magnitude))
    return terms


def code_rejection(transconductance, frequency, total, terms):
    """Nominal and 3-sigma ripple rejection of one code in dB, where each peaks, the 3-sigma terms of each
    device type at that peak, and the figure that decides."""
    if transconductance == 0:
        raise MeasureError("the in-band transconductance is zero, so the rejection has no level in dB")
    inside = in_band(frequency, SUPPLY_BAND_HZ)
    band = frequency[inside]

    # nominal, from the differential ripple
    level = np.abs(total[inside])
    nominal_index = int(np.argmax(level))
    if level[nominal_index] == 0:
        raise MeasureError("the differential ripple is zero over the band, so the rejection has no level in dB")
    nominal_db = 20 * math.log10(transconductance / level[nominal_index])

    # 3-sigma, every term in quadrature; the units' own terms can't vanish on a working bench
    scaled = {name: 3 * np.asarray(term)[inside] for name, term in terms.items()}
    if not any(np.any(scaled[kind] > 0) for kind in ("n", "p")):
        raise MeasureError("the units' ripple current is zero over the band, so the 3-sigma rejection has no level in dB")
    noise = np.sqrt(sum(term ** 2 for term in scaled.values()))
    sigma_index = int(np.argmax(noise))
    if noise[sigma_index] == 0:
        raise MeasureError("the units' ripple current is zero over the band, so the 3-sigma rejection has no level in dB")
    sigma_db = 20 * math.log10(transconductance / noise[sigma_index])
    limiting = max(scaled, key=lambda name: scaled[name][sigma_index])

    nominal_decides = nominal_db <= sigma_db
    return {
        "in_band_s": transconductance,
        "nominal_db": nominal_db,
        "nominal_hz": float(band[nominal_index]),
        "sigma_db": sigma_db,
        "sigma_hz": float(band[sigma_index]),
        **{f"term_{name}": float(term[sigma_index]) for name, term in scaled.items()},
        "peaks": {name: (float(term.max()), float(band[int(np.argmax(term))])) for name, term in scaled.items()},
        "limited_by": TERM_NAMES.get(limiting, limiting),
        "rejection_db": min(nominal_db, sigma_db),
        "decided_by": "nominal" if nominal_decides else "3-sigma",
        "worst_hz": float(band[nominal_index] if nominal_decides else band[sigma_index]),
    }


def ripple_table(signal, frequency, supply, units, operating, sigmas, codes=RIPPLE_CODES, networks=None, shifted=None):
    """Rejection of every nonzero ripple-bench code, as a dict by code in bench order. sigmas holds each type's
    unit mismatch, or a function of a code's operating point that gives it; networks, where given, is a function
    of the code that gives the gate networks' and dump resistors' terms; shifted, where given, is a function of
    the code that gives the units' terms from the threshold-shift sweeps in place of the ones from sigmas."""
    table = {}
    for code in codes:
        sign, magnitude = code
        if magnitude == 0:
            continue
        if shifted is not None:
            terms = shifted(code)
        else:
            code_sigmas = sigmas(operating[code]) if callable(sigmas) else sigmas
            terms = sigma_terms(magnitude, units[code], operating[code], code_sigmas)
        if networks is not None:
            terms.update(networks(code))
        try:
            table[code] = code_rejection(abs(signal[code] - signal[(sign, 0)]), frequency, supply[code][0], terms)
        except MeasureError as error:
            raise MeasureError(f"code {label(code)}: {error}") from None
    return table


def array_change(frequency, ripple, operating):
    """Change of the array's current at 100 MHz per volt of vdd in %/V for each device type, every slice on,
    from the units' ripple currents over their current."""
    index = np.flatnonzero(np.abs(frequency - ARRAY_HZ) <= FREQUENCY_RTOL * ARRAY_HZ)
    if index.size != 1:
        raise MeasureError(f"the supply sweep holds no point at {ARRAY_HZ:.6g} Hz")
    currents = unit_currents(ripple, operating)
    change = {}
    for kind in ("n", "p"):
        ids = operating[kind][1]
        moved = sum(2 ** (bit + 1) * abs(currents[kind][bit][index[0]]) for bit in range(BITS))
        drawn = sum(2 ** (bit + 1) * ids[bit] for bit in range(BITS))
        change[kind] = 100 * moved / drawn
    return change


def code_name(code):
    sign, magnitude = code
    return f"{'m' if sign else 'p'}{magnitude}"


def ripple_figures(table, change, sampled=False):
    """The row's figure is the lower of the nominal and the fixed 3-sigma figure, except in a Monte Carlo sample,
    whose own mismatch is the nominal figure's, so that the fixed figure would count the mismatch twice there."""
    if sampled:
        worst = min(table, key=lambda code: table[code]["nominal_db"])
        row_figure, row_hz = table[worst]["nominal_db"], table[worst]["nominal_hz"]
    else:
        worst = min(table, key=lambda code: table[code]["rejection_db"])
        row_figure, row_hz = table[worst]["rejection_db"], table[worst]["worst_hz"]
    sigma_worst = min(table, key=lambda code: table[code]["sigma_db"])
    figures = {
        "psrr_min_db": row_figure,
        "psrr_nominal_db": min(row["nominal_db"] for row in table.values()),
        "psrr_3sigma_db": table[sigma_worst]["sigma_db"],
        "worst_code": signed(worst),
        "worst_freq_hz": row_hz,
        "sigma_worst_code": signed(sigma_worst),
        "sigma_worst_freq_hz": table[sigma_worst]["sigma_hz"],
        "sigma_term_n_a_v": table[sigma_worst]["term_n"],
        "sigma_term_p_a_v": table[sigma_worst]["term_p"],
        **{f"sigma_term_{name}_a_v": table[sigma_worst][f"term_{name}"] for name in TERM_NAMES if name not in ("n", "p") and f"term_{name}" in table[sigma_worst]},
        "array_ac_n_pct_v": change["n"],
        "array_ac_p_pct_v": change["p"],
    }
    for code, row in table.items():
        figures[f"psrr_nominal_{code_name(code)}_db"] = row["nominal_db"]
        figures[f"psrr_3sigma_{code_name(code)}_db"] = row["sigma_db"]
    return figures


def read_lines(path, frequency, codes=RIPPLE_CODES):
    """Ripple of the gate lines, the p side's gates, its follower output and the tail lines, by code, each a
    sweep in a dict by the names of LINE_NAMES."""
    _, table = read_sweeps(path, len(LINE_NAMES), codes, frequency)
    return {code: dict(zip(LINE_NAMES, vectors)) for code, vectors in table.items()}


def read_gate(path, codes=RIPPLE_CODES):
    """Each code's gate drive a_n and a_p at 1.95 GHz, the p side's RN and RP, and the b0 tails' gm and gds."""
    table = {}
    columns = 2 + len(GATE_COLUMNS)
    for where, text in data_lines(path):
        try:
            values = [float(word) for word in text.split()]
        except ValueError:
            raise MeasureError(f"{where}: not a row of numbers: {text!r}") from None
        if len(values) != columns:
            raise MeasureError(f"{where}: expected {columns} columns, sign, magnitude, {', '.join(GATE_COLUMNS)}, found {len(values)}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{where}: a value is not finite")
        code = parse_code(values[0], values[1], where)
        found = dict(zip(GATE_COLUMNS, values[2:]))
        for name in ("r_n", "r_p", "gm_tn", "gm_tp", "r_d"):
            if found[name] <= 0:
                raise MeasureError(f"{where}: {name} is {found[name]:.6g}, not positive")
        for name in ("gds_tn", "gds_tp"):
            if found[name] < 0:
                raise MeasureError(f"{where}: {name} is {found[name]:.6g}, negative")
        drives = {kind: complex(found[f"a_{kind}_re"], found[f"a_{kind}_im"]) for kind in ("n", "p")}
        for kind, drive in drives.items():
            if drive == 0:
                raise MeasureError(f"{where}: the gate drive a_{kind} is zero")
        if code in table:
            raise MeasureError(f"{where}: code {label(code)} appears twice")
        table[code] = {"a": drives, "r": {"n": found["r_n"], "p": found["r_p"], "d": found["r_d"]},
                       "tail": {"n": (found["gm_tn"], found["gds_tn"]), "p": (found["gm_tp"], found["gds_tp"])}}
    if not table:
        raise MeasureError(f"{path}: the file holds no rows")
    require_codes(path, table, codes)
    return table


def term_split(code, index, units, operating, lines, gate):
    """Parts of the lowest on slice's unit ripple current of each type at one sweep point, in A/V, with the ripple
    of the lines that feed it. The bench's vdd carries 1 V of AC, so a PMOS line's ripple across the device is
    1 minus its own. The share of the b0 tail's gate line is gm_tail v_line / 2 for each unit."""
    bit = slices(code[1])[0]
    line = {name: complex(vector[index]) for name, vector in lines[code].items()}
    gm_n, _, gds_n, gmb_n = operating[code]["n"]
    gate_n, drain_n, bulk_n = units[code]["n"]
    gm_p, _, gds_p = operating[code]["p"]
    gate_p, drain_p = units[code]["p"]
    split = {
        "n": {"gm vgs": abs(gm_n[bit] * gate_n[bit][index]), "gmb vbs": abs(gmb_n[bit] * bulk_n[bit][index]),
              "gds vds": abs(gds_n[bit] * drain_n[bit][index])},
        "p": {"gm vsg": abs(gm_p[bit] * gate_p[bit][index]), "gds vsd": abs(gds_p[bit] * drain_p[bit][index])},
    }
    if bit == 0:
        split["n"]["tail line"] = abs(gate[code]["tail"]["n"][0] * line["tail_n"]) / 2
        split["p"]["tail line"] = abs(gate[code]["tail"]["p"][0] * (1 - line["tail_p"])) / 2
    feeding = {
        "n": {"vbn": abs(line["line_n"]), "vbnt": abs(line["tail_n"]), "nx": abs(line["follower"]), "gate": abs(line["gate_n"])},
        "p": {"vdd-vbpg": abs(1 - line["line_p"]), "vdd-vbpt": abs(1 - line["tail_p"]), "nx": abs(line["follower"]), "gate": abs(line["gate_p"])},
    }
    return bit, split, feeding


def unit_sizes(point):
    return {kind: [design.unit_size(point["gain"], bit, kind) for bit in range(BITS)] for kind in ("n", "p")}


def network_mismatch(point, table):
    """1-sigma relative difference between the sides' bias resistors and coupling capacitors of each gate network,
    and between the two dump resistors RD."""
    deltas = {}
    for kind in ("n", "p"):
        coupling = point["gain"][f"coupling_{kind}"]
        try:
            deltas[kind] = (table.resistor(coupling["r"]), table.capacitor(coupling["c"]))
        except ValueError as error:
            raise MeasureError(f"coupling_{kind}: {error}") from None
    try:
        deltas["d"] = table.resistor(point["gain"]["dump_r"])
    except ValueError as error:
        raise MeasureError(f"dump_r: {error}") from None
    return deltas


def figure_table(signal, frequency, supply, units, operating, lines, gate, shift_path, point, mismatch_table, passive_table, sigmas=None,
                 length_path=None, root=None):
    """The ripple table of every code with all of the figure's terms, the sigmas it used, a line naming the units'
    source and the passive mismatch. From the bench's own sweeps, each unit term adds the threshold shifts of
    shift_path and the length shifts of length_path in quadrature, the latter with the kit's length sigma."""
    deltas = network_mismatch(point, passive_table)
    sizes = unit_sizes(point)
    if sigmas is None:
        shifts = read_shift(shift_path, frequency)
        if length_path is None:
            raise MeasureError("the figure from the bench's own sweeps needs the length-shift file as well as the threshold-shift file")
        lengthened = read_shift(length_path, frequency, what="lengthened", unit="m")
        thresholds = threshold_sigmas(sizes, mismatch_table)
        try:
            lengths = {kind: np.full(BITS, mismatch.length_sigma(f"{kind}mos", root)) for kind in SHIFT_KINDS}
        except mismatch.MismatchError as error:
            raise MeasureError(f"unit length mismatch: {error}") from None
        sigmas = lambda values: slice_sigmas(values, sizes, mismatch_table)  # noqa: E731
        shifted = lambda code: quadrature(shift_terms(code[1], shifts, supply[FULL_CODE][0], thresholds),  # noqa: E731
                                          shift_terms(code[1], lengthened, supply[FULL_CODE][0], lengths))
        source = (f"threshold shifts of {shift_path} with a b0 unit threshold sigma of {thresholds['n'][0] * 1e3:.3g} mV (NMOS) and "
                  f"{thresholds['p'][0] * 1e3:.3g} mV (PMOS), and the length shifts of {length_path} with the kit's length sigma of "
                  f"{lengths['n'][0] * 1e9:.3g} nm (NMOS) and {lengths['p'][0] * 1e9:.3g} nm (PMOS)")
    else:
        sigmas = parse_sigmas(sigmas["n"], sigmas["p"])
        shifted = None
        source = f"gm mismatch {sigmas['n']:.4g} (NMOS) and {sigmas['p']:.4g} (PMOS)"

    def networks(code):
        terms = {f"gate_{kind}": term for kind, term in network_terms(code[1], lines[code], gate[code], operating[code], deltas, frequency).items()}
        terms["dump"] = dump_term(lines[code], gate[code], deltas["d"])
        return terms

    return ripple_table(signal, frequency, supply, units, operating, sigmas, networks=networks, shifted=shifted), sigmas, source, deltas


def ripple(signal_path, supply_path, units_path, gm_path, lines_path, gate_path, shift_path, point, mismatch_table, passive_table, sigmas=None,
           sampled=False, length_path=None):
    """Ripple figures of the bench's files. The units' terms come from the threshold-shift sweeps and the mismatch
    table's A_VT at each slice's unit size. With sigmas given instead, they come from each unit's ripple current
    times that mismatch of gm, and the shift file is not read."""
    signal = read_signal(signal_path)
    frequency, supply = read_supply(supply_path)
    units = read_units(units_path, frequency)
    operating = read_gm(gm_path)
    lines = read_lines(lines_path, frequency)
    gate = read_gate(gate_path)
    table, sigmas, source, deltas = figure_table(signal, frequency, supply, units, operating, lines, gate, shift_path, point, mismatch_table,
                                                 passive_table, sigmas, length_path)
    print(f"* {signal_path}, {supply_path}, {units_path}, {gm_path}, {lines_path}, {gate_path}: {len(RIPPLE_CODES)} codes, {frequency.size} points "
          f"from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz; units from the {source}; 1-sigma pair mismatch of RN {deltas['n'][0]:.4g}, "
          f"CN {deltas['n'][1]:.4g}, RP {deltas['p'][0]:.4g}, CP {deltas['p'][1]:.4g}, RD {deltas['d']:.4g}", flush=True)
    inside = in_band(frequency, SUPPLY_BAND_HZ)
    for code, row in table.items():
        code_sigmas = sigmas(operating[code]) if callable(sigmas) else sigmas
        low = slices(code[1])[0]
        terms = ", ".join(f"{TERM_NAMES[name]} {row[f'term_{name}']:.3g}" for name in TERM_NAMES if f"term_{name}" in row)
        budget = sigma_terms(code[1], units[code], operating[code], code_sigmas)
        print(f"* {label(code)}: nominal {row['nominal_db']:.2f} dB at {row['nominal_hz']:.4g} Hz, "
              f"3-sigma {row['sigma_db']:.2f} dB at {row['sigma_hz']:.4g} Hz ({terms} A/V, {row['limited_by']} limit), "
              f"{row['decided_by']} decides; unit gm sigma of slice {low} {slice_sigma(code_sigmas['n'], low):.3g} (NMOS) "
              f"and {slice_sigma(code_sigmas['p'], low):.3g} (PMOS), whose unit ripple currents peak at "
              f"{3 * budget['n'][inside].max():.3g} and {3 * budget['p'][inside].max():.3g} A/V", flush=True)

    # split the worst code's unit terms at each one's own peak
    worst = min(table, key=lambda code: table[code]["sigma_db"])
    inside = np.flatnonzero(inside)
    for name, (value, where) in table[worst]["peaks"].items():
        print(f"* {label(worst)}: {TERM_NAMES[name]} peaks at {value:.3g} A/V at {where:.4g} Hz", flush=True)
    for kind in ("n", "p"):
        index = int(inside[np.argmin(np.abs(frequency[inside] - table[worst]["peaks"][kind][1]))])
        bit, split, feeding = term_split(worst, index, units, operating, lines, gate)
        parts = ", ".join(f"{name} {value:.3g}" for name, value in split[kind].items())
        ripples = ", ".join(f"{name} {value:.3g}" for name, value in feeding[kind].items())
        print(f"* {label(worst)} {kind.upper()}MOS unit of slice {bit} at {frequency[index]:.4g} Hz: {parts} A/V; ripple {ripples} V/V", flush=True)

    change = array_change(frequency, units[FULL_CODE], operating[FULL_CODE])
    print(f"* array current at {ARRAY_HZ:.4g} Hz and code +63: NMOS {change['n']:.3g} %/V, PMOS {change['p']:.3g} %/V", flush=True)
    if sampled:
        print("* a Monte Carlo sample: psrr_min_db is the sampled figure, and the fixed 3-sigma figure is printed only", flush=True)
    return ripple_figures(table, change, sampled)


def data_lines(path):
    """(where, text) of every line of a bench's text file that is neither blank nor a comment."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if text and not text.startswith("*"):
            yield f"{path}:{number}", text


def read_bias(path):
    """Values of the bias bench by (case, role, device, quantity)."""
    values = {}
    for where, text in data_lines(path):
        words = text.split()
        if len(words) != 5:
            raise MeasureError(f"{where}: expected 5 words, case, role, device, quantity and value, found {len(words)}: {text!r}")
        case, role, device, quantity, word = words
        if case not in BIAS_CASES:
            raise MeasureError(f"{where}: the case {case!r} is not one of {', '.join(BIAS_CASES)}")
        if role not in BIAS_ROLES:
            raise MeasureError(f"{where}: the role {role!r} is not one of {', '.join(BIAS_ROLES)}")
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"{where}: the value {word!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{where}: the value is not finite")
        key = (case, role, device, quantity)
        if key in values:
            raise MeasureError(f"{where}: {case} {role} {device} {quantity} appears twice")
        values[key] = value
    if not values:
        raise MeasureError(f"{path}: the file holds no rows")
    return values


def bias_devices(path, values, case, role, quantities):
    """Device names of one role and case, each required to hold every one of the quantities."""
    devices = sorted({device for (found, kind, device, _) in values if found == case and kind == role})
    if not devices:
        raise MeasureError(f"{path}: no {role} device in case {case}")
    for device in devices:
        for quantity in quantities:
            if (case, role, device, quantity) not in values:
                raise MeasureError(f"{path}: no {quantity} of {role} device {device} in case {case}")
    return devices


def supply_level(path, values, case):
    key = (case, "supply", "vdd", "v")
    if key not in values:
        raise MeasureError(f"{path}: no supply level in case {case}")
    if values[key] <= 0:
        raise MeasureError(f"{path}: vdd is {values[key]:.6g} V in case {case}, not a positive supply")
    return values[key]


def closed_gates(path, values, devices):
    """Steering devices whose gate drive is positive, with one closed gate, NMOS and PMOS, on every slice output."""
    closed = [device for device in devices if values[("full", "steer", device, "vgs")] > 0]
    outputs = {}
    for device in devices:
        match = re.fullmatch(r"ms([scd])(\d)([pn])([np])", device)
        if not match:
            raise MeasureError(f"{path}: the steering device {device!r} is not named MS<set><slice><side><type>")
        gate, bit, side, _ = match.groups()
        if device in closed:
            outputs.setdefault((int(bit), side), []).append(gate)
    for bit in range(BITS):
        for side in "pn":
            found = outputs.get((bit, side), [])
            if len(found) != 2 or found[0] != found[1]:
                raise MeasureError(f"{path}: slice {bit} side {side} does not have exactly one closed gate at +63 "
                                   f"(closed devices of sets {', '.join(found) or 'none'})")
    return closed


def bias(path):
    values = read_bias(path)
    levels = {case: supply_level(path, values, case) for case in BIAS_CASES}
    step = levels["step"] - levels["full"]
    if step <= 0:
        raise MeasureError(f"{path}: vdd of the step case ({levels['step']:.6g} V) is not above that of the full case ({levels['full']:.6g} V)")
    print(f"* {path}: vdd {levels['full']:.4g} V, step {step * 1e3:.4g} mV", flush=True)

    # find the least margins at both codes
    sources = bias_devices(path, values, "full", "source", ("vsat", "ids"))
    for case in ("zero", "step"):
        others = bias_devices(path, values, case, "source", ("vsat", "ids"))
        if others != sources:
            raise MeasureError(f"{path}: the current sources of case {case} differ from those of case full")
    margins = {(case, device): values[(case, "source", device, "vsat")] for case in ("full", "zero") for device in sources}
    case, device = min(margins, key=margins.get)
    print(f"* least current source margin {margins[(case, device)]:.4g} V on {device.upper()} at code {'+63' if case == 'full' else '0'}", flush=True)
    stack = {key: margin for key, margin in margins.items() if re.fullmatch(r"mt[np]\d+", key[1])}
    if not stack:
        raise MeasureError(f"{path}: no MTN or MTP tail among the current sources")
    tail_case, tail_device = min(stack, key=stack.get)
    print(f"* least tail margin {stack[(tail_case, tail_device)]:.4g} V on {tail_device.upper()} at code {'+63' if tail_case == 'full' else '0'}", flush=True)
    units = bias_devices(path, values, "full", "unit", ("vsat",))
    if bias_devices(path, values, "zero", "unit", ("vsat",)) != units:
        raise MeasureError(f"{path}: the probe units of case zero differ from those of case full")
    unit_margins = {(case, unit): values[(case, "unit", unit, "vsat")] for case in ("full", "zero") for unit in units}
    unit_case, unit = min(unit_margins, key=unit_margins.get)
    print(f"* least unit margin {unit_margins[(unit_case, unit)]:.4g} V on {unit.upper()} at code {'+63' if unit_case == 'full' else '0'}", flush=True)

    # find the largest steering drop
    steering = bias_devices(path, values, "full", "steer", ("vds", "vgs"))
    closed = closed_gates(path, values, steering)
    drop = max(closed, key=lambda device: abs(values[("full", "steer", device, "vds")]))
    print(f"* {len(closed)} closed steering devices at +63, the largest drop {abs(values[('full', 'steer', drop, 'vds')]) * 1e3:.4g} mV on {drop.upper()}", flush=True)

    # sum the tails at both supplies
    totals = {}
    for kind in ("n", "p"):
        tails = [device for device in sources if re.fullmatch(rf"mt{kind}\d+", device)]
        if len(tails) != BITS:
            raise MeasureError(f"{path}: {len(tails)} MT{kind.upper()} tails among the current sources, not {BITS}")
        totals[kind] = {case: sum(abs(values[(case, "source", device, "ids")]) for device in tails) for case in ("full", "step")}
        if totals[kind]["full"] == 0:
            raise MeasureError(f"{path}: the MT{kind.upper()} tails carry no current at +63")
    sensitivity = {kind: abs(total["step"] / total["full"] - 1) / step * 100 for kind, total in totals.items()}
    print(f"* tail current at +63: NMOS {totals['n']['full'] * 1e6:.4g} uA, PMOS {totals['p']['full'] * 1e6:.4g} uA, "
          f"moving {sensitivity['n']:.3g} and {sensitivity['p']:.3g} %/V", flush=True)

    # add up the b0 tail node to vdd
    tail = [values.get(("full", "tail", "mtp0", quantity)) for quantity in TAIL_CAPACITANCES]
    if None in tail:
        raise MeasureError(f"{path}: the b0 PMOS tail needs {', '.join(TAIL_CAPACITANCES)} of MTP0 in case full")
    print("* b0 PMOS tail node: " + ", ".join(f"{quantity} {value * 1e15:.3g} fF" for quantity, value in zip(TAIL_CAPACITANCES, tail)), flush=True)

    return {
        "margin_min_v": margins[(case, device)],
        "tail_margin_min_v": stack[(tail_case, tail_device)],
        "steer_drop_mv": abs(values[("full", "steer", drop, "vds")]) * 1e3,
        "unit_margin_min_v": unit_margins[(unit_case, unit)],
        "array_ua": totals["p"]["full"] * 1e6,
        "sensitivity_pct_v": max(sensitivity.values()),
        "sensitivity_n_pct_v": sensitivity["n"],
        "sensitivity_p_pct_v": sensitivity["p"],
        "tail_c_ff": sum(tail) * 1e15,
    }


def read_power(path):
    """Supply current and vdd of each power-bench code, as a dict by code."""
    table = {}
    for where, text in data_lines(path):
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


def load_point(path):
    try:
        return design.load(path)
    except (OSError, ValueError) as error:
        raise MeasureError(f"design point {path}: {error}") from None


def load_table(module, path):
    try:
        return module.load(path)
    except (OSError, ValueError) as error:
        raise MeasureError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m densetap.gain_measure")
    commands = parser.add_subparsers(dest="command", required=True)
    codes_parser = commands.add_parser("codes", help="sign, monotonicity, zero leak and full-scale gain from the wrdata file of the codes bench")
    codes_parser.add_argument("file")
    ripple_parser = commands.add_parser("ripple", help="nominal and 3-sigma ripple rejection from the files of the ripple bench")
    ripple_parser.add_argument("signal_file")
    ripple_parser.add_argument("supply_file")
    ripple_parser.add_argument("units_file")
    ripple_parser.add_argument("gm_file")
    ripple_parser.add_argument("lines_file")
    ripple_parser.add_argument("gate_file")
    ripple_parser.add_argument("shift_file")
    ripple_parser.add_argument("length_file")
    ripple_parser.add_argument("--design", default=str(design.DESIGN), help="design point whose unit sizes and gate networks the figure takes")
    ripple_parser.add_argument("--mismatch", default=str(mismatch.TABLE), help="MOS pair mismatch table")
    ripple_parser.add_argument("--passive", default=str(passive.TABLE), help="resistor and capacitor pair mismatch table")
    bias_parser = commands.add_parser("bias", help="current source margins, steering drop, tail sensitivity and tail capacitance from the bias bench")
    bias_parser.add_argument("file")
    power_parser = commands.add_parser("power", help="largest power over the codes from the power bench")
    power_parser.add_argument("file")
    args = parser.parse_args(argv)
    commands = {
        "codes": lambda: codes(args.file),
        "ripple": lambda: ripple(args.signal_file, args.supply_file, args.units_file, args.gm_file, args.lines_file, args.gate_file,
                                 args.shift_file, load_point(args.design), load_table(mismatch, args.mismatch), load_table(passive, args.passive),
                                 sampled=bool(os.environ.get("SIGNOFF_SEED")), length_path=args.length_file),
        "bias": lambda: bias(args.file),
        "power": lambda: power(args.file),
    }
    return report("gain_measure", commands[args.command])


if __name__ == "__main__":
    sys.exit(main())
