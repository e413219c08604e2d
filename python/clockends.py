import argparse
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

import netlist
import ngspice

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "core_fixture.inc"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CORE_SCHEMATIC = ROOT / "circuits" / "ankercharge_core.spice"

CELL = "ankercharge_core"
CLOCKS = "ankercharge_clocks"
INSTANCE = "xcore"  # the fixture's instance of the core
LINES = ("p1", "p1b", "p1a", "p2", "p2b", "p2a", "p2p", "p2pb", "p2n", "p2nb", "rsti", "rstib")
HIGH_IN_RESET = {"p1", "p1a", "p2b", "p2pb", "p2nb", "rsti"}  # phase 1 with reset asserted
PIECE = "__"

PERIOD = 200e-9
RESET_CYCLES = 2
CYCLES = 4
EDGE = 1e-9
D_HOLD = 0.5e-9
WINDOW = 30e-9
STEP = 1e-9
MAX_STEP = 10e-9
DECK = "clockends.sp"
LOG = "clockends.log"
DATA = "clockends.dat"


class ClockEndsError(Exception):
    pass


# GATE ENDS

@dataclass
class Mosfet:
    nodes: list  # drain, gate, source and bulk as named inside the core
    in_clocks: bool


@dataclass
class Line:
    name: str
    ends: list
    drivers: list
    pieces: bool
    clocks_gates: int = 0

    @property
    def form(self):
        return "rc" if self.pieces else "c"


@dataclass
class Core:
    mosfets: list = field(default_factory=list)
    owner: dict = field(default_factory=dict)  # node inside the core: the clock line it belongs to
    nodes: set = field(default_factory=set)
    top_nodes: set = field(default_factory=set)


def base_of(node):
    """The net a node belongs to, without Magic's piece suffix."""
    return node.rsplit(".", 1)[-1].split(PIECE, 1)[0]


def flatten(definitions, name, core, prefix="", connection=None, in_clocks=False, stack=()):
    if name in stack:
        raise ClockEndsError(f"{name} instantiates itself")
    subcircuit = definitions[name]
    connection = connection or {}

    def resolve(net):
        if net in connection:
            return connection[net]
        return "0" if net == "0" else prefix + net

    # Magic names the pieces of a net NET__..., so a piece follows the line of its net.
    nets = netlist.nets_of(subcircuit)
    if not prefix:
        core.owner.update({line: line for line in LINES})
        core.top_nodes.update(nets)
    for net in nets:
        if PIECE in net:
            line = core.owner.get(resolve(net.split(PIECE, 1)[0]))
            if line:
                core.owner[resolve(net)] = line

    for element in netlist.elements_of(subcircuit):
        if element.nodes is None:
            continue
        nodes = [resolve(net) for _, net in element.nodes]
        core.nodes.update(nodes)
        if netlist.is_mosfet(element):
            if len(nodes) != 4:
                raise ClockEndsError(f"{element.where}: MOSFET {element.name} has {len(nodes)} "
                                     f"nodes, not 4")
            core.mosfets.append(Mosfet(nodes, in_clocks))
        elif element.letter == "x" and element.model in definitions:
            child = definitions[element.model]
            if len(nodes) != len(child.ports):
                raise ClockEndsError(f"{element.where}: {element.name} has {len(nodes)} nodes, "
                                     f"{child.name} has {len(child.ports)} ports")
            flatten(definitions, child.name, core, f"{prefix}{element.name.lower()}.",
                    dict(zip(child.ports, nodes)), in_clocks or child.name == CLOCKS,
                    stack + (name,))
        elif element.letter == "x" and not element.model.startswith(netlist.KIT_DEVICE):
            touched = [node for node in nodes if node in core.owner]
            if touched:
                raise ClockEndsError(f"{element.where}: {element.name} is on {touched[0]}, but "
                                     f"{element.model} is not in the netlist")


def clocks_instance(definitions):
    """The name of the clocks instance in the core, which Magic's flat net names start with."""
    for source, found in (("the netlist", definitions),
                          (str(CORE_SCHEMATIC), netlist.read_definitions(CORE_SCHEMATIC))):
        if CELL not in found:
            continue
        names = [element.name.lower() for element in netlist.elements_of(found[CELL])
                 if element.letter == "x" and element.model == CLOCKS]
        if len(names) == 1:
            return names[0]
        if names:
            raise ClockEndsError(f"{CELL} in {source} holds {len(names)} instances of {CLOCKS}")
    raise ClockEndsError(f"neither the netlist nor {CORE_SCHEMATIC} places {CLOCKS} in {CELL}")


