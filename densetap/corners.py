"""Operating point of the tap at every corner"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import design

LIMITS = design.ROOT / "signoff" / "tap.limits.toml"
HEADROOM_MIN_V = 0.15
PROBES = {
    "follower_ua": "@n.xtap.xmfp.nsg13_lv_pmos[ids]",
    "follower_gm_ms": "@n.xtap.xmfp.nsg13_lv_pmos[gm]",
    "reference_ua": "@n.xtap.xmp1.nsg13_lv_pmos[ids]",
    "startup_na": "@n.xtap.xmst1.nsg13_lv_nmos[ids]",
    "supply_ma": "i(vdd)",
    "source_p_v": "v(nx_p)",
    "source_n_v": "v(nx_n)",
}
SCALE = {"follower_ua": 1e6, "follower_gm_ms": 1e3, "reference_ua": 1e6, "startup_na": 1e9, "supply_ma": -1e3}


class CornerError(RuntimeError):
    pass


def corners(path=LIMITS):
    table = tomllib.loads(Path(path).read_text())
    found = table.get("corner")
    if not found:
        raise CornerError(f"{path}: no [[corner]]")
    return found


def deck(point, corner, vdd=None):
    folder = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/ngspice/models"
    supply = corner["vdd"] if vdd is None else vdd
    lines = [
        f"* tap operating point at {corner['name']}",
        f".lib {folder}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {folder}/cornerRES.lib res_{corner.get('res', 'typ')}",
        f".lib {folder}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
        f".temp {corner['temp']}",
        design.spice(point).strip(),
        f"Vdd vdd 0 {supply}",
        "Vin_p in_p 0 0",
        "Vin_n in_n 0 0",
        "Xtap in_p in_n nx_p nx_n vdd 0 tap",
        ".control",
        "op",
        *(f"print {probe}" for probe in PROBES.values()),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse(text, supply):
    values = {}
    for name, probe in PROBES.items():
        match = re.search(rf"(?m)^{re.escape(probe)} = (\S+)$", text)
        if not match:
            raise CornerError(f"ngspice printed no value for {probe}")
        try:
            value = float(match[1])
        except ValueError:
            raise CornerError(f"ngspice printed {match[1]!r} for {probe}") from None
        values[name] = value * SCALE.get(name, 1)
    values["headroom_v"] = supply - max(values.pop("source_p_v"), values.pop("source_n_v"))
    return values


def run(point, corner, folder, vdd=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(init, folder / ".spiceinit")
    (folder / "op.sp").write_text(deck(point, corner, vdd))
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True, env=environment, timeout=300)
    except FileNotFoundError:
        raise CornerError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise CornerError(f"ngspice did not finish at {corner['name']}") from None
    (folder / "op.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^Error", done.stdout + done.stderr):
        raise CornerError(f"ngspice failed at {corner['name']}, see {folder / 'op.log'}")
    return parse(done.stdout, corner["vdd"] if vdd is None else vdd)


def headroom_misses(rows, limit=HEADROOM_MIN_V):
    """Corners whose current-source headroom is below the limit, worst first."""
    missed = [(row["headroom_v"], name) for name, row in rows.items() if not row["headroom_v"] >= limit]
    return [name for _, name in sorted(missed)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m densetap.corners")
    parser.add_argument("--design", default=design.DESIGN)
    parser.add_argument("--folder", default="build/corners")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--vdd", type=float, default=None, help="one supply for every corner instead of each corner's own")
    args = parser.parse_args(argv)
    point = design.load(args.design)
    table = corners()
    supply = "each corner's own supply" if args.vdd is None else f"{args.vdd:g} V"
    print(f"operating point of {args.design} at {len(table)} corners, {supply}", flush=True)
    try:
        with ThreadPoolExecutor(max(1, args.jobs)) as pool:
            results = list(pool.map(lambda corner: run(point, corner, Path(args.folder) / corner["name"], args.vdd), table))
    except CornerError as error:
        print(f"corners: {error}", file=sys.stderr)
        return 1
    rows = {corner["name"]: result for corner, result in zip(table, results)}
    names = list(next(iter(rows.values())))
    print("corner   " + " ".join(f"{name:>15}" for name in names))
    for name, row in rows.items():
        print(f"{name:8} " + " ".join(f"{row[key]:15.4g}" for key in names))
    missed = headroom_misses(rows)
    if missed:
        print(f"current-source headroom below {HEADROOM_MIN_V} V at {', '.join(missed)}")
        return 1
    print(f"current-source headroom at least {HEADROOM_MIN_V} V at every corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
