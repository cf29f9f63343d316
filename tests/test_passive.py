"""Mismatch table of resistor and capacitor pairs"""

import json
import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from densetap import design, passive
from densetap.passive import PassiveError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
QUICK = {"resistor_widths": [0.5], "resistor_lengths": [15.0], "capacitor_sides": [5.0], "chain_segments": [1, 2], "pairs": 20}

# Model cards of the kit's mismatch sections, as the hand calculation reads them. rsh in ohm per square, smm_rsh
# in % um, smm_w and smm_l in um^1.5, the subcircuit's width offset and the model's xw in um, rzspec in ohm um.
CARDS = {
    "rppd": {"rsh": 260.0, "smm_rsh": 1.5, "smm_w": 0.01, "smm_l": 0.01, "offset": 0.006, "xw": 0.006, "rzspec": 35.0},
    "rhigh": {"rsh": 1360.0, "smm_rsh": 5.0, "smm_w": 0.01, "smm_l": 0.01, "offset": -0.04, "xw": -0.04, "rzspec": 80.0},
}
CAP_SIGMA_UM = 0.01
CAP_AREA_F_UM2 = 1.5e-15
CAP_PERIMETER_F_UM = 40e-18


@pytest.fixture(scope="module")
def table():
    try:
        return passive.load(passive.TABLE)
    except PassiveError as error:
        pytest.fail(f"no usable table, build it with python3 -m densetap.passive build: {error}")


def hand_resistor(model, w, l):
    """Pair sigma of one bar from its model card: sheet, width and length terms in quadrature, diluted by the
    two end contacts, times sqrt(2) for the pair. The r3_cmc model takes the subcircuit's W and L as drawn."""
    card = CARDS[model]
    drawn = w + card["offset"]
    width = drawn + card["xw"]
    sheet = 0.01 * card["smm_rsh"] / math.sqrt(drawn * l)
    edge = card["smm_w"] / math.sqrt(l) / width
    end = card["smm_l"] / math.sqrt(drawn) / l
    body = card["rsh"] * l / width
    contacts = 2 * card["rzspec"] / w
    return math.sqrt(2) * math.hypot(sheet, edge, end) * body / (body + contacts)


def hand_capacitor(w, l):
    return math.sqrt(2) * CAP_SIGMA_UM / math.sqrt(w * l)


def standard_error(table):
    return 1 / math.sqrt(2 * (table.metadata["pairs"] - 1))


# hand calculation against the kit's own model cards

def block(text, name):
    found = re.search(rf"(?ims)^\.subckt {name}\b(.*?)^\.ends {name}\b", text)
    assert found, f"no subcircuit {name} in the kit's library"
    return found.group(1)


def value(text, key):
    found = re.search(rf"(?im)^\+?\s*{key}\s*=\s*([-+0-9.e]+)", text)
    assert found, f"no {key} in the model card"
    return float(found.group(1))


@pytest.mark.parametrize("model", passive.RESISTORS)
def test_hand_figures_are_the_kit_model_cards(model):
    models = passive.kit() / "models"
    corner = re.search(r"(?ims)^\.lib res_typ_mismatch\b(.*?)^\.endl", (models / "cornerRES.lib").read_text()).group(1)
    card = block((models / "resistors_mod_mismatch.lib").read_text(), model)
    found = {
        "rsh": value(corner, f"\\.param rsh_{model}"),
        "smm_rsh": value(card, "smm_rsh"),
        "smm_w": value(card, "smm_w"),
        "smm_l": value(card, "smm_l"),
        "offset": float(re.search(r"weff=w([-+][0-9.e-]+)", card).group(1)) * 1e6,
        "xw": value(card, "xw"),
        "rzspec": value(card, "rzspec") * 1e6,
    }
    print(f"{model} card: {found}")
    assert found == pytest.approx(CARDS[model])
    draws = re.findall(r"nsmm_(rsh|w|l)='gauss\(1, 1, \(mm_ok != 1 \? 0 : 1\)\)'", card)
    assert sorted(draws) == ["l", "rsh", "w"], "every nsmm draw must have unit sigma"


def test_hand_figures_are_the_kit_capacitor_card():
    text = (passive.kit() / "models" / "capacitors_mod_mismatch.lib").read_text()
    card = block(text, "cap_cmim")
    assert "cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'" in card
    assert "scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'" in card
    assert re.search(r"CJSW=40E-18", text)
    assert re.search(r"(?m)^\.param cap_carea = 1\.5E-15", (passive.kit() / "models" / "cornerCAP.lib").read_text())
    print("cap_cmim: sigma 0.01 / sqrt(area in um2) on the whole capacitance, 1.5 fF/um2 and 40 aF/um")


