"""Gain-stage fault patches on the whole tap's schematic"""

import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

from densetap import gain_measure
from test_benches import WELLS, header, simulate, wells  # noqa: F401, the wells fixture is shared

ROOT = Path(__file__).resolve().parent.parent
TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
MISMATCH = 0.95


def patched_design(tmp_path, patch):
    """The design module of a copy of the project with one fault patch applied."""
    copy = tmp_path / "copy"
    for folder in ("densetap", "design"):
        shutil.copytree(ROOT / folder, copy / folder)
    if patch:
        done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=copy,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    spec = importlib.util.spec_from_file_location(f"design_{tmp_path.name}", copy / "densetap" / "design.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_bench(tmp_path, module, bench, wells, cut=()):
    body = (ROOT / "benches" / f"{bench}.sp").read_text().replace(WELLS, str(wells))
    for old, new in cut:
        assert old in body, f"{bench}.sp holds no line {old!r}"
        body = body.replace(old, new)
    lines = body.splitlines()
    point = module.load()
    return simulate(tmp_path / bench, bench, [lines[0], *header(TT), module.spice(point, whole=True).strip(), *lines[1:]])


def test_patches_say_they_are_deliberate():
    for patch in ("sign_switch_swapped.patch", "pmos_narrowed.patch"):
        first = (ROOT / "tests" / "faults" / patch).read_text().splitlines()[0]
        print(f"{patch}: {first}")
        assert first.startswith("Deliberate test bug")


def test_swapped_sign_sets_invert_every_code(wells, tmp_path):
    module = patched_design(tmp_path, "sign_switch_swapped.patch")
    mags = " ".join(str(magnitude) for magnitude in range(64))
    run_bench(tmp_path, module, "codes", wells, [(f" foreach mag {mags}", " foreach mag 1 63")])
    rows = [[float(word) for word in line.split()] for line in (tmp_path / "codes" / "codes.txt").read_text().splitlines() if line.strip()]
    low = [row for row in rows if row[0] == pytest.approx(1e8)]
    for row in low:
        code = ("-" if row[4] else "+") + f"{row[7]:.0f}"
        print(f"code {code} at 100 MHz: {row[1] * 1e6:+.2f} uS")
        assert (row[1] > 0) == bool(row[4]), f"code {code} kept its sign under the swapped sets"
    assert len(low) == 4


def test_narrowed_pmos_takes_code_one_below_30_db(wells, tmp_path):
    """By hand, code +1 falls below 30 dB at a nominal corner once the p side's b0 PMOS loses more than about
    12 % of its current, and the patch takes half of it (doc/hand_calculation.rst)."""
    nominal = {}
    for name, patch in (("clean", None), ("narrowed", "pmos_narrowed.patch")):
        folder = tmp_path / name
        module = patched_design(folder, patch)
        run_bench(folder, module, "ripple", wells)
        table = gain_measure.ripple_table(gain_measure.read_signal(folder / "ripple" / "ripple_signal.txt"),
                                          *gain_measure.read_supply(folder / "ripple" / "ripple_supply.txt"), MISMATCH)
        nominal[name] = table[(0, 1)]["nominal_db"]
        print(f"{name}: nominal rejection at code +1 {nominal[name]:.1f} dB at {table[(0, 1)]['nominal_hz']:.3g} Hz")
    assert nominal["clean"] > 30
    assert nominal["narrowed"] < 30
