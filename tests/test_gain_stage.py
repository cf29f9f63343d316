"""Gain stage netlist, PMOS gate ripple and chain sign"""

import math
import re
from pathlib import Path

import numpy as np
import pytest
import yaml

from densetap import design
from test_benches import WELLS, header, simulate, wells  # noqa: F401, the wells fixture is shared

ROOT = Path(__file__).resolve().parent.parent
TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
POINT = design.load()
GAIN = POINT["gain"]
WHOLE = design.whole_devices(POINT)
BY_NAME = {device.name: device for device in WHOLE}

# kit values at tt, as in doc/hand_calculation.rst
MIM_AREA = 1.5e-15 / 1e-12
MIM_EDGE = 0.04e-15 / 1e-6
RPPD_SHEET, RPPD_HEAD, RPPD_OFFSET = 260.0, 70e-6, 6e-9
GATE_PER_UM = 1.53e-15


def mim(size):
    width, length = size["w"] * 1e-6, size["l"] * 1e-6
    return MIM_AREA * width * length + MIM_EDGE * 2 * (width + length)


def rppd(size):
    width, length = size["w"] * 1e-6, size["l"] * 1e-6
    return int(size.get("segments", 1)) * (RPPD_HEAD / width + RPPD_SHEET * length / (width + RPPD_OFFSET))


def test_centroid_order_counts_and_mirrors():
    order = design.centroid_order()
    print(f"{len(order)} positions: {order}")
    assert len(order) == 66
    for bit in range(design.BITS):
        assert order.count(bit) == 2 ** bit, f"slice {bit}"
    assert order.count(None) == 3
    assert order[0] is None and order[-1] is None

    # every slice but the one-unit slice sits on the centre
    centre = (len(order) - 1) / 2
    for bit in range(1, design.BITS):
        places = [index for index, slice_ in enumerate(order) if slice_ == bit]
        assert sum(places) / len(places) == pytest.approx(centre), f"slice {bit}"
        assert all(order[len(order) - 1 - index] == bit for index in places)
    assert abs(order.index(0) - centre) == 0.5


def test_sign_sets_are_named_by_polarity_and_exactly_one_is_closed():
    print("the non-inverting set crosses, and sign 0 closes it; the inverting set runs straight")
    for side, other in (("p", "n"), ("n", "p")):
        up = side.upper()
        assert BY_NAME[f"CS{up}"].nets == {"plus": f"u_{side}", "minus": f"nx_{side}"}
        assert BY_NAME[f"MNONINV{up}"].nets["s"] == f"u_{other}"
        assert BY_NAME[f"MINV{up}"].nets["s"] == f"u_{side}"
        for name in ("MNONINV", "MINV"):
            assert BY_NAME[f"{name}{up}"].model == "sg13_lv_nmos" and BY_NAME[f"{name}{up}"].nets["d"] == f"sig_{side}"

    # evaluate every switch at both sign values
    for sign in (0, 1):
        levels = {"sign": sign, "sign_b": 1 - sign}
        closed = set()
        for name in ("MNONINV", "MINV"):
            states = [levels[BY_NAME[f"{name}{side}"].nets["g"]] == 1 for side in "PN"]
            assert len(set(states)) == 1, f"{name} is half closed at sign {sign}"
            if states[0]:
                closed.add(name)
        print(f"sign {sign}: {sorted(closed)} closed")
        assert closed == ({"MNONINV"} if sign == 0 else {"MINV"})


