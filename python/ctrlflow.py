import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"

FLOW_FOLDERS = ("LOG_DIR", "OBJECTS_DIR", "REPORTS_DIR", "RESULTS_DIR")


class BenchError(Exception):
    pass


# REPORT PARSERS

def worst_slacks(text, source="timing log"):
    """Setup and hold slack in ns from report_worst_slack -max and -min."""
    found = {}
    for side, name in (("max", "setup"), ("min", "hold")):
        values = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"{source}: {len(values)} lines of worst slack {side}, expected one")
        try:
            value = float(values[0])
        except ValueError:
            raise BenchError(f"{source}: unreadable worst slack {side}: {values[0]}") from None
        # OpenSTA reports INF, or a huge number, when no path is constrained
        if not math.isfinite(value) or abs(value) >= 1e6:
            raise BenchError(f"{source}: no constrained {name} path (worst slack {side} {values[0]})")
        found[name] = value
    return found


def antenna_violations(text, source="timing log"):
    """Nets that break the antenna rule, from check_antennas."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text)
    if len(nets) != 1 or len(pins) != 1:
        raise BenchError(f"{source}: no single result of check_antennas")
    return int(nets[0])


def design_size(text, source="timing log"):
    cells = re.findall(r"^cells = (\d+)\s*$", text, re.MULTILINE)
    area = re.findall(r"^area_um2 = ([0-9.]+)\s*$", text, re.MULTILINE)
    if len(cells) != 1 or len(area) != 1:
        raise BenchError(f"{source}: no cell count and area")
    return int(cells[0]), float(area[0])


def route_violations(text, source="route log"):
    """The detailed router's DRC count after its last iteration."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise BenchError(f"{source}: the detailed router reports no violation count")
    return int(counts[-1])


def drc_report_violations(text, source="DRC report"):
    """Entries of the detailed router's DRC report, three lines each."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    patterns = (r"violation type: \S.*", r"srcs:.*", r"bbox = \(.*\) - \(.*\) on Layer \S+")
    if len(lines) % 3:
        raise BenchError(f"{source}: {len(lines)} lines, not whole entries of three")
    for index, line in enumerate(lines):
        if not re.fullmatch(patterns[index % 3], line):
            raise BenchError(f"{source}: unexpected line {index + 1}: {line}")
    return len(lines) // 3


def worst(corners):
    """Worst setup and hold slack over the corners."""
    if not corners:
        raise BenchError("no corner was timed")
    return {name: min(values[name] for values in corners.values()) for name in ("setup", "hold")}


# FLOW

def make_command(*arguments):
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise BenchError("FLOW_HOME is not set")
    return ["make", "-C", home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", *arguments]


def flow_variables(names):
    command = make_command("-s", *(f"print-{name}" for name in names))
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode:
        raise BenchError(f"cannot read the flow's settings: {result.stderr.strip() or result.stdout.strip()}")
    found = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            found[name] = value.strip()
    missing = [name for name in names if not found.get(name)]
    if missing:
        raise BenchError(f"the flow's configuration sets no {', '.join(missing)}")
    return found


def run_flow(folders):
    # Every run starts from empty flow folders, so no figure comes from an earlier run.
    for name in FLOW_FOLDERS:
        folder = Path(folders[name]).resolve()
        if WORK.resolve() not in folder.parents:
            raise BenchError(f"{name} is {folder}, outside {WORK}; not removing it")
        shutil.rmtree(folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    log_path = WORK / "make.log"
    with open(log_path, "w") as log:
        code = subprocess.run(make_command(), stdout=log, stderr=subprocess.STDOUT).returncode
    if code:
        tail = log_path.read_text(errors="replace").splitlines()[-5:]
        raise BenchError(f"the flow stopped with exit code {code}, see {log_path}: " + " | ".join(tail))


def read_report(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror or error}") from None


def routed_violations(log_folder, report_folder):
    """The router's own count, which its DRC report must match entry for entry."""
    route_log = Path(log_folder) / "5_2_route.log"
    drc_report = Path(report_folder) / "5_route_drc.rpt"
    counted = route_violations(read_report(route_log), str(route_log))
    listed = drc_report_violations(read_report(drc_report), str(drc_report))
    if listed != counted:
        raise BenchError(f"{drc_report} lists {listed} violations, {route_log} counts {counted}")
    return counted


