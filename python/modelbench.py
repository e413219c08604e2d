import argparse
import datetime
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import modelcompare
import modelfit
import netlist
import ngspice
import spectrum

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "circuits" / "ankercharge_core.spice"
FIXTURE = ROOT / "benches" / "core_fixture.inc"
BODIES = ROOT / "benches" / "model"
REPLAY_BENCH = ROOT / "benches" / "model_replay_tb.sv"
SFDR_BENCH = ROOT / "benches" / "model_sfdr_tb.sv"
MODEL = ROOT / "model" / "ankercharge_model.sv"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

TCLK = 200e-9
RELEASE = 2
REFERENCE = 0.6                      # V, vrefp - vrefn
REPLAY_TRANSFERS = 100
REPLAY_AMPLITUDE = 0.54              # V, 0.9 of full scale

# Input and bit per transfer: the output stays within +-0.3 V, and from the third transfer on
# the ideal charges spread from -1.2 to +1.2 times Cs vref.
CHARACTERIZATION = [(0.0, 0), (-0.6, 0), (-0.6, 1), (0.6, 0), (-0.3, 1), (0.3, 0),
                    (0.6, 1), (-0.3, 1), (0.3, 1), (0.6, 0), (-0.3, 1), (0.3, 0)]

PARAMETERS = ("K", "VOS", "R", *(f"GAIN_DB_C{power}" for power in range(modelfit.GAIN_ORDER + 1)),
              "CLIP_LOW", "CLIP_HIGH", "SLEW", "TAU")


class BenchError(Exception):
    pass


# STIMULUS

def feed_forward_bits(inputs):
    """Bits of the ideal second-order feed-forward loop, inputs normalized to the reference."""
    first = second = 0.0
    bits = []
    for level in inputs:
        bit = 1 if level + 2 * first + second >= 0 else 0
        second += 0.5 * first
        first += 0.5 * (level - (1 if bit else -1))
        bits.append(bit)
    return bits


def replay_pattern():
    inputs = [REPLAY_AMPLITUDE * math.sin(2 * math.pi * n / REPLAY_TRANSFERS)
              for n in range(REPLAY_TRANSFERS)]
    bits = feed_forward_bits([level / REFERENCE for level in inputs])
    return list(zip(inputs, bits))


def per_cycle(pattern):
    """Input and bit of every cycle from 0, then one transfer each.

    Phase 2 is held off in reset. The reset cycles still take an input equal to the reference
    that their bit selects, so a transfer there would carry no charge either."""
    return [(REFERENCE, 1)] * RELEASE + list(pattern) + [(0.0, 0)]


def spice_stimulus(cycles):
    """Vstim and Vdb for a cycle list; the input changes 20 ns into the previous phase 2."""
    stim = [f"0 {cycles[0][0]:.6f}"]
    db = [f"0 {{{1 - cycles[0][1]}*vdd}}"]
    for cycle in range(1, len(cycles)):
        change = f"{(cycle - 0.5) * TCLK * 1e9 + 20:.3f}n"
        after = f"{(cycle - 0.5) * TCLK * 1e9 + 21:.3f}n"
        stim += [f"{change} {cycles[cycle - 1][0]:.6f}", f"{after} {cycles[cycle][0]:.6f}"]
    for cycle in range(1, len(cycles)):
        change = f"{cycle * TCLK * 1e9 + 20:.3f}n"
        after = f"{cycle * TCLK * 1e9 + 21:.3f}n"
        db += [f"{change} {{{1 - cycles[cycle - 1][1]}*vdd}}", f"{after} {{{1 - cycles[cycle][1]}*vdd}}"]
    return ("Vstim stim 0 PWL(\n" + "".join(f"+ {point}\n" for point in stim) + "+ )\n"
            "Vdb db 0 PWL(\n" + "".join(f"+ {point}\n" for point in db) + "+ )\n")


def ideal_steps(pattern, ratio=0.5):
    return [ratio * (level - (1 if bit else -1) * REFERENCE) for level, bit in pattern]


# DECKS

def core_includes(cells):
    """The core's instances-only schematic, unless the netlist holds the drawn core itself."""
    try:
        definitions = netlist.read_definitions(cells)
    except netlist.NetlistError as error:
        raise BenchError(str(error)) from None
    return [] if "ankercharge_core" in definitions else [f".include {CORE}"]


def deck(title, header, netlist, body, lines=()):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    parts = [f"ankercharge model bench, {title}",
             f".include {header}", f".include {netlist}", *core_includes(netlist), f".include {kit}",
             ".param supply_ramp = 0", f".include {FIXTURE}", *lines, f".include {BODIES / body}", ".end"]
    return "\n".join(parts) + "\n"


