"""Corner operating-point run"""

import os
import re
import subprocess

import pytest

from densetap import corners, design

TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}


def printed(values, stepped=1.6e-5 * 1.005):
    names = {"follower_ua": 2.6e-4, "follower_gm_ms": 3.1e-3, "reference_ua": 1.6e-5, "startup_na": 2e-10,
             "supply_ma": -5.7e-4, "source_p_v": 0.54, "source_n_v": 0.55, "margin_p_v": 0.30, "margin_n_v": 0.31,
             "vdsat_p_v": 0.25}
    names.update(values)
    lines = [f"{corners.PROBES[name]} = {value}" for name, value in names.items()]
    if stepped is not None:
        lines.append(f"reference_stepped = {stepped}")
    return "\n".join(lines)


def test_parse_scales_and_takes_the_higher_source():
    print("parse: units scaled, headroom from the higher of the two follower sources")
    row = corners.parse(printed({}), 1.2)
    assert row["follower_ua"] == pytest.approx(260)
    assert row["supply_ma"] == pytest.approx(0.57)
    assert row["headroom_v"] == pytest.approx(1.2 - 0.55)


@pytest.mark.parametrize("p, n", [(0.30, 0.31), (0.31, 0.30)])
def test_margin_takes_the_worse_side_in_both_orders(p, n):
    print(f"margins {p} and {n}: the smaller one is the follower's margin")
    row = corners.parse(printed({"margin_p_v": p, "margin_n_v": n}), 1.2)
    assert row["margin_v"] == pytest.approx(0.30)


def test_sensitivity_against_hand_calculation():
    print("16 uA stepping to 16.08 uA over 50 mV is 0.5 % in 0.05 V, so 10 %/V")
    row = corners.parse(printed({}, stepped=16.08e-6), 1.2)
    assert row["reference_pct_per_v"] == pytest.approx(10.0)


def test_falling_reference_reads_negative():
    print("a reference that falls with vdd gives a negative sensitivity, not its magnitude")
    row = corners.parse(printed({}, stepped=15.92e-6), 1.2)
    assert row["reference_pct_per_v"] == pytest.approx(-10.0)


def test_missing_stepped_reference_fails():
    print("no reference current at the stepped supply fails the parse")
    with pytest.raises(corners.CornerError):
        corners.parse(printed({}, stepped=None), 1.2)


@pytest.mark.parametrize("stepped", ["oops", "nan"])
def test_garbled_stepped_reference_fails(stepped):
    print(f"a stepped reference of {stepped!r} fails the parse or reads as no number")
    if stepped == "oops":
        with pytest.raises(corners.CornerError):
            corners.parse(printed({}, stepped=stepped), 1.2)
    else:
        row = corners.parse(printed({}, stepped=stepped), 1.2)
        assert corners.misses({"tt": row}, "reference_pct_per_v", most=20) == ["tt"]


def test_zero_reference_fails():
    print("a reference of 0 uA, the state the start-up must leave, fails the parse")
    with pytest.raises(corners.CornerError):
        corners.parse(printed({"reference_ua": 0.0}, stepped=0.0), 1.2)


def test_margin_just_past_the_limit():
    print("0.149 V misses the 0.15 V margin bound, 0.15 V meets it")
    rows = {"ss_hot": {"margin_v": 0.149}, "tt": {"margin_v": 0.15}}
    assert corners.misses(rows, "margin_v", least=corners.MARGIN_MIN_V) == ["ss_hot"]


def test_sensitivity_just_past_the_limit():
    print("20.01 %/V misses the 20 %/V bound, 20 %/V meets it")
    assert corners.misses({"tt": {"s": 20.01}}, "s", most=20) == ["tt"]
    assert corners.misses({"tt": {"s": 20.0}}, "s", most=20) == []


@pytest.mark.parametrize("order", ["worse_first", "worse_last"])
def test_upper_bound_misses_worst_first_in_both_orders(order):
    print(f"two corners over an upper bound, {order}: the larger one is listed first")
    items = [("ff_hot", {"s": 35.0}), ("ss_cold", {"s": 25.0})]
    rows = dict(items if order == "worse_first" else items[::-1])
    assert corners.misses(rows, "s", most=20) == ["ff_hot", "ss_cold"]


@pytest.mark.parametrize("p, n", [(0.54, 0.55), (0.55, 0.54)])
def test_headroom_takes_the_worse_side_in_both_orders(p, n):
    print(f"sources {p} and {n}: the higher one sets the headroom")
    row = corners.parse(printed({"source_p_v": p, "source_n_v": n}), 1.2)
    assert row["headroom_v"] == pytest.approx(0.65)


def test_missing_probe_fails():
    print("a probe that ngspice did not print fails the parse")
    text = "\n".join(line for line in printed({}).split("\n") if "xmp1" not in line)
    with pytest.raises(corners.CornerError):
        corners.parse(text, 1.2)


def test_garbled_value_fails():
    print("a value that is not a number fails the parse")
    with pytest.raises(corners.CornerError):
        corners.parse(printed({"follower_ua": "oops"}), 1.2)


def test_headroom_just_past_the_limit():
    print("0.149 V misses the 0.15 V bound, 0.15 V meets it")
    rows = {"ss_cold": {"headroom_v": 0.149}, "tt": {"headroom_v": 0.15}}
    assert corners.headroom_misses(rows) == ["ss_cold"]


