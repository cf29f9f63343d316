"""Symmetry of the extracted tap"""

import argparse
import math
import sys
from collections import defaultdict, namedtuple
from pathlib import Path

import yaml

from . import design

NETLIST = Path("build/signoff/tap/netlists/tap.spice")
PAIRS = ("in", "a", "o", "nx")
MATCH = 0.02
BIAS_LIMIT_F = 1e-15
GROUND = "0"
SIGNAL_GROUPS = ("attenuator_", "lattice_", "follower_")
BIAS_GROUPS = ("bias", "decap")

# A row is judged on its own only when its larger side reaches 1 % of the larger total of
# its pair, because a smaller row, even wholly one-sided, moves the balance of the pair by
# half the bound at most. The rows under the floor are judged together instead, on the sum
# of their differences without sign, against 2 % of the larger total. They always stay in
# the total, which is judged in full.
FLOOR = 0.01

# Compare with a relative margin, because a sum of many small values can land a rounding
# error just past a limit that it meets exactly.
ROUNDING = 1e-9

# Nets that the extraction could not name, such as the inner joints of a resistor column, which carry no
# label because the kit's KLayout LVS deck would take a labelled net for a port. Each side's couplings to
# them are judged together as one row, and a signal net's coupling to any one of them is held to the bias
# bound, because such a net cannot be told from a bias net.
UNNAMED = "(unnamed)"

Row = namedtuple("Row", "net p n")
Pair = namedtuple("Pair", "name p_net n_net rows small floor total_p total_n")


class SymmetryError(ValueError):
    pass


def net_of(node):
    return node.split("__", 1)[0]


def mirror(net):
    if net.endswith("_p"):
        return net[:-2] + "_n"
    if net.endswith("_n"):
        return net[:-2] + "_p"
    return net


def _farads(word, where):
    try:
        value = float(word)
    except ValueError:
        raise SymmetryError(f"{where}: capacitor value {word!r} is not a number in farads") from None
    if not math.isfinite(value):
        raise SymmetryError(f"{where}: capacitor value {word!r} is not finite")
    if value < 0:
        raise SymmetryError(f"{where}: capacitor value {word} is negative")
    return value


def read_couplings(path):
    """Capacitance between every two nets of the extracted tap, in farads, both ways round."""
    return read_netlist(path)[0]


def read_netlist(path):
    """Couplings as read_couplings gives them, and the nets that the extraction marks floating
    (a resistor to node 0) and that reach no device terminal."""
    path = Path(path)
    if not path.is_file():
        raise SymmetryError(f"{path}: no such file")
    couplings = defaultdict(lambda: defaultdict(float))
    terminals, marked = set(), set()
    state = "before"
    previous = None

    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{path}:{number}"
        head = words[0].lower()

        # subcircuit frame
        if head == ".subckt":
            if state != "before":
                raise SymmetryError(f"{where}: a second .subckt")
            if len(words) < 2 or words[1] != "tap":
                raise SymmetryError(f"{where}: the subcircuit is {' '.join(words[1:2]) or 'unnamed'}, not tap")
            state = "inside"
            previous = head
            continue
        if head == ".ends":
            if state != "inside" or words[1:] not in ([], ["tap"]):
                raise SymmetryError(f"{where}: unexpected {line.strip()!r}")
            state = "after"
            continue
        if state != "inside":
            raise SymmetryError(f"{where}: {line.strip()!r} lies outside .subckt tap")

        # devices, wire resistors and their continuation lines
        if head.startswith("+"):
            if previous != "x":
                raise SymmetryError(f"{where}: a continuation line may only follow a device line")
            continue
        previous = head[0]
        if head[0] == "x":
            named = [index for index, word in enumerate(words) if "=" not in word]
            if len(named) < 3:
                raise SymmetryError(f"{where}: a device line without nodes and a model: {line.strip()!r}")
            terminals |= {net_of(node) for node in words[1:named[-1]]}
            continue
        if head[0] not in "rc" or len(words) != 4:
            raise SymmetryError(f"{where}: not a device, a resistor or a capacitor of four words: {line.strip()!r}")
        nets = [net_of(node) for node in words[1:3]]
        if not all(nets):
            raise SymmetryError(f"{where}: a node without a net name: {line.strip()!r}")
        if head[0] == "r":
            try:
                float(words[3])
            except ValueError:
                raise SymmetryError(f"{where}: resistor value {words[3]!r} is not a number") from None
            if head.startswith("rfloat") and nets[1] == GROUND:
                marked.add(nets[0])
            continue

        # capacitors, dropping those inside one net
        value = _farads(words[3], where)
        first, second = nets
        if first != second:
            couplings[first][second] += value
            couplings[second][first] += value

    if state == "before":
        raise SymmetryError(f"{path}: no .subckt tap")
    if state == "inside":
        raise SymmetryError(f"{path}: no .ends, the netlist is cut short")
    return couplings, marked - terminals


