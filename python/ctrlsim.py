import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "ankercharge_ctrl.sv"
MODEL = ROOT / "model"
BENCH = ROOT / "benches" / "ctrl_tb.sv"
RESET_BENCH = ROOT / "benches" / "ctrl_reset_tb.sv"
KIT_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
GATE_DEFINES = ("-DFUNCTIONAL", "-DUNIT_DELAY=#1")


class BenchError(Exception):
    pass


# LOGS

def read_count(text, name, completion):
    """The count printed once as 'name = N', from a log that reaches 'completion = M' after it."""
    lines = [line.strip() for line in text.splitlines()]
    found = [index for index, line in enumerate(lines) if re.match(rf"{name}\s*=", line)]
    if not found:
        raise BenchError(f"no {name} count")
    if len(found) > 1:
        raise BenchError(f"{name} printed {len(found)} times")
    match = re.fullmatch(rf"{name} = (\d+)", lines[found[0]])
    if not match:
        raise BenchError(f"garbled {name} count: {lines[found[0]]!r}")
    ends = [line for line in lines[found[0] + 1:] if re.fullmatch(rf"{completion} = [1-9]\d*", line)]
    if not ends:
        raise BenchError(f"the bench stopped before its {completion} line")
    return int(match.group(1)), int(ends[0].split("=")[1])


# RUNS

def simulate(directory, sources, options=()):
    directory.mkdir(parents=True, exist_ok=True)
    (directory / "bench.vvp").unlink(missing_ok=True)
    missing = [str(source) for source in sources if not Path(source).is_file()]
    if missing:
        raise BenchError(f"{directory.name}: no {', '.join(missing)}")
    build = ["iverilog", "-g2012", *options, "-o", "bench.vvp", *map(str, sources)]
    for command in (build, ["vvp", "-n", "bench.vvp"]):
        try:
            result = subprocess.run(command, cwd=directory, capture_output=True, text=True)
        except OSError as error:
            raise BenchError(f"cannot run {command[0]}: {error.strerror or error}") from None
        output = result.stdout + result.stderr
        log = directory / f"{command[0]}.log"
        log.write_text(output)
        if result.returncode:
            raise BenchError(f"{directory.name}: {command[0]} exit code {result.returncode}, see {log}")
    return output


def reset_runs(netlists):
    """Folder name, sources and options of every reset run: the RTL, then each gate netlist."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_MODELS
    runs = [("reset_rtl", [RESET_BENCH, RTL], ())]
    for index, netlist in enumerate(netlists, 1):
        runs.append((f"reset_gates{index}", [RESET_BENCH, Path(netlist).resolve(),
                                             kit / "primitives.v", kit / "sky130_fd_sc_hd.v"],
                     GATE_DEFINES))
    return runs


def bench(directory, netlists):
    directory = Path(directory)
    output = simulate(directory / "ctrl_tb", [BENCH, MODEL / "ankercharge.sv",
                                              MODEL / "ankercharge_model.sv", RTL],
                      ("-I", str(MODEL)))
    try:
        failures, checks = read_count(output, "failures", "checks")
    except BenchError as error:
        raise BenchError(f"ctrl_tb: {error}") from None

    unknown = 0
    names = []
    for name, sources, options in reset_runs(netlists):
        output = simulate(directory / name, sources, options)
        try:
            unknown += read_count(output, "unknown_outputs", "samples")[0]
        except BenchError as error:
            raise BenchError(f"{name}: {error}") from None
        names.append(name)
    return failures, checks, unknown, names


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="ctrlsim",
                                     description="The controller's Icarus benches: ctrl_tb around the "
                                                 "model, and the reset test on the RTL and on netlists.")
    parser.add_argument("folder", nargs="?",
                        help="folder for the runs when SIGNOFF_DIR is not set")
    parser.add_argument("--netlist", action="append", default=[], metavar="FILE",
                        help="also run the reset test on this gate netlist, with the kit's cell models")
    arguments = parser.parse_args(argv)

    directory = os.environ.get("SIGNOFF_DIR") or arguments.folder
    try:
        if not directory:
            raise BenchError("SIGNOFF_DIR is not set and no folder was given")
        failures, checks, unknown, names = bench(directory, arguments.netlist)
    except BenchError as error:
        print(f"ctrlsim: {error}", file=sys.stderr)
        return 2

    print(f"{checks} checks by ctrl_tb in the feed-forward loop, and the reset test on {', '.join(names)}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0