def test_a_slice_turns_on_through_its_cascode_lines():
    print("b_k high puts cn_k on vbnc and cp_k on vbpc; low puts them on vss and vdd")
    for bit in range(design.BITS):
        drivers = {net: [device for device in WHOLE if device.name.startswith("ML") and device.nets["d"] == net] for net in (f"bb{bit}", f"cn{bit}", f"cp{bit}")}
        for level in (0, 1):
            nets = {f"b{bit}": level}
            for net in (f"bb{bit}", f"cn{bit}", f"cp{bit}"):
                pull_up = next(device for device in drivers[net] if device.model == "sg13_lv_pmos")
                pull_down = next(device for device in drivers[net] if device.model == "sg13_lv_nmos")
                gate = nets[pull_up.nets["g"]]
                nets[net] = pull_up.nets["s"] if gate == 0 else pull_down.nets["s"]
                nets[net] = {"vdd": 1, "vss": 0}.get(nets[net], nets[net])
            assert (nets[f"cn{bit}"], nets[f"cp{bit}"]) == (("vbnc", "vbpc") if level else (0, 1)), f"bit {bit} at {level}"
        for side in "PN":
            assert BY_NAME[f"MCN{bit}{side}"].nets["g"] == f"cn{bit}"
            assert BY_NAME[f"MCP{bit}{side}"].nets["g"] == f"cp{bit}"


def test_signed_off_cell_holds_no_gain_stage():
    names = {device.name for device in design.devices(POINT)}
    assert not names & {device.name for device in design.gain_devices(POINT)}
    assert design.spice(POINT, whole=True).splitlines()[0] == f".subckt tap {' '.join(design.WHOLE_PORTS)}"


def test_a_point_without_a_gain_section_fails():
    point = yaml.safe_load((ROOT / "design" / "tap.yaml").read_text())
    del point["gain"]
    with pytest.raises(ValueError, match="gain"):
        design.whole_devices(point)
    with pytest.raises(KeyError):
        design.gain_devices(dict(point, gain={"unit_n": GAIN["unit_n"]}))


def ladder_fraction(frequency):
    """Ripple fraction across the PMOS gates, vdd minus gate over vdd, from the ladder's ideal elements: the
    first node on vss, the middle nodes and the gates' bias line on vdd, the gate capacitance to vdd and the
    signal side held still."""
    stages = GAIN["coupling_p"]
    count = len(stages)
    units = len(design.centroid_order(design.BITS, int(GAIN.get("end_dummies", 1))))
    gate = units * GAIN["unit_p"]["w"] * GATE_PER_UM
    omega = 2j * math.pi * frequency

    # nodal equations with vdd as the 1 V source and the signal side at 0 V
    matrix = np.zeros((count, count), complex)
    drive = np.zeros(count, complex)
    for index, stage in enumerate(stages):
        admittance = omega * mim(stage["c"])
        matrix[index, index] += admittance + 1 / rppd(stage["r"])
        if index:
            matrix[index - 1, index - 1] += admittance
            matrix[index - 1, index] -= admittance
            matrix[index, index - 1] -= admittance
        if index:
            drive[index] += 1 / rppd(stage["r"])
    matrix[-1, -1] += omega * gate
    drive[-1] += omega * gate
    voltages = np.linalg.solve(matrix, drive)
    return abs(1 - voltages[-1])


def test_pmos_ripple_fraction_against_ac_run(tmp_path):
    hand = ladder_fraction(1e8)
    print(f"hand calculation of the ladder at 100 MHz: {hand:.4f} (the plan allows 0.09)")
    assert hand < 0.09

    # the ladder of the design point with the kit's devices and the real PMOS array on one side
    lines = ["* PMOS gate ladder", *header(TT), "Vdd vdd 0 dc 1.2 ac 1", "Vbias bias_offset 0 -0.53", "Ebias vbpg vdd bias_offset 0 1",
             "Vdrain drain_offset 0 -0.25", "Edrain drain vdd drain_offset 0 1"]
    previous = "0"
    stages = GAIN["coupling_p"]
    for index, stage in enumerate(stages, 1):
        node = "gate" if index == len(stages) else f"x{index}"
        tie = "vbpg" if index == len(stages) else ("0" if index == 1 else "vdd")
        lines.append(f"XC{index} {node} {previous} cap_cmim w={stage['c']['w']}u l={stage['c']['l']}u m=1")
        lines.append(f"XR{index} {node} {tie} 0 rppd w={stage['r']['w']}u l={stage['r']['l']}u b=0")
        previous = node
    unit = GAIN["unit_p"]
    units = len(design.centroid_order(design.BITS, int(GAIN.get("end_dummies", 1))))
    lines.append(f"XM drain gate vdd vdd sg13_lv_pmos w={unit['w'] * units:g}u l={unit['l']}u ng={int(unit['ng']) * units}")
    lines += [".control", "ac lin 1 100meg 100meg", "let fraction = abs(v(vdd) - v(gate)) / abs(v(vdd))", 'echo "fraction = $&fraction"', ".endc", ".end"]
    text = simulate(tmp_path, "ladder", lines)
    simulated = float(re.search(r"(?m)^fraction = (\S+)$", text)[1])
    print(f"AC run of the ladder with the kit's devices: {simulated:.4f}")
    assert simulated < 0.09
    assert simulated / hand == pytest.approx(1, abs=0.35)


