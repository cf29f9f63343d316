"""Mismatch table of lv MOS pairs"""

import json
import math
import os
from pathlib import Path

import numpy as np
import pytest

from densetap import mismatch
from densetap.mismatch import MismatchError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CASE_PAIRS = 2
CASE_POINTS = 151
QUICK = {"devices": ["nmos"], "lengths": [0.13], "widths": [0.6], "pairs": 8}


@pytest.fixture(scope="module")
def table():
    try:
        return mismatch.load(mismatch.TABLE)
    except MismatchError as error:
        pytest.fail(f"no usable table, build it with python3 -m densetap.mismatch build: {error}")


def expected(device, l, w, gm_id):
    return gm_id * math.sqrt(2) * mismatch.PLAN_AVT_MV_UM[device] * 1e-3 / math.sqrt(w * l)


def synthetic(peak=30.0):
    """A table whose sigma follows gm/ID x sqrt(2) x A_VT / sqrt(W L) exactly, cut at a gm/ID peak."""
    lengths, widths = np.array([0.13, 0.18]), np.array([0.6, 1.2])
    grid = np.array(mismatch.GM_ID, dtype=float)
    values = np.array([[[expected("nmos", l, w, grid) for w in widths] for l in lengths]])
    values[values * 0 + grid > peak] = np.nan
    arrays = {"devices": np.array(["nmos"]), "lengths_um": lengths, "widths_um": widths, "gm_id": grid,
              "sigma_id": values, "sigma_gm": values / 2, "avt_mv_um": np.full((1, 2, 2), 3.9)}
    return mismatch.Table(arrays, {})


# table against the kit's delvto sigma

def test_nmos_unit_at_gm_id_16(table):
    value = table.sigma("nmos", 0.13, 0.6, 16)
    target = expected("nmos", 0.13, 0.6, 16)
    print(f"nmos 0.6/0.13 at gm/ID 16: sigma ID {value:.4f}, gm/ID x sqrt(2) x 3.9 mV um / sqrt(W L) = {target:.4f}")
    assert abs(value / target - 1) <= 0.25


def test_four_times_the_area_halves_sigma(table):
    small = table.sigma("nmos", 0.13, 0.6, 16)
    large = table.sigma("nmos", 0.13, 2.4, 16)
    print(f"nmos at gm/ID 16: 2.4/0.13 {large:.4f} against 0.6/0.13 {small:.4f}, ratio {large / small:.3f}")
    assert abs(large / small / 0.5 - 1) <= 0.25


def test_first_stage_units(table):
    for device, l, w, gm_id in (("nmos", 0.13, 0.6, 16), ("pmos", 0.18, 0.6, 10.6), ("pmos", 0.18, 0.6, 12)):
        value_id = table.sigma(device, l, w, gm_id, "id")
        value_gm = table.sigma(device, l, w, gm_id, "gm")
        print(f"{device} {w}/{l} at gm/ID {gm_id}: sigma ID {value_id:.4f}, sigma gm {value_gm:.4f}, "
              f"3 sigma gm {table.mirrored_gm_3sigma(device, l, w, gm_id):.4f}")
        assert 0 < value_gm and 0 < value_id
        assert table.mirrored_gm_3sigma(device, l, w, gm_id) == pytest.approx(3 * value_gm)


@pytest.mark.parametrize("device", mismatch.DEVICES)
def test_threshold_coefficient_of_every_size(table, device):
    plan = mismatch.PLAN_AVT_MV_UM[device]
    avt = table.avt(device)
    print(f"{device} A_VT in mV um, rows l {list(table.lengths)}, columns w {list(table.widths)}:")
    print(np.array2string(avt, precision=2))
    print(f"median {np.median(avt):.2f} mV um against {plan} mV um")
    assert avt.shape == (len(mismatch.LENGTHS_UM), len(mismatch.WIDTHS_UM))
    assert np.all(np.abs(avt / plan - 1) <= 0.25)


