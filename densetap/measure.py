"""Bench post-processing"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from .delay import BAND_HZ as BAND


class MeasureError(ValueError):
    pass


def read_transfer(path):
    """Frequency and complex transfer from an ngspice wrdata file of one complex vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(values) != 3:
            raise MeasureError(f"{path}:{number}: expected frequency, real and imaginary part, found {len(values)} columns")
        rows.append(values)
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} points, at least 3 are needed")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies do not rise")
    return frequency, table[:, 1] + 1j * table[:, 2]


def group_delay(frequency, transfer):
    """Group delay in seconds, -d(phase)/d(omega), by central differences."""
    if np.any(np.abs(transfer) == 0):
        raise MeasureError("the transfer is zero at some frequency, so its phase is undefined")
    phase = np.unwrap(np.angle(transfer))
    return -np.gradient(phase, 2 * math.pi * frequency, edge_order=2)


def band_figures(frequency, delay, band=BAND):
    """Least, largest and spread of the delay over the band, in ps and %."""
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"the sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover {low:.4g} to {high:.4g} Hz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    picked = delay[inside] * 1e12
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


def delay(paths):
    cases = []
    for path in paths:
        frequency, transfer = read_transfer(path)
        cases.append(band_figures(frequency, group_delay(frequency, transfer)))
        print(f"* {path}: " + ", ".join(f"{name} {value:.2f}" for name, value in cases[-1].items()), flush=True)
    return worst(cases)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m densetap.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    delay_parser = commands.add_parser("delay", help="group delay figures from wrdata files of the delay bench")
    delay_parser.add_argument("files", nargs="+")
    args = parser.parse_args(argv)
    try:
        figures = delay(args.files)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
