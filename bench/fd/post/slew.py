#!/usr/bin/env python3
"""Slew of the differential output and of each buffer, the worse of both step orders."""

import functools
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from measure import slew_rate, step_overshoot
from measure.post import Report, run_plot

FIRST_EDGE = 0.5e-6
SECOND_EDGE = 1.5e-6
RECORD_END = 2.5e-6

# a buffer that does not follow its input fails instead of giving a slew on a few millivolts
MIN_DIFFERENTIAL_STEP_V = 0.1
MIN_SIDE_STEP_V = 0.05

# direction of OUTP - OUTN on each edge; OUTP moves with it and OUTN against it
ORDERS = {
    "rise_first": (("rise", FIRST_EDGE, SECOND_EDGE), ("fall", SECOND_EDGE, RECORD_END)),
    "fall_first": (("fall", FIRST_EDGE, SECOND_EDGE), ("rise", SECOND_EDGE, RECORD_END)),
}
OPPOSITE = {"rise": "fall", "fall": "rise"}


@functools.lru_cache(maxsize=None)
def order_slews(order):
    """Slew in V/us of each signal on each edge of one order, keyed by (signal, direction)."""
    plot = run_plot(f"slew_{order}.raw", "Transient Analysis")
    time, outp, outn = plot.scale, plot.real("v(outp)"), plot.real("v(outn)")
    slews = {}
    for direction, event, end in ORDERS[order]:
        slews["differential", direction] = slew_rate(
            time, outp - outn, event, end, direction, min_step=MIN_DIFFERENTIAL_STEP_V
        )
        slews["outp", direction] = slew_rate(
            time, outp, event, end, direction, min_step=MIN_SIDE_STEP_V
        )
        slews["outn", OPPOSITE[direction]] = slew_rate(
            time, outn, event, end, OPPOSITE[direction], min_step=MIN_SIDE_STEP_V
        )
    return slews


def order_overshoot(order):
    """Largest overshoot of either output on either edge, as a fraction of that output's own step."""
    plot = run_plot(f"slew_{order}.raw", "Transient Analysis")
    time = plot.scale
    return max(
        step_overshoot(time, plot.real(name), event, end, side_direction, MIN_SIDE_STEP_V, name)
        for direction, event, end in ORDERS[order]
        for name, side_direction in (("v(outp)", direction), ("v(outn)", OPPOSITE[direction]))
    )


def slowest(signal, direction):
    return min(order_slews(order)[signal, direction] for order in ORDERS)


def ratio_furthest_from_one(signal):
    ratios = [order_slews(order)[signal, "rise"] / order_slews(order)[signal, "fall"] for order in ORDERS]
    return max(ratios, key=lambda ratio: abs(math.log(ratio)))


def main():
    report = Report()
    report.figure("rise_v_per_us", lambda: slowest("differential", "rise"))
    report.figure("fall_v_per_us", lambda: slowest("differential", "fall"))
    report.figure("rise_to_fall", lambda: ratio_furthest_from_one("differential"))
    for side in ("p", "n"):
        report.figure(f"rise_{side}_v_per_us", lambda: slowest(f"out{side}", "rise"))
        report.figure(f"fall_{side}_v_per_us", lambda: slowest(f"out{side}", "fall"))
    report.figure("buffer_ratio_min", lambda: min(ratio_furthest_from_one(side) for side in ("outp", "outn")))
    report.figure("buffer_ratio_max", lambda: max(ratio_furthest_from_one(side) for side in ("outp", "outn")))
    report.figure("overshoot_pct", lambda: 100.0 * max(order_overshoot(order) for order in ORDERS))
    return report.finish()


if __name__ == "__main__":
    sys.exit(main())
