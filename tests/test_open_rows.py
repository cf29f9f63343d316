"""Missed rows against the open list"""

import pytest

from densetap import open_rows

LOG = """ripple tt: psrr_min_db=25.5
row ripple_rejection, missed on the schematic: 25.5 dB (at least 30) at tt
row gain_sign, met on the schematic: 0 codes (at most 0) at tt
Not a sign-off. Schematic of tap; runs in build/signoff/whole.tt/spec
"""
PENDING = """tap:spec:ripple_rejection           still short of 30 dB
tap:spec:gain_sign                  not laid out
unbuilt:cell:fir5                   later release
"""


def files(tmp_path, log=LOG, pending=PENDING):
    (tmp_path / "sim.log").write_text(log)
    (tmp_path / "pending").write_text(pending)
    return tmp_path / "sim.log", tmp_path / "pending"


def test_missed_row_held_open_passes(tmp_path):
    print("ripple_rejection is missed and open, gain_sign is met")
    verdicts, failing = open_rows.judge(*files(tmp_path))
    assert verdicts == {"ripple_rejection": "missed", "gain_sign": "met"}
    assert failing == []
    assert open_rows.main([str(path) for path in files(tmp_path)]) == 0


def test_missed_row_not_open_fails(tmp_path):
    print("gain_sign missed while the open list does not hold it fails")
    log = LOG.replace("row gain_sign, met", "row gain_sign, missed")
    pending = PENDING.replace("tap:spec:gain_sign", "tap:spec:gain_monotonic")
    _, failing = open_rows.judge(*files(tmp_path, log, pending))
    assert failing == [("gain_sign", "missed")]
    assert open_rows.main([str(path) for path in files(tmp_path, log, pending)]) == 1


def test_row_not_measured_fails_even_when_open(tmp_path):
    log = LOG.replace("row ripple_rejection, missed on the schematic: 25.5 dB (at least 30) at tt",
                      "row ripple_rejection, not measured: 1 of 1 runs gave no value")
    _, failing = open_rows.judge(*files(tmp_path, log))
    assert failing == [("ripple_rejection", "not measured")]


@pytest.mark.parametrize("which", ["log", "pending"])
def test_missing_file_fails(tmp_path, which):
    log, pending = files(tmp_path)
    (log if which == "log" else pending).unlink()
    with pytest.raises(open_rows.OpenRowsError, match="no such file"):
        open_rows.judge(log, pending)


def test_log_without_rows_fails(tmp_path):
    print("a log in which signoff judged nothing, for example after a crash, fails")
    log, pending = files(tmp_path, "Traceback (most recent call last):\n  garbled\n")
    with pytest.raises(open_rows.OpenRowsError, match="printed no row"):
        open_rows.judge(log, pending)


def test_crashed_bench_fails_even_without_a_row(tmp_path):
    print("a bench whose ngspice run failed fails, even when it judges no row")
    log = LOG + "bias tt: ngspice: Error: no such device or model name n.xtap.xmhp.nsg13_lv_pmos\n"
    with pytest.raises(open_rows.OpenRowsError, match="bias tt failed in ngspice"):
        open_rows.judge(*files(tmp_path, log))


CONFIG = """include = "limits.toml"

[[spec]]
name = "tail_margin"
figure = "bias.tail_margin_min_v"
min = 0.1
stretch = true

[[goal]]
figure = "spec.tail_margin"
min = 0.1

[[spec]]
name = "current_source_margin"
figure = "bias.margin_min_v"
min = 0.1
stretch = true
corners = ["ss_hot", "ss_cold"]

[[goal]]
figure = "spec.current_source_margin"
min = 0.1
"""
LIMITS = """[[spec]]
name = "full_scale_gain"
figure = "codes.gain_fs_db"
min = -25
stretch = true
"""


def config(tmp_path, text=CONFIG):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "whole.toml").write_text(text)
    return tmp_path / "whole.toml"


@pytest.mark.parametrize("row, fails", [("full_scale_gain", False), ("tail_margin", True)])
def test_stretch_row_gates_only_with_a_goal(tmp_path, monkeypatch, row, fails):
    print(f"{row} missed: {'a goal bounds it, so it fails' if fails else 'a stretch row without a goal, left to signoff'}")
    monkeypatch.chdir(tmp_path)
    log = LOG + f"row {row}, missed on the schematic: 0 (at least 1) at tt\n"
    _, failing = open_rows.judge(*files(tmp_path, log), config(tmp_path))
    assert failing == ([(row, "missed")] if fails else [])


def test_missing_or_garbled_config_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(open_rows.OpenRowsError, match="no such file"):
        open_rows.judge(*files(tmp_path), tmp_path / "absent.toml")
    with pytest.raises(open_rows.OpenRowsError, match="whole.toml"):
        open_rows.judge(*files(tmp_path), config(tmp_path, "include = [\n"))
    (tmp_path / "limits.toml").unlink()
    (tmp_path / "whole.toml").write_text(CONFIG)
    with pytest.raises(open_rows.OpenRowsError, match="limits.toml: no such file"):
        open_rows.judge(*files(tmp_path), tmp_path / "whole.toml")


@pytest.mark.parametrize("corner, fails", [("tt", False), ("ss_hot", True)])
def test_row_outside_its_own_corners_is_not_judged(tmp_path, monkeypatch, corner, fails):
    print(f"current_source_margin, bounded at ss_hot and ss_cold, missed at {corner}: {'fails' if fails else 'out of its corners'}")
    monkeypatch.chdir(tmp_path)
    log = LOG + f"row current_source_margin, missed on the schematic: 0.08 V (at least 0.1) at {corner}\n"
    _, failing = open_rows.judge(*files(tmp_path, log), config(tmp_path))
    assert failing == ([("current_source_margin", "missed")] if fails else [])
