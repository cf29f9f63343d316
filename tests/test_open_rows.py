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
tap:whole:full_scale_gain           stretch row, short of -25 dB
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


def test_project_rows_of_the_whole_tap_count_as_open(tmp_path):
    print("full_scale_gain missed is held open by tap:whole:full_scale_gain")
    log = LOG + "row full_scale_gain, missed on the schematic: -40 dB (at least -25) at tt\n"
    _, failing = open_rows.judge(*files(tmp_path, log))
    assert failing == []
