# Tap layout generator tests

import dataclasses
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
import yaml

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "layout"), str(ROOT)]

import densetap.design as design
import tap_layout

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KLAYOUT_PATH = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout"
PORT_LAYERS = {(30, 2), (30, 25)}


def generate(out, point=None, root=ROOT):
    command = ["klayout", "-zz", "-rd", f"out={out}"]
    if point:
        command += ["-rd", f"point={point}"]
    command += ["-r", str(Path(root) / "layout" / "tap_layout.py")]
    assert shutil.which("klayout"), "klayout is not on PATH"
    assert KLAYOUT_PATH.is_dir(), f"no kit KLayout folder at {KLAYOUT_PATH}"
    print("running", " ".join(command), flush=True)
    return subprocess.run(command, cwd=root, env=dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH)),
                          capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds") / "tap.gds"
    run = generate(out)
    assert run.returncode == 0, run.stdout + run.stderr
    print(run.stdout.strip(), flush=True)
    layout = db.Layout()
    layout.read(str(out))
    return layout


def test_top_cell_is_tap(drawn):
    names = [cell.name for cell in drawn.top_cells()]
    print("top cells:", names)
    assert names == ["tap"]


def test_every_port_labelled_on_metal(drawn):
    top = drawn.cell("tap")
    found = {}
    for index in drawn.layer_indexes():
        info = drawn.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, set()).add((info.layer, info.datatype))
    for port in design.PORTS:
        print(port, sorted(found.get(port, ())))
        assert found.get(port) == PORT_LAYERS, f"port {port} is not labelled on Metal3 pin and text"


def placed_blocks(layout, cell, trans=None):
    """Every instance below a cell by its cell name, with its transformation into the cell, through row cells too."""
    trans = trans or db.DCplxTrans()
    found = {}
    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index)
        total = trans * instance.dcplx_trans
        found[child.name] = total
        if child.name in tap_layout.ROWS:
            found.update(placed_blocks(layout, child, total))
    return found


def test_halves_are_mirrored(drawn):
    top = drawn.cell("tap")
    placed = placed_blocks(drawn, top)
    axes = set()
    for name, trans in placed.items():
        if name.startswith("tap_") and name[4:6] in ("C1", "CL", "MF", "MS", "RL", "RB") and "P" in name[4:]:
            mate = name.replace("P", "N")
            assert mate in placed, f"{name} has no mirror image {mate}"
            assert trans.is_mirror() != placed[mate].is_mirror(), f"{name} and {mate} face the same way"
            axes.add(round((trans.disp.x + placed[mate].disp.x) / 2, 3))
    print("axes:", axes)
    assert len(axes) == 1


def test_area_is_compact(drawn):
    area = drawn.cell("tap").dbbox().area()
    print(f"area {area:.0f} um2")
    assert 0 < area < 8000


def test_missing_section_fails(tmp_path):
    point = yaml.safe_load(design.DESIGN.read_text())
    del point["lattice"]
    broken = tmp_path / "tap.yaml"
    broken.write_text(yaml.safe_dump(point))
    run = generate(tmp_path / "tap.gds", broken)
    print(run.stdout + run.stderr)
    assert run.returncode != 0
    assert "lattice" in run.stdout + run.stderr
    assert not (tmp_path / "tap.gds").exists()


def test_unknown_model_fails(tmp_path, monkeypatch):
    devices = design.devices(design.load())
    devices[0] = dataclasses.replace(devices[0], model="nokit")
    monkeypatch.setattr(design, "devices", lambda point: devices)
    with pytest.raises(ValueError, match="nokit"):
        tap_layout.generate(tmp_path / "tap.gds")
    assert not (tmp_path / "tap.gds").exists()


