#!/usr/bin/env python3
"""Supply rejection of the fitted model from 10 kHz to 10 MHz, against the transistors at 100 kHz."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError, gain_at, load_plot
from model.records import (
    CORNERS,
    FIT_COMMAND,
    RECORDS,
    RecordError,
    corner_model,
    model_deck,
    run_jobs,
    shown,
    simulate,
    write_csv,
)

SCRIPT = "model/ripple.py"
DECK = "bench/records/ripple.sp"
RANGES = ("100k", "10k")
STATES = ("dark", "mid", "full")
PHOTOCURRENTS = {"100k": (0.0, 1.25e-6, 2.5e-6), "10k": (0.0, 12.5e-6, 25e-6)}
BAND = (10e3, 10e6)
POINTS_PER_DECADE = 20
SPOT = 100e3
AGREEMENT_DB = 3.0

PSRR_RUNS = RECORDS / "psrr/spec/psrr"
PSRR_COMMAND = (
    "signoff sim signoff/risefalltia.toml psrr --corner tt,ss_cold,ss_hot,ff_cold,ff_hot "
    "--samples 0 -j 2 --out build/records/psrr"
)
RANGE_LABELS = {"100k": "100 kOhm", "10k": "10 kOhm"}


def rejection(path):
    """Frequencies and -20 log10 |OUT / VDD| of one sweep, checked to cover the band."""
    plot = load_plot(path, "AC Analysis")
    frequency = plot.scale
    gain = plot.complex("v(out)") / plot.complex("v(vdd)")
    if frequency[0] > BAND[0] * (1 + 1e-9) or frequency[-1] < BAND[1] * (1 - 1e-9):
        raise MeasureError(f"{path}: sweep from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz misses the band")
    decades = np.log10(frequency[-1] / frequency[0])
    if len(frequency) - 1 < POINTS_PER_DECADE * decades * (1 - 1e-6):
        raise MeasureError(f"{path}: {len(frequency)} points are fewer than {POINTS_PER_DECADE} a decade")
    if np.any(np.abs(gain) == 0.0):
        raise MeasureError(f"{path}: OUT does not move with VDD at some frequency")
    spot = -20.0 * np.log10(gain_at(frequency, gain, SPOT))
    return frequency, -20.0 * np.log10(np.abs(gain)), spot


def model_sweep(corner):
    model = corner_model(corner)
    folder = RECORDS / "ripple" / corner
    names = {(name, state): f"ripple_{name}_{state}.raw" for name in RANGES for state in STATES}
    simulate(model_deck(DECK, model), folder, "ripple", list(names.values()))
    return {key: rejection(folder / raw) for key, raw in names.items()}


def transistor_points(corner):
    """psrr_100k_db, psrr_10k_db and the per-state OUT lines of the extracted-buffer psrr run."""
    log = PSRR_RUNS / corner / "run.log"
    if not log.is_file():
        raise RecordError(f"no transistor psrr run at {corner}: {shown(log)} is missing; it comes from {PSRR_COMMAND}")
    text = log.read_text(errors="replace")
    figures = {}
    for name in RANGES:
        found = re.findall(rf"^psrr_{name}_db = (\S+)\s*$", text, flags=re.MULTILINE)
        lines = re.findall(rf"^{RANGE_LABELS[name]}, Iph (\S+) A: OUT (\S+) dB", text, flags=re.MULTILINE)
        if len(found) != 1 or len(lines) != len(STATES):
            raise RecordError(f"{shown(log)} lacks psrr_{name}_db or its three {RANGE_LABELS[name]} lines")
        currents = [float(current) for current, _ in lines]
        if not np.allclose(currents, PHOTOCURRENTS[name], rtol=1e-6, atol=1e-12):
            raise RecordError(f"{shown(log)}: {RANGE_LABELS[name]} photocurrents {currents} are not {PHOTOCURRENTS[name]}")
        figures[name] = float(found[0])
        for state, (_, value) in zip(STATES, lines):
            figures[name, state] = float(value)
    return figures


def lowest(curves):
    """(state, rejection, frequency) of the lowest rejection over the band of any state's curve."""
    if not curves:
        raise MeasureError("no curves to pick the lowest rejection from")
    choice = None
    for state, (frequency, decibels, _) in curves.items():
        index = int(np.argmin(decibels))
        if choice is None or decibels[index] < choice[1]:
            choice = (state, float(decibels[index]), float(frequency[index]))
    return choice