def test_table_holds_every_size_and_its_metadata(table):
    print(f"table built with seed {table.metadata['seed']}, {table.metadata['pairs']} pairs in {table.metadata['seconds']} s")
    assert table.devices == list(mismatch.DEVICES)
    assert list(table.lengths) == list(mismatch.LENGTHS_UM)
    assert list(table.widths) == list(mismatch.WIDTHS_UM)
    assert table.metadata["pairs"] >= 200
    assert table.metadata["vds_v"] == 0.6
    assert table.metadata["corner"] == "mos_tt_mismatch"
    assert set(table.metadata["fingerprint"]) >= {"cornerMOSlv.lib", "sg13g2_moslv_mismatch.lib",
                                                  "sg13g2_moslv_mod_mismatch.lib", "psp103.osdi"}


# look-up

@pytest.mark.parametrize("axis, device, l, w, gm_id", [
    ("device", "nokit", 0.13, 0.6, 16),
    ("l", "nmos", 0.129, 0.6, 16),
    ("l", "nmos", 1.001, 0.6, 16),
    ("w", "nmos", 0.13, 0.299, 16),
    ("w", "nmos", 0.13, 2.401, 16),
    ("gm_id", "nmos", 0.13, 0.6, 5.99),
    ("gm_id", "nmos", 0.13, 0.6, 22.01),
])
def test_look_up_just_outside_each_axis_fails(table, axis, device, l, w, gm_id):
    print(f"{device} l={l} w={w} gm/ID {gm_id} lies outside the {axis} axis")
    with pytest.raises(MismatchError, match=rf"^{axis}\b"):
        table.sigma(device, l, w, gm_id)


@pytest.mark.parametrize("l, w, gm_id", [(0.13, 0.6, 6), (0.18, 1.2, 22), (0.13, 0.6, 12.5)])
def test_look_up_at_the_edges_and_between_grid_points(l, w, gm_id):
    print(f"pelgrom table at l={l} w={w} gm/ID {gm_id}")
    assert synthetic().sigma("nmos", l, w, gm_id) == pytest.approx(expected("nmos", l, w, gm_id))


@pytest.mark.parametrize("l, w", [(0.15, 0.6), (0.13, 0.9), (0.16, 1.0)])
def test_look_up_between_grid_sizes_follows_the_area(l, w):
    print(f"between grid sizes at l={l} w={w}, sigma x sqrt(W L) is held")
    assert synthetic().sigma("nmos", l, w, 16) == pytest.approx(expected("nmos", l, w, 16))
    assert synthetic().mirrored_gm_3sigma("nmos", l, w, 16) == pytest.approx(1.5 * expected("nmos", l, w, 16))


def test_look_up_of_a_gm_id_a_size_never_reaches_fails():
    print("a size whose gm/ID peaks at 20.5: 20 reads, 21 fails naming gm_id")
    short = synthetic(peak=20.5)
    assert short.sigma("nmos", 0.13, 0.6, 20) == pytest.approx(expected("nmos", 0.13, 0.6, 20))
    with pytest.raises(MismatchError, match=r"^gm_id"):
        short.sigma("nmos", 0.13, 0.6, 20.2)


def test_look_up_of_an_unknown_figure_fails():
    with pytest.raises(MismatchError):
        synthetic().sigma("nmos", 0.13, 0.6, 16, figure="vt")


# stored table

def test_missing_table_fails(tmp_path):
    print("a table that was never built fails the load")
    with pytest.raises(MismatchError, match="missing"):
        mismatch.load(tmp_path / "mismatch.npz")


def test_garbled_table_fails(tmp_path):
    print("a file of text in place of the table fails the load")
    path = tmp_path / "mismatch.npz"
    path.write_text("not a table\n")
    with pytest.raises(MismatchError):
        mismatch.load(path)


