import argparse
import os
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import netlist

GENERATOR = "python/pexmerge.py"
SIZES = ("w", "l")
DIFFUSION = ("ad", "as", "pd", "ps")
COUNTS = ("m", "mult")


class MergeError(netlist.NetlistError):
    pass


# FINGERS

@dataclass
class Finger:
    element: netlist.Element
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float
    diffusion: dict  # ad, as, pd, ps of one finger
    count: int  # fingers the line stands for, from m = mult
    key: tuple
    span: tuple = (0, 0)  # first and last text line


def finger(element):
    """One transistor line read for merging; m and mult are taken when they are equal."""
    name, where = element.name, element.where
    if len(element.nodes) != 4:
        raise MergeError(f"{where}: MOSFET {name} has {len(element.nodes)} nodes, not 4")
    drain, gate, source, bulk = (net for _, net in element.nodes)
    given = netlist.parameters(element)

    if "nf" in given:
        raise MergeError(f"{where}: {name} carries nf={given['nf']}, and its areas would be those of "
                         f"several fingers; only single fingers are merged")
    values = {}
    for parameter in (*SIZES, *DIFFUSION, *COUNTS):
        if parameter not in given:
            continue
        value = netlist.number(given[parameter])
        if value is None:
            raise MergeError(f"{where}: {name} has {parameter}={given[parameter]}, which is not a number")
        values[parameter] = value
    for parameter in SIZES:
        if parameter not in values:
            raise MergeError(f"{where}: {name} has no {parameter}=")
        if values[parameter] <= 0:
            raise MergeError(f"{where}: {name} has {parameter}={given[parameter]}, which is not positive")
    negative = [parameter for parameter in DIFFUSION if values.get(parameter, 0.0) < 0]
    if negative:
        raise MergeError(f"{where}: {name} has a negative {negative[0]}")

    # A line merged before stands for m fingers. Without mult equal to m its fingers would share
    # one mismatch draw, which merging cannot keep.
    count = 1
    if "m" in values or "mult" in values:
        m, mult = values.get("m"), values.get("mult")
        if m != mult or m != int(m) or m < 1:
            raise MergeError(f"{where}: {name} has m={given.get('m', 'none')} and "
                             f"mult={given.get('mult', 'none')}; a merged line needs equal whole "
                             f"counts of both")
        count = int(m)

    others = tuple(sorted((parameter, value.lower()) for parameter, value in given.items()
                          if parameter not in (*SIZES, *DIFFUSION, *COUNTS)))
    key = (element.model, values["w"], values["l"], gate, bulk, frozenset((drain, source)), others)
    diffusion = {part: values.get(part, 0.0) for part in DIFFUSION}
    return Finger(element, drain, gate, source, bulk, values["w"], values["l"], diffusion, count, key)


def is_dummy(device):
    return device.drain == device.gate == device.source == device.bulk


# GROUPS

def groups_of(subcircuit):
    """Transistor fingers of one subcircuit by group, in order of first appearance, and the dummies."""
    groups = {}
    dummies = []
    for (where, tokens), span in zip(subcircuit.body, subcircuit.spans):
        if tokens[0].startswith("."):
            continue
        element = netlist.parse_element(tokens, where)
        kit_nodes = [net for _, net in element.nodes or () if net.startswith(netlist.KIT_DEVICE)]
        if kit_nodes:
            raise MergeError(f"{where}: {element.name} has the device name {kit_nodes[0]} among its nodes")
        if not netlist.is_mosfet(element):
            continue
        device = finger(element)
        device.span = span
        if is_dummy(device):
            dummies.append(device)
        else:
            groups.setdefault(device.key, []).append(device)
    return groups, dummies


def net_totals(group):
    """Diffusion area and perimeter of a group on each of its nets, and its finger count.

    Each finger's ad and pd go to its own drain net and as and ps to its source net, so that
    swapped fingers and a net's whole area on one finger both come out right."""
    area = defaultdict(float)
    perimeter = defaultdict(float)
    for device in group:
        area[device.drain] += device.count * device.diffusion["ad"]
        area[device.source] += device.count * device.diffusion["as"]
        perimeter[device.drain] += device.count * device.diffusion["pd"]
        perimeter[device.source] += device.count * device.diffusion["ps"]
    return dict(area), dict(perimeter), sum(device.count for device in group)


