"""Random sizing searches of the delay cell on its schematic delay bench"""

import argparse
import random
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from densetap import corners, design  # noqa: E402
from study.delay_recentre import bench, delay_figures  # noqa: E402
from study.gain_attempts import override  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")

# Ranges of the three recorded searches: lattice R length, lattice C side, C1 side (um), follower widths
# in 8 um fingers and the width of the follower bias diode MP3, which sets the follower current.
SEARCHES = {
    1: {"count": 120, "r": (2.0, 7.0), "c": (3.0, 7.0), "c1": (4.0, 10.0), "follower": (48, 56, 64, 72, 80, 96), "line": (3.4, 3.7)},
    2: {"count": 150, "r": (2.0, 7.0), "c": (3.0, 7.0), "c1": (2.5, 6.0), "follower": (48, 56, 64, 72, 80, 96), "line": (3.0, 3.2, 3.4)},
    3: {"count": 150, "r": (3.3, 5.5), "c": (3.0, 4.3), "c1": (3.8, 5.5), "follower": (40, 48, 56, 64), "line": (3.2, 3.4)},
}


def sizings(search, seed):
    ranges = SEARCHES[search]
    draw = random.Random(seed)
    found = []
    for _ in range(ranges["count"]):
        width = draw.choice(ranges["follower"])
        changes = {"lattice.r.l": round(draw.uniform(*ranges["r"]), 2)}
        side = round(draw.uniform(*ranges["c"]), 2)
        changes["lattice.c"] = {"w": side, "l": side}
        c1 = round(draw.uniform(*ranges["c1"]), 2)
        changes["attenuator.c1"] = {"w": c1, "l": c1}
        changes["follower.device"] = {"w": width, "l": 0.13, "ng": width // 8}
        changes["bias.line_p.w"] = draw.choice(ranges["line"])
        found.append(changes)
    return found


def run(job, scratch, wells):
    """One sizing at one corner. The searches leave the gain stage alone, so the bench takes its netlist and the
    delay cell's nodesets of the design point from build/netlist."""
    index, changes, corner = job
    folder = Path(scratch) / f"{index}_{corner['name']}"
    bench("delay", override(design.load(), changes), corner, wells, folder)
    return delay_figures(folder)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("search", type=int, choices=sorted(SEARCHES))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--wells", default=str(ROOT / "build" / "gds" / "tap.wells.spice"))
    args = parser.parse_args()
    points = sizings(args.search, args.search)
    chosen = [corner for corner in corners.corners() if corner["name"] in CORNERS]

    # every sizing at the three corners, with the well junctions of the drawn design point
    jobs = [(index, changes, corner) for index, changes in enumerate(points) for corner in chosen]
    print(f"search {args.search}: {len(points)} sizings at {', '.join(CORNERS)}", flush=True)
    with tempfile.TemporaryDirectory() as scratch, ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run(job, scratch, Path(args.wells).resolve()), jobs))

    rows = []
    for index, changes in enumerate(points):
        found = {corner["name"]: results[index * len(chosen) + at] for at, corner in enumerate(chosen)}
        rows.append((found["ss_hot"]["gd_spread_pct"], found["ff_cold"]["gd_min_ps"], found["ss_hot"]["gd_max_ps"], found["tt"]["gain"], changes))
    print("spread at ss_hot (%), least at ff_cold (ps), largest at ss_hot (ps), gain at tt, R, C, C1, MF width, MP3 width")
    for spread, least, largest, gain, changes in sorted(rows, key=lambda row: row[0]):
        print(f"{spread:5.1f} {least:6.1f} {largest:6.1f} {gain:6.3f}  {changes['lattice.r.l']:5.2f} {changes['lattice.c']['w']:5.2f} "
              f"{changes['attenuator.c1']['w']:5.2f} {changes['follower.device']['w']:4d} {changes['bias.line_p.w']:4.1f}")


if __name__ == "__main__":
    main()
