"""Well junctions of the layout against the drawn wells and the kit's diode model"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"
REVERSE_V = 0.5
FREQUENCY_HZ = 1e6

# ddnwpsub of the kit's diodes.lib at xd = 0 and 27 C, copied by hand from its doutcaparea_mod and
# doutcapcorner_mod: junction capacitance per um2 and per um, grading and built-in voltage
AREA_F_PER_UM2, AREA_GRADING, AREA_BUILT_IN_V = 70.13e-18, 0.3874, 0.3357
SIDE_F_PER_UM, SIDE_GRADING, SIDE_BUILT_IN_V = 471.3008e-18, 0.2842892, 0.6372219
CORNER_F_PER_UM, CORNER_GRADING, CORNER_BUILT_IN_V, CORNER_UM = 389.8354e-18, 0.3029153, 0.51, 14.4


def by_hand(area_um2, perimeter_um, reverse_v):
    area = AREA_F_PER_UM2 * area_um2 / (1 + reverse_v / AREA_BUILT_IN_V) ** AREA_GRADING
    side = SIDE_F_PER_UM * perimeter_um / (1 + reverse_v / SIDE_BUILT_IN_V) ** SIDE_GRADING
    corner = CORNER_F_PER_UM * CORNER_UM / (1 + reverse_v / CORNER_BUILT_IN_V) ** CORNER_GRADING
    return area + side + corner


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds") / "tap.gds"
    print("\ndrawing the layout")
    done = subprocess.run(["klayout", "-zz", "-rd", f"out={out}", "-r", str(ROOT / "layout" / "tap_layout.py")], cwd=ROOT,
                          capture_output=True, text=True, env=dict(os.environ, KLAYOUT_PATH=str(KIT / "klayout")), timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return out


def junctions(path):
    """Rows of the well file's comment table: net, device, width, height, area and perimeter."""
    rows = re.findall(r"(?m)^\* (\w+) (\w+) ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)$", Path(path).read_text())
    return [(net, name, *map(float, figures)) for net, name, *figures in rows]


def test_each_follower_well_is_written(drawn):
    rows = junctions(drawn.with_suffix(".wells.spice"))
    print(rows)
    assert sorted((net, name) for net, name, *_ in rows) == [("nx_n", "MFN"), ("nx_p", "MFP")]
    text = drawn.with_suffix(".wells.spice").read_text()
    assert ".subckt tap_wells nx_p nx_n vss" in text
    assert len(re.findall(r"(?m)^Xwell_MF[PN] nx_[pn] vss ddnwpsub ", text)) == 2


def test_well_sizes_match_the_drawn_wells(drawn):
    layout = db.Layout()
    layout.read(str(drawn))
    for net, name, width, height, area, perimeter in junctions(drawn.with_suffix(".wells.spice")):
        cell = layout.cell(f"tap_{name}")
        well = db.Region(cell.begin_shapes_rec(layout.layer(31, 0))).merged()
        box = well.bbox().to_dtype(layout.dbu)
        print(f"{name} on {net}: file {width} x {height} um, drawn {box.width():.3f} x {box.height():.3f} um, {well.count()} polygon")
        assert well.count() == 1 and well.is_box()
        assert (width, height) == pytest.approx((box.width(), box.height()), abs=1e-3)
        assert area == pytest.approx(width * height, rel=1e-4)
        assert perimeter == pytest.approx(2 * (width + height), rel=1e-4)


def test_diode_capacitance_against_model_coefficients(drawn, tmp_path):
    net, name, width, height, area, perimeter = junctions(drawn.with_suffix(".wells.spice"))[0]
    hand = by_hand(area, perimeter, REVERSE_V)

    # measure the junction's charging current at a small AC drive on top of the reverse bias
    shutil.copy(KIT / "ngspice" / ".spiceinit", tmp_path / ".spiceinit")
    deck = [
        "* well junction capacitance",
        f".lib {KIT}/ngspice/models/cornerDIO.lib dio_tt",
        f".include {drawn.with_suffix('.wells.spice')}",
        ".temp 27",
        f"Vwell well 0 dc {REVERSE_V} ac 1",
        "Xwells well well 0 tap_wells",
        ".control",
        f"ac lin 1 {FREQUENCY_HZ} {FREQUENCY_HZ}",
        f"let farads = -imag(i(vwell)) / (2 * pi * {FREQUENCY_HZ})",
        'echo "farads = $&farads"',
        ".endc",
        ".end",
    ]
    (tmp_path / "well.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "well.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"), timeout=120)
    match = re.search(r"(?m)^farads = (\S+)$", done.stdout)
    assert done.returncode == 0 and match, done.stdout + done.stderr

    # both wells hang on the one node, so the simulator reads twice one well
    simulated = float(match[1]) / 2
    print(f"{name}: {area:.2f} um2, {perimeter:.2f} um at {REVERSE_V} V reverse: hand {hand * 1e15:.3f} fF, ngspice {simulated * 1e15:.3f} fF")
    assert simulated == pytest.approx(hand, rel=0.02)
