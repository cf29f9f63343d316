"""Supply sensitivity of the gain stage's currents from a 10 mV step of vdd"""

import argparse
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "study"))
import gain_op  # noqa: E402
from densetap import corners, design  # noqa: E402

STEP = 0.01
WATCH = ["MGP1", "MGPC1", "MGN1", "MGNC1", "MGP2", "MGPC2", "MGN2", "MGNC2", "MGP3", "MGPC3", "MGN3", "MGNC3", "MTN0", "MTP0", "MUNP32", "MUPP32"]


def probe(point, corner, folder):
    values = {}
    kinds = {device.name: device.model[-4:] for device in design.whole_devices(point)}
    gain_op.DEVICES = {name: kinds[name] for name in WATCH}
    for vdd in (corner["vdd"], corner["vdd"] + STEP):
        printed = gain_op.simulate(folder / f"{vdd:.3f}", "op.sp", gain_op.deck(point, corner, (0, 63), vdd=vdd))
        values[vdd] = {match[1]: float(match[2]) for match in re.finditer(r"^(\S+) = (\S+)$", printed, re.M)}
    low, high = values[corner["vdd"]], values[corner["vdd"] + STEP]
    row = {}
    for name in WATCH:
        key = f"@n.xtap.x{name.lower()}.nsg13_lv_{gain_op.DEVICES[name]}"
        row[f"{name} vsat"] = low.get(f"{key}[vsat]", float("nan"))
    for name in ("MGP1", "MTN0", "MTP0"):
        key = f"@n.xtap.x{name.lower()}.nsg13_lv_{gain_op.DEVICES[name]}[ids]"
        row[f"{name} %/V"] = (high[key] - low[key]) / STEP / low[key] * 100
        row[f"{name} uA"] = low[key] * 1e6
    return row


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt,ss_hot,ss_cold,ff_hot")
    args = parser.parse_args()
    point = design.load()
    chosen = [corner for corner in corners.corners() if corner["name"] in args.corner.split(",")]
    with tempfile.TemporaryDirectory() as scratch, ThreadPoolExecutor(4) as pool:
        rows = list(pool.map(lambda corner: probe(point, corner, Path(scratch) / corner["name"]), chosen))
    print(f"{'':16s}" + "".join(f"{corner['name']:>10s}" for corner in chosen))
    for key in rows[0]:
        print(f"{key:16s}" + "".join(f"{row[key]:10.4g}" for row in rows))


if __name__ == "__main__":
    main()
