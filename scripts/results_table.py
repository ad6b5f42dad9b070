#!/usr/bin/env python3
"""Writes the results table of README.md and the tables of the datasheet from the spec figures of one signoff run.

usage: results_table.py RUN_FOLDER RUN_NAME
Each table replaces the lines between its two markers, in README.md and in
doc/datasheet.rst. RUN_FOLDER is the run's output folder
(build/signoff/window), and RUN_NAME is the words that both documents give
as the run that made the figures.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from run_tables import list_table

CORNERS = ["tt", "ss_cold", "ss_hot", "fs_hot", "ff_hot"]
START = "<!-- results: written by scripts/results_table.py -->"
END = "<!-- end of results -->"
DATASHEET = Path("doc/datasheet.rst")
# figures of the model testbench in the datasheet's model table, with their words
MODEL_FIGURES = [
    ("window_mv", "window voltage (mV)"),
    ("{edge}_ratio", "{edge} edge: core ratio m at the trip point"),
    ("{edge}_replica_ratio", "{edge} edge: replica ratio at X"),
    ("{edge}_n", "{edge} edge: main pair slope factor n"),
    ("{edge}_replica_n", "{edge} edge: replica pair slope factor n"),
    ("{edge}_inversion", "{edge} edge: inversion coefficient of the heavy side"),
    ("{edge}_tail_model_ua", "{edge} edge: tail current, model (uA)"),
    ("{edge}_tail_ua", "{edge} edge: tail current set by the loop (uA)"),
    ("{edge}_device_mv", "{edge} edge: pair law, main against replica (mV)"),
    ("{edge}_ratio_mv", "{edge} edge: mirror ratios, replica against core (mV)"),
    ("{edge}_amplifier_mv", "{edge} edge: error amplifier gain (mV)"),
    ("{edge}_common_mode_mv", "{edge} edge: common mode of the pair (mV)"),
    ("{edge}_tail_mv", "{edge} edge: tail mirror VDS (mV)"),
    ("thr_{edge}_model_mv", "{edge} threshold, model (mV)"),
    ("thr_{edge}_mv", "{edge} threshold, transistors (mV)"),
]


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


# command benches that take the drawn blocks from their schematics themselves, whatever signoff extracts
OWN_SCHEMATIC = {"levelshift_schematic": "schematic, wc_core and wc_replica with estimated wire loads"}


def netlist_text(kind, drawn, row=None):
    """The netlist column: a run with some blocks extracted says which."""
    bench = (row or {}).get("figure", "").split(".")[0]
    if bench in OWN_SCHEMATIC:
        return OWN_SCHEMATIC[bench]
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
        netlists = sorted({netlist_text(netlist, drawn, row) for _, _, netlist in found}) or ["none"]
        statistic = f", {row.get('statistic', 'worst')} of {row['samples']} samples" if row.get("samples") else ""
        lines.append(f"| {name}{statistic} | {limit(row).strip()} | " + " | ".join(cells) + f" | {', '.join(netlists)} |")
    return lines


def source(netlists, drawn, row):
    kinds = sorted({netlist_text(netlist, drawn, row) for netlist in netlists})
    text = ", ".join(kinds) if kinds else "none"
    return f"model against transistors ({text})" if row["figure"].startswith("model.") else f"transistors ({text})"


def characteristics(rows, values, drawn=()):
    """Minimum, typical (tt) and maximum of each row over the corners, with its limit and the netlist it comes from."""
    body = []
    for row in rows:
        found = values.get(row["name"], [])
        name = row["name"] + " (stretch)" * row.get("stretch", False)
        words = row.get("about", "")
        if row.get("samples"):
            words += f" ({row.get('statistic', 'worst')} of {row['samples']} samples)"
        if not found:
            body.append([name, words, "not run", "not run", "not run", limit(row).strip(), "none"])
            continue
        numbers = [value for _, value, _ in found]
        typical = [value for where, value, _ in found if where == "tt"]
        typical_text = f"{min(typical, key=lambda value: margin(row, value)):.4g}" if typical else ""
        if row.get("samples") and not row.get("statistic"):
            low, high = (f"{min(numbers):.4g}" if "min" in row else ""), (f"{max(numbers):.4g}" if "max" in row else "")
            typical_text = ""
        else:
            low, high = f"{min(numbers):.4g}", f"{max(numbers):.4g}"
        missed = any(margin(row, value) < 0 for value in numbers)
        body.append([name + (" (missed)" if missed else ""), words, low, typical_text, high, limit(row).strip(),
                     source([netlist for _, _, netlist in found], drawn, row)])
    return list_table(["Row", "Parameter", "Min", "Typ (tt)", "Max", "Limit", "Source"], body)


def model_figures(folder):
    """{corner: {figure: value}} of the model testbench, from each corner's command.log."""
    found = {}
    for corner in CORNERS:
        log = folder / "spec" / "model" / corner / "command.log"
        if not log.is_file():
            raise RunError(f"{log} is missing")
        found[corner] = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", log.read_text())
                         if re.fullmatch(r"-?[0-9.]+(e[-+]?\d+)?", match[2])}
    return found


def model_table(found):
    body = []
    for key, words in MODEL_FIGURES:
        for edge in (("upper", "lower") if "{edge}" in key else ("",)):
            name = key.format(edge=edge)
            missing = [corner for corner in CORNERS if name not in found[corner]]
            if missing:
                raise RunError(f"the model testbench printed no {name} at {', '.join(missing)}")
            body.append([words.format(edge=edge), *(f"{found[corner][name]:.4g}" for corner in CORNERS)])
    return list_table(["Model figure", *CORNERS], body)


def replace(text, start, end, block, document):
    if text.count(start) != 1 or text.count(end) != 1:
        raise RunError(f"{document} has no single pair of markers {start}")
    head, rest = text.split(start, 1)
    return head + "\n".join([start, "", *block, "", end]) + rest.split(end, 1)[1]


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit(__doc__.strip().splitlines()[1])
    folder = Path(arguments[0])
    try:
        drawn = extracted_blocks(folder)
        rows, values = rows_of("signoff/window.toml"), figures(folder)
        simulated = (f"with {', '.join(drawn)} extracted from their layouts and the other blocks as schematics" if drawn
                     else "on the schematics")
        note = f"Figures from {arguments[1]}, {simulated}."
        readme = Path("README.md")
        readme.write_text(replace(readme.read_text(), START, END, [note, "", *table(rows, values, drawn)], "README.md"))
        datasheet = DATASHEET.read_text()
        datasheet = replace(datasheet, ".. characteristics: written by scripts/results_table.py", ".. end of characteristics",
                            [note, "", *characteristics(rows, values, drawn)], DATASHEET)
        datasheet = replace(datasheet, ".. model: written by scripts/results_table.py", ".. end of model",
                            [f"Figures of the model testbench in {arguments[1]}.", "", *model_table(model_figures(folder))], DATASHEET)
        DATASHEET.write_text(datasheet)
    except (RunError, OSError) as error:
        raise SystemExit(f"results_table.py: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
