#!/usr/bin/env python3
"""Rising and falling slew from the slew bench, the worse of both step orders."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import slew_rate, step_overshoot
from measure.post import Report, run_plot

FIRST_EDGE = 0.5e-6
SECOND_EDGE = 1.5e-6
RECORD_END = 2.5e-6
MIN_STEP_V = 0.1

ORDERS = {
    "rise_first": (("rise", FIRST_EDGE, SECOND_EDGE), ("fall", SECOND_EDGE, RECORD_END)),
    "fall_first": (("fall", FIRST_EDGE, SECOND_EDGE), ("rise", SECOND_EDGE, RECORD_END)),
}


def order_slews(order):
    plot = run_plot(f"slew_{order}.raw", "Transient Analysis")
    time, out = plot.scale, plot.real("v(out)")
    return {
        direction: slew_rate(time, out, event, end, direction)
        for direction, event, end in ORDERS[order]
    }


def order_overshoot(order):
    """Largest overshoot of the two edges, as a fraction of each edge's own step."""
    plot = run_plot(f"slew_{order}.raw", "Transient Analysis")
    time, out = plot.scale, plot.real("v(out)")
    return max(
        step_overshoot(time, out, event, end, direction, MIN_STEP_V, "OUT")
        for direction, event, end in ORDERS[order]
    )


def ratio_furthest_from_one():
    ratios = [order_slews(order)["rise"] / order_slews(order)["fall"] for order in ORDERS]
    return max(ratios, key=lambda ratio: abs(math.log(ratio)))


def main():
    report = Report()
    report.figure("rise_v_per_us", lambda: min(order_slews(order)["rise"] for order in ORDERS))
    report.figure("fall_v_per_us", lambda: min(order_slews(order)["fall"] for order in ORDERS))
    report.figure("rise_to_fall", ratio_furthest_from_one)
    report.figure("overshoot_pct", lambda: 100.0 * max(order_overshoot(order) for order in ORDERS))
    return report.finish()


if __name__ == "__main__":
    sys.exit(main())
