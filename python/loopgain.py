import cmath
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import netlist
import ngspice

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "static_fixture.inc"
FIXTURE_SECTIONS = ("SUPPLIES AND SOURCES", "STATIC SWITCH STATE")
WIRE_LOADS = ROOT / "benches" / "wire_loads.inc"
BIAS_SCHEMATIC = ROOT / "circuits" / "bias.spice"

CELL = "ankercharge_integrator"
COPY = "ankercharge_integrator_loop"
BIAS = "ankercharge_bias"
OUTER_BLOCKS = (BIAS, "ankercharge_clocks")  # beside the integrator in the core, not inside it
INSTANCE = "Xloop"
BREAKS = {"sump": "sump_gate", "sumn": "sumn_gate", "vcmfb": "vcmfb_gate"}
BENCH_NETS = {"vss": "0", "vbn": "ibias"}  # the bias input current flows into vbn
OUTPUT_NETS = ("voutp", "voutn")

SWEEP = "dec 40 1k 10g"
STATES = (("phase2", "2"), ("phase1", "1"))
LOOPS = ("diff", "cm")
DECK = "loop_gates.sp"
LOG = "loop_gates.log"

SECTION = re.compile(r"^\*\s+([A-Z][A-Z0-9 ,-]*)$")


class LoopGainError(netlist.NetlistError):
    pass


# GATES

def terminal_roles(element, definitions, reached=None, stack=()):
    """Each node of the element as gate, other or mixed; None for an element of unknown kind."""
    if netlist.is_mosfet(element):
        if len(element.nodes) != 4:
            raise LoopGainError(
                f"{element.where}: MOSFET {element.name} has {len(element.nodes)} nodes, not 4")
        return [(index, net, "gate" if k == 1 else "other")
                for k, (index, net) in enumerate(element.nodes)]
    if element.letter in "crld" or (element.letter == "x" and element.model.startswith(netlist.KIT_DEVICE)):
        return [(index, net, "other") for index, net in element.nodes]
    if element.letter == "x" and element.model in definitions:
        child = definitions[element.model]
        if len(element.nodes) != len(child.ports):
            raise LoopGainError(f"{element.where}: {element.name} has {len(element.nodes)} nodes, "
                                f"{child.name} has {len(child.ports)} ports")
        roles = []
        for (index, net), port in zip(element.nodes, child.ports):
            found = port_reach(child.name, port, definitions, reached, stack)
            role = "mixed" if len(found) > 1 else ("gate" if found == {"gate"} else "other")
            roles.append((index, net, role))
        return roles
    return None


def port_reach(name, port, definitions, reached=None, stack=()):
    """The kinds of terminal (gate, other) that a port of a subcircuit reaches, through every level."""
    reached = {} if reached is None else reached
    if (name, port) in reached:
        return reached[name, port]
    if name in stack:
        raise LoopGainError(f"{name} instantiates itself")
    found = set()
    for element in netlist.elements_of(definitions[name]):
        roles = terminal_roles(element, definitions, reached, stack + (name,))
        if roles is None:
            if port in (token.lower() for token in element.tokens[1:]):
                raise LoopGainError(
                    f"{element.where}: cannot tell whether {element.name} reaches {port} through a gate")
            continue
        for _, net, role in roles:
            if net == port:
                found.update(("gate", "other") if role == "mixed" else (role,))
    reached[name, port] = found
    return found


# LOOP BREAK

@dataclass
class BrokenCell:
    text: str
    ports: list
    form: str  # "schematic" or "extracted"
    instances: list
    moved: dict