def test_chain_sign_at_code_63_against_hand_calculation(wells, tmp_path):
    """At 100 MHz the lattice passes k = C1 / (C1 + 4 C + C_gd of the follower), the follower passes about 0.95,
    the switch coupling CS passes nearly all, sign 0 crosses the wires and the NMOS units invert, so Y(+63) is
    63 g_m alpha_n A and positive."""
    attenuator, lattice = POINT["attenuator"], POINT["lattice"]
    c1, c = mim(attenuator["c1"]), mim(lattice["c"])
    follower_gd = 0.3e-15 * POINT["follower"]["device"]["w"]
    chain = c1 / (c1 + 4 * c + follower_gd) * 0.95
    units = len(design.centroid_order(design.BITS, int(GAIN.get("end_dummies", 1))))
    gate = units * GAIN["unit_n"]["w"] * GATE_PER_UM
    alpha = mim(GAIN["coupling_n"]["c"]) / (mim(GAIN["coupling_n"]["c"]) + gate)
    unit_current = 12.3e-6 * int(GAIN["source_copies"]) * GAIN["unit_n"]["w"] / GAIN["diode_n"]["w"]

    # At 100 MHz the ladder's first node is close to vss through its resistor, so the sig node carries the
    # first ladder capacitor, and CS divides against it.
    coupling = mim(GAIN["coupling_s"]["c"])
    load = mim(GAIN["coupling_p"][0]["c"]) + mim(GAIN["coupling_n"]["c"]) * gate / (mim(GAIN["coupling_n"]["c"]) + gate)
    switch = coupling / (coupling + load)
    hand = 63 * 16 * unit_current * alpha * chain * switch
    print(f"hand: A {chain:.3f}, CS divider {switch:.3f}, alpha_n {alpha:.3f}, unit {unit_current * 1e6:.2f} uA at gm/ID 16, "
          f"Y(+63) = +{hand * 1e6:.1f} uS")

    # the codes bench itself, cut to code +63
    body = (ROOT / "benches" / "codes.sp").read_text().replace(WELLS, str(wells))
    body = re.sub(r"(?m)^foreach sgn 0 1$", "foreach sgn 0", body)
    body = re.sub(r"(?m)^ foreach mag [0-9 ]+$", " foreach mag 63", body)
    lines = body.splitlines()
    simulate(tmp_path, "codes", [lines[0], *header(TT), design.spice(POINT, whole=True).strip(), *lines[1:]])
    rows = [[float(word) for word in line.split()] for line in (tmp_path / "codes.txt").read_text().splitlines() if line.strip()]
    low = next(row for row in rows if row[0] == pytest.approx(1e8))
    reading = complex(low[1], low[2])
    print(f"codes bench at +63 and 100 MHz: {reading.real * 1e6:.1f} {reading.imag * 1e6:+.1f}j uS, phase {math.degrees(math.atan2(reading.imag, reading.real)):.1f} deg")
    assert low[4] == 0 and low[7] == 63
    assert reading.real > 0, "the chain gives the wrong sign at code +63"

    # The hand figure reads high, because it takes the unit current from the diode ratio and the gate from
    # 1.53 fF/um, and at +63 the units run at a lower drain voltage than their diode. The window still fails
    # a reading half or twice as large.
    assert 0.45 < reading.real / hand < 1.0
