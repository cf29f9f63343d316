"""Mismatch of lv MOS pairs"""

import argparse
import hashlib
import json
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

from . import design, spice

TABLE = design.ROOT / "build" / "tables" / "mismatch.npz"
DEVICES = ("nmos", "pmos")
LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5, 1.0)
WIDTHS_UM = (0.3, 0.6, 1.2, 2.4)
GM_ID = tuple(range(6, 23))
FIGURES = ("id", "gm")
PAIRS = 200
SEED = 1
PROCESS = "tt"
TEMPERATURE_C = 27
VDS_V = 0.6
SWEEP_V = (0.0, 1.5, 0.005)
PLAN_AVT_MV_UM = {"nmos": 3.9, "pmos": 2.2}
MODEL_FILES = ("cornerMOSlv.lib", "sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib", "sg13g2_moslv_parm.lib")
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
GM_CHECK_RTOL = 0.03
TIMEOUT_S = 900
FORMAT = 1


class MismatchError(ValueError):
    pass


def kit(root=None):
    return Path(root or os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def kit_files(root=None, models=MODEL_FILES, osdi=OSDI_FILES):
    base = kit(root)
    files = {name: base / "models" / name for name in models}
    files.update({name: base / "osdi" / name for name in osdi})
    files[".spiceinit"] = base / ".spiceinit"
    return files


def fingerprint(root=None, files=None, error=MismatchError):
    """SHA-256 of every kit file that a table depends on; a missing file raises error."""
    found = {}
    for name, path in (files or kit_files(root)).items():
        if not path.is_file():
            raise error(f"model file {path} is missing")
        found[name] = hashlib.sha256(path.read_bytes()).hexdigest()
    return found


LENGTH_FILE = "sg13g2_moslv_mismatch.lib"


def length_sigma(device, root=None):
    """The kit's 1-sigma length mismatch of one lv MOS device in m (its parameter sg13g2_lv_<device>_dl_mm)."""
    if device not in DEVICES:
        raise MismatchError(f"device {device!r} is not one of {', '.join(DEVICES)}")
    path = kit(root) / "models" / LENGTH_FILE
    if not path.is_file():
        raise MismatchError(f"model file {path} is missing")
    name = f"sg13g2_lv_{device}_dl_mm"
    found = re.findall(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", path.read_text(), flags=re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise MismatchError(f"{path} gives {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise MismatchError(f"{path}: {name} = {found[0]!r} is not a number") from None
    if not 0 < value < 1e-7:
        raise MismatchError(f"{path}: {name} = {value:g} m is not a length sigma of a few nm")
    return value


def check_process(process, root=None):
    library = kit(root) / "models" / "cornerMOSlv.lib"
    if not library.is_file():
        raise MismatchError(f"model file {library} is missing")
    if not re.search(rf"(?im)^\s*\.lib\s+mos_{re.escape(process)}_mismatch\s*$", library.read_text()):
        raise MismatchError(f"{library} has no section mos_{process}_mismatch for process {process!r}")


def points(sweep=SWEEP_V):
    start, stop, step = sweep
    return int(round((stop - start) / step)) + 1


def size_name(device, l, w):
    return f"mismatch_{device}_{l:g}_{w:g}"


def current(side, pair):
    return f"i(v{side}{pair})"


def probe(device, side, pair):
    return f"@n.x{side}{pair}.nsg13_lv_{device}[gm]"


def names(device, pairs):
    currents = [current(side, pair) for pair in range(pairs) for side in "ab"]
    probes = [probe(device, side, pair) for pair in range(pairs) for side in "ab"]
    return currents, probes


def deck(device, l, w, pairs, seed, process=PROCESS, sweep=SWEEP_V, root=None):
    models = kit(root) / "models"
    currents, probes = names(device, pairs)
    start, stop, step = sweep
    lines = [
        f"* {pairs} pairs of sg13_lv_{device} w={w:g}u l={l:g}u with mismatch",
        f".lib {models}/cornerMOSlv.lib mos_{process}_mismatch",
        f".option seed={seed}",
        "* ngspice 45 runs its OpenMP device loop on 2 threads unless told, whatever OMP_NUM_THREADS says",
        ".option num_threads=1",
        f".temp {TEMPERATURE_C}",
    ]

    # bias, PMOS flipped so the sweep and the currents read as magnitudes
    if device == "nmos":
        lines += ["Vg g 0 0", f"Vd d 0 {VDS_V}"]
    else:
        lines += ["Vg 0 g 0", f"Vd 0 d {VDS_V}"]
    for pair in range(pairs):
        for side in "ab":
            name = f"{side}{pair}"
            ammeter = f"d d{name}" if device == "nmos" else f"d{name} d"
            lines.append(f"v{name} {ammeter} 0")
            lines.append(f"x{name} d{name} g 0 0 sg13_lv_{device} w={w:g}u l={l:g}u ng=1")

    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "save " + " ".join(currents),
        "save " + " ".join(probes),
        f"dc Vg {start:g} {stop:g} {step:g}",
        "wrdata sweep.txt " + " ".join(currents + probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse(text, device, pairs, count):
    """Gate voltage, drain currents and gm of a wrdata file, as arrays of (points, instances)."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MismatchError("the sweep output is empty")
    header = lines[0].split()
    if header[0] != "v-sweep":
        raise MismatchError(f"the sweep output starts with {header[0]!r}, not v-sweep")
    currents, probes = names(device, pairs)
    expected = currents + probes
    if sorted(header[1:]) != sorted(expected):
        missing = sorted(set(expected) - set(header[1:]))
        extra = sorted(set(header[1:]) - set(expected))
        raise MismatchError(f"the sweep output's columns differ from the deck's: missing {missing[:4]}, extra {extra[:4]}")
    if len(set(header)) != len(header):
        raise MismatchError("the sweep output repeats a column")
    if len(lines) - 1 != count:
        raise MismatchError(f"the sweep output has {len(lines) - 1} rows, not {count}")

    # rows of numbers
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MismatchError(f"line {number} of the sweep output has {len(fields)} fields, not {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MismatchError(f"line {number} of the sweep output holds text that is no number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MismatchError("the sweep output holds a value that is not finite")

    column = {name: index for index, name in enumerate(header)}
    gate = data[:, 0]
    if not np.all(np.diff(gate) > 0):
        raise MismatchError("the swept gate voltage does not rise")
    ids = data[:, [column[name] for name in currents]]
    gms = data[:, [column[name] for name in probes]]
    return gate, ids, gms


def pair_sigma(first, second):
    """Sample standard deviation over the pairs of (first - second) / mean, for arrays of (points, pairs)."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or first.ndim != 2:
        raise MismatchError(f"pairs of shapes {first.shape} and {second.shape} do not match as (points, pairs)")
    if first.shape[1] < 2:
        raise MismatchError(f"{first.shape[1]} pair gives no standard deviation")
    mean = (first + second) / 2
    with np.errstate(divide="ignore", invalid="ignore"):
        relative = (first - second) / mean
    return np.std(relative, axis=1, ddof=1)


def check_draws(ids):
    """Fail when two instances carry the same current over the whole sweep, so share one draw."""
    distinct = np.unique(np.asarray(ids).T, axis=0).shape[0]
    if distinct != ids.shape[1]:
        raise MismatchError(f"only {distinct} of {ids.shape[1]} instances differ, so the instances share their draws")


def branch(gm_id):
    """Indices from the gm/ID peak up to the first point where gm/ID stops falling."""
    peak = int(np.argmax(gm_id))
    end = peak + 1
    while end < gm_id.size and gm_id[end] < gm_id[end - 1]:
        end += 1
    return np.arange(peak, end)


def on_grid(gm_id, values, grid=GM_ID):
    """Values at the gm/ID grid along a falling branch, NaN where the branch does not reach."""
    rising = gm_id[::-1]
    result = np.full(len(grid), np.nan)
    for index, target in enumerate(grid):
        if rising[0] <= target <= rising[-1]:
            result[index] = np.interp(target, rising, values[::-1])
    return result


def reduce(gate, ids, gms):
    """Mean gm/ID and the pair sigmas of ID and gm along the sweep, and both sigmas on the gm/ID grid."""
    check_draws(ids)
    mean_id = ids.mean(axis=1)
    mean_gm = gms.mean(axis=1)
    if not np.all(mean_id > 0):
        raise MismatchError("the mean drain current is not positive at every point")
    gm_id = mean_gm / mean_id
    sigma_id = pair_sigma(ids[:, 0::2], ids[:, 1::2])
    sigma_gm = pair_sigma(gms[:, 0::2], gms[:, 1::2])
    used = branch(gm_id)

    # gm from the model against the slope of the current
    slope = np.gradient(mean_id, gate)
    error = np.abs(mean_gm[used] / slope[used] - 1)
    if used.size < 3 or np.max(error[1:-1]) > GM_CHECK_RTOL:
        raise MismatchError(f"the model's gm differs from the slope of ID by up to {np.max(error):.1%}")

    return {
        "gm_id": gm_id,
        "sigma_id": sigma_id,
        "sigma_gm": sigma_gm,
        "grid_id": on_grid(gm_id[used], sigma_id[used]),
        "grid_gm": on_grid(gm_id[used], sigma_gm[used]),
        "peak": float(gm_id[used[0]]),
        "low": float(gm_id[used[-1]]),
    }


def fit(gm_id, sigma):
    """Least squares of sigma^2 = (gm/ID)^2 s_vt^2 + s_beta^2 with both terms non-negative, as (s_vt, s_beta)."""
    gm_id = np.asarray(gm_id, dtype=float)
    sigma = np.asarray(sigma, dtype=float)
    keep = np.isfinite(gm_id) & np.isfinite(sigma)
    if np.count_nonzero(keep) < 2:
        raise MismatchError("fewer than two gm/ID points to fit")
    x = gm_id[keep] ** 2
    y = sigma[keep] ** 2
    matrix = np.column_stack([x, np.ones_like(x)])
    solution = np.linalg.lstsq(matrix, y, rcond=None)[0]

    # fall back to the better one-term fit when a term comes out negative
    if np.any(solution < 0):
        candidates = [np.array([max(0.0, x @ y / (x @ x)), 0.0]), np.array([0.0, max(0.0, y.mean())])]
        solution = min(candidates, key=lambda terms: np.sum((matrix @ terms - y) ** 2))
    return float(np.sqrt(solution[0])), float(np.sqrt(solution[1]))


def avt_mv_um(s_vt, l, w):
    return s_vt * math.sqrt(w * l) / math.sqrt(2) * 1e3


def run(device, l, w, pairs, seed, folder, process=PROCESS, sweep=SWEEP_V, root=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit(root) / ".spiceinit", folder / ".spiceinit")
    (folder / "sweep.txt").unlink(missing_ok=True)
    (folder / "deck.sp").write_text(deck(device, l, w, pairs, seed, process, sweep, root))
    spice.run(folder, "deck.sp", MismatchError, TIMEOUT_S, environment=None if root is None else {"PDK_ROOT": str(root)})
    output = folder / "sweep.txt"
    if not output.is_file():
        raise MismatchError(f"ngspice wrote no {output}")
    return parse(output.read_text(), device, pairs, points(sweep))


def sizes(devices=DEVICES, lengths=LENGTHS_UM, widths=WIDTHS_UM):
    return [(device, l, w) for device in devices for l in lengths for w in widths]


def missed(row):
    return [target for target, value in zip(GM_ID, row) if not np.isfinite(value)]


def build(out=TABLE, jobs=2, pairs=PAIRS, seed=SEED, force=False, process=PROCESS, devices=DEVICES,
          lengths=LENGTHS_UM, widths=WIDTHS_UM, runs=None, sweep=SWEEP_V, root=None):
    """Run every deck and write the table; returns the table, or the stored one when it is current."""
    started = time.monotonic()
    out = Path(out)
    runs = Path(runs) if runs is not None else out.parent / "runs"
    devices, lengths, widths = tuple(devices), tuple(float(l) for l in lengths), tuple(float(w) for w in widths)
    if pairs < 2:
        raise MismatchError(f"{pairs} pairs give no standard deviation")
    for device in devices:
        if device not in DEVICES:
            raise MismatchError(f"device {device!r} is not one of {', '.join(DEVICES)}")
    prints = fingerprint(root)
    check_process(process, root)
    settings = {"seed": seed, "pairs": pairs, "process": process, "devices": list(devices),
                "lengths_um": list(lengths), "widths_um": list(widths), "sweep_v": list(sweep)}

    # skip a current table
    if out.exists() and not force:
        try:
            stored = load(out, root)
        except MismatchError as error:
            print(f"rebuilding {out}: {error}", flush=True)
        else:
            if all(stored.metadata.get(key) == value for key, value in settings.items()):
                print(f"{out} is current (seed {seed}, {pairs} pairs, same kit files), use --force to rebuild", flush=True)
                return stored

    # one deck a size, each with its own seed
    todo = sizes(devices, lengths, widths)
    seeds = {size: seed * 1000 + index for index, size in enumerate(todo)}
    print(f"{len(todo)} decks of {pairs} pairs at {process}, {TEMPERATURE_C} C, VDS {VDS_V} V, seed {seed}, {jobs} jobs", flush=True)
    results = {}

    def one(size):
        begun = time.monotonic()
        device, l, w = size
        gate, ids, gms = run(device, l, w, pairs, seeds[size], runs / size_name(*size), process, sweep, root)
        return size, gate, reduce(gate, ids, gms), time.monotonic() - begun

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        pending = {pool.submit(one, size) for size in todo}
        while pending:
            finished, pending = wait(pending, return_when=FIRST_EXCEPTION)
            for future in finished:
                if future.exception() is not None:
                    for other in pending:
                        other.cancel()
                    raise future.exception()
                size, gate, result, seconds = future.result()
                results[size] = (gate, result)
                device, l, w = size
                at = result["grid_id"][GM_ID.index(16)]
                note = ""
                if missed(result["grid_id"]):
                    note = f", gm/ID {', '.join(map(str, missed(result['grid_id'])))} not reached, stored as NaN"
                print(f"[{len(results)}/{len(todo)}] {device} l={l:g} w={w:g}: {seconds:.1f} s, gm/ID "
                      f"{result['low']:.1f} to {result['peak']:.1f}, sigma ID at 16 {at:.3f}{note}", flush=True)

    # arrays over device, length, width
    shape = (len(devices), len(lengths), len(widths))
    gate = next(iter(results.values()))[0]
    arrays = {
        "devices": np.array(devices),
        "lengths_um": np.array(lengths),
        "widths_um": np.array(widths),
        "gm_id": np.array(GM_ID, dtype=float),
        "vgs_v": gate,
        "sigma_id": np.full(shape + (len(GM_ID),), np.nan),
        "sigma_gm": np.full(shape + (len(GM_ID),), np.nan),
        "sweep_gm_id": np.zeros(shape + (gate.size,)),
        "sweep_sigma_id": np.zeros(shape + (gate.size,)),
        "sweep_sigma_gm": np.zeros(shape + (gate.size,)),
        "s_vt": np.zeros(shape),
        "s_beta": np.zeros(shape),
        "avt_mv_um": np.zeros(shape),
    }
    for (device, l, w), (_, result) in results.items():
        index = (devices.index(device), lengths.index(l), widths.index(w))
        arrays["sigma_id"][index] = result["grid_id"]
        arrays["sigma_gm"][index] = result["grid_gm"]
        arrays["sweep_gm_id"][index] = result["gm_id"]
        arrays["sweep_sigma_id"][index] = result["sigma_id"]
        arrays["sweep_sigma_gm"][index] = result["sigma_gm"]
        s_vt, s_beta = fit(GM_ID, result["grid_id"])
        arrays["s_vt"][index] = s_vt
        arrays["s_beta"][index] = s_beta
        arrays["avt_mv_um"][index] = avt_mv_um(s_vt, l, w)

    metadata = dict(settings, format=FORMAT, vds_v=VDS_V, temperature_c=TEMPERATURE_C,
                    corner=f"mos_{process}_mismatch", gm_id=list(GM_ID), deck_seeds={size_name(*size): value for size, value in seeds.items()},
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


KEYS = ("devices", "lengths_um", "widths_um", "gm_id", "vgs_v", "sigma_id", "sigma_gm", "sweep_gm_id",
        "sweep_sigma_id", "sweep_sigma_gm", "s_vt", "s_beta", "avt_mv_um", "metadata")


class Table:
    def __init__(self, arrays, metadata):
        self.arrays = arrays
        self.metadata = metadata
        self.devices = [str(device) for device in arrays["devices"]]
        self.lengths = arrays["lengths_um"]
        self.widths = arrays["widths_um"]
        self.gm_id = arrays["gm_id"]

    def _bracket(self, axis, grid, value):
        if not grid[0] - 1e-9 <= value <= grid[-1] + 1e-9:
            raise MismatchError(f"{axis} = {value:g} um lies outside the table's {grid[0]:g} to {grid[-1]:g} um")
        upper = int(np.searchsorted(grid, value - 1e-9))
        if abs(grid[upper] - value) <= 1e-9:
            return [(upper, 1.0)]
        weight = (value - grid[upper - 1]) / (grid[upper] - grid[upper - 1])
        return [(upper - 1, 1 - weight), (upper, weight)]

    def sigma(self, device, l, w, gm_id, figure="id"):
        """1 sigma relative difference of a pair of device w x l (um) at gm/ID (1/V), of ID or of gm.

        Between grid sizes, sigma x sqrt(W L) is interpolated bilinearly in l and w, so sigma follows
        1/sqrt(W L) between the sizes that were simulated."""
        if device not in self.devices:
            raise MismatchError(f"device {device!r} is not one of {', '.join(self.devices)}")
        if figure not in FIGURES:
            raise MismatchError(f"figure {figure!r} is not one of {', '.join(FIGURES)}")
        lengths = self._bracket("l", self.lengths, l)
        widths = self._bracket("w", self.widths, w)
        if not self.gm_id[0] <= gm_id <= self.gm_id[-1]:
            raise MismatchError(f"gm_id = {gm_id:g} 1/V lies outside the table's {self.gm_id[0]:g} to {self.gm_id[-1]:g} 1/V")
        values = self.arrays[f"sigma_{figure}"][self.devices.index(device)]
        total = 0.0
        for length, length_weight in lengths:
            for width, width_weight in widths:
                row = values[length, width]
                upper = min(int(np.searchsorted(self.gm_id, gm_id)), len(self.gm_id) - 1)
                lower = max(upper - 1, 0) if self.gm_id[upper] != gm_id else upper
                if not (np.isfinite(row[lower]) and np.isfinite(row[upper])):
                    raise MismatchError(f"gm_id = {gm_id:g} 1/V is not reached by {device} "
                                        f"l={self.lengths[length]:g} w={self.widths[width]:g}")
                area = self.lengths[length] * self.widths[width]
                total += length_weight * width_weight * np.interp(gm_id, self.gm_id, row) * math.sqrt(area)
        return float(total / math.sqrt(l * w))

    def mirrored_gm_3sigma(self, device, l, w, gm_id):
        return 3 * self.sigma(device, l, w, gm_id, figure="gm")

    def avt(self, device):
        return self.arrays["avt_mv_um"][self.devices.index(device)]

    def threshold_sigma(self, device, l, w):
        """1 sigma threshold shift of one device w x l (um) in V, from A_VT interpolated bilinearly in l and w."""
        if device not in self.devices:
            raise MismatchError(f"device {device!r} is not one of {', '.join(self.devices)}")
        values = self.avt(device)
        total = 0.0
        for length, length_weight in self._bracket("l", self.lengths, l):
            for width, width_weight in self._bracket("w", self.widths, w):
                total += length_weight * width_weight * values[length, width]
        return float(total / math.sqrt(l * w) * 1e-3)


def load(path=TABLE, root=None):
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path} is missing, build it with python3 -m densetap.mismatch build")
    try:
        with np.load(path, allow_pickle=False) as stored:
            arrays = {key: stored[key] for key in stored.files}
        metadata = json.loads(str(arrays["metadata"]))
    except (OSError, ValueError, KeyError, EOFError) as error:
        raise MismatchError(f"{path} is not a mismatch table: {error}") from None
    missing = [key for key in KEYS if key not in arrays]
    if missing or not isinstance(metadata, dict) or metadata.get("format") != FORMAT:
        raise MismatchError(f"{path} is not a mismatch table of format {FORMAT} (missing {', '.join(missing) or 'nothing'})")
    shape = (arrays["devices"].size, arrays["lengths_um"].size, arrays["widths_um"].size, arrays["gm_id"].size)
    if arrays["sigma_id"].shape != shape or arrays["sigma_gm"].shape != shape:
        raise MismatchError(f"{path}: the sigma arrays are not of shape {shape}")
    if metadata.get("fingerprint") != fingerprint(root):
        raise MismatchError(f"{path} is stale, the kit's model or OSDI files changed since it was built")
    return Table(arrays, metadata)


def mirrored_gm_3sigma(device, l, w, gm_id, path=TABLE):
    """3 sigma relative gm difference of a pair of device w x l (um) at gm/ID (1/V)."""
    return load(path).mirrored_gm_3sigma(device, l, w, gm_id)


def summary(table):
    for device in table.devices:
        index = table.devices.index(device)
        avt = table.avt(device)
        print(f"{device}: A_VT in mV um from sigma ID against gm/ID, plan {PLAN_AVT_MV_UM[device]} mV um")
        print("  l \\ w  " + " ".join(f"{w:7g}" for w in table.widths))
        for row, l in enumerate(table.lengths):
            print(f"  {l:6g} " + " ".join(f"{value:7.2f}" for value in avt[row]))
        print(f"  median {np.median(avt):.2f} mV um against {PLAN_AVT_MV_UM[device]} mV um in the plan")
        for row, l in enumerate(table.lengths):
            for column, w in enumerate(table.widths):
                gone = missed(table.arrays["sigma_id"][index, row, column])
                if gone:
                    print(f"  {device} l={l:g} w={w:g}: gm/ID {', '.join(map(str, gone))} not reached, NaN in the table")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m densetap.mismatch")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="Monte Carlo of lv MOS pairs into a mismatch table")
    command.add_argument("--out", default=str(TABLE))
    command.add_argument("--jobs", type=int, default=2)
    command.add_argument("--pairs", type=int, default=PAIRS)
    command.add_argument("--seed", type=int, default=SEED)
    command.add_argument("--force", action="store_true")
    command.add_argument("--process", default=PROCESS)
    command.add_argument("--device", nargs="+", default=list(DEVICES), help="a subset of the devices, for a quick table")
    command.add_argument("--length", nargs="+", type=float, default=list(LENGTHS_UM), help="a subset of the lengths in um")
    command.add_argument("--width", nargs="+", type=float, default=list(WIDTHS_UM), help="a subset of the widths in um")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        table = build(args.out, args.jobs, args.pairs, args.seed, args.force, args.process, args.device,
                      args.length, args.width)
    except MismatchError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    summary(table)
    print(f"total time {time.monotonic() - started:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
