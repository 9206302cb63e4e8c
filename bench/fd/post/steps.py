#!/usr/bin/env python3
"""Overshoot of the buffers' 10 mV steps and of the OTA outputs' common level after a VREF step."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from measure import MeasureError, overshoot
from measure.post import Report, run_plot
from measure.waveform import value_at

RECORD = "stability_steps.raw"
MIN_STEP_V = 0.005

# each buffer steps up and down at dark, then down and up at its top (OUTP) or up and down at its
# bottom (OUTN)
BUFFER_EDGES = {
    "v(step_outp)": (
        ("rise", 0.5e-6, 1.0e-6),
        ("fall", 1.0e-6, 1.5e-6),
        ("fall", 2.0e-6, 2.5e-6),
        ("rise", 2.5e-6, 3.0e-6),
    ),
    "v(step_outn)": (
        ("rise", 0.5e-6, 1.0e-6),
        ("fall", 1.0e-6, 1.5e-6),
        ("rise", 2.0e-6, 2.5e-6),
        ("fall", 2.5e-6, 3.0e-6),
    ),
}
VREF_EDGES = {"ota_common": (("rise", 0.5e-6, 2.0e-6), ("fall", 2.0e-6, 3.5e-6))}


def worst_overshoot_pct(edges):
    """Largest overshoot of the listed edges, in percent of each edge's own step."""
    plot = run_plot(RECORD, "Transient Analysis")
    time = plot.scale
    fractions = []
    for name, steps in edges.items():
        signal = plot.real(name)
        for direction, event, end in steps:
            step = value_at(time, signal, end) - value_at(time, signal, event)
            if (step > 0.0) != (direction == "rise"):
                raise MeasureError(f"{name} should {direction} at {event * 1e6:.3g} us")
            if abs(step) < MIN_STEP_V:
                raise MeasureError(f"{name} moves only {step * 1e3:.3g} mV at {event * 1e6:.3g} us")
            fractions.append(overshoot(time, signal, event, end) / abs(step))
    return 100.0 * max(fractions)


def main():
    report = Report()
    report.figure("buffer_overshoot_pct", lambda: worst_overshoot_pct(BUFFER_EDGES))
    report.figure("vref_step_overshoot_pct", lambda: worst_overshoot_pct(VREF_EDGES))
    return report.finish()


if __name__ == "__main__":
    sys.exit(main())