@pytest.mark.parametrize("model, w, l, hand", [
    ("rhigh", 0.5, 15.0, 0.02813),
    ("rppd", 2.0, 15.0, 0.004245),
])
def test_resistor_pair_against_the_hand_calculation(table, model, w, l, hand):
    measured = table.sigma(model, w, l)
    print(f"{model} {w} x {l} um: measured {measured:.4%}, hand {hand_resistor(model, w, l):.4%} (worked out {hand:.4%})")
    assert hand_resistor(model, w, l) == pytest.approx(hand, rel=1e-3)
    assert abs(measured / hand - 1) <= 0.10


def test_capacitor_pair_against_the_hand_calculation(table):
    measured = table.sigma(passive.CAPACITOR, 10.0, 10.0)
    print(f"cap_cmim 10 x 10 um: measured {measured:.4%}, hand sqrt(2) x 1 % um / 10 um = {hand_capacitor(10, 10):.4%}")
    assert abs(measured / 0.001414 - 1) <= 0.10


def test_mean_values_against_the_hand_calculation(table):
    arrays = table.arrays
    column = list(arrays["capacitor_widths_um"]).index(10.0)
    row = list(arrays["capacitor_lengths_um"]).index(10.0)
    capacitance = arrays["capacitor_f"][row, column]
    hand = CAP_AREA_F_UM2 * 100 + CAP_PERIMETER_F_UM * 40
    print(f"cap_cmim 10 x 10 um: mean {capacitance * 1e15:.2f} fF, hand 150 + 1.6 = {hand * 1e15:.2f} fF")
    assert capacitance == pytest.approx(hand, rel=0.005)

    # The kit centres every nsmm draw on 1, so the mean sits one local sigma off the typical value.
    index = (passive.RESISTORS.index("rppd"), list(arrays["resistor_lengths_um"]).index(15.0),
             list(arrays["resistor_widths_um"]).index(2.0))
    resistance = arrays["resistor_ohm"][index]
    hand = 260 * 15 / 2.012 + 2 * 35 / 2
    print(f"rppd 2 x 15 um: mean {resistance:.1f} ohm, hand 260 x 15 / 2.012 + 2 x 17.5 = {hand:.1f} ohm")
    assert resistance == pytest.approx(hand, rel=0.01)


def test_every_grid_point_follows_the_model_cards(table):
    arrays = table.arrays
    tolerance = 4.5 * standard_error(table)
    ratios = []
    for index, model in enumerate(passive.RESISTORS):
        for row, l in enumerate(arrays["resistor_lengths_um"]):
            for column, w in enumerate(arrays["resistor_widths_um"]):
                ratios.append((arrays["resistor_sigma"][index, row, column] / hand_resistor(model, w, l), f"{model} {w:g} x {l:g}"))
    for row, l in enumerate(arrays["capacitor_lengths_um"]):
        for column, w in enumerate(arrays["capacitor_widths_um"]):
            ratios.append((arrays["capacitor_sigma"][row, column] / hand_capacitor(w, l), f"cap_cmim {w:g} x {l:g}"))
    low, high = min(ratios), max(ratios)
    print(f"{len(ratios)} sizes, measured over hand from {low[0]:.3f} ({low[1]}) to {high[0]:.3f} ({high[1]}), "
          f"allowed 1 +- {tolerance:.3f}")
    assert all(abs(ratio - 1) <= tolerance for ratio, _ in ratios)


@pytest.mark.parametrize("model", passive.RESISTORS)
def test_chain_follows_one_over_root_n(table, model):
    segments = table.arrays["chain_segments"]
    sigma = table.arrays["chain_sigma"][passive.RESISTORS.index(model)]
    slope = np.polyfit(np.log(segments), np.log(sigma), 1)[0]
    ratios = table.chain_ratio(model)
    print(f"{model} chain of {segments.tolist()} bars: sigma {np.round(sigma * 100, 3)} %, slope {slope:.3f} against -0.5, "
          f"sigma x sqrt(N) over one bar's {np.round(ratios, 3)}")
    assert list(segments) == list(passive.CHAIN_SEGMENTS)
    assert abs(slope + 0.5) <= 0.07
    assert np.all(np.abs(ratios - 1) <= 0.15)