# TIMING SESSIONS

SESSION = """\
read_liberty {liberty}
read_db {database}
read_spef {parasitics}
set ::clock_tree_built 1
read_sdc {constraints}
report_worst_slack -max -digits 6
report_worst_slack -min -digits 6
"""

# Fill, tap and antenna cells are left out of the count and the area.
SIZE = """\
check_antennas
set block [ord::get_db_block]
set units [[$block getDb] getDbuPerMicron]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master getType] in {CORE_SPACER CORE_WELLTAP CORE_ANTENNACELL ENDCAP}} continue
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
puts "cells = $cells"
puts [format "area_um2 = %.1f" $area]
"""


def time_corner(corner, liberty, results, constraints, sizes):
    folder = WORK / "timing"
    folder.mkdir(parents=True, exist_ok=True)
    inputs = {"liberty": liberty, "database": Path(results) / "6_final.odb",
              "parasitics": Path(results) / "6_final.spef", "constraints": constraints}
    for path in inputs.values():
        if not Path(path).is_file():
            raise BenchError(f"{corner}: no {path}")
    script = SESSION.format(**inputs) + (SIZE if sizes else "")
    (folder / f"{corner}.tcl").write_text(script)
    log_path = folder / f"{corner}.log"
    try:
        with open(log_path, "w") as log:
            code = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", f"{corner}.tcl"],
                                  cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    except OSError as error:
        raise BenchError(f"cannot run openroad: {error.strerror or error}") from None
    text = log_path.read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.startswith("[ERROR") or line.startswith("Error")]
    if code or errors:
        first = errors[0] if errors else f"exit code {code}"
        raise BenchError(f"{corner} timing session: {first} (see {log_path})")
    return text, str(log_path)


# COMMAND

def bench(rerun=True):
    names = [*FLOW_FOLDERS, "CORNERS", "ANKERCHARGE_SDC"]
    settings = flow_variables(names)
    corners = settings["CORNERS"].split()
    libraries = flow_variables([f"{corner.upper()}_LIB_FILES" for corner in corners])
    if rerun:
        run_flow(settings)

    figures = {}
    slacks = {}
    for index, corner in enumerate(corners):
        liberty = libraries[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise BenchError(f"corner {corner}: one Liberty file expected, found {len(liberty)}")
        text, source = time_corner(corner, liberty[0], settings["RESULTS_DIR"],
                                   settings["ANKERCHARGE_SDC"], index == 0)
        slacks[corner] = worst_slacks(text, source)
        if index == 0:
            figures["antennas"] = antenna_violations(text, source)
            figures["cells"], figures["area"] = design_size(text, source)

    figures["drc"] = routed_violations(settings["LOG_DIR"], settings["REPORTS_DIR"])
    return slacks, figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ctrlflow",
                                     description="The controller through the OpenROAD flow, "
                                                 "timed at its slow and fast corners.")
    parser.add_argument("--reuse", action="store_true",
                        help="judge the last flow run in build/flow again without running the flow")
    arguments = parser.parse_args(argv)

    try:
        slacks, figures = bench(rerun=not arguments.reuse)
        result = worst(slacks)
    except BenchError as error:
        print(f"ctrlflow: {error}", file=sys.stderr)
        return 2

    print("ankercharge_ctrl through the OpenROAD flow on sky130hd; each corner's Liberty timed "
          "alone on the final database with the flow's parasitics")
    for corner, values in slacks.items():
        print(f"setup_slack_{corner}_ns = {values['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {values['hold']:.4f}")
    print(f"setup_slack_ns = {result['setup']:.4f}")
    print(f"hold_slack_ns = {result['hold']:.4f}")
    print(f"drc_violations = {figures['drc']}")
    print(f"antenna_violations = {figures['antennas']}")
    print(f"violations = {figures['drc'] + figures['antennas']}")
    print(f"cells = {figures['cells']}")
    print(f"area_um2 = {figures['area']:.1f}")

    # CPU time of the flow and the timing sessions, for the CI budget
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0