def test_stale_table_fails(tmp_path):
    print("a table whose stored fingerprint differs from the kit's fails the load")
    with np.load(mismatch.TABLE, allow_pickle=False) as stored:
        arrays = {key: stored[key] for key in stored.files}
    metadata = json.loads(str(arrays["metadata"]))
    metadata["fingerprint"]["sg13g2_moslv_mismatch.lib"] = "0" * 64
    arrays["metadata"] = np.array(json.dumps(metadata))
    path = tmp_path / "mismatch.npz"
    with open(path, "wb") as handle:
        np.savez(handle, **arrays)
    with pytest.raises(MismatchError, match="stale"):
        mismatch.load(path)


# errors before any run

def kit_copy(tmp_path, without):
    for name, path in mismatch.kit_files().items():
        if name == without:
            continue
        copy = tmp_path / "pdk" / path.relative_to(Path(os.environ.get("PDK_ROOT", "/opt/pdk")))
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.symlink_to(path)
    return tmp_path / "pdk"


@pytest.mark.parametrize("missing", list(mismatch.kit_files()))
def test_missing_model_file_fails_before_any_run(tmp_path, monkeypatch, missing):
    print(f"a kit without {missing} fails before ngspice runs")
    monkeypatch.setenv("PDK_ROOT", str(kit_copy(tmp_path, missing)))
    with pytest.raises(MismatchError, match=f"{missing}.* is missing"):
        mismatch.build(tmp_path / "mismatch.npz", runs=tmp_path / "runs", **QUICK)
    assert not (tmp_path / "runs").exists()


def test_kit_copy_with_every_file_passes_the_check(tmp_path, monkeypatch):
    print("the same copy with every file in place fingerprints like the kit")
    kit = mismatch.fingerprint()
    monkeypatch.setenv("PDK_ROOT", str(kit_copy(tmp_path, None)))
    assert mismatch.fingerprint() == kit
    mismatch.check_process("tt")


def test_process_without_mismatch_section_fails_before_any_run(tmp_path):
    print("process nokit has no mos_nokit_mismatch section")
    with pytest.raises(MismatchError, match="mos_nokit_mismatch"):
        mismatch.build(tmp_path / "mismatch.npz", runs=tmp_path / "runs", process="nokit", **QUICK)
    assert not (tmp_path / "runs").exists()


# ngspice output

def case():
    return (CASES / "mismatch_valid.txt").read_text()


def test_valid_output_parses():
    gate, ids, gms = mismatch.parse(case(), "nmos", CASE_PAIRS, CASE_POINTS)
    print(f"{gate.size} points from {gate[0]} to {gate[-1]} V, {ids.shape[1]} instances")
    assert gate.size == CASE_POINTS and ids.shape == gms.shape == (CASE_POINTS, 2 * CASE_PAIRS)
    assert gate[-1] == pytest.approx(1.5)
    mismatch.check_draws(ids)
    reduced = mismatch.reduce(gate, ids, gms)
    print(f"gm/ID from {reduced['low']:.1f} to {reduced['peak']:.1f} 1/V")
    assert 25 < reduced["peak"] < 30


def test_gm_of_the_model_matches_the_slope_of_the_current():
    gate, ids, gms = mismatch.parse(case(), "nmos", CASE_PAIRS, CASE_POINTS)
    slope = np.gradient(ids, gate, axis=0)
    used = (gate > 0.3) & (gate < 1.4)
    error = np.max(np.abs(gms[used] / slope[used] - 1))
    print(f"gm against dID/dVGS at 10 mV steps from 0.3 to 1.4 V: worst {error:.2%}")
    assert error < 0.02


def test_garbled_output_fails_on_parse():
    print("a sweep output with a line cut short fails the parse")
    with pytest.raises(MismatchError, match="line 81"):
        mismatch.parse((CASES / "mismatch_garbled.txt").read_text(), "nmos", CASE_PAIRS, CASE_POINTS)


