"""Delay cell sizing steps: model prediction beside the schematic benches"""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from densetap import corners, design, gain_netlist, measure, model, nodeset  # noqa: E402
from study.gain_attempts import header, override  # noqa: E402
from study.gain_op import simulate  # noqa: E402

KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
WELLS = "$ROOT/build/gds/tap.wells.spice"
GAIN = "$ROOT/build/netlist/tap_gain.spice"
CODES = (0, 63, 163)


def draw(point, folder):
    """The variant's layout in a scratch folder, for its well junctions and its area."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tap.yaml").write_text(yaml.safe_dump(point, sort_keys=False))
    done = subprocess.run(["klayout", "-zz", "-rd", f"out={folder / 'tap.gds'}", "-rd", f"point={folder / 'tap.yaml'}", "-r", str(ROOT / "layout" / "tap_layout.py")],
                          cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, KLAYOUT_PATH=str(KIT_KLAYOUT)), timeout=300)
    if done.returncode != 0:
        raise RuntimeError(done.stdout + done.stderr)
    area = re.search(r"= (\d+) um2", done.stdout)
    return folder / "tap.wells.spice", float(area[1]) if area else float("nan")


def gain_files(point, folder):
    """The variant's gain stage netlist and the benches' nodesets, from its own whole tap at tt, as make netlist
    writes them for the design point."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "whole.spice").write_text(design.spice(point, whole=True))
    (folder / "whole.nodeset").write_text("\n".join(nodeset.nodesets(folder / "whole.spice")) + "\n")
    (folder / "tap_gain.spice").write_text(gain_netlist.netlist(point, folder / "whole.nodeset"))
    found = {GAIN: folder / "tap_gain.spice"}
    for name in ("delay", "supply"):
        (folder / f"{name}.nodeset").write_text("\n".join(gain_netlist.bench_nodesets(folder / "whole.nodeset", point, ROOT / "benches" / f"{name}.sp")) + "\n")
        found[f"$ROOT/build/netlist/{name}.nodeset"] = folder / f"{name}.nodeset"
    return found


def delay_figures(folder):
    """Worst least, largest and spread over the delay bench's codes, and its least cell gain, without printing."""
    cases, gains = [], []
    for code in CODES:
        frequency, transfer = measure.read_transfer(folder / f"delay_{code}")
        cases.append(measure.band_figures(frequency, measure.group_delay(frequency, transfer)))
        gains.append(measure.gain_at(frequency, transfer))
    return dict(measure.worst(cases), gain=min(gains))


def bench(name, point, corner, wells, folder, whole=False, gain=None):
    """One bench of benches/ on the variant's schematic netlist at one corner. Without gain files of its own, a
    bench that carries the gain stage takes the design point's from build/netlist."""
    body = (ROOT / "benches" / f"{name}.sp").read_text().replace(WELLS, str(wells))
    for placeholder, path in (gain or {}).items():
        body = body.replace(placeholder, str(path))
    body = body.replace("$ROOT", str(ROOT))
    body = body.replace(".param vdd=1.2", f".param vdd={corner['vdd']}")
    lines = body.splitlines()
    return simulate(folder, f"{name}.sp", "\n".join([lines[0], *header(corner), design.spice(point, whole=whole).strip(), *lines[1:]]) + "\n")


def whole_deck(point, corner, wells, folder):
    """The whole tap's delay bench at code +0 only, because the code moves the delay by less than 0.2 ps."""
    body = (ROOT / "benches" / "delay_codes.sp").read_text().replace("foreach code 0 63 163", "foreach code 0")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "delay_codes.sp").write_text(body)
    bench("delay_codes", point, corner, wells, folder, whole=True)
    return measure.delay([folder / "delay_0"])


def corner_run(point, corner, wells, folder, whole, gain):
    found = {}
    bench("delay", point, corner, wells, folder / "delay", gain=gain)
    found.update(delay_figures(folder / "delay"))
    printed = bench("startup", point, corner, wells, folder / "startup")
    for key in ("idd_ua", "margin_p_v", "margin_n_v"):
        found[key] = float(re.search(rf"(?m)^{key} = (\S+)$", printed)[1])
    bench("supply", point, corner, wells, folder / "supply", gain=gain)
    found["ripple_db"] = measure.supply(folder / "supply" / "supply.txt")["ripple_db"]
    if whole:
        found.update({f"whole_{key}": value for key, value in whole_deck(point, corner, wells, folder / "whole").items()})
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--set", action="append", default=[], help="dotted key=JSON value, e.g. follower.device.w=96")
    parser.add_argument("--corner", default="")
    parser.add_argument("--whole", action="store_true", help="also the whole tap's delay bench at code +0")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()
    changes = {}
    for item in args.set:
        key, value = item.split("=", 1)
        changes[key] = json.loads(value)
    point = override(design.load(), changes)
    chosen = [corner for corner in corners.corners() if not args.corner or corner["name"] in args.corner.split(",")]

    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        wells, area = draw(point, scratch / "gds")
        gain = gain_files(point, scratch / "gain")
        predicted = model.model_all(point, [corner["name"] for corner in chosen], wiring="none", jobs=args.jobs, folder=scratch / "model", wells=wells)
        estimated = model.model_all(point, [corner["name"] for corner in chosen], wiring="estimate", jobs=args.jobs, folder=scratch / "model",
                                    wells=wells, characterised=None)
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(lambda corner: corner_run(point, corner, wells, scratch / corner["name"], args.whole, gain), chosen))

    print(f"changes: {changes or 'none'}; area {area:.0f} um2")
    print(f"{'corner':8s} {'model':>17s} {'cell bench':>17s} {'whole, code 0':>17s} {'wired model':>17s} {'gain':>6s} {'idd uA':>7s} {'margin V':>9s} {'ripple dB':>9s}")
    for corner, found in zip(chosen, results):
        name = corner["name"]
        bare, wired = predicted[name][3], estimated[name][3]
        whole = (f"{found['whole_gd_min_ps']:5.1f} {found['whole_gd_max_ps']:5.1f} {found['whole_gd_spread_pct']:5.1f}" if args.whole else "")
        print(f"{name:8s} {bare.least:5.1f} {bare.largest:5.1f} {bare.spread_pct:5.1f} "
              f"{found['gd_min_ps']:5.1f} {found['gd_max_ps']:5.1f} {found['gd_spread_pct']:5.1f} {whole:>17s} "
              f"{wired.least:5.1f} {wired.largest:5.1f} {wired.spread_pct:5.1f} {found['gain']:6.3f} {found['idd_ua']:7.1f} "
              f"{min(found['margin_p_v'], found['margin_n_v']):9.3f} {found['ripple_db']:9.1f}")


if __name__ == "__main__":
    main()
