"""Fixed 3-sigma ripple terms against a shifted unit"""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from densetap import design, gain_measure, mismatch
from densetap.measure import SUPPLY_BAND_HZ, in_band
from test_benches import TT, NODESET, WELLS, header, simulate, nodeset, wells  # noqa: F401, the wells and nodeset fixtures are shared

ROOT = Path(__file__).resolve().parent.parent
CODE = (0, 1)
FULL = (0, 63)
CODES = [CODE, FULL]
TYPES = {"n": "NMOS", "p": "PMOS"}


def pair_threshold_sigma(table, kind, size):
    """1-sigma threshold difference of a pair of units in V. The table holds A_VT of one device in mV um, so the
    pair's sigma is sqrt(2) A_VT / sqrt(W L)."""
    width, length = float(size["w"]), float(size["l"])
    if not (table.widths[0] <= width <= table.widths[-1] and table.lengths[0] <= length <= table.lengths[-1]):
        pytest.fail(f"the {TYPES[kind]} unit {width}/{length} um lies outside the mismatch table")
    avt = table.avt(f"{kind}mos")
    along_width = np.array([np.interp(width, table.widths, row) for row in avt])
    return math.sqrt(2) * float(np.interp(length, table.lengths, along_width)) / math.sqrt(width * length) * 1e-3


def shifted_netlist(point, kind, shift):
    """The whole tap with the b0 unit of one type on the p side moved by `shift` volts of threshold, through a
    DC source in series with its gate that lowers the NMOS gate or raises the PMOS gate."""
    text = design.spice(point, whole=True)
    name = design.slice_probe(0, "p", kind)
    match = re.search(rf"(?m)^X{name} (\S+) (\S+) (.*)$", text)
    assert match, f"the whole tap holds no X{name}"
    drain, gate, rest = match.groups()
    inner = f"{gate}_shifted"
    source = f"Vshift {gate} {inner} dc {shift:.6g}" if kind == "n" else f"Vshift {inner} {gate} dc {shift:.6g}"
    return text.replace(match[0], f"X{name} {drain} {inner} {rest}\n{source}")


def lengthened_netlist(point, kind, extra):
    """The whole tap with the b0 unit of one type on the p side drawn `extra` metres longer."""
    text = design.spice(point, whole=True)
    name = design.slice_probe(0, "p", kind)
    match = re.search(rf"(?m)^X{name} .* l=(\S+?)u .*$", text)
    assert match, f"the whole tap holds no X{name} with a length in um"
    length = float(match[1]) * 1e-6
    return text.replace(match[0], match[0].replace(f" l={match[1]}u ", f" l={(length + extra) * 1e6:.6g}u "))


def code_one_deck(netlist, wells, nodeset):
    body = (ROOT / "benches" / "ripple.sp").read_text().replace(WELLS, str(wells)).replace(NODESET, str(nodeset))
    loop = "foreach code 0 1 2 4 8 16 32 63 100 163"
    assert loop in body, f"benches/ripple.sp holds no line {loop!r}"
    lines = body.replace(loop, "foreach code 1 63").splitlines()
    return [lines[0], *header(TT), netlist.strip(), *lines[1:]]


@pytest.fixture(scope="module")
def runs(wells, nodeset, tmp_path_factory):
    """The ripple bench at code +1 and tt on the whole tap, unshifted and with each type's b0 unit shifted by 3 sigma."""
    point = design.load()
    try:
        table = mismatch.load()
    except mismatch.MismatchError as error:
        pytest.fail(f"{error}; build it with make tables")
    shifts = {kind: 3 * pair_threshold_sigma(table, kind, design.unit_size(point["gain"], 0, kind)) for kind in TYPES}
    for kind, shift in shifts.items():
        print(f"\n{TYPES[kind]} b0 unit {design.slice_probe(0, 'p', kind)}: 3-sigma threshold shift {shift * 1e3:.2f} mV")
    netlists = {"nominal": design.spice(point, whole=True), **{kind: shifted_netlist(point, kind, shift) for kind, shift in shifts.items()}}
    # the PMOS b0 unit lengthened by the pair's 3-sigma length difference, sqrt(2) times the kit's sigma of one device
    netlists["p_length"] = lengthened_netlist(point, "p", 3 * math.sqrt(2) * mismatch.length_sigma("pmos"))
    folder = tmp_path_factory.mktemp("ripple_sigma")

    # run the three decks side by side
    def run(name):
        simulate(folder / name, "ripple", code_one_deck(netlists[name], wells, nodeset))
        return folder / name

    print("ripple bench at codes +1 and +63: unshifted, NMOS shifted, PMOS shifted, PMOS lengthened")
    with ThreadPoolExecutor(max_workers=4) as pool:
        return {"point": point, "table": table, **dict(zip(netlists, pool.map(run, netlists)))}


# The NMOS term is judged where the tail line's ripple used to set it, the PMOS term where the tail's own
# capacitance to vdd sets it.
FREQUENCIES = {"n": 6.31e5, "p": 1e8}


