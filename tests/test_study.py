"""First-order study tests"""

import subprocess
import sys
from pathlib import Path

import pytest

from densetap import study

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def _study(report):
    return subprocess.run([sys.executable, "-m", "densetap.cli", "study", "--report", str(report)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_study_without_report(tmp_path):
    print("study with no signoff report prints the model and 'not run yet'")
    run = _study(tmp_path / "report.json")
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    assert "extracted: not run yet" in run.stdout
    assert "79.6 ps" in run.stdout
    assert "65 ps" in run.stdout


@pytest.mark.parametrize("name", ["study_report_valid.json", "study_report_mapping.json"])
def test_study_with_report(name):
    print(f"study reads the delay figures from {name}")
    run = _study(CASES / name)
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    assert "not run yet" not in run.stdout
    for figure in study.FIGURES:
        assert figure in run.stdout
    assert "61.00" in run.stdout


def test_report_figures_and_places():
    print("every delay figure of the list-form fixture is found with its corner")
    found = study.read_extracted(CASES / "study_report_valid.json")
    assert found["delay.gd_min_ps"] == [("tt", 61.0), ("ss_hot", 63.5)]
    assert found["delay.gd_spread_pct"] == [("tt", 7.9), ("ss_hot", 8.3)]

    print("the mapping-form fixture gives one value per figure")
    found = study.read_extracted(CASES / "study_report_mapping.json")
    assert found["delay.gd_max_ps"] == [("/checks/spec/items/delay.gd_max_ps", 66.0)]


@pytest.mark.parametrize("name", ["study_report_garbled.json", "study_report_no_delay.json", "study_report_text_value.json"])
def test_study_fails_on_bad_report(name):
    print(f"study exits non-zero on {name}")
    run = _study(CASES / name)
    print(run.stderr)
    assert run.returncode != 0
    assert "study:" in run.stderr


def test_limits_from_specification():
    print("delay limits come from the specification table")
    assert study.limits() == {"least_min": 60.0, "largest_max": 100.0, "spread_max_pct": 15.0}


def test_kit_corners_move_tau():
    print("kit R and C corners move tau by -19 % and +21 %")
    for corner, change in (("bcs", -0.19), ("wcs", 0.21)):
        factor = (study.SHEET_RESISTANCE[corner] / study.SHEET_RESISTANCE["typ"]) * (study.AREA_CAPACITANCE[corner] / study.AREA_CAPACITANCE["typ"])
        assert factor - 1 == pytest.approx(change, abs=1e-9)
