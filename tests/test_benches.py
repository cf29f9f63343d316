"""Supply and start-up testbenches against hand calculations"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from densetap import corners, design, gain_netlist, measure
from densetap import nodeset as nodeset_module

ROOT = Path(__file__).resolve().parent.parent
TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
WELLS = "$ROOT/build/gds/tap.wells.spice"
NODESET = "$ROOT/build/netlist/whole/tap.nodeset"
GAIN = "$ROOT/build/netlist/tap_gain.spice"
BENCH_NODESETS = {bench: f"$ROOT/build/netlist/{bench}.nodeset" for bench in ("delay", "supply")}
STEP_V = 0.05


def header(corner):
    folder = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/ngspice/models"
    return [
        ".option num_threads=1",
        f".lib {folder}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {folder}/cornerRES.lib res_{corner.get('res', 'typ')}",
        f".lib {folder}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".lib {folder}/cornerDIO.lib dio_tt",
        f".temp {corner['temp']}",
    ]


def simulate(folder, name, lines):
    """Run one deck with the kit's models in its own folder and return what ngspice printed."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"), timeout=300)
    except FileNotFoundError:
        pytest.fail("ngspice is not on the PATH")
    except subprocess.TimeoutExpired:
        pytest.fail(f"{name}: ngspice did not finish")
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0 or re.search(r"(?m)^Error", output):
        pytest.fail(f"{name}: ngspice failed, see {folder / name}.log")
    return done.stdout


def bench_text(bench, wells, gain=None):
    """A bench of benches/ with the well junctions that the layout generator wrote and, where the bench carries
    the gain stage, the gain stage's netlist and nodesets written for the test."""
    body = (ROOT / "benches" / f"{bench}.sp").read_text().replace(WELLS, str(wells))
    for placeholder, path in (gain or {}).items():
        body = body.replace(placeholder, str(path))
    if "$ROOT" in body:
        pytest.fail(f"benches/{bench}.sp still reads a file of the build: {body[body.index('$ROOT'):].splitlines()[0]}")
    return body


def bench_deck(bench, point, corner, wells, gain=None):
    """A bench deck from benches/, on the schematic netlist of the design point at one corner."""
    body = bench_text(bench, wells, gain).splitlines()
    return [body[0], *header(corner), design.spice(point).strip(), *body[1:]]


def printed(text, name):
    match = re.search(rf"(?m)^{re.escape(name)} = (\S+)$", text)
    if not match:
        pytest.fail(f"ngspice printed no value for {name}")
    return float(match[1])


@pytest.fixture(scope="module")
def point():
    return design.load()


