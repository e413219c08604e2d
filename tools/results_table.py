#!/usr/bin/env python3
"""Print the README results tables from the values.csv of a signoff run and its model logs."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

import records

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
# The benches that instantiate the core run the whole core's extracted netlist, the loop bench the
# extracted integrator cell, and the rest the blocks' schematics.
ROWS = [
    ("charge_error", "Charge error after fit", "% FS", "{:.4f}", "extracted"),
    ("function", "Gain error against Cs/Ci", "%", "{:.3f}", "extracted"),
    ("settling", "Settling to 0.05 %", "ns", "{:.1f}", "extracted"),
    ("ota_gain", "OTA gain over +-0.6 V", "dB", "{:.1f}", "schematic"),
    ("phase_margin", "Differential phase margin", "deg", "{:.1f}", "extracted"),
    ("cmfb_phase_margin", "CMFB phase margin", "deg", "{:.1f}", "extracted"),
    ("startup", "Start-up to 10 mV", "us", "{:.2f}", "extracted, controller as kit cells"),
    ("reset_residue", "Output left by reset", "mV", "{:.2f}", "extracted, controller as kit cells"),
    ("supply_current", "Supply current", "uA", "{:.0f}", "extracted"),
    ("startup.supply_ua", "Supply current of the whole IP, with the controller", "uA", "{:.0f}",
     "extracted, controller as kit cells"),
    ("noise", "Input noise estimate (stretch)", "uVrms", "{:.0f}", "schematic"),
    ("output_swing", "Largest differential output", "V", "{:.3f}", "extracted"),
    ("input_gate_ron", "Input gate Ron, 0.6 to 1.2 V", "kohm", "{:.2f}", "schematic"),
    ("reference_gate_ron", "Reference gate Ron", "kohm", "{:.2f}", "schematic"),
    ("output_reset_ron", "Output reset gate Ron", "kohm", "{:.2f}", "schematic"),
    ("clock_nonoverlap", "Clock non-overlap", "ns", "{:.2f}", "extracted"),
    ("clock_advance", "Clock advance", "ns", "{:.2f}", "extracted"),
    ("clock_edges", "Slowest gate edge", "ns", "{:.2f}", "extracted"),
    ("clock_bit", "Bit errors on the reference lines", "", "{:.0f}", "extracted"),
    ("model_agreement", "Model step error, replayed tone", "% FS", "{:.4f}", "model against extracted"),
    ("model_swing", "Largest output, replayed tone", "V", "{:.3f}", "extracted"),
    ("sfdr", "SFDR of the modulator (stretch)", "dB", "{:.1f}", "model"),
    ("logic_bench", "Controller bench failures", "", "{:.0f}", "RTL and model"),
    ("logic_reset", "Unknown outputs after reset", "", "{:.0f}", "RTL and gate-level"),
    ("logic_setup", "Controller setup slack, slow and fast", "ns", "{:.2f}", "routed"),
    ("logic_hold", "Controller hold slack, slow and fast", "ns", "{:.3f}", "routed"),
    ("logic_route", "Controller DRC and antenna violations", "", "{:.0f}", "routed"),
]
# model parameters, as the model bench prints them at each corner
PARAMETERS = [
    ("k", "k, transfer ratio", "", "{:.5f}"),
    ("vos_mv", "vos, offset per transfer", "mV", "{:.3f}"),
    ("gain_centre_db", "A(0), OTA gain at the centre", "dB", "{:.1f}"),
    ("clip_low_v", "Clip, negative", "V", "{:.3f}"),
    ("clip_high_v", "Clip, positive", "V", "{:.3f}"),
    ("slew_v_per_us", "Slew rate", "V/us", "{:.1f}"),
    ("tau_ns", "Settling time constant", "ns", "{:.2f}"),
    ("fit_residual_mv", "Characterization fit residual", "mV", "{:.3f}"),
]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class TableError(Exception):
    pass


def main(path):
    try:
        values = records.read_values(path, TableError)
        supply = records.supply_figures(Path(path).parent, CORNERS, TableError)
    except TableError as error:
        sys.exit(f"results_table: {error}")
    for corner, value in supply.items():
        values[("startup.supply_ua", corner)] = value
    print("| Figure | Unit | View | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    for row, title, unit, style, view in ROWS:
        cells = []
        for corner in CORNERS:
            value = values.get((row, corner))
            cells.append(style.format(value) if value is not None else "")
        print(f"| {title} | {unit} | {view} | " + " | ".join(cells) + " |")

    printed = {}
    for corner in CORNERS:
        log = Path(path).parent / "model" / corner / "command.log"
        if log.exists():
            for line in log.read_text().splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    printed[(match.group(1), corner)] = float(match.group(2))
    print()
    print("| Model parameter | Unit | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for name, title, unit, style in PARAMETERS:
        cells = [style.format(printed[(name, corner)]) if (name, corner) in printed else ""
                 for corner in CORNERS]
        print(f"| {title} | {unit} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: results_table.py build/signoff/ankercharge/spec/values.csv")
    main(sys.argv[1])
