"""Operating point of the tap at every corner"""

import argparse
import os
import re
import shutil
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import design, spice

LIMITS = design.ROOT / "signoff" / "tap.limits.toml"
HEADROOM_MIN_V = 0.15
MARGIN_MIN_V = 0.15
SENSITIVITY_MAX_PCT_PER_V = 20
SUPPLY_STEP_V = 0.05
REFERENCE = "@n.xtap.xmp1.nsg13_lv_pmos[ids]"
PROBES = {
    "follower_ua": "@n.xtap.xmfp.nsg13_lv_pmos[ids]",
    "follower_gm_ms": "@n.xtap.xmfp.nsg13_lv_pmos[gm]",
    "reference_ua": REFERENCE,
    "margin_p_v": "@n.xtap.xmsp.nsg13_lv_pmos[vsat]",
    "margin_n_v": "@n.xtap.xmsn.nsg13_lv_pmos[vsat]",
    "vdsat_p_v": "@n.xtap.xmsp.nsg13_lv_pmos[vdss]",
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
        ".option num_threads=1",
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
        f"alter vdd dc = {supply + SUPPLY_STEP_V}",
        "op",
        f"let stepped = {REFERENCE}",
        'echo "reference_stepped = $&stepped"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _number(text, name):
    try:
        return float(text)
    except ValueError:
        raise CornerError(f"ngspice printed {text!r} for {name}") from None


def parse(text, supply):
    values = {}
    for name, probe in PROBES.items():
        match = re.search(rf"(?m)^{re.escape(probe)} = (\S+)$", text)
        if not match:
            raise CornerError(f"ngspice printed no value for {probe}")
        values[name] = _number(match[1], probe) * SCALE.get(name, 1)
    values["headroom_v"] = supply - max(values.pop("source_p_v"), values.pop("source_n_v"))
    values["margin_v"] = min(values.pop("margin_p_v"), values.pop("margin_n_v"))

    # reference current against vdd, from a second operating point
    match = re.search(r"(?m)^reference_stepped = (\S+)$", text)
    if not match:
        raise CornerError("ngspice printed no reference current for the stepped supply")
    stepped = _number(match[1], "the stepped reference") * SCALE["reference_ua"]
    if not values["reference_ua"] > 0:
        raise CornerError(f"reference current {values['reference_ua']:.4g} uA is not positive")
    values["reference_pct_per_v"] = (stepped / values["reference_ua"] - 1) / SUPPLY_STEP_V * 100
    return values


def run(point, corner, folder, vdd=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(init, folder / ".spiceinit")
    (folder / "op.sp").write_text(deck(point, corner, vdd))
    return parse(spice.run(folder, "op.sp", CornerError), corner["vdd"] if vdd is None else vdd)


def misses(rows, key, least=None, most=None):
    """Corners whose figure lies outside the bound, worst first; a figure that is not a number is a miss."""
    found = []
    for name, row in rows.items():
        value = row[key]
        if least is not None and not value >= least:
            found.append((value - least, name))
        elif most is not None and not value <= most:
            found.append((most - value, name))
    return [name for _, name in sorted(found, key=lambda item: (item[0] == item[0], item[0]))]


def headroom_misses(rows, limit=HEADROOM_MIN_V):
    """Corners whose current-source headroom is below the limit, worst first."""
    return misses(rows, "headroom_v", least=limit)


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
    status = 0
    for key, bound, limit, unit, where in (
        ("headroom_v", "least", HEADROOM_MIN_V, "V", None),
        ("margin_v", "least", MARGIN_MIN_V, "V", None),
        ("reference_pct_per_v", "most", SENSITIVITY_MAX_PCT_PER_V, "%/V", "tt"),
    ):
        judged = {name: row for name, row in rows.items() if where in (None, name)}
        missed = misses(judged, key, **{bound: limit})
        sense = "at least" if bound == "least" else "at most"
        if missed:
            print(f"{key} not {sense} {limit} {unit} at {', '.join(missed)}")
            status = 1
        else:
            print(f"{key} {sense} {limit} {unit} at {where or 'every corner'}")
    return status

if __name__ == "__main__":
    sys.exit(main())
