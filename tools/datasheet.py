#!/usr/bin/env python3
import argparse
import math
import os
import sys
import tomllib
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "tools"))

import chargesum
import loopgain
import modelbench
import modelcompare
import modelfit
import netlist
import records
import results_table
import spectrum

LIMITS = ROOT / "signoff" / "ankercharge.limits.toml"
CONFIG = ROOT / "signoff" / "ankercharge.toml"
DOCUMENT = ROOT / "doc" / "datasheet.rst"
PICTURES = ROOT / "doc" / "datasheet"
LAYOUT = ROOT / "doc" / "layout.png"
DEFAULT_RUN = "build/signoff/ankercharge/spec"

CORNERS = results_table.CORNERS
TYPICAL = "tt"
NOT_IN_RUN = "not in this run"
EMPTY = "–"

# rows that the README tables leave out
MORE_ROWS = [
    ("mismatch", "Charge error, mismatch samples", "% FS", "{:.4f}", "extracted"),
    ("mismatch_offset", "Output offset per transfer, mismatch samples", "mV", "{:.2f}", "extracted"),
    ("function_typ", "Gain error against Cs/Ci, typical", "%", "{:.3f}", "extracted"),
    ("clock_nonoverlap_max", "Clock non-overlap, largest", "ns", "{:.2f}", "extracted"),
    ("noise_known_answer", "Noise bench against kT/C", "%", "{:.2f}", "schematic"),
    ("pex_merge", "Merged extraction against Magic's, output increments", "% of step", "{:.5f}",
     "extracted, both forms"),
]
PRESENTATION = {row: (title.replace(" (stretch)", "").replace("+-", "±"), unit, style, view)
                for row, title, unit, style, view in results_table.ROWS + MORE_ROWS}
SUPPLY_ROW = "supply_current"

PICTURE_WIDTH = 6.0      # inches
PICTURE_DPI = 90


class DatasheetError(Exception):
    pass


# SPECIFICATION

def read_specification(limits=LIMITS, config=CONFIG):
    """The specification's rows, then the configuration's own, and the corners."""
    specs = []
    corners = []
    for path in (limits, config):
        try:
            with open(path, "rb") as stream:
                data = tomllib.load(stream)
        except OSError as error:
            raise DatasheetError(f"cannot read {path}: {error.strerror or error}") from None
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
        specs += data.get("spec", [])
        corners += data.get("corner", [])
    names = [spec.get("name") for spec in specs]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if None in names or repeated:
        raise DatasheetError(f"specification rows without a name or named twice: {repeated}")
    return specs, corners


def summarize(values, row):
    """Least, typical and greatest figure of a row, None where the run has none."""
    found = [value for (name, _), value in values.items() if name == row]
    return {
        "least": min(found) if found else None,
        "typical": values.get((row, TYPICAL)),
        "greatest": max(found) if found else None,
        "count": len(found),
    }


# TABLE

def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"≥ {spec['min']:g}")
    if "max" in spec:
        parts.append(f"≤ {spec['max']:g}")
    text = ", ".join(parts) if parts else "none"
    return text + (" (stretch)" if spec.get("stretch") else "")


def conditions(spec):
    corners = spec.get("corners", CORNERS)
    text = "every corner" if list(corners) == CORNERS else ", ".join(corners)
    if spec.get("samples"):
        text += f", {spec['samples']} samples"
    for name, value in spec.get("at", {}).items():
        text += f", {value} {name}"
    return text


def presentation(spec):
    name = spec["name"]
    if name in PRESENTATION:
        return PRESENTATION[name]
    print(f"datasheet: row {name} has no title and view here, its own name is printed",
          file=sys.stderr)
    return name, spec.get("unit", ""), "{:.4g}", "see the configuration"


def value_cells(summary, style, single):
    """Min, typ and max cells; a row judged at one place shows its typical cell alone."""
    if not summary["count"]:
        return [EMPTY, NOT_IN_RUN, EMPTY]
    typical = summary["typical"]
    typical_text = style.format(typical) if typical is not None else EMPTY
    if single:
        return [EMPTY, typical_text if typical is not None else NOT_IN_RUN, EMPTY]
    return [style.format(summary["least"]), typical_text, style.format(summary["greatest"])]


