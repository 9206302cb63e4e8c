#!/usr/bin/env python3
"""Draws the datasheet curves in doc/ from the ac, slew, noise and pulse runs under build/curves and the ripple records."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import NullFormatter, ScalarFormatter

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError, bandwidth, load_plot, slew_rate
from measure.frequency import HALF_POWER_DB

CONFIG = "signoff/risefalltia.toml"
BLOCKS = ("bias", "ota", "feedback", "buffer")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SLEW_CORNERS = ("tt", "ss_cold", "ff_cold")
COLOURS = {
    "tt": "black",
    "ss_cold": "tab:blue",
    "ss_hot": "tab:orange",
    "ff_cold": "tab:cyan",
    "ff_hot": "tab:red",
}
DPI = 100

FIRST_EDGE = 0.5e-6
SECOND_EDGE = 1.5e-6
RECORD_END = 2.5e-6
EDGE_WINDOW = (-20e-9, 160e-9)


class CurveError(Exception):
    pass


def run_file(root, bench, corner, filename):
    """A raw file from the nominal run of one bench at one corner, with every block it holds extracted."""
    folder = root / bench / "spec" / bench / corner
    path = folder / filename
    if not path.is_file():
        raise CurveError(
            f"{path} is missing; run signoff sim {CONFIG} {bench} --corner {corner} "
            f"--samples 0 --out {root / bench}"
        )

    # the captions say extracted blocks, so a run made with --schematic is refused
    cells = folder / "cells.spice"
    try:
        text = cells.read_text()
    except OSError as error:
        raise CurveError(f"{cells}: {error.strerror}") from error
    held = [name for name in BLOCKS if f".subckt {name} " in text]
    schematic = [name for name in held if f"* {name}, extracted" not in text]
    if not held or schematic:
        raise CurveError(f"{folder} did not simulate every block extracted ({', '.join(schematic) or 'no block'})")
    return path


def run_plot(root, bench, corner, filename, plotname):
    return load_plot(run_file(root, bench, corner, filename), plotname)


def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="dimgray", ha="left", va="bottom")


def save(figure, path):
    figure.savefig(path, dpi=DPI, metadata={"Software": "doc/plots.py"})
    plt.close(figure)


def label_panel(axes, title):
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)


def finish_grid(figure, grid, x_label, y_label, title, text):
    for axes in grid[-1]:
        axes.set_xlabel(x_label)
    for axes in grid[:, 0]:
        axes.set_ylabel(y_label)
    figure.suptitle(title, fontsize=11)
    caption(figure, text)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


def transimpedance(root):
    ranges = {}
    for range_name in ("100k", "10k"):
        for corner in CORNERS:
            plot = run_plot(root, "ac", corner, f"ac_{range_name}.raw", "AC Analysis")
            frequency, response = plot.scale, plot.complex("v(out)")
            ranges[range_name, corner] = (frequency, response, bandwidth(frequency, response))

    figure, axes = plt.subplots(figsize=(7.5, 4.8))
    for (range_name, corner), (frequency, response, corner_frequency) in ranges.items():
        style = "-" if range_name == "100k" else "--"
        label = f"{range_name}, {corner} ({corner_frequency * 1e-6:.3g} MHz)"
        level = 20.0 * np.log10(np.abs(response))
        axes.semilogx(frequency, level, style, color=COLOURS[corner], linewidth=1.2, label=label)
        axes.plot(corner_frequency, level[0] - HALF_POWER_DB, "o", color=COLOURS[corner], markersize=3)

    axes.set_xlim(1e3, 1e9)
    axes.set_ylim(20, 110)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|OUT / Iph| (dB Ohm)")
    axes.set_title("Transimpedance of both ranges, dots at the -3 dB points")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    caption(
        figure,
        f"doc/plots.py from signoff sim {CONFIG} ac --samples 0 at each corner, "
        "every block extracted",
    )
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


def slew(root):
    # rows are edge directions, columns the first and second edge of each record
    panels = {
        ("rise", 0): ("rise_first", FIRST_EDGE, SECOND_EDGE),
        ("rise", 1): ("fall_first", SECOND_EDGE, RECORD_END),
        ("fall", 0): ("fall_first", FIRST_EDGE, SECOND_EDGE),
        ("fall", 1): ("rise_first", SECOND_EDGE, RECORD_END),
    }
    traces = {}
    for (direction, column), (order, event, end) in panels.items():
        for corner in SLEW_CORNERS:
            plot = run_plot(root, "slew", corner, f"slew_{order}.raw", "Transient Analysis")
            time, out = plot.scale, plot.real("v(out)")
            rate = slew_rate(time, out, event, end, direction)
            inside = (time >= event + EDGE_WINDOW[0]) & (time <= event + EDGE_WINDOW[1])
            change = out[inside] - np.interp(event, time, out)
            traces[direction, column, corner] = ((time[inside] - event) * 1e9, change * 1e3, rate)

    figure, grid = plt.subplots(2, 2, figsize=(8, 6), sharex=True, sharey="row")
    for (direction, column), (order, event, _) in panels.items():
        axes = grid[0 if direction == "rise" else 1][column]
        for corner in SLEW_CORNERS:
            nanoseconds, millivolts, rate = traces[direction, column, corner]
            label = f"{corner} ({rate:.3g} V/us)"
            axes.plot(nanoseconds, millivolts, color=COLOURS[corner], linewidth=1.2, label=label)
        label_panel(axes, f"{direction} at {event * 1e6:.1f} us, slew_{order}.raw")
    return finish_grid(
        figure, grid, "time from the input edge (ns)", "OUT change (mV)",
        "Buffer output, 250 mV input steps into 10 kOhm || 5 pF",
        f"doc/plots.py from signoff sim {CONFIG} slew --samples 0 at tt, ss_cold and ff_cold, "
        "every block extracted, step through the sense gate; slew from 20 to 80 % of the step",
    )


def pulse(root):
    # rows are the ranges, columns the rising and the falling edge of the pulse
    edges = {"rise": 1e-6, "fall": 3e-6}
    window = (-50e-9, 750e-9)
    figure, grid = plt.subplots(2, 2, figsize=(8, 6), sharex=True)
    for row, range_name in enumerate(("100k", "10k")):
        for column, (direction, event) in enumerate(edges.items()):
            axes = grid[row][column]
            for corner in CORNERS:
                plot = run_plot(root, "pulse", corner, f"pulse_{range_name}.raw", "Transient Analysis")
                time, out = plot.scale, plot.real("v(out)")
                dark = np.interp(edges["rise"], time, out)
                inside = (time >= event + window[0]) & (time <= event + window[1])
                axes.plot((time[inside] - event) * 1e9, (out[inside] - dark) * 1e3,
                          color=COLOURS[corner], linewidth=1.2, label=corner)
            label_panel(axes, f"{range_name}Ohm range, {direction}")
    return finish_grid(
        figure, grid, "time from the photocurrent edge (ns)", "OUT above its dark level (mV)",
        "Full-scale photocurrent pulse, 1 ns edges (2.5 uA and 25 uA)",
        f"doc/plots.py from signoff sim {CONFIG} pulse --samples 0 at five corners, "
        "every block extracted",
    )


def noise(root):
    spectra = {}
    for corner in CORNERS:
        plot = run_plot(root, "noise", corner, "noise_density.raw", "Noise Spectral Density Curves")
        spectra[corner] = (plot.scale, plot.real("inoise_spectrum"))

    figure, axes = plt.subplots(figsize=(7.5, 4.8))
    for corner, (frequency, density) in spectra.items():
        axes.loglog(frequency, density * 1e12, color=COLOURS[corner], linewidth=1.2, label=corner)

    axes.set_xlim(1e3, 1e6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (pA/sqrt(Hz))")
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.set_yticks([0.3, 0.5, 1, 2, 3, 5])
    axes.set_title("Input-referred noise current density, 100 kOhm range, dark")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    caption(
        figure,
        f"doc/plots.py from signoff sim {CONFIG} noise --samples 0 at each corner, "
        "every block extracted",
    )
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


def ripple(records):
    """Model sweep, worst of dark, mid and full at each frequency, with the transistors' 100 kHz figure."""
    table = records / "ripple.csv"
    sweeps = {}
    try:
        lines = table.read_text().splitlines()
    except OSError as error:
        raise CurveError(f"{table}: {error.strerror}; run make ripple") from error
    for record in csv.DictReader(line for line in lines if not line.startswith("#")):
        try:
            key = (record["range"], record["corner"])
            frequency, level = float(record["frequency_hz"]), float(record["psrr_db"])
        except (KeyError, TypeError, ValueError) as error:
            raise CurveError(f"{table}: unreadable row {record}") from error
        worst = sweeps.setdefault(key, {})
        worst[frequency] = min(level, worst.get(frequency, np.inf))

    points = {}
    for corner in CORNERS:
        log = records / "psrr" / "spec" / "psrr" / corner / "run.log"
        try:
            text = log.read_text()
        except OSError as error:
            raise CurveError(f"{log}: {error.strerror}; run make ripple") from error
        for range_name in ("100k", "10k"):
            found = re.search(rf"^psrr_{range_name}_db = ([-0-9.e+]+)$", text, re.MULTILINE)
            if not found:
                raise CurveError(f"{log} has no psrr_{range_name}_db line")
            points[range_name, corner] = float(found.group(1))

    figure, grid = plt.subplots(1, 2, figsize=(9, 4.4), sharey=True)
    for axes, range_name in zip(grid, ("100k", "10k")):
        for corner in CORNERS:
            if (range_name, corner) not in sweeps:
                raise CurveError(f"{table} has no {range_name} sweep at {corner}")
            frequency = np.array(sorted(sweeps[range_name, corner]))
            level = np.array([sweeps[range_name, corner][value] for value in frequency])
            axes.semilogx(frequency, level, color=COLOURS[corner], linewidth=1.2, label=f"{corner}, model")
            axes.plot(1e5, points[range_name, corner], "o", color=COLOURS[corner], markersize=5)
        axes.axhline(34, color="gray", linewidth=0.8, linestyle=":")
        axes.set_xlim(1e4, 1e7)
        axes.set_xlabel("frequency (Hz)")
        axes.set_title(f"{range_name[:-1]} kOhm range", fontsize=10)
        axes.grid(True, which="both", linewidth=0.3)
    grid[0].set_ylabel("supply rejection, -20 log |OUT / VDD| (dB)")
    grid[0].legend(fontsize=7, loc="lower left")
    figure.suptitle("Supply rejection, worst of dark, mid-scale and full scale; dots: transistors at 100 kHz", fontsize=10)
    caption(
        figure,
        "doc/plots.py from make ripple: lines from the fitted model (model/ripple.py), dots from signoff sim "
        f"{CONFIG} psrr --samples 0, every block extracted; dotted line 34 dB",
    )
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


FIGURES = {
    "transimpedance.png": lambda arguments: transimpedance(arguments.root),
    "slew.png": lambda arguments: slew(arguments.root),
    "noise.png": lambda arguments: noise(arguments.root),
    "pulse.png": lambda arguments: pulse(arguments.root),
    "ripple.png": lambda arguments: ripple(arguments.records),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument(
        "root",
        nargs="?",
        default=ROOT / "build/curves",
        type=Path,
        help="folder holding the runs ac, slew and noise (default build/curves)",
    )
    parser.add_argument(
        "--records",
        default=ROOT / "build/records",
        type=Path,
        help="folder holding make ripple's ripple.csv and psrr runs (default build/records)",
    )
    arguments = parser.parse_args()

    # every figure is built before any file is written
    try:
        figures = {name: draw(arguments) for name, draw in FIGURES.items()}
    except (CurveError, MeasureError) as error:
        sys.exit(f"plots.py: {error}")

    for name, figure in figures.items():
        path = ROOT / "doc" / name
        save(figure, path)
        print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
