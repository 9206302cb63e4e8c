#!/usr/bin/env python3
"""Overshoot of the buffers' 10 mV steps and of the OTA outputs' common level after a VREF step."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from measure import step_overshoot
from measure.post import Report, run_plot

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
    return 100.0 * max(
        step_overshoot(time, plot.real(name), event, end, direction, MIN_STEP_V, name)
        for name, steps in edges.items()
        for direction, event, end in steps
    )


def main():
    report = Report()
    report.figure("buffer_overshoot_pct", lambda: worst_overshoot_pct(BUFFER_EDGES))
    report.figure("vref_step_overshoot_pct", lambda: worst_overshoot_pct(VREF_EDGES))
    return report.finish()


if __name__ == "__main__":
    sys.exit(main())
