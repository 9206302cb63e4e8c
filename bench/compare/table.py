#!/usr/bin/env python3
"""Supply rejection of the three versions from the make rejection runs, as a table and a CSV."""

import argparse
import csv
import re
import sys
from pathlib import Path

VERSIONS = ("differential", "single", "pair")
LABELS = {
    "differential": "fully differential",
    "single": "single-ended",
    "pair": "two single-ended, subtracted",
}
CORNERS = ("tt", "ss_cold")
RANGES = ("100k", "10k")
LEVELS = {"100k": (0.0, 1.25e-6, 2.5e-6), "10k": (0.0, 12.5e-6, 25e-6)}
LEVEL_NAMES = ("dark", "mid", "full")
FREQUENCIES = (100e3, 1e6, 3e6, 10e6)
FREQUENCY_LABELS = ("100 kHz", "1 MHz", "3 MHz", "10 MHz")

LINE = re.compile(r"^rejection (\S+) (\S+) (\S+) = (\S+)\s*$")
POWER = re.compile(r"^power_uw = (\S+)\s*$")


class TableError(Exception):
    pass


def read_log(path):
    """Rejection by (range, level, frequency) and the power of one run log; every point is required."""
    if not path.is_file():
        raise TableError(f"{path} is missing")
    points, power = {}, []
    for line in path.read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if match:
            name, current, frequency, value = match.groups()
            try:
                current, frequency, value = float(current), float(frequency), float(value)
            except ValueError:
                raise TableError(f"{path}: unreadable line {line!r}") from None
            if name not in RANGES:
                raise TableError(f"{path}: unknown range in {line!r}")
            levels = [index for index, level in enumerate(LEVELS[name]) if abs(current - level) <= 1e-3 * max(level, 1e-9)]
            spots = [index for index, spot in enumerate(FREQUENCIES) if abs(frequency - spot) <= 1e-6 * spot]
            if len(levels) != 1 or len(spots) != 1:
                raise TableError(f"{path}: level or frequency not in the table in {line!r}")
            points[name, LEVEL_NAMES[levels[0]], FREQUENCIES[spots[0]]] = value
            continue
        match = POWER.match(line)
        if match:
            try:
                power.append(float(match.group(1)))
            except ValueError:
                raise TableError(f"{path}: unreadable line {line!r}") from None
    wanted = [(name, level, spot) for name in RANGES for level in LEVEL_NAMES for spot in FREQUENCIES]
    missing = [key for key in wanted if key not in points]
    if missing:
        raise TableError(f"{path}: {len(missing)} points missing, first {missing[0]}")
    if len(power) != 1:
        raise TableError(f"{path}: {len(power)} power_uw lines, not one")
    return points, power[0]


def sample_logs(folder, version, corner):
    """The run logs of one corner's mismatch samples, numbered from 1."""
    logs = sorted(
        (folder / "spec" / version).glob(f"{corner}_sample_*/run.log"),
        key=lambda path: int(path.parent.name.rsplit("_", 1)[1]),
    )
    if not logs:
        raise TableError(f"no mismatch samples of {version} at {corner} in {folder}")
    return logs


def collect(nominal_root, samples_root):
    """Per (version, corner): nominal points, the lowest over the samples, sample count and power."""
    results = {}
    for version in VERSIONS:
        for corner in CORNERS:
            nominal, power = read_log(nominal_root / version / "spec" / version / corner / "run.log")
            logs = sample_logs(samples_root / version, version, corner)
            sampled = [read_log(log)[0] for log in logs]
            lowest = {key: min(points[key] for points in sampled) for key in nominal}
            results[version, corner] = {"nominal": nominal, "lowest": lowest, "samples": len(logs), "power": power}
    return results


def print_table(results):
    for corner in CORNERS:
        print(f"Supply rejection -20 log10 |OUT / VDD| (dB) at {corner}, schematic: nominal / lowest of the mismatch samples")
        print(f"{'version':30} {'power':>10} {'range':5} {'level':5} " + " ".join(f"{label:>15}" for label in FREQUENCY_LABELS))
        for version in VERSIONS:
            result = results[version, corner]
            for name in RANGES:
                for level in LEVEL_NAMES:
                    cells = [
                        f"{result['nominal'][name, level, spot]:.1f} / {result['lowest'][name, level, spot]:.1f}"
                        for spot in FREQUENCIES
                    ]
                    power = f"{result['power']:.1f} uW"
                    print(f"{LABELS[version]:30} {power:>10} {name:5} {level:5} " + " ".join(f"{cell:>15}" for cell in cells))
        samples = sorted({results[version, corner]["samples"] for version in VERSIONS})
        print(f"mismatch samples a version: {', '.join(map(str, samples))}")
        print()


def markdown_rows(results):
    """README rows: each level's lowest over both ranges, nominal / lowest of the samples."""
    rows = []
    for corner in CORNERS:
        for version in VERSIONS:
            result = results[version, corner]
            for level in LEVEL_NAMES:
                cells = [
                    f"{min(result['nominal'][name, level, spot] for name in RANGES):.1f} / "
                    f"{min(result['lowest'][name, level, spot] for name in RANGES):.1f}"
                    for spot in FREQUENCIES
                ]
                rows.append(f"| {corner} | {LABELS[version]} | {result['power']:.1f} | {level} | " + " | ".join(cells) + " |")
    return rows


def write_csv(results, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write("# written by bench/compare/table.py from make rejection\n")
        writer = csv.writer(handle)
        writer.writerow(("version", "corner", "power_uw", "range", "level", "frequency_hz", "nominal_db", "lowest_db", "samples"))
        for (version, corner), result in results.items():
            for name in RANGES:
                for level in LEVEL_NAMES:
                    for spot in FREQUENCIES:
                        writer.writerow((
                            version, corner, f"{result['power']:.2f}", name, level, f"{spot:g}",
                            f"{result['nominal'][name, level, spot]:.2f}", f"{result['lowest'][name, level, spot]:.2f}",
                            result["samples"],
                        ))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nominal", type=Path, default=Path("build/compare/nominal"))
    parser.add_argument("--samples", type=Path, default=Path("build/compare/samples"))
    parser.add_argument("--csv", type=Path, default=Path("build/compare/rejection.csv"))
    arguments = parser.parse_args(argv)
    try:
        results = collect(arguments.nominal, arguments.samples)
    except TableError as error:
        print(f"table.py: {error}", file=sys.stderr)
        return 1
    print_table(results)
    print("| Corner | Version | Power (uW) | Level | " + " | ".join(FREQUENCY_LABELS) + " |")
    print("|---|---|---|---|---|---|---|---|")
    print("\n".join(markdown_rows(results)))
    write_csv(results, arguments.csv)
    return 0


if __name__ == "__main__":
    sys.exit(main())