def break_loops(definitions, cell=CELL, copy=COPY):
    if cell not in definitions:
        raise LoopGainError(f"the netlist has no subcircuit {cell}")
    integrator = definitions[cell]
    nets = netlist.nets_of(integrator)
    for net, gate_net in BREAKS.items():
        if net not in nets:
            raise LoopGainError(f"{cell} has no net {net}")
        if gate_net in nets:
            raise LoopGainError(f"{cell} already has a net {gate_net}")
        pieces = sorted(name for name in nets if name.startswith(net + "__"))
        if pieces:
            raise LoopGainError(f"{cell} splits {net} into wire pieces ({pieces[0]}), "
                                f"so a break at its gates would drop their resistance")

    moved = dict.fromkeys(BREAKS, 0)
    instances = []
    lines = []
    reached = {}
    for where, tokens in integrator.body:
        tokens = list(tokens)
        if tokens[0].startswith("."):
            lines.append(" ".join(tokens))
            continue
        element = netlist.parse_element(tokens, where)
        roles = terminal_roles(element, definitions, reached)
        if roles is None:
            touched = [token.lower() for token in tokens[1:] if token.lower() in BREAKS]
            if touched:
                raise LoopGainError(
                    f"{where}: cannot tell whether {element.name} reaches {touched[0]} through a gate")
        else:
            if element.letter == "x" and element.model in definitions:
                instances.append(element)
            for index, net, role in roles:
                if net not in BREAKS:
                    continue
                if role == "mixed":
                    raise LoopGainError(
                        f"{where}: {element.name} reaches {net} through gates and through other "
                        f"terminals, so its gates cannot be broken at this instance")
                if role == "gate":
                    tokens[index] = BREAKS[net]
                    moved[net] += 1
        lines.append(" ".join(tokens))

    for net, count in moved.items():
        if not count:
            raise LoopGainError(f"no gate of {cell} is on {net}, so that loop cannot be broken")

    ports = integrator.ports + [net for net in BREAKS if net not in integrator.ports]
    ports += list(BREAKS.values())
    header = " ".join([".subckt", copy, *ports, *integrator.options])
    text = "\n".join([header, *lines, f".ends {copy}"]) + "\n"
    return BrokenCell(text, ports, "schematic" if instances else "extracted", instances, moved)


# WIRE LOADS

def bench_net(net):
    return BENCH_NETS.get(net, net)


def wire_load_lines(broken, definitions, wires):
    # An inner net is reached by its flattened name, but a port of the copy only by its outer net.
    lines = []
    for name, load in wires.items():
        block = name.removesuffix("_wires")
        if block in OUTER_BLOCKS:
            continue
        holders = [element for element in broken.instances if element.model == block]
        if len(holders) != 1:
            raise LoopGainError(f"{CELL} holds {len(holders)} instances of {block}, "
                                f"the loads of {name} need exactly one")
        holder = holders[0]
        child = definitions[block]
        connection = dict(zip(child.ports, (net for _, net in holder.nodes)))
        inner = netlist.nets_of(child)
        nodes = []
        for port in load.ports:
            if port in connection:
                net = connection[port]
                nodes.append(bench_net(net) if net in broken.ports else f"{INSTANCE}.{net}".lower())
            elif port in inner:
                nodes.append(f"{INSTANCE}.{holder.name}.{port}".lower())
            else:
                raise LoopGainError(f"{name} loads {port}, which {block} does not have")
        lines.append(f"X{holder.name[1:]}wires {' '.join(nodes)} {name}")
    return lines


# DECK

def fixture_sections(path=FIXTURE, names=FIXTURE_SECTIONS):
    sections = {}
    title = None
    for line in netlist.read_text(path).splitlines():
        match = SECTION.match(line.strip())
        if match:
            title = match.group(1)
            sections[title] = [line]
        elif title is not None:
            sections[title].append(line)
    missing = [name for name in names if name not in sections]
    if missing:
        raise LoopGainError(f"{path} has no section {missing[0]}")
    return "\n".join("\n".join(sections[name]).rstrip() for name in names)


def instance_line(name, subcircuit, nets):
    unknown = [port for port in subcircuit.ports if bench_net(port) not in nets]
    if unknown:
        raise LoopGainError(f"port {unknown[0]} of {subcircuit.name} has no net in the bench")
    return " ".join([name, *(bench_net(port) for port in subcircuit.ports), subcircuit.name])


def fixture_nets(text):
    nets = set()
    for tokens in (line.split() for line in text.splitlines()):
        if tokens and tokens[0][0].lower() in "vircl":
            nets.update(token.lower() for token in tokens[1:3])
    return nets


