"""Cell gain by hand"""

import argparse
import math
import numbers
import shutil
import sys
from collections import namedtuple
from pathlib import Path

from . import corners, design, model, spice, tables
from .measure import GAIN_HZ

RUNS = Path("build/cell_gain")

# Inputs in SI units, per side: C1, the lattice R and C, the shunt capacitance and leak at node a,
# the element shunts at o, the follower, the drain of MS, the well, and the gain stage's coupling
# capacitors CN and CP with the capacitance and conductance at their gate nodes (rail resistor and units)
POSITIVE = ("c1", "r", "c", "gm", "cn", "cp")
NONNEGATIVE = ("a_f", "a_s", "o_f", "gds", "cgs", "cgd", "csd", "source_f", "source_s", "well_f", "gn_f", "gn_s", "gp_f", "gp_s")
INPUTS = POSITIVE + NONNEGATIVE

Gain = namedtuple("Gain", "attenuator lattice follower cell load next_input")


class CellGainError(ValueError):
    pass


def checked(values):
    """The inputs as floats, refusing a missing, unknown, non-numeric or out-of-range one."""
    unknown = sorted(set(values) - set(INPUTS))
    if unknown:
        raise CellGainError(f"unknown input {', '.join(map(str, unknown))}")
    found = {}
    for name in INPUTS:
        if name not in values:
            raise CellGainError(f"no value for {name}")
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise CellGainError(f"{name} must be a finite number, got {value!r}")
        if value < 0 or (value == 0 and name in POSITIVE):
            raise CellGainError(f"{name} must be {'positive' if name in POSITIVE else 'zero or positive'}, got {value!r}")
        found[name] = float(value)
    return found


def follower_gain(omega, values, load):
    """nx against o, drain on vss and bulk on source, into the admittance load on nx."""
    gate_source = 1j * omega * values["cgs"]
    return (values["gm"] + gate_source) / (values["gm"] + values["gds"] + gate_source + load)


def lattice_gain(omega, values, follower):
    """o against a with a_n = -a: the lattice all-pass, loaded at o by the follower's input and the element shunts."""
    tau = values["r"] * values["c"]

    # The follower bootstraps its gate-source capacitance, so only 1 - F of it loads o.
    load = 1j * omega * (values["o_f"] + values["cgd"] + values["cgs"] * (1 - follower))
    return (1 - 1j * omega * tau) / (1 + 1j * omega * tau + values["r"] * load)


def attenuator_gain(omega, values, lattice):
    """a against the input: C1 into node a's own admittance and the current that the lattice draws."""
    drawn = (1 - lattice) / values["r"] + 1j * omega * values["c"] * (1 + lattice)
    series = 1j * omega * values["c1"]
    return series / (series + values["a_s"] + 1j * omega * values["a_f"] + drawn)


def gate_admittance(omega, values):
    """Each coupling capacitor in series with its gate node's own admittance."""
    total = 0
    for kind in ("n", "p"):
        series = 1j * omega * values[f"c{kind}"]
        node = values[f"g{kind}_s"] + 1j * omega * values[f"g{kind}_f"]
        total += series * node / (series + node)
    return total


def stage(omega, values, load):
    follower = follower_gain(omega, values, load)
    lattice = lattice_gain(omega, values, follower)
    return attenuator_gain(omega, values, lattice), lattice, follower


def hand_gain(values, frequency=GAIN_HZ):
    """Attenuator, lattice and follower gain of the first tap of the delay bench, and their product."""
    values = checked(values)
    if isinstance(frequency, bool) or not isinstance(frequency, numbers.Real) or not math.isfinite(frequency) or frequency <= 0:
        raise CellGainError(f"the frequency must be a positive number, got {frequency!r}")
    omega = 2 * math.pi * frequency

    # sum the load that every follower output carries
    own = values["source_s"] + 1j * omega * (values["csd"] + values["source_f"] + values["well_f"]) + gate_admittance(omega, values)

    # The second tap's output carries no further tap, so it is solved first and its input then loads the first tap.
    far, _, _ = stage(omega, values, own)
    next_input = 1j * omega * values["c1"] * (1 - far)
    load = own + next_input
    attenuator, lattice, follower = stage(omega, values, load)
    return Gain(attenuator, lattice, follower, attenuator * lattice * follower, load, next_input)


