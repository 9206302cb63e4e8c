#!/usr/bin/env python3
"""Regenerates the raw files in tests/cases with ngspice. The tests themselves never run it."""

import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

# deck, extra ngspice arguments
DECKS = [
    ("raw/rc.sp", []),
    ("raw/batch.sp", ["-r", "rc_batch.raw"]),
    ("ac/ac.sp", []),
    ("thd/thd.sp", []),
    ("slew/slew.sp", []),
    ("settle/settle.sp", []),
    ("records/ripple_rc.sp", []),
]


def main():
    for deck, extra in DECKS:
        path = HERE / deck
        result = subprocess.run(
            ["ngspice", "-b", *extra, path.name],
            cwd=path.parent,
            capture_output=True,
            text=True,
        )
        if result.returncode != 0 or "error" in result.stderr.lower():
            print(f"{deck} failed:\n{result.stderr}", file=sys.stderr)
            return 1
        print(f"{deck} done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
