import math
import os
import re
import sys
from pathlib import Path

import chargesum
import netlist
import ngspice
import pexmerge

ROOT = Path(__file__).resolve().parent.parent
TRANSFER = ROOT / "benches" / "transfer.sp"
CORE = ROOT / "circuits" / "ankercharge_core.spice"
MAGIC = ROOT / "build" / "extracted" / "ankercharge_core.spice"

CELL = "ankercharge_core"
CYCLES = 32
STEP_VOLTS = 0.6
RECORD = "transfer_record.dat"
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
CYCLES_LINE = re.compile(r"^\s*\.param\s+cycles\s*=\s*\S+\s*$", re.IGNORECASE)
# The extracted core is flat, so a probe of an inner net takes Magic's name (x1/n is x1_n), as
# signoff gives it to the decks that it runs itself.
INNER = re.compile(r"(\bxcore\.xintegrator)\.", re.IGNORECASE)


class BenchError(Exception):
    pass


# DECK

def transfer_deck(header, cells, cycles=CYCLES, template=TRANSFER):
    """The transfer deck on the given cells, its other includes made absolute."""
    try:
        lines = Path(template).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {template}: {error.strerror or error}") from None
    if not lines:
        raise BenchError(f"{template} is empty")

    # Every cell, the drawn core too, comes from the netlist.
    deck = [lines[0], f".include {header}", f".include {cells}"]
    core = sized = 0
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            path = os.path.expandvars(match.group(1).strip("\"'"))
            if "$" in path:
                raise BenchError(f"{template}: cannot resolve {match.group(1)}")
            path = ROOT / path
            if path == CORE:
                core += 1
            if path.parent == CORE.parent:
                continue
            line = f".include {path}"
        elif CYCLES_LINE.match(line):
            line = f".param cycles = {cycles}"
            sized += 1
        deck.append(INNER.sub(r"\1_", line))
    if core != 1 or sized != 1:
        raise BenchError(f"{template} must include {CORE.relative_to(ROOT)} once and set "
                         f".param cycles once")
    return "\n".join(deck) + "\n"


# NETLISTS

def with_cell(cells_text, cells_source, cell_text, cell_source, cell=CELL):
    """The cells netlist with one subcircuit taken from another netlist, lines as written."""
    cells = netlist.parse_netlist(cells_text, cells_source).subcircuits
    other = netlist.parse_netlist(cell_text, cell_source).subcircuits
    for found, source in ((cells, cells_source), (other, cell_source)):
        if cell not in found:
            raise BenchError(f"{source} has no subcircuit {cell}")
    target, replacement = cells[cell], other[cell]
    if target.ports != replacement.ports:
        raise BenchError(f"{cell} has the ports {' '.join(replacement.ports)} in {cell_source}, "
                         f"but {' '.join(target.ports)} in {cells_source}")
    lines = cells_text.splitlines()
    taken = cell_text.splitlines()[replacement.first - 1:replacement.last]
    return "\n".join(lines[:target.first - 1] + taken + lines[target.last:]) + "\n"


def transistors(subcircuit):
    return sum(1 for element in netlist.elements_of(subcircuit) if netlist.is_mosfet(element))


