"""Ripple figure of the gain stage for sizing attempts, from the ripple bench on the schematic"""

import argparse
import copy
import json
import os
import shutil
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from densetap import corners, design, gain_measure, spice  # noqa: E402

MODELS = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/ngspice/models"
SIGMA = {"n": 0.232, "p": 0.107}


def override(point, changes):
    """A copy of the design point with dotted keys replaced, e.g. gain.tail_p.l = 1.0."""
    point = copy.deepcopy(point)
    for key, value in changes.items():
        node = point
        *path, last = key.split(".")
        for part in path:
            node = node[part]
        node[last] = value
    return point


def parse_changes(items):
    """--set arguments of the form dotted.key=JSON as a dict for override."""
    changes = {}
    for item in items:
        key, value = item.split("=", 1)
        changes[key.strip()] = json.loads(value)
    return changes


def header(corner):
    diode = corner["process"] if corner["process"] in ("ss", "ff") else "tt"
    return [".option num_threads=1", f".lib {MODELS}/cornerMOSlv.lib mos_{corner['process']}",
            f".lib {MODELS}/cornerRES.lib res_{corner.get('res', 'typ')}", f".lib {MODELS}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
            f".lib {MODELS}/cornerDIO.lib dio_{diode}", f".temp {corner['temp']}"]


def run(point, corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(MODELS).parent / ".spiceinit", folder)
    body = (ROOT / "benches" / "ripple.sp").read_text().replace("$ROOT", str(ROOT))
    body = body.replace(".param vdd=1.2", f".param vdd={corner['vdd']}")
    lines = body.splitlines()
    (folder / "ripple.sp").write_text("\n".join([lines[0], *header(corner), design.spice(point, whole=True).strip(), *lines[1:]]) + "\n")
    spice.run(folder, "ripple.sp", RuntimeError, timeout=1200)
    signal = gain_measure.read_signal(folder / "ripple_signal.txt")
    frequency, supply = gain_measure.read_supply(folder / "ripple_supply.txt")
    units = gain_measure.read_units(folder / "ripple_units.txt", frequency)
    operating = gain_measure.read_gm(folder / "ripple_gm.txt")
    table = gain_measure.ripple_table(signal, frequency, supply, units, operating, SIGMA)
    row = table[(0, 1)]
    terms = gain_measure.sigma_terms(1, units[(0, 1)], operating[(0, 1)], SIGMA)
    top = {kind: 3 * float(terms[kind][-1]) for kind in ("n", "p")}
    return {"top_n": top["n"], "top_p": top["p"], "corner": corner["name"], "sigma_db": row["sigma_db"], "at_hz": row["sigma_hz"], "term_n": row["term_n"], "term_p": row["term_p"],
            "in_band_us": abs(signal[(0, 1)] - signal[(0, 0)]) * 1e6}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--set", action="append", default=[], help="dotted key = JSON value")
    parser.add_argument("--sigma-n", type=float, default=SIGMA["n"])
    parser.add_argument("--sigma-p", type=float, default=SIGMA["p"])
    args = parser.parse_args()
    changes = parse_changes(args.set)
    point = override(design.load(), changes)
    SIGMA.update(n=args.sigma_n, p=args.sigma_p)
    chosen = [corner for corner in corners.corners() if corner["name"] in args.corner.split(",")]
    with tempfile.TemporaryDirectory() as scratch, ThreadPoolExecutor(3) as pool:
        rows = list(pool.map(lambda corner: run(point, corner, Path(scratch) / corner["name"]), chosen))
    print(f"changes: {changes or 'none'}")
    for row in rows:
        print(f"{row['corner']:8s} code +1: 3-sigma {row['sigma_db']:.1f} dB at {row['at_hz']:.3g} Hz, NMOS term {row['term_n'] * 1e9:.1f} nA/V, "
              f"PMOS term {row['term_p'] * 1e9:.1f} nA/V, in band {row['in_band_us']:.2f} uS; "
              f"at 100 MHz NMOS {row['top_n'] * 1e9:.1f} and PMOS {row['top_p'] * 1e9:.1f} nA/V")


if __name__ == "__main__":
    main()
