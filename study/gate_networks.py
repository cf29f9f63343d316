"""Gate networks of the gain stage at every corner"""

import argparse
import math
import shutil
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from densetap import corners, design, gain_measure, measure, mismatch, passive, spice  # noqa: E402
from study.gain_attempts import MODELS, header, override, parse_changes  # noqa: E402

BOLTZMANN = 1.380649e-23
RECEIVER_OHM = 25
CODES = "foreach code 0 1 2 4 8 16 32 63 100 163"
BAND_CODES = ((0, 1), (0, 63))

TRANSFER = """* tap input to output current across the band
Vdd vdd 0 {vdd}
Vin drive 0 dc 0 ac 1
Edrive_p src_p 0 drive 0 0.5
Edrive_n src_n 0 drive 0 -0.5
Rsource_p src_p in_p 4.5
Rsource_n src_n in_n 4.5
Xtap in_p in_n nx_p nx_n out_p out_n sign b5 b4 b3 b2 b1 b0 vdd 0 tap
.include {wells}
Xwells nx_p nx_n 0 tap_wells
.include {nodeset}
Vreceiver receiver 0 0.6
Vsense_p out_p load_p 0
Vsense_n out_n load_n 0
Rload_p load_p receiver 25
Rload_n load_n receiver 25
Vsign sign 0 0
{bits}
.control
ac lin 51 1.7e9 2.2e9
let y = (i(vsense_p) - i(vsense_n)) / (v(in_p) - v(in_n))
wrdata transfer.txt y
.endc
.end
"""


def deck(point, corner, body, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(MODELS).parent / ".spiceinit", folder)
    body = body.replace("$ROOT", str(ROOT)).replace(".param vdd=1.2", f".param vdd={corner['vdd']}")
    lines = body.splitlines()
    (folder / name).write_text("\n".join([lines[0], *header(corner), design.spice(point, whole=True).strip(), *lines[1:]]) + "\n")
    spice.run(folder, name, RuntimeError, timeout=1800)


def ripple_run(point, corner, folder):
    """The ripple bench with the post's own figure, and each term's peak at code +1."""
    deck(point, corner, (ROOT / "benches" / "ripple.sp").read_text(), folder, "ripple.sp")
    signal = gain_measure.read_signal(folder / "ripple_signal.txt")
    frequency, supply = gain_measure.read_supply(folder / "ripple_supply.txt")
    units = gain_measure.read_units(folder / "ripple_units.txt", frequency)
    operating = gain_measure.read_gm(folder / "ripple_gm.txt")
    lines = gain_measure.read_lines(folder / "ripple_lines.txt", frequency)
    gate = gain_measure.read_gate(folder / "ripple_gate.txt")
    rows = gain_measure.figure_table(signal, frequency, supply, units, operating, lines, gate, folder / "ripple_shift.txt", point,
                                     mismatch.load(), passive.load(), length_path=folder / "ripple_length.txt")[0]
    inside = measure.in_band(frequency, measure.SUPPLY_BAND_HZ)
    nx = max(abs(lines[code]["follower"][inside]).max() for code in lines)
    return {"rows": rows, "in_band": {code: abs(signal[code] - signal[(code[0], 0)]) for code in BAND_CODES},
            "full_scale": abs(signal[(0, 63)]), "drive": gate[(0, 1)]["a"], "resistance": gate[(0, 63)]["r"],
            "gm": {kind: sum(2 ** bit * operating[(0, 63)][kind][0][bit] for bit in range(design.BITS)) for kind in ("n", "p")},
            "capacitance": {kind: gain_measure.network_capacitance(gate[(0, 63)]["a"][kind], gate[(0, 63)]["r"][kind]) for kind in ("n", "p")},
            "nx_db": 20 * math.log10(nx)}


def band_run(point, corner, folder):
    """Group delay of the output current across the band at codes +1 and +63."""
    found = {}
    for sign, magnitude in BAND_CODES:
        bits = "\n".join(f"Vb{bit} b{bit} 0 {corner['vdd'] * ((magnitude >> bit) & 1)}" for bit in range(design.BITS))
        body = TRANSFER.format(vdd=corner["vdd"], wells=ROOT / "build" / "gds" / "tap.wells.spice",
                               nodeset=ROOT / "build" / "netlist" / "whole" / "tap.nodeset", bits=bits)
        place = folder / f"code_{magnitude}"
        deck(point, corner, body, place, "transfer.sp")
        frequency, transfer = measure.read_transfer(place / "transfer.txt")
        found[magnitude] = measure.band_figures(frequency, measure.group_delay(frequency, transfer))
    return found


