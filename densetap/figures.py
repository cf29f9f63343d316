"""Device and model pictures for the documents"""

import argparse
import io
import shlex
import shutil
import sys
import tempfile
import zipfile
from collections import namedtuple
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from . import corners, design, mismatch, model, tables
from .plot import RUN, PlotError, corner_delays, progress, revision
from .study import JUDGED_CORNERS, LIMITS, limits

PROGRAM = "python3 -m densetap.figures"
OUT = Path("doc")
TABLES = Path("build/tables")
CORNER = "tt"
VDS_V = 0.6
VSB_V = 0.0
LENGTHS_UM = (0.13, 0.25, 0.5, 1.0)
PAIR_SIZES = (("nmos", 0.6, 0.13), ("nmos", 2.4, 0.13), ("nmos", 1.2, 0.5),
              ("pmos", 0.6, 0.18), ("pmos", 2.4, 0.18), ("pmos", 1.2, 0.5))
NAMES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
FILES = {"gmid": "gmid_nmos_pmos.png", "ft": "ft_gmid.png", "mismatch": "mismatch_gm.png", "delay": "model_delay.png"}
COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown")

Sweep = namedtuple("Sweep", "length vgs id_w gm_id ft")
Pair = namedtuple("Pair", "device width length gm_id percent conditions")
Delay = namedtuple("Delay", "corner model_ghz model_ps extracted_ghz extracted_ps")


class FigureError(RuntimeError):
    pass


def _finite(name, *arrays):
    for array in arrays:
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise FigureError(f"{name}: the data hold no values or a value that is not finite")


# Data

def device_sweeps(folder=TABLES, corner=CORNER, vds=VDS_V, lengths=LENGTHS_UM):
    """ID/W, gm/ID and fT over the swept gate voltages of each device and length."""
    found = {}
    for device in NAMES:
        table = tables.load(corner, device, folder)

        # look up every swept gate voltage, so the curves hold the table's own points
        sweeps = []
        for length in lengths:
            points = [table.at(length, float(vgs), vds, VSB_V) for vgs in table.axes["vgs"]]
            sweep = Sweep(length, table.axes["vgs"].copy(), *(np.array([point[name] for point in points]) for name in ("id_w", "gm_id", "ft")))
            _finite(f"{device} L {length:g} um at {corner}", sweep.id_w, sweep.gm_id, sweep.ft)
            sweeps.append(sweep)
        found[device] = sweeps
    return found


def falling(gm_id):
    """Indices from the gm/ID peak towards strong inversion."""
    return np.arange(int(np.argmax(gm_id)), len(gm_id))


def pair_curves(path=mismatch.TABLE, sizes=PAIR_SIZES):
    """3 sigma gm difference of a mirrored pair in percent over the table's gm/ID grid."""
    # name the file, because mismatch.load passes a broken zip archive on without it
    try:
        table = mismatch.load(path)
    except (zipfile.BadZipFile, EOFError) as error:
        raise FigureError(f"{path} is not a mismatch table: {error}") from None
    meta = table.metadata
    conditions = (f"{meta.get('process', '?')}, {meta.get('temperature_c', '?')} C, |VDS| {meta.get('vds_v', '?')} V, "
                  f"{meta.get('pairs', '?')} Monte Carlo pairs")

    # take each size over the whole gm/ID grid
    curves = []
    for device, width, length in sizes:
        grid = np.array(table.gm_id, dtype=float)
        percent = np.array([100 * table.mirrored_gm_3sigma(device, length, width, float(value)) for value in grid])
        _finite(f"{device} {width:g}/{length:g} in {path}", percent)
        curves.append(Pair(device, width, length, grid, percent, conditions))
    return curves


def extracted_delays(run, names=JUDGED_CORNERS):
    run = Path(run)
    if not run.is_dir():
        raise FigureError(f"signoff run folder {run} is missing, run make signoff")
    return corner_delays(run, names)


