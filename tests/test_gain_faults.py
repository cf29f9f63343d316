"""Gain-stage fault patches on the whole tap's schematic"""

import importlib.util
import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from densetap import gain_measure
from test_benches import NODESET, WELLS, header, simulate, nodeset, wells  # noqa: F401, the wells and nodeset fixtures are shared

ROOT = Path(__file__).resolve().parent.parent
TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
SIGMAS = {"n": 0.232, "p": 0.107}
CORNERS = {corner["name"]: corner for corner in tomllib.loads((ROOT / "signoff" / "tap.limits.toml").read_text())["corner"]}
SIGN_MAGNITUDES = (1, 2, 31, 32, 63)
SIGN_CODES = [(sign, magnitude) for sign in (0, 1) for magnitude in SIGN_MAGNITUDES]


def patched_design(tmp_path, patch):
    """The design module of a copy of the project with one fault patch applied."""
    copy = tmp_path / "copy"
    for folder in ("densetap", "design"):
        shutil.copytree(ROOT / folder, copy / folder)
    if patch:
        done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=copy,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    spec = importlib.util.spec_from_file_location(f"design_{tmp_path.name}", copy / "densetap" / "design.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_bench(tmp_path, module, bench, wells, nodeset, cut=(), corner=TT):
    body = (ROOT / "benches" / f"{bench}.sp").read_text().replace(WELLS, str(wells)).replace(NODESET, str(nodeset))
    for old, new in [*cut, (".param vdd=1.2", f".param vdd={corner['vdd']}")]:
        assert old in body, f"{bench}.sp holds no line {old!r}"
        body = body.replace(old, new)
    lines = body.splitlines()
    point = module.load()
    return simulate(tmp_path / bench, bench, [lines[0], *header(corner), module.spice(point, whole=True).strip(), *lines[1:]])


def test_patches_say_they_are_deliberate():
    for patch in ("sign_switch_swapped.patch", "pmos_narrowed.patch"):
        first = (ROOT / "tests" / "faults" / patch).read_text().splitlines()[0]
        print(f"{patch}: {first}")
        assert first.startswith("Deliberate test bug")


def judged_signs(tmp_path, patch, corner, wells, nodeset):
    """Signs that the codes post judges at 1.95 GHz on the codes bench cut to SIGN_CODES, as (wrong, undecided, strays)."""
    module = patched_design(tmp_path, patch)
    magnitudes = " ".join(str(magnitude) for magnitude in range(64))
    cut = " ".join(str(magnitude) for magnitude in SIGN_MAGNITUDES)
    run_bench(tmp_path, module, "codes", wells, nodeset, [(f" foreach mag {magnitudes}", f" foreach mag {cut}")], corner)
    y, h = gain_measure.read_codes(tmp_path / "codes" / "codes.txt", SIGN_CODES)
    carrier = gain_measure.CARRIER_HZ
    undecided, wrong = gain_measure.sign_check(y[carrier], h[carrier], SIGN_CODES)
    strays = {}
    for code in SIGN_CODES:
        phase = gain_measure.phase_to_cell(y[carrier][code], h[carrier][code])
        strays[code] = gain_measure.stray(y[carrier][code], h[carrier][code])
        print(f"{corner['name']} {patch or 'clean'}: code {gain_measure.label(code)} Y / H {phase:.1f} deg, "
              f"{'wrong' if code in wrong else 'right'}")
    return wrong, undecided, strays


@pytest.mark.parametrize("name", ["ff_hot", "ss_cold"])
def test_clean_signs_at_the_corners(wells, nodeset, tmp_path, name):
    wrong, undecided, strays = judged_signs(tmp_path, None, CORNERS[name], wells, nodeset)
    print(f"{name}: largest stray {max(strays.values()):.1f} deg against the {gain_measure.SIGN_WINDOW_DEG} deg window")
    assert not undecided
    assert not wrong


CARRY_MAGNITUDES = (1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63)


def test_clean_carries_rise_at_tt(wells, nodeset, tmp_path):
    """Each binary carry (1 to 2, 3 to 4, 7 to 8, 15 to 16, 31 to 32) raises the gain projected on +63 at
    1.95 GHz, on both signs. Wider units in the small slices raise their gm at the tail's current, so the
    slices below a carry can outgrow the slice above it; NMOS units of 1.2 um in slices 0 to 2 made 7 to 8
    fall by 0.28 LSB at tt."""
    module = patched_design(tmp_path, None)
    magnitudes = " ".join(str(magnitude) for magnitude in range(64))
    cut = " ".join(str(magnitude) for magnitude in CARRY_MAGNITUDES)
    run_bench(tmp_path, module, "codes", wells, nodeset, [(f" foreach mag {magnitudes}", f" foreach mag {cut}")], TT)
    codes = [(sign, magnitude) for sign in (0, 1) for magnitude in CARRY_MAGNITUDES]
    y, h = gain_measure.read_codes(tmp_path / "codes" / "codes.txt", codes)
    at_carrier = y[gain_measure.CARRIER_HZ]
    full = at_carrier[(0, 63)]
    lsb = abs(full) / 63
    for sign in (0, 1):
        for low, high in ((1, 2), (3, 4), (7, 8), (15, 16), (31, 32)):
            below, above = ((at_carrier[(sign, magnitude)] * full.conjugate()).real / abs(full) for magnitude in (low, high))
            rise = (above - below) * (1 if sign == 0 else -1) / lsb
            print(f"{'+' if sign == 0 else '-'}{low} to {'+' if sign == 0 else '-'}{high}: {rise:.3f} LSB")
            assert rise > 0, f"the carry into {high} of sign {sign} does not raise the gain"


def test_swapped_sign_sets_invert_every_code(wells, nodeset, tmp_path):
    wrong, undecided, _ = judged_signs(tmp_path, "sign_switch_swapped.patch", TT, wells, nodeset)
    assert not undecided
    assert wrong == SIGN_CODES, "a code kept its sign under the swapped sets"


def tail_admittance(tmp_path, module):
    """gm, gds, drain junction and gate-drain overlap of the b0 PMOS tail, and its current, at tt and code +1."""
    point = module.load()
    names = ("gm", "gds", "cjd", "cgdol", "ids")
    lines = ["* b0 PMOS tail", *header(TT), module.spice(point, whole=True).strip(),
             "Vdd vdd 0 1.2", "Vin_p in_p 0 0", "Vin_n in_n 0 0",
             "Xtap in_p in_n nx_p nx_n out_p out_n sign b5 b4 b3 b2 b1 b0 vdd 0 tap",
             "Vreceiver receiver 0 0.6", "Rload_p out_p receiver 25", "Rload_n out_n receiver 25",
             "Vsign sign 0 0", "Vb0 b0 0 1.2", *(f"Vb{bit} b{bit} 0 0" for bit in range(1, 6)), ".control", "op",
             *(f"print @n.xtap.xmtp0.nsg13_lv_pmos[{name}]" for name in names), ".endc", ".end"]
    text = simulate(tmp_path, "tail", lines)
    found = {}
    for name in names:
        match = re.search(rf"(?m)^@n\.xtap\.xmtp0\.nsg13_lv_pmos\[{name}\] = (\S+)$", text)
        assert match, f"MTP0 {name} not printed"
        found[name] = abs(float(match[1]))
    return found


def ripple_run(folder, patch, wells, nodeset):
    module = patched_design(folder, patch)
    run_bench(folder, module, "ripple", wells, nodeset)
    bench = folder / "ripple"
    frequency, supply = gain_measure.read_supply(bench / "ripple_supply.txt")
    table = gain_measure.ripple_table(gain_measure.read_signal(bench / "ripple_signal.txt"), frequency, supply,
                                      gain_measure.read_units(bench / "ripple_units.txt", frequency),
                                      gain_measure.read_gm(bench / "ripple_gm.txt"), SIGMAS)
    return module, table[(0, 1)], frequency, supply[(0, 1)][0]


# where the PMOS gates and the b0 tail node are quiet and the tail's shunt takes little of its current
MID_HZ = 1e6


def test_narrowed_pmos_takes_code_one_below_30_db(wells, nodeset, tmp_path):
    """By hand: the p side's b0 PMOS at 0.15 um against its partner's width takes a share w / (w + W) of the shared
    tail's current in weak inversion, so a change of that current reaches the differential output times
    (W - w) / (W + w). Between the gate lines' corner and about 10 MHz the PMOS gates and the tail node are quiet,
    so the tail current moves by its output admittance, gds + j omega (cjd + cgdol), per volt of vdd, and by its gm
    times the tail line's shortfall against vdd, 1 - v(vbpt), which the bench writes. The split also costs the PMOS
    pair part of its differential gm, so the in-band transconductance is taken from the patched run, and the nominal
    rejection at code +1 and 1 MHz is about 20 log10(|Y(+1) - Y(0)| / (share |gm (1 - v(vbpt)) + gds + j omega C|))."""
    clean_module, clean, frequency, _ = ripple_run(tmp_path / "clean", None, wells, nodeset)
    tail = tail_admittance(tmp_path / "tail", clean_module)
    index = int(np.argmin(np.abs(np.log(frequency / MID_HZ))))
    line = gain_measure.read_lines(tmp_path / "clean" / "ripple" / "ripple_lines.txt", frequency)[(0, 1)]["tail_p"][index]
    omega = 2 * math.pi * MID_HZ
    capacitance = tail["cjd"] + tail["cgdol"]
    moved = abs(tail["gm"] * (1 - line) + complex(tail["gds"], omega * capacitance))
    partner = float(clean_module.unit_size(clean_module.load()["gain"], 0, "p")["w"])
    share = (partner - 0.15) / (partner + 0.15)
    _, narrowed, frequency, total = ripple_run(tmp_path / "narrowed", "pmos_narrowed.patch", wells, nodeset)
    in_band = narrowed["in_band_s"]
    hand = 20 * math.log10(in_band / (share * moved))
    index = int(np.argmin(np.abs(np.log(frequency / MID_HZ))))
    reading = 20 * math.log10(in_band / abs(total[index]))
    print(f"b0 PMOS tail at tt: gm {tail['gm'] * 1e6:.1f} uS against a tail line {abs(1 - line) * 100:.2f} % short of vdd, "
          f"gds {tail['gds'] * 1e9:.0f} nS, cjd + cgdol {capacitance * 1e15:.2f} fF to vdd, "
          f"{moved * 1e6:.2f} uA/V at {MID_HZ:.3g} Hz ({moved / tail['ids'] * 100:.0f} %/V of {tail['ids'] * 1e6:.2f} uA); "
          f"split {share:.3f} against a {partner} um partner")
    print(f"clean: nominal {clean['nominal_db']:.1f} dB; narrowed: nominal {narrowed['nominal_db']:.1f} dB at "
          f"{narrowed['nominal_hz']:.3g} Hz and {reading:.1f} dB at {frequency[index]:.3g} Hz, by hand {hand:.1f} dB there with the "
          f"patched in-band {in_band * 1e6:.2f} uS against {clean['in_band_s'] * 1e6:.2f} uS clean")
    assert clean["nominal_db"] > 30
    assert narrowed["nominal_db"] < 30
    assert abs(reading - hand) < 6, "the narrowed PMOS reads more than a factor of 2 from the hand calculation"
