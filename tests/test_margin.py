"""Saturation voltage of the follower current source"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from densetap import design

CURRENT_A = 250e-6
VSD_OP_V = 0.6
SUPPLY_V = 1.2
STEP_V = 0.005
TOLERANCE = 0.25
PROBE = "@n.xms.nsg13_lv_pmos[{}]"
OP_VALUES = ("vdss", "vds", "vsat", "ids", "gds")


def knee(volts, amps):
    volts = np.asarray(volts, dtype=float)
    amps = np.asarray(amps, dtype=float)
    if volts.shape != amps.shape or volts.ndim != 1 or volts.size < 20:
        raise ValueError("knee needs two equal 1-D arrays of at least 20 points")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(amps))):
        raise ValueError("curve holds a value that is not a number")
    if not np.all(np.diff(volts) > 0):
        raise ValueError("voltages must rise strictly")

    # The knee is where the triode conductance, extrapolated along a straight line fitted to its falling
    # part, drops to the saturation conductance. For ID = k(2 Vov V - V^2) that line is 2k(Vov - V), so it is exactly Vov.
    conductance = np.gradient(amps, volts, edge_order=2)
    start = conductance[0]
    settled = conductance[-(volts.size // 4):].mean()
    if not (start > 0 and settled < 0.25 * start):
        raise ValueError(f"curve does not saturate (gds {start:.3g} at the start, {settled:.3g} at the end)")

    # take the falling part, up to the first point below 30 % of the span
    share = (conductance - settled) / (start - settled)
    low = np.flatnonzero(share < 0.3)
    falling = np.flatnonzero(share[:low[0]] <= 0.9)
    if falling.size < 3:
        raise ValueError("too few points on the falling part of the conductance")
    slope, intercept = np.polyfit(volts[falling], conductance[falling], 1)
    if not slope < 0:
        raise ValueError("triode conductance does not fall")

    # intersect with the saturation level
    found = (settled - intercept) / slope
    if not volts[0] < found < volts[-1]:
        raise ValueError(f"knee {found:.3g} V lies outside the curve")
    return found


def square_law(volts, overdrive, gain=1e-3):
    inside = np.minimum(volts, overdrive)
    return gain * (2 * overdrive * inside - inside**2)


def sweep_volts():
    return np.linspace(0, SUPPLY_V, round(SUPPLY_V / STEP_V) + 1)


def deck(size):
    folder = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/ngspice/models"
    device = f"sg13_lv_pmos w={float(size['w']):g}u l={float(size['l']):g}u ng={int(size.get('ng', 1))}"
    lines = [
        "* follower current source, op and output sweep",
        ".option num_threads=1",
        f".lib {folder}/cornerMOSlv.lib mos_tt",
        ".temp 27",
        f"Vs s 0 {SUPPLY_V}",
        f"Iref g 0 {CURRENT_A}",
        f"Xref g g s s {device}",
        f"Xms d g s s {device}",
        f"Vsd s d {VSD_OP_V}",
        ".control",
        "op",
        "let vsg = v(s) - v(g)",
        "print vsg",
        *(f"print {PROBE.format(name)}" for name in OP_VALUES),
        f"dc Vsd 0 {SUPPLY_V} {STEP_V}",
        "wrdata sweep.txt i(Vsd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def printed(text, name):
    match = re.search(rf"(?m)^{re.escape(name)} = (\S+)$", text)
    if not match:
        pytest.fail(f"ngspice printed no value for {name}")
    try:
        return float(match[1])
    except ValueError:
        pytest.fail(f"ngspice printed {match[1]!r} for {name}")


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    size = design.load()["follower"]["source"]
    folder = tmp_path_factory.mktemp("margin")
    init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(init, folder / ".spiceinit")
    (folder / "margin.sp").write_text(deck(size))
    print(f"\nMS w={size['w']} l={size['l']} ng={size.get('ng', 1)}, tt, 27 C, gate from a diode-connected copy at {CURRENT_A * 1e6:g} uA")

    # run ngspice once for the op and the sweep
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "margin.sp"], cwd=folder, capture_output=True, text=True, env=environment, timeout=120)
    except FileNotFoundError:
        pytest.fail("ngspice is not on the PATH")
    except subprocess.TimeoutExpired:
        pytest.fail("ngspice did not finish within 120 s")
    output = done.stdout + done.stderr
    (folder / "margin.log").write_text(output)
    if done.returncode != 0 or re.search(r"(?m)^Error", output):
        pytest.fail(f"ngspice failed, see {folder / 'margin.log'}")

    # read the op values
    values = {"vsg": printed(done.stdout, "vsg")}
    values.update((name, printed(done.stdout, PROBE.format(name))) for name in OP_VALUES)

    # read the sweep, drain current as a positive number
    try:
        table = np.loadtxt(folder / "sweep.txt", ndmin=2)
    except (OSError, ValueError) as error:
        pytest.fail(f"sweep not readable: {error}")
    if table.shape != (sweep_volts().size, 2):
        pytest.fail(f"sweep has shape {table.shape}, expected {(sweep_volts().size, 2)}")
    return values, table[:, 0], -table[:, 1]


@pytest.mark.parametrize("overdrive", [0.25, 0.5])
def test_knee_of_square_law_is_the_overdrive(overdrive):
    print(f"square law with Vov {overdrive} V: the knee lands on Vov")
    volts = sweep_volts()
    assert knee(volts, square_law(volts, overdrive)) == pytest.approx(overdrive, rel=1e-9)


def test_knee_resolves_a_factor_of_two():
    print("doubling Vov doubles the knee")
    volts = sweep_volts()
    ratio = knee(volts, square_law(volts, 0.5)) / knee(volts, square_law(volts, 0.25))
    assert ratio == pytest.approx(2, rel=1e-9)


def test_straight_line_has_no_knee():
    print("a resistor-like straight line never saturates and is refused")
    volts = sweep_volts()
    with pytest.raises(ValueError, match="does not saturate"):
        knee(volts, 1e-3 * volts)


def test_nan_in_curve_is_refused():
    print("a curve holding nan is refused")
    volts = sweep_volts()
    amps = square_law(volts, 0.3)
    amps[100] = np.nan
    with pytest.raises(ValueError, match="not a number"):
        knee(volts, amps)


def test_sweep_ending_in_triode_is_refused():
    print("a sweep that stops before the device saturates is refused")
    volts = sweep_volts()
    with pytest.raises(ValueError):
        knee(volts, square_law(volts, 2.0))


def test_operating_point_in_follower_range(bench):
    values, volts, amps = bench
    print(f"VSG {values['vsg']:.4f} V, ID {values['ids'] * 1e6:.1f} uA at VSD {values['vds']:.3f} V")

    # check the sign convention, magnitudes for the PMOS
    assert values["vds"] == pytest.approx(VSD_OP_V, abs=1e-6)
    assert values["vsat"] == pytest.approx(values["vds"] - values["vdss"], abs=1e-6)
    assert 200e-6 < values["ids"] < 300e-6

    # match the sweep to the op at the same VSD
    index = int(np.argmin(abs(volts - VSD_OP_V)))
    assert volts[index] == pytest.approx(VSD_OP_V, abs=1e-9)
    assert amps[index] == pytest.approx(values["ids"], rel=1e-3)


def test_model_vdss_matches_sweep_knee(bench):
    values, volts, amps = bench
    found = knee(volts, amps)
    ratio = found / values["vdss"]
    print(f"model vdss {values['vdss']:.4f} V, sweep knee {found:.4f} V, knee/vdss {ratio:.3f}, bound +-{TOLERANCE:.0%}")
    assert 0 < values["vdss"] < SUPPLY_V
    assert abs(ratio - 1) <= TOLERANCE
