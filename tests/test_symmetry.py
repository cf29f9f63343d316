"""Symmetry check tests"""

import subprocess
import sys
from pathlib import Path

import pytest

from densetap import design, symmetry

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DEVICES = design.devices(design.load())

# symmetric couplings in fF, each pair totalling 20 fF or more
BASE = {
    ("in_p", "vss"): 10, ("in_n", "vss"): 10,
    ("in_p", "a_p"): 5, ("in_n", "a_n"): 5,
    ("a_p", "vss"): 20, ("a_n", "vss"): 20,
    ("a_p", "a_n"): 2,
    ("o_p", "vss"): 10, ("o_n", "vss"): 10,
    ("o_p", "vdd"): 10, ("o_n", "vdd"): 10,
    ("nx_p", "vss"): 10, ("nx_n", "vss"): 10,
    ("nx_p", "vbp"): 0.5, ("nx_n", "vbp"): 0.5,
}


def write(path, couplings):
    lines = ["* tap for a symmetry test", ".subckt tap in_p in_n nx_p nx_n vdd vss"]
    lines += [f"Cw{index} {first} {second} {value * 1e-15:.9e}" for index, ((first, second), value) in enumerate(couplings.items())]
    lines.append(".ends tap")
    path.write_text("\n".join(lines) + "\n")
    return path


def failures(tmp_path, **changes):
    couplings = dict(BASE)
    for key, value in changes.items():
        first, second = key.split("__to__")
        couplings[(first, second)] = value
    lines, found = symmetry.check(write(tmp_path / "tap.spice", couplings), DEVICES)
    print("\n".join(lines + found))
    return found


def heads(found):
    return [line.split(":")[0] for line in found]


def run(path, capsys):
    status = symmetry.main([str(path)])
    out, err = capsys.readouterr()
    print(out, err)
    return status, out, err


# balanced netlists

def test_balanced_case_passes(capsys):
    print("the hand-written balanced tap, with pieces, resistors and a cap inside a_p, passes")
    status, out, _ = run(CASES / "symmetry_balanced.spice", capsys)
    assert status == 0
    assert "symmetry: pass" in out
    assert "pair a: a_p against a_n" in out


def test_base_passes(tmp_path):
    print("the symmetric couplings of the tests pass")
    assert failures(tmp_path) == []


def test_pieces_and_same_net_caps(tmp_path):
    print("pieces add up into their net and a cap between two pieces of a_p is dropped")
    path = CASES / "symmetry_balanced.spice"
    couplings = symmetry.read_couplings(path)
    assert couplings["a_n"]["vss"] == pytest.approx(20e-15)
    assert couplings["o_p"]["vss"] == pytest.approx(10e-15)
    assert "a_p" not in couplings["a_p"]