def test_table_holds_every_size_and_its_metadata(table):
    print(f"table built with seed {table.metadata['seed']}, {table.metadata['pairs']} pairs in {table.metadata['seconds']} s")
    assert list(table.arrays["resistor_widths_um"]) == list(passive.RESISTOR_WIDTHS_UM)
    assert list(table.arrays["resistor_lengths_um"]) == list(passive.RESISTOR_LENGTHS_UM)
    assert list(table.arrays["capacitor_widths_um"]) == list(passive.CAPACITOR_SIDES_UM)
    assert table.metadata["pairs"] >= 1000
    assert table.metadata["sections"] == {"rppd": "res_typ_mismatch", "rhigh": "res_typ_mismatch", "cap_cmim": "cap_typ_mismatch"}
    assert set(table.metadata["fingerprint"]) == set(passive.kit_files())


# look-up

def test_look_up_at_a_grid_point_reads_the_table(table):
    arrays = table.arrays
    index = (passive.RESISTORS.index("rhigh"), list(arrays["resistor_lengths_um"]).index(15.0),
             list(arrays["resistor_widths_um"]).index(0.5))
    stored = arrays["resistor_sigma"][index]
    size = {"w": 0.5, "l": 15.0, "segments": 6, "model": "rhigh"}
    print(f"rhigh 0.5 x 15 um: stored {stored:.4%}, in 6 bars {table.resistor(size):.4%}")
    assert table.sigma("rhigh", 0.5, 15.0) == pytest.approx(stored, rel=1e-12)
    assert table.resistor(size) == pytest.approx(stored / math.sqrt(6))
    assert table.resistor(dict(size, segments=6.0)) == table.resistor(size)


def test_design_point_coupling_devices(table):
    gain = design.load()["gain"]
    for kind in ("n", "p"):
        coupling = gain[f"coupling_{kind}"]
        print(f"coupling_{kind}: R {coupling['r']} {table.resistor(coupling['r']):.4%}, "
              f"C {coupling['c']} {table.capacitor(coupling['c']):.4%}")
        assert 0 < table.resistor(coupling["r"]) < 0.05
        assert 0 < table.capacitor(coupling["c"]) < 0.005
    assert passive.resistor(gain["coupling_p"]["r"]) == table.resistor(gain["coupling_p"]["r"])
    assert passive.capacitor(gain["coupling_p"]["c"]) == table.capacitor(gain["coupling_p"]["c"])


def test_look_up_between_grid_points_against_a_direct_run(table, tmp_path):
    pairs = table.metadata["pairs"]
    print(f"rppd 0.5 x 7.7 um, between the grid lengths 4 and 8: a direct run of {pairs} pairs, seed 77")
    currents = passive.run("rppd", 0.5, 7.7, 1, pairs, 77, tmp_path / "direct")
    direct, _ = passive.reduce("rppd", currents)
    looked_up = table.sigma("rppd", 0.5, 7.7)
    print(f"look-up {looked_up:.4%}, direct {direct:.4%}, hand {hand_resistor('rppd', 0.5, 7.7):.4%}")
    assert abs(looked_up / direct - 1) <= 4.5 * math.sqrt(2) * standard_error(table)


def synthetic():
    """A table whose sigma follows 1 % um / sqrt(W L) exactly, and whose chains follow 1 / sqrt(N)."""
    widths, lengths = np.array([0.5, 1.0, 2.0]), np.array([1.0, 4.0, 15.0])
    law = 0.01 / np.sqrt(np.outer(lengths, widths))
    segments = np.array([1, 2, 4, 8])
    arrays = {"resistors": np.array(passive.RESISTORS), "resistor_widths_um": widths, "resistor_lengths_um": lengths,
              "resistor_sigma": np.array([law, 2 * law]), "resistor_ohm": np.ones((2, 3, 3)),
              "capacitor_widths_um": lengths, "capacitor_lengths_um": lengths,
              "capacitor_sigma": 0.01 / np.sqrt(np.outer(lengths, lengths)), "capacitor_f": np.ones((3, 3)),
              "chain_segments": segments, "chain_sizes_um": np.array([[0.5, 4.0], [0.5, 15.0]]),
              "chain_sigma": np.array([0.01 / np.sqrt(segments), 0.02 / np.sqrt(segments)])}
    return passive.Table(arrays, {})


