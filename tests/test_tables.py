"""gm/ID tables"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from densetap import tables

CASES = Path(__file__).parent / "cases"
FOLDER = tables.design.ROOT / "build" / "tables"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def table(corner, device):
    return tables.load(corner, device, FOLDER)


def direct(folder, device, l, vgs, vds):
    """id, gm and AC cgg per um of one 10 um device at tt, from its own deck."""
    sign = tables.POLARITY[device]
    model = tables.DEVICES[device]
    probes = [f"@n.xm1.n{model}[ids]", f"@n.xm1.n{model}[gm]"]
    deck = "\n".join([
        f"* direct run of {model}",
        f".lib {KIT}/models/cornerMOSlv.lib mos_tt",
        ".temp 27",
        f"Vg g 0 dc {sign * vgs} ac 1",
        f"Vd d 0 dc {sign * vds}",
        "Vs s 0 dc 0",
        "Vb b 0 dc 0",
        f"XM1 d g s b {model} w=10u l={l}u ng=1",
        ".control",
        "save all " + " ".join(probes),
        "op",
        "print " + " ".join(probes),
        "ac lin 1 1.95g 1.95g",
        "let cgg_ac = -imag(i(vg)) / (2 * pi * 1.95e9)",
        "print cgg_ac",
        ".endc",
        ".end",
    ]) + "\n"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    (folder / "direct.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "direct.sp"], cwd=folder, capture_output=True, text=True, env=environment, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"(?m)^\s*Error", log), log
    values = []
    for name in probes + ["cgg_ac"]:
        match = re.search(rf"(?m)^{re.escape(name)} = (\S+)$", done.stdout)
        assert match, f"ngspice printed no {name}"
        values.append(float(match[1]) / 10)
    return dict(zip(("id_w", "gm_w", "cgg"), values))


def kit_copy(root):
    """A copy of the kit's ngspice files under a temporary PDK_ROOT."""
    target = root / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (target / "models").mkdir(parents=True)
    (target / "osdi").mkdir()
    shutil.copy(KIT / ".spiceinit", target / ".spiceinit")
    for name in ("cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib"):
        shutil.copy(KIT / "models" / name, target / "models" / name)
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        shutil.copy(KIT / "osdi" / name, target / "osdi" / name)
    return target


# Built tables

@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_every_corner_has_a_table(device):
    names = [entry["name"] for entry in tables.corners()]
    print(f"{device} tables of {', '.join(names)} in {FOLDER}")
    for name in names:
        found = table(name, device)
        meta = found.meta
        print(f"  {name}: {meta['device']} W {meta['w_um']} um ng {meta['ng']}, {meta['ac_hz']:g} Hz, swept in {meta['sweep_s']} s")
        assert meta["corner"]["name"] == name
        assert meta["device"] == tables.DEVICES[device]
        assert (meta["w_um"], meta["ng"], meta["ac_hz"]) == (10, 1, 1.95e9)
        assert meta["ngspice"].startswith("ngspice")


def test_model_names_load_the_same_table():
    print("sg13_lv_pmos and pmos name the same table")
    assert table("tt", "sg13_lv_pmos").path == table("tt", "pmos").path


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_table_against_a_direct_run(device, tmp_path):
    print(f"{device} at L 0.13 um, |VGS| 0.51 V, |VDS| 0.5 V, tt: table against its own ngspice run")
    expected = direct(tmp_path, device, 0.13, 0.51, 0.5)
    found = table("tt", device).at(0.13, 0.51, 0.5)
    for name, value in expected.items():
        error = found[name] / value - 1
        print(f"  {name}: table {found[name]:.5g}, ngspice {value:.5g}, {100 * error:+.2f} %")
        assert abs(error) <= 0.02


