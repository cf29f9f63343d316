"""Gain stage netlist, steering logic, gate drive, chain sign and phase"""

import math
import re
from pathlib import Path

import pytest
import yaml

from densetap import design, gain_measure, tables
from test_benches import NODESET, WELLS, header, simulate, nodeset, wells  # noqa: F401, the wells and nodeset fixtures are shared

ROOT = Path(__file__).resolve().parent.parent
TT = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
POINT = design.load()
GAIN = POINT["gain"]
WHOLE = design.whole_devices(POINT)
BY_NAME = {device.name: device for device in WHOLE}
# The steering logic runs from vdl, vdd through a low-pass, which is high at DC.
LEVELS = {"vdd": 1, "vdl": 1, "vss": 0}

# kit values at tt, as in doc/hand_calculation.rst
MIM_AREA = 1.5e-15 / 1e-12
MIM_EDGE = 0.04e-15 / 1e-6


def mim(size):
    width, length = size["w"] * 1e-6, size["l"] * 1e-6
    return MIM_AREA * width * length + MIM_EDGE * 2 * (width + length)


def logic_levels(sign, magnitude):
    """Settle the static control logic at switch level: conducting devices join their drain and source,
    and a group of nets that holds vdd reads 1, one that holds vss reads 0."""
    inputs = {"sign": sign, **{f"b{bit}": (magnitude >> bit) & 1 for bit in range(design.BITS)}, **LEVELS}
    logic = [device for device in WHOLE if device.name.startswith("ML")]
    nets = dict(inputs)
    for _ in range(12):
        groups = {net: {net} for device in logic for net in (device.nets["d"], device.nets["s"])}
        for device in logic:
            gate = nets.get(device.nets["g"])
            if gate == (1 if device.model == "sg13_lv_nmos" else 0):
                joined = groups[device.nets["d"]] | groups[device.nets["s"]]
                for net in joined:
                    groups[net] = joined
        settled = dict(inputs)
        for net, group in groups.items():
            levels = {LEVELS[member] for member in group if member in LEVELS}
            assert len(levels) <= 1, f"{net} shorts vdd to vss at sign {sign}, code {magnitude}"
            if levels and net not in inputs:
                settled[net] = levels.pop()
        if settled == nets:
            return nets
        nets = settled
    raise AssertionError(f"the logic does not settle at sign {sign}, code {magnitude}")


def closed_gates(nets, bit, side):
    closed = []
    for kind in ("S", "C", "D"):
        name = f"MS{kind}{bit}{side}"
        n_on = nets[BY_NAME[f"{name}N"].nets["g"]] == 1
        p_on = nets[BY_NAME[f"{name}P"].nets["g"]] == 0
        assert n_on == p_on, f"{name} is half closed"
        if n_on:
            closed.append(kind)
    return closed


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


def test_steering_picks_crossed_straight_or_dump():
    print("sign 0 crosses the wires because the inverter inverts; an off slice goes to the dump node")
    for side, other in (("P", "n"), ("N", "p")):
        for bit in range(design.BITS):
            assert {BY_NAME[f"MSS{bit}{side}N"].nets[pin] for pin in ("d", "s")} == {f"out_{side.lower()}", f"d{bit}_{side.lower()}"}
            assert {BY_NAME[f"MSC{bit}{side}N"].nets[pin] for pin in ("d", "s")} == {f"out_{other}", f"d{bit}_{side.lower()}"}
            assert {BY_NAME[f"MSD{bit}{side}N"].nets[pin] for pin in ("d", "s")} == {f"dump_{side.lower()}", f"d{bit}_{side.lower()}"}

    # evaluate every gate at both signs and both levels of each bit
    for sign in (0, 1):
        for magnitude in (0, 63, 0b101010, 0b010101):
            nets = logic_levels(sign, magnitude)
            for bit in range(design.BITS):
                wanted = ("C" if sign == 0 else "S") if (magnitude >> bit) & 1 else "D"
                for side in "PN":
                    assert closed_gates(nets, bit, side) == [wanted], f"sign {sign}, code {magnitude}, bit {bit}, side {side}"
        print(f"sign {sign}: on slices {'crossed' if sign == 0 else 'straight'}, off slices to the dump")