def merged_values(group):
    """ad, as, pd, ps of one merged finger, oriented as the group's first finger."""
    area, perimeter, count = net_totals(group)
    first = group[0]
    if first.drain == first.source:
        share = 2 * count
        return {"ad": area[first.drain] / share, "as": area[first.drain] / share,
                "pd": perimeter[first.drain] / share, "ps": perimeter[first.drain] / share}
    return {"ad": area[first.drain] / count, "as": area[first.source] / count,
            "pd": perimeter[first.drain] / count, "ps": perimeter[first.source] / count}


def merged_line(group):
    first = group[0]
    count = sum(device.count for device in group)
    values = merged_values(group)
    tokens = []
    for token in first.element.tokens:
        key = token.split("=", 1)[0].lower() if "=" in token else None
        if key not in (*DIFFUSION, *COUNTS):
            tokens.append(token)
    tokens += [f"{key}={values[key]:.10g}" for key in DIFFUSION]
    tokens += [f"m={count}", f"mult={count}"]
    return " ".join(tokens)


# NETLIST

@dataclass
class Summary:
    cell: str
    before: int
    after: int
    dropped: int


def merge_text(text, source):
    """The merged netlist and a summary of each subcircuit that holds transistors."""
    parsed = netlist.parse_netlist(text, source)
    for where, tokens, _ in parsed.outside:
        if not tokens[0].startswith(".") and netlist.is_mosfet(netlist.parse_element(tokens, where)):
            raise MergeError(f"{where}: {tokens[0]} is outside every subcircuit")

    # lines to replace or drop, by first text line
    replaced = {}
    summaries = []
    for subcircuit in parsed.subcircuits.values():
        groups, dummies = groups_of(subcircuit)
        for device in dummies:
            replaced[device.span] = None
        for group in groups.values():
            if len(group) == 1:
                continue
            replaced[group[0].span] = merged_line(group)
            for device in group[1:]:
                replaced[device.span] = None
        before = sum(len(group) for group in groups.values()) + len(dummies)
        if before:
            summaries.append(Summary(subcircuit.name, before, len(groups), len(dummies)))
    if not summaries:
        raise MergeError(f"{source} holds no transistor")

    # text lines as written, but for the merged and dropped devices
    lines = text.splitlines()
    names = ", ".join(summary.cell for summary in summaries)
    output = [f"* {names}, fingers merged by {GENERATOR} from {source}"]
    starts = {first: (last, line) for (first, last), line in replaced.items()}
    number = 1
    while number <= len(lines):
        if number in starts:
            last, line = starts[number]
            if line is not None:
                output.append(line)
            number = last + 1
        else:
            output.append(lines[number - 1])
            number += 1
    return "\n".join(output) + "\n", summaries


def write_merged(source, target):
    text, summaries = merge_text(netlist.read_text(source), str(source))
    target = Path(target)
    partial = target.with_name(f".{target.name}.{os.getpid()}")
    try:
        partial.write_text(text)
        os.replace(partial, target)
    except OSError as error:
        partial.unlink(missing_ok=True)
        raise MergeError(f"cannot write {target}: {error.strerror or error}") from None
    return summaries


# COMMAND

class ArgumentParser(argparse.ArgumentParser):
    def error(self, message):
        raise MergeError(message)


def main(argv=None):
    parser = ArgumentParser(prog="pexmerge",
                            description="Merge the parallel transistor fingers of an extracted netlist.")
    parser.add_argument("source", metavar="IN", help="netlist as Magic writes it")
    parser.add_argument("target", metavar="OUT", help="merged netlist")
    try:
        arguments = parser.parse_args(argv)
        summaries = write_merged(arguments.source, arguments.target)
    except netlist.NetlistError as error:
        print(f"pexmerge: {error}", file=sys.stderr)
        return 2

    for summary in summaries:
        print(f"{summary.cell}: {summary.before} transistors, {summary.after} after merging, "
              f"{summary.dropped} dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
