"""Latch-up distance of N+ Activ to the substrate ties"""

import argparse
import json
import math
import os
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
RULES = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
RULE = "LU_b"

# The circle that grows a tie is a polygon of 512 corners on the radius, which falls short of a true
# circle by 0.4 nm at 20 um, under the 1 nm grid.
SIDES = 512
RESOLUTION_UM = 0.001


class LatchUpError(RuntimeError):
    pass


def limit(pdk_root=None):
    """The kit's LU.b distance in um."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / RULES
    try:
        value = json.loads(path.read_text())["drc_rules"][RULE]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise LatchUpError(f"{path}: no {RULE} value ({error})") from None
    if not isinstance(value, (int, float)) or value <= 0:
        raise LatchUpError(f"{path}: {RULE} is {value!r}, not a distance")
    return float(value)


def regions(path, cell="tap"):
    """(N+ Activ in PWell, pSD ties in PWell, dbu) of a GDS, with the kit's DRC derivations."""
    path = Path(path)
    if not path.is_file():
        raise LatchUpError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LatchUpError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    top = layout.cell(cell)
    if top is None:
        raise LatchUpError(f"{path}: no cell {cell}")

    def shapes(spec):
        index = layout.find_layer(*spec)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    # PWell, N+ Activ and the ties, derived as in the kit's deck
    activ = shapes(ACTIV)
    psd = shapes(PSD)
    pwell = db.Region(top.bbox().enlarged(1, 1)) - shapes(NWELL) - shapes(PWELL_BLOCK)
    n_active = (activ - (psd + shapes(NSD_BLOCK))) & pwell
    ties = activ & psd & pwell
    return n_active.merged(), ties.merged(), layout.dbu


def grown(ties, radius):
    """The ties grown by a circle of the radius, in database units."""
    if radius <= 0:
        return ties.dup()
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)), round(radius * math.sin(2 * math.pi * k / SIDES)))
                         for k in range(SIDES)])
    found = db.Region()
    for polygon in ties.each():
        found.insert(polygon.minkowski_sum(circle, False))
    return found.merged()


def gap(point, polygon):
    """Distance from a point to a polygon with its holes, in database units; zero inside."""
    if polygon.inside(point):
        return 0.0
    least = math.inf
    for edge in polygon.each_edge():
        dx, dy = edge.dx(), edge.dy()
        along = 0.0 if dx == dy == 0 else max(0.0, min(1.0, ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / (dx * dx + dy * dy)))
        least = min(least, math.hypot(point.x - edge.p1.x - along * dx, point.y - edge.p1.y - along * dy))
    return least


def farthest(part, ties, dbu):
    """(distance in um, (x, y) in um) of the part's point that lies farthest from every tie, found to the
    resolution by halving the radius that the ties grow by; it errs long by 2e-5 of the distance and the
    resolution at most."""
    # Bound the answer by a tie corner's distance to the farthest corner of the part's box, which holds
    # for a ring too, and widen it by the circle's shortfall. A tie further than that from every point of
    # the box is nobody's nearest and is left out.
    box = part.bbox()
    corners = [box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom)]
    polygons = list(ties.each())
    bound = min(max(corner.distance(vertex) for corner in corners) for polygon in polygons for vertex in polygon.each_point_hull())
    high = math.ceil(bound / math.cos(math.pi / SIDES)) + 1
    reach = high + math.hypot(box.width(), box.height()) / 2
    near = db.Region([polygon for polygon in polygons if gap(box.center(), polygon) <= reach])
    low = 0
    if not (part - grown(near, high)).is_empty():
        raise LatchUpError("a part lies beyond the reach of every tie")
    step = max(1, round(RESOLUTION_UM / dbu))
    while high - low > step:
        middle = (low + high) // 2
        if (part - grown(near, middle)).is_empty():
            high = middle
        else:
            low = middle
    spot = next((part - grown(near, low)).each()).bbox().center()
    return high * dbu, (spot.x * dbu, spot.y * dbu)


def judge(path, cell="tap", pdk_root=None):
    """({N+ part box: (distance, place)}, worst distance, its place, the kit's limit); a layout without
    N+ Activ or without a tie cannot be judged and raises."""
    distance = limit(pdk_root)
    n_active, ties, dbu = regions(path, cell)
    if n_active.is_empty():
        raise LatchUpError(f"{path}: no N+ Activ outside NWell in {cell}, so there is nothing to judge")
    if ties.is_empty():
        raise LatchUpError(f"{path}: no substrate tie in {cell}")
    parts = {}
    for polygon in n_active.each():
        part = db.Region(polygon)
        parts[polygon.bbox().to_dtype(dbu)] = farthest(part, ties, dbu)
    worst = max(parts, key=lambda box: parts[box][0])
    return parts, parts[worst][0], parts[worst][1], distance


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m densetap.latchup",
                                     description="distance of each part of N+ Activ outside NWell to a substrate tie (LU.b)")
    parser.add_argument("gds", nargs="?", default="build/gds/tap.gds")
    parser.add_argument("--cell", default="tap")
    args = parser.parse_args(argv)
    try:
        parts, worst, place, distance = judge(args.gds, args.cell)
    except LatchUpError as error:
        print(f"latchup: {error}", file=sys.stderr)
        return 1

    # report every part, farthest first
    print(f"LU.b on {args.gds}: {len(parts)} parts of N+ Activ outside NWell, limit {distance:g} um")
    for box, (reach, spot) in sorted(parts.items(), key=lambda item: -item[1][0]):
        print(f"  N+ ({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f}): "
              f"{reach:.3f} um to a tie from ({spot[0]:.3f}, {spot[1]:.3f})")
    met = worst <= distance
    print(f"LU.b: worst {worst:.3f} um at ({place[0]:.3f}, {place[1]:.3f}) against {distance:g} um, {'met' if met else 'missed'}")
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