def edit(text, row, column, value):
    lines = text.splitlines()
    fields = lines[row].split()
    fields[column] = value
    lines[row] = " ".join(fields)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("name, text", [
    ("empty", lambda text: ""),
    ("a row short", lambda text: "\n".join(text.splitlines()[:-1]) + "\n"),
    ("a row too many", lambda text: text + text.splitlines()[-1] + "\n"),
    ("text for a number", lambda text: edit(text, 40, 3, "oops")),
    ("nan for a number", lambda text: edit(text, 40, 3, "nan")),
    ("a column renamed", lambda text: edit(text, 0, 2, "i(vc0)")),
    ("a column repeated", lambda text: edit(text, 0, 2, "i(va0)")),
    ("no sweep column", lambda text: edit(text, 0, 0, "time")),
    ("falling gate", lambda text: edit(text, 41, 0, "0")),
])
def test_damaged_output_fails_on_parse(name, text):
    print(f"sweep output with {name} fails the parse")
    with pytest.raises(MismatchError):
        mismatch.parse(text(case()), "nmos", CASE_PAIRS, CASE_POINTS)


def test_wrong_device_fails_on_parse():
    print("the nmos output read as pmos fails on its column names")
    with pytest.raises(MismatchError, match="columns"):
        mismatch.parse(case(), "pmos", CASE_PAIRS, CASE_POINTS)


def test_gm_far_from_the_slope_fails():
    print("a gm 10 % above the slope of the current fails the reduction")
    gate, ids, gms = mismatch.parse(case(), "nmos", CASE_PAIRS, CASE_POINTS)
    with pytest.raises(MismatchError, match="slope"):
        mismatch.reduce(gate, ids, gms * 1.1)


# statistics

@pytest.mark.parametrize("swap", [False, True])
def test_pair_sigma_of_a_hand_made_case(swap):
    first, second = np.array([[3.0, 3.0, 2.0]]), np.array([[1.0, 5.0, 2.0]])
    if swap:
        first, second = second, first
    value = mismatch.pair_sigma(first, second)
    print(f"differences +-1, -+0.5 and 0 of the mean, swapped {swap}: sigma {value[0]:.6f}, sqrt(7/12) by hand")
    assert value[0] == pytest.approx(math.sqrt(7 / 12))


def test_pair_sigma_is_per_point():
    first = np.array([[1.1, 0.9], [2.0, 2.0]])
    second = np.array([[0.9, 1.1], [2.0, 2.0]])
    value = mismatch.pair_sigma(first, second)
    print(f"point sigmas {value}")
    assert value == pytest.approx([0.2 * math.sqrt(2), 0.0])


@pytest.mark.parametrize("first, second", [(np.ones((3, 2)), np.ones((3, 3))), (np.ones((3, 1)), np.ones((3, 1)))])
def test_pair_sigma_refuses_unmatched_or_single_pairs(first, second):
    with pytest.raises(MismatchError):
        mismatch.pair_sigma(first, second)


def test_instances_sharing_a_draw_fail():
    print("two instances with the same current over the sweep share a draw and fail")
    ids = np.array([[1.0, 1.1, 1.2, 1.3], [2.0, 2.1, 2.2, 2.3]])
    mismatch.check_draws(ids)
    ids[:, 3] = ids[:, 1]
    with pytest.raises(MismatchError, match="share"):
        mismatch.check_draws(ids)


def test_branch_stops_where_gm_id_rises_again():
    gm_id = np.array([10.0, 20.0, 25.0, 18.0, 12.0, 13.0, 8.0])
    print(f"gm/ID {gm_id}: branch from the peak to the last falling point")
    assert list(mismatch.branch(gm_id)) == [2, 3, 4]


def test_grid_values_stop_at_the_branch_ends():
    gm_id = np.array([20.5, 15.0, 10.0, 6.5])
    sigma = np.array([0.41, 0.30, 0.20, 0.13])
    row = mismatch.on_grid(gm_id, sigma)
    reached = {target: value for target, value in zip(mismatch.GM_ID, row) if np.isfinite(value)}
    print(f"branch from 20.5 down to 6.5 reaches gm/ID {sorted(reached)}")
    assert sorted(reached) == list(range(7, 21))
    assert reached[15] == pytest.approx(0.30) and reached[20] == pytest.approx(0.30 + 0.11 * 5 / 5.5)
    assert mismatch.missed(row) == [6, 21, 22]


