"""Verdict of the kit's KLayout LVS"""

import pytest

from densetap import klvs


def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_match_passes(tmp_path):
    print("a log with the deck's match line passes")
    write(tmp_path, "tap.log", f"... : {klvs.MATCH}\n")
    assert klvs.verdict(tmp_path) is True


def test_mismatch_fails(tmp_path):
    print("a log with the deck's mismatch line fails")
    write(tmp_path, "tap.log", f"... : {klvs.MISMATCH}\n")
    assert klvs.verdict(tmp_path) is False


@pytest.mark.parametrize("order", ["match_first", "mismatch_first"])
def test_both_lines_are_undecided(tmp_path, order):
    print(f"logs that say both, {order}, are an error and never a pass")
    lines = [klvs.MATCH, klvs.MISMATCH]
    if order == "mismatch_first":
        lines.reverse()
    write(tmp_path, "a.log", lines[0] + "\n")
    write(tmp_path / "sub", "b.log", lines[1] + "\n")
    with pytest.raises(klvs.LvsError):
        klvs.verdict(tmp_path)


def test_no_log_is_an_error(tmp_path):
    print("a folder with no log is an error")
    with pytest.raises(klvs.LvsError):
        klvs.verdict(tmp_path)


def test_garbled_log_is_an_error(tmp_path):
    print("a log that names no outcome is an error")
    write(tmp_path, "tap.log", "Netlists mat\x00ch? partly written\n")
    with pytest.raises(klvs.LvsError):
        klvs.verdict(tmp_path)


def test_missing_layout_fails(tmp_path):
    print("a missing layout fails before the deck runs")
    netlist = tmp_path / "tap.spice"
    netlist.write_text(".subckt tap a\n.ends\n")
    with pytest.raises(klvs.LvsError):
        klvs.run(tmp_path / "absent.gds", netlist, tmp_path / "run")


def test_command_exits_nonzero_without_inputs(tmp_path):
    print("the command exits 1 when its inputs are missing")
    assert klvs.main(["--layout", str(tmp_path / "x.gds"), "--netlist", str(tmp_path / "x.spice"), "--folder", str(tmp_path / "run")]) == 1