@pytest.mark.parametrize("model, w, l, segments, expected", [
    ("rppd", 0.5, 1.0, 1, 0.01 / math.sqrt(0.5)),
    ("rppd", 0.7, 2.5, 1, 0.01 / math.sqrt(0.7 * 2.5)),
    ("rhigh", 1.5, 10.0, 3, 0.02 / math.sqrt(1.5 * 10.0 * 3)),
    ("rhigh", 2.0, 15.0, 8, 0.02 / math.sqrt(2.0 * 15.0 * 8)),
    ("cap_cmim", 3.0, 12.0, 1, 0.01 / 6.0),
])
def test_look_up_between_grid_points_holds_the_area_law(model, w, l, segments, expected):
    print(f"{model} {w} x {l} um in {segments} on a table of 1 % um / sqrt(W L): expected {expected:.4%}")
    assert synthetic().sigma(model, w, l, segments) == pytest.approx(expected)


@pytest.mark.parametrize("model, w, l, axis", [
    ("rppd", 0.499, 15.0, "w"),
    ("rppd", 4.001, 15.0, "w"),
    ("rhigh", 0.5, 0.999, "l"),
    ("rhigh", 0.5, 60.001, "l"),
    ("cap_cmim", 4.999, 13.0, "w"),
    ("cap_cmim", 13.0, 30.001, "l"),
])
def test_size_just_outside_the_table_fails(table, model, w, l, axis):
    print(f"{model} {w} x {l} um lies outside the {axis} axis")
    with pytest.raises(PassiveError, match=rf"^{axis} = "):
        table.sigma(model, w, l)


@pytest.mark.parametrize("segments, message", [(9, "outside the chains"), (0, "outside the chains"), (2.5, "whole number"),
                                               ("6", "whole number"), (True, "whole number")])
def test_chain_outside_the_runs_fails(table, segments, message):
    print(f"rhigh 0.5 x 15 um in {segments!r} bars")
    with pytest.raises(PassiveError, match=message):
        table.resistor({"w": 0.5, "l": 15.0, "segments": segments, "model": "rhigh"})


@pytest.mark.parametrize("call, size, message", [
    ("resistor", {"w": 0.5, "l": 15.0, "model": "nokit"}, "model 'nokit'"),
    ("resistor", {"w": 0.5, "l": 15.0, "model": "rsil"}, "model 'rsil'"),
    ("capacitor", {"w": 13.0, "l": 13.0, "model": "rppd"}, "model 'rppd' is not one of cap_cmim"),
    ("resistor", {"w": 13.0, "l": 13.0, "model": "cap_cmim"}, "model 'cap_cmim' is not one of rppd, rhigh"),
    ("capacitor", {"w": 13.0, "l": 13.0, "segments": 2}, "not read"),
    ("resistor", {"w": 0.5, "l": 15.0, "b": 1}, "b is not read"),
    ("resistor", {"w": 0.5}, "l = None"),
    ("resistor", {"w": "0.5", "l": 15.0}, "w = '0.5'"),
    ("resistor", {"w": 0.5, "l": float("nan")}, "l = nan"),
    ("capacitor", {"w": -13.0, "l": 13.0}, "w = -13"),
    ("capacitor", [13.0, 13.0], "not a dict"),
])
def test_unknown_model_or_garbled_size_fails(table, call, size, message):
    print(f"{call}({size!r}) fails")
    with pytest.raises(PassiveError, match=message):
        getattr(table, call)(size)


def test_capacitor_size_read_as_a_resistor_is_the_default_rppd(table):
    size = {"w": 4.0, "l": 30.0}
    print("a size without a model is an rppd bar, as the design point draws it")
    assert table.resistor(size) == table.sigma("rppd", 4.0, 30.0)
    assert table.capacitor({"w": 13.0, "l": 13.0, "model": "cap_cmim"}) == table.sigma("cap_cmim", 13.0, 13.0)
    with pytest.raises(PassiveError, match="model 'nokit'"):
        table.sigma("nokit", 1.0, 1.0)


# stored table

def test_missing_table_fails(tmp_path):
    print("a table that was never built fails the load and the look-up")
    with pytest.raises(PassiveError, match="missing"):
        passive.load(tmp_path / "passive.npz")
    with pytest.raises(PassiveError, match="missing"):
        passive.capacitor({"w": 13.0, "l": 13.0}, tmp_path / "passive.npz")


def test_garbled_table_fails(tmp_path):
    print("a file of text in place of the table fails the load")
    path = tmp_path / "passive.npz"
    path.write_text("not a table\n")
    with pytest.raises(PassiveError, match="not a passive mismatch table"):
        passive.load(path)