def model_delays(run, extracted, table_folder=TABLES, names=JUDGED_CORNERS):
    """The model's group delay on the run's extracted wiring beside the run's own delay."""
    netlist = Path(run) / "netlists" / "tap.spice"
    if not netlist.is_file():
        raise FigureError(f"{netlist} is missing from the signoff run")

    # Keep the kit deck folders when the model fails, because their logs name the cause.
    scratch = Path(tempfile.mkdtemp(prefix="densetap-figures-"))
    try:
        found = model.model_all(design.load(), names=list(names), wiring="extracted", netlist=netlist,
                                folder=scratch, table_folder=table_folder)
    except (model.ModelError, tables.TableError, corners.CornerError, OSError, ValueError, KeyError) as error:
        raise FigureError(f"{error} (model decks kept in {scratch})") from None
    shutil.rmtree(scratch, ignore_errors=True)

    # pair each corner's prediction with its extraction
    curves = []
    for name, frequency, delay in extracted:
        if name not in found:
            raise FigureError(f"the model gave no prediction at {name}")
        prediction = found[name][3]
        curve = Delay(name, np.asarray(prediction.frequency) / 1e9, np.asarray(prediction.delay) * 1e12, frequency, delay)
        _finite(f"group delay at {name}", *curve[1:])
        progress(f"{name}: model {curve.model_ps.min():.1f} to {curve.model_ps.max():.1f} ps, "
                 f"extracted {curve.extracted_ps.min():.1f} to {curve.extracted_ps.max():.1f} ps")
        curves.append(curve)
    return curves


# Drawing

def _figure(columns=1):
    figure = Figure(figsize=(8, 5), dpi=100)
    FigureCanvasAgg(figure)
    panels = figure.subplots(1, columns, sharey=True, squeeze=False)[0]
    for panel in panels:
        panel.grid(True, linewidth=0.4, alpha=0.5)
    return figure, panels