def control_text():
    lines = [
        ".control",
        "set num_threads=1",
        "set numdgt=15",
        "set wr_singlescale",
        "set wr_vecnames",
        "optran 1 1 1 0 0 0",
    ]
    for state, phase in STATES:
        lines.append("")
        lines.append(f"* PHASE {phase}")
        if phase == "1":
            for source, level in (("vp1", "$&supply"), ("vp1b", "0"), ("vp1a", "$&supply"),
                                  ("vp2", "0"), ("vp2b", "$&supply"), ("vp2a", "0"),
                                  ("vp2p", "0"), ("vp2pb", "$&supply")):
                lines.append(f"alter {source} dc = {level}")
        lines += [
            "op",
            "let output = v(voutp) - v(voutn)",
            "let common = (v(voutp) + v(voutn))/2",
            f'echo "phase {phase}: output $&output V differential, $&common V common mode"',
            "alter vgp ac = 0.5",
            "alter vgn ac = -0.5",
            f"ac {SWEEP}",
            "let upstream = v(sump) - v(sumn)",
            "let downstream = v(sump_gate) - v(sumn_gate)",
            f"wrdata {state}_diff_voltage.dat upstream downstream",
            "alter vgp ac = 0",
            "alter vgn ac = 0",
            "alter igp ac = 0.5",
            "alter ign ac = -0.5",
            f"ac {SWEEP}",
            "let upstream = (i(vgp) - i(vgn))/2",
            "let downstream = 0.5 - upstream",
            f"wrdata {state}_diff_current.dat upstream downstream",
            "alter igp ac = 0",
            "alter ign ac = 0",
            "alter vgc ac = 1",
            f"ac {SWEEP}",
            "let upstream = v(vcmfb)",
            "let downstream = v(vcmfb_gate)",
            f"wrdata {state}_cm_voltage.dat upstream downstream",
            "alter vgc ac = 0",
            "alter igc ac = 1",
            f"ac {SWEEP}",
            "let upstream = i(vgc)",
            "let downstream = 1 - upstream",
            f"wrdata {state}_cm_current.dat upstream downstream",
            "alter igc ac = 0",
        ]
    lines.append(".endc")
    return "\n".join(lines)


def build_deck(header, cells):
    definitions = netlist.read_definitions(cells)
    broken = break_loops(definitions)

    # bias and wire loads
    includes = [f".include {header}", f".include {cells}"]
    if BIAS in definitions:
        bias = definitions[BIAS]
        bias_source = "the netlist"
    else:
        bias = netlist.read_definitions(BIAS_SCHEMATIC).get(BIAS)
        if bias is None:
            raise LoopGainError(f"{BIAS_SCHEMATIC} has no subcircuit {BIAS}")
        includes.append(f".include {BIAS_SCHEMATIC}")
        bias_source = str(BIAS_SCHEMATIC.relative_to(ROOT))
    # The bias block runs from its schematic here, so its lines carry their estimated loads.
    wires = netlist.read_definitions(WIRE_LOADS)
    includes.append(f".include {WIRE_LOADS}")
    bias_wires = wires.get(BIAS + "_wires")
    if bias_wires is None:
        raise LoopGainError(f"{WIRE_LOADS} has no subcircuit {BIAS}_wires")
    wire_lines = []
    if broken.form == "schematic":
        wire_lines = ["* estimated wire loads of the blocks in the integrator cell",
                      *wire_load_lines(broken, definitions, wires)]

    # fixture and blocks
    fixture = fixture_sections()
    nets = fixture_nets(fixture)
    nets.update(bench_net(port) for port in bias.ports)
    nets.update(OUTPUT_NETS)
    nets.update(BREAKS)
    nets.update(BREAKS.values())
    copy = netlist.Subcircuit(COPY, broken.ports, [])
    blocks = [
        "* BLOCKS",
        instance_line("Xbias", bias, nets),
        instance_line("Xbiaswires", bias_wires, nets),
        instance_line(INSTANCE, copy, nets),
        *wire_lines,
        "XCLp voutp 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66",
        "XCLn voutn 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66",
    ]

    holders = [
        "* OPERATING POINT HOLDERS",
        "* Bench only and open at every analysed frequency, as in the static fixture.",
        "Lsump sump vcmi 1e9",
        "Lsumn sumn vcmi 1e9",
        "Ecm cmx 0 vol='v(vbcm) + 10*((v(voutp) + v(voutn))/2 - v(vcmo))'",
        "Lcm cmx vcmfb 1e9",
    ]
    probes = [
        "* LOOP PROBES",
        "* series voltage and shunt current injection, gate side first",
        "Vgp sump_gate sump dc 0 ac 0",
        "Vgn sumn_gate sumn dc 0 ac 0",
        "Igp 0 sump_gate dc 0 ac 0",
        "Ign 0 sumn_gate dc 0 ac 0",
        "Vgc vcmfb_gate vcmfb dc 0 ac 0",
        "Igc 0 vcmfb_gate dc 0 ac 0",
    ]

    deck = "\n\n".join([
        "ankercharge loop gain, breaks at the input-pair and controlled-sink gates\n"
        + "\n".join(includes),
        broken.text.rstrip(),
        fixture,
        "\n".join(blocks),
        "\n".join(holders),
        "\n".join(probes),
        ".csparam supply = {vdd}",
        control_text(),
        ".end",
    ]) + "\n"
    return deck, broken, bias_source


# MEASUREMENT