def lowest_spot(curves):
    """(state, rejection) of the lowest rejection at 100 kHz."""
    if not curves:
        raise MeasureError("no curves to pick the lowest rejection from")
    state = min(curves, key=lambda name: curves[name][2])
    return state, float(curves[state][2])


def summary_rows(sweeps, points):
    """Per corner and range: the model's lowest over the band and at 100 kHz, and the transistors' point."""
    rows, findings = [], []
    for corner in CORNERS:
        for name in RANGES:
            row = {"corner": corner, "range": name, "transistor": points.get(corner, {}).get(name)}
            rows.append(row)
            if corner not in sweeps:
                continue
            curves = {state: sweeps[corner][name, state] for state in STATES}
            row["worst_state"], row["worst"], row["worst_at"] = lowest(curves)
            row["spot_state"], row["spot"] = lowest_spot(curves)
            if row["transistor"] is not None and abs(row["spot"] - row["transistor"]) > AGREEMENT_DB:
                findings.append(
                    f"{corner}, {RANGE_LABELS[name]}: the model gives {row['spot']:.1f} dB at 100 kHz "
                    f"and the transistors {row['transistor']:.1f} dB"
                )
    return rows, findings


def print_summary(sweeps, points, rows, output):
    print(f"Supply rejection -20 log10 |OUT / VDD| from {SCRIPT} (rows in {shown(output)})")
    print(f"Model: fitted Verilog-A model from {FIT_COMMAND}")
    print(f"Transistors: every block extracted, nominal, from {PSRR_COMMAND}")
    print()
    header = ("corner", "range", "model lowest (dB)", "at", "model 100 kHz (dB)", "transistors 100 kHz (dB)", "difference (dB)")
    print(f"{header[0]:8} {header[1]:5} {header[2]:>17} {header[3]:>16} {header[4]:>18} {header[5]:>24} {header[6]:>15}")
    for row in rows:
        transistor = "not run" if row["transistor"] is None else f"{row['transistor']:.1f}"
        if "worst" not in row:
            print(f"{row['corner']:8} {row['range']:5} {'no model':>17} {'':>16} {'':>18} {transistor:>24}")
            continue
        place = f"{row['worst_at'] / 1e3:.0f} kHz, {row['worst_state']}"
        spot = f"{row['spot']:.1f}, {row['spot_state']}"
        difference = "" if row["transistor"] is None else f"{row['spot'] - row['transistor']:+.1f}"
        print(
            f"{row['corner']:8} {row['range']:5} {row['worst']:17.1f} {place:>16} {spot:>18} "
            f"{transistor:>24} {difference:>15}"
        )

    print()
    print("At 100 kHz by state, model / transistors (dB)")
    print(f"{'corner':8} {'range':5} " + " ".join(f"{state:>13}" for state in STATES))
    for corner in CORNERS:
        if corner not in sweeps:
            continue
        for name in RANGES:
            cells = []
            for state in STATES:
                transistor = points.get(corner, {}).get((name, state))
                transistor = "-" if transistor is None else f"{transistor:.1f}"
                cells.append(f"{sweeps[corner][name, state][2]:.1f} / {transistor}")
            print(f"{corner:8} {name:5} " + " ".join(f"{cell:>13}" for cell in cells))


def main():
    sweeps, errors = run_jobs(model_sweep)
    failures = [f"{corner}: {error}" for corner, error in errors.items()]
    points = {}
    for corner in CORNERS:
        try:
            points[corner] = transistor_points(corner)
        except (RecordError, ValueError) as error:
            failures.append(f"{corner}: {error}")

    csv_rows = []
    for corner in CORNERS:
        for (name, state), (frequency, decibels, _) in sweeps.get(corner, {}).items():
            csv_rows += [
                {"corner": corner, "range": name, "state": state, "frequency_hz": float(f), "psrr_db": float(d)}
                for f, d in zip(frequency, decibels)
            ]
    output = RECORDS / "ripple.csv"
    write_csv(output, SCRIPT, ("corner", "range", "state", "frequency_hz", "psrr_db"), csv_rows)

    rows, findings = summary_rows(sweeps, points)
    print_summary(sweeps, points, rows, output)

    failures += [f"model disagrees by more than {AGREEMENT_DB:.0f} dB: {finding}" for finding in findings]
    for failure in failures:
        print(failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
