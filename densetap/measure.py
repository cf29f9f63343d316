"""Bench post-processing"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from .delay import BAND_HZ as BAND

SUPPLY_BAND_HZ = (1e4, 1e8)
GAIN_HZ = 1.95e9
GAIN_RTOL = 1e-9
FIRST_DESIGN_GAIN = 0.164


class MeasureError(ValueError):
    pass


def read_rows(path, count):
    """Rows of an ngspice wrdata file of `count` vectors, in file order: line number, frequency and the complex vectors."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    columns = 3 * count
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(values) != columns:
            raise MeasureError(f"{path}:{number}: expected {columns} columns, frequency, real and imaginary part per vector, found {len(values)}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")

        # check every vector's frequency column against the first
        frequency = values[0]
        for index in range(1, count):
            if not math.isclose(values[3 * index], frequency, rel_tol=1e-9, abs_tol=0):
                raise MeasureError(f"{path}:{number}: the frequency column of vector {index + 1} disagrees with the first")

        vectors = [complex(values[3 * index + 1], values[3 * index + 2]) for index in range(count)]
        rows.append((number, frequency, vectors))
    if not rows:
        raise MeasureError(f"{path}: 0 points, the file holds no rows")
    return rows


def read_vectors(path, count):
    """Frequency and `count` complex vectors from an ngspice wrdata file, which repeats the frequency for each vector."""
    rows = read_rows(path, count)
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} points, at least 3 are needed")
    frequency = np.array([row[1] for row in rows])
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies do not rise")
    return frequency, [np.array([row[2][index] for row in rows]) for index in range(count)]


def read_transfer(path):
    """Frequency and complex transfer from an ngspice wrdata file of one complex vector."""
    frequency, (transfer,) = read_vectors(path, 1)
    return frequency, transfer


def in_band(frequency, band):
    """Mask of the points inside the band, refusing a sweep that does not cover it."""
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover {low:.4g} to {high:.4g} Hz")
    return (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))


def group_delay(frequency, transfer):
    """Group delay in seconds, -d(phase)/d(omega), by central differences."""
    if np.any(np.abs(transfer) == 0):
        raise MeasureError("the transfer is zero at some frequency, so its phase is undefined")
    phase = np.unwrap(np.angle(transfer))
    return -np.gradient(phase, 2 * math.pi * frequency, edge_order=2)


def band_figures(frequency, delay, band=BAND):
    """Least, largest and spread of the delay over the band, in ps and %."""
    picked = delay[in_band(frequency, band)] * 1e12
    mean = float(np.mean(picked))
    if mean <= 0:
        raise MeasureError(f"the mean group delay is {mean:.3g} ps, not a delay")
    least, largest = float(np.min(picked)), float(np.max(picked))
    return {"gd_min_ps": least, "gd_max_ps": largest, "gd_spread_pct": (largest - least) / mean * 100}


def worst(cases):
    """The worst of each delay figure over several cases: least minimum, largest maximum and spread."""
    if not cases:
        raise MeasureError("no case to judge")
    return {
        "gd_min_ps": min(case["gd_min_ps"] for case in cases),
        "gd_max_ps": max(case["gd_max_ps"] for case in cases),
        "gd_spread_pct": max(case["gd_spread_pct"] for case in cases),
    }


def code_move(frequency, delays, band=BAND):
    """Largest spread of the group delay across the cases at any one frequency in the band, in ps."""
    inside = in_band(frequency, band)
    stacked = np.array([delay[inside] for delay in delays]) * 1e12
    spread = np.max(stacked, axis=0) - np.min(stacked, axis=0)
    index = int(np.argmax(spread))
    return float(spread[index]), float(frequency[inside][index])