def png(figure, footer):
    """The drawn figure as PNG bytes, the footer also in its description."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", metadata={"Software": PROGRAM, "Description": footer})
    return buffer.getvalue()


def _save(figure, footer, out):
    figure.text(0.99, 0.01, footer, ha="right", va="bottom", fontsize=7, color="dimgray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    data = png(figure, footer)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)

    # write beside the target and rename, so a failed write leaves no half picture
    partial = out.with_name(out.name + ".partial")
    partial.write_bytes(data)
    partial.replace(out)
    progress(f"wrote {out}, {out.stat().st_size} bytes")
    return out


def draw_gmid(sweeps, footer, out, corner=CORNER, vds=VDS_V):
    figure, panels = _figure(2)
    for panel, device in zip(panels, NAMES):
        # draw one curve per length
        for colour, sweep in zip(COLOURS, sweeps[device]):
            panel.semilogx(sweep.id_w, sweep.gm_id, color=colour, linewidth=1.4, label=f"L {sweep.length:g} um")
        panel.set_title(NAMES[device], fontsize=10)
        panel.set_xlabel("ID/W (A/um)")
    panels[0].set_ylabel("gm/ID (1/V)")
    panels[0].legend(fontsize=8, loc="lower left", frameon=False)
    figure.suptitle(f"gm/ID against current density, {corner}, |VDS| {vds:g} V, VSB 0", fontsize=11)
    return _save(figure, footer, out)


def draw_ft(sweeps, footer, out, corner=CORNER, vds=VDS_V):
    figure, panels = _figure(2)
    for panel, device in zip(panels, NAMES):
        # drop the weak-inversion side, where the curve folds back below the peak
        for colour, sweep in zip(COLOURS, sweeps[device]):
            kept = falling(sweep.gm_id)
            panel.semilogy(sweep.gm_id[kept], sweep.ft[kept] / 1e9, color=colour, linewidth=1.4, label=f"L {sweep.length:g} um")
        panel.set_title(NAMES[device], fontsize=10)
        panel.set_xlabel("gm/ID (1/V)")
        panel.set_ylim(bottom=0.01)
    panels[0].set_ylabel("fT (GHz)")
    panels[0].legend(fontsize=8, loc="lower left", frameon=False)
    figure.suptitle(f"Transit frequency against gm/ID, {corner}, |VDS| {vds:g} V, VSB 0, |VGS| from the gm/ID peak up", fontsize=11)
    return _save(figure, footer, out)


def draw_mismatch(pairs, footer, out):
    figure, panels = _figure(2)
    for panel, device in zip(panels, NAMES):
        mine = [pair for pair in pairs if pair.device == device]
        for colour, pair in zip(COLOURS, mine):
            panel.plot(pair.gm_id, pair.percent, color=colour, linewidth=1.4, marker="o", markersize=3,
                       label=f"W/L {pair.width:g}/{pair.length:g} um")
        panel.set_title(NAMES[device], fontsize=10)
        panel.set_xlabel("gm/ID (1/V)")
        panel.legend(fontsize=8, loc="upper left", frameon=False)
    panels[0].set_ylabel("3 sigma gm difference (%)")
    panels[0].set_ylim(bottom=0)
    figure.suptitle(f"gm mismatch of a mirrored pair, {pairs[0].conditions}", fontsize=11)
    return _save(figure, footer, out)


def draw_delay(curves, bounds, footer, out):
    figure, panels = _figure(1)
    axes = panels[0]

    # draw each corner in one colour, extraction solid and model dashed
    for colour, curve in zip(COLOURS, curves):
        axes.plot(curve.extracted_ghz, curve.extracted_ps, color=colour, linewidth=1.4, label=f"{curve.corner} extracted")
        axes.plot(curve.model_ghz, curve.model_ps, color=colour, linewidth=1.4, linestyle="--", label=f"{curve.corner} model")

    # limits of the group delay
    for value, where in ((bounds["least_min"], "top"), (bounds["largest_max"], "bottom")):
        axes.axhline(value, color="black", linestyle=":", linewidth=1)
        axes.annotate(f"{value:g} ps", (0.01, value), xycoords=("axes fraction", "data"), va=where, fontsize=8,
                      xytext=(0, -2 if where == "top" else 2), textcoords="offset points")

    # fit the limits and every curve
    low, high = bounds["least_min"], bounds["largest_max"]
    margin = 0.1 * (high - low)
    values = np.concatenate([np.concatenate([curve.model_ps, curve.extracted_ps]) for curve in curves])
    axes.set_ylim(min(low, float(values.min())) - margin, max(high, float(values.max())) + margin)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("group delay (ps)")
    axes.set_title("Group delay of two taps in cascade, model (dashed) against extraction (solid)", fontsize=11)
    axes.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1), frameon=False)
    return _save(figure, footer, out)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=PROGRAM, description="gm/ID, fT, pair mismatch and model delay pictures")
    parser.add_argument("--out", default=str(OUT), help=f"folder of the PNG files, {OUT} by default")
    parser.add_argument("--run", default=str(RUN), help=f"folder of the signoff run, {RUN} by default")
    parser.add_argument("--tables", default=str(TABLES), help=f"folder of the gm/ID and mismatch tables, {TABLES} by default")
    args = parser.parse_args(argv)
    out = Path(args.out)
    command = shlex.join([*PROGRAM.split(), *argv])

    # Gather every curve before the first picture is drawn, so a failure leaves no picture behind.
    try:
        commit = revision()
        progress(f"gm/ID sweeps of {', '.join(NAMES.values())} at {CORNER} from {args.tables}")
        sweeps = device_sweeps(args.tables)
        progress(f"pair mismatch of {len(PAIR_SIZES)} sizes from {Path(args.tables) / 'mismatch.npz'}")
        pairs = pair_curves(Path(args.tables) / "mismatch.npz")
        progress(f"extracted group delay of {', '.join(JUDGED_CORNERS)} from {args.run}")
        extracted = extracted_delays(args.run)
        bounds = limits(LIMITS)
        progress(f"delay model of {', '.join(JUDGED_CORNERS)} on the wiring of {args.run}")
        curves = model_delays(args.run, extracted, args.tables)
    except (FigureError, PlotError, tables.TableError, mismatch.MismatchError, model.ModelError, corners.CornerError,
            OSError, ValueError, KeyError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    # draw the four pictures
    try:
        footer = f"generated by {command} at commit {commit}"
        progress(f"drawing into {out} at commit {commit}")
        draw_gmid(sweeps, footer, out / FILES["gmid"])
        draw_ft(sweeps, footer, out / FILES["ft"])
        draw_mismatch(pairs, footer, out / FILES["mismatch"])
        draw_delay(curves, bounds, f"{footer}, signoff run {args.run}", out / FILES["delay"])
    except (OSError, ValueError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