def test_every_unit_is_biased_and_no_switch_stands_in_the_input_path():
    for device in WHOLE:
        if device.name.startswith(("MUN", "MUP")) and device.nets["d"] not in LEVELS:
            bit = int(device.nets["d"][1])
            tail = f"tn{bit}" if device.name.startswith("MUN") else f"tp{bit}"
            assert device.nets["s"] == tail, device.name
            assert device.nets["g"] in ("gn_p", "gn_n", "gp_p", "gp_n"), device.name

    # only the coupling capacitors touch the follower outputs in the gain stage
    for device in design.gain_devices(POINT):
        touching = {net for net in device.nets.values() if net in ("nx_p", "nx_n")}
        if touching:
            assert device.model == "cap_cmim" and device.name[:2] in ("CN", "CP"), device.name
    print("every unit sits on its slice's tails at every code, and the gates see the follower through CN and CP only")


def test_signed_off_cell_holds_no_gain_stage():
    names = {device.name for device in design.devices(POINT)}
    assert not names & {device.name for device in design.gain_devices(POINT)}
    assert design.spice(POINT, whole=True).splitlines()[0] == f".subckt tap {' '.join(design.WHOLE_PORTS)}"


def test_gain_stage_shares_no_net_with_the_delay_cell_but_its_ports():
    cell = {net for device in design.devices(POINT) for net in device.nets.values()}
    gain = {net for device in design.gain_devices(POINT) for net in device.nets.values()}
    shared = cell & gain
    print(f"shared nets: {sorted(shared)}")
    assert shared <= {"nx_p", "nx_n", "vdd", "vss"}


def test_a_point_without_a_gain_section_fails():
    point = yaml.safe_load((ROOT / "design" / "tap.yaml").read_text())
    del point["gain"]
    with pytest.raises(ValueError, match="gain"):
        design.whole_devices(point)
    with pytest.raises(KeyError):
        design.gain_devices(dict(point, gain={"unit_n": GAIN["unit_n"]}))


def test_gate_line_banks_hold_the_lines_to_their_rail():
    print("the design point's gate lines sit on cap_cmim banks to vss behind their filters, four copies a line")
    banks = [device for device in design.gain_devices(POINT) if device.name.startswith(("MDGN", "MDGP"))]
    for name, line in (("MDGN", "vbn"), ("MDGP", "vbpg")):
        found = [device for device in banks if device.name.startswith(name)]
        assert len(found) == 4 and {device.model for device in found} == {"cap_cmim"}, name
        assert all(device.nets == {"plus": line, "minus": "vss"} for device in found), name
    filters = {device.name: device for device in design.gain_devices(POINT) if device.name in ("RFGN", "RFGP")}
    assert filters["RFGN"].nets["minus"] == "vbn" and filters["RFGP"].nets["minus"] == "vbpg"

    print("a MOS bank on the PMOS gate line sits on vdd or vss as asked, and an unknown kind fails")
    for bank, model, rail in (("vdd", "sg13_lv_pmos", "vdd"), ("vss", "sg13_lv_nmos", "vss")):
        point = dict(POINT, gain=dict(GAIN, gate_bank_p=bank, decap_gate_p={"w": 10.0, "l": 2.0, "ng": 1}))
        found = [device for device in design.gain_devices(point) if device.name.startswith("MDGP")]
        assert [(device.model, device.nets["d"], device.nets["g"]) for device in found] == [(model, rail, "vbpg")], bank
    with pytest.raises(ValueError, match="gate line bank 'nokit'"):
        design.gain_devices(dict(POINT, gain=dict(GAIN, gate_bank_n="nokit")))


def operating_point(tmp_path):
    """Gate-source, drain-source and source-bulk voltages and gm of the b0 units at tt and code +63."""
    probes = {kind: design.slice_probe(0, "p", kind) for kind in ("n", "p")}
    lines = ["* gain stage operating point", *header(TT), design.spice(POINT, whole=True).strip(),
             "Vdd vdd 0 1.2", "Vin_p in_p 0 0", "Vin_n in_n 0 0",
             "Xtap in_p in_n nx_p nx_n out_p out_n sign b5 b4 b3 b2 b1 b0 vdd 0 tap",
             "Vreceiver receiver 0 0.6", "Rload_p out_p receiver 25", "Rload_n out_n receiver 25",
             "Vsign sign 0 0", *(f"Vb{bit} b{bit} 0 1.2" for bit in range(design.BITS)), ".control", "op"]
    for kind, name in probes.items():
        for quantity in ("vgs", "vds", "vsb", "gm"):
            lines.append(f"print @n.xtap.x{name.lower()}.nsg13_lv_{kind}mos[{quantity}]")
    lines += [".endc", ".end"]
    text = simulate(tmp_path, "op", lines)
    found = {}
    for kind, name in probes.items():
        found[kind] = {}
        for quantity in ("vgs", "vds", "vsb", "gm"):
            match = re.search(rf"(?m)^@n\.xtap\.x{name.lower()}\.nsg13_lv_{kind}mos\[{quantity}\] = (\S+)$", text)
            assert match, f"{name} {quantity} not printed"
            found[kind][quantity] = abs(float(match[1]))
    return found


