"""Gain stage's gate networks in the model against the whole tap's schematic"""

import math
import sys

import numpy as np
import pytest

from densetap import corners, design, model
from test_benches import wells  # noqa: F401, the wells fixture is shared

sys.path.insert(0, str(design.ROOT))
from study import array_load  # noqa: E402
from study.gain_attempts import override  # noqa: E402

BOUND = 0.05
REAL_BOUND = 0.25
CORNERS = {corner["name"]: corner for corner in corners.corners()}

# The design point with its rppd rails of about 1 kohm, the same with one rppd bar of 0.5 x 3.85 um (about
# 2.1 kohm) for each rail resistor, and with the rhigh rails of about 268 kohm that leave the real part to the units
RAILS = {f"gain.coupling_{kind}.r": {"w": 0.5, "l": 3.85, "model": "rppd"} for kind in ("n", "p")}
RHIGH = {f"gain.coupling_{kind}.r": {"w": 0.5, "l": 15.0, "segments": 6, "model": "rhigh"} for kind in ("n", "p")}
POINTS = {"design point": {}, "2.1 kohm rails": RAILS, "rhigh rails": RHIGH}


def errors(parts, measured, frequency):
    """Largest error of the model's gate network admittance over both types and the band, relative to the measured
    admittance, and that of its real part relative to the measured real part."""
    found = {kind: model.gate_branch(parts, kind, frequency) for kind in array_load.KINDS}
    whole = max(float(np.max(np.abs(found[kind] - measured[kind]) / np.abs(measured[kind]))) for kind in array_load.KINDS)
    real = max(float(np.max(np.abs(found[kind].real - measured[kind].real) / measured[kind].real)) for kind in array_load.KINDS)
    return whole, real


def caught(parts, measured, frequency):
    whole, real = errors(parts, measured, frequency)
    return whole > BOUND or real > REAL_BOUND


def scaled(parts, name, **factors):
    return dict(parts, **{name: parts[name]._replace(**{key: getattr(parts[name], key) * factor for key, factor in factors.items()})})


def railed(point):
    """True when both rail resistors are rppd bars, which carry most of the gate networks' real part."""
    return all(point["gain"][f"coupling_{kind}"]["r"].get("model") == "rppd" for kind in array_load.KINDS)


def networks(point, name, tmp_path, wells):
    """The model's parts and the whole tap's gate network admittances at one corner."""
    parts = model.characterise(point, [name], jobs=1, folder=tmp_path / "model", wells=wells)[name][2]
    measured = array_load.admittance(point, CORNERS[name], True, tmp_path / "whole", wells)
    return parts, {kind: np.array(measured[kind]) for kind in array_load.KINDS}


@pytest.mark.parametrize("variant", list(POINTS))
@pytest.mark.parametrize("name", ["tt", "ss_hot", "ss_cold", "ff_cold"])
def test_gate_networks_against_the_whole_tap(tmp_path, wells, name, variant):
    point = override(design.load(), POINTS[variant])
    frequency = np.array(array_load.FREQUENCIES_HZ)

    print(f"\nmodel's gate networks at {name}, {variant}, against the current of CN and CP in the whole tap's schematic at code +0")
    parts, measured = networks(point, name, tmp_path, wells)
    for kind in array_load.KINDS:
        modelled = model.gate_branch(parts, kind, frequency)
        for hertz, one, other in zip(frequency, modelled, measured[kind]):
            print(f"{kind.upper()} at {hertz / 1e9:.2f} GHz: model {one.real * 1e3:.4f} + j{one.imag * 1e3:.4f} mS, "
                  f"schematic {other.real * 1e3:.4f} + j{other.imag * 1e3:.4f} mS, {abs(one - other) / abs(other) * 100:.1f} %")
    whole, real = errors(parts, measured, frequency)
    print(f"largest error {whole * 100:.1f} % of the admittance and {real * 100:.1f} % of its real part")
    assert whole <= BOUND and real <= REAL_BOUND

    # Check that the bounds would catch a factor of 2 either way in each part of the networks. The real part is the
    # units' channel with the rhigh rails and the rails' own with the rppd ones, so each is checked where it counts.
    for factor in (0.5, 2):
        for kind, (coupling, rail) in model.GATE_TYPES.items():
            assert caught(scaled(parts, coupling, capacitance=factor), measured, frequency)
            assert caught(scaled(parts, f"gate_{kind}", capacitance=factor), measured, frequency)
            if railed(point):
                assert caught(scaled(parts, rail, leak_first=factor, shunt_first=factor), measured, frequency)
            else:
                assert caught(scaled(parts, f"gate_{kind}", conductance=1 / factor), measured, frequency)


