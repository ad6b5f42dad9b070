#!/usr/bin/env python3
"""Writes the results table of README.md from the spec figures of one signoff run.

usage: results_table.py RUN_FOLDER RUN_NAME
The table replaces the lines between the two results markers of README.md.
RUN_FOLDER is the run's output folder (build/signoff/window), and RUN_NAME is
the words that the README gives as the run that made the figures.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "fs_hot", "ff_hot"]
START = "<!-- results: written by scripts/results_table.py -->"
END = "<!-- end of results -->"


class RunError(Exception):
    pass


def rows_of(config):
    """The [[spec]] rows of the files that the configuration includes, then its own."""
    data = tomllib.loads(Path(config).read_text())
    included = rows_of(data["include"]) if "include" in data else []
    return included + data.get("spec", [])


def limit(row):
    parts = ([f">= {row['min']:g}"] if "min" in row else []) + ([f"<= {row['max']:g}"] if "max" in row else [])
    return " and ".join(parts) + " " + row.get("unit", "")


def margin(row, value):
    sides = [value - row["min"]] if "min" in row else []
    return min(sides + ([row["max"] - value] if "max" in row else []))


def figures(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise RunError(f"{path} is missing")
    found = {}
    with path.open() as stream:
        for entry in csv.DictReader(stream):
            try:
                value = float(entry["value"])
            except (KeyError, TypeError, ValueError):
                raise RunError(f"{path}: a line without a number: {entry}") from None
            corner = re.match(r"[\w.+-]+", entry["where"])[0].rstrip(",")
            found.setdefault(entry["row"], []).append((corner, value, entry["netlist"]))
    return found


def extracted_blocks(folder):
    """Cells that the run simulated from their extracted netlists, as its netlists folder names them."""
    netlists = folder / "netlists"
    if not netlists.is_dir():
        raise RunError(f"{netlists} is missing")
    return sorted(path.stem for path in netlists.glob("*.spice") if not path.name.endswith(".schematic.spice"))


def netlist_text(kind, drawn):
    """The netlist column: a run with some blocks extracted says which."""
    if kind == "schematic" and drawn:
        return f"{', '.join(drawn)} extracted"
    return kind


def table(rows, values, drawn=()):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Netlist |", "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows:
        name = row["name"] + " (stretch)" * row.get("stretch", False)
        found = values.get(row["name"], [])
        applies = row.get("corners") or (["tt"] if row.get("samples") else CORNERS)
        cells = []
        for corner in CORNERS:
            here = [value for where, value, _ in found if where == corner]
            if not here:
                cells.append("not run" if corner in applies else "")
                continue
            worst = min(here, key=lambda value: margin(row, value))
            mark = "" if margin(row, worst) >= 0 else " (missed)"
            cells.append(f"{worst:.4g}{mark}")
        netlists = sorted({netlist_text(netlist, drawn) for _, _, netlist in found}) or ["none"]
        statistic = f", {row.get('statistic', 'worst')} of {row['samples']} samples" if row.get("samples") else ""
        lines.append(f"| {name}{statistic} | {limit(row).strip()} | " + " | ".join(cells) + f" | {', '.join(netlists)} |")
    return lines


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit(__doc__.strip().splitlines()[1])
    try:
        drawn = extracted_blocks(Path(arguments[0]))
        lines = table(rows_of("signoff/window.toml"), figures(Path(arguments[0])), drawn)
    except RunError as error:
        raise SystemExit(f"results_table.py: {error}")
    readme = Path("README.md")
    text = readme.read_text()
    if START not in text or END not in text:
        raise SystemExit("results_table.py: README.md has no results markers")
    simulated = (f"with {', '.join(drawn)} extracted from their layouts and the other blocks as schematics" if drawn
                 else "on the schematics")
    block = [START, "", f"Figures from {arguments[1]}, {simulated}.", "", *lines, "", END]
    head, rest = text.split(START, 1)
    readme.write_text(head + "\n".join(block) + rest.split(END, 1)[1])


if __name__ == "__main__":
    main(sys.argv[1:])
