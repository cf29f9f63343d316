"""Gain stage's load on the follower outputs"""

import argparse
import math
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from densetap import corners, design, model  # noqa: E402
from study.gain_op import simulate  # noqa: E402

FREQUENCIES_HZ = (1.7e9, 1.95e9, 2.2e9)
WELLS = ROOT / "build" / "gds" / "tap.wells.spice"


def deck(point, corner, whole, code=0):
    """Both follower outputs held at their own operating point, with a differential AC drive of 1 V."""
    supply = corner["vdd"]
    sign, magnitude = (1, code - 100) if code >= 100 else (0, code)
    bits = [(magnitude >> bit) & 1 for bit in range(design.BITS)]
    lines = [f"* follower output admittance at {corner['name']}", ".option num_threads=1", *model.library_lines(corner),
             design.spice(point, whole=whole).strip(), model._wells_subcircuit(WELLS), f"Vdd vdd 0 {supply}",
             "Vin_p in_p 0 0", "Vin_n in_n 0 0", "Xwells nx_p nx_n 0 tap_wells"]
    if whole:
        lines += ["Xtap in_p in_n nx_p nx_n out_p out_n sign b5 b4 b3 b2 b1 b0 vdd 0 tap",
                  "Vreceiver receiver 0 0.6", "Rload_p out_p receiver 25", "Rload_n out_n receiver 25",
                  f"Vsign sign 0 {supply * sign}", *(f"Vb{bit} b{bit} 0 {supply * bits[bit]}" for bit in range(design.BITS))]
    else:
        lines.append("Xtap in_p in_n nx_p nx_n vdd 0 tap")

    # find the outputs' own levels, then hold them there
    lines += ["Vhold_p nx_p held_p dc 0 ac 0.5", "Vhold_n nx_n held_n dc 0 ac -0.5", "Rfree_p held_p 0 1e12", "Rfree_n held_n 0 1e12",
              ".control", "op", "let level_p = v(nx_p)", "let level_n = v(nx_n)", "print level_p level_n",
              "alter rfree_p 1e-3", "alter rfree_n 1e-3"]
    lines += ['set held_p = "$&level_p"', 'set held_n = "$&level_n"', "alter vhold_p dc = $held_p", "alter vhold_n dc = $held_n"]
    lines += [f"ac lin {len(FREQUENCIES_HZ)} {FREQUENCIES_HZ[0]:g} {FREQUENCIES_HZ[-1]:g}",
              "let y = i(vhold_n) - i(vhold_p)", "print real(y) imag(y)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def admittance(point, corner, whole, folder):
    printed = simulate(folder, "load.sp", deck(point, corner, whole))
    found = re.findall(r"(?m)^\s*(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", printed)
    if len(found) != len(FREQUENCIES_HZ):
        raise RuntimeError(f"{folder}: expected {len(FREQUENCIES_HZ)} rows of y, read {len(found)}")
    return [complex(float(row[2]), float(row[3])) for row in found]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt,ss_hot,ff_cold")
    args = parser.parse_args()
    point = design.load()
    chosen = [corner for corner in corners.corners() if corner["name"] in args.corner.split(",")]
    jobs = [(corner, whole) for corner in chosen for whole in (True, False)]
    with tempfile.TemporaryDirectory() as scratch, ThreadPoolExecutor(6) as pool:
        results = list(pool.map(lambda job: admittance(point, job[0], job[1], Path(scratch) / f"{job[0]['name']}_{job[1]}"), jobs))
    by_job = dict(zip([(corner["name"], whole) for corner, whole in jobs], results))

    # the gain stage's share is the difference, as a series R and C at each frequency
    print(f"{'corner':8s} {'GHz':>5s} {'C fF':>8s} {'R ohm':>8s}")
    for corner in chosen:
        for index, frequency in enumerate(FREQUENCIES_HZ):
            share = by_job[(corner["name"], True)][index] - by_job[(corner["name"], False)][index]
            impedance = 1 / share
            omega = 2 * math.pi * frequency
            print(f"{corner['name']:8s} {frequency / 1e9:5.2f} {-1e15 / (omega * impedance.imag):8.2f} {impedance.real:8.1f}")


if __name__ == "__main__":
    main()
