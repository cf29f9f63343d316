"""First-order study tests"""

import subprocess
import sys
from pathlib import Path

import pytest

from densetap import model, study

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def _study(report, loaded=None):
    command = [sys.executable, "-m", "densetap.cli", "study", "--report", str(report)]
    command += ["--loaded", str(loaded if loaded is not None else Path(report).with_name("absent_loaded.csv"))]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)


def test_study_without_report(tmp_path):
    print("study with no signoff values prints the model and 'not run yet'")
    run = _study(tmp_path / "values.csv")
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    assert "extracted: not run yet" in run.stdout
    assert "schematic: not run yet" in run.stdout
    assert "79.6 ps" in run.stdout
    assert "65 ps" in run.stdout


def test_study_with_values():
    print("study reads the extracted and the loaded delay figures from a values table")
    run = _study(CASES / "study_values_valid.csv", CASES / "study_values_valid.csv")
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    assert "not run yet" not in run.stdout
    for name in study.NAMES.values():
        assert name in run.stdout
    assert "61.00 ps" in run.stdout
    assert "58.00 ps" in run.stdout


def test_values_per_corner_and_netlist():
    print("every layout value of the fixture is found with its corner, and schematic values apart")
    found = study.read_values(CASES / "study_values_valid.csv", "layout")
    assert found["delay.gd_min_ps"] == [("tt", 61.0), ("ss_hot", 63.5)]
    assert found["delay.gd_spread_pct"] == [("tt", 7.9), ("ss_hot", 8.3)]
    found = study.read_values(CASES / "study_values_valid.csv", "schematic")
    assert found["delay.gd_max_ps"] == [("tt", 63.0)]


def test_missing_table_reads_as_not_run(tmp_path):
    print("a missing table gives None, which the study prints as not run yet")
    assert study.read_values(tmp_path / "values.csv", "layout") is None


@pytest.mark.parametrize("name", ["study_values_garbled.csv", "study_values_no_delay.csv", "study_values_text_value.csv"])
def test_study_fails_on_bad_values(name):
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


def _prediction(least, largest):
    return model.Prediction(None, None, least, largest, 100 * (largest - least) / ((least + largest) / 2))


@pytest.mark.parametrize("least, largest, outside", [
    (60.0 * 1.049, 70.0, []),
    (60.0 * 1.051, 70.0, [("tt", "delay.gd_min_ps")]),
    (60.0, 70.0 * 0.949, [("tt", "delay.gd_max_ps")]),
    (60.0 * 0.951, 70.0 * 1.049, []),
])
def test_agreement_bound_just_inside_and_past(least, largest, outside):
    print(f"model {least:.3f} and {largest:.3f} ps against 60 and 70 ps: outside 5 % {outside}")
    found = {"delay.gd_min_ps": [("tt", 60.0)], "delay.gd_max_ps": [("tt", 70.0)], "delay.gd_spread_pct": [("tt", 15.4)]}
    rows, missed = study.agreement(found, {"tt": _prediction(least, largest)}, judged=("tt",))
    assert len(rows) == 2
    assert [(row[0], row[1]) for row in missed] == outside


def test_difference_has_its_sense():
    print("a model above the simulation reads positive, below reads negative, in both orders")
    assert study.difference_pct(63.0, 60.0) == pytest.approx(5.0)
    assert study.difference_pct(60.0, 63.0) == pytest.approx(-100 * 3 / 63)


def test_agreement_needs_every_judged_corner():
    print("a judged corner that the values table does not hold is an error, not a pass")
    found = {"delay.gd_min_ps": [("tt", 60.0)], "delay.gd_max_ps": [("tt", 70.0)], "delay.gd_spread_pct": [("tt", 15.4)]}
    with pytest.raises(study.ReportError, match="ss_hot"):
        study.agreement(found, {"tt": _prediction(60, 70), "ss_hot": _prediction(60, 70)}, judged=("tt", "ss_hot"))


def test_require_fails_without_tables(tmp_path):
    print("study --require exits non-zero when a values table is missing")
    command = [sys.executable, "-m", "densetap.cli", "study", "--require", "--report", str(tmp_path / "values.csv"),
               "--loaded", str(tmp_path / "loaded.csv")]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(run.stderr)
    assert run.returncode != 0
    assert "no values table" in run.stderr


def test_study_fails_on_a_table_without_a_judged_corner():
    print("a values table that holds least delays at tt but no largest delay there fails the study, not a traceback")
    run = _study(CASES / "study_values_no_largest_at_tt.csv", CASES / "study_values_valid.csv")
    print(run.stderr)
    assert run.returncode == 1
    assert "study: " in run.stderr and "Traceback" not in run.stderr


def _required(report):
    command = [sys.executable, "-m", "densetap.cli", "study", "--require", "--report", str(report), "--loaded", str(report)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)


def test_require_fails_without_every_judged_corner():
    print("study --require exits non-zero when the extracted table lacks ff_cold")
    run = _required(CASES / "study_values_valid.csv")
    print(run.stderr)
    assert run.returncode == 1
    assert "no extracted delay at ff_cold" in run.stderr


def test_require_fails_when_the_model_misses_the_extracted_delay():
    print("study --require exits non-zero when the extracted delay lies far from the model (about half of it)")
    run = _required(CASES / "study_values_far.csv")
    print(run.stdout[-600:], run.stderr)
    assert run.returncode == 1
    assert "lies more than 5 %" in run.stderr
    assert "Traceback" not in run.stderr
