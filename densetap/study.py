"""First-order delay study"""

import csv
import math
import sys
import tomllib
from pathlib import Path

from . import corners, delay, design, model, tables

LIMITS = design.ROOT / "signoff" / "tap.limits.toml"
TABLE_HZ = (1.7e9, 1.95e9, 2.0e9, 2.2e9)
FIGURES = ("delay.gd_min_ps", "delay.gd_max_ps", "delay.gd_spread_pct")
ROWS = {"group_delay_min": "delay.gd_min_ps", "group_delay_max": "delay.gd_max_ps", "delay_spread": "delay.gd_spread_pct"}
NAMES = {"delay.gd_min_ps": "least", "delay.gd_max_ps": "largest", "delay.gd_spread_pct": "spread"}
JUDGED_CORNERS = ("tt", "ss_hot", "ff_cold")
JUDGED_FIGURES = ("delay.gd_min_ps", "delay.gd_max_ps")
AGREEMENT_PCT = 5.0

# Dissertation cell (Zhang dissertation, section 4.4.1; ISSCC 2017 paper 18.1, body text)
PAPER_RESISTANCE = 500.0
PAPER_CAPACITANCE = 160e-15
PAPER_SIMULATED_PS = 65.0

# Kit sheet values (SG13G2 ngspice corner libraries, res_* and cap_* sections)
SHEET_RESISTANCE = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
AREA_CAPACITANCE = {"typ": 1.5e-15, "bcs": 0.9 * 1.5e-15, "wcs": 1.1 * 1.5e-15}

# Follower hand estimates from doc/hand_calculation.rst, not simulated
FOLLOWER_ESTIMATES = {"tt": {"gm": 3.34e-3, "load": 0.19e-12}}


class ReportError(Exception):
    pass


def progress(text):
    print(f"-- {text}", flush=True)


def limits(path=LIMITS):
    rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    by_figure = {row.get("figure"): row for row in rows}
    wanted = {"least_min": ("delay.gd_min_ps", "min"),
              "largest_max": ("delay.gd_max_ps", "max"),
              "spread_max_pct": ("delay.gd_spread_pct", "max")}
    found = {}
    for key, (figure, bound) in wanted.items():
        if bound not in by_figure.get(figure, {}):
            raise ValueError(f"{path}: no {bound} for {figure}")
        found[key] = float(by_figure[figure][bound])
    return found


def rppd(size, corner="typ"):
    return SHEET_RESISTANCE[corner] * float(size["l"]) / float(size["w"])


def cmim(size, corner="typ"):
    return AREA_CAPACITANCE[corner] * float(size["w"]) * float(size["l"])


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_values(path, netlist):
    """Delay figures per corner from signoff's spec/values.csv, or None when there is no such file"""
    path = Path(path)
    if not path.exists():
        return None
    try:
        rows = list(csv.DictReader(path.read_text().splitlines()))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise ReportError(f"{path}: not a readable values table ({error})") from error
    if not rows or not {"row", "where", "value", "netlist"} <= set(rows[0]):
        raise ReportError(f"{path}: not a signoff values table (columns row, where, value, netlist)")

    # Collect each corner's value, refusing values that are not numbers
    found = {name: [] for name in FIGURES}
    for row in rows:
        name = ROWS.get(row["row"])
        if name is None or row["netlist"] != netlist:
            continue
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise ReportError(f"{path}: {row['row']} at {row['where']} is {row['value']!r}, not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}: {row['row']} at {row['where']} is {row['value']!r}, not a number")
        found[name].append((row["where"], value))

    missing = [name for name, values in found.items() if not values]
    if missing:
        raise ReportError(f"{path}: the table has no {netlist} values of {', '.join(missing)}")
    return found


def _ps(seconds):
    return seconds * 1e12


def _band_line(band):
    return f"least {band.least:.1f} ps, largest {band.largest:.1f} ps, spread {band.spread_pct:.1f} %"


def _verdict_line(band, bounds):
    marks = delay.verdicts(band, bounds)
    words = [f"{name} {'meets' if good else 'misses'}" for name, good in marks.items()]
    return (f"limits: least >= {bounds['least_min']:g} ps, largest <= {bounds['largest_max']:g} ps, "
            f"spread <= {bounds['spread_max_pct']:g} % ({', '.join(words)})")


