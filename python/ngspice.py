import os
import re
import subprocess
from pathlib import Path

LOG_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", re.IGNORECASE)


class SimulationError(Exception):
    pass


def signoff_paths():
    """The header, netlist and run folder that signoff gives a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    for name in names:
        if not os.environ.get(name):
            raise SimulationError(f"{name} is not set; run this through signoff")
    return tuple(os.environ[name] for name in names)


def start(directory, deck, deck_name="run.sp", log_name="run.log"):
    """ngspice in batch mode on a deck written into its own folder; the process and its open log."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    (directory / deck_name).write_text(deck)
    log = open(directory / log_name, "w")
    try:
        process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=directory,
                                   stdout=log, stderr=subprocess.STDOUT)
    except OSError as error:
        log.close()
        raise SimulationError(f"cannot run ngspice: {error.strerror or error}") from None
    return process, log


def finish(process, log):
    """Wait for one run and return its CPU seconds; a non-zero exit or an error line fails it."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log.close()
    path = Path(log.name)
    if process.returncode:
        raise SimulationError(f"ngspice exit code {process.returncode}, see {path}")
    text = path.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if LOG_ERROR.search(line)]
    if errors:
        raise SimulationError(f"ngspice: {errors[0]} (see {path})")
    return usage.ru_utime + usage.ru_stime


def run(directory, deck, deck_name="run.sp", log_name="run.log"):
    return finish(*start(directory, deck, deck_name, log_name))


def run_together(runs):
    """One ngspice for each name's (folder, deck), all at once; CPU seconds by name."""
    started, seconds, failures = {}, {}, []
    try:
        for name, (directory, deck) in runs.items():
            started[name] = start(directory, deck)
    finally:
        # A run already started is waited for even when a later one cannot start, so that no
        # ngspice outlives its bench.
        for name, (process, log) in started.items():
            try:
                seconds[name] = finish(process, log)
            except SimulationError as error:
                failures.append(f"{name}: {error}")
    if failures:
        raise SimulationError("; ".join(failures))
    return seconds