def figure_table(specs, values, supply):
    """Rows of the specification table, with the whole-IP supply after the transfer supply row."""
    table = []
    for spec in specs:
        title, unit, style, view = presentation(spec)
        corners = spec.get("corners", CORNERS)
        single = len(corners) == 1 and not spec.get("samples")
        cells = value_cells(summarize(values, spec["name"]), style, single)
        if single and corners[0] != TYPICAL and cells[1] != NOT_IN_RUN:
            cells[1] = style.format(values[(spec["name"], corners[0])])
        table.append([title, conditions(spec), *cells, limit_text(spec), unit, view])
        if spec["name"] == SUPPLY_ROW:
            table.append(supply_row(supply))
    return table


def supply_row(supply):
    keyed = {("whole_ip", corner): value for corner, value in supply.items()}
    summary = summarize(keyed, "whole_ip")
    where = ", ".join(corner for corner in CORNERS if corner in supply) or TYPICAL
    cells = value_cells(summary, "{:.0f}", len(supply) <= 1)
    if len(supply) == 1 and TYPICAL not in supply:
        cells[1] = f"{next(iter(supply.values())):.0f}"
    return ["Supply current of the whole IP", f"{where}, startup bench", *cells, "none", "uA",
            "extracted, controller as kit cells"]


def missed_rows(specs, values):
    missed = []
    for spec in specs:
        found = [value for (name, _), value in values.items() if name == spec["name"]]
        if any(value < spec["min"] for value in found if "min" in spec) or \
                any(value > spec["max"] for value in found if "max" in spec):
            missed.append(spec["name"] + (" (stretch)" if spec.get("stretch") else ""))
    return missed


def list_table(title, header, rows, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1",
             f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0] or EMPTY}")
        lines += [f"     - {cell or EMPTY}" for cell in row[1:]]
    return "\n".join(lines)


# RECORDS FOR THE CURVES

def require_curve(values, what):
    """Refuse a curve that is empty, not finite or zero throughout."""
    values = numpy.asarray(values, dtype=float)
    if values.size == 0:
        raise DatasheetError(f"{what}: no points")
    if not numpy.all(numpy.isfinite(values)):
        raise DatasheetError(f"{what}: values that are not finite")
    if not numpy.any(values):
        raise DatasheetError(f"{what}: zero throughout")
    return values


def charge_residuals(run):
    curves = {}
    for corner in CORNERS:
        path = Path(run) / "transfer" / corner / "transfer_record.dat"
        result = chargesum.fit(chargesum.read_record(path))
        residuals = 100 * numpy.array(result["residuals"]) / result["full_scale"]
        transfers = result["first"] + numpy.arange(len(residuals))
        curves[corner] = (transfers, require_curve(residuals, f"{path}, residuals"))
    return curves


def settling_step(run):
    path = Path(run) / "model" / TYPICAL / "step" / "step.dat"
    record = modelfit.read_columns(path, ["time", "vout", "clock"])
    time = record["time"]
    output = require_curve(record["vout"], f"{path}, vout")

    # the two lengthened transfer phases
    steps = []
    for fall, end in modelfit.long_phases(time, record["clock"], record["clock"].max()):
        window = slice(fall, end + 1)
        final = output[end]
        steps.append((time[window] - time[fall], numpy.abs(output[window] - final),
                      final - output[fall]))
    if len(steps) != 2:
        raise DatasheetError(f"{path}: {len(steps)} lengthened transfer phases, 2 are needed")
    for _, _, moved in steps:
        if abs(moved) < 0.5:
            raise DatasheetError(f"{path}: a lengthened transfer moved {moved * 1e3:.0f} mV, "
                                 f"not a full-scale step")
    return time, output, steps