def stored_arrays():
    with np.load(passive.TABLE, allow_pickle=False) as stored:
        return {key: stored[key] for key in stored.files}


def save(arrays, path):
    with open(path, "wb") as handle:
        np.savez(handle, **arrays)
    return path


@pytest.mark.parametrize("key, change, message", [
    ("resistor_sigma", lambda array: np.where(np.arange(array.size).reshape(array.shape) == 5, np.nan, array), "not a positive number"),
    ("capacitor_sigma", lambda array: -array, "not a positive number"),
    ("chain_sigma", lambda array: array[:, :2], "shape"),
    ("resistor_widths_um", lambda array: array[::-1], "rising"),
    ("resistors", lambda array: array[::-1], "resistor models"),
    ("capacitor_f", None, "missing capacitor_f"),
])
def test_table_with_a_garbled_array_fails(tmp_path, key, change, message):
    print(f"a table whose {key} is changed fails the load")
    arrays = stored_arrays()
    if change is None:
        del arrays[key]
    else:
        arrays[key] = change(arrays[key])
    with pytest.raises(PassiveError, match=message):
        passive.load(save(arrays, tmp_path / "passive.npz"))


def test_stale_table_fails(tmp_path):
    print("a table whose stored fingerprint differs from the kit's fails the load")
    arrays = stored_arrays()
    metadata = json.loads(str(arrays["metadata"]))
    metadata["fingerprint"]["resistors_mod_mismatch.lib"] = "0" * 64
    arrays["metadata"] = np.array(json.dumps(metadata))
    with pytest.raises(PassiveError, match="stale"):
        passive.load(save(arrays, tmp_path / "passive.npz"))


# raw files of ngspice

def test_op_raw_file_reads_every_resistor():
    currents = passive.parse_raw((CASES / "passive_op_valid_raw.txt").read_text(), passive.names(2), False)
    sigma, mean = passive.reduce("rppd", currents)
    hand = abs(-20 / 1010 - 100 / 4950) / math.sqrt(2)
    print(f"resistors 1000, 1020, 5000 and 4900 ohm: sigma {sigma:.5f}, hand {hand:.5f}, mean {mean:.1f} ohm")
    assert passive.values("rppd", currents) == pytest.approx([1000, 1020, 5000, 4900])
    assert sigma == pytest.approx(hand) and mean == pytest.approx(2980)


def test_ac_raw_file_reads_every_capacitor():
    currents = passive.parse_raw((CASES / "passive_ac_valid_raw.txt").read_text(), passive.names(2), True)
    sigma, mean = passive.reduce(passive.CAPACITOR, currents)
    hand = abs(-1 / 100.5 - 0.5 / 49.75) / math.sqrt(2)
    print(f"capacitors 100, 101, 50 and 49.5 fF: sigma {sigma:.5f}, hand {hand:.5f}")
    assert passive.values(passive.CAPACITOR, currents) * 1e15 == pytest.approx([100, 101, 50, 49.5])
    assert sigma == pytest.approx(hand)


def test_pair_sigma_is_the_same_in_both_orders():
    first, second = np.array([1.0, 2.0, 3.0]), np.array([1.1, 1.9, 3.3])
    print("swapping the two sides of every pair keeps sigma")
    assert passive.pair_sigma(first, second) == pytest.approx(passive.pair_sigma(second, first))
    with pytest.raises(PassiveError, match="no standard deviation"):
        passive.pair_sigma(first[:1], second[:1])


def valid_op():
    return (CASES / "passive_op_valid_raw.txt").read_text()


@pytest.mark.parametrize("name, text, complex_values, message", [
    ("garbled", (CASES / "passive_op_garbled_raw.txt").read_text(), False, "no number"),
    ("empty", "", False, "no Variables"),
    ("cut short", valid_op().rsplit("\n", 2)[0] + "\n", False, "holds 6 values"),
    ("ac flags read as op", (CASES / "passive_ac_valid_raw.txt").read_text(), False, "flags"),
    ("op flags read as ac", valid_op(), True, "flags"),
    ("two points", valid_op().replace("No. Points: 1", "No. Points: 2"), False, "2 points"),
    ("missing vector", valid_op().replace("i(vb1)", "i(vc1)"), False, "lacks 1 vectors"),
    ("repeated vector", valid_op().replace("i(vb1)", "i(va1)"), False, "repeats"),
    ("no count", valid_op().replace("No. Variables: 7\n", ""), False, "counts"),
    ("not finite", valid_op().replace("2.000000000000000e-05", "nan"), False, "not finite"),
])
def test_garbled_raw_file_fails(name, text, complex_values, message):
    print(f"raw file {name} fails")
    with pytest.raises(PassiveError, match=message):
        passive.parse_raw(text, passive.names(2), complex_values)


