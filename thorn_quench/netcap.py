"""Wiring capacitance per net from an extracted netlist: each net's total and its largest couplings.

Usage: python3 -m thorn_quench.netcap build/extracted/pixel_stack.spice anode0 anode_replica bias
       python3 -m thorn_quench.netcap NETLIST --pair anode0 bias
"""

import argparse
import re
import sys
from collections import defaultdict

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def value(word):
    """A SPICE number with an optional scale suffix, in SI units."""
    match = NUMBER.match(word.lower())
    if not match:
        raise ValueError(f"not a number: {word!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def statements(text):
    """Lines with their continuations joined, comments dropped, each with its first line number."""
    joined = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and joined:
            joined[-1][1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append([number, line])
    return joined


def capacitors(text):
    """Every capacitor as (net, net, farads)."""
    found = []
    for number, line in statements(text):
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4 or "=" in words[3]:
            raise ValueError(f"line {number}: a capacitor needs two nets and a value: {line.strip()!r}")
        try:
            farads = value(words[3])
        except ValueError as error:
            raise ValueError(f"line {number}: {error}") from None
        found.append((words[1], words[2], farads))
    return found


def totals(caps):
    """Each net's wiring capacitance, to ground and to every other net."""
    total = defaultdict(float)
    for a, b, farads in caps:
        if a != b:
            total[a] += farads
            total[b] += farads
    return dict(total)


def couplings(caps, net):
    """The capacitance between net and each other net."""
    found = defaultdict(float)
    for a, b, farads in caps:
        if a == net and b != net:
            found[b] += farads
        elif b == net and a != net:
            found[a] += farads
    return dict(found)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="*")
    parser.add_argument("--pair", nargs=2, action="append", default=[], metavar=("A", "B"))
    parser.add_argument("--largest", type=int, default=4, help="couplings printed per net")
    args = parser.parse_args(argv)
    with open(args.netlist) as handle:
        caps = capacitors(handle.read())
    total = totals(caps)
    for net in args.nets:
        if net not in total:
            print(f"{net}: no capacitor in the netlist", file=sys.stderr)
            return 1
        near = sorted(couplings(caps, net).items(), key=lambda item: -item[1])[: args.largest]
        listed = ", ".join(f"{other} {farads * 1e15:.2f}" for other, farads in near)
        print(f"{net} = {total[net] * 1e15:.2f} fF ({listed})")
    for a, b in args.pair:
        print(f"{a} to {b} = {couplings(caps, a).get(b, 0.0) * 1e15:.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
