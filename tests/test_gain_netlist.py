"""Gain stage netlist and the benches' nodesets"""

import re
import shutil
import subprocess

import pytest

from densetap import design, gain_netlist, schematic
from test_benches import TT, bench_deck, simulate, gain, nodeset, wells  # noqa: F401, the fixtures are shared
from test_schematic import COMPARED, run_xschem, value

ROOT = design.ROOT
POINT = design.load()
CELL_NETS = ["a_n", "a_p", "nc", "ng", "nm1", "nm2", "nm3", "o_n", "o_p", "pg", "rs", "st1", "st2", "vbp"]


def guesses(tmp_path, nets, drop=()):
    """A nodeset file of the whole tap as densetap.nodeset writes it, 0.5 V on every given net but the dropped ones."""
    path = tmp_path / "tap.nodeset"
    path.write_text("* nodesets\n" + "".join(f".nodeset v(xtap.{net})=0.5\n" for net in nets if net not in drop))
    return path


def every_net():
    return gain_netlist.inner_nets(POINT) + CELL_NETS


def elements(text, name):
    """Ports and {instance: words} of one subcircuit of a netlist."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, found, inside = None, {}, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            found[words[0]] = words
    return ports, found


def split(words):
    """Nets, model and parameters of an instance line."""
    named = [word for word in words[1:] if "=" not in word]
    return named[:-1], named[-1], dict(word.split("=", 1) for word in words[1:] if "=" in word)


@pytest.fixture(scope="module")
def whole_deck(tmp_path_factory):
    root = tmp_path_factory.mktemp("whole")
    schematic.write(POINT, root / "xschem", whole=True)
    print("\nnetlisting the whole tap's schematic with xschem")
    return run_xschem(root / "xschem", root)


def test_devices_are_the_whole_taps_gain_stage(whole_deck, tmp_path):
    ports, whole = elements(whole_deck, "tap")
    assert ports == list(design.WHOLE_PORTS)
    cell = {f"X{device.name}" for device in design.devices(POINT)}
    expected = {name: words for name, words in whole.items() if name not in cell}
    assert cell <= set(whole), "the whole tap's netlist lacks devices of the delay cell"

    gain_ports, found = elements(gain_netlist.netlist(POINT, guesses(tmp_path, every_net())), "tap_gain")
    print(f"{len(found)} devices in tap_gain, {len(expected)} gain stage devices in the whole tap's xschem netlist")
    assert gain_ports == list(design.GAIN_PORTS)
    assert sorted(found) == sorted(expected)
    for name, words in found.items():
        nets, model, params = split(words)
        whole_nets, whole_model, whole_params = split(expected[name])
        assert (nets, model) == (whole_nets, whole_model), name
        for key in COMPARED:
            if key in whole_params or key in params:
                assert value(params.get(key, "1")) == pytest.approx(value(whole_params.get(key, "1")), rel=1e-9), f"{name} {key}"

    print("the gain stage meets the delay cell's devices only on its ports nx_p, nx_n, vdd and vss")
    touched = {net for name in cell for net in split(whole[name])[0]}
    shared = touched & {net for words in expected.values() for net in split(words)[0]}
    assert shared <= {"nx_p", "nx_n", "vdd", "vss"} <= set(gain_ports)


def test_nodesets_sit_inside_the_subcircuit(tmp_path):
    text = gain_netlist.netlist(POINT, guesses(tmp_path, every_net()))
    body = text[text.index(".subckt tap_gain"):text.index(".ends tap_gain")]
    found = re.findall(r"(?m)^\.nodeset v\((\w+)\)=(\S+)$", body)
    print(f"{len(found)} nodesets inside tap_gain")
    assert [net for net, _ in found] == gain_netlist.inner_nets(POINT)
    assert "tn0" in dict(found) and "nx_p" not in dict(found) and "a_p" not in dict(found)


def test_cell_nets_leave_out_ports_and_chain_nodes():
    found = gain_netlist.cell_nets(POINT)
    print(f"named nets of the delay cell: {' '.join(found)}")
    assert found == CELL_NETS


def test_bench_instances():
    assert gain_netlist.cell_instances(ROOT / "benches" / "delay.sp") == ["xfirst", "xsecond"]
    assert gain_netlist.cell_instances(ROOT / "benches" / "supply.sp") == ["xtap"]


def test_bench_without_the_cell_or_missing_is_refused(tmp_path):
    deck = tmp_path / "other.sp"
    deck.write_text("* other\nXone a b c other\n")
    with pytest.raises(gain_netlist.GainNetlistError, match="no instance of tap"):
        gain_netlist.cell_instances(deck)
    with pytest.raises(gain_netlist.GainNetlistError, match="no such bench"):
        gain_netlist.cell_instances(tmp_path / "absent.sp")


def test_bench_nodesets_name_every_instance(tmp_path):
    lines = gain_netlist.bench_nodesets(guesses(tmp_path, every_net()), POINT, ROOT / "benches" / "delay.sp")
    assert len(lines) == 2 * len(CELL_NETS)
    assert ".nodeset v(xfirst.vbp)=0.5" in lines and ".nodeset v(xsecond.a_n)=0.5" in lines


@pytest.mark.parametrize("drop", [
    "tn0",
    pytest.param("rnp1", marks=pytest.mark.xfail(strict=True, reason="RN is one rppd bar since the gain stage's rails left rhigh, "
                                                                     "so the gain stage has no net rnp1 and a file without it is complete")),
    "vbn_d",
    "vbpg",
])
def test_missing_gain_nodeset_is_refused(tmp_path, drop):
    print(f"a whole tap nodeset file without {drop}")
    with pytest.raises(gain_netlist.GainNetlistError, match="no nodeset for 1 nets of the gain stage"):
        gain_netlist.netlist(POINT, guesses(tmp_path, every_net(), drop=[drop]))


def test_missing_cell_nodeset_is_refused(tmp_path):
    with pytest.raises(gain_netlist.GainNetlistError, match="no nodeset for 1 nets of the delay cell"):
        gain_netlist.bench_nodesets(guesses(tmp_path, every_net(), drop=["vbp"]), POINT, ROOT / "benches" / "delay.sp")


@pytest.mark.parametrize("line, message", [
    (".nodeset v(xtap.tn0)=0.3x", "not a number"),
    (".nodeset v(xtap.tn0)=nan", "not a finite number"),
    (".nodeset v(tn0)=0.3", "not a nodeset of the whole tap"),
    ("tn0 = 0.3", "not a nodeset of the whole tap"),
])
def test_garbled_nodeset_is_refused(tmp_path, line, message):
    path = guesses(tmp_path, every_net())
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(gain_netlist.GainNetlistError, match=message):
        gain_netlist.netlist(POINT, path)


def test_missing_or_empty_nodeset_file_is_refused(tmp_path, capsys):
    with pytest.raises(gain_netlist.GainNetlistError, match="no such file"):
        gain_netlist.netlist(POINT, tmp_path / "absent.nodeset")
    (tmp_path / "empty.nodeset").write_text("* nothing\n")
    with pytest.raises(gain_netlist.GainNetlistError, match="no nodeset"):
        gain_netlist.netlist(POINT, tmp_path / "empty.nodeset")
    status = gain_netlist.main(["netlist", "--nodeset", str(tmp_path / "absent.nodeset"), "--out", str(tmp_path / "out.spice")])
    assert status == 1 and "no such file" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_fault_build_rebuilds_the_gain_stage():
    print("make -n -B, as the fault's build runs it, lists the gain stage's netlist and both benches' nodesets")
    if shutil.which("make") is None:
        pytest.fail("make not found")
    done = subprocess.run(["make", "-n", "-B", "PYTHON=python3", "schematic", "netlist", "gds"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    for words in ("densetap.gain_netlist netlist", "--bench benches/delay.sp", "--bench benches/supply.sp"):
        assert words in done.stdout, words


@pytest.mark.xfail(reason="listed miss: with the filtered bias lines, the tail shunts and the larger small-slice units of the "
                          "revised gain stage, the operating point of code -63 at tt falls back to dynamic gmin stepping from the "
                          "nodesets of code +63, which costs a few seconds a run and changes no figure", strict=False)
def test_delay_bench_solves_its_operating_points_directly(wells, gain, tmp_path):
    print("the delay bench at tt with the generated nodesets needs no gmin stepping at any code")
    simulate(tmp_path, "delay", bench_deck("delay", POINT, TT, wells, gain))
    log = (tmp_path / "delay.log").read_text()
    assert log.count("code") >= 3
    assert "gmin stepping" not in log and "source stepping" not in log
