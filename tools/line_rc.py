#!/usr/bin/env python3
import argparse
import heapq
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

import clockends
import netlist

# the clock lines and the cell, as the clock-end bench names them
LINES, CELL = clockends.LINES, clockends.CELL


def pieces(line, nets):
    """The line's own net and every rc piece of it (LINE__...)."""
    return {net for net in nets if net == line or net.startswith(line + "__")}


def distances(start, resistors, ends):
    """The least resistance from start to every node of the resistor graph that it reaches."""
    best = {start: 0.0}
    queue = [(0.0, start)]
    while queue:
        ohms, node = heapq.heappop(queue)
        if ohms > best.get(node, float("inf")):
            continue
        for other, value in resistors.get(node, ()):
            total = ohms + value
            if total < best.get(other, float("inf")):
                best[other] = total
                heapq.heappush(queue, (total, other))
    missing = [end for end in ends if end not in best]
    if missing:
        raise SystemExit(f"line_rc: {missing[0]} is not joined to {start} by resistors")
    return best


def metal(end, best, resistors):
    """Resistance to the node from which the gate end's own contact and poly piece leaves."""
    return min(best[other] for other, value in resistors[end] if abs(best[other] + value - best[end]) < 1e-9)


def main():
    parser = argparse.ArgumentParser(
        description="Wire resistance and capacitance of each clock line in Magic's rc netlist of the core.")
    parser.add_argument("netlist", help="the rc netlist of ankercharge_core")
    options = parser.parse_args()
    try:
        text = netlist.read_text(options.netlist)
        core = netlist.parse_netlist(text, options.netlist).subcircuits.get(CELL)
        if core is None:
            raise SystemExit(f"line_rc: {options.netlist} has no subcircuit {CELL}")
        # the switch gates that the clock-end bench reads, the clocks block's own gates left out
        definitions = netlist.parse_definitions(text, options.netlist)
        ends = {line.name: line.ends for line in clockends.find_lines(definitions)}
    except (netlist.NetlistError, clockends.ClockEndsError) as error:
        raise SystemExit(f"line_rc: {error}") from None

    resistors, capacitance = {}, {}
    for element in netlist.elements_of(core):
        if element.letter not in "rc" or element.nodes is None:
            continue
        nodes = [net for _, net in element.nodes]
        value = netlist.number(element.tokens[3])
        if value is None:
            raise SystemExit(f"line_rc: {element.where}: {element.name} has no value")
        if element.letter == "r":
            for a, b in ((nodes[0], nodes[1]), (nodes[1], nodes[0])):
                resistors.setdefault(a, []).append((b, value))
        else:
            for net in nodes:
                capacitance[net] = capacitance.get(net, 0.0) + value

    print("| line | wire C (fF) | metal R to the farthest gate (ohm) | metal R x C (ps) | "
          "R with the gate's contact and poly (ohm) |")
    print("|---|---|---|---|---|")
    for line in LINES:
        own = pieces(line, set(resistors) | set(capacitance))
        best = distances(line, resistors, ends[line])
        wire = max(metal(end, best, resistors) for end in ends[line])
        whole = max(best[end] for end in ends[line])
        farads = sum(capacitance.get(net, 0.0) for net in own)
        print(f"| {line} | {farads * 1e15:.1f} | {wire:.0f} | {wire * farads * 1e12:.2f} | {whole:.0f} |")


if __name__ == "__main__":
    main()
