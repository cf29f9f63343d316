"""Document picture tests"""

import math
import shutil
import struct
import tempfile

import numpy as np
import pytest
from matplotlib import image

from densetap import figures, mismatch, model, plot, tables

TABLES = tables.design.ROOT / "build" / "tables"
BAND = np.linspace(1.7e9, 2.2e9, 51)
PNG = b"\x89PNG\r\n\x1a\n"


def fake_run(folder):
    for index, name in enumerate(figures.JUDGED_CORNERS):
        transfer = np.exp(-2j * math.pi * BAND * (70 + 5 * index) * 1e-12)
        path = folder / "spec" / "delay" / name / plot.TRANSFER
        path.parent.mkdir(parents=True)
        path.write_text("".join(f"{f:.9e} {h.real:.9e} {h.imag:.9e}\n" for f, h in zip(BAND, transfer)))
    netlist = folder / "netlists" / "tap.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text("* stand-in, the model is replaced in these tests\n")
    return folder


@pytest.fixture
def quick_model(monkeypatch, tmp_path):
    """Replaces the two-minute kit model by straight delay lines."""
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    def fake(point, names=None, wiring="extracted", **options):
        print(f"stand-in model of {', '.join(names)} on {options['netlist']}")
        found = {}
        for index, name in enumerate(names):
            delay = (72 + 5 * index - 10 * (BAND - BAND[0]) / 1e9) * 1e-12
            found[name] = (None, None, None, model.Prediction(BAND, delay, delay.min() * 1e12, delay.max() * 1e12, 0.0))
        return found
    monkeypatch.setattr(model, "model_all", fake)


def run(capsys, *argv):
    status = figures.main([str(word) for word in argv])
    printed = capsys.readouterr()
    print(printed.out, printed.err)
    return status, printed


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == PNG
    return struct.unpack(">II", data[16:24])


def test_draws_four_pictures(tmp_path, capsys, quick_model):
    print("the tables, a fake signoff run and a stand-in model give four small PNG files")
    status, printed = run(capsys, "--out", tmp_path / "doc", "--run", fake_run(tmp_path / "run"), "--tables", TABLES)
    assert status == 0
    for name in figures.FILES.values():
        path = tmp_path / "doc" / name
        assert png_size(path) == (800, 500)
        assert image.imread(path).shape[:2] == (500, 800)
        assert 10_000 < path.stat().st_size < 120_000
        assert b"densetap.figures" in path.read_bytes()
        assert f"wrote {path}" in printed.out
    assert b"signoff run" in (tmp_path / "doc" / figures.FILES["delay"]).read_bytes()


def test_sweep_comes_from_the_table():
    print("a point of the NMOS L 0.13 um curve equals the table's own look-up")
    sweep = figures.device_sweeps(TABLES)["nmos"][0]
    index = 30
    expected = tables.load("tt", "nmos", TABLES).at(0.13, float(sweep.vgs[index]), 0.6)
    assert sweep.length == 0.13
    assert sweep.vgs[index] == pytest.approx(0.6)
    assert sweep.gm_id[index] == pytest.approx(expected["gm_id"], rel=1e-12)
    assert sweep.id_w[index] == pytest.approx(expected["id_w"], rel=1e-12)
    assert sweep.ft[index] == pytest.approx(expected["ft"], rel=1e-12)


def test_pair_curve_comes_from_the_table():
    print("the NMOS 0.6/0.13 curve at gm/ID 16 is 3 sigma gm of the table in percent")
    pair = figures.pair_curves(TABLES / "mismatch.npz")[0]
    assert (pair.device, pair.width, pair.length) == ("nmos", 0.6, 0.13)
    sigma = mismatch.load(TABLES / "mismatch.npz").sigma("nmos", 0.13, 0.6, 16, figure="gm")
    assert pair.percent[list(pair.gm_id).index(16)] == pytest.approx(300 * sigma, rel=1e-12)


