"""Mismatch of resistor and capacitor pairs"""

import argparse
import json
import math
import re
import shutil
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

from . import design, mismatch, spice

TABLE = design.ROOT / "build" / "tables" / "passive.npz"
RESISTORS = ("rppd", "rhigh")
CAPACITOR = "cap_cmim"
MODELS = RESISTORS + (CAPACITOR,)
RESISTOR_WIDTHS_UM = (0.5, 1.0, 2.0, 4.0)
RESISTOR_LENGTHS_UM = (1.0, 2.0, 4.0, 8.0, 15.0, 30.0, 60.0)
CAPACITOR_SIDES_UM = (5.0, 7.0, 10.0, 14.0, 20.0, 30.0)
CHAIN_SEGMENTS = (1, 2, 4, 8)
CHAIN_SIZES_UM = {"rppd": (0.5, 3.85), "rhigh": (0.5, 15.0)}
PAIRS = 1000
SEED = 1
CORNER = "typ"
TEMPERATURE_C = 27
BIAS_V = 0.1
FREQUENCY_HZ = 1e6
MODEL_FILES = ("cornerRES.lib", "resistors_mod_mismatch.lib", "cornerCAP.lib", "capacitors_mod_mismatch.lib")
OSDI_FILES = ("r3_cmc.osdi",)
LIBRARIES = {"rppd": ("cornerRES.lib", "res"), "rhigh": ("cornerRES.lib", "res"), CAPACITOR: ("cornerCAP.lib", "cap")}
SIZE_KEYS = {"rppd": {"w", "l", "segments", "model"}, "rhigh": {"w", "l", "segments", "model"}, CAPACITOR: {"w", "l", "model"}}
TIMEOUT_S = 300
FORMAT = 1


class PassiveError(ValueError):
    pass


kit = mismatch.kit


def kit_files(root=None):
    return mismatch.kit_files(root, MODEL_FILES, OSDI_FILES)


def fingerprint(root=None):
    return mismatch.fingerprint(files=kit_files(root), error=PassiveError)


def section(model, corner):
    library, prefix = LIBRARIES[model]
    return library, f"{prefix}_{corner}_mismatch"


def check_corner(corner, root=None):
    for library, name in dict.fromkeys(section(model, corner) for model in MODELS):
        path = kit(root) / "models" / library
        if not path.is_file():
            raise PassiveError(f"model file {path} is missing")
        if not re.search(rf"(?im)^\s*\.lib\s+{re.escape(name)}\s*$", path.read_text()):
            raise PassiveError(f"{path} has no section {name} for corner {corner!r}")


def deck_name(model, w, l, segments=1):
    return f"passive_{model}_{w:g}_{l:g}_{segments}"


def current(side, pair):
    return f"i(v{side}{pair})"


def names(pairs):
    return [current(side, pair) for pair in range(pairs) for side in "ab"]


