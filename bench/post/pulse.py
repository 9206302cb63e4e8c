#!/usr/bin/env python3
"""Overshoot and settling of the full-scale pulses, both edges on each range."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError, event_settling, overshoot
from measure.post import Report, run_plot
from measure.waveform import value_at

RISE = 1e-6
FALL = 3e-6
END = 5e-6
SETTLE_FRACTION = 0.01
MIN_STEP_V = 0.05
RANGES = ("100k", "10k")


def record(range_name, vector):
    plot = run_plot(f"pulse_{range_name}.raw", "Transient Analysis")
    return plot.scale, plot.real(vector)


def full_step(time, signal):
    step = value_at(time, signal, FALL) - value_at(time, signal, RISE)
    if step < MIN_STEP_V:
        raise MeasureError(f"the pulse moves the output {step * 1e3:.3g} mV, not up by a full scale")
    return step


EDGES = ((RISE, FALL), (FALL, END))


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vector", default="v(out)", help="output vector in both raw files")
    parser.add_argument("--sense-vector", default="v(xdut.sense)", help="sense node vector")
    return parser.parse_args()


def overshoot_pct(range_name, vector):
    time, signal = record(range_name, vector)
    step = full_step(time, signal)
    return 100.0 * max(overshoot(time, signal, event, end) for event, end in EDGES) / step


def settle_us(range_name, vector):
    time, signal = record(range_name, vector)
    tolerance = SETTLE_FRACTION * full_step(time, signal)
    return 1e6 * max(
        event_settling(time, signal, event, end, tolerance) for event, end in EDGES
    )


def main():
    options = arguments()
    report = Report()
    for range_name in RANGES:
        report.figure(f"overshoot_pct_{range_name}", lambda: overshoot_pct(range_name, options.vector))
        report.figure(f"settle_us_{range_name}", lambda: settle_us(range_name, options.vector))
        report.figure(
            f"sense_overshoot_pct_{range_name}",
            lambda: overshoot_pct(range_name, options.sense_vector),
        )
    return report.finish()


if __name__ == "__main__":
    sys.exit(main())