def test_cgg_of_the_ac_run_and_of_the_operating_point():
    print("cgg of 10 um x 0.13 um sg13_lv_nmos at VGS 0.5 V, VDS 0.6 V, tt, against 15.3 fF")
    found = table("tt", "nmos").at(0.13, 0.5, 0.6)
    cgg, operating = found["cgg"] * 10, found["cgg_op"] * 10
    print(f"  AC cgg {cgg * 1e15:.2f} fF, operating-point cgg {operating * 1e15:.2f} fF, ratio {cgg / operating:.2f}")
    assert abs(cgg / 15.3e-15 - 1) <= 0.10
    assert operating * 3 <= cgg


@pytest.mark.parametrize("length", tables.LENGTHS_UM)
def test_nmos_and_pmos_not_swapped(length):
    nmos = table("tt", "nmos").at(length, 0.8, 0.6)["id_w"]
    pmos = table("tt", "pmos").at(length, 0.8, 0.6)["id_w"]
    print(f"L {length} um, |VGS| 0.8 V, |VDS| 0.6 V: nmos {nmos * 1e6:.2f} uA/um, pmos {pmos * 1e6:.2f} uA/um")
    assert nmos > pmos


def test_capacitances_read_positive():
    print("cgg, cgs, cgd and cdd of every table are positive, and cgg exceeds cgs and cgd")
    for entry in tables.corners():
        for device in tables.DEVICES:
            figures = table(entry["name"], device).figures
            for name in ("cgg", "cgs", "cgd", "cdd"):
                assert (figures[name] > 0).all(), f"{entry['name']} {device} {name}"
            assert (figures["cgg"] > figures["cgs"]).all() and (figures["cgg"] > figures["cgd"]).all()


def test_grid_points_read_back_exactly():
    print("a look-up on a grid point returns the stored figures")
    found = table("tt", "nmos")
    point = found.at(0.25, 0.6, 0.9, 0.2)
    for name in tables.SWEPT:
        assert point[name] == pytest.approx(found.figures[name][2, 1, 4, 30], rel=1e-9)
    assert point["gm_id"] == pytest.approx(point["gm_w"] / point["id_w"])
    assert point["ft"] == pytest.approx(point["gm_w"] / (2 * math.pi * point["cgg"]))


# Range of the look-up

OUTSIDE = [
    ("l", dict(l=0.1299, vgs=0.5, vds=0.6), "l 0.1299 um is outside the swept 0.13 to 1 um"),
    ("l", dict(l=1.0001, vgs=0.5, vds=0.6), "l 1.0001 um is outside the swept 0.13 to 1 um"),
    ("vgs", dict(l=0.13, vgs=-0.001, vds=0.6), "vgs -0.001 V is outside the swept 0 to 1.2 V"),
    ("vgs", dict(l=0.13, vgs=1.201, vds=0.6), "vgs 1.201 V is outside the swept 0 to 1.2 V"),
    ("vds", dict(l=0.13, vgs=0.5, vds=0.0999), "vds 0.0999 V is outside the swept 0.1 to 1.2 V"),
    ("vds", dict(l=0.13, vgs=0.5, vds=1.25), "vds 1.25 V is outside the swept 0.1 to 1.2 V"),
    ("vsb", dict(l=0.13, vgs=0.5, vds=0.6, vsb=-0.001), "vsb -0.001 V is outside the swept 0 to 0.4 V"),
    ("vsb", dict(l=0.13, vgs=0.5, vds=0.6, vsb=0.401), "vsb 0.401 V is outside the swept 0 to 0.4 V"),
]


@pytest.mark.parametrize("axis, point, message", OUTSIDE)
def test_just_outside_an_axis_fails(axis, point, message):
    print(f"nmos look-up just outside {axis}: {message}")
    with pytest.raises(tables.TableError, match=re.escape(message)):
        table("tt", "nmos").at(**point)


def test_pmos_has_no_body_bias():
    print("pmos was swept with its bulk on the source, so vsb 0.001 V fails")
    with pytest.raises(tables.TableError, match=re.escape("vsb 0.001 V is outside the swept 0 to 0 V")):
        table("tt", "pmos").at(0.13, 0.5, 0.6, 0.001)