def gain_curves(run):
    curves = {}
    for corner in CORNERS:
        path = Path(run) / "model" / corner / "gain" / "gain.dat"
        record = modelfit.read_columns(path, ["vout", "input"])
        fitted = modelfit.gain_curve(record["vout"], record["input"])
        middle, gain = modelfit.incremental_gain(record["vout"], record["input"])
        curves[corner] = (middle, require_curve(20 * numpy.log10(gain), f"{path}, gain"), fitted)
    return curves


def loop_curves(run):
    curves = {}
    for state, _ in loopgain.STATES:
        for loop in loopgain.LOOPS:
            folder = Path(run) / "loop" / TYPICAL
            frequency, *voltage = loopgain.read_sweep(folder / f"{state}_{loop}_voltage.dat")
            _, *current = loopgain.read_sweep(folder / f"{state}_{loop}_current.dat")
            gain = loopgain.loop_gain(voltage, current)
            figures = loopgain.margin(frequency, gain)
            level = require_curve([20 * math.log10(abs(value)) for value in gain],
                                  f"{folder}, {state} {loop} loop gain")
            phase = numpy.degrees(loopgain.unwrapped_phase(gain))
            curves[state, loop] = (numpy.array(frequency), level, phase, figures)
    return curves


def replay_curves(run):
    folder = Path(run) / "model" / TYPICAL
    transistor = records.read_table(folder / "replay" / "record.dat", ["cycle", "vout"], DatasheetError)
    model = records.read_table(folder / "model" / "model_record.dat", ["cycle", "vout"], DatasheetError)
    measured = modelcompare.outputs_by_cycle(transistor, "transistor")
    modelled = modelcompare.outputs_by_cycle(model, "model")
    release = modelbench.RELEASE
    cycles = range(release, release + modelbench.REPLAY_TRANSFERS + 1)
    for name, outputs in (("transistor", measured), ("model", modelled)):
        absent = [cycle for cycle in cycles if cycle not in outputs]
        if absent:
            raise DatasheetError(f"{folder}: the {name} record lacks cycle {absent[0]}")
    transfers = numpy.arange(modelcompare.FIRST_COMPARED, modelbench.REPLAY_TRANSFERS + 1)
    difference = [100 * ((modelled[release + t] - modelled[release + t - 1])
                         - (measured[release + t] - measured[release + t - 1])) / modelcompare.FULL_STEP
                  for t in transfers]
    return (numpy.array(cycles) - release,
            require_curve([measured[cycle] for cycle in cycles], f"{folder}, transistor output"),
            require_curve([modelled[cycle] for cycle in cycles], f"{folder}, model output"),
            transfers, require_curve(difference, f"{folder}, increment difference"))


