"""Clock-to-storage coupling table"""

import argparse
import os
import re
import sys
from pathlib import Path

CELL = "dual_memory"
CLOCKS = ("samp_a", "samp_a_n", "samp_b", "samp_b_n", "in_a", "in_b", "read_a", "read_b", "park")
STORES = ("store_a", "store_b")
LIMIT_AF = 20.0

# Edges of each cell's own clocks after its sampling ends, with their signs
OWN_EDGES = {
    "a": (("samp_a", -1), ("samp_a_n", 1), ("in_a", -1), ("read_a", 1)),
    "b": (("samp_b", -1), ("samp_b_n", 1), ("in_b", -1), ("read_b", 1)),
}

# SPICE scale suffixes, longest first
SCALES = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9),
          ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?")


class NetlistError(ValueError):
    """An extracted netlist that can't be read whole."""


def value(text):
    """A SPICE number with an optional scale suffix, in farads."""
    lowered = text.lower()
    match = NUMBER.match(lowered)
    if match is None:
        raise ValueError(f"not a number: {text!r}")
    rest = lowered[match.end():]
    if not rest:
        return float(match.group(0))
    for suffix, scale in SCALES:
        if rest == suffix:
            return float(match.group(0)) * scale
    raise ValueError(f"unknown suffix in {text!r}")


def net(node):
    """The net that a node belongs to, where NET__* are pieces of NET."""
    return node.lstrip("\\").split("__", 1)[0]


def logical_lines(text):
    """Lines with their continuations joined, each with the number of its first line."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:].strip())
        else:
            joined.append((number, stripped))
    return joined


def cell_lines(text, cell):
    """The lines of one subcircuit, or of the whole file when it holds none."""
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for _, line in lines):
        return lines
    inside = False
    found = []
    for number, line in lines:
        words = line.lower().split()
        if words[:1] == [".subckt"] and len(words) > 1 and words[1] == cell.lower():
            inside = True
        elif words[:1] == [".ends"] and inside:
            return found
        elif inside:
            found.append((number, line))
    raise NetlistError(f"no whole subcircuit {cell} in the netlist")


def capacitors(text, cell=CELL):
    """Every capacitor of the cell as (net, net, farads); any C line that can't be read fails."""
    found = []
    nodes = set()
    for number, line in cell_lines(text, cell):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        nodes.update(net(word) for word in words[1:] if "=" not in word)
        if line[0] not in "cC":
            continue
        if len(words) != 4:
            raise NetlistError(f"line {number}: capacitor line not understood: {line}")
        try:
            farads = value(words[3])
        except ValueError as error:
            raise NetlistError(f"line {number}: capacitor line not understood: {line} ({error})") from error
        found.append((net(words[1]), net(words[2]), farads))
    return found, nodes


def table(found, nodes):
    """Clock-to-storage coupling in aF, summed per pair of nets."""
    for name in STORES + CLOCKS:
        if name not in nodes:
            raise NetlistError(f"net {name} not found in the netlist")
    pairs = {}
    for first, second, farads in found:
        for clock, store in ((first, second), (second, first)):
            if clock in CLOCKS and store in STORES:
                pairs[(clock, store)] = pairs.get((clock, store), 0.0) + farads * 1e18
    for store in STORES:
        if not any(key[1] == store for key in pairs):
            raise NetlistError(f"storage net {store} has no coupling to any clock")
    return pairs


def own_sums(pairs):
    """Signed sum of each cell's own edges after its sampling ends, in aF."""
    return {cell: sum(sign * pairs.get((clock, f"store_{cell}"), 0.0) for clock, sign in edges)
            for cell, edges in OWN_EDGES.items()}


def report(pairs, sums):
    """The table and the figures as printed lines."""
    lines = [f"{'clock':<10} {'store_a aF':>11} {'store_b aF':>11}"]
    for clock in CLOCKS:
        cells = [f"{pairs[(clock, store)]:>11.3f}" if (clock, store) in pairs else f"{'none':>11}"
                 for store in STORES]
        lines.append(f"{clock:<10} " + " ".join(cells))
    for cell, edges in OWN_EDGES.items():
        terms = " ".join(f"{'+' if sign > 0 else '-'}{clock}" for clock, sign in edges)
        lines.append(f"own edges of cell {cell.upper()}: {terms} gives {sums[cell]:.3f} aF")
    difference = sums["a"] - sums["b"]
    verdict = "within" if abs(difference) <= LIMIT_AF else "above"
    lines.append(f"own-edge difference A minus B: {difference:.3f} aF, {verdict} the {LIMIT_AF:g} aF budget")
    lines.append(f"own_sum_a_af = {sums['a']:.4f}")
    lines.append(f"own_sum_b_af = {sums['b']:.4f}")
    lines.append(f"own_difference_signed_af = {difference:.4f}")
    lines.append(f"own_difference_af = {abs(difference):.4f}")
    return lines


def read(path, cell=CELL):
    """The coupling table and own sums of an extracted netlist file."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no extracted netlist at {path}")
    found, nodes = capacitors(path.read_text(), cell)
    pairs = table(found, nodes)
    return pairs, own_sums(pairs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m baymem.checks.coupling",
                                     description="Print the clock-to-storage coupling table of an extracted netlist.")
    parser.add_argument("netlist", nargs="?", help="extracted netlist, $SIGNOFF_NETLIST by default")
    parser.add_argument("--cell", default=CELL)
    arguments = parser.parse_args(argv)

    # Take the netlist that signoff simulates unless one is named
    path = arguments.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("coupling: no netlist named and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 2
    print(f"coupling: reading {path}, cell {arguments.cell}")

    # Sum and print
    try:
        pairs, sums = read(path, arguments.cell)
    except NetlistError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(pairs, sums)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