def read_sweep(path):
    text = netlist.read_text(path)
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) < 3:
        raise LoopGainError(f"{path} holds {max(len(rows) - 1, 0)} points, at least 2 are needed")
    if rows[0] != ["frequency", "upstream", "upstream", "downstream", "downstream"]:
        raise LoopGainError(f"{path}: unexpected columns {' '.join(rows[0])}")
    frequency, upstream, downstream = [], [], []
    for number, fields in enumerate(rows[1:], 2):
        try:
            values = [float(value) for value in fields]
        except ValueError:
            raise LoopGainError(f"{path} line {number}: not a number") from None
        if len(values) != 5 or not all(math.isfinite(value) for value in values):
            raise LoopGainError(f"{path} line {number}: expected 5 finite numbers")
        frequency.append(values[0])
        upstream.append(complex(values[1], values[2]))
        downstream.append(complex(values[3], values[4]))
    return frequency, upstream, downstream


def loop_gain(voltage, current):
    """Double injection: voltage ratio Tv, current ratio Ti, loop gain (Tv Ti - 1)/(Tv + Ti + 2)."""
    gain = []
    for v_up, v_down, i_up, i_down in zip(voltage[0], voltage[1], current[0], current[1]):
        if v_down == 0 or i_down == 0:
            raise LoopGainError("an injection reached nothing on the gate side")
        tv = -v_up / v_down
        ti = i_up / i_down
        denominator = tv + ti + 2
        if denominator == 0:
            raise LoopGainError("the two injections give no loop gain")
        gain.append((tv * ti - 1) / denominator)
    return gain


def unwrapped_phase(values):
    phases = []
    for value in values:
        phase = cmath.phase(value)
        if phases:
            phase += 2 * math.pi * round((phases[-1] - phase) / (2 * math.pi))
        phases.append(phase)
    return phases


def margin(frequency, gain):
    level = [20 * math.log10(abs(value)) if value else -math.inf for value in gain]
    if level[0] <= 0:
        raise LoopGainError(f"the loop gain is {level[0]:.3g} dB at {frequency[0]:g} Hz, "
                            f"below 0 dB from the start")
    phase = unwrapped_phase(gain)
    for k in range(1, len(gain)):
        if level[k] <= 0:
            share = level[k - 1] / (level[k - 1] - level[k])
            low, high = math.log(frequency[k - 1]), math.log(frequency[k])
            crossing = math.exp(low + share * (high - low))
            angle = phase[k - 1] + share * (phase[k] - phase[k - 1])
            return {"gain_db": level[0], "crossover_mhz": crossing / 1e6,
                    "pm_deg": 180 + math.degrees(angle)}
    raise LoopGainError(f"the loop gain never falls to 0 dB up to {frequency[-1]:g} Hz")


def measure(directory, state, loop):
    sweeps = []
    for injection in ("voltage", "current"):
        sweeps.append(read_sweep(Path(directory) / f"{state}_{loop}_{injection}.dat"))
    (frequency, *voltage), (current_frequency, *current) = sweeps
    if len(frequency) != len(current_frequency) or any(
            not math.isclose(a, b, rel_tol=1e-9) for a, b in zip(frequency, current_frequency)):
        raise LoopGainError(f"{state} {loop}: the two injections were swept differently")
    try:
        return margin(frequency, loop_gain(voltage, current))
    except LoopGainError as error:
        raise LoopGainError(f"{state} {loop} loop: {error}") from None


# SIMULATION

def run_ngspice(directory, deck):
    directory = Path(directory)
    for state, _ in STATES:
        for loop in LOOPS:
            for injection in ("voltage", "current"):
                (directory / f"{state}_{loop}_{injection}.dat").unlink(missing_ok=True)
    try:
        ngspice.run(directory, deck, DECK, LOG)
    except ngspice.SimulationError as error:
        raise LoopGainError(str(error)) from None


# COMMAND

def main(argv=None):
    try:
        header, cells, directory = ngspice.signoff_paths()
        deck, broken, bias_source = build_deck(header, cells)
        loads = "with estimated wire loads" if broken.form == "schematic" else "without added loads"
        print(f"{broken.form} {CELL} {loads}, {BIAS} from {bias_source}")
        print("gates moved: " + ", ".join(f"{count} on {net}" for net, count in broken.moved.items()))
        run_ngspice(directory, deck)
        figures = {(state, loop): measure(directory, state, loop)
                   for state, _ in STATES for loop in LOOPS}
    except (netlist.NetlistError, ngspice.SimulationError) as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 2

    for (state, loop), values in figures.items():
        for name, value in values.items():
            print(f"{state}_{loop}_{name} = {value:.6g}")
    for loop in LOOPS:
        worst = min(figures[state, loop]["pm_deg"] for state, _ in STATES)
        print(f"pm_{loop}_deg = {worst:.6g}")
    return 0