def fold(couplings, net):
    """Take a floating net out of the network, putting in its place the series capacitance between each two
    of its neighbours, Ci Cj / sum(C), which is exact for a node that carries only capacitors."""
    neighbours = couplings.pop(net)
    total = sum(neighbours.values())
    for other in neighbours:
        del couplings[other][net]
    names = sorted(neighbours)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            if total > 0:
                share = neighbours[first] * neighbours[second] / total
                couplings[first][second] += share
                couplings[second][first] += share
    return total


def lump(couplings, nets):
    """Merge nets into the single net UNNAMED, dropping the couplings among them."""
    for net in nets:
        for other, value in couplings.pop(net).items():
            del couplings[other][net]
            if other not in nets:
                couplings[other][UNNAMED] += value
                couplings[UNNAMED][other] += value


def net_roles(devices):
    """Signal nets, bias nets and every net of the design."""
    signal, bias, known = set(), set(), set(design.PORTS)
    for device in devices:
        nets = set(device.nets.values())
        known |= nets
        if device.group.startswith(SIGNAL_GROUPS):
            signal |= nets
        elif device.group in BIAS_GROUPS:
            bias |= nets
        else:
            raise SymmetryError(f"device {device.name} is in group {device.group}, neither signal nor bias")
    return signal - {"vdd", "vss", "vbp"}, bias - {"vdd", "vss"}, known


def pair_figures(couplings, name):
    p_net, n_net = f"{name}_p", f"{name}_n"
    for net in (p_net, n_net):
        if not couplings.get(net):
            raise SymmetryError(f"pair {name}: net {net} has no capacitor to another net in the netlist")

    # rows keyed by the p side's neighbour
    others = set(couplings[p_net]) | {mirror(net) for net in couplings[n_net]}
    rows = [Row(net, couplings[p_net].get(net, 0.0), couplings[n_net].get(mirror(net), 0.0)) for net in others]
    rows.sort(key=lambda row: (-max(row.p, row.n), row.net))

    # split off the rows under the floor
    total_p, total_n = sum(row.p for row in rows), sum(row.n for row in rows)
    floor = FLOOR * max(total_p, total_n)
    small = [row for row in rows if max(row.p, row.n) < floor]
    return Pair(name, p_net, n_net, rows, small, floor, total_p, total_n)


def _past(value, limit):
    return value > limit * (1 + ROUNDING)


def _ff(value):
    return value * 1e15


def _fig(value):
    # Round before printing to avoid a -0.00 for a tiny negative difference.
    return f"{round(_ff(value), 2) + 0.0:8.2f}"


def pair_failures(pair):
    failures = []
    judged = [row for row in pair.rows if row not in pair.small]
    for label, p, n in [(f"row {_label(row.net)}", row.p, row.n) for row in judged] + [("total", pair.total_p, pair.total_n)]:
        larger = max(p, n)
        if _past(abs(p - n), MATCH * larger):
            failures.append(
                f"pair {pair.name}, {label}: p side {_ff(p):.3f} fF, n side {_ff(n):.3f} fF, "
                f"{_ff(abs(p - n)):.3f} fF apart, more than {MATCH:.0%} of {_ff(larger):.3f} fF"
            )
    spread = sum(abs(row.p - row.n) for row in pair.small)
    budget = MATCH * max(pair.total_p, pair.total_n)
    if _past(spread, budget):
        failures.append(
            f"pair {pair.name}, {len(pair.small)} rows under {_ff(pair.floor):.3f} fF: their differences add up to "
            f"{_ff(spread):.3f} fF, more than {MATCH:.0%} of the larger total {_ff(max(pair.total_p, pair.total_n)):.3f} fF"
        )
    return failures


def bias_couplings(couplings, signal, bias):
    """Largest coupling of each signal net of the netlist into a bias net, as (signal, bias, farads)."""
    found = []
    for net in sorted(signal & set(couplings)):
        into = [(value, other) for other, value in couplings[net].items() if other in bias]
        value, other = max(into, key=lambda item: (item[0], item[1])) if into else (0.0, None)
        found.append((net, other, value))
    found.sort(key=lambda item: (-item[2], item[0]))
    return found


def _label(net):
    return net if mirror(net) == net else f"{net}/{mirror(net)}"


def _verdict(value, limit):
    return "FAIL" if _past(value, limit) else "ok"