def gain_deck(header, netlist):
    return (f"ankercharge model bench, gain curve\n.include {header}\n.include {netlist}\n"
            f".include {BODIES / 'gain.inc'}\n.end\n")


def core_deck(title, header, netlist, cycles):
    lines = [f".param cycles = {len(cycles) - 1}", f".param release = {RELEASE}",
             f".param tclk = {TCLK * 1e9:g}n", spice_stimulus(cycles)]
    return deck(title, header, netlist, "core_run.inc", lines)


# CAPACITOR RATIO

def capacitor_ratio(netlist):
    """Cs/Ci from the netlist's MIM units: Cs joins rightp/leftp (n), Ci sump/voutp (n)."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {netlist}: {error.strerror or error}") from None
    totals = {"cs": 0.0, "ci": 0.0}
    groups = {("rightp", "leftp"): "cs", ("rightn", "leftn"): "cs",
              ("sump", "voutp"): "ci", ("sumn", "voutn"): "ci"}
    for line in text.replace("\n+", " ").splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("x") or "cap_mim_m3_1" not in fields[3]:
            continue
        ends = tuple(re.split(r"[._]", net)[-1] for net in fields[1:3])
        sizes = dict(field.split("=", 1) for field in fields[4:] if "=" in field)
        if ends in groups:
            try:
                totals[groups[ends]] += float(sizes["w"]) * float(sizes["l"])
            except (KeyError, ValueError):
                raise BenchError(f"{netlist}: a MIM unit without w and l: {line.strip()}") from None
    if not totals["cs"] or not totals["ci"]:
        raise BenchError(f"{netlist}: no Cs or Ci units found")
    # the units are equal, so the ratio of drawn areas holds at every corner
    return totals["cs"] / totals["ci"]


# MODEL RUNS

def parameter_values(figures):
    values = {"K": figures["k"], "VOS": figures["vos"], "R": figures["ratio"],
              "CLIP_LOW": figures["clip_low"], "CLIP_HIGH": figures["clip_high"],
              "SLEW": figures["slew"], "TAU": figures["tau"]}
    for power, value in enumerate(figures["coefficients"]):
        values[f"GAIN_DB_C{power}"] = value
    return {name: values[name] for name in PARAMETERS}


def icarus(directory, bench, arguments=(), parameters=()):
    build = ["iverilog", "-g2012", "-I", str(directory), "-I", str(MODEL.parent), *parameters,
             "-o", "bench.vvp", str(bench), str(MODEL)]
    for command in (build, ["vvp", "-n", "bench.vvp", *arguments]):
        try:
            result = subprocess.run(command, cwd=directory, capture_output=True, text=True)
        except OSError as error:
            raise BenchError(f"cannot run {command[0]}: {error.strerror or error}") from None
        output = result.stdout + result.stderr
        (directory / f"{command[0]}.log").write_text(output)
        if result.returncode or re.search(r"\b(error|fatal)\b", output, re.IGNORECASE):
            first = next((line for line in output.splitlines() if line.strip()), "no output")
            raise BenchError(f"{command[0]} {bench.name}: exit code {result.returncode}: {first}")
    return output


def write_parameters(directory, parameters):
    directory.mkdir(parents=True, exist_ok=True)
    (directory / "model_parameters.svh").write_text(
        "".join(f"defparam dut.{name} = {value:.12g};\n" for name, value in parameters.items()))


def run_model(directory, parameters, pattern):
    write_parameters(directory, parameters)
    cycles = per_cycle(pattern)
    (directory / "stimulus.dat").write_text(
        "".join(f"{cycle} {level:.9f} {bit}\n" for cycle, (level, bit) in enumerate(cycles)))
    (directory / "model_record.dat").unlink(missing_ok=True)
    output = icarus(directory, REPLAY_BENCH, [f"+release={RELEASE}"])
    if f"cycles = {len(cycles)}" not in output:
        raise BenchError("the model replay ended early")
    return modelfit.read_columns(directory / "model_record.dat", ["cycle", "vout"])


def run_sfdr(directory, parameters):
    write_parameters(directory, parameters)
    (directory / "sfdr_bits.dat").unlink(missing_ok=True)
    icarus(directory, SFDR_BENCH, parameters=[f"-P{SFDR_BENCH.stem}.CYCLES={spectrum.CYCLES}",
                                              f"-P{SFDR_BENCH.stem}.TONE_BIN={spectrum.TONE_BIN}"])
    bits = spectrum.read_bits(directory / "sfdr_bits.dat", spectrum.CYCLES)
    return spectrum.measure(2.0 * bits - 1.0, spectrum.TONE_BIN, spectrum.CYCLES // spectrum.BAND_DIVIDER)


# COMMAND

def bench(header, netlist, directory):
    directory = Path(directory)
    replay = replay_pattern()
    runs = {
        "gain": gain_deck(header, netlist),
        "characterize": core_deck("characterization", header, netlist, per_cycle(CHARACTERIZATION)),
        "step": deck("step response", header, netlist, "step.inc"),
        "replay": core_deck("replayed tone", header, netlist, per_cycle(replay)),
    }
    ngspice.run_together({name: (directory / name, text) for name, text in runs.items()})

    # parameters from the block runs
    curve = modelfit.read_columns(directory / "gain" / "gain.dat", ["vout", "input"])
    figures = modelfit.gain_curve(curve["vout"], curve["input"])
    step = modelfit.read_columns(directory / "step" / "step.dat", ["time", "vout", "clock"])
    figures.update(modelfit.step_response(step["time"], step["vout"], step["clock"], step["clock"].max()))
    figures["ratio"] = capacitor_ratio(netlist)
    record = modelfit.read_columns(directory / "characterize" / "record.dat",
                                   ["cycle", "vid", "vref", "bit", "vout"])
    fit = modelfit.fit_transfer(record, RELEASE, figures["ratio"], figures["coefficients"],
                                figures["slew"], figures["tau"], TCLK / 2)
    figures.update(fit)
    parameters = parameter_values(figures)
    (directory / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

    # the model against the replayed transistor run
    measured = modelfit.read_columns(directory / "replay" / "record.dat", ["cycle", "vout"])
    modelled = run_model(directory / "model", parameters, replay)
    comparison = modelcompare.compare(measured, modelled, RELEASE,
                                      ideal_steps(replay, figures["ratio"]))
    sfdr = run_sfdr(directory / "sfdr", parameters)
    return figures, comparison, sfdr


def write_defaults(directory, target, run):
    try:
        parameters = json.loads((Path(directory) / "model_parameters.json").read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the model parameters in {directory}: {error}") from None
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise BenchError(f"{directory}: no {', '.join(missing)}")
    lines = [
        "// Generated by bin/modelbench --defaults from the model bench at tt on the extracted core,",
        f"// run by `{run}` on {datetime.date.today().isoformat()}. Do not edit.",
        *(f"  parameter real {name} = {parameters[name]:.9g}"
          + ("," if index < len(PARAMETERS) - 1 else "") for index, name in enumerate(PARAMETERS)),
    ]
    Path(target).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="modelbench",
                                     description="Model bench of ankercharge: parameters from block "
                                                 "runs, the model against a replayed transistor run.")
    parser.add_argument("--defaults", nargs=2, metavar=("RUN_FOLDER", "TARGET"),
                        help="write the model's default parameters from a tt run of the bench")
    parser.add_argument("--run", default="signoff sim signoff/ankercharge.toml model --corner tt",
                        help="the command that made the run, named in the defaults file")
    arguments = parser.parse_args(argv)

    try:
        if arguments.defaults:
            write_defaults(*arguments.defaults, arguments.run)
            return 0
        figures, comparison, sfdr = bench(*ngspice.signoff_paths())
    except (BenchError, ngspice.SimulationError, modelfit.FitError, modelcompare.CompareError,
            spectrum.SpectrumError) as error:
        print(f"modelbench: {error}", file=sys.stderr)
        return 2

    print(f"parameters from the gain curve, step response and a {len(CHARACTERIZATION)}-transfer "
          f"characterization at this corner; model against the extracted core")
    printed = {
        "k": figures["k"], "vos_mv": figures["vos"] * 1e3, "r": figures["ratio"],
        **{f"gain_db_c{power}": value for power, value in enumerate(figures["coefficients"])},
        "gain_centre_db": figures["centre_db"], "gain_fit_error_db": figures["fit_error_db"],
        "clip_low_v": figures["clip_low"], "clip_high_v": figures["clip_high"],
        "slew_v_per_us": figures["slew"] * 1e-6, "tau_ns": figures["tau"] * 1e9,
        "fit_residual_mv": figures["residual"] * 1e3,
        "worst_transfer": comparison["worst_transfer"], "model_peak_v": comparison["model_peak_v"],
        "step_error_pct": comparison["step_error_pct"], "out_peak_v": comparison["out_peak_v"],
    }
    for name, value in printed.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    print("sfdr_db is a model figure: the feed-forward modulator on this corner's model, "
          f"{spectrum.CYCLES} cycles, -6 dBFS tone on bin {spectrum.TONE_BIN}")
    print(f"sfdr_spur_bin = {sfdr['spur_bin']}")
    print(f"sfdr_db = {sfdr['sfdr_db']:.6g}")

    # CPU time of the simulations, for the CI budget
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0