@pytest.mark.parametrize("order", ["worse_first", "worse_last"])
def test_headroom_misses_worst_first_in_both_orders(order):
    print(f"two misses, {order}: the worse one is listed first")
    items = [("ss_cold", {"headroom_v": 0.05}), ("ss_hot", {"headroom_v": 0.12})]
    rows = dict(items if order == "worse_first" else items[::-1])
    assert corners.headroom_misses(rows) == ["ss_cold", "ss_hot"]


def test_nan_headroom_counts_as_a_miss():
    print("a headroom that is not a number is a miss, never a pass")
    assert corners.headroom_misses({"tt": {"headroom_v": float("nan")}}) == ["tt"]


def test_run_at_tt(tmp_path):
    print("ngspice operating point of the design point at tt")
    row = corners.run(design.load(), TT, tmp_path)
    assert 100 < row["follower_ua"] < 400
    assert row["headroom_v"] > corners.HEADROOM_MIN_V
    assert row["margin_v"] > corners.MARGIN_MIN_V
    assert abs(row["reference_pct_per_v"]) < corners.SENSITIVITY_MAX_PCT_PER_V


def test_wrong_process_fails(tmp_path):
    print("a corner of the made-up process nokit fails the run")
    with pytest.raises(corners.CornerError):
        corners.run(design.load(), dict(TT, process="nokit"), tmp_path)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    print("no ngspice on the PATH fails the run")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(corners.CornerError):
        corners.run(design.load(), TT, tmp_path / "run")


def test_corner_table_is_read_from_the_limits():
    print("the seven corners come from signoff/tap.limits.toml")
    assert [corner["name"] for corner in corners.corners()] == ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot", "sf", "fs"]


def test_limits_without_corners_fail(tmp_path):
    print("a limits file with no corner fails")
    path = tmp_path / "empty.toml"
    path.write_text('kind = "analog"\n')
    with pytest.raises(corners.CornerError):
        corners.corners(path)


def test_supply_current_against_branch_sum(tmp_path):
    point = design.load()
    copies = int(point["bias"].get("line_copies", 1))
    print(f"supply current at tt against the sum of its branches: two followers, two reference branches and {copies} in the bias line")
    row = corners.run(point, TT, tmp_path)
    branches = 2 * row["follower_ua"] + (2 + copies) * row["reference_ua"]
    print(f"supply {row['supply_ma'] * 1e3:.1f} uA, branches {branches:.1f} uA")
    assert row["supply_ma"] * 1e3 == pytest.approx(branches, rel=0.02)


def test_headroom_against_a_dc_sweep(tmp_path):
    print("headroom at tt from the operating point against a DC sweep of vdd up to 1.2 V")
    row = corners.run(design.load(), TT, tmp_path / "op")

    # replace the operating point and its probes by a sweep
    lines = corners.deck(design.load(), TT).split("\n")
    control = lines.index(".control")
    lines[control + 1:lines.index(".endc")] = ["dc Vdd 0 1.2 0.01", "print v(vdd)[120] v(nx_p)[120] v(nx_n)[120]"]
    folder = tmp_path / "sweep"
    folder.mkdir()
    (folder / "sweep.sp").write_text("\n".join(lines))
    (folder / ".spiceinit").write_text((tmp_path / "op" / ".spiceinit").read_text())
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"), timeout=300)

    values = dict(re.findall(r"(?m)^(v\(\w+\)\[120\]) = (\S+)$", done.stdout))
    assert set(values) == {"v(vdd)[120]", "v(nx_p)[120]", "v(nx_n)[120]"}, done.stdout[-2000:]
    assert float(values["v(vdd)[120]"]) == pytest.approx(1.2)
    swept = 1.2 - max(float(values["v(nx_p)[120]"]), float(values["v(nx_n)[120]"]))
    print(f"operating point {row['headroom_v']:.4f} V, sweep {swept:.4f} V")
    assert row["headroom_v"] == pytest.approx(swept, abs=0.005)


def test_sensitivity_against_a_dc_sweep(tmp_path):
    print("reference sensitivity at tt from two operating points against the slope of a DC sweep of vdd")
    row = corners.run(design.load(), TT, tmp_path / "op")

    # replace the operating points by a sweep of vdd around 1.2 V
    lines = corners.deck(design.load(), TT).split("\n")
    control = lines.index(".control")
    lines[control + 1:lines.index(".endc")] = [f"save {corners.REFERENCE}", "dc Vdd 1.15 1.25 0.01", "wrdata sweep.txt " + corners.REFERENCE]
    folder = tmp_path / "sweep"
    folder.mkdir()
    (folder / "sweep.sp").write_text("\n".join(lines))
    (folder / ".spiceinit").write_text((tmp_path / "op" / ".spiceinit").read_text())
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"), timeout=300)
    assert done.returncode == 0 and (folder / "sweep.txt").is_file(), done.stdout[-2000:] + done.stderr[-2000:]

    table = [[float(word) for word in line.split()] for line in (folder / "sweep.txt").read_text().splitlines() if line.strip()]
    assert len(table) == 11
    volts = [entry[0] for entry in table]
    amps = [entry[1] for entry in table]
    mean_v, mean_a = sum(volts) / len(volts), sum(amps) / len(amps)
    slope = sum((v - mean_v) * (a - mean_a) for v, a in zip(volts, amps)) / sum((v - mean_v) ** 2 for v in volts)
    swept = slope / amps[5] * 100
    print(f"operating points {row['reference_pct_per_v']:.2f} %/V, sweep {swept:.2f} %/V at {volts[5]:.2f} V")
    assert volts[5] == pytest.approx(1.2)
    assert row["reference_pct_per_v"] == pytest.approx(swept, rel=0.2)