def find_lines(definitions):
    if CELL not in definitions:
        raise ClockEndsError(f"the netlist has no subcircuit {CELL}")
    core = Core()
    flatten(definitions, CELL, core)

    # A device of the clocks block is inside its instance, or in a flat netlist has a terminal
    # on one of its inner nets (Magic writes xclocks/phase1_n as xclocks_phase1_n).
    inner = clocks_instance(definitions) + "_"
    for mosfet in core.mosfets:
        if any(base_of(node).startswith(inner) for node in mosfet.nodes):
            mosfet.in_clocks = True

    lines = []
    for name in LINES:
        if not any(core.owner.get(node) == name for node in core.nodes):
            raise ClockEndsError(f"{CELL} has no net {name}")
        ends, drivers = set(), set()
        clocks_gates = 0
        for mosfet in core.mosfets:
            drain, gate, source, _ = (core.owner.get(node) for node in mosfet.nodes)
            if name in (drain, source):
                drivers.update(node for node, line in zip(mosfet.nodes[::2], (drain, source))
                               if line == name)
            elif gate == name and mosfet.in_clocks:
                clocks_gates += 1
            elif gate == name:
                ends.add(mosfet.nodes[1])
        if not ends:
            raise ClockEndsError(f"{name} reaches no switch gate outside the clocks block")
        if name in core.top_nodes:
            drivers = {name}
        if not drivers:
            raise ClockEndsError(f"no MOSFET drives {name}")
        pieces = any(node != name for node in ends)
        lines.append(Line(name, sorted(ends), sorted(drivers), pieces, clocks_gates))
    return lines


def read_lines(path):
    return find_lines(netlist.read_definitions(path))


# DECK

def probe(node):
    return f"v({INSTANCE}.{node})"