@pytest.mark.parametrize("point", [(0.13, 0.0, 0.1, 0.0), (1.0, 1.2, 1.2, 0.4)])
def test_exactly_on_the_edge_works(point):
    print(f"nmos look-up on the edge {point}")
    assert table("tt", "nmos").at(*point)["id_w"] > 0


@pytest.mark.parametrize("value", [True, "0.5", float("nan"), float("inf"), None])
def test_numbers_only(value):
    print(f"vgs {value!r} is refused")
    with pytest.raises(tables.TableError, match="vgs"):
        table("tt", "nmos").at(0.13, value, 0.6)


# gm/ID look-up

@pytest.mark.parametrize("device, length, target", [("nmos", 0.13, 10.0), ("nmos", 0.5, 15.0), ("pmos", 0.18, 8.0)])
def test_at_gm_id_gives_back_the_target(device, length, target):
    found = table("tt", device)
    point = found.at_gm_id(length, target, 0.6)
    print(f"{device} L {length} um, gm/ID {target} 1/V: vgs {point['vgs']:.4f} V, at() reads {found.at(length, point['vgs'], 0.6)['gm_id']:.6f}")
    assert found.at(length, point["vgs"], 0.6)["gm_id"] == pytest.approx(target, rel=1e-6)
    assert point["gm_id"] == pytest.approx(target, rel=1e-6)

    # stand on the falling branch
    assert found.at(length, point["vgs"] + 0.02, 0.6)["gm_id"] < target


def test_at_gm_id_outside_the_branch_fails():
    found = table("tt", "nmos")
    ratios = [found.at(0.13, float(vgs), 0.6)["gm_id"] for vgs in found.axes["vgs"]]
    peak, least = max(ratios), min(ratios[int(np.argmax(ratios)):])
    print(f"nmos L 0.13 um: gm/ID branch from {peak:.4f} down to {least:.4f} 1/V")
    assert found.at_gm_id(0.13, peak, 0.6)["vgs"] == found.axes["vgs"][int(np.argmax(ratios))]
    assert found.at_gm_id(0.13, least, 0.6)["vgs"] == pytest.approx(1.2)
    for target in (peak * 1.001, least * 0.999):
        with pytest.raises(tables.TableError, match=r"gm_id .* is outside the swept"):
            found.at_gm_id(0.13, target, 0.6)


def synthetic(peak_vgs):
    """A table whose gm/ID rises to 20 1/V at peak_vgs and falls by 30 1/V a volt on either side."""
    vgs = np.array(tables.VGS)
    ratio = 20 - 30 * np.abs(vgs - peak_vgs)
    shape = (2, 1, 2, len(vgs))
    arrays = {"l_um": np.array([0.13, 1.0]), "vsb": np.array([0.0]), "vds": np.array([0.1, 1.2]), "vgs": vgs}
    for name in tables.SWEPT:
        arrays[name] = np.ones(shape) * 1e-15
    arrays["id_w"] = np.ones(shape) * 1e-6
    arrays["gm_w"] = np.broadcast_to(ratio * 1e-6, shape).copy()
    return tables.Table(arrays, {}, Path("synthetic"))


@pytest.mark.parametrize("peak_vgs", [0.3, 0.9])
def test_at_gm_id_picks_the_branch_above_the_peak(peak_vgs):
    point = synthetic(peak_vgs).at_gm_id(0.5, 14.0, 0.6)
    print(f"gm/ID peak at {peak_vgs} V: 14 1/V found at {point['vgs']:.4f} V, expected {peak_vgs + 0.2} V")
    assert point["vgs"] == pytest.approx(peak_vgs + 0.2, abs=1e-6)


# Loading

def test_missing_table_fails(tmp_path):
    print("no table in an empty folder: load fails and asks for make tables")
    with pytest.raises(tables.TableError, match="make tables"):
        tables.load("tt", "nmos", tmp_path)


