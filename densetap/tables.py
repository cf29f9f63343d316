"""gm/ID tables of the low-voltage MOSFETs"""

import argparse
import hashlib
import json
import math
import numbers
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
import zipfile
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from . import design, spice

LIMITS = design.ROOT / "signoff" / "tap.limits.toml"
FOLDER = "build/tables"
KIT = "ihp-sg13g2"
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
POLARITY = {"nmos": 1, "pmos": -1}
LENGTHS_UM = (0.13, 0.18, 0.25, 0.35, 0.5, 1.0)
VGS = tuple(round(step * 0.02, 2) for step in range(61))
VDS = (0.1, 0.2, 0.4, 0.6, 0.9, 1.2)
VSB = {"nmos": (0.0, 0.2, 0.4), "pmos": (0.0,)}
WIDTH_UM = 10.0
FINGERS = 1

# The schematic flavour is the kit's pre-layout device, whose overlap and fringe stand in for the wiring
# that extraction adds later. The layout flavour leaves them out, as the extracted fingers do.
FLAVOURS = {"schematic": 1, "layout": 0}
FREQUENCY = 1.95e9
OMEGA = 2 * math.pi * FREQUENCY
GROUPS = ("g", "d", "s")
FIGURES = ("id_w", "gm_w", "gds_w", "gm_id", "gds_id", "ft", "cgg", "cgs", "cgd", "cdd", "cgg_op")
SWEPT = ("id_w", "gm_w", "gds_w", "cgg", "cgs", "cgd", "cdd", "cgg_op")
LOGARITHMIC = ("id_w", "gm_w", "gds_w")
AXES = (("l", "l_um", "um"), ("vsb", "vsb", "V"), ("vds", "vds", "V"), ("vgs", "vgs", "V"))
EDGE = 1e-9
TIMEOUT_S = 900
REBUILD = "run make tables"


class TableError(ValueError):
    pass


# Kit files

def kit_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice"


def _present(path):
    if not path.is_file():
        raise TableError(f"kit file {path} is missing")
    return path


def kit_files():
    """The kit files that a sweep deck reads, in a fixed order."""
    folder = kit_folder()
    init = _present(folder / ".spiceinit")
    models = folder / "models"
    corner = _present(models / "cornerMOSlv.lib")
    model = _present(models / "sg13g2_moslv_mod.lib")
    files = [corner, model]

    # add the parameter files that the model file includes
    for name in dict.fromkeys(re.findall(r"(?im)^\s*\.include\s+['\"]?([^\s'\"]+)", model.read_text())):
        files.append(_present(models / name))

    # add the PSP libraries that .spiceinit loads
    libraries = []
    for entry in re.findall(r"(?im)^\s*osdi\s+['\"]?([^\s'\"]+)", init.read_text()):
        if "psp103" in Path(entry).name:
            path = entry.replace("$PDK_ROOT", str(folder.parents[2])).replace("$PDK", KIT)
            libraries.append(_present(Path(path)))
    if not libraries:
        raise TableError(f"{init} loads no psp103 library")
    return [init] + files + libraries


def fingerprint(files=None):
    """sha256 over the model files and PSP libraries, by their names inside the kit."""
    files = kit_files() if files is None else files
    folder = kit_folder()
    digest = hashlib.sha256()
    for path in files[1:]:
        try:
            name = path.relative_to(folder).as_posix()
        except ValueError:
            name = path.name
        digest.update(name.encode() + b"\0" + hashlib.sha256(path.read_bytes()).digest())
    return digest.hexdigest()


def sections(files=None):
    files = kit_files() if files is None else files
    text = files[1].read_text()
    return {name.lower() for name in re.findall(r"(?im)^\s*\.lib\s+(\S+)\s*$", text)}


# Corners

