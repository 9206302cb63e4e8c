#!/usr/bin/env python3
"""Prints the README's per-corner table from the spec/values.csv of a run's configurations."""

import sys
from pathlib import Path

from datasheet_table import rows_of

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

# label, then (configuration, row) for each figure shown in a cell, and the significant digits
FIGURES = [
    ("bw, 100 kOhm (MHz)", [("risefalltia", "bandwidth_100k")]),
    ("bw, 10 kOhm (MHz)", [("risefalltia", "bandwidth_10k")]),
    ("rise (V/us)", [("risefalltia", "slew_rise")]),
    ("fall (V/us)", [("risefalltia", "slew_fall")]),
    ("rise / fall", [("risefalltia", "slew_ratio")], 4),
    ("psrr, 100k (dB)", [("risefalltia", "psrr_100k")]),
    ("psrr, 10k (dB)", [("risefalltia", "psrr_10k")]),
    ("psrr, 100k, whole channel extracted flat (dB)", [("channel", "psrr_100k")]),
    ("phase margin, 100k / 10k (deg)", [("risefalltia", "stability_100k"), ("risefalltia", "stability_10k")]),
    ("phase margin, 10k, OTA configuration (deg)", [("ota", "stability_10k")]),
    ("gain ratio, feedback configuration", [("feedback", "gain_ratio")], 5),
    ("model bandwidth error, 100k / 10k (%)", [("risefalltia", "model_bandwidth_100k"), ("risefalltia", "model_bandwidth_10k")]),
    ("buffer 10 mV step overshoot (%)", [("risefalltia", "stability_buffer")]),
    ("pulse overshoot, 10k (%)", [("risefalltia", "pulse_overshoot_10k")]),
    ("pulse settling, 100k / 10k (us)", [("risefalltia", "pulse_settling_100k"), ("risefalltia", "pulse_settling_10k")]),
    ("gain error (%)", [("risefalltia", "function_corners")]),
    ("gain error, bias configuration (%)", [("bias", "function_corners")]),
    ("buffer 250 mV step overshoot (%)", [("buffer", "step_overshoot")]),
    ("VDD - OUT at the corner's full scale (V)", [("buffer", "headroom_full_scale")]),
]

FD_FIGURES = [
    ("bw, 100 kOhm (MHz)", [("risefalltia_fd", "bandwidth_100k")]),
    ("bw, 10 kOhm (MHz)", [("risefalltia_fd", "bandwidth_10k")]),
    ("gain ratio", [("risefalltia_fd", "gain_ratio")], 5),
    ("rise (V/us)", [("risefalltia_fd", "slew_rise")]),
    ("fall (V/us)", [("risefalltia_fd", "slew_fall")]),
    ("rise / fall", [("risefalltia_fd", "slew_ratio")], 4),
    ("each buffer's rise / fall, lower", [("risefalltia_fd", "buffer_ratio_low")], 4),
    ("psrr at 100 kHz, 100k / 10k (dB)", [("risefalltia_fd", "psrr_100k"), ("risefalltia_fd", "psrr_10k")]),
    ("psrr at 10 MHz, every level (dB)", [("risefalltia_fd", "psrr_10mhz_levels")]),
    ("phase margin, 100k / 10k / common mode (deg)", [
        ("risefalltia_fd", "stability_100k"), ("risefalltia_fd", "stability_10k"), ("risefalltia_fd", "stability_cm")
    ]),
    ("buffer 10 mV step overshoot (%)", [("risefalltia_fd", "stability_buffer")]),
    ("sense-node mean beyond half the gate drop (mV)", [("risefalltia_fd", "sense_mean")]),
    ("VDD - OUTP / OUTN - x at full scale (V)", [("risefalltia_fd", "window_top"), ("risefalltia_fd", "window_bottom")]),
    ("gain error (%)", [("risefalltia_fd", "function_corners")]),
    ("noise (nA rms)", [("risefalltia_fd", "noise_100k")]),
]


def cell(entries, corner, digits):
    values = [value for where, value, _ in entries if where == corner or where.startswith(corner + " sample ")]
    if not values:
        return "-"
    low, high = (f"{value:.{digits}g}" for value in (min(values), max(values)))
    return low if low == high else f"{low}-{high}"


def main(folder, figures):
    tables = {}
    print("| Figure | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for label, entries, *digits in figures:
        columns = []
        for config, row in entries:
            if config not in tables:
                tables[config] = rows_of(Path(folder) / config / "spec" / "values.csv")
            if row not in tables[config]:
                sys.exit(f"{folder}/{config}: row {row} has no figure")
            columns.append([cell(tables[config][row], corner, (digits or [3])[0]) for corner in CORNERS])
        print(f"| {label} | " + " | ".join(" / ".join(parts) for parts in zip(*columns)) + " |")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3) or sys.argv[2:] not in ([], ["--fd"]):
        sys.exit("usage: corner_table.py build/signoff [--fd]")
    main(sys.argv[1], FD_FIGURES if sys.argv[2:] else FIGURES)