def spread_run(point, corner, folder):
    """The whole tap's delay bench at code +0."""
    body = (ROOT / "benches" / "delay_codes.sp").read_text().replace("foreach code 0 63 163", "foreach code 0")
    deck(point, corner, body, folder, "delay_codes.sp")
    return measure.delay([folder / "delay_0"])


def resistor_noise(found, corner):
    """Output current noise of RN and RP at 1.95 GHz and code +63, in A/rtHz: each bar's thermal noise divided
    onto its gate node by the node's capacitance, times every unit's gm on that side, four bars in power."""
    kelvin = corner["temp"] + 273.15
    omega = 2 * math.pi * gain_measure.CARRIER_HZ
    power = 0.0
    for kind in ("n", "p"):
        resistance = found["resistance"][kind]
        _, total = found["capacitance"][kind]
        gate = math.sqrt(4 * BOLTZMANN * kelvin * resistance) / abs(1 + 1j * omega * resistance * total)
        power += 2 * (found["gm"][kind] * gate) ** 2
    return math.sqrt(power)


def corner_run(point, corner, folder, parts):
    found = {}
    if "ripple" in parts:
        found.update(ripple_run(point, corner, folder / "ripple"))
        found["noise"] = resistor_noise(found, corner)
    if "band" in parts:
        found["band"] = band_run(point, corner, folder / "band")
    if "spread" in parts:
        found["spread"] = spread_run(point, corner, folder / "spread")
    return found


def report(corner, found):
    name = corner["name"]
    if "rows" in found:
        row = found["rows"][(0, 1)]
        worst = min(found["rows"], key=lambda code: found["rows"][code]["sigma_db"])
        peaks = ", ".join(f"{gain_measure.TERM_NAMES[term]} {value * 1e9:.1f} nA/V at {where:.3g} Hz" for term, (value, where) in row["peaks"].items())
        print(f"{name:8s} 3-sigma at +1 {row['sigma_db']:.1f} dB at {row['sigma_hz']:.3g} Hz ({row['limited_by']}); peaks: {peaks}")
        print(f"{name:8s} worst code {gain_measure.label(worst)} {found['rows'][worst]['sigma_db']:.1f} dB at {found['rows'][worst]['sigma_hz']:.3g} Hz; "
              f"a_n {abs(found['drive']['n']):.3f}, a_p {abs(found['drive']['p']):.3f} at 1.95 GHz; "
              f"in band {found['in_band'][(0, 1)] * 1e6:.2f} uS at +1, {found['in_band'][(0, 63)] * 1e6:.1f} uS at +63, "
              f"full scale {20 * math.log10(RECEIVER_OHM * found['full_scale']):.1f} dB; nx ripple {found['nx_db']:.1f} dB; "
              f"RN and RP noise {found['noise'] * 1e12:.2f} pA/rtHz against {math.sqrt(4 * BOLTZMANN * (corner['temp'] + 273.15) / RECEIVER_OHM) * 1e12:.1f} of 25 ohm")
    if "band" in found:
        delays = ", ".join(f"+{code} {values['gd_min_ps']:.1f} to {values['gd_max_ps']:.1f} ps" for code, values in found["band"].items())
        print(f"{name:8s} output current group delay: {delays}")
    if "spread" in found:
        spread = found["spread"]
        print(f"{name:8s} whole tap at code +0: {spread['gd_min_ps']:.1f} to {spread['gd_max_ps']:.1f} ps, spread {spread['gd_spread_pct']:.2f} %")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="")
    parser.add_argument("--set", action="append", default=[], help="dotted key = JSON value, e.g. gain.coupling_p.r = {...}")
    parser.add_argument("--parts", default="ripple,band,spread")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    changes = parse_changes(args.set)
    point = override(design.load(), changes)
    chosen = [corner for corner in corners.corners() if not args.corner or corner["name"] in args.corner.split(",")]
    parts = set(args.parts.split(","))
    print(f"changes: {changes or 'none'}; {len(chosen)} corners, parts {', '.join(sorted(parts))}", flush=True)
    with tempfile.TemporaryDirectory() as scratch, ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda corner: corner_run(point, corner, Path(scratch) / corner["name"], parts), chosen))
    for corner, found in zip(chosen, results):
        report(corner, found)


if __name__ == "__main__":
    main()
