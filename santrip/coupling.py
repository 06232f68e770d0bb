"""Bitline coupling from the extracted column."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

from . import netlist

STATIC_NETS = ("vss", "vdd", "vddsa")
LIMIT = 0.05


class CouplingError(Exception):
    pass


def parse_value(text):
    """Return a SPICE number such as 1.5e-15 or 1.5f as a float."""
    suffixes = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    try:
        return float(text)
    except ValueError:
        pass
    for suffix, scale in suffixes.items():
        if text.endswith(suffix):
            return float(text[:-1]) * scale
    raise CouplingError(f"cannot read the capacitance {text!r}")


def wiring_capacitors(netlist_text, cell):
    """Return (net_a, net_b, farad) for every capacitor card inside the subcircuit `cell`."""
    try:
        _, body = netlist.subcircuit(netlist_text, cell)
    except netlist.NetlistError as error:
        raise CouplingError(str(error)) from None
    capacitors = []
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise CouplingError(f"a capacitor needs two nets and a value: {line}")
        capacitors.append((words[1].lower(), words[2].lower(), parse_value(words[3])))
    if not capacitors:
        raise CouplingError(f"subcircuit {cell} holds no wiring capacitance")
    return capacitors


def coupling(capacitors, net):
    """Return {other net: farad} for every capacitor that touches `net`."""
    shares = defaultdict(float)
    for first, second, value in capacitors:
        if first == net and second != net:
            shares[second] += value
        elif second == net and first != net:
            shares[first] += value
    if not shares:
        raise CouplingError(f"no wiring capacitance touches {net}")
    return dict(shares)


def report(shares, net, limit=LIMIT, static=STATIC_NETS):
    """Return the table lines and the nets that are not static yet exceed `limit` of the total."""
    total = sum(shares.values())
    lines = [f"coupling: {net} carries {total * 1e15:.2f} fF of wiring capacitance",
             "| Net | fF | Share |", "|---|---|---|"]
    over = []
    for other, value in sorted(shares.items(), key=lambda item: -item[1]):
        share = value / total
        lines.append(f"| {other} | {value * 1e15:.3f} | {100 * share:.1f}% |")
        if share > limit and other not in static:
            over.append(other)
    return lines, over


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path, help="extracted netlist, from signoff extract")
    parser.add_argument("--cell", default="santrip_column")
    parser.add_argument("--net", default="rbl")
    args = parser.parse_args(argv)
    try:
        capacitors = wiring_capacitors(args.netlist.read_text(), args.cell.lower())
        lines, over = report(coupling(capacitors, args.net.lower()), args.net.lower())
    except (OSError, CouplingError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if over:
        print(f"coupling: over {100 * LIMIT:.0f}% and not static: {', '.join(over)}")
    else:
        print(f"coupling: only static nets exceed {100 * LIMIT:.0f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