@pytest.mark.parametrize("kind", list(TYPES))
def test_shifted_unit_against_the_figure(runs, kind):
    """The figure's unit term of slice 0, from the bench's own 5 mV threshold sweeps at code +63, against a run whose
    b0 unit is moved by the pair's 3-sigma threshold through a source in series with its gate."""
    frequency, supply = gain_measure.read_supply(runs["nominal"] / "ripple_supply.txt", codes=CODES)
    shifts = gain_measure.read_shift(runs["nominal"] / "ripple_shift.txt", frequency)
    thresholds = gain_measure.threshold_sigmas(gain_measure.unit_sizes(runs["point"]), runs["table"])
    _, shifted = gain_measure.read_supply(runs[kind] / "ripple_supply.txt", codes=CODES)

    # take the b0 term at its frequency and the shifted unit's change there
    term = 3 * gain_measure.shift_terms(CODE[1], shifts, supply[FULL][0], thresholds)[kind]
    index = int(np.argmin(np.abs(np.log(frequency / FREQUENCIES[kind]))))
    moved = np.abs(shifted[CODE][0] - supply[CODE][0])
    ratio = moved[index] / term[index]
    print(f"{TYPES[kind]}: figure's 3-sigma term {term[index]:.4g} A/V at {frequency[index]:.4g} Hz (unit threshold sigma "
          f"{thresholds[kind][0] * 1e3:.3g} mV), shifted run {moved[index]:.4g} A/V there, ratio {ratio:.3f}")
    assert 0.5 < ratio < 2


@pytest.mark.parametrize("kind", list(TYPES))
def test_shifted_unit_against_its_three_sigma_term(runs, kind):
    frequency, supply = gain_measure.read_supply(runs["nominal"] / "ripple_supply.txt", codes=CODES)
    units = gain_measure.read_units(runs["nominal"] / "ripple_units.txt", frequency, codes=CODES)
    operating = gain_measure.read_gm(runs["nominal"] / "ripple_gm.txt", codes=CODES)
    shifted_frequency, shifted = gain_measure.read_supply(runs[kind] / "ripple_supply.txt", codes=CODES)
    assert np.allclose(shifted_frequency, frequency, rtol=1e-6, atol=0)

    # find the type's 3-sigma term at its frequency, with the post's own slice mismatch
    sigmas = gain_measure.slice_sigmas(operating[CODE], gain_measure.unit_sizes(runs["point"]), runs["table"])
    term = 3 * gain_measure.sigma_terms(CODE[1], units[CODE], operating[CODE], sigmas)[kind]
    index = int(np.argmin(np.abs(np.log(frequency / FREQUENCIES[kind]))))

    # subtract the unshifted ripple
    nominal = supply[CODE][0]
    moved = np.abs(shifted[CODE][0] - nominal)
    ratio = moved[index] / term[index]
    inside = in_band(frequency, SUPPLY_BAND_HZ)
    print(f"{TYPES[kind]}: 3-sigma term {term[index]:.4g} A/V at {frequency[index]:.4g} Hz (b0 sigma {sigmas[kind][0]:.4g}), shifted run "
          f"{moved[index]:.4g} A/V there (unshifted {abs(nominal[index]):.3g} A/V), ratio {ratio:.3f}; over the band the term peaks at "
          f"{term[inside].max():.4g} A/V and the shifted run at {moved[inside].max():.4g} A/V")
    assert 0.5 < ratio < 2


def test_lengthened_unit_against_the_figure(runs):
    """The figure's length term of the PMOS unit of slice 0, from the bench's own 2 nm length sweeps at code +63 and the
    kit's length sigma, against a run whose b0 PMOS unit is drawn longer by the pair's 3-sigma length difference, at
    10 kHz, where the units' drain conductance meets the tail node's ripple below the gate lines' filter corner."""
    frequency, supply = gain_measure.read_supply(runs["nominal"] / "ripple_supply.txt", codes=CODES)
    lengthened = gain_measure.read_shift(runs["nominal"] / "ripple_length.txt", frequency, what="lengthened", unit="m")
    sigma = {kind: np.full(gain_measure.BITS, mismatch.length_sigma(f"{kind}mos")) for kind in TYPES}
    _, longer = gain_measure.read_supply(runs["p_length"] / "ripple_supply.txt", codes=CODES)
    term = 3 * gain_measure.shift_terms(CODE[1], lengthened, supply[FULL][0], sigma)["p"]
    index = int(np.argmin(np.abs(np.log(frequency / 1e4))))
    moved = np.abs(longer[CODE][0] - supply[CODE][0])
    ratio = moved[index] / term[index]
    print(f"PMOS: figure's 3-sigma length term {term[index]:.4g} A/V at {frequency[index]:.4g} Hz (kit length sigma "
          f"{sigma['p'][0] * 1e9:.3g} nm), lengthened run {moved[index]:.4g} A/V there, ratio {ratio:.3f}")
    assert 0.7 < ratio < 1.4