def model_spectrum(run):
    path = Path(run) / "model" / TYPICAL / "sfdr" / "sfdr_bits.dat"
    samples = 2.0 * spectrum.read_bits(path, spectrum.CYCLES) - 1.0
    figures = spectrum.measure(samples, spectrum.TONE_BIN, spectrum.CYCLES // spectrum.BAND_DIVIDER)
    window = spectrum.blackman_harris(spectrum.CYCLES)
    amplitude = 2 * numpy.abs(numpy.fft.rfft(samples * window)) / window.sum()
    level = 20 * numpy.log10(numpy.maximum(amplitude, 1e-12))

    # Each point is the peak of a group of bins, one bin a point at the low end and wider
    # groups towards fs/2, so the picture keeps every spur and stays small.
    edges = numpy.unique(numpy.round(numpy.geomspace(1, len(level) - 1, 700)).astype(int))
    bins = [int(start + numpy.argmax(level[start:stop])) for start, stop in zip(edges[:-1], edges[1:])]
    figures["spur_dbfs"] = float(level[figures["spur_bin"]])
    return numpy.array(bins) / spectrum.CYCLES, require_curve(level[bins], f"{path}, spectrum"), figures


def load_curves(run):
    return {
        "charge": charge_residuals(run),
        "step": settling_step(run),
        "gain": gain_curves(run),
        "loop": loop_curves(run),
        "replay": replay_curves(run),
        "spectrum": model_spectrum(run),
    }


# PICTURES

def draw(curves, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    pyplot.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3,
                            "lines.linewidth": 1.0, "legend.fontsize": 7, "legend.frameon": False})
    folder.mkdir(parents=True, exist_ok=True)
    written = {}

    def save(figure, name):
        figure.tight_layout()
        path = folder / f"{name}.png"
        figure.savefig(path, dpi=PICTURE_DPI, metadata={"Software": None})
        pyplot.close(figure)
        written[name] = path

    # charge residual
    figure, axes = pyplot.subplots(figsize=(PICTURE_WIDTH, 2.6))
    for corner, (transfers, residuals) in curves["charge"].items():
        axes.plot(transfers, residuals, marker=".", markersize=3, label=corner)
    axes.set_xlabel("transfer")
    axes.set_ylabel("residual (% of full scale)")
    axes.legend(ncol=4)
    save(figure, "charge_residual")

    # settling step
    time, output, steps = curves["step"]
    figure, (top, bottom) = pyplot.subplots(1, 2, figsize=(PICTURE_WIDTH, 2.6))
    top.plot(time * 1e9, output)
    top.set_xlabel("time (ns)")
    top.set_ylabel("differential output (V)")
    for (since, error, moved), colour in zip(steps, ("C1", "C2")):
        kept = error > 0
        bottom.semilogy(since[kept] * 1e9, error[kept] * 1e3, colour,
                        label=f"{moved:+.2f} V step")
    bottom.axhline(0.3, color="k", linestyle="--", linewidth=0.8, label="0.05 % of 0.6 V")
    bottom.set_xlim(0, 120)
    bottom.set_ylim(1e-3, 1e3)
    bottom.set_xlabel("time from the fall of clk (ns)")
    bottom.set_ylabel("distance from final value (mV)")
    bottom.legend()
    save(figure, "settling_step")

    # OTA gain
    figure, axes = pyplot.subplots(figsize=(PICTURE_WIDTH, 2.6))
    for corner, (middle, gain_db, _) in curves["gain"].items():
        axes.plot(middle, gain_db, label=corner)
    axes.axhline(60, color="k", linestyle="--", linewidth=0.8, label="60 dB")
    for edge in (-0.6, 0.6):
        axes.axvline(edge, color="grey", linestyle=":", linewidth=0.8)
    axes.set_ylim(20, 80)
    axes.set_xlabel("differential output (V)")
    axes.set_ylabel("incremental gain (dB)")
    axes.legend(ncol=5, loc="lower center")
    save(figure, "ota_gain")

    # loop gain
    figure, (magnitude, phase) = pyplot.subplots(2, 1, figsize=(PICTURE_WIDTH, 3.6), sharex=True)
    for (state, loop), (frequency, level, angle, figures) in curves["loop"].items():
        label = (f"{'differential' if loop == 'diff' else 'common mode'}, phase {state[-1]}, "
                 f"PM {figures['pm_deg']:.1f} deg at {figures['crossover_mhz']:.0f} MHz")
        magnitude.semilogx(frequency, level, label=label)
        phase.semilogx(frequency, angle)
    magnitude.axhline(0, color="k", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.legend(loc="lower left")
    phase.axhline(-180, color="k", linewidth=0.8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    save(figure, "loop_gain")

    # model against the transistors
    cycles, measured, modelled, transfers, difference = curves["replay"]
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(PICTURE_WIDTH, 3.4), sharex=True)
    top.plot(cycles, measured, marker=".", markersize=3, label="extracted core")
    top.plot(cycles, modelled, linestyle="--", label="model")
    top.set_ylabel("differential output (V)")
    top.legend(ncol=2)
    bottom.plot(transfers, difference, marker=".", markersize=3)
    bottom.set_ylabel("increment difference\n(% of full scale)")
    bottom.set_xlabel("transfer")
    save(figure, "model_replay")

    # modulator spectrum
    frequency, level, figures = curves["spectrum"]
    figure, axes = pyplot.subplots(figsize=(PICTURE_WIDTH, 2.6))
    axes.semilogx(frequency, level, linewidth=0.7)
    axes.axvline(1 / spectrum.BAND_DIVIDER, color="k", linestyle="--", linewidth=0.8,
                 label=f"band edge fs/{spectrum.BAND_DIVIDER}")
    axes.plot(figures["spur_bin"] / spectrum.CYCLES, figures["spur_dbfs"], "x", color="C3",
              label="largest spur in band")
    axes.set_xlim(frequency[0], 0.5)
    axes.set_ylim(-160, 10)
    axes.set_xlabel("frequency / fs")
    axes.set_ylabel("level (dBFS)")
    axes.set_title(f"SFDR {figures['sfdr_db']:.1f} dB, largest spur on bin {figures['spur_bin']}",
                   fontsize=8)
    axes.legend(loc="lower right")
    save(figure, "model_spectrum")
    return written


# DOCUMENT

BLOCK_DIAGRAM = """\
 vinp, vinn ─────►┌─────────────────────────────┐
 vrefp, vrefn ───►│ ankercharge_core            │
 vcmi, vcmo ─────►│ bias, integrator (OTA,      ├──► voutp, voutn
 ibias ──────────►│ CMFB, network), clocks      │    (0.5 pF each)
 clk ──────┬─────►│                             │
 d ─────┬──┼─────►│                             │
        │  │      └──────────────▲──────────────┘
        │  │                     │ rst
        │  │      ┌──────────────┴──────────────┐
        │  └─────►│ ankercharge_ctrl            ├──► ready
        └────────►│ observes d                  ├──► overload
 rst_n ──────────►│                             │
 en ─────────────►│ sky130_fd_sc_hd cells       │
                  └─────────────────────────────┘"""

RESET_WAVES = """\
 clk         __‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾__‾‾
 rising edge   1   2   3   4   5   6   7   8
 rst_n, en   _‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
 rst         ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾__________
 ready       ______________________________‾‾‾‾‾‾‾‾‾‾"""

PINS = [
    ("vdd, vss", "supply", "1.62 to 1.98 V"),
    ("ibias", "input", "10 uA into the pin"),
    ("vinp, vinn", "input", "0.9 V common mode, ±0.6 V differential"),
    ("vrefp, vrefn", "input", "1.2 V and 0.6 V (±0.6 V differential)"),
    ("vcmi", "input", "0.5 V, summing-node common mode"),
    ("vcmo", "input", "0.8 V, output common mode"),
    ("clk", "input", "5 MHz, high is phase 1 (sampling), low is phase 2 (transfer)"),
    ("d", "input", "modulator bit, decided during phase 1"),
    ("rst_n", "input", "reset, active low, asserted asynchronously"),
    ("en", "input", "enable, active high"),
    ("voutp, voutn", "output", "vcmo common mode, ±0.6 V differential, 0.5 pF load each"),
    ("ready", "output", "high once the integrator has left reset"),
    ("overload", "output", "high while the last 32 or more sampled bits are equal"),
]

OPERATING = [
    ("Supply voltage, vdd to vss", "1.62", "1.8", "1.98", "V"),
    ("Temperature", "0", "27", "85", "C"),
    ("Clock frequency, 50 % duty cycle", "", "5", "", "MHz"),
    ("Bias current into ibias", "", "10", "", "uA"),
    ("Input common mode", "", "0.9", "", "V"),
    ("Differential input, vinp − vinn", "−0.6", "", "+0.6", "V"),
    ("vrefp", "", "1.2", "", "V"),
    ("vrefn", "", "0.6", "", "V"),
    ("vcmi", "", "0.5", "", "V"),
    ("vcmo", "", "0.8", "", "V"),
    ("Load on each output", "", "0.5", "", "pF"),
]


def corner_rows(corners):
    rows = []
    for corner in corners:
        passives = corner.get("res") or corner.get("cap")
        rows.append([corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                     f"{passives}" if passives else "typical"])
    return rows


def series(names):
    names = [f"``{name.split()[0]}``" + name[len(name.split()[0]):] for name in names]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def heading(text, mark):
    return f"{text}\n{mark * len(text)}"


def figure_block(path, alternative, caption, document):
    return "\n".join([f".. figure:: {Path(os.path.relpath(path, Path(document).parent)).as_posix()}",
                      f"   :alt: {alternative}", "", f"   {caption}"])


def render(label, specs, corners, values, supply, pictures, origin=None, document=DOCUMENT):
    table = figure_table(specs, values, supply)
    missed = missed_rows(specs, values)
    absent = [spec["name"] for spec in specs if not summarize(values, spec["name"])["count"]]
    source = f" ({origin})" if origin else ""
    parts = [
        f".. Generated by tools/datasheet.py from the {label}{source}. Do not edit.",
        heading("ankercharge datasheet", "="),

        "ankercharge is a fully differential switched-capacitor integrator on SKY130 with 1.8 V "
        "devices. It is the first stage of a second-order delta-sigma monitor ADC. Each clock cycle "
        "it samples the differential input on Cs = 1 pF per side, subtracts a ±0.6 V reference "
        "chosen by the modulator bit, and moves the difference onto Ci = 2 pF per side, so its gain "
        "is Cs/Ci = 0.5. Full scale is a 0.6 V step of the differential output.",

        "The transfer is built so that its error is linear. The input and reference switches are "
        "complementary LVT transfer gates whose channel charges balance at the 0.9 V input common "
        "mode, and the NMOS switches on the OTA side of the sampling capacitors open on advanced "
        "phases (bottom-plate sampling). The two halves are identical, so even-order injection "
        "lands as common mode and what remains is gain and offset. The OTA is a folded cascode "
        "with switched-capacitor common-mode feedback.",

        "A small controller holds the integrator in reset after power-up and while the IP is "
        "disabled, raises ready when the integrator leaves reset, and flags overload when the "
        "modulator bit stops toggling.",

        f"Every figure and curve in this sheet comes from the {label} of "
        "``signoff run signoff/ankercharge.toml``, and each says which view it comes from.",

        heading("Block diagram", "-"),
        "ankercharge contains the integrator core, ankercharge_core, and the controller, "
        "ankercharge_ctrl, both on vdd and vss. The core holds the bias, the integrator "
        "(ankercharge_integrator) and the clocks block, which makes the switch phases from clk and "
        "latches d and rst during phase 1, and is drawn as one cell.",
        "::\n\n" + "\n".join("   " + line for line in BLOCK_DIAGRAM.splitlines()),

        heading("Pins", "-"),
        list_table("Pins of ankercharge", ["Pin", "Direction", "Value"], PINS, [18, 12, 70]),

        heading("Operating conditions", "-"),
        list_table("Operating conditions", ["Parameter", "Min", "Typ", "Max", "Unit"], OPERATING,
                   [46, 12, 12, 12, 18]),
        "We judge every figure at the corners below. A row judged at fewer corners names them in "
        "the table of figures.",
        list_table("Corners",
                   ["Corner", "Process", "vdd (V)", "Temperature (C)", "Resistors and capacitors"],
                   corner_rows(corners), [18, 14, 14, 20, 34]),

        heading("Clock and reset timing", "-"),
        "clk high is phase 1, in which the input is sampled, and clk low is phase 2, in which the "
        "charge is transferred. The modulator bit d is decided during phase 1 from the output that "
        "the last transfer left, and the core takes it when clk falls. d needs 3 ns of setup to "
        "the fall of clk. The controller samples d on the same edge.",
        "The core's phase-2 switches open a few nanoseconds after clk rises, so a next stage must "
        "connect its sampling capacitors to voutp and voutn only once the core's phase 2 has ended. "
        "A 0.5 pF next stage that samples from the rise of clk fails the specification's "
        "charge-error limit.",
        "Asserting rst_n sets rst high and ready and overload low at once, without a clock edge. "
        "While rst_n or en is low, rst stays high, and with nominal devices its switches hold the "
        "differential output at zero and the output common mode at vcmo. The vcmo source must sink "
        "the current that the OTA drives through the output reset gates while rst is high. The "
        "core keeps phase 1 running in reset and holds every phase-2 line off, so no transfer "
        "disturbs the held nodes and the integrator leaves reset at zero. Once "
        "both are high, rst falls and ready rises on the 8th rising edge of clk, and the two "
        "synchronizer stages that the release and en pass count within these edges. The startup "
        "bench releases rst_n with en high at 1.5 us, so that edge comes at 3.0 us. When en falls, "
        "rst rises on the third rising edge after it (two synchronizer stages and the ready "
        "register).",
        "::\n\n" + "\n".join("   " + line for line in RESET_WAVES.splitlines()),
        "Under mismatch at ss_cold the minimum-size CMFB reset switch can fail to hold the CMFB "
        "control node after a power-up. The outputs then leave reset with their common mode well "
        "above vcmo, and the CMFB removes that error after the release.",
        "overload rises when the 32nd equal bit in a row is sampled and falls at the first bit that "
        "differs. It is low while rst is high. Overload does not reset the integrator, because a "
        "steady input near full scale gives long runs of equal bits and is valid. The integrator is "
        "reset only through rst_n or en.",
        "rst, ready and overload change only on the rising edge of clk, at the start of phase 1, so "
        "rst reaches the core's phase-1 latch early in the phase and cannot race its closing edge.",

        heading("Performance", "-"),
        f"The table gives every row of the specification and the design's own rows from the {label}. "
        "Min and max are taken over the corners or samples that the row is judged at, and typ is "
        "the tt figure. A row judged at one place shows that figure alone. The View column says "
        "where each figure comes from:",
        "\n".join([
            "- extracted: a bench that instantiates the core, which runs the whole core's extracted "
            "netlist (bias, integrator, clocks and the wires between them, capacitance only, "
            "parallel fingers merged), or the loop bench on the extracted integrator cell",
            "- schematic: a bench of a single block on its schematic, with estimated wire loads",
            "- model against extracted: the real-number model, with the parameters of that corner, "
            "against the replayed transient of the extracted core",
            "- model: the real-number model alone",
            "- extracted, controller as kit cells: the startup bench, which runs ankercharge with "
            "the extracted core and the controller's sky130_fd_sc_hd netlist from its RTL",
            "- RTL and model, RTL and gate-level: the controller's Icarus benches, around the model "
            "and on the RTL and its gate netlist",
            "- routed: the controller through the stock OpenROAD flow, timed at the slow and fast "
            "Liberty corners",
        ]),
        "The controller's rows are judged once and listed at tt.",
        list_table(f"Figures of the {label}",
                   ["Figure", "Judged at", "Min", "Typ (tt)", "Max", "Limit", "Unit", "View"],
                   table, [26, 14, 9, 9, 9, 11, 7, 15]),
    ]

    # notes under the table
    notes = ["The supply current row is the core's mean vdd current in the transfer bench, judged "
             "against the specification's 500 uA at typical. The whole IP's current, controller "
             "included, is the startup bench's supply_ua and is printed beside it. The mismatch "
             "rows come from runs that start from an operating point in reset. After a power-up "
             "the first transfers err more, still within the specification's limit."]
    if not supply:
        notes.append("The startup bench of this run printed no supply current, so the whole IP's "
                     "figure is not in this run.")
    if missed:
        notes.append(f"Rows that miss their limits in this run: {series(missed)}.")
    if absent:
        notes.append(f"Rows not in this run: {series(absent)}.")
    parts.append(" ".join(notes))

    parts += [
        heading("Curves", "-"),
        f"Every curve comes from the records of the {label}.",
        figure_block(pictures["charge_residual"], "charge residual per transfer",
                     "Charge residual of each transfer after the gain and offset fit, in % of the "
                     "1.2 pC full scale. Transfer bench at every corner, 100 cycles, extracted core, "
                     f"{label}.", document),
        figure_block(pictures["settling_step"], "settling of two full-scale steps",
                     "Two full-scale transfers with phase 2 lengthened to 400 ns, and the distance "
                     "of each from its final value. Model bench step response at tt, extracted core, "
                     f"{label}.", document),
        figure_block(pictures["ota_gain"], "incremental OTA gain across the output range",
                     "Incremental DC gain of the OTA and CMFB in the hold state across ±1 V of "
                     "differential output. The specification's 60 dB applies across ±0.6 V (dotted). "
                     f"Model bench gain curve at every corner, schematic, {label}.", document),
        figure_block(pictures["loop_gain"], "loop gain magnitude and phase",
                     "Loop gain of the differential and common-mode loops in both switch states, "
                     "by double injection at the input-pair and controlled-sink gates. Loop bench at "
                     f"tt, extracted integrator cell, {label}.", document),
        figure_block(pictures["model_replay"], "model against the transistors over the replayed tone",
                     "Differential output over the replayed 0.9 FS tone, one period in 100 transfers, "
                     "and the difference of the per-transfer increments from the third transfer on. "
                     f"Model bench at tt, model against extracted, {label}.", document),
        figure_block(pictures["model_spectrum"], "spectrum of the modulator bit stream",
                     "Spectrum of 65,536 bits of the second-order feed-forward modulator built on the "
                     f"model with the tt parameters, −6 dBFS tone on bin {spectrum.TONE_BIN}, "
                     f"Blackman-Harris window, peak of each group of bins. Model, {label}.", document),

        heading("Layout", "-"),
        "ankercharge_core is drawn as one cell of 139.2 um by 291.7 um (0.041 mm2): the "
        "integrator (OTA, CMFB and the switch and capacitor network, 110 um by 257 um) in the "
        "middle, the clocks block along its top edge over the switch rows, and the bias block "
        "beside the OTA. The twelve 0.5 pF units sit in one common-centroid array with a ring of "
        "dummies, the summing-node lines run shielded from the array to the input pair, and no "
        "clock line runs beside a summing node, vcmfb, a left plate or a bias line without a "
        "grounded line between them.",
        figure_block(LAYOUT, "layout of ankercharge_core",
                     "ankercharge_core, layout view, rendered from the drawn cell by the layout "
                     "script (make picture) in the PDK's layer colours. The picture is not made from "
                     "a sign-off run.", document),
    ]
    return "\n\n".join(parts) + "\n"


# COMMAND

def origin_of(run):
    try:
        return Path(run).resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet",
                                     description="doc/datasheet.rst and its curves from a signoff run.")
    parser.add_argument("run", nargs="?", default=DEFAULT_RUN,
                        help=f"the run folder of `signoff run` (default {DEFAULT_RUN})")
    parser.add_argument("--label", help="the run as the datasheet names it, "
                                        "for example \"clean-clone CI run of 2026-12-25\"")
    parser.add_argument("--output", default=DOCUMENT, type=Path, help=argparse.SUPPRESS)
    parser.add_argument("--pictures", default=PICTURES, type=Path, help=argparse.SUPPRESS)
    arguments = parser.parse_args(argv)
    run = Path(arguments.run)
    label = arguments.label or f"signoff run in {run}"

    try:
        if not run.is_dir():
            raise DatasheetError(f"{run} is not a run folder")
        values = records.read_values(run / "values.csv", DatasheetError)
        specs, corners = read_specification()
        supply = records.supply_figures(run, CORNERS, DatasheetError)
        if not LAYOUT.exists():
            raise DatasheetError(f"{LAYOUT} is missing")
        curves = load_curves(run)
        pictures = draw(curves, arguments.pictures)
        text = render(label, specs, corners, values, supply, pictures, origin_of(run),
                      arguments.output)
    except (DatasheetError, chargesum.ChargeSumError, netlist.NetlistError, modelfit.FitError,
            modelcompare.CompareError, spectrum.SpectrumError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2
    arguments.output.write_text(text, encoding="utf-8")
    print(f"wrote {arguments.output} and {len(pictures)} curves in {arguments.pictures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
