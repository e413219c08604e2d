#!/usr/bin/env python3
"""Print the README results table from the values.csv of a signoff run."""
import csv
import sys

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
ROWS = [
    ("charge_error", "Charge error after fit", "% FS", "{:.4f}"),
    ("function", "Gain error against Cs/Ci", "%", "{:.3f}"),
    ("settling", "Settling to 0.05 %", "ns", "{:.1f}"),
    ("ota_gain", "OTA gain over +-0.6 V", "dB", "{:.1f}"),
    ("phase_margin", "Differential phase margin", "deg", "{:.1f}"),
    ("cmfb_phase_margin", "CMFB phase margin", "deg", "{:.1f}"),
    ("startup", "Start-up to 10 mV", "us", "{:.2f}"),
    ("supply_current", "Supply current", "uA", "{:.0f}"),
    ("noise", "Input noise estimate (stretch)", "uVrms", "{:.0f}"),
    ("output_swing", "Largest differential output", "V", "{:.3f}"),
    ("input_gate_ron", "Input gate Ron, 0.6 to 1.2 V", "kohm", "{:.2f}"),
    ("reference_gate_ron", "Reference gate Ron", "kohm", "{:.2f}"),
    ("output_reset_ron", "Output reset gate Ron", "kohm", "{:.2f}"),
    ("clock_nonoverlap", "Clock non-overlap", "ns", "{:.2f}"),
    ("clock_advance", "Clock advance", "ns", "{:.2f}"),
    ("clock_edges", "Slowest gate edge", "ns", "{:.2f}"),
    ("clock_bit", "Bit errors on the reference lines", "", "{:.0f}"),
]


def main(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            values[(record["row"], record["where"])] = float(record["value"])
    print("| Figure | Unit | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for row, title, unit, style in ROWS:
        cells = []
        for corner in CORNERS:
            value = values.get((row, corner))
            cells.append(style.format(value) if value is not None else "")
        print(f"| {title} | {unit} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: results_table.py build/signoff/ankercharge/spec/values.csv")
    main(sys.argv[1])