def test_gate_drive_against_capacitor_ratio(wells, tmp_path):
    """a = C / (C + C_gate) at 1.95 GHz, with the array's gate capacitance from the tables at the units'
    operating point; the dummies' gates sit on the rails and the tail nodes are virtual grounds."""
    point = operating_point(tmp_path / "op")
    units = sum(1 for bit in design.centroid_order(design.BITS, int(GAIN.get("end_dummies", 1))) if bit is not None)
    hand = {}
    for kind in ("n", "p"):
        table = tables.load("tt", f"{kind}mos")
        values = point[kind]
        bulk = values["vsb"] if kind == "n" else 0.0
        gate = units * GAIN[f"unit_{kind}"]["w"] * table.at(GAIN[f"unit_{kind}"]["l"], values["vgs"], values["vds"], bulk)["cgg"]
        coupling = mim(GAIN[f"coupling_{kind}"]["c"])
        hand[kind] = coupling / (coupling + gate)
        print(f"{kind}MOS: {units} units, gate {gate * 1e15:.1f} fF, coupling {coupling * 1e15:.1f} fF, a by hand {hand[kind]:.3f}")

    # the AC run of the whole tap at code +63
    lines = ["* gate drive", *header(TT), design.spice(POINT, whole=True).strip(),
             f".include {wells}", "Xwells nx_p nx_n 0 tap_wells",
             "Vdd vdd 0 1.2", "Vin drive 0 dc 0 ac 1", "Edrive_p src_p 0 drive 0 0.5", "Edrive_n src_n 0 drive 0 -0.5",
             "Rsource_p src_p in_p 4.5", "Rsource_n src_n in_n 4.5",
             "Xtap in_p in_n nx_p nx_n out_p out_n sign b5 b4 b3 b2 b1 b0 vdd 0 tap",
             "Vreceiver receiver 0 0.6", "Rload_p out_p receiver 25", "Rload_n out_n receiver 25",
             "Vsign sign 0 0", *(f"Vb{bit} b{bit} 0 1.2" for bit in range(design.BITS)), ".control", "ac lin 1 1.95g 1.95g",
             "let a_n = abs((v(xtap.gn_p) - v(xtap.gn_n)) / (v(nx_p) - v(nx_n)))",
             "let a_p = abs((v(xtap.gp_p) - v(xtap.gp_n)) / (v(nx_p) - v(nx_n)))",
             'echo "a_n = $&a_n"', 'echo "a_p = $&a_p"', ".endc", ".end"]
    text = simulate(tmp_path / "ac", "drive", lines)
    for kind in ("n", "p"):
        simulated = float(re.search(rf"(?m)^a_{kind} = (\S+)$", text)[1])
        print(f"{kind}MOS: a from the AC run {simulated:.3f}, by hand {hand[kind]:.3f}")
        assert simulated >= 0.7, f"a_{kind} is below the plan's 0.7"
        assert simulated == pytest.approx(hand[kind], rel=0.10)


def rppd_ohms(size):
    """An rppd bar by the kit symbol's own expression: head over width plus the sheet over the drawn squares."""
    head, sheet, offset = 70.0e-6, 260.0, 6.0e-9
    width, length = size["w"] * 1e-6, size["l"] * 1e-6
    return head / width + sheet * length / (width + offset)


