"""Missed rows of a signoff sim log against the open list"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

ROW = re.compile(r"^row (\S+), (met|missed|not measured)\b")
CORNER = re.compile(r"\) at ([a-z_]+)\b")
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
            corner = CORNER.search(line)
            found[match[1]] = (match[2], corner[1] if corner else None)
        crash = CRASH.match(line)
        if crash:
            raise OpenRowsError(f"{path}: the run of {crash[1]} failed in ngspice")
    if not found:
        raise OpenRowsError(f"{path}: signoff sim printed no row, so nothing was judged")
    return found


def open_rows(pending):
    """Row names that signoff/pending holds open: the last part of every key of three parts or more, such as
    tap:spec:ripple_rejection, without an item after a slash."""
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


def read_config(path):
    path = Path(path)
    if not path.is_file():
        raise OpenRowsError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise OpenRowsError(f"{path}: {error}") from None


def row_scope(config):
    """From a configuration and the file it includes (a path from the project's root, as signoff takes it):
    the stretch rows that no [[goal]] bounds, which signoff prints and gates nothing on, and the corners of
    every row that names its own."""
    table = read_config(config)
    parts = [table] + ([read_config(table["include"])] if table.get("include") else [])
    specs = [spec for part in parts for spec in part.get("spec", [])]
    bounded = {goal.get("figure", "").removeprefix("spec.") for part in parts for goal in part.get("goal", [])}
    ungated = {spec["name"] for spec in specs if spec.get("stretch") and spec["name"] not in bounded}
    corners = {spec["name"]: set(spec["corners"]) for spec in specs if spec.get("corners")}
    return ungated, corners


def judge(log, pending, config=None):
    """Rows missed without an open row, and rows that could not be measured, each as (row, verdict). A missed
    stretch row that no goal bounds is left to signoff, which gates nothing on it, and so is a row judged at a
    corner outside its own corners, which signoff sim judges when it is told to run that corner alone."""
    found = rows(log)
    listed = open_rows(pending)
    ungated, corners = row_scope(config) if config else (set(), {})
    verdicts, failing = {}, []
    for name, (verdict, corner) in found.items():
        verdicts[name] = verdict
        outside = name in corners and corner is not None and corner not in corners[name]
        if verdict == "not measured" or (verdict == "missed" and name not in listed and name not in ungated and not outside):
            failing.append((name, verdict))
    return verdicts, failing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m densetap.open_rows", description="fail on a row that signoff sim missed and signoff/pending does not hold")
    parser.add_argument("log", help="what signoff sim printed")
    parser.add_argument("pending", help="the open list")
    parser.add_argument("--config", help="the configuration that signoff sim ran, for its stretch rows")
    args = parser.parse_args(argv)
    try:
        verdicts, failing = judge(args.log, args.pending, args.config)
    except OpenRowsError as error:
        print(f"open_rows: {error}", file=sys.stderr)
        return 1
    for name, verdict in verdicts.items():
        note = " (open in signoff/pending, a stretch row that gates nothing, or outside its own corners)" if verdict == "missed" and (name, verdict) not in failing else ""
        print(f"{name}: {verdict}{note}")
    if failing:
        print("open_rows: " + ", ".join(f"{name} {verdict}" for name, verdict in failing) + ", and not open", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