@pytest.fixture(scope="module")
def wells(tmp_path_factory):
    """The well junction file that the layout generator writes beside a GDS drawn for the test."""
    out = tmp_path_factory.mktemp("gds") / "tap.gds"
    print("\ndrawing the layout for its well junctions")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    done = subprocess.run(["klayout", "-zz", "-rd", f"out={out}", "-r", str(ROOT / "layout" / "tap_layout.py")], cwd=ROOT,
                          capture_output=True, text=True, env=dict(os.environ, KLAYOUT_PATH=str(kit)), timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return out.with_suffix(".wells.spice")


@pytest.fixture(scope="module")
def nodeset(tmp_path_factory):
    """The whole tap's nodesets, as make netlist writes them, from the design point's own netlist."""
    folder = tmp_path_factory.mktemp("nodeset")
    netlist = folder / "tap.spice"
    netlist.write_text(design.spice(design.load(), whole=True))
    print("\nsolving the whole tap at tt for its nodesets")
    lines = nodeset_module.nodesets(netlist)
    (folder / "tap.nodeset").write_text("\n".join(lines) + "\n")
    return folder / "tap.nodeset"


@pytest.fixture(scope="module")
def gain(nodeset, tmp_path_factory):
    """The gain stage's netlist and the benches' nodesets, as make netlist writes them, for the design point."""
    folder = tmp_path_factory.mktemp("gain")
    point = design.load()
    (folder / "tap_gain.spice").write_text(gain_netlist.netlist(point, nodeset))
    found = {GAIN: folder / "tap_gain.spice"}
    for bench, placeholder in BENCH_NODESETS.items():
        (folder / f"{bench}.nodeset").write_text("\n".join(gain_netlist.bench_nodesets(nodeset, point, ROOT / "benches" / f"{bench}.sp")) + "\n")
        found[placeholder] = folder / f"{bench}.nodeset"
    return found


@pytest.fixture(scope="module")
def supply_run(point, wells, gain, tmp_path_factory):
    folder = tmp_path_factory.mktemp("supply")
    print("\nsupply bench on the schematic netlist at tt")
    simulate(folder, "supply", bench_deck("supply", point, TT, wells, gain))
    return measure.read_vectors(folder / "supply.txt", 2)


@pytest.fixture(scope="module")
def operating_point(point, tmp_path_factory):
    """Small-signal values of the follower and its current source, and the reference at two supplies."""
    probes = {
        "source_ua": "@n.xtap.xmsp.nsg13_lv_pmos[ids]",
        "source_gds": "@n.xtap.xmsp.nsg13_lv_pmos[gds]",
        "follower_gm": "@n.xtap.xmfp.nsg13_lv_pmos[gm]",
        "follower_gds": "@n.xtap.xmfp.nsg13_lv_pmos[gds]",
        "reference": corners.REFERENCE,
    }
    lines = ["* operating point for the ripple path", *header(TT), design.spice(point).strip(),
             "Vdd vdd 0 1.2", "Vin_p in_p 0 0", "Vin_n in_n 0 0", "Xtap in_p in_n nx_p nx_n vdd 0 tap", ".control", "op"]
    for name, probe in probes.items():
        lines += [f"let {name} = {probe}", f'echo "{name} = $&{name}"']
    lines += [f"alter vdd dc = {1.2 + STEP_V}", "op", f"let stepped = {corners.REFERENCE}", 'echo "stepped = $&stepped"', ".endc", ".end"]
    text = simulate(tmp_path_factory.mktemp("ripple_op"), "op", lines)
    values = {name: printed(text, name) for name in [*probes, "stepped"]}
    values["sensitivity"] = (values["stepped"] / values["reference"] - 1) / STEP_V
    return values


def test_supply_bench_writes_both_sides_over_the_band(supply_run):
    frequency, (ripple_p, ripple_n) = supply_run
    print(f"{frequency.size} points from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    assert frequency.size == 41
    assert frequency[0] == pytest.approx(1e4) and frequency[-1] == pytest.approx(1e8)
    figures = measure.ripple_figures(frequency, ripple_p, ripple_n)
    print(", ".join(f"{name} {value:.2f}" for name, value in figures.items()))
    assert figures["ripple_db"] == max(figures["ripple_p_db"], figures["ripple_n_db"])


def test_ripple_at_10_khz_against_hand_calculation(supply_run, operating_point):
    frequency, (ripple_p, _) = supply_run
    values = operating_point

    # The source current moves by the reference's own sensitivity, which MP3 and MS copy, and by
    # its output conductance over the full ripple, and the follower turns it into a voltage at nx.
    moved = values["source_ua"] * values["sensitivity"] + values["source_gds"]
    hand = moved / (values["follower_gm"] + values["follower_gds"] + values["source_gds"])
    bench = abs(ripple_p[0])
    print(f"reference {values['sensitivity'] * 100:.1f} %/V, source {values['source_ua'] * 1e6:.0f} uA and "
          f"{values['source_gds'] * 1e6:.1f} uS, follower {values['follower_gm'] * 1e3:.2f} mS")
    print(f"ripple at 10 kHz: hand {20 * np.log10(hand):.2f} dB, bench {20 * np.log10(bench):.2f} dB, ratio {bench / hand:.3f}")
    assert 0.75 < bench / hand < 1.33


def test_startup_copies_have_the_source_size(point):
    text = (ROOT / "benches" / "startup.sp").read_text()
    match = re.search(r"(?m)^\.param source_w=(\S+)u source_l=(\S+)u source_ng=(\d+)$", text)
    assert match, "benches/startup.sp holds no .param line for the copies"
    size = point["follower"]["source"]
    print(f"copies {match[1]} / {match[2]} um, {match[3]} fingers; design point {size['w']} / {size['l']} um, {size['ng']} fingers")
    assert float(match[1]) == pytest.approx(float(size["w"]))
    assert float(match[2]) == pytest.approx(float(size["l"]))
    assert int(match[3]) == int(size["ng"])


def test_startup_margin_against_the_drawn_source(point, wells, tmp_path):
    print("margin of the bench's copies at tt against the model's own value for MSP and MSN after the same ramp")
    lines = bench_deck("startup", point, TT, wells)
    extra = ["let drawn_p = @n.xtap.xmsp.nsg13_lv_pmos[vsat][length(time) - 1]", 'echo "drawn_p = $&drawn_p"',
             "let drawn_n = @n.xtap.xmsn.nsg13_lv_pmos[vsat][length(time) - 1]", 'echo "drawn_n = $&drawn_n"']
    at = lines.index(".endc")
    lines[at:at] = extra
    lines = [line.replace(".save all ", ".save all @n.xtap.xmsp.nsg13_lv_pmos[vsat] @n.xtap.xmsn.nsg13_lv_pmos[vsat] ") for line in lines]
    text = simulate(tmp_path, "startup", lines)
    for side in "pn":
        copy, drawn = printed(text, f"margin_{side}_v"), printed(text, f"drawn_{side}")
        print(f"side {side}: copy {copy:.4f} V, drawn {drawn:.4f} V")
        assert copy == pytest.approx(drawn, abs=0.002)
    assert printed(text, "idd_ua") > 150
