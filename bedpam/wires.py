"""Wiring capacitance of each net of an extracted netlist, for the schematic's wire-load estimates.

Every capacitor of the extraction counts in full on both of its nets, to whatever it couples,
so a net's figure is the load that its driver sees with its neighbours held still. The cw_
capacitors of spice/core.spice and of the leaf schematics are these figures, rounded, for the
nets named there.
"""

import argparse
import collections
import pathlib
import sys

from bedpam.merge import NetlistError, number, statements


def net_capacitance(text):
    """{net: farads} summed over every capacitor of a flat netlist."""
    totals = collections.defaultdict(float)
    for line in statements(text):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise NetlistError(f"capacitor without a value: {line!r}")
        try:
            value = number(words[3])
        except ValueError as error:
            raise NetlistError(f"unreadable capacitor value: {line!r}") from error
        for net in words[1:3]:
            totals[net] += value
    return dict(totals)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="extracted netlist, e.g. build/extracted/core.spice")
    parser.add_argument("--min-ff", type=float, default=0.0, help="leave out nets below this (fF)")
    args = parser.parse_args(argv)
    try:
        totals = net_capacitance(pathlib.Path(args.netlist).read_text())
    except (OSError, NetlistError) as error:
        print(f"wires: {error}", file=sys.stderr)
        return 1
    if not totals:
        print(f"wires: {args.netlist}: no capacitor, so no extraction to read", file=sys.stderr)
        return 1
    for net in sorted(totals):
        if totals[net] * 1e15 >= args.min_ff:
            print(f"{net} = {totals[net] * 1e15:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
