#!/usr/bin/env python3
"""Prints a README results table from a signoff run's spec/table.md and signoff/pending."""

import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def limit_text(limit, unit):
    text = limit.replace("at least ", ">= ").replace("at most ", "<= ").replace(", ", " and ")
    return f"{text} {unit}".strip()


def worst_text(worst, unit):
    if not worst:
        return "not built"
    return f"{float(worst):.3g} {unit}".strip()


def netlist_text(spec, config):
    if spec["figure"].startswith("model."):
        return "model"
    if config == "channel":
        return "top extracted"
    if config == "risefalltia_fd":
        return "schematic, feedback extracted"
    return "blocks extracted" if config == "risefalltia" else "extracted"


def specs_of(config):
    """The locked rows, then the project's own from the configuration."""
    return [
        spec
        for name in (f"signoff/{config}.limits.toml", f"signoff/{config}.toml")
        for spec in tomllib.loads((ROOT / name).read_text()).get("spec", [])
    ]


def main(table_path, config):
    rows = {spec["about"]: spec for spec in specs_of(config)}
    pending = (ROOT / "signoff/pending").read_text()

    print("| Row | Limit | Worst | Where | Netlist | Status |")
    print("|---|---|---|---|---|---|")
    lines = Path(table_path).read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("| Row |"):
        sys.exit(f"{table_path}: not a signoff spec table")
    for line in lines[2:]:
        about, limit, worst, unit, where, _least, _greatest, status = (
            cell.strip() for cell in line.strip().strip("|").split("|")
        )
        spec = rows[about]
        status = status.replace(" on the schematic", "")
        if f"{config}:spec:{spec['name']} " in pending:
            status = "pending"
        if spec.get("stretch") and "stretch" not in status:
            status += " (stretch)"
        print(
            f"| {spec['name']} | {limit_text(limit, unit)} | {worst_text(worst, unit)} | {where} "
            f"| {netlist_text(spec, config)} | {status} |"
        )


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: results_table.py build/signoff/NAME/spec/table.md NAME")
    main(sys.argv[1], sys.argv[2])