def check_merge(magic, merged):
    """Refuse a merged cell whose devices do not stand for exactly Magic's fingers, group by group."""
    magic_groups, _ = pexmerge.groups_of(magic)
    merged_groups, _ = pexmerge.groups_of(merged)
    for group in magic_groups.values():
        multiplied = [device for device in group if device.count != 1]
        if multiplied:
            raise BenchError(f"{multiplied[0].element.where}: {multiplied[0].element.name} has "
                             f"m={multiplied[0].count}, so this is not Magic's extraction")
    for key, group in merged_groups.items():
        if len(group) > 1:
            raise BenchError(f"{group[0].element.name} and {group[1].element.name} of the merged "
                             f"netlist are one group, left unmerged")
        if key not in magic_groups:
            raise BenchError(f"{group[0].element.where}: {group[0].element.name} stands for no "
                             f"fingers of Magic's netlist")

    for key, fingers in magic_groups.items():
        if key not in merged_groups:
            raise BenchError(f"{fingers[0].element.where}: {fingers[0].element.name} and its "
                             f"group have no merged device")
        device = merged_groups[key][0]
        width = sum(finger.width for finger in fingers)
        if not math.isclose(device.width * device.count, width, rel_tol=1e-9):
            raise BenchError(f"{device.element.name} is {device.width:g} um wide {device.count} "
                             f"times, but its {len(fingers)} fingers in Magic's netlist make "
                             f"{width:g} um")
        expected = pexmerge.net_totals(fingers)
        found = pexmerge.net_totals([device])
        for kind, wanted, held in zip(("area", "perimeter"), expected[:2], found[:2]):
            for net, total in wanted.items():
                if not math.isclose(held.get(net, 0.0), total, rel_tol=1e-6, abs_tol=1e-9):
                    raise BenchError(f"{device.element.name} holds {held.get(net, 0.0):g} of "
                                     f"diffusion {kind} on {net}, its fingers {total:g}")


# RECORDS

def read_record(path):
    try:
        return chargesum.read_record(path)
    except chargesum.ChargeSumError as error:
        raise BenchError(str(error)) from None


def full_scale(record, run):
    try:
        chargesum.fit(record)
    except chargesum.ChargeSumError as error:
        raise BenchError(f"the {run} run: {error}") from None


def increments(record):
    output = [p - n for p, n in zip(record["voutp"], record["voutn"])]
    return [after - before for before, after in zip(output, output[1:])]


def step_difference(magic, merged):
    """Worst difference of the per-transfer output increments, in % of the reference step."""
    if magic["cycle"] != merged["cycle"]:
        raise BenchError(f"the two records hold different cycles ({len(magic['cycle'])} and "
                         f"{len(merged['cycle'])} rows)")
    steps = list(zip(increments(magic), increments(merged)))
    if not steps:
        raise BenchError("the records hold no transfer")
    return 100 * max(abs(a - b) for a, b in steps) / STEP_VOLTS


# COMMAND

def bench(header, cells, directory, magic_path=MAGIC):
    directory = Path(directory)
    cells_text = netlist.read_text(cells)
    magic_text = netlist.read_text(magic_path)
    merged = netlist.parse_netlist(cells_text, str(cells)).subcircuits.get(CELL)
    magic = netlist.parse_netlist(magic_text, str(magic_path)).subcircuits.get(CELL)
    if merged is None or magic is None:
        raise BenchError(f"{cells if merged is None else magic_path} has no subcircuit {CELL}")
    check_merge(magic, merged)

    # Magic's cell in a copy of the cells netlist
    magic_cells = directory / "magic" / "cells.spice"
    magic_cells.parent.mkdir(parents=True, exist_ok=True)
    magic_cells.write_text(with_cell(cells_text, str(cells), magic_text, str(magic_path)))

    # both runs side by side
    runs = {"magic": magic_cells, "merged": Path(cells)}
    for run in runs:
        (directory / run / RECORD).unlink(missing_ok=True)
    seconds = ngspice.run_together({run: (directory / run, transfer_deck(header, path))
                                    for run, path in runs.items()})

    # records
    records = {run: read_record(directory / run / RECORD) for run in runs}
    for run, record in records.items():
        full_scale(record, run)
    return {
        "magic_transistors": transistors(magic),
        "merged_transistors": transistors(merged),
        "magic_cpu_s": seconds["magic"],
        "merged_cpu_s": seconds["merged"],
        "step_diff_pct": step_difference(records["magic"], records["merged"]),
    }


def main(argv=None):
    try:
        figures = bench(*ngspice.signoff_paths())
    except (BenchError, netlist.NetlistError, ngspice.SimulationError) as error:
        print(f"pexbench: {error}", file=sys.stderr)
        return 2

    print(f"transfer deck for {CYCLES} cycles on {MAGIC.relative_to(ROOT)} and on the merged "
          f"netlist, side by side")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0