@pytest.mark.parametrize("values, start", [([1.0, 3.0, 2.0], 1), ([3.0, 1.0, 2.0], 0), ([2.0, 1.0, 3.0], 2)])
def test_branch_starts_at_the_peak(values, start):
    print(f"gm/ID {values} falls from index {start}")
    assert list(figures.falling(np.array(values))) == list(range(start, len(values)))


def test_value_not_finite_fails():
    print("a NaN in a curve stops the pictures")
    with pytest.raises(figures.FigureError, match="not finite"):
        figures._finite("curve", np.array([1.0, np.nan]))


def assert_failed(status, printed, out, words):
    assert status == 1
    assert printed.err.startswith("figures: ")
    assert words in printed.err
    assert not out.exists() or not any(out.iterdir())


@pytest.mark.parametrize("damage, words", [
    ("no_run", "signoff run folder"),
    ("no_delay", "ff_cold"),
    ("garbled_delay", "ss_hot"),
    ("no_netlist", "tap.spice is missing"),
])
def test_bad_run_fails(tmp_path, capsys, quick_model, damage, words):
    print(f"signoff run with {damage} stops the pictures before any is drawn")
    folder = fake_run(tmp_path / "run")
    if damage == "no_run":
        folder = tmp_path / "empty"
    elif damage == "no_delay":
        (folder / "spec" / "delay" / "ff_cold" / plot.TRANSFER).unlink()
    elif damage == "garbled_delay":
        path = folder / "spec" / "delay" / "ss_hot" / plot.TRANSFER
        path.write_text(path.read_text().replace("e+09", "GHz", 1))
    else:
        (folder / "netlists" / "tap.spice").unlink()
    out = tmp_path / "doc"
    status, printed = run(capsys, "--out", out, "--run", folder, "--tables", TABLES)
    assert_failed(status, printed, out, words)


@pytest.mark.parametrize("damage, words", [
    ("empty", "nmos.npz is missing"),
    ("garbled_table", "nmos.npz cannot be read"),
    ("no_mismatch", "mismatch.npz is missing"),
    ("garbled_mismatch", "mismatch.npz is not a mismatch table"),
    ("broken_zip_mismatch", "mismatch.npz is not a mismatch table"),
])
def test_bad_tables_fail(tmp_path, capsys, quick_model, damage, words):
    print(f"table folder with {damage} stops the pictures before any is drawn")
    folder = tmp_path / "tables"
    (folder / "tt").mkdir(parents=True)
    if damage != "empty":
        for device in ("nmos", "pmos"):
            shutil.copy(TABLES / "tt" / f"{device}.npz", folder / "tt" / f"{device}.npz")
        shutil.copy(TABLES / "mismatch.npz", folder / "mismatch.npz")
    if damage == "garbled_table":
        (folder / "tt" / "nmos.npz").write_bytes(b"not a table\n")
    elif damage == "no_mismatch":
        (folder / "mismatch.npz").unlink()
    elif damage == "garbled_mismatch":
        (folder / "mismatch.npz").write_bytes(b"not a table\n")
    elif damage == "broken_zip_mismatch":
        (folder / "mismatch.npz").write_bytes(b"PK\x03\x04 cut short")
    out = tmp_path / "doc"
    status, printed = run(capsys, "--out", out, "--run", fake_run(tmp_path / "run"), "--tables", folder)
    assert_failed(status, printed, out, words)


def test_model_failure_fails(tmp_path, capsys, monkeypatch):
    print("a model that stops with an error leaves no picture")
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    def broken(*args, **options):
        raise model.ModelError("ngspice failed on the kit deck at tt")
    monkeypatch.setattr(model, "model_all", broken)
    out = tmp_path / "doc"
    status, printed = run(capsys, "--out", out, "--run", fake_run(tmp_path / "run"), "--tables", TABLES)
    assert_failed(status, printed, out, "kit deck at tt (model decks kept in")
