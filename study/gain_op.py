"""Operating point of the whole tap's gain stage at every corner"""

import argparse
import os
import re
import shutil
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from densetap import corners, design, spice  # noqa: E402

MODELS = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/ngspice/models"
NODES = ["gst", "gpd", "gpb", "vbpg_d", "vbn_d", "vbnt_d", "vbpt_d", "tp1", "tp2", "tn0", "tn5", "tp0", "tp5", "d0_p", "dump", "vbn", "vbpg", "vbnt", "vbpt", "gn_p", "gp_p", "nx_p", "gpg", "gnc", "gng", "gpc"]
DEVICES = {"MTN0": "nmos", "MTN5": "nmos", "MTP0": "pmos", "MTP5": "pmos", "MUNP32": "nmos", "MUPP32": "pmos",
           "MGP1": "pmos", "MGST1": "nmos", "MLP": "pmos", "MLN": "nmos"}


def deck(point, corner, code, vdd=None):
    supply = corner["vdd"] if vdd is None else vdd
    sign, magnitude = code
    bits = [(magnitude >> bit) & 1 for bit in range(design.BITS)]
    lines = [f"* gain stage operating point at {corner['name']}", ".option num_threads=1",
             f".lib {MODELS}/cornerMOSlv.lib mos_{corner['process']}",
             f".lib {MODELS}/cornerRES.lib res_{corner.get('res', 'typ')}",
             f".lib {MODELS}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
             f".temp {corner['temp']}", design.spice(point, whole=True).strip(),
             f"Vdd vdd 0 {supply}", "Vin_p in_p 0 0", "Vin_n in_n 0 0",
             "Xtap in_p in_n nx_p nx_n out_p out_n sign b5 b4 b3 b2 b1 b0 vdd 0 tap",
             "Vreceiver receiver 0 0.6", "Rload_p out_p receiver 25", "Rload_n out_n receiver 25",
             f"Vsign sign 0 {supply * sign}",
             *(f"Vb{bit} b{bit} 0 {supply * bits[bit]}" for bit in range(design.BITS)),
             ".control", "op"]
    lines += [f"print v(xtap.{node})" for node in NODES]
    for name, kind in DEVICES.items():
        for quantity in ("ids", "gm", "vds", "vdss", "vsat"):
            lines.append(f"print @n.xtap.x{name.lower()}.nsg13_lv_{kind}[{quantity}]")
    lines += ["print i(vdd)", "print i(vreceiver)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text, timeout=600):
    """What ngspice printed for one deck in its own folder, with the kit's start-up file beside it."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(MODELS).parent / ".spiceinit", folder)
    (folder / name).write_text(text)
    return spice.run(folder, name, RuntimeError, timeout=timeout)


def run(point, corner, code, folder):
    printed = simulate(folder, "op.sp", deck(point, corner, code))
    values = {}
    for line in printed.splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*(\S+)", line)
        if match:
            values[match[1]] = float(match[2])
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", default="0,63")
    parser.add_argument("--corner", default="")
    args = parser.parse_args()
    point = design.load()
    sign, magnitude = (int(word) for word in args.code.split(","))
    chosen = [corner for corner in corners.corners() if not args.corner or corner["name"] in args.corner.split(",")]
    with tempfile.TemporaryDirectory() as scratch, ThreadPoolExecutor(4) as pool:
        results = list(pool.map(lambda corner: run(point, corner, (sign, magnitude), Path(scratch) / corner["name"]), chosen))
    keys = sorted({key for values in results for key in values})
    print(f"{'':44s}" + "".join(f"{corner['name']:>11s}" for corner in chosen))
    for key in keys:
        print(f"{key[:44]:44s}" + "".join(f"{values.get(key, float('nan')):11.4g}" for values in results))


if __name__ == "__main__":
    main()