@pytest.mark.parametrize("model, currents, message", [
    ("rppd", [1e-4, -1e-4, 2e-5, 2e-5 * 1.01], "one sign"),
    ("rppd", [1e-4, 0.0, 2e-5, 2.1e-5], "one sign"),
    ("rppd", [1e-4, 1.01e-4, 1e-4, 2.1e-5], "share their draws"),
    ("cap_cmim", [1e-7j, -1e-7j, 2e-7j, 2.1e-7j], "lead"),
])
def test_implausible_currents_fail(model, currents, message):
    print(f"{model} currents {currents} fail")
    with pytest.raises(PassiveError, match=message):
        passive.reduce(model, np.array(currents))


# builds

def test_seed_repeats_and_a_new_seed_draws_anew(tmp_path):
    tables = {}
    for name, seed in (("first", 1), ("again", 1), ("other", 2)):
        print(f"{name}: quick table of {QUICK['pairs']} pairs, seed {seed}")
        tables[name] = passive.build(tmp_path / f"{name}.npz", runs=tmp_path / name, seed=seed, **QUICK)
    first, again, other = (tables[name].arrays for name in ("first", "again", "other"))
    for key in ("resistor_sigma", "resistor_ohm", "capacitor_sigma", "chain_sigma"):
        assert np.array_equal(first[key], again[key])
        assert not np.array_equal(first[key], other[key])

    # the chain of one rhigh bar is the grid run at that size
    index = passive.RESISTORS.index("rhigh")
    assert first["chain_sigma"][index, 0] == first["resistor_sigma"][index, 0, 0]


def test_current_table_is_kept_until_forced(tmp_path, capsys):
    path = tmp_path / "quick.npz"
    passive.build(path, runs=tmp_path / "runs", **QUICK)
    capsys.readouterr()
    passive.build(path, runs=tmp_path / "runs", **QUICK)
    assert "is current" in capsys.readouterr().out
    passive.build(path, runs=tmp_path / "runs", **dict(QUICK, pairs=21))
    assert "is current" not in capsys.readouterr().out
    passive.build(path, runs=tmp_path / "runs", force=True, **dict(QUICK, pairs=21))
    assert "is current" not in capsys.readouterr().out
    print("kept while seed, pairs and kit files match, rebuilt for 21 pairs and when forced")


def test_chain_runs_must_start_at_one_bar(tmp_path):
    with pytest.raises(PassiveError, match="one bar"):
        passive.build(tmp_path / "passive.npz", runs=tmp_path / "runs", **dict(QUICK, chain_segments=[2, 4]))
    assert not (tmp_path / "runs").exists()


# errors before any run

def kit_copy(tmp_path, without):
    for name, path in passive.kit_files().items():
        if name == without:
            continue
        copy = tmp_path / "pdk" / path.relative_to(Path(os.environ.get("PDK_ROOT", "/opt/pdk")))
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.symlink_to(path)
    return tmp_path / "pdk"


@pytest.mark.parametrize("missing", list(passive.kit_files()))
def test_missing_model_file_fails_before_any_run(tmp_path, monkeypatch, missing):
    print(f"a kit without {missing} fails before ngspice runs")
    monkeypatch.setenv("PDK_ROOT", str(kit_copy(tmp_path, missing)))
    with pytest.raises(PassiveError, match=f"{re.escape(missing)}.* is missing"):
        passive.build(tmp_path / "passive.npz", runs=tmp_path / "runs", **QUICK)
    assert not (tmp_path / "runs").exists()


def test_kit_copy_with_every_file_passes_the_check(tmp_path, monkeypatch):
    print("the same copy with every file in place fingerprints like the kit")
    kit = passive.fingerprint()
    monkeypatch.setenv("PDK_ROOT", str(kit_copy(tmp_path, None)))
    assert passive.fingerprint() == kit
    passive.check_corner("typ")


def test_corner_without_mismatch_section_fails_before_any_run(tmp_path):
    print("corner nokit has no res_nokit_mismatch section")
    with pytest.raises(PassiveError, match="res_nokit_mismatch"):
        passive.build(tmp_path / "passive.npz", runs=tmp_path / "runs", corner="nokit", **QUICK)
    assert not (tmp_path / "runs").exists()
