"""Gate drive, in-band transconductance and supply path of the whole tap's gain stage"""

import argparse
import os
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

MODELS = f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/ngspice/models"


def deck(point, corner, codes):
    supply = corner["vdd"]
    lines = [f"* gain stage AC at {corner['name']}", ".option num_threads=1",
             f".lib {MODELS}/cornerMOSlv.lib mos_{corner['process']}",
             f".lib {MODELS}/cornerRES.lib res_{corner.get('res', 'typ')}",
             f".lib {MODELS}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
             f".lib {MODELS}/cornerDIO.lib dio_{corner['process'] if corner['process'] in ('ss', 'ff') else 'tt'}",
             f".temp {corner['temp']}", design.spice(point, whole=True).strip(),
             f"Vdd vdd 0 dc {supply} ac 0", "Vin drive 0 dc 0 ac 1", "Edrive_p src_p 0 drive 0 0.5", "Edrive_n src_n 0 drive 0 -0.5",
             "Rsource_p src_p in_p 4.5", "Rsource_n src_n in_n 4.5",
             "Xtap in_p in_n nx_p nx_n out_p out_n sign b5 b4 b3 b2 b1 b0 vdd 0 tap",
             f".include {ROOT}/build/gds/tap.wells.spice", "Xwells nx_p nx_n 0 tap_wells",
             "Vreceiver receiver 0 0.6", "Vsense_p out_p load_p 0", "Vsense_n out_n load_n 0",
             "Rload_p load_p receiver 25", "Rload_n load_n receiver 25",
             "Vsign sign 0 0", *(f"Vb{bit} b{bit} 0 0" for bit in range(design.BITS)), ".control"]
    for sign, magnitude in codes:
        lines.append(f"alter vsign dc = {supply * sign}")
        for bit in range(design.BITS):
            lines.append(f"alter vb{bit} dc = {supply * ((magnitude >> bit) & 1)}")
        tag = f"{'m' if sign else 'p'}{magnitude}"
        lines += ["alter vin ac = 1", "alter vdd ac = 0", "ac lin 38 100meg 1.95g",
                  "let y = (i(vsense_p) - i(vsense_n)) / (v(in_p) - v(in_n))",
                  "let h = (v(nx_p) - v(nx_n)) / (v(in_p) - v(in_n))",
                  "let an = (v(xtap.gn_p) - v(xtap.gn_n)) / (v(nx_p) - v(nx_n))",
                  "let ap = (v(xtap.gp_p) - v(xtap.gp_n)) / (v(nx_p) - v(nx_n))",
                                    f"let {tag}_y100_re = real(y[0])", f"let {tag}_y100_im = imag(y[0])", f"let {tag}_y195_re = real(y[37])", f"let {tag}_y195_im = imag(y[37])", f"let {tag}_h = abs(h[37])", f"let {tag}_an = abs(an[37])", f"let {tag}_ap = abs(ap[37])",
                  f"print {tag}_y100_re {tag}_y100_im {tag}_y195_re {tag}_y195_im {tag}_h {tag}_an {tag}_ap",
                  "alter vin ac = 0", "alter vdd ac = 1", "ac dec 10 10k 100meg",
                  "let yd = (i(vsense_p) - i(vsense_n))", "let ycm = (i(vsense_p) + i(vsense_n))",
                  "let vgn = v(xtap.gn_p) - v(xtap.tn0)", "let vgp = v(xtap.tp0) - v(xtap.gp_p)", "let nxr = v(nx_p)",
                  "let tpr = v(xtap.tp0)", "let ycmm = abs(ycm)", "let vgnm = abs(vgn)", "let vgpm = abs(vgp)", "let nxm = abs(nxr)", "let tpm = abs(tpr)",
                  f"let {tag}_ycm_10k = ycmm[0]", f"let {tag}_ycm_100m = ycmm[40]", f"let {tag}_vgn_10k = vgnm[0]", f"let {tag}_vgn_1m = vgnm[20]", f"let {tag}_vgn_100m = vgnm[40]", f"let {tag}_vgp_10k = vgpm[0]", f"let {tag}_vgp_1m = vgpm[20]", f"let {tag}_vgp_10m = vgpm[30]", f"let {tag}_vgp_100m = vgpm[40]", f"let {tag}_nx_100m = nxm[40]", f"let {tag}_tp_100m = tpm[40]", f"print {tag}_ycm_10k {tag}_ycm_100m {tag}_vgn_10k {tag}_vgn_1m {tag}_vgn_100m {tag}_vgp_10k {tag}_vgp_1m {tag}_vgp_10m {tag}_vgp_100m {tag}_nx_100m {tag}_tp_100m"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(point, corner, codes, folder):
    printed = gain_op.simulate(folder, "ac.sp", deck(point, corner, codes), timeout=900)
    return [line for line in printed.splitlines() if re.match(r"^[pm]\d+_", line)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    point = design.load()
    chosen = [corner for corner in corners.corners() if corner["name"] in args.corner.split(",")]
    codes = [(0, 0), (0, 1), (0, 63), (1, 63)]
    with tempfile.TemporaryDirectory() as scratch, ThreadPoolExecutor(4) as pool:
        results = list(pool.map(lambda corner: run(point, corner, codes, Path(scratch) / corner["name"]), chosen))
    for corner, lines in zip(chosen, results):
        print(f"== {corner['name']}")
        print("\n".join(lines))


if __name__ == "__main__":
    main()