# fit of the threshold coefficient

def test_fit_recovers_both_terms():
    gm_id = np.array(mismatch.GM_ID, dtype=float)
    sigma = np.sqrt((gm_id * 0.02) ** 2 + 0.03 ** 2)
    s_vt, s_beta = mismatch.fit(gm_id, sigma)
    print(f"fit of s_vt 0.02 V and s_beta 0.03: {s_vt:.5f} V, {s_beta:.5f}")
    assert s_vt == pytest.approx(0.02) and s_beta == pytest.approx(0.03)
    assert mismatch.avt_mv_um(s_vt, 0.13, 0.6) == pytest.approx(0.02 * math.sqrt(0.078) / math.sqrt(2) * 1e3)


def test_fit_clamps_a_negative_offset_to_zero():
    gm_id = np.array(mismatch.GM_ID, dtype=float)
    sigma = np.sqrt(np.maximum((gm_id * 0.02) ** 2 - 0.01, 0))
    s_vt, s_beta = mismatch.fit(gm_id, sigma)
    print(f"data below a line through zero: s_vt {s_vt:.5f} V, s_beta {s_beta}")
    assert s_beta == 0 and 0.019 < s_vt < 0.02


def test_fit_clamps_a_negative_slope_to_zero():
    gm_id = np.array(mismatch.GM_ID, dtype=float)
    sigma = np.sqrt(0.05 - gm_id ** 2 * 1e-5)
    s_vt, s_beta = mismatch.fit(gm_id, sigma)
    print(f"sigma falling with gm/ID: s_vt {s_vt}, s_beta {s_beta:.5f}")
    assert s_vt == 0 and s_beta == pytest.approx(np.sqrt(np.mean(sigma ** 2)))


def test_fit_skips_nan_and_needs_two_points():
    gm_id = np.array([6.0, 7.0, 8.0])
    s_vt, _ = mismatch.fit(gm_id, np.array([0.12, 0.14, np.nan]))
    assert s_vt == pytest.approx(0.02)
    with pytest.raises(MismatchError):
        mismatch.fit(gm_id, np.array([0.12, np.nan, np.nan]))


# seed

def test_seed_repeats_and_a_new_seed_draws_anew(tmp_path):
    tables = {}
    for name, seed in (("first", 1), ("again", 1), ("other", 2)):
        print(f"{name}: nmos 0.6/0.13, {QUICK['pairs']} pairs, seed {seed}")
        tables[name] = mismatch.build(tmp_path / f"{name}.npz", runs=tmp_path / name, seed=seed, **QUICK)
    first, again, other = (tables[name].arrays for name in ("first", "again", "other"))
    for key in ("sweep_sigma_id", "sweep_sigma_gm", "sweep_gm_id", "sigma_id"):
        assert np.array_equal(first[key], again[key], equal_nan=True)
        assert not np.array_equal(first[key], other[key], equal_nan=True)

    # every instance its own draw
    output = (tmp_path / "first" / mismatch.size_name("nmos", 0.13, 0.6) / "sweep.txt").read_text()
    _, ids, _ = mismatch.parse(output, "nmos", QUICK["pairs"], mismatch.points())
    mismatch.check_draws(ids)
    assert np.all(ids[:, 0::2] != ids[:, 1::2])
    print(f"{ids.shape[1]} instances, every one with its own current")


def test_current_table_is_kept_until_forced(tmp_path, capsys):
    path = tmp_path / "quick.npz"
    mismatch.build(path, runs=tmp_path / "runs", **QUICK)
    capsys.readouterr()
    mismatch.build(path, runs=tmp_path / "runs", **QUICK)
    assert "is current" in capsys.readouterr().out
    mismatch.build(path, runs=tmp_path / "runs", **dict(QUICK, pairs=9))
    assert "is current" not in capsys.readouterr().out
    print("kept while seed, pairs and kit files match, rebuilt for 9 pairs")