def gain_at(frequency, transfer, target=GAIN_HZ):
    """|H| at the sweep point on the target frequency, refusing a sweep that holds no such point."""
    index = np.flatnonzero(np.abs(frequency - target) <= GAIN_RTOL * target)
    if index.size == 0:
        raise MeasureError(f"the sweep holds no point at {target:.6g} Hz")
    if index.size > 1:
        raise MeasureError(f"the sweep holds {index.size} points at {target:.6g} Hz, not one")
    return float(np.abs(transfer[index[0]]))


def delay(paths):
    cases, delays, gains, reference = [], [], [], None
    for path in paths:
        frequency, transfer = read_transfer(path)
        if reference is None:
            reference = frequency
        elif frequency.size != reference.size or not np.allclose(frequency, reference, rtol=1e-9, atol=0):
            raise MeasureError(f"{path}: the frequencies differ from those of {paths[0]}")
        delays.append(group_delay(frequency, transfer))
        cases.append(band_figures(frequency, delays[-1]))
        print(f"* {path}: " + ", ".join(f"{name} {value:.2f}" for name, value in cases[-1].items()), flush=True)
        try:
            gains.append(gain_at(frequency, transfer))
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
    figures = worst(cases)

    # report the least gain of the cases
    print(f"* cell gain at {GAIN_HZ:.4g} Hz: " + ", ".join(f"{path} {gain:.4f}" for path, gain in zip(paths, gains))
          + f" (a probe of the first design read {FIRST_DESIGN_GAIN} at tt)", flush=True)

    # Several cases are the whole tap at several codes, whose delay must not depend on the code.
    if len(paths) > 1:
        move, where = code_move(reference, delays)
        print(f"* largest move between the cases: {move:.3f} ps at {where:.4g} Hz", flush=True)
        figures["gd_code_move_ps"] = move
    figures["cell_gain"] = min(gains)
    return figures


def ripple_peak(frequency, transfer, band=SUPPLY_BAND_HZ):
    """Largest 20 log10 |H| over the band in dB, and the frequency at which it lies."""
    inside = in_band(frequency, band)
    magnitude = np.abs(transfer[inside])
    if not np.all(np.isfinite(magnitude)):
        raise MeasureError("the ripple transfer is not finite in the band")
    if np.any(magnitude == 0):
        raise MeasureError("the ripple transfer is zero in the band, so it has no level in dB")
    level = 20 * np.log10(magnitude)
    index = int(np.argmax(level))
    return float(level[index]), float(frequency[inside][index])


def ripple_figures(frequency, ripple_p, ripple_n, band=SUPPLY_BAND_HZ):
    """Largest supply ripple in dB at each output and the worse of the two."""
    figures = {
        "ripple_p_db": ripple_peak(frequency, ripple_p, band)[0],
        "ripple_n_db": ripple_peak(frequency, ripple_n, band)[0],
    }
    figures["ripple_db"] = max(figures.values())
    return figures


def supply(path):
    frequency, (ripple_p, ripple_n) = read_vectors(path, 2)

    # report where each side peaks
    peaks = [(side, *ripple_peak(frequency, transfer)) for side, transfer in (("p", ripple_p), ("n", ripple_n))]
    print(f"* {path}: " + ", ".join(f"ripple_{side}_db {level:.2f} at {where:.4g} Hz" for side, level, where in peaks), flush=True)

    return ripple_figures(frequency, ripple_p, ripple_n)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m densetap.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    delay_parser = commands.add_parser("delay", help="group delay figures from wrdata files of the delay bench")
    delay_parser.add_argument("files", nargs="+")
    supply_parser = commands.add_parser("supply", help="supply ripple figures from the wrdata file of the supply bench (rp rn)")
    supply_parser.add_argument("file")
    args = parser.parse_args(argv)
    return report("measure", lambda: supply(args.file) if args.command == "supply" else delay(args.files))


def report(prefix, compute):
    """Print the figures that compute returns as name = value lines, or its error, and return the exit code."""
    try:
        figures = compute()
    except MeasureError as error:
        print(f"{prefix}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