def first_order_study(bounds):
    tau = delay.time_constant(PAPER_RESISTANCE, PAPER_CAPACITANCE)
    print(f"First-order all-pass, R = {PAPER_RESISTANCE:g} ohm, C = {PAPER_CAPACITANCE * 1e15:g} fF, tau = {_ps(tau):.1f} ps")
    print(f"  {'frequency':>10}  {'model (4.2)':>12}  {'dissertation, simulated':>24}")
    for frequency in TABLE_HZ:
        print(f"  {frequency / 1e9:>6.2f} GHz  {_ps(delay.first_order(frequency, tau)):>9.1f} ps  {PAPER_SIMULATED_PS:>21.0f} ps")

    # Judge the band against the limits
    band = delay.band_figures(_ps(delay.first_order(delay.band_frequencies(), tau)))
    print(f"  band 1.7 to 2.2 GHz: {_band_line(band)}")
    print(f"  {_verdict_line(band, bounds)}")
    print("  The dissertation gives one simulated figure for the cell, which is printed beside the model and not fitted.")
    return band


def corner_study():
    tau = delay.time_constant(PAPER_RESISTANCE, PAPER_CAPACITANCE)
    print("Kit R and C corners, first-order cell")
    print(f"  {'corner':<7} {'rppd ohm/sq':>11} {'cmim fF/um2':>11} {'tau':>6}  first-order band")
    for corner in ("typ", "bcs", "wcs"):
        factor = (SHEET_RESISTANCE[corner] / SHEET_RESISTANCE["typ"]) * (AREA_CAPACITANCE[corner] / AREA_CAPACITANCE["typ"])
        band = delay.band_figures(_ps(delay.first_order(delay.band_frequencies(), tau * factor)))
        change = f"{100 * (factor - 1):+.0f} %" if corner != "typ" else "0 %"
        print(f"  {corner:<7} {SHEET_RESISTANCE[corner]:>11.0f} {AREA_CAPACITANCE[corner] * 1e15:>11.2f} "
              f"{change:>6}  {_band_line(band)}")


def cell_study(point, bounds, corner="tt"):
    lattice_part, attenuator = point["lattice"], point["attenuator"]
    resistance = rppd(lattice_part["r"])
    capacitance = cmim(lattice_part["c"])
    c1 = cmim(attenuator["c1"])
    estimate = FOLLOWER_ESTIMATES[corner]
    tau = delay.time_constant(resistance, capacitance)
    k = delay.attenuation(c1, capacitance)
    tau_b = delay.follower_time_constant(estimate["gm"], estimate["load"])

    # Print the element values
    print(f"Own cell, three-term model at {corner}")
    print(f"  lattice R = {resistance:.0f} ohm (rppd {lattice_part['r']['w']:g} x {lattice_part['r']['l']:g} um), "
          f"C = {capacitance * 1e15:.1f} fF (cap_cmim {lattice_part['c']['w']:g} x {lattice_part['c']['l']:g} um), tau = {_ps(tau):.1f} ps")
    print(f"  attenuator C1 = {c1 * 1e15:.1f} fF (cap_cmim {attenuator['c1']['w']:g} x {attenuator['c1']['l']:g} um), k = {k:.3f}")
    print(f"  follower from hand estimates: gm = {estimate['gm'] * 1e3:g} mS, load = {estimate['load'] * 1e12:g} pF, tau_b = {_ps(tau_b):.1f} ps")
    # Tabulate the three terms
    print(f"  {'frequency':>10}  {'lattice':>9}  {'follower':>9}  {'cell':>9}")
    for frequency in TABLE_HZ:
        lattice_delay = _ps(delay.lattice(frequency, tau, k))
        follower_delay = _ps(delay.follower(frequency, tau_b))
        print(f"  {frequency / 1e9:>6.2f} GHz  {lattice_delay:>6.1f} ps  {follower_delay:>6.1f} ps  {lattice_delay + follower_delay:>6.1f} ps")

    # Judge the band against the limits
    band = delay.band_figures(_ps(delay.cell(delay.band_frequencies(), resistance, capacitance, c1, estimate["gm"], estimate["load"])))
    print(f"  band 1.7 to 2.2 GHz: {_band_line(band)}")
    print(f"  {_verdict_line(band, bounds)}")
    return band


def _modelled(prediction):
    return {"delay.gd_min_ps": prediction.least, "delay.gd_max_ps": prediction.largest, "delay.gd_spread_pct": prediction.spread_pct}


def difference_pct(modelled, simulated):
    return 100 * (modelled - simulated) / simulated


def agreement(found, predictions, judged=JUDGED_CORNERS, figures=JUDGED_FIGURES, bound=AGREEMENT_PCT):
    """Rows of corner, figure, model, simulation and difference in percent, with the ones past the bound."""
    rows, outside = [], []
    for corner in judged:
        if corner not in predictions:
            raise ReportError(f"the model has no figures at {corner}")
        for figure in figures:
            values = dict(found[figure])
            if corner not in values:
                raise ReportError(f"the table has no {figure} at {corner}")
            modelled = _modelled(predictions[corner])[figure]
            change = difference_pct(modelled, values[corner])
            rows.append((corner, figure, modelled, values[corner], change))
            if not abs(change) <= bound:
                outside.append(rows[-1])
    return rows, outside


