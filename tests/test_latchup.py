"""Latch-up distance check of N+ Activ to the substrate ties"""

import math
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from densetap import latchup
from test_layout import generate

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LAYERS = {"Activ": latchup.ACTIV, "pSD": latchup.PSD, "NWell": latchup.NWELL}


def draw(case, folder):
    """A GDS of one cell tap from a case's boxes, one 'layer left bottom right top' in um a line."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tap")
    for line in (CASES / case).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, *box = line.split()
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*map(float, box)))
    path = Path(folder) / (Path(case).stem + ".gds")
    layout.write(str(path))
    return path


def judged(case, tmp_path):
    parts, worst, place, limit = latchup.judge(draw(case, tmp_path))
    print(f"{case}: {len(parts)} parts, worst {worst:.4f} um at ({place[0]:.3f}, {place[1]:.3f}), limit {limit:g} um")
    return parts, worst, place, limit


def test_limit_is_the_kits():
    assert latchup.limit() == 20.0


def test_diagonal_just_past_the_limit_fails(tmp_path):
    _, worst, place, limit = judged("latchup_diagonal_past.txt", tmp_path)
    assert worst == pytest.approx(math.hypot(14.15, 14.15), abs=0.003)
    assert worst > limit
    assert place == pytest.approx((15.15, 15.15), abs=0.01)
    assert latchup.main([str(tmp_path / "latchup_diagonal_past.gds")]) == 1


def test_diagonal_just_inside_the_limit_passes(tmp_path):
    _, worst, _, limit = judged("latchup_diagonal_inside.txt", tmp_path)
    assert worst == pytest.approx(math.hypot(14.13, 14.13), abs=0.003)
    assert worst <= limit
    assert latchup.main([str(tmp_path / "latchup_diagonal_inside.gds")]) == 0


def test_far_corner_against_hand_calculation(tmp_path):
    # The corner (10, 20) lies 11 um right of the tie and 21 um above it: hypot(11, 21) = 23.707 um.
    # The near corner (0, 10) would read 11.045 um, a halved distance 11.85 um.
    _, worst, place, _ = judged("latchup_corner.txt", tmp_path)
    assert worst == pytest.approx(23.707, abs=0.003)
    assert place == pytest.approx((10.0, 20.0), abs=0.01)


def test_middle_between_two_ties(tmp_path):
    # Every corner of the strip lies 1 um from a tie, and its middle 15 um from both.
    _, worst, place, _ = judged("latchup_between_ties.txt", tmp_path)
    assert worst == pytest.approx(15.0, abs=0.003)
    assert place[0] == pytest.approx(16.0, abs=0.01)


def test_far_part_reads_its_distance(tmp_path):
    # hypot(100, 0.614) = 100.002 um, where the circle that grows the tie falls 1.9 nm short between corners
    _, worst, place, limit = judged("latchup_far_part.txt", tmp_path)
    assert worst == pytest.approx(math.hypot(100, 0.614), abs=0.005)
    assert place[0] == pytest.approx(101.0, abs=0.01)
    assert 1.0 <= place[1] <= 1.614
    assert worst > limit


def test_middle_inside_a_ring(tmp_path):
    # The square's corners lie 3 um from the ring's inner edge and its middle 5 um.
    _, worst, place, _ = judged("latchup_guard_ring.txt", tmp_path)
    assert worst == pytest.approx(5.0, abs=0.003)
    assert place == pytest.approx((2.0, 2.0), abs=0.01)


@pytest.mark.parametrize("case", ["latchup_near_then_far.txt", "latchup_far_then_near.txt"])
def test_worst_part_in_either_order(tmp_path, case):
    parts, worst, place, _ = judged(case, tmp_path)
    assert sorted(round(reach, 2) for reach, _ in parts.values()) == [12.0, 18.0]
    assert worst == pytest.approx(18.0, abs=0.003)
    assert place[0] == pytest.approx(-18.0, abs=0.01)


def test_well_tap_is_not_judged(tmp_path):
    parts, worst, _, _ = judged("latchup_in_well.txt", tmp_path)
    assert len(parts) == 1
    assert worst == pytest.approx(5.0, abs=0.003)


@pytest.mark.parametrize("case, words", [("latchup_no_tie.txt", "no substrate tie"),
                                         ("latchup_no_n_active.txt", "nothing to judge")])
def test_nothing_to_measure_fails(tmp_path, case, words):
    path = draw(case, tmp_path)
    with pytest.raises(latchup.LatchUpError, match=words):
        latchup.judge(path)
    assert latchup.main([str(path)]) == 1


def test_missing_layout_fails(tmp_path):
    with pytest.raises(latchup.LatchUpError, match="no such file"):
        latchup.judge(tmp_path / "tap.gds")
    assert latchup.main([str(tmp_path / "tap.gds")]) == 1


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "tap.gds"
    shutil.copy(CASES / "latchup_garbled.txt", path)
    with pytest.raises(latchup.LatchUpError) as error:
        latchup.judge(path)
    print(error.value)
    assert latchup.main([str(path)]) == 1


def test_missing_cell_fails(tmp_path):
    path = draw("latchup_diagonal_inside.txt", tmp_path)
    with pytest.raises(latchup.LatchUpError, match="no cell"):
        latchup.judge(path, cell="tap_whole")


def test_missing_kit_fails(tmp_path):
    path = draw("latchup_diagonal_inside.txt", tmp_path)
    with pytest.raises(latchup.LatchUpError, match="no LU_b value"):
        latchup.judge(path, pdk_root=tmp_path / "nokit")


def drawn_tap(tmp_path, patch=None):
    """The tap's GDS drawn from a copy of the project, with a fault patch applied if one is given."""
    copy = tmp_path / "copy"
    for folder in ("densetap", "design", "layout"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        first = (ROOT / "tests" / "faults" / patch).read_text().splitlines()[0]
        assert first.startswith("Deliberate test bug")
        done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=copy,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    out = tmp_path / "tap.gds"
    done = generate(out, root=copy)
    assert done.returncode == 0, done.stdout + done.stderr
    return out


def test_drawn_tap_meets_the_limit(tmp_path):
    parts, worst, place, limit = latchup.judge(drawn_tap(tmp_path))
    print(f"tap: {len(parts)} N+ parts, worst {worst:.3f} um at ({place[0]:.3f}, {place[1]:.3f})")
    assert worst <= limit


def test_one_tap_per_nmos_is_caught(tmp_path):
    parts, worst, place, limit = latchup.judge(drawn_tap(tmp_path, "nmos_tap_one_end.patch"))
    print(f"tap with nmos_tap_one_end.patch: worst {worst:.3f} um at ({place[0]:.3f}, {place[1]:.3f})")
    assert worst > limit