def device_deck(point, corner, values, kit=None):
    """MF driven at its gate and at its source, and MS driven at its drain, each at the cell's operating point."""
    found = {device.name: device for device in design.devices(point)}

    def instance(name, device, nodes):
        return " ".join([f"X{name}", *nodes, found[device].model, *(f"{key}={value}" for key, value in found[device].params.items())])

    gate, source, bias = values["v(xtap.o_p)"], values["v(nx_p)"], values["v(xtap.vbp)"]
    lines = [f"* follower and current source at {corner['name']}", ".option num_threads=1", *model.library_lines(corner, kit)]
    lines += [
        f"Vgate_g gate_g 0 dc {gate:.9g} ac 1",
        f"Vsource_g source_g 0 dc {source:.9g}",
        instance("follower_g", "MFP", ("0", "gate_g", "source_g", "source_g")),
        f"Vgate_s gate_s 0 dc {gate:.9g}",
        f"Vsource_s source_s 0 dc {source:.9g} ac 1",
        instance("follower_s", "MFP", ("0", "gate_s", "source_s", "source_s")),
        f"Vsupply supply 0 dc {corner['vdd']}",
        f"Vbias bias 0 dc {bias:.9g}",
        f"Vdrain drain 0 dc {source:.9g} ac 1",
        instance("current_source", "MSP", ("drain", "bias", "supply", "supply")),
    ]
    probes = ["@n.xfollower_g.nsg13_lv_pmos[ids]", "@n.xcurrent_source.nsg13_lv_pmos[ids]"]
    measures = {
        "y_gg": "-i(vgate_g)",
        "y_sg": "-i(vsource_g)",
        "y_gs": "-i(vgate_s)",
        "y_ss": "-i(vsource_s)",
        "y_dd": "-i(vdrain)",
    }
    lines += [".control", "op", *(f"print {probe}" for probe in probes), f"ac lin 1 {model.FREQUENCY_HZ:g} {model.FREQUENCY_HZ:g}"]
    for name, current in measures.items():
        lines += [f"let {name}_re = real({current})", f"let {name}_im = imag({current})", f"print {name}_re {name}_im"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", probes, list(measures)


def kit_devices(point, corner, values, folder, kit=None):
    """gm, gds and capacitances of MF and the drain of MS from the kit's own devices of the drawn size."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(kit or model.kit_root()) / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    deck, probes, measures = device_deck(point, corner, values, kit)
    (folder / "devices.sp").write_text(deck)
    printed, admittances = model.parse_kit(spice.run(folder, "devices.sp", CellGainError), probes, measures)

    # Refuse a probe whose devices do not carry the cell's own current, because its capacitances would be at another bias.
    for probe, cell in zip(probes, ("@n.xtap.xmfp.nsg13_lv_pmos[ids]", "@n.xtap.xmsp.nsg13_lv_pmos[ids]")):
        if not math.isclose(abs(printed[probe]), abs(values[cell]), rel_tol=0.01):
            raise CellGainError(f"{probe} carries {printed[probe]:.4g} A against {values[cell]:.4g} A in the cell at {corner['name']}")

    # The drain is on vss, so the gate-side cgs serves both nodes and the rest of each self admittance is cgd or csd.
    omega = 2 * math.pi * model.FREQUENCY_HZ
    gm = -admittances["y_sg"].real
    cgs = -admittances["y_gs"].imag / omega
    return {
        "gm": gm,
        "gds": admittances["y_ss"].real - gm,
        "cgs": cgs,
        "cgd": admittances["y_gg"].imag / omega - cgs,
        "csd": admittances["y_ss"].imag / omega - cgs,
        "source_f": admittances["y_dd"].imag / omega,
        "source_s": admittances["y_dd"].real,
    }


def table_devices(point, corner, values, table_folder=model.TABLES):
    """The same values from the gm/ID tables, whose device is one finger of 10 um."""
    source = model.follower(point, corner, values, table_folder, "schematic")
    return {
        "gm": source.gm,
        "gds": source.gds,
        "cgs": float(source.cgs),
        "cgd": float(source.cgd),
        "csd": float(source.csd),
        "source_f": float(source.source_cdd),
        "source_s": source.source_gds,
    }


def kit_values(point, corner, folder, wells=model.WELLS, devices="kit", table_folder=model.TABLES):
    """The hand formula's inputs from the kit's elements, well and devices at one corner."""
    values, admittances = model.run_kit(point, corner, folder, wells)
    parts = model.elements(admittances)
    if devices == "kit":
        found = kit_devices(point, corner, values, folder)
    elif devices == "tables":
        found = table_devices(point, corner, values, table_folder)
    else:
        raise CellGainError(f"devices {devices!r} is neither kit nor tables")
    if not parts["r"].conductance > 0:
        raise CellGainError(f"the lattice resistor reads {parts['r'].conductance!r} S at {corner['name']}")
    c1, rb, r, c = (parts[name] for name in ("c1", "rb", "r", "c"))

    # The kit's cap_cmim has no plate shunt, so only the series part of CN and CP is taken.
    gates = {}
    omega = 2 * math.pi * model.FREQUENCY_HZ
    for kind, (coupling, rail) in model.GATE_TYPES.items():
        coupling, rail = parts[coupling], parts[rail]
        gate = complex(model.series_admittance(parts[f"gate_{kind}"], model.FREQUENCY_HZ))
        if max(abs(coupling.shunt_first), abs(coupling.shunt_second), abs(coupling.conductance) / omega) > 1e-3 * coupling.capacitance:
            raise CellGainError(f"C{kind.upper()} reads a shunt or a loss at {corner['name']}, which the hand formula leaves out")
        gates[f"c{kind}"] = coupling.capacitance
        gates[f"g{kind}_f"] = rail.shunt_first + gate.imag / omega
        gates[f"g{kind}_s"] = rail.leak_first + gate.real
    return {
        "c1": c1.capacitance,
        "r": 1 / r.conductance,
        "c": c.capacitance,
        "a_f": rb.shunt_first + c1.shunt_second + r.shunt_first + c.shunt_first,
        "a_s": rb.leak_first,
        "o_f": r.shunt_second + c.shunt_second,
        **found,
        "well_f": admittances["y_well_p"].imag / (2 * math.pi * model.FREQUENCY_HZ),
        **gates,
    }


def summary(values, gain):
    """Two lines of the inputs and the three gains."""
    omega = 2 * math.pi * GAIN_HZ
    return (f"C1 {values['c1'] * 1e15:.2f} fF, node a {values['a_f'] * 1e15:.2f} fF and {values['a_s'] * 1e6:.1f} uS, "
            f"R {values['r']:.1f} ohm, C {values['c'] * 1e15:.2f} fF, node o {values['o_f'] * 1e15:.2f} fF, "
            f"gm {values['gm'] * 1e3:.3f} mS, gds {values['gds'] * 1e3:.3f} mS, cgs {values['cgs'] * 1e15:.1f} fF, "
            f"cgd {values['cgd'] * 1e15:.1f} fF, csd {values['csd'] * 1e15:.1f} fF, MS drain {values['source_f'] * 1e15:.1f} fF "
            f"and {values['source_s'] * 1e6:.1f} uS, well {values['well_f'] * 1e15:.1f} fF, "
            f"CN {values['cn'] * 1e15:.1f} fF into {values['gn_f'] * 1e15:.1f} fF and {values['gn_s'] * 1e6:.1f} uS, "
            f"CP {values['cp'] * 1e15:.1f} fF into {values['gp_f'] * 1e15:.1f} fF and {values['gp_s'] * 1e6:.1f} uS\n"
            f"gain stage {gate_admittance(omega, values).real * 1e3:.3f} mS and {gate_admittance(omega, values).imag / omega * 1e15:.1f} fF, "
            f"next tap's input {gain.next_input.imag / omega * 1e15:.1f} fF, load on nx {gain.load.real * 1e3:.3f} mS "
            f"and {gain.load.imag / omega * 1e15:.1f} fF, attenuator {abs(gain.attenuator):.4f}, lattice {abs(gain.lattice):.4f}, "
            f"follower {abs(gain.follower):.4f}, cell gain {abs(gain.cell):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m densetap.cell_gain", description="cell gain at 1.95 GHz by hand from the kit's element values")
    parser.add_argument("--corner", action="append", help="one corner, repeatable; tt by default")
    parser.add_argument("--devices", default="kit", choices=("kit", "tables"), help="MF and MS from the kit's own devices or from the gm/ID tables")
    args = parser.parse_args(argv)
    names = args.corner or ["tt"]
    try:
        table = {corner["name"]: corner for corner in corners.corners()}
        unknown = sorted(set(names) - set(table))
        if unknown:
            raise CellGainError(f"no corner named {', '.join(unknown)}")
        point = design.load()
        for name in names:
            values = kit_values(point, table[name], RUNS / name, devices=args.devices)
            for line in summary(values, hand_gain(values)).splitlines():
                print(f"{name}: {line}", flush=True)
    except (CellGainError, model.ModelError, tables.TableError, corners.CornerError) as error:
        print(f"cell_gain: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