def test_unreadable_table_fails(tmp_path):
    print("a table file that is not an npz archive fails to load")
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "nmos.npz").write_text("not a table\n")
    with pytest.raises(tables.TableError, match="make tables"):
        tables.load("tt", "nmos", tmp_path)


def test_unknown_device_fails():
    print("device nokit is neither nmos nor pmos")
    with pytest.raises(tables.TableError, match="nokit"):
        tables.load("tt", "nokit", FOLDER)


def test_stale_fingerprint_fails(tmp_path, monkeypatch):
    kit = kit_copy(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    print(f"an exact copy of the kit under {tmp_path} loads the tt table")
    assert tables.load("tt", "nmos", FOLDER).meta["fingerprint"] == tables.fingerprint()

    print("one more comment line in the parameter file makes the table stale")
    with open(kit / "models" / "sg13g2_moslv_parm.lib", "a") as handle:
        handle.write("* changed\n")
    with pytest.raises(tables.TableError, match="make tables"):
        tables.load("tt", "nmos", FOLDER)


def test_stale_tables_are_swept_again(tmp_path, monkeypatch):
    entry = tables.corners(names=["tt"])[0]
    path = tables.table_path(FOLDER, "tt", "nmos")
    print("the tt nmos table matches the kit, the corner and the grid")
    assert tables.stale(path, entry, "nmos") is None

    print("another temperature, another grid or no table at all asks for a sweep")
    assert "corner" in tables.stale(path, dict(entry, temp=28), "nmos")
    assert "grid" in tables.stale(path, entry, "pmos")
    assert "no table" in tables.stale(tmp_path / "nmos.npz", entry, "nmos")

    print("so do changed kit files")
    kit = kit_copy(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with open(kit / "models" / "cornerMOSlv.lib", "a") as handle:
        handle.write("* changed\n")
    assert "kit files" in tables.stale(path, entry, "nmos")


def test_up_to_date_tables_are_skipped(tmp_path, capsys):
    print("copies of the tt tables of both flavours are skipped by build, no ngspice run")
    (tmp_path / "tt").mkdir(exist_ok=True)
    for device in tables.DEVICES:
        for name in (f"{device}.npz", f"{device}_layout.npz"):
            shutil.copy(FOLDER / "tt" / name, tmp_path / "tt" / name)
    assert tables.main(["build", "--out", str(tmp_path), "--corner", "tt", "--jobs", "1"]) == 0
    printed = capsys.readouterr().out
    print(printed)
    for flavour in tables.FLAVOURS:
        assert f"skip tt nmos {flavour}" in printed and f"skip tt pmos {flavour}" in printed
    assert "nothing swept" in printed
    assert not (tmp_path / "runs").exists()


# Checks before a sweep

def test_missing_model_file_fails(tmp_path, monkeypatch, capsys):
    kit = kit_copy(tmp_path)
    (kit / "models" / "sg13g2_moslv_mod.lib").unlink()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    print("sg13g2_moslv_mod.lib removed from the kit copy: build fails before any run")
    assert tables.main(["build", "--out", str(tmp_path / "out"), "--corner", "tt"]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "sg13g2_moslv_mod.lib is missing" in error
    assert not (tmp_path / "out").exists()


def test_missing_psp_library_fails(tmp_path, monkeypatch):
    kit = kit_copy(tmp_path)
    (kit / "osdi" / "psp103.osdi").unlink()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    print("psp103.osdi removed from the kit copy: the fingerprint cannot be taken")
    with pytest.raises(tables.TableError, match="psp103.osdi is missing"):
        tables.fingerprint()


def test_process_without_a_section_fails(tmp_path, capsys):
    print("a corner of process nokit has no .LIB mos_nokit in the kit")
    limits = CASES / "tables_nokit_process.toml"
    with pytest.raises(tables.TableError, match="mos_nokit"):
        tables.build(tmp_path, 1, limits=limits)
    assert tables.main(["build", "--out", str(tmp_path), "--limits", str(limits)]) == 1
    assert "mos_nokit" in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def test_kit_named_nokit_fails(tmp_path, capsys):
    print("a corner list of kit nokit is refused")
    limits = CASES / "tables_nokit_kit.toml"
    with pytest.raises(tables.TableError, match="kit 'nokit' is not ihp-sg13g2"):
        tables.build(tmp_path, 1, limits=limits)
    assert tables.main(["build", "--out", str(tmp_path), "--limits", str(limits)]) == 1
    assert "nokit" in capsys.readouterr().err


def test_unknown_corner_name_fails(tmp_path):
    print("--corner nokit names no corner of the list")
    with pytest.raises(tables.TableError, match="no corner named nokit"):
        tables.build(tmp_path, 1, ["nokit"])


@pytest.mark.parametrize("rc, text", [(0, "Error: no such vector\n"), (1, "Note: done\n")])
def test_ngspice_failure_fails_the_run(rc, text, tmp_path, monkeypatch):
    print(f"an ngspice that exits {rc} printing {text.strip()!r} fails the run")
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\nprintf '{text}'\nexit {rc}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    entry = tables.corners(names=["tt"])[0]
    with pytest.raises(tables.TableError, match="ngspice failed on tt_pmos_0.13"):
        tables.sweep(entry, "pmos", 0.13, tmp_path / "runs", tables.kit_files())


# Output parsing

def valid_text():
    return (CASES / "tables_valid.txt").read_text()


def ac_text(copies=2, blocks=6, cgg=1e-14, cgd=4e-15, cgs=6e-15, cdd=8e-15):
    """ac.txt of a pmos run with the given capacitances of the whole 10 um device."""
    omega = tables.OMEGA
    values = [-omega * cgg] * copies + [omega * cgd] * copies + [omega * cgs] * copies + [omega * cdd] * copies
    header = " frequency " + " ".join(tables.ac_names(copies))
    row = f" {tables.FREQUENCY:.8e} " + " ".join(f"{value:.8e}" for value in values)
    return "\n".join([header, row] * blocks) + "\n"


def test_valid_case_parses():
    print("tables_valid.txt: six pmos blocks of two copies, in ngspice's wrdata layout")
    figures = tables.parse(valid_text(), ac_text(), "pmos", copies=2)
    assert figures["id_w"].shape == (1, 6, 2)
    assert figures["id_w"][0, 0, 0] == pytest.approx(1.09320912e-11)
    assert figures["cgg_op"][0, 1, 1] == pytest.approx(1.18668323e-16)


def test_capacitance_signs_and_scaling():
    print("10 fF of cgg from imag(i(vgg)) = -w 10 fF reads +1 fF/um, as do cgd, cgs and cdd")
    figures = tables.parse(valid_text(), ac_text(), "pmos", copies=2)
    for name, whole in (("cgg", 1e-14), ("cgd", 4e-15), ("cgs", 6e-15), ("cdd", 8e-15)):
        assert figures[name] == pytest.approx(np.full((1, 6, 2), whole / 10))


@pytest.mark.parametrize("name", ["cgg", "cgd", "cgs", "cdd"])
def test_negative_capacitance_fails(name):
    print(f"a {name} of the wrong sign fails the parse")
    with pytest.raises(tables.TableError, match=f"{name} is not positive"):
        tables.parse(valid_text(), ac_text(**{name: -1e-15}), "pmos", copies=2)


def test_garbled_case_fails():
    print("tables_garbled.txt holds a value that is not a number")
    with pytest.raises(tables.TableError, match="not a number"):
        tables.parse((CASES / "tables_garbled.txt").read_text(), ac_text(), "pmos", copies=2)


def garble(text, how):
    lines = text.splitlines()
    if how == "missing_block":
        lines = lines[:-2]
    elif how == "missing_value":
        lines[3] = lines[3].rsplit(None, 1)[0]
    elif how == "extra_value":
        lines[3] += " 1.0e-15"
    elif how == "nan":
        lines[3] = lines[3].replace("1.19812787e-15", "nan")
    elif how == "renamed":
        lines[2] = lines[2].replace("xg1", "xg2")
    elif how == "wrong_bias":
        lines[3] = lines[3].replace("-2.00000000e-01", "-3.00000000e-01", 2)
    elif how == "empty":
        lines = []
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("how", ["missing_block", "missing_value", "extra_value", "nan", "renamed", "wrong_bias", "empty"])
def test_garbled_op_output_fails(how):
    print(f"op.txt with {how.replace('_', ' ')} fails the parse")
    with pytest.raises(tables.TableError):
        tables.parse(garble(valid_text(), how), ac_text(), "pmos", copies=2)


@pytest.mark.parametrize("how", ["missing_block", "wrong_frequency", "text"])
def test_garbled_ac_output_fails(how):
    print(f"ac.txt with {how.replace('_', ' ')} fails the parse")
    text = ac_text()
    if how == "missing_block":
        text = ac_text(blocks=5)
    elif how == "wrong_frequency":
        text = text.replace(f"{tables.FREQUENCY:.8e}", "1.00000000e+09", 1)
    else:
        text = text.replace("e-", "x-", 1)
    with pytest.raises(tables.TableError):
        tables.parse(valid_text(), text, "pmos", copies=2)


def test_deck_holds_three_groups_of_copies():
    entry = tables.corners(names=["ss_cold"])[0]
    text = tables.deck(entry, "nmos", 0.25, KIT / "models")
    instances = re.findall(r"(?m)^X([gds])(\d+) .* sg13_lv_nmos w=10u l=0.25u ng=1 pre_layout=1$", text)
    print(f"ss_cold nmos deck: {len(instances)} copies, {text.count(' ac 1')} AC sources")
    assert len(instances) == 3 * 61
    assert text.count(" ac 1") == 61 + 2
    assert ".lib" in text and "mos_ss" in text and ".temp -40" in text
    assert "foreach vbulk 0 -0.2 -0.4" in text and "foreach vdrain 0.1 0.2 0.4 0.6 0.9 1.2" in text
    assert ".option num_threads=1" in text

    print("the layout flavour's deck differs only in the device flag")
    layout = tables.deck(entry, "nmos", 0.25, KIT / "models", "layout")
    assert layout.replace("pre_layout=0", "pre_layout=1").replace("layout device", "schematic device") == text


# Device flavours

def test_layout_flavour_leaves_out_the_overlap():
    print("the layout flavour of a 10 um x 0.13 um PMOS at |VGS| 0.5 V reads less cgg and cgd than the schematic one")
    schematic = tables.load("tt", "pmos").at(0.13, 0.5, 0.5)
    layout = tables.load("tt", "pmos", flavour="layout").at(0.13, 0.5, 0.5)
    print(f"cgg {schematic['cgg'] * 1e15:.3f} against {layout['cgg'] * 1e15:.3f} fF/um, cgd {schematic['cgd'] * 1e15:.3f} against {layout['cgd'] * 1e15:.3f} fF/um")
    assert layout["cgg"] < 0.85 * schematic["cgg"]
    assert layout["cgd"] < 0.85 * schematic["cgd"]
    assert layout["id_w"] == pytest.approx(schematic["id_w"], rel=0.3)


def test_wrong_flavour_fails(tmp_path):
    print("a schematic table copied under the layout name, and a flavour that does not exist, both fail")
    (tmp_path / "tt").mkdir()
    shutil.copy(FOLDER / "tt" / "pmos.npz", tmp_path / "tt" / "pmos_layout.npz")
    with pytest.raises(tables.TableError, match="layout device"):
        tables.load("tt", "pmos", tmp_path, flavour="layout")
    with pytest.raises(tables.TableError, match="flavour"):
        tables.load("tt", "pmos", flavour="guessed")