def deck_text(header, cells, nodes, starts, cycles=CYCLES, reset_cycles=RESET_CYCLES):
    """The core in the fixture, run for the given cycles after reset and written to DATA."""
    total = reset_cycles + cycles
    stop = total * PERIOD + WINDOW
    vectors = ["v(vdd)", "v(clk)", "v(d)"] + [probe(node) for node in nodes]
    checks = [f"({probe(node)}[0] {'gt high' if high else 'lt low'})" for node, high in starts]
    nodesets = [f"{probe(node)}={{{'vdd' if high else '0'}}}" for node, high in starts]
    lines = [
        "ankercharge clock lines at their gate ends",
        f".include {header}",
        f".include {cells}",
        f".include {Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / KIT_CELLS}",
        ".param supply_ramp = 0",
        f".include {FIXTURE}",
        "",
        f".param period = {PERIOD:g}",
        f".param edge = {EDGE:g}",
        f".param d_hold = {D_HOLD:g}",
        f".param reset_cycles = {reset_cycles}",
        "",
        "* CLOCK, BIT AND RESET",
        "* The sources carry the complements, since each reaches the core through a kit inverter.",
        "* clk starts high, d toggles every cycle and rst is let go 0.5 ns after clk rises.",
        "Vstim stim 0 0",
        "Vclkb clkb 0 PULSE(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})",
        "Vdb db 0 PULSE(0 {vdd} {period+d_hold} {edge} {edge} {period-edge} {2*period})",
        "Vrstb rstb 0 PWL(0 0 {reset_cycles*period+d_hold} 0",
        "+ {reset_cycles*period+d_hold+edge} {vdd})",
        "",
        "* START STATE",
        "* phase 1 with reset asserted, as in the clocks bench",
        *(f".nodeset {text}" for text in nodesets),
        "",
        "* Keep trtol at 1. The default of 7 takes steps of 0.3 ns on the clock edges, which read",
        "* their 10 to 90 % times about 50 % long on the rc core.",
        ".options trtol=1",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "set wr_singlescale",
        "set wr_vecnames",
        *(f"save {vector}" for vector in vectors),
        "option noinit",
        "optran 1 1 1 0 0 0",
        f"tran {STEP:g} {stop:g} 0 {MAX_STEP:g}",
        "",
        "* START STATE CHECK",
        "* A failed operating point starts from a transient one, so the first point is checked.",
        "let supply = v(vdd)[0]",
        "let low = 0.1*supply",
        "let high = 0.9*supply",
        "let start_ok = 1",
        *(f"let start_ok = start_ok and {check}" for check in checks),
        "if start_ok",
        f"  wrdata {DATA} {' '.join(vectors)}",
        "else",
        '  echo "error: the run did not start in phase 1 with reset asserted"',
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# WAVEFORMS

def read_data(path, count):
    """Time and the count vectors written by wrdata, in the order asked."""
    text = netlist.read_text(path).splitlines()
    if len(text) < 3:
        raise ClockEndsError(f"{path} holds no transient")
    names = text[0].split()
    if len(names) != count + 1 or names[0] != "time":
        raise ClockEndsError(f"{path}: expected time and {count} vectors, "
                             f"found {len(names)} columns")
    rows = [row.split() for row in text[1:] if row.strip()]
    if any(len(row) != count + 1 for row in rows):
        raise ClockEndsError(f"{path}: rows of unequal length")
    try:
        values = numpy.array([[float(item) for item in row] for row in rows])
    except ValueError:
        raise ClockEndsError(f"{path}: a value is not a number") from None
    if not numpy.all(numpy.isfinite(values)):
        raise ClockEndsError(f"{path}: a value is not finite")
    if numpy.any(numpy.diff(values[:, 0]) <= 0):
        raise ClockEndsError(f"{path}: time does not increase")
    return values[:, 0], [values[:, k] for k in range(1, count + 1)]


def crossing(time, values, level, rising, start):
    """First time after start at which values pass level in the given direction, or None."""
    before, after = values[:-1], values[1:]
    if rising:
        passing = (before < level) & (after >= level)
    else:
        passing = (before > level) & (after <= level)
    for k in numpy.flatnonzero(passing & (time[1:] > start)):
        found = time[k] + (level - before[k]) * (time[k + 1] - time[k]) / (after[k] - before[k])
        if found > start:
            return float(found)
    return None


@dataclass
class Edge:
    at: float
    duration: float  # 10 to 90 %


class Waves:
    def __init__(self, time, supply, named):
        self.time = time
        self.named = named
        self.half = 0.5 * supply
        self.low = 0.1 * supply
        self.high = 0.9 * supply

    def crossing(self, name, rising, start, level=None):
        found = crossing(self.time, self.named[name], self.half if level is None else level,
                         rising, start)
        if found is None:
            raise ClockEndsError(f"{name} has no {'rise' if rising else 'fall'} "
                                 f"after {start * 1e9:.3f} ns")
        return found

    def edge(self, name, rising, start, end):
        at = self.crossing(name, rising, start)
        first = self.crossing(name, rising, start, self.low if rising else self.high)
        last = self.crossing(name, rising, start, self.high if rising else self.low)
        if at > end or last > end or last <= first:
            raise ClockEndsError(f"{name} does not switch between {start * 1e9:.3f} and "
                                 f"{end * 1e9:.3f} ns")
        return Edge(at, last - first)

    def level(self, name, at):
        return float(numpy.interp(at, self.time, self.named[name]))


# MARGINS

@dataclass
class Margins:
    nonoverlap: float = float("inf")
    nonoverlap_max: float = float("-inf")
    advance: float = float("inf")
    edge: float = 0.0
    worst: dict = field(default_factory=dict)

    def keep(self, name, value, place, least=True):
        current = getattr(self, name)
        if (value < current) if least else (value > current):
            setattr(self, name, value)
            self.worst[name] = place


def transitions(waves, cycle, clk_fall, clk_rise):
    """Place, start, advanced line, and the lines turned off and on, for both edges of clk."""
    if waves.level("d", clk_fall) > waves.half:
        active, active_n = "p2p", "p2pb"
    else:
        active, active_n = "p2n", "p2nb"
    return [
        (f"cycle {cycle}, phase 1 to 2", clk_fall, ("p1a", False),
         [("p1", False), ("p1b", True)],
         [("p2", True), ("p2a", True), ("p2b", False), (active, True), (active_n, False)]),
        (f"cycle {cycle}, phase 2 to 1", clk_rise, ("p2a", False),
         [("p2", False), ("p2b", True), (active, False), (active_n, True)],
         [("p1", True), ("p1a", True), ("p1b", False)]),
    ]


def margins(waves, nodes, cycles=CYCLES, reset_cycles=RESET_CYCLES):
    """Margins over the given nodes of every line, named in waves as LINE:NODE."""
    found = Margins()
    clk_rise = 0.0
    release = None
    for cycle in range(reset_cycles + cycles):
        clk_fall = waves.crossing("clk", False, clk_rise)
        previous_rise, clk_rise = clk_rise, waves.crossing("clk", True, clk_fall)
        if cycle == reset_cycles:
            release = (previous_rise, clk_fall)
        if cycle < reset_cycles:
            continue
        for place, start, advanced, off, on in transitions(waves, cycle, clk_fall, clk_rise):
            at = {}
            for line, rising in [advanced, *off, *on]:
                at[line] = []
                for node in nodes[line]:
                    edge = waves.edge(f"{line}:{node}", rising, start, start + WINDOW)
                    at[line].append((edge.at, node))
                    found.keep("edge", edge.duration, f"{node}, {place}", least=False)
            last_off = max(max(at[line]) for line, _ in [advanced, *off])
            first_on = min(min(at[line]) for line, _ in on)
            first_main_off = min(min(at[line]) for line, _ in off)
            advanced_off = max(at[advanced[0]])
            gap = first_on[0] - last_off[0]
            between = f"{last_off[1]} to {first_on[1]}, {place}"
            found.keep("nonoverlap", gap, between)
            found.keep("nonoverlap_max", gap, between, least=False)
            found.keep("advance", first_main_off[0] - advanced_off[0],
                       f"{advanced_off[1]} to {first_main_off[1]}, {place}")

    # Reset is let go in the phase 1 that opens the first measured cycle.
    for line, rising in (("rsti", False), ("rstib", True)):
        for node in nodes[line]:
            edge = waves.edge(f"{line}:{node}", rising, *release)
            found.keep("edge", edge.duration, f"{node}, reset release", least=False)
    return found


def wire_delays(waves, lines, start):
    """Per line, the longest time from its driver's 50 % crossing to a gate end's, over every
    edge of the line after start."""
    delays = {}
    for line in lines:
        driver = f"{line.name}:{line.drivers[0]}"
        worst = 0.0
        for rising in (True, False):
            after = start
            while True:
                try:
                    at = waves.crossing(driver, rising, after)
                except ClockEndsError:
                    break
                for node in line.ends:
                    reached = waves.crossing(f"{line.name}:{node}", rising, at - WINDOW / 10)
                    worst = max(worst, reached - at)
                after = at + 1e-9
        delays[line.name] = worst
    return delays


# COMMAND

def bench(header, cells, directory, cycles=CYCLES, reset_cycles=RESET_CYCLES):
    directory = Path(directory)
    lines = read_lines(cells)

    # every node once, however many lines and roles share it
    nodes = []
    for line in lines:
        for node in line.ends + line.drivers:
            if node not in nodes:
                nodes.append(node)
    starts = [(node, line.name in HIGH_IN_RESET) for line in lines for node in line.drivers]
    deck = deck_text(header, cells, nodes, starts, cycles, reset_cycles)
    (directory / DATA).unlink(missing_ok=True)
    seconds = ngspice.run(directory, deck, DECK, LOG)

    time, vectors = read_data(directory / DATA, len(nodes) + 3)
    supply = float(vectors[0][0])
    named = {"clk": vectors[1], "d": vectors[2]}
    for line in lines:
        for node in line.ends + line.drivers:
            named[f"{line.name}:{node}"] = vectors[3 + nodes.index(node)]
    waves = Waves(time, supply, named)
    at_ends = margins(waves, {line.name: line.ends for line in lines}, cycles, reset_cycles)
    at_drivers = margins(waves, {line.name: line.drivers for line in lines}, cycles, reset_cycles)
    delays = wire_delays(waves, lines, reset_cycles * PERIOD - PERIOD / 2)
    return lines, at_ends, at_drivers, delays, seconds


def count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def report(lines, at_ends, at_drivers, delays, seconds):
    forms = {line.form for line in lines}
    ends = sum(len(line.ends) for line in lines)
    out = []
    if forms == {"rc"}:
        out.append(f"read {ends} gate ends of Magic's rc pieces on {len(lines)} clock lines")
    elif forms == {"c"}:
        out.append("the clock lines have no wire pieces (c netlist), so each line is read "
                   "as its one node")
    else:
        out.append(f"some clock lines have wire pieces and some not, {ends} gate ends read")
    for line in lines:
        left_out = ""
        if line.clocks_gates:
            left_out = f", {count(line.clocks_gates, 'gate')} of the clocks block left out"
        out.append(f"{line.name}: {count(len(line.ends), 'gate end')} ({line.form}){left_out}, "
                   f"driver at {' '.join(line.drivers)}")
    for prefix, found in (("", at_ends), ("driver_", at_drivers)):
        for name, place in found.worst.items():
            out.append(f"worst {prefix}{name} at {place}")
    out.append(f"ends_read = {ends}")
    for prefix, found in (("", at_ends), ("driver_", at_drivers)):
        out.append(f"{prefix}nonoverlap_ns = {found.nonoverlap * 1e9:.6g}")
        out.append(f"{prefix}nonoverlap_max_ns = {found.nonoverlap_max * 1e9:.6g}")
        out.append(f"{prefix}advance_ns = {found.advance * 1e9:.6g}")
        out.append(f"{prefix}edge_ns = {found.edge * 1e9:.6g}")
    for line in lines:
        out.append(f"wire_delay_ps_{line.name} = {delays[line.name] * 1e12:.4g}")
    out.append(f"cpu_s = {seconds:.4g}")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="clockends")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="cycles measured after reset")
    parser.add_argument("--reset-cycles", type=int, default=RESET_CYCLES)
    options = parser.parse_args(argv)
    try:
        if options.cycles < 1 or options.reset_cycles < 1:
            raise ClockEndsError("at least one cycle in reset and one after it are needed")
        result = bench(*ngspice.signoff_paths(), options.cycles, options.reset_cycles)
    except (ClockEndsError, netlist.NetlistError, ngspice.SimulationError) as error:
        print(f"clockends: {error}", file=sys.stderr)
        return 2
    print(report(*result))
    return 0
