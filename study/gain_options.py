"""Supply isolation options of the gain stage on the ripple budget's terms"""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from densetap import design, mismatch, tables  # noqa: E402

UNIT_A = 2.2e-6
CORNERS = ("tt", "ss_hot", "ss_cold")

# measured on the whole tap's schematic at code +1 (study/gain_ac.py), per corner: H, a_n, a_p and the
# follower outputs' common-mode ripple per volt of vdd, largest from 10 kHz to 100 MHz
MEASURED = {
    "tt": {"h": 0.147, "a_n": 0.76, "a_p": 0.72, "nx": 0.0135},
    "ss_hot": {"h": 0.143, "a_n": 0.79, "a_p": 0.74, "nx": 0.0183},
    "ss_cold": {"h": 0.150, "a_n": 0.77, "a_p": 0.73, "nx": 0.0150},
}

# option B: local rail held to -40 dB, PMOS gates referenced to it, NMOS sources on vss
RAIL = 0.01

# saturation voltages at ss_hot and 4.4 uA (tail) or 2.2 uA (unit), from the operating points of study/gain_op.py
VDSAT_SS_HOT = {"tail_p": 0.213, "cascode_p": 0.213, "unit_p": 0.163, "tail_n": 0.175, "unit_n": 0.154}
MARGIN = 0.1


def unit_terms(corner, point):
    gain = point["gain"]
    found = {}
    for kind in ("n", "p"):
        size = gain[f"unit_{kind}"]
        table = tables.load(corner, f"{kind}mos")
        width = size["w"]
        sweep = [table.at(size["l"], vgs / 100, 0.3, 0.3 if kind == "n" else 0.0) for vgs in range(20, 80)]
        point_ = min(sweep, key=lambda values: abs(values["id_w"] * width - UNIT_A))
        gm = point_["gm_w"] * width
        found[kind] = {"gm": gm, "gm_id": gm / UNIT_A, "cgg": point_["cgg"] * width}
    return found


def rejection(signal, terms):
    noise = 3 * math.sqrt(sum(term ** 2 for term in terms))
    return 20 * math.log10(signal / noise), noise


def main():
    point = design.load()
    table = mismatch.load()
    print("option B on paper: NMOS sources on vss, PMOS sources and gate bias on a rail held to -40 dB")
    for corner in CORNERS:
        measured = MEASURED[corner]
        units = unit_terms(corner, point)
        sigma = {kind: table.sigma(f"{kind}mos", point["gain"][f"unit_{kind}"]["l"], point["gain"][f"unit_{kind}"]["w"],
                                   units[kind]["gm_id"], figure="gm") for kind in ("n", "p")}
        signal = measured["h"] * (measured["a_n"] * units["n"]["gm"] + measured["a_p"] * units["p"]["gm"])
        v_n = measured["a_n"] * measured["nx"]
        v_p = RAIL
        term_n = sigma["n"] * units["n"]["gm"] * v_n
        term_p = sigma["p"] * units["p"]["gm"] * v_p
        figure, noise = rejection(signal, (term_n, term_p))
        wanted_sigma_n = sigma["n"] * 10 ** ((figure - 33) / 20) if figure < 33 else sigma["n"]
        print(f"{corner:8s} g_n {units['n']['gm'] * 1e6:5.1f} uS g_p {units['p']['gm'] * 1e6:5.1f} uS  sigma_n {sigma['n']:.3f} "
              f"sigma_p {sigma['p']:.3f}  v_n {v_n:.4f} v_p {v_p:.4f}  signal {signal * 1e6:.2f} uS  "
              f"3-sigma ripple {noise * 1e9:.1f} nA/V  R {figure:.1f} dB  sigma_n for 33 dB {wanted_sigma_n:.3f}")

    # headroom of the PMOS side at ss_hot and 1.08 V with the receiver at 0.6 V
    room = 1.08 - 0.6
    need_a = VDSAT_SS_HOT["tail_p"] + MARGIN + VDSAT_SS_HOT["unit_p"]
    need_b = 2 * (VDSAT_SS_HOT["cascode_p"] + MARGIN) + VDSAT_SS_HOT["unit_p"]
    print(f"PMOS side at ss_hot: {room:.2f} V; option A needs {need_a:.3f} V (tail with 0.1 V margin and unit), "
          f"option B needs {need_b:.3f} V (cascoded feed with 0.1 V margin on each device and unit)")


if __name__ == "__main__":
    main()