def test_command_line():
    print("python3 -m densetap.symmetry runs on a file given on the command line")
    result = subprocess.run([sys.executable, "-m", "densetap.symmetry", str(CASES / "symmetry_balanced.spice")], cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "symmetry: pass" in result.stdout


# the 2 % bound on a row

@pytest.mark.parametrize("larger", ["p", "n"])
@pytest.mark.parametrize("smaller, failing", [(9.801, False), (9.8, False), (9.799, True)])
def test_row_bound(tmp_path, larger, smaller, failing):
    print(f"o to vss at 10 fF on the {larger} side against {smaller} fF")
    p, n = (10, smaller) if larger == "p" else (smaller, 10)
    found = failures(tmp_path, o_p__to__vss=p, o_n__to__vss=n)
    assert heads(found) == (["pair o, row vss"] if failing else [])


def test_mirrored_row_bound(tmp_path):
    print("a_p to o_p is judged against a_n to o_n, in pair a and in pair o")
    found = failures(tmp_path, a_p__to__o_p=1.0, a_n__to__o_n=0.97)
    assert heads(found) == ["pair a, row o_p/o_n", "pair o, row a_p/a_n"]


# the 2 % bound on the total

@pytest.mark.parametrize("side", ["p", "n"])
@pytest.mark.parametrize("extra, failing", [(0.10, False), (0.15, True)])
def test_total_bound(tmp_path, side, extra, failing):
    print(f"rows within bounds and two small one-sided rows of {extra} fF on the {side} side")
    other = "n" if side == "p" else "p"
    changes = {f"o_{other}__to__vss": 9.81, f"o_{side}__to__nc": extra, f"o_{side}__to__pg": extra}
    found = failures(tmp_path, **changes)
    assert heads(found) == (["pair o, total"] if failing else [])


# rows under the floor

@pytest.mark.parametrize("value, failing", [(0.19, False), (0.25, True)])
def test_floor(tmp_path, value, failing):
    print(f"a one-sided row of {value} fF against a floor of about 0.2 fF")
    found = failures(tmp_path, o_p__to__nc=value)
    assert heads(found) == (["pair o, row nc"] if failing else [])


@pytest.mark.parametrize("side", ["p", "n"])
def test_floor_from_larger_total(tmp_path, side):
    print(f"a one-sided 0.2 fF row on the {side} side lies under 1 % of the larger total only")
    other = "n" if side == "p" else "p"
    found = failures(tmp_path, **{f"o_{other}__to__vss": 9.81, f"o_{side}__to__nc": 0.2})
    assert found == []


@pytest.mark.parametrize("side", ["p", "n"])
def test_small_rows_budget_from_larger_total(tmp_path, side):
    print(f"small rows that fit 2 % of the larger total only, larger on the {side} side")
    other = "n" if side == "p" else "p"
    changes = {f"o_{other}__to__vss": 9.81, "o_p__to__nc": 0.1005, "o_p__to__pg": 0.1005, "o_n__to__st1": 0.1005, "o_n__to__st2": 0.1005}
    found = failures(tmp_path, **changes)
    assert found == []


@pytest.mark.parametrize("value, failing", [(0.100, False), (0.102, True)])
def test_small_rows_together(tmp_path, value, failing):
    print(f"four small rows of {value} fF, two on each side, that cancel in the total")
    changes = {"o_p__to__nc": value, "o_p__to__pg": value, "o_n__to__st1": value, "o_n__to__st2": value}
    found = failures(tmp_path, **changes)
    assert len(heads(found)) == (1 if failing else 0)
    if failing:
        assert heads(found)[0].startswith("pair o, 4 rows under")
        assert "differences add up to 0.408 fF" in found[0]


# signal into bias

@pytest.mark.parametrize("value, failing", [(0.99, False), (1.0, False), (1.01, True)])
def test_bias_bound(tmp_path, value, failing):
    print(f"nx_p and nx_n each couple {value} fF into vbp")
    found = failures(tmp_path, nx_p__to__vbp=value, nx_n__to__vbp=value)
    expected = [f"signal net nx_{side} couples {value:.3f} fF into bias net vbp, more than 1.00 fF" for side in ("n", "p")]
    assert found == (expected if failing else [])


def test_bias_pieces_add_up(tmp_path):
    print("two pieces of nx_p at 0.6 and 0.41 fF into two pieces of vbp make 1.01 fF")
    changes = {"nx_p__to__vbp": 0.6, "nx_p__a_1_2t0__to__vbp__a_3_4t1": 0.41, "nx_n__to__vbp": 1.01}
    found = failures(tmp_path, **changes)
    assert found == [f"signal net nx_{side} couples 1.010 fF into bias net vbp, more than 1.00 fF" for side in ("n", "p")]


@pytest.mark.parametrize("order", ["nc_first", "pg_first"])
def test_largest_bias_coupling_in_both_orders(tmp_path, order):
    print(f"a_p couples 0.3 fF into nc and 0.6 fF into pg, {order}")
    pairs = [("nc", 0.3), ("pg", 0.6)]
    if order == "pg_first":
        pairs.reverse()
    couplings = {(side, net): value for net, value in pairs for side in ("a_p", "a_n")}
    couplings.update(BASE)
    signal, bias, _ = symmetry.net_roles(DEVICES)
    found = symmetry.bias_couplings(symmetry.read_couplings(write(tmp_path / "tap.spice", couplings)), signal, bias)
    largest = {net: (other, value) for net, other, value in found}
    assert largest["a_p"][0] == "pg"
    assert largest["a_p"][1] == pytest.approx(0.6e-15)
    assert largest["in_p"] == (None, 0.0)


@pytest.mark.parametrize("order", ["small_first", "large_first"])
def test_rows_sorted_by_size(tmp_path, order):
    print(f"rows come largest first whatever the order of the netlist, {order}")
    couplings = dict(BASE)
    extra = [(("o_p", "nc"), 0.1), (("o_n", "nc"), 0.1), (("o_p", "pg"), 3.0), (("o_n", "pg"), 3.0)]
    for key, value in extra if order == "small_first" else reversed(extra):
        couplings[key] = value
    pair = symmetry.pair_figures(symmetry.read_couplings(write(tmp_path / "tap.spice", couplings)), "o")
    assert [row.net for row in pair.rows] == ["vdd", "vss", "pg", "nc"]


# nets without a name

def test_unnamed_nets_are_listed_and_judged_together(capsys):
    print("net_... and a_NNN_NNN nets are listed and judged as one row for each side, a capacitor to 0 is accepted")
    status, out, _ = run(CASES / "symmetry_unlabelled.spice", capsys)
    assert "unnamed nets, judged together as (unnamed): a_504_6486t2, net_112_35_n7_8" in out
    assert status == 0


def test_unnamed_rows_of_both_sides_are_compared(tmp_path):
    print("a_p couples 0.9 fF into one unnamed net and a_n 0.5 fF into another: the lumped row fails")
    found = failures(tmp_path, a_p__to__net_1_2=0.9, a_n__to__net_3_4=0.5)
    assert heads(found) == ["pair a, row (unnamed)"]


@pytest.mark.parametrize("value, failing", [(0.99, False), (1.01, True)])
def test_signal_into_unnamed_net_held_to_bias_bound(tmp_path, value, failing):
    print(f"o_p and o_n couple {value} fF each into an unnamed net, which may be a bias net")
    found = failures(tmp_path, o_p__to__net_5_6=value, o_n__to__net_7_8=value)
    flagged = [line for line in found if "into unnamed net" in line]
    assert len(flagged) == (2 if failing else 0)


def floating_netlist(path, tied):
    """A tap whose a_p reaches vss through a body of 3 fF and 6 fF, floating unless tied to a device."""
    lines = [".subckt tap in_p in_n nx_p nx_n vdd vss"]
    if tied:
        lines.append("X0 net_9_9 vss vss vss sg13_lv_nmos w=1u l=1u")
    lines.append("Rfloat0 net_9_9 0 1e15")
    couplings = dict(BASE)
    couplings[("a_n", "vss")] += 2.0
    couplings[("a_p", "net_9_9")] = 3.0
    couplings[("net_9_9", "vss")] = 6.0
    lines += [f"Cw{index} {first} {second} {value * 1e-15:.9e}" for index, ((first, second), value) in enumerate(couplings.items())]
    path.write_text("\n".join(lines + [".ends tap"]) + "\n")
    return path


def test_floating_body_folds_into_series_capacitance(tmp_path):
    print("a floating body between a_p (3 fF) and vss (6 fF) becomes 3 * 6 / 9 = 2 fF from a_p to vss by hand")
    lines, found = symmetry.check(floating_netlist(tmp_path / "tap.spice", tied=False), DEVICES)
    print("\n".join(lines + found))
    assert found == []
    assert "folded floating net net_9_9: 9.000 fF in all" in lines
    row = [line for line in lines if line.strip().startswith("vss") and "22.00" in line]
    assert row, "a_p to vss should read 20 + 2 = 22 fF"


def test_tied_body_is_not_folded(tmp_path):
    print("the same body on a device terminal stays a net, judged as unnamed, so a_p and a_n differ")
    lines, found = symmetry.check(floating_netlist(tmp_path / "tap.spice", tied=True), DEVICES)
    print("\n".join(lines + found))
    assert not any(line.startswith("folded") for line in lines)
    assert "pair a, row vss" in heads(found)


# inputs the check cannot use

@pytest.mark.parametrize("name, message", [
    ("symmetry_garbled.spice", "symmetry_garbled.spice:13: not a device, a resistor or a capacitor of four words"),
    ("symmetry_text_value.spice", "symmetry_text_value.spice:13: capacitor value '20fF' is not a number in farads"),
    ("symmetry_negative.spice", "symmetry_negative.spice:14: capacitor value -2.0e-14 is negative"),
    ("symmetry_no_subckt.spice", "symmetry_no_subckt.spice:2: the subcircuit is tap_core, not tap"),
    ("symmetry_cut_short.spice", "symmetry_cut_short.spice: no .ends, the netlist is cut short"),
    ("symmetry_no_pair.spice", "pair o: net o_n has no capacitor to another net in the netlist"),
])
def test_bad_netlist_cannot_be_judged(capsys, name, message):
    print(f"{name} stops the check with status 2")
    status, out, err = run(CASES / name, capsys)
    assert status == 2
    assert message in err
    assert "symmetry: pass" not in out


def test_missing_netlist(tmp_path, capsys):
    print("a missing netlist stops the check with status 2")
    status, _, err = run(tmp_path / "absent.spice", capsys)
    assert status == 2
    assert "absent.spice: no such file" in err


@pytest.mark.parametrize("text, message", [
    ("* comments only\n", "no .subckt tap"),
    (".subckt tap in_p in_n nx_p nx_n vdd vss\nCw0 a_p vss 1e-15\n.ends tap\nCw1 a_n vss 1e-15\n", ":4: 'Cw1 a_n vss 1e-15' lies outside .subckt tap"),
    (".subckt tap in_p in_n nx_p nx_n vdd vss\nCw0 a_p vss nan\n.ends tap\n", ":2: capacitor value 'nan' is not finite"),
    (".subckt tap in_p in_n nx_p nx_n vdd vss\nCw0 a_p vss 1e-15\n+ 2e-15\n.ends tap\n", ":3: a continuation line may only follow a device line"),
    (".subckt tap in_p in_n nx_p nx_n vdd vss\nCw0 __a_1_2 vss 1e-15\n.ends tap\n", ":2: a node without a net name"),
    (".subckt tap in_p in_n nx_p nx_n vdd vss\nRw0 a_p a_p__a_1_2t0 ten\n.ends tap\n", ":2: resistor value 'ten' is not a number"),
])
def test_malformed_lines(tmp_path, capsys, text, message):
    print(f"a netlist that should fail with {message!r}")
    path = tmp_path / "tap.spice"
    path.write_text(text)
    status, _, err = run(path, capsys)
    assert status == 2
    assert message in err