def deck(model, w, l, segments, pairs, seed, corner=CORNER, root=None):
    if model not in MODELS:
        raise PassiveError(f"model {model!r} is not one of {', '.join(MODELS)}")
    if model == CAPACITOR and segments != 1:
        raise PassiveError(f"{CAPACITOR} takes no segments, got {segments}")
    library, name = section(model, corner)
    described = f"{segments} {model} bars" if segments > 1 else model
    lines = [
        f"* {pairs} pairs of {described} w={w:g}u l={l:g}u with mismatch",
        f".lib {kit(root) / 'models' / library} {name}",
        f".option seed={seed}",
        "* ngspice 45 runs its OpenMP device loop on 2 threads unless told, whatever OMP_NUM_THREADS says",
        ".option num_threads=1",
        f".temp {TEMPERATURE_C}",
    ]

    # one ammeter and one chain or capacitor per instance
    if model == CAPACITOR:
        lines.append("Vd d 0 dc 0 ac 1")
    else:
        lines.append(f"Vd d 0 {BIAS_V:g}")
    for pair in range(pairs):
        for side in "ab":
            instance = f"{side}{pair}"
            lines.append(f"v{instance} d n{instance}_0 0")
            if model == CAPACITOR:
                lines.append(f"x{instance} n{instance}_0 0 {CAPACITOR} w={w:g}u l={l:g}u m=1")
                continue
            nodes = [f"n{instance}_{index}" for index in range(segments)] + ["0"]
            for index in range(segments):
                lines.append(f"x{instance}_{index} {nodes[index]} {nodes[index + 1]} 0 {model} w={w:g}u l={l:g}u b=0 m=1")

    # raw file in ASCII, because wrdata slows down with the square of the vector count
    analysis = f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}" if model == CAPACITOR else "op"
    lines += [".control", "set filetype=ascii", analysis, "write out.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_raw(text, wanted, complex_values):
    """Values of the wanted vectors in a one-point ASCII raw file, in the order asked."""
    lines = text.splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, colon, value = lines[index].partition(":")
        if colon:
            header[key.strip()] = value.strip()
        index += 1
    if index == len(lines):
        raise PassiveError("the raw file has no Variables section")
    flags = "complex" if complex_values else "real"
    if header.get("Flags") != flags:
        raise PassiveError(f"the raw file's flags are {header.get('Flags')!r}, not {flags}")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise PassiveError("the raw file does not give its variable and point counts") from None
    if points != 1:
        raise PassiveError(f"the raw file holds {points} points, not 1")

    # variable names
    variables = lines[index + 1:index + 1 + count]
    if len(variables) != count or index + 1 + count >= len(lines) or lines[index + 1 + count].strip() != "Values:":
        raise PassiveError(f"the raw file does not list {count} variables ahead of its values")
    found = []
    for number, line in enumerate(variables):
        fields = line.split()
        if len(fields) != 3 or fields[0] != str(number):
            raise PassiveError(f"variable line {number} of the raw file reads {line.strip()!r}")
        found.append(fields[1])
    position = {name: number for number, name in enumerate(found)}
    if len(position) != len(found):
        raise PassiveError("the raw file repeats a variable")
    missing = [name for name in wanted if name not in position]
    if missing:
        raise PassiveError(f"the raw file lacks {len(missing)} vectors of the deck, first {missing[0]}")

    # values of the single point, the first field being its index
    fields = "\n".join(lines[index + 2 + count:]).split()
    if len(fields) != count + 1 or fields[0] != "0":
        raise PassiveError(f"the raw file holds {len(fields) - 1} values, not {count}")
    try:
        if complex_values:
            values = [complex(*(float(part) for part in field.split(","))) for field in fields[1:]]
        else:
            values = [float(field) for field in fields[1:]]
    except (TypeError, ValueError):
        raise PassiveError("the raw file holds a value that is no number") from None
    result = np.array([values[position[name]] for name in wanted])
    if not np.all(np.isfinite(result)):
        raise PassiveError("the raw file holds a value that is not finite")
    return result


def values(model, currents):
    """Resistance in ohm or capacitance in F of every instance from its ammeter current."""
    if model == CAPACITOR:
        if np.any(currents.imag <= 0):
            raise PassiveError("a capacitor current does not lead its voltage")
        return currents.imag / (2 * math.pi * FREQUENCY_HZ)
    if not (np.all(currents > 0) or np.all(currents < 0)):
        raise PassiveError("the resistor currents are not all of one sign and nonzero")
    return BIAS_V / np.abs(currents)


def check_draws(instances):
    distinct = np.unique(instances).size
    if distinct != instances.size:
        raise PassiveError(f"only {distinct} of {instances.size} instances differ, so the instances share their draws")


def pair_sigma(first, second):
    """Sample standard deviation over the pairs of (first - second) / mean."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or first.ndim != 1:
        raise PassiveError(f"pairs of shapes {first.shape} and {second.shape} do not match")
    if first.size < 2:
        raise PassiveError(f"{first.size} pair gives no standard deviation")
    return float(np.std((first - second) / ((first + second) / 2), ddof=1))


def reduce(model, currents):
    instances = values(model, currents)
    check_draws(instances)
    return pair_sigma(instances[0::2], instances[1::2]), float(instances.mean())


def run(model, w, l, segments, pairs, seed, folder, corner=CORNER, root=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit(root) / ".spiceinit", folder / ".spiceinit")
    output = folder / "out.raw"
    output.unlink(missing_ok=True)
    (folder / "deck.sp").write_text(deck(model, w, l, segments, pairs, seed, corner, root))
    spice.run(folder, "deck.sp", PassiveError, TIMEOUT_S, environment=None if root is None else {"PDK_ROOT": str(root)})
    if not output.is_file():
        raise PassiveError(f"ngspice wrote no {output}")
    return parse_raw(output.read_text(), names(pairs), model == CAPACITOR)


def jobs_of(resistor_widths, resistor_lengths, capacitor_sides, chain_segments):
    todo = [(model, w, l, 1) for model in RESISTORS for l in resistor_lengths for w in resistor_widths]
    todo += [(model, *CHAIN_SIZES_UM[model], segments) for model in RESISTORS for segments in chain_segments]
    todo += [(CAPACITOR, w, l, 1) for l in capacitor_sides for w in capacitor_sides]

    # a chain of one bar at a grid size is that grid point's own run
    return list(dict.fromkeys(todo))


def build(out=TABLE, jobs=2, pairs=PAIRS, seed=SEED, force=False, corner=CORNER, resistor_widths=RESISTOR_WIDTHS_UM,
          resistor_lengths=RESISTOR_LENGTHS_UM, capacitor_sides=CAPACITOR_SIDES_UM, chain_segments=CHAIN_SEGMENTS,
          runs=None, root=None):
    """Run every deck and write the table; returns the table, or the stored one when it is current."""
    started = time.monotonic()
    out = Path(out)
    runs = Path(runs) if runs is not None else out.parent / "runs"
    resistor_widths = tuple(sorted(float(w) for w in resistor_widths))
    resistor_lengths = tuple(sorted(float(l) for l in resistor_lengths))
    capacitor_sides = tuple(sorted(float(side) for side in capacitor_sides))
    chain_segments = tuple(sorted(int(segments) for segments in chain_segments))
    if pairs < 2:
        raise PassiveError(f"{pairs} pairs give no standard deviation")
    if not chain_segments or chain_segments[0] != 1:
        raise PassiveError("the chain runs must start at one bar, against which the longer chains are compared")
    prints = fingerprint(root)
    check_corner(corner, root)
    settings = {"seed": seed, "pairs": pairs, "corner": corner, "resistor_widths_um": list(resistor_widths),
                "resistor_lengths_um": list(resistor_lengths), "capacitor_sides_um": list(capacitor_sides),
                "chain_segments": list(chain_segments), "chain_sizes_um": {model: list(size) for model, size in CHAIN_SIZES_UM.items()}}

    # skip a current table
    if out.exists() and not force:
        try:
            stored = load(out, root)
        except PassiveError as error:
            print(f"rebuilding {out}: {error}", flush=True)
        else:
            if all(stored.metadata.get(key) == value for key, value in settings.items()):
                print(f"{out} is current (seed {seed}, {pairs} pairs, same kit files), use --force to rebuild", flush=True)
                return stored

    # one deck a size, each with its own seed
    todo = jobs_of(resistor_widths, resistor_lengths, capacitor_sides, chain_segments)
    seeds = {size: seed * 1000 + index for index, size in enumerate(todo)}
    print(f"{len(todo)} decks of {pairs} pairs at {corner}, {TEMPERATURE_C} C, seed {seed}, {jobs} jobs", flush=True)
    results = {}

    def one(size):
        begun = time.monotonic()
        currents = run(*size, pairs, seeds[size], runs / deck_name(*size), corner, root)
        return size, reduce(size[0], currents), time.monotonic() - begun

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        pending = {pool.submit(one, size) for size in todo}
        while pending:
            finished, pending = wait(pending, return_when=FIRST_EXCEPTION)
            for future in finished:
                if future.exception() is not None:
                    for other in pending:
                        other.cancel()
                    raise future.exception()
                size, (sigma, mean), seconds = future.result()
                results[size] = (sigma, mean)
                model, w, l, segments = size
                unit = "fF" if model == CAPACITOR else "ohm"
                scale = 1e15 if model == CAPACITOR else 1.0
                print(f"[{len(results)}/{len(todo)}] {model} w={w:g} l={l:g} in {segments}: {seconds:.1f} s, "
                      f"mean {mean * scale:.5g} {unit}, pair sigma {sigma:.4%}", flush=True)

    # arrays over model, length and width
    resistor_shape = (len(RESISTORS), len(resistor_lengths), len(resistor_widths))
    capacitor_shape = (len(capacitor_sides), len(capacitor_sides))
    arrays = {
        "resistors": np.array(RESISTORS),
        "resistor_widths_um": np.array(resistor_widths),
        "resistor_lengths_um": np.array(resistor_lengths),
        "resistor_sigma": np.zeros(resistor_shape),
        "resistor_ohm": np.zeros(resistor_shape),
        "capacitor_widths_um": np.array(capacitor_sides),
        "capacitor_lengths_um": np.array(capacitor_sides),
        "capacitor_sigma": np.zeros(capacitor_shape),
        "capacitor_f": np.zeros(capacitor_shape),
        "chain_segments": np.array(chain_segments),
        "chain_sizes_um": np.array([CHAIN_SIZES_UM[model] for model in RESISTORS]),
        "chain_sigma": np.zeros((len(RESISTORS), len(chain_segments))),
    }
    for (model, w, l, segments), (sigma, mean) in results.items():
        if model == CAPACITOR:
            index = (capacitor_sides.index(l), capacitor_sides.index(w))
            arrays["capacitor_sigma"][index] = sigma
            arrays["capacitor_f"][index] = mean
            continue
        if (w, l) == CHAIN_SIZES_UM[model] and segments in chain_segments:
            arrays["chain_sigma"][RESISTORS.index(model), chain_segments.index(segments)] = sigma
        if segments == 1 and l in resistor_lengths and w in resistor_widths:
            index = (RESISTORS.index(model), resistor_lengths.index(l), resistor_widths.index(w))
            arrays["resistor_sigma"][index] = sigma
            arrays["resistor_ohm"][index] = mean

    metadata = dict(settings, format=FORMAT, temperature_c=TEMPERATURE_C, bias_v=BIAS_V, frequency_hz=FREQUENCY_HZ,
                    sections={model: section(model, corner)[1] for model in MODELS},
                    deck_seeds={deck_name(*size): value for size, value in seeds.items()},
                    fingerprint=prints, seconds=round(time.monotonic() - started, 1))
    arrays["metadata"] = np.array(json.dumps(metadata))
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    with open(partial, "wb") as handle:
        np.savez(handle, **arrays)
    partial.replace(out)
    table = load(out, root)
    print(f"wrote {out}", flush=True)
    return table


KEYS = ("resistors", "resistor_widths_um", "resistor_lengths_um", "resistor_sigma", "resistor_ohm", "capacitor_widths_um",
        "capacitor_lengths_um", "capacitor_sigma", "capacitor_f", "chain_segments", "chain_sizes_um", "chain_sigma", "metadata")


def _bracket(axis, grid, value):
    """Grid indices and weights around value, linear in the logarithm of the size."""
    if not grid[0] - 1e-9 <= value <= grid[-1] + 1e-9:
        raise PassiveError(f"{axis} = {value:g} um lies outside the table's {grid[0]:g} to {grid[-1]:g} um")
    upper = int(np.searchsorted(grid, value - 1e-9))
    if abs(grid[upper] - value) <= 1e-9:
        return [(upper, 1.0)]
    weight = math.log(value / grid[upper - 1]) / math.log(grid[upper] / grid[upper - 1])
    return [(upper - 1, 1 - weight), (upper, weight)]


def _number(size, key, name):
    value = size.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise PassiveError(f"{name}: {key} = {value!r} is not a positive size in um")
    return float(value)


class Table:
    def __init__(self, arrays, metadata):
        self.arrays = arrays
        self.metadata = metadata
        self.segments = [int(segments) for segments in arrays["chain_segments"]]

    def sigma(self, model, w, l, segments=1):
        """1 sigma relative difference of a pair of equal devices w x l (um), a resistor as a chain of equal bars.

        sigma x sqrt(W L) is interpolated bilinearly in log W and log L, and a chain of N bars takes the bar's
        sigma over sqrt(N)."""
        if model not in MODELS:
            raise PassiveError(f"model {model!r} is not one of {', '.join(MODELS)}")
        if isinstance(segments, bool) or not isinstance(segments, int):
            raise PassiveError(f"segments = {segments!r} is not a whole number of bars")
        if model == CAPACITOR:
            if segments != 1:
                raise PassiveError(f"segments = {segments} is not 1, which {CAPACITOR} takes")
            values = self.arrays["capacitor_sigma"]
            widths, lengths = self.arrays["capacitor_widths_um"], self.arrays["capacitor_lengths_um"]
        else:
            if not min(self.segments) <= segments <= max(self.segments):
                raise PassiveError(f"segments = {segments} lies outside the chains of {min(self.segments)} to "
                                   f"{max(self.segments)} bars that were run")
            values = self.arrays["resistor_sigma"][RESISTORS.index(model)]
            widths, lengths = self.arrays["resistor_widths_um"], self.arrays["resistor_lengths_um"]
        total = 0.0
        for length, length_weight in _bracket("l", lengths, l):
            for width, width_weight in _bracket("w", widths, w):
                total += length_weight * width_weight * values[length, width] * math.sqrt(lengths[length] * widths[width])
        return float(total / math.sqrt(w * l) / math.sqrt(segments))

    def resistor(self, size):
        """Pair sigma of a design point's resistor, {"w", "l"} in um with optional "segments" and "model" (rppd)."""
        return self._device(size, "rppd", RESISTORS)

    def capacitor(self, size):
        """Pair sigma of a design point's capacitor, {"w", "l"} in um."""
        return self._device(size, CAPACITOR, (CAPACITOR,))

    def _device(self, size, default, known):
        if not isinstance(size, dict):
            raise PassiveError(f"size {size!r} is not a dict of w, l and the like")
        model = size.get("model", default)
        if model not in known:
            raise PassiveError(f"model {model!r} is not one of {', '.join(known)}")
        extra = sorted(set(size) - SIZE_KEYS[model])
        if extra:
            raise PassiveError(f"{model} size {size}: {', '.join(extra)} is not read by the table")
        segments = size.get("segments", 1)
        if isinstance(segments, float) and segments.is_integer():
            segments = int(segments)
        return self.sigma(model, _number(size, "w", model), _number(size, "l", model), segments)

    def chain_ratio(self, model):
        """Measured chain sigma over the single bar's sigma / sqrt(N), for every chain length that was run."""
        row = self.arrays["chain_sigma"][RESISTORS.index(model)]
        return row * np.sqrt(self.arrays["chain_segments"]) / row[self.segments.index(1)]


def load(path=TABLE, root=None):
    path = Path(path)
    if not path.is_file():
        raise PassiveError(f"{path} is missing, build it with python3 -m densetap.passive build")
    try:
        with np.load(path, allow_pickle=False) as stored:
            arrays = {key: stored[key] for key in stored.files}
        metadata = json.loads(str(arrays["metadata"]))
    except (OSError, ValueError, KeyError, EOFError) as error:
        raise PassiveError(f"{path} is not a passive mismatch table: {error}") from None
    missing = [key for key in KEYS if key not in arrays]
    if missing or not isinstance(metadata, dict) or metadata.get("format") != FORMAT:
        raise PassiveError(f"{path} is not a passive mismatch table of format {FORMAT} (missing {', '.join(missing) or 'nothing'})")

    # shapes and values
    resistor_shape = (len(RESISTORS), arrays["resistor_lengths_um"].size, arrays["resistor_widths_um"].size)
    capacitor_shape = (arrays["capacitor_lengths_um"].size, arrays["capacitor_widths_um"].size)
    chain_shape = (len(RESISTORS), arrays["chain_segments"].size)
    for key, shape in (("resistor_sigma", resistor_shape), ("resistor_ohm", resistor_shape), ("capacitor_sigma", capacitor_shape),
                       ("capacitor_f", capacitor_shape), ("chain_sigma", chain_shape)):
        if arrays[key].shape != shape:
            raise PassiveError(f"{path}: {key} is of shape {arrays[key].shape}, not {shape}")
        if not np.all(np.isfinite(arrays[key])) or not np.all(arrays[key] > 0):
            raise PassiveError(f"{path}: {key} holds a value that is not a positive number")
    if [str(model) for model in arrays["resistors"]] != list(RESISTORS):
        raise PassiveError(f"{path}: the resistor models are {list(arrays['resistors'])}, not {list(RESISTORS)}")
    for key in ("resistor_widths_um", "resistor_lengths_um", "capacitor_widths_um", "capacitor_lengths_um", "chain_segments"):
        grid = arrays[key]
        if grid.ndim != 1 or grid.size < 1 or not np.all(np.diff(grid) > 0) or not np.all(grid > 0):
            raise PassiveError(f"{path}: {key} is not a rising list of positive values")
    if 1 not in arrays["chain_segments"]:
        raise PassiveError(f"{path}: the chains hold no single bar")
    if metadata.get("fingerprint") != fingerprint(root):
        raise PassiveError(f"{path} is stale, the kit's model or OSDI files changed since it was built")
    return Table(arrays, metadata)


def resistor(size, path=TABLE):
    """1 sigma relative difference between two equal resistors of a design point, e.g. {"w": 0.5, "l": 15.0,
    "segments": 6, "model": "rhigh"}."""
    return load(path).resistor(size)


def capacitor(size, path=TABLE):
    """1 sigma relative difference between two equal cap_cmim of a design point, e.g. {"w": 13.0, "l": 13.0}."""
    return load(path).capacitor(size)


def summary(table):
    arrays = table.arrays
    widths, lengths = arrays["resistor_widths_um"], arrays["resistor_lengths_um"]
    for index, model in enumerate(RESISTORS):
        print(f"{model}: 1 sigma pair difference in %")
        print("  l \\ w  " + " ".join(f"{w:7g}" for w in widths))
        for row, l in enumerate(lengths):
            print(f"  {l:6g} " + " ".join(f"{value * 100:7.3f}" for value in arrays["resistor_sigma"][index, row]))
        w, l = arrays["chain_sizes_um"][index]
        ratios = ", ".join(f"{segments} {ratio:.3f}" for segments, ratio in zip(table.segments, table.chain_ratio(model)))
        print(f"  chain of {w:g} x {l:g} um bars, sigma x sqrt(N) over one bar's: {ratios}")
    sides = arrays["capacitor_widths_um"]
    print(f"{CAPACITOR}: 1 sigma pair difference in %")
    print("  l \\ w  " + " ".join(f"{w:7g}" for w in sides))
    for row, l in enumerate(arrays["capacitor_lengths_um"]):
        print(f"  {l:6g} " + " ".join(f"{value * 100:7.3f}" for value in arrays["capacitor_sigma"][row]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m densetap.passive")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="Monte Carlo of resistor and capacitor pairs into a mismatch table")
    command.add_argument("--out", default=str(TABLE))
    command.add_argument("--jobs", type=int, default=2)
    command.add_argument("--pairs", type=int, default=PAIRS)
    command.add_argument("--seed", type=int, default=SEED)
    command.add_argument("--force", action="store_true")
    command.add_argument("--corner", default=CORNER, help="the kit's res_*_mismatch and cap_*_mismatch section")
    look = commands.add_parser("sigma", help="1 sigma pair difference of one size from the table")
    look.add_argument("model", help=", ".join(MODELS))
    look.add_argument("w", type=float, help="width in um")
    look.add_argument("l", type=float, help="length in um")
    look.add_argument("--segments", type=int, default=1, help="equal resistor bars in series")
    look.add_argument("--table", default=str(TABLE))
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        if args.command == "sigma":
            value = load(args.table).sigma(args.model, args.w, args.l, args.segments)
            bars = f" in {args.segments} bars" if args.segments > 1 else ""
            print(f"{args.model} {args.w:g} x {args.l:g} um{bars}: 1 sigma pair difference {value:.4%}")
            return 0
        table = build(args.out, args.jobs, args.pairs, args.seed, args.force, args.corner)
    except PassiveError as error:
        print(f"passive: {error}", file=sys.stderr)
        return 1
    summary(table)
    print(f"total time {time.monotonic() - started:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
