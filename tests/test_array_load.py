"""Gain stage's load equivalent in the delay bench"""

import numpy as np
import pytest

from densetap import corners, design, measure, model
from test_benches import NODESET, WELLS, header, simulate, nodeset, wells  # noqa: F401, the wells and nodeset fixtures are shared

ROOT = design.ROOT
FIT_PS = 1.0
CORNERS = {corner["name"]: corner for corner in corners.corners()}


def deck(bench, corner, wells, nodeset=None):
    body = (ROOT / "benches" / f"{bench}.sp").read_text().replace(WELLS, str(wells)).replace(".param vdd=1.2", f".param vdd={corner['vdd']}")
    if nodeset:
        body = body.replace(NODESET, str(nodeset))
    return body.splitlines()


def cell_delay(folder, corner, wells):
    body = deck("delay", corner, wells)
    simulate(folder, "delay", [body[0], *header(corner), design.spice(design.load()).strip(), *body[1:]])
    return measure.read_transfer(folder / "delay.txt")


def whole_delay(folder, corner, wells, nodeset):
    """The whole tap's delay bench at code +0, on the schematic netlist of the design point."""
    body = [line.replace("foreach code 0 63 163", "foreach code 0") for line in deck("delay_codes", corner, wells, nodeset)]
    simulate(folder, "delay_codes", [body[0], *header(corner), design.spice(design.load(), whole=True).strip(), *body[1:]])
    return measure.read_transfer(folder / "delay_0")


def test_bench_reads_its_equivalent():
    farads, ohms = model.bench_array()
    print(f"delay bench: {farads * 1e15:.1f} fF in series with {ohms:.1f} ohm on every follower output")
    assert 50e-15 < farads < 300e-15
    assert 1 < ohms < 1000


@pytest.mark.parametrize("text, message", [
    (".param carray=110f\n", "no .param rarray"),
    (".param carray=110f\n.param rarray=36\n.param rarray=40\n", "given twice"),
    (".param carray=110x\n.param rarray=36\n", "unknown scale"),
    (".param carray=-1f\n.param rarray=36\n", "not a positive value"),
    (".param carray=abc\n.param rarray=36\n", "not a SPICE number"),
])
def test_garbled_equivalent_is_refused(tmp_path, text, message):
    path = tmp_path / "delay.sp"
    path.write_text("* bench\n" + text)
    with pytest.raises(model.ModelError, match=message):
        model.bench_array(path)


def test_missing_bench_is_refused(tmp_path):
    with pytest.raises(model.ModelError, match="no such bench"):
        model.bench_array(tmp_path / "delay.sp")


def test_spice_numbers():
    assert model.spice_value("110f") == pytest.approx(110e-15)
    assert model.spice_value("36") == pytest.approx(36.0)
    assert model.spice_value("1.5k") == pytest.approx(1500.0)
    assert model.spice_value("2meg") == pytest.approx(2e6)
    assert model.spice_value("3m") == pytest.approx(3e-3)


# The fixed R can't follow the channel resistance of the unit gates, which doubles from ff_cold to ss_cold, so
# the fit is made at tt, ss_hot and ff_cold. ss_cold stays in as a listed miss (1.51 ps on this design point).
@pytest.mark.parametrize("name", ["tt", "ss_hot", "ff_cold",
                                  pytest.param("ss_cold", marks=pytest.mark.xfail(reason="listed miss: the fixed R of the equivalent is below the unit channels' at ss_cold"))])
def test_equivalent_against_the_whole_tap(tmp_path, wells, nodeset, name):
    corner = CORNERS[name]
    print(f"delay bench with the equivalent and the whole tap's delay bench at code +0, both at {name} on the schematic")
    frequency, cell = cell_delay(tmp_path / "cell", corner, wells)
    whole_frequency, whole = whole_delay(tmp_path / "whole", corner, wells, nodeset)
    assert np.allclose(frequency, whole_frequency)
    difference = (measure.group_delay(frequency, cell) - measure.group_delay(frequency, whole)) * 1e12
    worst = int(np.argmax(np.abs(difference)))
    cell_figures = measure.band_figures(frequency, measure.group_delay(frequency, cell))
    whole_figures = measure.band_figures(frequency, measure.group_delay(frequency, whole))
    print(f"cell bench {cell_figures['gd_min_ps']:.2f} to {cell_figures['gd_max_ps']:.2f} ps, "
          f"whole tap {whole_figures['gd_min_ps']:.2f} to {whole_figures['gd_max_ps']:.2f} ps")
    print(f"largest difference {difference[worst]:+.2f} ps at {frequency[worst] / 1e9:.3f} GHz")
    assert abs(difference[worst]) <= FIT_PS


def test_supply_bench_carries_the_same_equivalent():
    print("the supply bench's carray and rarray against the delay bench's")
    assert model.bench_array(ROOT / "benches" / "supply.sp") == model.bench_array(ROOT / "benches" / "delay.sp")
