#!/usr/bin/env python3
"""THD of each range from the thd bench."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from measure import thd_dbc
from measure.post import Report, run_plot

FUNDAMENTAL = 100e3

# three periods to settle, four measured
WINDOW_START = 30e-6
WINDOW_STOP = 70e-6


def arguments():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vector", default="v(out)", help="output vector in both raw files")
    return parser.parse_args()


def distortion(range_name, vector):
    plot = run_plot(f"thd_{range_name}.raw", "Transient Analysis")
    return thd_dbc(plot.scale, plot.real(vector), FUNDAMENTAL, WINDOW_START, WINDOW_STOP)


def main():
    vector = arguments().vector
    report = Report()
    report.figure("thd_100k_dbc", lambda: distortion("100k", vector))
    report.figure("thd_10k_dbc", lambda: distortion("10k", vector))
    return report.finish()


if __name__ == "__main__":
    sys.exit(main())
