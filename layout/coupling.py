"""Coupling of each differential pair to the clocks, nbias and vdd in an extracted netlist."""

import re
import sys

PAIRS = [("vip", "vin"), ("pre_p", "pre_n"), ("master_p", "master_n"),
         ("slave_p", "slave_n"), ("source_a", "source_b")]
AGGRESSORS = ["lclk", "lclkb", "nbias", "vdd"]
ABSOLUTE_FF = 0.2
RELATIVE = 0.10

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)f?$")


class NetlistError(ValueError):
    """An extracted netlist that cannot be read."""


def farads(text, line):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"capacitance is not a number in {line!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read(lines):
    """Coupling in fF between every two nets, and every net named in the netlist."""
    coupling, nets = {}, set()
    in_subckt = False
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            in_subckt = True
            nets.update(fields[2:])
            continue
        if keyword == ".ends":
            in_subckt = False
            continue
        if keyword.startswith("c"):
            if len(fields) < 4 or "=" in fields[1] or "=" in fields[2]:
                raise NetlistError(f"line {number}: capacitor without two nets and a value: {line!r}")
            first, second = fields[1], fields[2]
            value = farads(fields[3], line) * 1e15
            nets.update((first, second))
            key = frozenset((first, second))
            coupling[key] = coupling.get(key, 0.0) + value
        elif keyword.startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field]
            if len(nodes) < 2:
                raise NetlistError(f"line {number}: instance without nets: {line!r}")
            nets.update(nodes[:-1])
        elif keyword.startswith((".", "+", "r", "m", "d")):
            continue
        else:
            raise NetlistError(f"line {number}: unknown element: {line!r}")
    if not coupling:
        raise NetlistError("no capacitors in the netlist")
    if in_subckt:
        raise NetlistError("netlist ends inside its subcircuit")
    return coupling, nets


def total(coupling, net):
    return sum(value for key, value in coupling.items() if net in key and len(key) == 2)


def matched(first, second):
    difference = abs(first - second)
    return difference <= ABSOLUTE_FF or difference <= RELATIVE * max(first, second)


def table(coupling, nets, pairs=PAIRS, aggressors=AGGRESSORS):
    """One row a pair and aggressor: (pair, aggressor, fF on each twin, matched)."""
    rows = []
    for pair in pairs:
        for net in pair:
            if net not in nets:
                raise NetlistError(f"net {net} is not in the netlist")
        for aggressor in aggressors:
            values = [coupling.get(frozenset((net, aggressor)), 0.0) for net in pair]
            rows.append((pair, aggressor, values, matched(*values)))
    return rows


def report(rows, coupling):
    lines = [f"{'pair':<20} {'to':<6} {'first fF':>9} {'second fF':>9}  match"]
    for pair, aggressor, (first, second), ok in rows:
        lines.append(f"{pair[0] + '/' + pair[1]:<20} {aggressor:<6} {first:9.3f} {second:9.3f}  "
                     f"{'yes' if ok else 'NO'}")
    lines.append("")
    lines.append(f"{'net':<10} {'wiring fF':>9}")
    for pair in dict.fromkeys(pair for pair, *_ in rows):
        for net in pair:
            lines.append(f"{net:<10} {total(coupling, net):9.2f}")
    return lines


def main(argv):
    if len(argv) != 1:
        print("usage: coupling.py EXTRACTED", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as handle:
            coupling, nets = read(handle.readlines())
        rows = table(coupling, nets)
    except (OSError, NetlistError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 2
    print("\n".join(report(rows, coupling)))
    differ = [row for row in rows if not row[3]]
    print(f"\npairs_matched = {len(rows) - len(differ)} of {len(rows)}")
    return 1 if differ else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