def test_attenuator_chain_is_one_run():
    devices = design.devices(design.load())
    uses = {}
    for device in devices:
        for pin, net in device.nets.items():
            if pin != "body":
                uses[net] = uses.get(net, 0) + 1
    bars = [device for device in devices if device.group == "attenuator_p" and device.model in design.RESISTORS]
    runs = tap_layout.chains(bars, uses)
    print([[device.name for device, _, _ in run] for run in runs])
    assert len(runs) == 1
    assert runs[0][0][1] == "a_p" and runs[0][-1][2] == "vss"
    assert [device.name for device, _, _ in runs[0]] == [device.name for device in bars]


def test_vss_shields_the_signal_tracks():
    print("signal-row nets take the bottom rows, vss the row above them over their whole span, bias nets above")
    Pin = tap_layout.blocks.Pin
    upper = [Pin("vbp", 10.0, 1.0), Pin("vbp", 60.0, 1.0), Pin("vdd", 5.0, 1.0), Pin("vdd", 70.0, 1.0), Pin("ng", 20.0, 1.0), Pin("ng", 30.0, 1.0)]
    lower = [Pin("a_p", 30.0, -9.0), Pin("a_p", 50.0, -9.0), Pin("vdd", 40.0, -9.0), Pin("vss", 45.0, -9.0), Pin("vss", 46.0, -9.0)]
    channel = tap_layout.assign_tracks(upper, lower)
    tracks, count = channel.tracks, channel.count
    print({net: track[0] for net, track in tracks.items()}, count)
    assert tracks["a_p"][0] == count - 1
    assert tracks["vss"][0] + tap_layout.SUPPLY_ROWS["vss"] // 2 == count - 2
    assert max(tracks[net][0] for net in ("vbp", "vdd", "ng")) < tracks["vss"][0]
    assert tracks["vss"][1] <= tracks["a_p"][1] and tracks["vss"][2] >= tracks["a_p"][2]


def test_crossing_pair_is_mirrored_between_shields():
    print("a_p and a_n cross the axis at x = 50: two rows between two vss shields, the lower side's stubs rise to")
    print("the upper row, and o_p and o_n share one row as mirror images")
    Pin = tap_layout.blocks.Pin
    upper = [Pin("vdd", 10.0, 1.0), Pin("vdd", 90.0, 1.0)]
    lower = [Pin("a_p", 20.0, -9.0), Pin("a_p", 55.0, -9.0), Pin("a_n", 80.0, -9.0), Pin("a_n", 45.0, -9.0),
             Pin("o_p", 30.0, -9.0), Pin("o_p", 40.0, -9.0), Pin("o_n", 70.0, -9.0), Pin("o_n", 60.0, -9.0),
             Pin("vss", 10.0, -9.0), Pin("vss", 90.0, -9.0), Pin("vdd", 12.0, -9.0), Pin("vdd", 88.0, -9.0)]
    channel = tap_layout.assign_tracks(upper, lower, axis=50.0)
    tracks = channel.tracks
    print({net: track for net, track in tracks.items()}, channel.shields, channel.raised)
    rows = sorted(row for row, _, _ in channel.shields)
    assert rows == [tracks["a_p"][0] - 1, tracks["a_n"][0] + 1]
    assert tracks["a_n"][0] == tracks["a_p"][0] + 1
    assert channel.raised == {"a_n": tracks["a_p"][0]}
    assert tracks["o_p"][0] == tracks["o_n"][0]
    for net in ("a", "o"):
        low, high = tracks[f"{net}_p"][1:]
        assert tracks[f"{net}_n"][1:] == pytest.approx((100.0 - high, 100.0 - low))
    assert tracks["vss"][1] == pytest.approx(100.0 - tracks["vss"][2])


def test_unmirrored_terminals_fail():
    print("o_n one micron off the mirror image of o_p stops the router")
    Pin = tap_layout.blocks.Pin
    lower = [Pin("o_p", 30.0, -9.0), Pin("o_p", 40.0, -9.0), Pin("o_n", 71.0, -9.0), Pin("o_n", 60.0, -9.0), Pin("vss", 10.0, -9.0)]
    with pytest.raises(RuntimeError, match="do not mirror"):
        tap_layout.assign_tracks([Pin("vss", 5.0, 1.0)], lower, axis=50.0)
