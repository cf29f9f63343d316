"""Missed rows of a signoff sim log against the open list"""

import argparse
import re
import sys
from pathlib import Path

ROW = re.compile(r"^row (\S+), (met|missed|not measured)\b")
CRASH = re.compile(r"^(\S+ \S+): ngspice: Error")


class OpenRowsError(RuntimeError):
    pass


def rows(log):
    """Verdict of every row that signoff sim printed, by row name."""
    path = Path(log)
    if not path.is_file():
        raise OpenRowsError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        match = ROW.match(line)
        if match:
            found[match[1]] = match[2]
        crash = CRASH.match(line)
        if crash:
            raise OpenRowsError(f"{path}: the run of {crash[1]} failed in ngspice")
    if not found:
        raise OpenRowsError(f"{path}: signoff sim printed no row, so nothing was judged")
    return found


def open_rows(pending):
    """Row names that signoff/pending holds open: the last part of every key of three parts or more, such as
    tap:spec:ripple_rejection or tap:whole:full_scale_gain, without an item after a slash."""
    path = Path(pending)
    if not path.is_file():
        raise OpenRowsError(f"{path}: no such file")
    names = set()
    for line in path.read_text().splitlines():
        words = line.split()
        parts = words[0].split(":") if words else []
        if len(parts) >= 3:
            names.add(parts[-1].split("/", 1)[0])
    return names


def judge(log, pending):
    """Rows missed without an open row, and rows that could not be measured, each as (row, verdict)."""
    verdicts = rows(log)
    listed = open_rows(pending)
    failing = []
    for name, verdict in verdicts.items():
        if verdict == "not measured" or (verdict == "missed" and name not in listed):
            failing.append((name, verdict))
    return verdicts, failing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m densetap.open_rows", description="fail on a row that signoff sim missed and signoff/pending does not hold")
    parser.add_argument("log", help="what signoff sim printed")
    parser.add_argument("pending", help="the open list")
    args = parser.parse_args(argv)
    try:
        verdicts, failing = judge(args.log, args.pending)
    except OpenRowsError as error:
        print(f"open_rows: {error}", file=sys.stderr)
        return 1
    for name, verdict in verdicts.items():
        note = " (open in signoff/pending)" if verdict == "missed" and (name, verdict) not in failing else ""
        print(f"{name}: {verdict}{note}")
    if failing:
        print("open_rows: " + ", ".join(f"{name} {verdict}" for name, verdict in failing) + ", and not open", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
