"""Group delay picture tests"""

import math
import struct

import numpy as np
import pytest

from densetap import plot
from densetap.corners import corners

NAMES = [corner["name"] for corner in corners()]
BAND = np.linspace(1.7e9, 2.2e9, 51)


def fake_run(folder):
    for index, name in enumerate(NAMES):
        transfer = np.exp(-2j * math.pi * BAND * (70 + 3 * index) * 1e-12)
        path = folder / "spec" / "delay" / name / plot.TRANSFER
        path.parent.mkdir(parents=True)
        path.write_text("".join(f"{f:.9e} {h.real:.9e} {h.imag:.9e}\n" for f, h in zip(BAND, transfer)))
    return folder


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_draws_every_corner(tmp_path, capsys):
    print(f"fake delay files for {len(NAMES)} corners make a small PNG")
    run = fake_run(tmp_path / "run")
    out = tmp_path / "doc" / "group_delay.png"
    status = plot.main(["--run", str(run), "--out", str(out)])
    printed = capsys.readouterr()
    print(printed.out, printed.err)
    assert status == 0
    assert png_size(out) == (800, 500)
    assert out.stat().st_size < 100_000
    assert f"group delay of {len(NAMES)} corners" in printed.out


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_bad_corner_fails(tmp_path, capsys, damage):
    print(f"a {damage} delay file of the last corner stops the plot")
    run = fake_run(tmp_path / "run")
    path = run / "spec" / "delay" / NAMES[-1] / plot.TRANSFER
    if damage == "missing":
        path.unlink()
    else:
        path.write_text(path.read_text().replace("e+09", "GHz", 1))
    out = tmp_path / "group_delay.png"
    status = plot.main(["--run", str(run), "--out", str(out)])
    printed = capsys.readouterr()
    print(printed.out, printed.err)
    assert status == 1
    assert f"plot: corner {NAMES[-1]}:" in printed.err
    assert not out.exists()


def test_commit_names_the_work_tree():
    print("the commit label is a short hash, with -dirty for a changed work tree")
    commit = plot.revision()
    assert commit.removesuffix("-dirty").isalnum()
