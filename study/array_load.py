"""Gain stage's load on the follower outputs"""

import argparse
import json
import math
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from densetap import corners, design, model  # noqa: E402
from study.gain_attempts import override  # noqa: E402
from study.gain_op import simulate  # noqa: E402

FREQUENCIES_HZ = (1.7e9, 1.95e9, 2.2e9)
WELLS = ROOT / "build" / "gds" / "tap.wells.spice"
KINDS = ("n", "p")


def whole_netlist(point):
    """The whole tap with a 0 V source in front of each coupling capacitor, whose current is its gate network's."""
    lines = [f".subckt tap {' '.join(design.WHOLE_PORTS)}"]
    for device in design.whole_devices(point):
        match = re.fullmatch(r"C([NP])([PN])", device.name)
        if match and device.model == "cap_cmim":
            kind, side = match[1].lower(), match[2].lower()
            nets = [f"sense_{kind}_{side}" if net == f"nx_{side}" else net for net in device.pin_nets()]
            lines.append(f"Vsense_{kind}_{side} nx_{side} sense_{kind}_{side} 0")
            lines.append(design.device_line(device, nets=nets))
        else:
            lines.append(design.device_line(device))
    lines.append(".ends")
    return "\n".join(lines)


def deck(point, corner, whole, code=0, wells=WELLS):
    """Both follower outputs held at their own operating point, with a differential AC drive of 1 V."""
    supply = corner["vdd"]
    sign, magnitude = (1, code - 100) if code >= 100 else (0, code)
    bits = [(magnitude >> bit) & 1 for bit in range(design.BITS)]
    lines = [f"* follower output admittance at {corner['name']}", ".option num_threads=1", *model.library_lines(corner),
             whole_netlist(point) if whole else design.spice(point).strip(), model._wells_subcircuit(wells), f"Vdd vdd 0 {supply}",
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
              "let y = i(vhold_n) - i(vhold_p)", "print real(y) imag(y)"]

    # each gate network's own current, p side less n side, as the drive is
    if whole:
        for kind in KINDS:
            lines += [f"let y_{kind} = i(v.xtap.vsense_{kind}_p) - i(v.xtap.vsense_{kind}_n)", f"print real(y_{kind}) imag(y_{kind})"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _rows(printed, count, folder):
    found = re.findall(r"(?m)^\s*(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", printed)
    if len(found) != count * len(FREQUENCIES_HZ):
        raise RuntimeError(f"{folder}: expected {count * len(FREQUENCIES_HZ)} rows of admittance, read {len(found)}")
    values = [complex(float(row[2]), float(row[3])) for row in found]
    return [values[start:start + len(FREQUENCIES_HZ)] for start in range(0, len(values), len(FREQUENCIES_HZ))]


def admittance(point, corner, whole, folder, wells=WELLS):
    """Admittance of both follower outputs at each frequency, and of the whole tap's gate networks by type."""
    printed = simulate(folder, "load.sp", deck(point, corner, whole, wells=wells))
    rows = _rows(printed, 1 + len(KINDS) * whole, folder)
    found = {"total": rows[0]}
    if whole:
        found.update(zip(KINDS, rows[1:]))
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt,ss_hot,ff_cold")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--set", action="append", default=[], help="dotted key=JSON value, e.g. gain.coupling_n.r={\"w\": 0.5, \"l\": 3.85}")
    args = parser.parse_args()
    changes = dict((key, json.loads(value)) for key, value in (item.split("=", 1) for item in args.set))
    point = override(design.load(), changes)
    chosen = [corner for corner in corners.corners() if corner["name"] in args.corner.split(",")]
    jobs = [(corner, whole) for corner in chosen for whole in (True, False)]
    with tempfile.TemporaryDirectory() as scratch, ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: admittance(point, job[0], job[1], Path(scratch) / f"{job[0]['name']}_{job[1]}"), jobs))
        characterised = model.characterise(point, [corner["name"] for corner in chosen], args.jobs, Path(scratch) / "model")
    print(f"changes: {changes or 'none'}")
    by_job = dict(zip([(corner["name"], whole) for corner, whole in jobs], results))

    # The gain stage's share is the difference, as a series R and C at each frequency, beside the sum of its
    # gate networks' own currents and the model's gate networks.
    def series(admittance, omega):
        impedance = 1 / admittance
        return -1e15 / (omega * impedance.imag), impedance.real

    print(f"{'corner':8s} {'GHz':>5s} {'C fF':>8s} {'R ohm':>8s} {'networks':>17s} {'model':>17s}")
    for corner in chosen:
        parts = characterised[corner["name"]][2]
        for index, frequency in enumerate(FREQUENCIES_HZ):
            whole = by_job[(corner["name"], True)]
            share = whole["total"][index] - by_job[(corner["name"], False)]["total"][index]
            networks = sum(whole[kind][index] for kind in KINDS)
            modelled = complex(model.gate_load(parts, frequency))
            omega = 2 * math.pi * frequency
            print(f"{corner['name']:8s} {frequency / 1e9:5.2f} {series(share, omega)[0]:8.2f} {series(share, omega)[1]:8.1f} "
                  f"{series(networks, omega)[0]:8.2f} {series(networks, omega)[1]:8.1f} {series(modelled, omega)[0]:8.2f} {series(modelled, omega)[1]:8.1f}")


if __name__ == "__main__":
    main()
