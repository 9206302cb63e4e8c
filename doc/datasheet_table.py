#!/usr/bin/env python3
"""Prints the datasheet's characteristics table from a signoff run's spec/values.csv."""

import csv
import statistics
import sys
import tomllib
from pathlib import Path

from results_table import specs_of

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = "tt"


def is_area(spec):
    return spec["figure"].endswith(".area_um2")


def netlist_text(spec, config):
    if spec["figure"].startswith("model."):
        return "model against transistors"
    if is_area(spec):
        return "layout"
    if config == "risefalltia":
        return "transistors, blocks extracted"
    if config == "channel":
        return "top extracted"
    if config == "buffer":
        return "buffer, bias and feedback extracted"
    return f"{config} extracted, other blocks schematic"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f">= {spec['min']:g}")
    if "max" in spec:
        parts.append(f"<= {spec['max']:g}")
    return " and ".join(parts)


def rows_of(values_path):
    rows = {}
    with open(values_path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            sys.exit(f"{values_path}: not a signoff values table")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError:
                sys.exit(f"{values_path}: row {record['row']} at {record['where']} has no number")
            rows.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    return rows


def corner_conditions(config):
    """Each corner's name with its supply and temperature: 'tt (1.2 V, 27 C)'."""
    corners = tomllib.loads((ROOT / f"signoff/{config}.limits.toml").read_text()).get("corner", [])
    if not corners:
        sys.exit(f"signoff/{config}.limits.toml: no corners")
    return {corner["name"]: f"{corner['name']} ({corner['vdd']:g} V, {corner['temp']:g} C)" for corner in corners}


def parameter_text(entries, spec, conditions):
    """A row run once at one corner names that corner, since min and max are over corners."""
    about = spec.get("about", spec["name"])
    if len(entries) == 1 and len(spec.get("corners", [])) == 1 and not is_area(spec):
        corner = spec["corners"][0]
        if corner not in conditions:
            sys.exit(f"row {spec['name']}: corner {corner} is not among {sorted(conditions)}")
        return f"{about}, at {conditions[corner]}"
    return None


def typical(entries, spec):
    """The nominal tt figure, or the mean of the tt samples where the row ran samples.

    Blank for a row whose corners leave tt out.
    """
    if is_area(spec):
        return entries[0][1]
    if TYPICAL not in spec.get("corners", [TYPICAL]):
        return None
    nominal = [value for where, value, _ in entries if where == TYPICAL]
    if nominal:
        return nominal[0]
    samples = [value for where, value, _ in entries if where.startswith(TYPICAL + " sample")]
    if not samples:
        sys.exit(f"no {TYPICAL} figure among {[where for where, _, _ in entries]}")
    return statistics.fmean(samples)


def typical_text(entries, spec):
    value = typical(entries, spec)
    return "" if value is None else f"{value:.4g}"


def main(values_path, config):
    rows = rows_of(values_path)
    conditions = corner_conditions(config)

    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    for index, heading in enumerate(("Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Runs", "Netlist")):
        print(f"   {'* -' if index == 0 else '  -'} {heading}")
    for spec in specs_of(config):
        entries = rows.get(spec["name"])
        if not entries:
            sys.exit(f"{values_path}: row {spec['name']} has no figure")
        values = [value for _, value, _ in entries]
        samples = sum(1 for where, _, _ in entries if " sample " in where)
        runs = f"{len(entries)} ({samples} samples)" if samples else str(len(entries))
        single = parameter_text(entries, spec, conditions)
        cells = (
            single or spec.get("about", spec["name"]),
            "" if single else f"{min(values):.4g}",
            typical_text(entries, spec),
            "" if single else f"{max(values):.4g}",
            entries[0][2],
            limit_text(spec) + (" (stretch)" if spec.get("stretch") else ""),
            runs,
            netlist_text(spec, config),
        )
        for index, cell in enumerate(cells):
            print(f"   {'* -' if index == 0 else '  -'} {cell}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: datasheet_table.py build/signoff/NAME/spec/values.csv NAME")
    main(sys.argv[1], sys.argv[2])
