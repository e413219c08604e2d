#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

import netlist

CELL = "ankercharge_core"
LINES = ("p1", "p1b", "p1a", "p2", "p2b", "p2a", "p2p", "p2pb", "p2n", "p2nb", "rsti", "rstib")
# nets that a clock edge must not reach: summing nodes, the CMFB control node, the Cs left
# plates and the bias lines, by their names in the flat extraction
GUARDED = ("xintegrator_sump", "xintegrator_sumn", "xintegrator_vcmfb", "xintegrator_xnetwork_leftp",
           "xintegrator_xnetwork_leftn", "ibias", "vbp", "vbpc", "vbnc", "vbcm")


def main():
    parser = argparse.ArgumentParser(
        description="Coupling capacitance from each clock line to the guarded nets in Magic's netlist of the core.")
    parser.add_argument("netlist", help="Magic's capacitance-only netlist of ankercharge_core")
    options = parser.parse_args()
    try:
        core = netlist.read_subcircuit(options.netlist, CELL)
    except netlist.NetlistError as error:
        raise SystemExit(f"clock_coupling: {error}") from None
    nets = netlist.nets_of(core)
    for net in LINES + GUARDED:
        if net not in nets:
            raise SystemExit(f"clock_coupling: {CELL} has no net {net}")

    coupling = {}
    for element in netlist.elements_of(core):
        if element.letter != "c":
            continue
        value = netlist.number(element.tokens[3])
        if value is None:
            raise SystemExit(f"clock_coupling: {element.where}: {element.name} has no value")
        a, b = (net for _, net in element.nodes)
        for line, other in ((a, b), (b, a)):
            if line in LINES and other in GUARDED:
                coupling[(line, other)] = coupling.get((line, other), 0.0) + value

    print("| guarded net | clock line | coupling (fF) |")
    print("|---|---|---|")
    for (line, other), value in sorted(coupling.items(), key=lambda item: -item[1]):
        print(f"| {other} | {line} | {value * 1e15:.3f} |")
    if not coupling:
        print("no clock line couples to a guarded net")


if __name__ == "__main__":
    main()
