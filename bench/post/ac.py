#!/usr/bin/env python3
"""Bandwidth of each range and the range gain ratio from the ac bench."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import MeasureError, bandwidth, gain_at
from measure.post import Report, run_plot

RATIO_FREQUENCY = 1e3


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vector", default="v(out)", help="output vector in both raw files")
    return parser.parse_args()


def response(range_name, vector):
    plot = run_plot(f"ac_{range_name}.raw", "AC Analysis")

    # the bandwidth counts down from the first point, which must lie in the passband
    if plot.scale[0] > RATIO_FREQUENCY:
        raise MeasureError(f"sweep starts at {plot.scale[0]:.4g} Hz, above {RATIO_FREQUENCY:.4g} Hz")
    return plot.scale, plot.complex(vector)


def main():
    vector = arguments().vector
    report = Report()
    report.figure("bw_100k_mhz", lambda: bandwidth(*response("100k", vector)) * 1e-6)
    report.figure("bw_10k_mhz", lambda: bandwidth(*response("10k", vector)) * 1e-6)
    report.figure(
        "gain_ratio",
        lambda: gain_at(*response("100k", vector), RATIO_FREQUENCY)
        / gain_at(*response("10k", vector), RATIO_FREQUENCY),
    )
    return report.finish()


if __name__ == "__main__":
    sys.exit(main())