def measured_study(found, predictions, label, wiring):
    """The model beside one netlist's delay figures at every corner that both hold."""
    if found is None:
        print(f"  {label}: not run yet")
        return None
    print(f"  model with {wiring} wiring against the {label} netlist")
    print(f"  {'corner':<8} {'figure':<8} {'model':>8} {label:>10} {'difference':>10}")
    for corner, prediction in predictions.items():
        for figure in FIGURES:
            values = dict(found[figure])
            if corner not in values:
                continue
            modelled = _modelled(prediction)[figure]
            unit = "ps" if figure != "delay.gd_spread_pct" else "%"
            print(f"  {corner:<8} {NAMES[figure]:<8} {modelled:>5.2f} {unit:<2} {values[corner]:>7.2f} {unit:<2} "
                  f"{difference_pct(modelled, values[corner]):>+8.1f} %")
    corners_here = [corner for corner in JUDGED_CORNERS if corner in dict(found["delay.gd_min_ps"])]
    _, outside = agreement(found, predictions, corners_here)
    judged = ", ".join(corners_here) or "no corner"
    if outside:
        for corner, figure, modelled, value, change in outside:
            print(f"  {NAMES[figure]} delay at {corner}: model {modelled:.2f} ps against {value:.2f} ps, {change:+.1f} %, outside {AGREEMENT_PCT:g} %")
    else:
        print(f"  least and largest delay within {AGREEMENT_PCT:g} % at {judged}")
    return corners_here, outside


def model_study(point, netlist, jobs=None):
    print("Small-signal model: kit elements at each corner, follower from the gm/ID tables, wells from the kit's diode")
    characterised = model.characterise(point, jobs=jobs)
    unloaded = model.model_all(point, wiring="none", characterised=characterised)
    wiring = "extracted" if Path(netlist).is_file() else "estimate"
    loaded = model.model_all(point, wiring=wiring, netlist=netlist, characterised=characterised)
    print(f"  {'corner':<8} {'R ohm':>7} {'C fF':>6} {'C1 fF':>6} {'gm mS':>6} {'cgs fF':>7} {'cgd fF':>7} {'well fF':>7}  least, largest and spread, no wiring and {wiring}")
    for name, (parts, source, well, prediction) in unloaded.items():
        wired = loaded[name][3]
        print(f"  {name:<8} {1 / parts['r'].conductance:7.0f} {parts['c'].capacitance * 1e15:6.2f} {parts['c1'].capacitance * 1e15:6.2f} "
              f"{source.gm * 1e3:6.2f} {source.cgs * 1e15:7.1f} {source.cgd * 1e15:7.1f} {well * 1e15:7.2f}  "
              f"{prediction.least:.1f} {prediction.largest:.1f} {prediction.spread_pct:.1f} %, {wired.least:.1f} {wired.largest:.1f} {wired.spread_pct:.1f} %")
    return {name: result[3] for name, result in unloaded.items()}, {name: result[3] for name, result in loaded.items()}, wiring


def main(args):
    progress(f"reading limits from {LIMITS.relative_to(design.ROOT)}")
    bounds = limits()

    progress("first-order delay of the dissertation cell")
    first_order_study(bounds)
    corner_study()

    progress(f"three-term model of {design.DESIGN.relative_to(design.ROOT)}")
    try:
        cell_study(design.load(), bounds)
    except (KeyError, TypeError, ValueError) as error:
        print(f"study: cannot use the design point: {error!r}", file=sys.stderr)
        return 1

    progress(f"small-signal model of {design.DESIGN.relative_to(design.ROOT)} at every corner")
    try:
        unloaded, loaded, wiring = model_study(design.load(), args.netlist, args.jobs)
    except (model.ModelError, tables.TableError, corners.CornerError, ValueError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1

    for label, path, netlist, predictions, kind in (("schematic", Path(args.loaded), "schematic", unloaded, "no"),
                                                   ("extracted", Path(args.report), "layout", loaded, wiring)):
        progress(f"{label} figures from {path}")
        try:
            found = read_values(path, netlist)
            if found is None and args.require:
                raise ReportError(f"{path}: no values table, run the bench first")
            judged = measured_study(found, predictions, label, kind)
        except ReportError as error:
            print(f"study: {error}", file=sys.stderr)
            return 1

        # The model is a design tool only while it holds the extracted cell at the judged corners.
        if args.require and label == "extracted":
            corners_here, outside = judged
            missing = [corner for corner in JUDGED_CORNERS if corner not in corners_here]
            if missing:
                print(f"study: {path} has no extracted delay at {', '.join(missing)}", file=sys.stderr)
                return 1
            if outside:
                print(f"study: the model lies more than {AGREEMENT_PCT:g} % from the extracted delay in {len(outside)} figures", file=sys.stderr)
                return 1

    progress("done")
    return 0