def corners(path=LIMITS, names=None):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path} cannot be read: {error}") from None
    if table.get("kit") != KIT:
        raise TableError(f"{path}: kit {table.get('kit')!r} is not {KIT}")
    found = table.get("corner")
    if not isinstance(found, list) or not found:
        raise TableError(f"{path}: no [[corner]]")
    entries = []
    for entry in found:
        name, process, temp = entry.get("name"), entry.get("process"), entry.get("temp")
        if not isinstance(name, str) or not re.fullmatch(r"\w+", name):
            raise TableError(f"{path}: corner name {name!r} is not a plain word")
        if not isinstance(process, str) or not re.fullmatch(r"\w+", process):
            raise TableError(f"{path}: corner {name} has process {process!r}")
        if isinstance(temp, bool) or not isinstance(temp, (int, float)):
            raise TableError(f"{path}: corner {name} has temperature {temp!r}")
        entries.append(entry)
    if names:
        known = {entry["name"]: entry for entry in entries}
        unknown = [name for name in names if name not in known]
        if unknown:
            raise TableError(f"{path}: no corner named {', '.join(unknown)}")
        entries = [known[name] for name in dict.fromkeys(names)]
    return entries


def check(entries, files=None):
    """Fails on a corner whose process has no MOS section in the kit."""
    files = kit_files() if files is None else files
    found = sections(files)
    for entry in entries:
        if f"mos_{entry['process']}".lower() not in found:
            raise TableError(f"process {entry['process']} of corner {entry['name']} has no .LIB mos_{entry['process']} in {files[1]}")


# Sweep deck

def _device(device):
    if device in DEVICES:
        return device
    for short, model in DEVICES.items():
        if device == model:
            return short
    raise TableError(f"device {device!r} is none of {', '.join(list(DEVICES) + list(DEVICES.values()))}")


def op_names(device, copies=len(VGS)):
    model = DEVICES[device]
    return ["v(drg)", "v(b)"] + [f"@n.xg{k}.n{model}[{value}]" for k in range(copies) for value in ("ids", "gm", "gds", "cgg")]


def ac_names(copies=len(VGS)):
    names = [f"imag(i(vg{group}{k}))" for group in GROUPS for k in range(copies)]
    return names + [f"imag(i(vad{k}))" for k in range(copies)]


def _volts(value):
    return f"{value + 0.0:g}"


def deck(entry, device, length, models, flavour="schematic"):
    sign = POLARITY[device]
    model = DEVICES[device]
    lines = [
        f"* gm/ID sweep of {model}, L {length} um, corner {entry['name']}, {flavour} device",
        ".option num_threads=1",
        f".lib {models}/cornerMOSlv.lib mos_{entry['process']}",
        f".temp {entry['temp']}",
    ]

    # share drain, source and bulk sources, one set a group
    for group in GROUPS:
        lines.append(f"Vdr{group} dr{group} 0 dc {_volts(sign * VDS[0])}" + (" ac 1" if group == "d" else ""))
        lines.append(f"Vsr{group} sr{group} 0 dc 0" + (" ac 1" if group == "s" else ""))
    lines.append("Vb b 0 dc 0")

    # give every copy its own gate source and drain ammeter
    for group in GROUPS:
        for k, vgs in enumerate(VGS):
            lines.append(f"Vg{group}{k} g{group}{k} 0 dc {_volts(sign * vgs)}" + (" ac 1" if group == "g" else ""))
            lines.append(f"Va{group}{k} dr{group} d{group}{k} 0")
            lines.append(f"X{group}{k} d{group}{k} g{group}{k} sr{group} b {model} w={WIDTH_UM:g}u l={length:g}u ng={FINGERS} pre_layout={FLAVOURS[flavour]}")

    # step the shared sources, one op and one ac point a bias
    op = op_names(device)
    lines += [
        ".control",
        "save all " + " ".join(op[2:]),
        "set wr_vecnames",
        "set wr_singlescale",
        "set appendwrite",
        "foreach vbulk " + " ".join(_volts(-sign * vsb) for vsb in VSB[device]),
        "alter vb dc = $vbulk",
        "foreach vdrain " + " ".join(_volts(sign * vds) for vds in VDS),
        *(f"alter vdr{group} dc = $vdrain" for group in GROUPS),
        "op",
        "wrdata op.txt " + " ".join(op),
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        "wrdata ac.txt " + " ".join(ac_names()),
        "destroy all",
        "end",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Output parsing

def _value(text, name, where):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"{where}: {name} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{where}: {name} reads {text!r}")
    return value