def test_chain_sign_at_code_63_against_hand_calculation(wells, nodeset, tmp_path):
    """Y(+63) = 63 H (a_n g_n + a_p g_p) at 100 MHz, positive: the tail-fed units invert, and sign 0 crosses
    the wires at the output. H is the follower chain at 100 MHz, k = C1 / (C1 + 4 C + C_gd) times about 0.95. Each
    gate network passes a = j w R Cc / (1 + j w R (Cc + Cg)) there, with Cg set so that a is 0.75 (NMOS) and 0.72
    (PMOS) in band."""
    point = operating_point(tmp_path / "op")
    attenuator, lattice = POINT["attenuator"], POINT["lattice"]
    c1, c = mim(attenuator["c1"]), mim(lattice["c"])
    chain = c1 / (c1 + 4 * c + 0.3e-15 * POINT["follower"]["device"]["w"]) * 0.95
    omega = 2 * math.pi * gain_measure.LOW_HZ
    drive = {}
    for kind, band in (("n", 0.75), ("p", 0.72)):
        coupling = GAIN[f"coupling_{kind}"]
        cc, ohms = mim(coupling["c"]), rppd_ohms(coupling["r"])
        gate = cc * (1 / band - 1)
        drive[kind] = abs(1j * omega * ohms * cc / (1 + 1j * omega * ohms * (cc + gate)))
    hand = 63 * chain * (drive["n"] * point["n"]["gm"] + drive["p"] * point["p"]["gm"])
    print(f"hand: H {chain:.3f}, a_n {drive['n']:.3f} and a_p {drive['p']:.3f} at 100 MHz, g_n {point['n']['gm'] * 1e6:.1f} uS, "
          f"g_p {point['p']['gm'] * 1e6:.1f} uS, Y(+63) = +{hand * 1e6:.0f} uS")

    # the codes bench itself, cut to code +63
    body = (ROOT / "benches" / "codes.sp").read_text().replace(WELLS, str(wells)).replace(NODESET, str(nodeset))
    body = re.sub(r"(?m)^foreach sgn 0 1$", "foreach sgn 0", body)
    body = re.sub(r"(?m)^ foreach mag [0-9 ]+$", " foreach mag 63", body)
    lines = body.splitlines()
    simulate(tmp_path / "codes", "codes", [lines[0], *header(TT), design.spice(POINT, whole=True).strip(), *lines[1:]])
    y, _ = gain_measure.read_codes(tmp_path / "codes" / "codes.txt", [(0, 63)])
    reading = y[gain_measure.LOW_HZ][(0, 63)]
    print(f"codes bench at +63 and 100 MHz: {reading.real * 1e6:.1f} {reading.imag * 1e6:+.1f}j uS, phase {math.degrees(math.atan2(reading.imag, reading.real)):.1f} deg")
    assert reading.real > 0, "the chain gives the wrong sign at code +63"
    assert abs(reading) == pytest.approx(hand, rel=0.35)


def device_values(tmp_path, names, quantities, sign, magnitude):
    """Operating-point values of the whole tap's devices at tt and one code, by (device, quantity)."""
    lines = ["* device values", *header(TT), design.spice(POINT, whole=True).strip(),
             "Vdd vdd 0 1.2", "Vin_p in_p 0 0", "Vin_n in_n 0 0",
             "Xtap in_p in_n nx_p nx_n out_p out_n sign b5 b4 b3 b2 b1 b0 vdd 0 tap",
             "Vreceiver receiver 0 0.6", "Rload_p out_p receiver 25", "Rload_n out_n receiver 25",
             f"Vsign sign 0 {1.2 * sign}", *(f"Vb{bit} b{bit} 0 {1.2 * ((magnitude >> bit) & 1)}" for bit in range(design.BITS)),
             ".control", "op"]
    probes = {(name, quantity): f"@n.xtap.x{name.lower()}.{BY_NAME[name].model.replace('sg13_', 'nsg13_')}[{quantity}]"
              for name in names for quantity in quantities}
    lines += [f"print {probe}" for probe in probes.values()] + [".endc", ".end"]
    text = simulate(tmp_path, "values", lines)
    found = {}
    for key, probe in probes.items():
        match = re.search(rf"(?m)^{re.escape(probe)} = (\S+)$", text)
        assert match, f"{probe} not printed"
        found[key] = float(match[1])
    return found


def node_capacitance(net, values):
    """Capacitance by hand from the MOS terminals on a net to the rest of the circuit: the intrinsic, junction and
    overlap parts of each drain or source, and for a steering PMOS, whose well is its source, also the drain
    junction and the gate-bulk capacitance."""
    total = 0.0
    for device in WHOLE:
        if not device.model.startswith("sg13_lv"):
            continue
        if device.nets["d"] == net:
            total += values[(device.name, "cdd")] + values[(device.name, "cjd")] + values[(device.name, "cgdol")]
        if device.nets["s"] == net:
            total += values[(device.name, "css")] + values[(device.name, "cjs")] + values[(device.name, "cgsol")]
            if device.nets["b"] == net:
                total += values[(device.name, "cjd")] + values[(device.name, "cgb")]
    return total


def rhigh_ohm(size):
    """rhigh chain as the kit sizes it: 1360 ohm per square of w - 0.04 um and 160 ohm um of ends per segment."""
    return size.get("segments", 1) * (160.0 / size["w"] + 1360.0 * size["l"] / (size["w"] - 0.04))