@pytest.mark.xfail(strict=True, reason="the design point's rppd rails of about 1 kohm carry most of the real part since the rails "
                                       "left rhigh, so a factor of 2 in the units' series resistance stays inside the bounds")
def test_units_resistance_is_caught_on_the_design_point(tmp_path, wells):
    print("\na factor of 2 in the units' series resistance on the design point's own rails, at tt")
    parts, measured = networks(design.load(), "tt", tmp_path, wells)
    frequency = np.array(array_load.FREQUENCIES_HZ)
    for factor in (0.5, 2):
        for kind in model.GATE_TYPES:
            assert caught(scaled(parts, f"gate_{kind}", conductance=1 / factor), measured, frequency)


def test_sum_of_gate_networks_is_the_whole_load(tmp_path, wells):
    print("the currents of CN and CP add up to the whole tap's load less the delay cell's own, at tt")
    point, corner = design.load(), CORNERS["tt"]
    whole = array_load.admittance(point, corner, True, tmp_path / "whole", wells)
    cell = array_load.admittance(point, corner, False, tmp_path / "cell", wells)
    share = np.array(whole["total"]) - np.array(cell["total"])
    networks = np.array(whole["n"]) + np.array(whole["p"])
    print(f"share {share[1] * 1e3:.4f} mS, networks {networks[1] * 1e3:.4f} mS at 1.95 GHz")
    assert np.allclose(networks, share, rtol=0.01)


def kit_case():
    deck, probes, measures = model.kit_deck(design.load(), CORNERS["tt"], "* wells")
    return model.parse_kit((design.ROOT / "tests" / "cases" / "model_kit_valid.txt").read_text(), probes, measures)[1]


def test_kit_case_gives_the_gate_networks():
    print("the kit deck's printout at tt gives CN and CP by hand, from 1.5 fF/um2 and 40 aF/um: 183.3 fF and 255.6 fF")
    parts = model.elements(kit_case())
    assert parts["cn"].capacitance == pytest.approx(1.5e-15 * 11 ** 2 + 40e-18 * 4 * 11, rel=0.01)
    assert parts["cp"].capacitance == pytest.approx(1.5e-15 * 13 ** 2 + 40e-18 * 4 * 13, rel=0.01)
    assert parts["rn"].conductance == 0 and parts["rn"].leak_first > 0
    print(f"NMOS units {parts['gate_n'].capacitance * 1e15:.1f} fF, PMOS units {parts['gate_p'].capacitance * 1e15:.1f} fF")
    assert 0 < parts["gate_n"].capacitance < parts["gate_p"].capacitance


def test_missing_gate_admittance_is_refused():
    print("a kit printout without the units' gate admittance does not give elements")
    admittances = kit_case()
    del admittances["y_gate_p"]
    with pytest.raises(KeyError):
        model.elements(admittances)


@pytest.mark.parametrize("value", [-6e-4j, -1e-6 + 6e-4j, 0j])
def test_gate_admittance_that_is_no_capacitance_is_refused(value):
    print(f"units' gate admittance {value!r}")
    admittances = kit_case()
    admittances["y_gate_n"] = value
    with pytest.raises(model.ModelError, match="gate admittance"):
        model.elements(admittances)


def test_gate_branch_against_hand_calculation():
    print("CN of 200 fF into 50 fF and 0.5 mS at the gate node: jwCN (G + jwCg) / (G + jw (CN + Cg)) at 1.95 GHz")
    ideal = model.Element(0.0, 0.0, 0.0, 0.0, 0.0)
    parts = {"cn": ideal._replace(capacitance=200e-15), "rn": ideal._replace(leak_first=0.5e-3), "gate_n": ideal._replace(conductance=math.inf, capacitance=50e-15)}
    omega = 2 * np.pi * 1.95e9
    hand = 1j * omega * 200e-15 * (0.5e-3 + 1j * omega * 50e-15) / (0.5e-3 + 1j * omega * 250e-15)
    found = complex(model.gate_branch(parts, "n", 1.95e9))
    print(f"model {found * 1e3:.4f} mS, hand {hand * 1e3:.4f} mS")
    assert found == pytest.approx(hand, rel=1e-9)