def blocks(text, names, count, where="output"):
    """Rows of a wrdata file written with wr_vecnames and appendwrite, one header a row."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) != 2 * count:
        raise TableError(f"{where}: {len(lines)} lines where {2 * count} were expected")
    rows = []
    for number in range(count):
        header = lines[2 * number].split()
        values = lines[2 * number + 1].split()
        if header[1:] != list(names):
            raise TableError(f"{where}: block {number + 1} does not name the expected {len(names)} columns")
        if len(values) != len(header):
            raise TableError(f"{where}: block {number + 1} holds {len(values)} values under {len(header)} names")
        rows.append([_value(value, name, where) for name, value in zip(header, values)])
    return np.array(rows)


def parse(op_text, ac_text, device, copies=len(VGS)):
    """Per-um figures of one sweep run, shaped (vsb, vds, vgs)."""
    sign = POLARITY[device]
    biases = [(vsb, vds) for vsb in VSB[device] for vds in VDS]
    op = blocks(op_text, op_names(device, copies), len(biases), "op.txt")
    ac = blocks(ac_text, ac_names(copies), len(biases), "ac.txt")

    # check each block against its bias and frequency
    for number, (vsb, vds) in enumerate(biases):
        drain, bulk = op[number, 1], op[number, 2]
        if abs(drain - sign * vds) > 1e-6 or abs(bulk + sign * vsb) > 1e-6:
            raise TableError(f"op.txt: block {number + 1} is at drain {drain:g} V, bulk {bulk:g} V, not at vds {vds} V, vsb {vsb} V")
        if abs(ac[number, 0] / FREQUENCY - 1) > 1e-9:
            raise TableError(f"ac.txt: block {number + 1} is at {ac[number, 0]:g} Hz, not {FREQUENCY:g} Hz")

    # scale to figures per um of width
    shape = (len(VSB[device]), len(VDS), copies)
    values = op[:, 3:].reshape(len(biases), copies, 4)
    currents = ac[:, 1:].reshape(len(biases), 4, copies)
    figures = {
        "id_w": values[:, :, 0],
        "gm_w": values[:, :, 1],
        "gds_w": values[:, :, 2],
        "cgg_op": values[:, :, 3],
        "cgg": -currents[:, 0] / OMEGA,
        "cgd": currents[:, 1] / OMEGA,
        "cgs": currents[:, 2] / OMEGA,
        "cdd": currents[:, 3] / OMEGA,
    }
    figures = {name: (array / WIDTH_UM).reshape(shape) for name, array in figures.items()}
    for name in ("id_w", "cgg", "cgs", "cgd", "cdd"):
        if not (figures[name] > 0).all():
            raise TableError(f"{name} is not positive at every bias of the run")
    return figures


# Sweep runs

def version():
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise TableError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise TableError("ngspice -v did not finish") from None
    for line in done.stdout.splitlines():
        if re.search(r"ngspice-\S+\s*:", line):
            return line.strip("* ").strip()
    raise TableError("ngspice -v printed no version line")


def sweep(entry, device, length, runs, files, flavour="schematic"):
    name = f"{entry['name']}_{device}_{length:g}" + ("" if flavour == "schematic" else f"_{flavour}")
    folder = Path(runs) / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(files[0], folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck(entry, device, length, files[1].parent, flavour))
    start = time.monotonic()
    spice.run(folder, "deck.sp", TableError, TIMEOUT_S, "ngspice.log", {"PDK_ROOT": str(kit_folder().parents[2])})
    seconds = time.monotonic() - start
    try:
        op_text, ac_text = (folder / "op.txt").read_text(), (folder / "ac.txt").read_text()
    except OSError as error:
        raise TableError(f"{name}: {error}") from None
    try:
        return parse(op_text, ac_text, device), seconds
    except TableError as error:
        raise TableError(f"{name}: {error}") from None


def derive(figures):
    """Adds the ratios and the transit frequency to the swept figures."""
    figures = dict(figures)
    figures["gm_id"] = figures["gm_w"] / figures["id_w"]
    figures["gds_id"] = figures["gds_w"] / figures["id_w"]
    figures["ft"] = figures["gm_w"] / (2 * math.pi * figures["cgg"])
    return figures


def table_path(folder, corner, device, flavour="schematic"):
    if flavour not in FLAVOURS:
        raise TableError(f"flavour {flavour!r} is none of {', '.join(FLAVOURS)}")
    return Path(folder) / corner / (f"{_device(device)}.npz" if flavour == "schematic" else f"{_device(device)}_{flavour}.npz")


def _metadata(path):
    with np.load(path, allow_pickle=False) as stored:
        return json.loads(str(stored["meta"]))


def stale(path, entry, device, current=None, flavour="schematic"):
    """Why the stored table must be swept again, or None when it matches the kit, the corner and the grid."""
    current = fingerprint() if current is None else current
    if not path.is_file():
        return "no table yet"
    try:
        meta = _metadata(path)
    except (OSError, ValueError, KeyError, zipfile.BadZipFile):
        return "the table cannot be read"
    if meta.get("fingerprint") != current:
        return "the kit files differ from those of the table"
    if meta.get("corner") != dict(entry):
        return "the corner entry differs from that of the table"
    if meta.get("grid") != grid(device):
        return "the grid differs from that of the table"
    if meta.get("pre_layout") != FLAVOURS[flavour]:
        return "the device flavour differs from that of the table"
    return None


def grid(device):
    return {"l_um": list(LENGTHS_UM), "vsb": list(VSB[device]), "vds": list(VDS), "vgs": list(VGS)}


def save(path, entry, device, results, seconds, ngspice, current, flavour="schematic"):
    figures = derive({name: np.stack([results[length][name] for length in LENGTHS_UM]) for name in SWEPT})
    meta = {
        "corner": dict(entry),
        "device": DEVICES[device],
        "w_um": WIDTH_UM,
        "ng": FINGERS,
        "pre_layout": FLAVOURS[flavour],
        "ac_hz": FREQUENCY,
        "ngspice": ngspice,
        "sweep_s": round(seconds, 2),
        "fingerprint": current,
        "grid": grid(device),
        "units": {"id_w": "A/um", "gm_w": "S/um", "gds_w": "S/um", "gm_id": "1/V", "gds_id": "1/V", "ft": "Hz",
                  "cgg": "F/um", "cgs": "F/um", "cgd": "F/um", "cdd": "F/um", "cgg_op": "F/um"},
    }
    axes = {key: np.array(values) for key, values in grid(device).items()}
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".part.npz")
    np.savez(partial, meta=np.array(json.dumps(meta)), **axes, **figures)
    partial.replace(path)


def build(out=FOLDER, jobs=None, names=None, force=False, limits=LIMITS, flavours=tuple(FLAVOURS)):
    jobs = max(1, jobs or os.cpu_count() or 1)
    entries = corners(limits, names)
    files = kit_files()
    check(entries, files)
    current = fingerprint(files)
    ngspice = version()

    # keep tables swept from the same kit files
    work = []
    for flavour in flavours:
        for entry in entries:
            for device in DEVICES:
                path = table_path(out, entry["name"], device, flavour)
                reason = "forced" if force else stale(path, entry, device, current, flavour)
                if reason:
                    print(f"sweep {entry['name']} {device} {flavour}: {reason}", flush=True)
                    work.append((entry, device, flavour))
                else:
                    print(f"skip {entry['name']} {device} {flavour}: {path} matches the kit (fingerprint {current[:12]})", flush=True)
    if not work:
        print("every table is up to date, nothing swept", flush=True)
        return 0

    # sweep every length of every table
    tasks = [(entry, device, flavour, length) for entry, device, flavour in work for length in LENGTHS_UM]
    runs = Path(out) / "runs"
    results, seconds = {}, {}
    print(f"sweeping {len(tasks)} runs of {len(work)} tables with {jobs} jobs ({ngspice})", flush=True)
    start = time.monotonic()
    with ThreadPoolExecutor(jobs) as pool:
        futures = {pool.submit(sweep, entry, device, length, runs, files, flavour): (entry["name"], device, flavour, length)
                   for entry, device, flavour, length in tasks}
        try:
            for count, future in enumerate(as_completed(futures), 1):
                corner, device, flavour, length = futures[future]
                figures, taken = future.result()
                results.setdefault((corner, device, flavour), {})[length] = figures
                seconds[(corner, device, flavour)] = seconds.get((corner, device, flavour), 0.0) + taken
                print(f"[{count:3}/{len(tasks)}] {corner:8} {device} {flavour:9} L {length:<4g} um {taken:6.1f} s", flush=True)
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    total = time.monotonic() - start

    # write one table a corner, device and flavour
    points = 0
    for entry, device, flavour in work:
        key = (entry["name"], device, flavour)
        path = table_path(out, entry["name"], device, flavour)
        save(path, entry, device, results[key], seconds[key], ngspice, current, flavour)
        points += len(LENGTHS_UM) * len(VSB[device]) * len(VDS) * len(VGS)
        print(f"wrote {path}", flush=True)
    print(f"swept {points} points in {total:.1f} s with {jobs} jobs", flush=True)
    return 0


# Look-up

def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TableError(f"{name} {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise TableError(f"{name} {value!r} is not a number")
    return value


def _inside(value, axis, name, unit):
    low, high = float(axis[0]), float(axis[-1])
    if not low - EDGE <= value <= high + EDGE:
        raise TableError(f"{name} {value:g} {unit} is outside the swept {low:g} to {high:g} {unit}")
    return min(max(value, low), high)


def _weights(axis, value):
    """Grid indices and weights of a linear interpolation."""
    if len(axis) == 1:
        return [(0, 1.0)]
    index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
    share = (value - axis[index]) / (axis[index + 1] - axis[index])
    return [(place, weight) for place, weight in ((index, 1 - share), (index + 1, share)) if weight > 0]


def _cubic(axis, curve, value, logarithmic):
    """Cubic through the four grid points around the value, in log where all four are positive."""
    index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
    start = min(max(index - 1, 0), len(axis) - 4)
    points = axis[start:start + 4]
    values = curve[start:start + 4]
    use_log = logarithmic and bool((values > 0).all())
    if use_log:
        values = np.log(values)
    result = 0.0
    for i in range(4):
        term = values[i]
        for j in range(4):
            if j != i:
                term *= (value - points[j]) / (points[i] - points[j])
        result += term
    return math.exp(result) if use_log else result


class Table:
    def __init__(self, arrays, meta, path):
        self.path = path
        self.meta = meta
        self.axes = {name: np.asarray(arrays[key], dtype=float) for name, key, _ in AXES}
        self.units = {name: unit for name, _, unit in AXES}
        self.figures = {name: np.asarray(arrays[name], dtype=float) for name in SWEPT}
        shape = tuple(len(self.axes[name]) for name, _, _ in AXES)
        for name, array in self.figures.items():
            if array.shape != shape:
                raise TableError(f"{path}: {name} has shape {array.shape}, not {shape}, {REBUILD}")

    def _point(self, l, vgs, vds, vsb):
        place = {}
        for name, value in (("l", l), ("vgs", vgs), ("vds", vds), ("vsb", vsb)):
            place[name] = _inside(_number(value, name), self.axes[name], name, self.units[name])
        return place

    def _at(self, place):
        neighbours = []
        for li, lw in _weights(self.axes["l"], place["l"]):
            for si, sw in _weights(self.axes["vsb"], place["vsb"]):
                for di, dw in _weights(self.axes["vds"], place["vds"]):
                    neighbours.append((lw * sw * dw, li, si, di))

        # blend the corners in log where every one is positive
        values = {}
        for name in SWEPT:
            found = [(weight, _cubic(self.axes["vgs"], self.figures[name][li, si, di], place["vgs"], name in LOGARITHMIC))
                     for weight, li, si, di in neighbours]
            if name in LOGARITHMIC and all(value > 0 for _, value in found):
                values[name] = math.exp(sum(weight * math.log(value) for weight, value in found))
            else:
                values[name] = sum(weight * value for weight, value in found)

        # derive the ratios from the interpolated figures
        values["gm_id"] = values["gm_w"] / values["id_w"]
        values["gds_id"] = values["gds_w"] / values["id_w"]
        values["ft"] = values["gm_w"] / (2 * math.pi * values["cgg"])
        return {name: values[name] for name in FIGURES}

    def at(self, l, vgs, vds, vsb=0.0):
        """Every figure, per um of width, at one bias; PMOS voltages are magnitudes."""
        return self._at(self._point(l, vgs, vds, vsb))

    def at_gm_id(self, l, gm_id, vds, vsb=0.0):
        """The bias above the gm/ID peak where gm/ID equals the target, with its vgs."""
        target = _number(gm_id, "gm_id")
        place = self._point(l, self.axes["vgs"][0], vds, vsb)
        ratios = []
        for vgs in self.axes["vgs"]:
            ratios.append(self._at(dict(place, vgs=float(vgs)))["gm_id"])
        ratios = np.array(ratios)
        peak = int(np.argmax(ratios))
        low, high = float(ratios[peak:].min()), float(ratios[peak])
        if not low <= target <= high:
            raise TableError(f"gm_id {target:g} 1/V is outside the swept {low:g} to {high:g} 1/V at l {place['l']:g} um, vds {place['vds']:g} V, vsb {place['vsb']:g} V")

        # bracket the crossing on the falling branch, then halve it
        for index in range(peak, len(ratios)):
            if ratios[index] == target:
                return dict(self._at(dict(place, vgs=float(self.axes["vgs"][index]))), vgs=float(self.axes["vgs"][index]))
            if ratios[index] > target > ratios[index + 1]:
                break
        left, right = float(self.axes["vgs"][index]), float(self.axes["vgs"][index + 1])
        for _ in range(60):
            middle = (left + right) / 2
            if self._at(dict(place, vgs=middle))["gm_id"] > target:
                left = middle
            else:
                right = middle
        vgs = (left + right) / 2
        return dict(self._at(dict(place, vgs=vgs)), vgs=vgs)


def load(corner, device, folder=FOLDER, flavour="schematic"):
    """The table of one corner; device is nmos, pmos or the model name (sg13_lv_nmos, sg13_lv_pmos)."""
    path = table_path(folder, corner, device, flavour)
    if not path.is_file():
        raise TableError(f"{path} is missing, {REBUILD}")
    try:
        with np.load(path, allow_pickle=False) as stored:
            arrays = {key: stored[key] for key in stored.files}
        meta = json.loads(str(arrays["meta"]))
        table = Table(arrays, meta, path)
    except TableError:
        raise
    except (OSError, ValueError, KeyError, zipfile.BadZipFile) as error:
        raise TableError(f"{path} cannot be read ({error}), {REBUILD}") from None
    if meta.get("fingerprint") != fingerprint():
        raise TableError(f"{path} was swept from other kit files than those under {kit_folder()}, {REBUILD}")
    if meta.get("pre_layout") != FLAVOURS[flavour]:
        raise TableError(f"{path} does not hold the {flavour} device, {REBUILD}")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m densetap.tables")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="sweep both devices at every corner into gm/ID tables")
    command.add_argument("--out", default=FOLDER)
    command.add_argument("--jobs", type=int, default=os.cpu_count())
    command.add_argument("--corner", nargs="+", metavar="NAME", help="sweep only these corners")
    command.add_argument("--force", action="store_true", help="sweep tables that match the kit too")
    command.add_argument("--limits", default=LIMITS, help="corner list (signoff/tap.limits.toml)")
    command.add_argument("--flavour", nargs="+", choices=list(FLAVOURS), default=list(FLAVOURS), help="device flavours to sweep")
    args = parser.parse_args(argv)
    try:
        return build(args.out, args.jobs, args.corner, args.force, args.limits, tuple(args.flavour))
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