def pair_table(pair):
    width = max([len("other net"), len(f"small rows ({len(pair.small)})")] + [len(_label(row.net)) for row in pair.rows])
    lines = [f"pair {pair.name}: {pair.p_net} against {pair.n_net}"]
    lines.append(f"  {'other net':<{width}} {'p fF':>8} {'n fF':>8} {'diff fF':>8} {'limit fF':>8}")

    # one row per neighbour, the small ones marked
    for row in pair.rows:
        figures = f"  {_label(row.net):<{width}} {_fig(row.p)} {_fig(row.n)} {_fig(row.p - row.n)}"
        if row in pair.small:
            lines.append(f"{figures} {'-':>8}  small")
        else:
            limit = MATCH * max(row.p, row.n)
            lines.append(f"{figures} {_fig(limit)}  {_verdict(abs(row.p - row.n), limit)}")

    # small rows together, then the total
    budget = MATCH * max(pair.total_p, pair.total_n)
    spread = sum(abs(row.p - row.n) for row in pair.small)
    small_p, small_n = sum(row.p for row in pair.small), sum(row.n for row in pair.small)
    lines.append(
        f"  {f'small rows ({len(pair.small)})':<{width}} {_fig(small_p)} {_fig(small_n)} "
        f"{_fig(spread)} {_fig(budget)}  {_verdict(spread, budget)}"
    )
    lines.append(
        f"  {'total':<{width}} {_fig(pair.total_p)} {_fig(pair.total_n)} "
        f"{_fig(pair.total_p - pair.total_n)} {_fig(budget)}  {_verdict(abs(pair.total_p - pair.total_n), budget)}"
    )
    lines.append(f"  small rows lie under {_ff(pair.floor):.2f} fF ({FLOOR:.0%} of the larger total), their diff is the sum of |p - n|")
    return lines


def bias_table(found):
    lines = ["signal into bias, largest per signal net"]
    lines.append(f"  {'signal net':<12} {'bias net':<12} {'fF':>8} {'limit fF':>8}")
    for net, other, value in found:
        lines.append(f"  {net:<12} {other or '-':<12} {_fig(value)} {_fig(BIAS_LIMIT_F)}  {_verdict(value, BIAS_LIMIT_F)}")
    return lines


def check(path, devices):
    """Printed lines and failures of the symmetry check of one extracted netlist."""
    signal, bias, known = net_roles(devices)
    couplings, floating = read_netlist(path)
    lines, failures = [], []

    # Fold the floating conductors that carry no name, such as the body under a poly resistor's marker,
    # which the extraction gives a net of its own. A named floating net is left alone.
    folded = sorted(floating - known - {GROUND})
    for net in folded:
        lines.append(f"folded floating net {net}: {_ff(fold(couplings, net)):.3f} fF in all")
    if folded:
        lines.append("")

    # judge couplings into unnamed nets as into bias nets, then lump them
    unnamed = sorted(set(couplings) - known - {GROUND})
    for net in sorted(signal & set(couplings)):
        for other in unnamed:
            value = couplings[net].get(other, 0.0)
            if _past(value, BIAS_LIMIT_F):
                failures.append(f"signal net {net} couples {_ff(value):.3f} fF into unnamed net {other}, more than {_ff(BIAS_LIMIT_F):.2f} fF")
    if unnamed:
        lines.append(f"unnamed nets, judged together as {UNNAMED}: {', '.join(unnamed)}")
        lines.append("")
    lump(couplings, unnamed)
    pairs = [pair_figures(couplings, name) for name in PAIRS]

    # differential pairs
    for pair in pairs:
        lines += pair_table(pair) + [""]
        failures += pair_failures(pair)

    # signal into bias
    found = bias_couplings(couplings, signal, bias)
    lines += bias_table(found)
    for net in sorted(signal & set(couplings)):
        for other, value in sorted(couplings[net].items()):
            if other in bias and _past(value, BIAS_LIMIT_F):
                failures.append(f"signal net {net} couples {_ff(value):.3f} fF into bias net {other}, more than {_ff(BIAS_LIMIT_F):.2f} fF")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m densetap.symmetry", description="capacitive symmetry of the extracted tap")
    parser.add_argument("netlist", nargs="?", default=str(NETLIST), help=f"extracted netlist, {NETLIST} by default")
    args = parser.parse_args(argv)

    try:
        print(f"* design nets from {design.DESIGN.relative_to(design.ROOT)}", flush=True)
        devices = design.devices(design.load())
        print(f"* reading {args.netlist}", flush=True)
        lines, failures = check(args.netlist, devices)
    except (OSError, ValueError, KeyError, yaml.YAMLError) as error:
        print(f"symmetry: {error}", file=sys.stderr)
        return 2

    print("\n".join(lines))
    print()
    for failure in failures:
        print(f"FAIL {failure}")
    print(f"symmetry: {len(failures)} failures" if failures else "symmetry: pass", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