def test_sign_phase_at_code_1_against_hand_calculation(wells, nodeset, tmp_path):
    """Phase of Y / H at 1.95 GHz and code +1 by hand, from the follower output to the output current: the gate
    network's high-pass leads by atan(1 / (omega R (C + C_gate))), the b0 slice output lags by atan(omega (R_on +
    25 ohm) C_d) with R_on the closed transmission gate and C_d the capacitance on d0_p, and the output node lags by
    atan(omega 25 ohm C_out). The sign is +1, because the unit inverts and sign 0 closes the crossed gates."""
    omega = 2 * math.pi * gain_measure.CARRIER_HZ
    units = sum(1 for bit in design.centroid_order(design.BITS, int(GAIN.get("end_dummies", 1))) if bit is not None)

    # steering sign from the logic
    closed = closed_gates(logic_levels(0, 1), 0, "P")
    steering = -1 if closed == ["C"] else 1
    chain = -1 * steering
    print(f"code +1 closes gate {closed} of slice 0, the unit inverts, so Y / H is {'positive' if chain > 0 else 'negative'}")

    # device values at code +1
    on_slice = [device.name for device in WHOLE if device.model.startswith("sg13_lv") and "d0_p" in (device.nets["d"], device.nets["s"])]
    on_output = [device.name for device in WHOLE if device.model.startswith("sg13_lv") and "out_n" in (device.nets["d"], device.nets["s"])]
    values = device_values(tmp_path / "op", sorted(set(on_slice + on_output)), ("gds", "cgg", "cdd", "css", "cjd", "cjs", "cgdol", "cgsol", "cgb"), 0, 1)

    # gate high-pass of each device type
    lead = {}
    for kind in ("n", "p"):
        probe = design.slice_probe(0, "p", kind)
        gate = units * sum(values[(probe, quantity)] for quantity in ("cgg", "cgsol", "cgdol"))
        coupling = mim(GAIN[f"coupling_{kind}"]["c"])
        rail = GAIN[f"coupling_{kind}"]["r"]
        resistance = rppd_ohms(rail) if rail.get("model", "rppd") == "rppd" else rhigh_ohm(rail)
        lead[kind] = math.degrees(math.atan(1 / (omega * resistance * (coupling + gate))))
        print(f"{kind}MOS gate network: R {resistance:.0f} ohm, C {coupling * 1e15:.1f} fF, gate {gate * 1e15:.1f} fF, lead {lead[kind]:.3f} deg")

    # slice output and output node poles
    gate_on = 1 / (values[("MSC0PN", "gds")] + values[("MSC0PP", "gds")])
    slice_c = node_capacitance("d0_p", values)
    output_c = node_capacitance("out_n", values)
    slice_lag = math.degrees(math.atan(omega * (gate_on + 25) * slice_c))
    output_lag = math.degrees(math.atan(omega * 25 * output_c))
    hand = (sum(lead.values()) / 2 - slice_lag - output_lag) + (0 if chain > 0 else 180)
    print(f"slice output: R_on {gate_on:.0f} ohm, C_d {slice_c * 1e15:.1f} fF, lag {slice_lag:.1f} deg; "
          f"output node: C_out {output_c * 1e15:.0f} fF, lag {output_lag:.1f} deg; by hand {hand:.1f} deg")

    # the codes bench cut to code +1
    body = (ROOT / "benches" / "codes.sp").read_text().replace(WELLS, str(wells)).replace(NODESET, str(nodeset))
    body = re.sub(r"(?m)^foreach sgn 0 1$", "foreach sgn 0", body)
    body = re.sub(r"(?m)^ foreach mag [0-9 ]+$", " foreach mag 1", body)
    lines = body.splitlines()
    simulate(tmp_path / "codes", "codes", [lines[0], *header(TT), design.spice(POINT, whole=True).strip(), *lines[1:]])
    y, h = gain_measure.read_codes(tmp_path / "codes" / "codes.txt", [(0, 1)])
    carrier = gain_measure.CARRIER_HZ
    bench = gain_measure.phase_to_cell(y[carrier][(0, 1)], h[carrier][(0, 1)])
    print(f"codes bench: Y / H at +1 and 1.95 GHz {bench:.1f} deg, stray {gain_measure.stray(y[carrier][(0, 1)], h[carrier][(0, 1)]):.1f} deg")
    assert gain_measure.absolute_sign(y[carrier][(0, 1)], h[carrier][(0, 1)]) == chain
    assert abs((bench - hand + 180) % 360 - 180) < 10, "the phase at +1 lies more than 10 degrees from the hand calculation"
