#!/usr/bin/env python3
"""Writes the tables of the runs kept outside CI into the documents under doc/.

usage: run_tables.py TABLE TARGET FOLDER [FOLDER ...]
TABLE is crossings, levelshift, mismatch, delay-sweep, delay-model, window-cm, noise, extracted (a schematic folder, then an extracted one),
model-temperature (the model's run, then the model testbench's), model-cm, yield (a mismatch run), corner-yield (a nominal
threshold run, then skewed mismatch runs) or power-down. TARGET is the make target
that ran the folders, which the document names beside the date and the tree.
"""

import csv
import datetime
import math
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cuadra_window import delay_model  # noqa: E402
DOCUMENTS = {"crossings": "doc/corner_crossings.rst", "levelshift": "doc/characterisation.rst", "mismatch": "doc/characterisation.rst",
             "delay-sweep": "doc/characterisation.rst", "delay-model": "doc/characterisation.rst", "window-cm": "doc/characterisation.rst", "noise": "doc/characterisation.rst",
             "extracted": "doc/extracted.rst", "model-temperature": "doc/characterisation.rst",
             "model-cm": "doc/characterisation.rst", "yield": "doc/characterisation.rst", "corner-yield": "doc/characterisation.rst", "power-down": "doc/datasheet.rst"}
CONFIGS = {"crossings": "runs/corners.toml", "levelshift": "runs/corners.toml", "mismatch": "runs/corners.toml",
           "delay-sweep": "signoff/window.toml", "delay-model": "signoff/window.toml", "window-cm": "signoff/window.toml", "noise": "runs/records.toml", "extracted": "signoff/window.toml",
           "model-temperature": "runs/records.toml", "model-cm": "runs/records.toml", "yield": "runs/corners.toml", "corner-yield": "runs/corners.toml",
           "power-down": "signoff/window.toml"}
CROSSING_ROWS = ["thr_upper", "thr_lower", "thr_upper_cm", "thr_lower_cm", "thr_upper_symmetric", "thr_lower_symmetric",
                 "delay_upper", "delay_lower", "loop_pm", "startup", "supply_current",
                 "pair_headroom_cm10", "pair_headroom", "pair_headroom_cm13", "tail_headroom", "ea_headroom"]
LEVELSHIFT_ROWS = ["levelshift_core_pm", "levelshift_core_pm_schematic", "levelshift_replica_pm", "levelshift_replica_pm_schematic",
                   "levelshift_core_kick", "levelshift_core_kick_schematic", "levelshift_replica_kick", "levelshift_replica_kick_schematic"]
LEVELSHIFT_CORNERS = ["tt", "ss_cold", "ss_hot", "fs_hot", "ff_hot", "ff_cold_high_vdd"]
OVERDRIVES_MV = [10, 20, 50, 100, 200]
EXTRACTED_ROWS = ["thr_upper", "thr_lower", "drift_upper", "drift_lower", "delay_upper", "delay_lower", "loop_pm", "startup"]
FIXED_WINDOW = 1.1
NOISE_SPOTS = [("10khz", "10 kHz"), ("1mhz", "1 MHz"), ("10mhz", "10 MHz")]
NOISE_GROUPS = [("core", "wc_core"), ("replica", "wc_replica"), ("error_amplifier", "wc_ea"), ("bias", "wc_bias")]
CONTRIBUTOR = re.compile(r"^(upper|lower) contributor (\d+): (.+), (\d+) devices?, ([0-9.]+) %$")
# printed figures have one space around the sign, and meas results pad the name
LINE = re.compile(r"^(\w+)\s+=\s+(-?[0-9.]+(?:e[-+]?\d+)?)\s*$")


class RunError(Exception):
    pass


def values(folder, empty_ok=False, netlist=None):
    """[(row, corner, {parameter: value}, value)] of a run's spec/values.csv.

    With netlist given, every figure must come from that kind of netlist (schematic or extracted).

    A file with its header alone is allowed with empty_ok, for a run whose every figure failed.
    """
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise RunError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value"} - set(reader.fieldnames or [])
        if missing:
            raise RunError(f"{path} has no column {', '.join(sorted(missing))}")
        found = []
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise RunError(f"{path}: {line['row']} at {line['where']} has no number: {line['value']!r}")
            if not math.isfinite(value):
                raise RunError(f"{path}: {line['row']} at {line['where']} is {value}")
            if netlist and line.get("netlist") != netlist:
                raise RunError(f"{path}: {line['row']} at {line['where']} comes from the {line.get('netlist')} netlist, not the {netlist} one")
            corner, parameters = where(line["where"])
            found.append((line["row"], corner, parameters, value))
    if not found and not empty_ok:
        raise RunError(f"{path} holds no figure")
    return found


def where(text):
    """('ss_cold', {'vcm': 1.0}) from 'ss_cold vcm=1.0'; a sample statistic keeps its words as the corner."""
    words = text.split()
    parameters = {}
    for word in words[1:]:
        name, _, number = word.partition("=")
        try:
            parameters[name] = float(number)
        except ValueError:
            return text, {}
    return (words[0] if words else ""), parameters


def printed(log, name):
    """The number that a run log prints as 'name = number'; exactly one must be there."""
    if not Path(log).is_file():
        raise RunError(f"{log} is missing")
    numbers = {float(match[2]) for line in Path(log).read_text(errors="replace").splitlines()
               if (match := LINE.match(line.strip())) and match[1] == name}
    if len(numbers) != 1:
        raise RunError(f"{log} prints {name} {len(numbers)} different ways" if numbers else f"{log} prints no {name}")
    return numbers.pop()


def rows_of(config):
    """{name: [[spec]] entry} over the configuration and the files it includes."""
    data = tomllib.loads((ROOT / config).read_text())
    rows = rows_of(data["include"]) if "include" in data else {}
    rows.update({row["name"]: row for row in data.get("spec", [])})
    return rows


def corners_of(config):
    data = tomllib.loads((ROOT / config).read_text())
    corners = corners_of(data["include"]) if "include" in data else {}
    corners.update({corner["name"]: corner for corner in data.get("corner", [])})
    return corners


def margin(row, value):
    """Distance inside the row's limits, negative when outside."""
    sides = ([value - row["min"]] if "min" in row else []) + ([row["max"] - value] if "max" in row else [])
    if not sides:
        raise RunError(f"{row['name']} has no limit")
    return min(sides)


def worst(row, numbers):
    """The value of numbers with the least margin to the row's limits."""
    if not numbers:
        raise RunError(f"{row['name']} has no value")
    return min(numbers, key=lambda value: margin(row, value))


def limit_text(row):
    parts = ([f">= {row['min']:g}"] if "min" in row else []) + ([f"<= {row['max']:g}"] if "max" in row else [])
    return " and ".join(parts) + (f" {row['unit']}" if "unit" in row else "")


def condition(corner):
    passives = f", passives {corner['res']}" if "res" in corner else ""
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C{passives}"


def cell(value, digits=1):
    return f"{value:.{digits}f}"


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {text}" for text in row[1:]]
    return lines


def row_grid(rows, names, corners, figures):
    """A table body of each named row at each corner, the worst of its figures there, with the misses
    and the points that figures(name, corner) has nothing for."""
    body, misses, absent = [], [], []
    for name in names:
        line = [name, limit_text(rows[name])]
        for corner in corners:
            numbers = figures(name, corner)
            if not numbers:
                line.append("not measured")
                absent.append(f"{name} at {corner}")
                continue
            value = worst(rows[name], numbers)
            missed = margin(rows[name], value) < 0
            line.append(cell(value) + (" (missed)" if missed else ""))
            if missed:
                misses.append(f"{name} at {corner}")
        body.append(line)
    return body, misses, absent


def crossings(folders):
    """Every row at every crossing, the worst where a row has several points; each folder is one crossing, named as its corner."""
    rows = rows_of(CONFIGS["crossings"])
    corners = corners_of(CONFIGS["crossings"])
    order = [Path(folder).name for folder in folders]
    unknown = [corner for corner in order if corner not in corners]
    if unknown:
        raise RunError(f"no corner in {CONFIGS['crossings']} is named {', '.join(unknown)}")
    found = {corner: {} for corner in order}
    for folder, corner in zip(folders, order):
        for name, where_corner, _, value in values(folder):
            if where_corner != corner:
                raise RunError(f"{folder} holds a figure of {where_corner}")
            found[corner].setdefault(name, []).append(value)
    body, misses, absent = row_grid(rows, CROSSING_ROWS, order, lambda name, corner: found[corner].get(name))
    header = ["Row", "Limit", *(f"{corner} ({condition(corners[corner])})" for corner in order)]
    return list_table(header, body), misses, absent


def levelshift(folders):
    """The follower loops' rows at the locked corners and the fast cold crossing, from one run of both views."""
    rows = rows_of(CONFIGS["levelshift"])
    corners = corners_of(CONFIGS["levelshift"])
    found = {}
    for folder in folders:
        for name, corner, _, value in values(folder):
            found.setdefault((name, corner), []).append(value)
    body, misses, absent = row_grid(rows, LEVELSHIFT_ROWS, LEVELSHIFT_CORNERS, lambda name, corner: found.get((name, corner)))
    header = ["Row", "Limit", *(f"{corner} ({condition(corners[corner])})" if corner not in CORNER_ORDER else corner
                                for corner in LEVELSHIFT_CORNERS)]
    return list_table(header, body), misses, absent


def samples(folder, bench, figure):
    """Per-sample figures of one mismatch run, in sample order."""
    runs = sorted((Path(folder) / "spec" / bench).glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not runs:
        raise RunError(f"{folder} holds no sample of {bench}")
    return [printed(run / "run.log", figure) for run in runs]


def mismatch(folders):
    """Mean, sigma and worst sample of each edge; the sigma must agree with the one signoff reports."""
    rows = rows_of(CONFIGS["mismatch"])
    corners = corners_of(CONFIGS["mismatch"])
    body = []
    for folder in folders:
        reported = {name: value for name, _, _, value in values(folder) if name.endswith("_sigma")}
        for edge, row_name in (("upper", "thr_upper"), ("lower", "thr_lower")):
            numbers = samples(folder, "threshold", f"thr_{edge}_mv")
            sigma = statistics.stdev(numbers)
            if f"{row_name}_sigma" not in reported:
                raise RunError(f"{folder} reports no {row_name}_sigma")
            if not math.isclose(sigma, reported[f"{row_name}_sigma"], rel_tol=1e-3):
                raise RunError(f"{folder}: the samples give a sigma of {sigma:.3f} mV, signoff {reported[f'{row_name}_sigma']:.3f} mV")
            corner = next(iter((Path(folder) / "spec" / "threshold").glob("*_sample_1"))).name.rsplit("_sample_", 1)[0]
            far = worst(rows[row_name], numbers)
            body.append([f"{corner} ({condition(corners[corner])})", edge, str(len(numbers)), cell(statistics.mean(numbers), 2),
                         cell(sigma, 2), cell(far, 1), limit_text(rows[f"{row_name}_sigma"])])
    header = ["Corner", "Edge", "Samples", "Mean (mV)", "Sigma (mV)", "Worst sample (mV)", "Sigma limit"]
    return list_table(header, body), [], []


def sweep_log(folders, corner, overdrive):
    """The run log of one point of the delay sweep, from the first folder that holds it."""
    logs = [Path(folder) / "spec" / "delay" / f"{corner}_overdrive_{overdrive / 1000:g}" / "run.log" for folder in folders]
    return next((path for path in logs if path.is_file()), logs[0])


def sweep_points(folders):
    """({(corner, overdrive in mV, row): delay}, corners) of the delay sweep, every point present and applied as asked."""
    found = {}
    for folder in folders:
        for name, corner, parameters, value in values(folder):
            if name in ("delay_upper", "delay_lower"):
                if "overdrive" not in parameters:
                    raise RunError(f"{folder}: {name} at {corner} has no overdrive")
                found[(corner, round(1000 * parameters["overdrive"]), name)] = value
    corners = list(dict.fromkeys(corner for corner, _, _ in found))
    for corner in corners:
        for overdrive in OVERDRIVES_MV:
            for name in ("delay_upper", "delay_lower"):
                if (corner, overdrive, name) not in found:
                    raise RunError(f"{name} has no value at {corner}, {overdrive} mV")
    for corner in corners:
        for overdrive in OVERDRIVES_MV:
            log = sweep_log(folders, corner, overdrive)
            for name in ("overdrive_upper_mv", "overdrive_lower_mv"):
                if abs(printed(log, name) - overdrive) > 0.5:
                    raise RunError(f"{log}: {name} is {printed(log, name)}, not {overdrive}")
    return found, corners


def delay_sweep(folders):
    """Exit delays against overdrive at each corner, and the full-jump delays at the 50 mV run."""
    found, corners = sweep_points(folders)
    body = []
    for overdrive in OVERDRIVES_MV:
        line = [str(overdrive)]
        for corner in corners:
            for name in ("delay_upper", "delay_lower"):
                line.append(cell(found[(corner, overdrive, name)], 2))
        body.append(line)
    header = ["Overdrive (mV)", *(f"{corner} {edge} (ns)" for corner in corners for edge in ("upper", "lower"))]
    jumps = []
    for corner in corners:
        log = sweep_log(folders, corner, 50)
        jumps.append([corner, cell(printed(log, "jump_below_ns"), 2), cell(printed(log, "jump_above_ns"), 2)])
    return (list_table(header, body) + ["", *list_table(["Corner", "BELOW after -151 mV (ns)", "ABOVE after +151 mV (ns)"], jumps)]), [], []


OPERATING_POINTS = "doc/operating_points.rst"
FITTED_MV = (20, 50, 100)
PAIR_SLOPE = 1.3
EDGES = {"upper": ("delay_upper", "vid_upper"), "lower": ("delay_lower", "vid_lower")}
# the thresholds of the five runs of a corner come from the same dc sweep
THRESHOLD_SPREAD_MV = 0.5


def operating_points(path=None):
    """({corner: {column heading: value}}, the sentence that names their run) of the Operating points document."""
    path = ROOT / OPERATING_POINTS if path is None else Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    lines = path.read_text().splitlines()
    source = next((line.strip().split(". ")[0].removesuffix(".") for line in lines if line.startswith("Figures from ")), None)
    if source is None:
        raise RunError(f"{path} does not name the run of its figures")
    rows, row = [], None
    for line in lines:
        if line.startswith("   * - "):
            row = [line[7:].strip()]
            rows.append(row)
        elif line.startswith("     - ") and row is not None:
            row.append(line[7:].strip())
    if not rows:
        raise RunError(f"{path} holds no table")
    header, table = rows[0], {}
    for row in rows[1:]:
        if len(row) != len(header):
            raise RunError(f"{path}: the row of {row[0]} has {len(row)} cells, not {len(header)}")
        figures = {}
        for heading, text in zip(header[1:], row[1:]):
            try:
                figures[heading] = float(text)
            except ValueError:
                raise RunError(f"{path}: {heading} at {row[0]} is {text!r}")
            if not math.isfinite(figures[heading]):
                raise RunError(f"{path}: {heading} at {row[0]} is {text!r}")
        table[row[0].split()[0]] = figures
    return table, source


def threshold_mv(folders, corner, edge):
    """Magnitude of the edge that the delay runs of a corner measured before their steps."""
    found = [abs(1000 * printed(sweep_log(folders, corner, overdrive), EDGES[edge][1])) for overdrive in OVERDRIVES_MV]
    if max(found) - min(found) > THRESHOLD_SPREAD_MV:
        raise RunError(f"the {edge} threshold at {corner} reads {min(found):.2f} to {max(found):.2f} mV across the sweep")
    return statistics.fmean(found)


def delay_fits(folders, points=None):
    """[(corner, edge, circuit, parameters, {overdrive: delay})] of the sweep, fitted at FITTED_MV.

    Ib and VTRIP come from the Operating points document, the thresholds from the runs, the
    temperature from the corner and the slope factor of the pair is PAIR_SLOPE.
    """
    found, corners = sweep_points(folders)
    points = operating_points() if points is None else points
    table = points[0]
    temperatures = corners_of(CONFIGS["delay-model"])
    fits = []
    for corner in corners:
        if corner not in table:
            raise RunError(f"the operating points hold no {corner}")
        if corner not in temperatures:
            raise RunError(f"{CONFIGS['delay-model']} has no corner {corner}")
        for edge, (row, _) in EDGES.items():
            try:
                circuit = delay_model.Exit(tail_ua=table[corner]["Ib (uA)"], vtrip_mv=table[corner]["VTRIP (mV)"],
                                           threshold_mv=threshold_mv(folders, corner, edge),
                                           temperature_c=float(temperatures[corner]["temp"]), slope=PAIR_SLOPE)
                measured = {overdrive: found[(corner, overdrive, row)] for overdrive in OVERDRIVES_MV}
                parameters = delay_model.fit(circuit, {overdrive: measured[overdrive] for overdrive in FITTED_MV})
            except KeyError as error:
                raise RunError(f"the operating points of {corner} hold no {error}")
            except delay_model.DelayModelError as error:
                raise RunError(f"the delay model at {corner}, {edge} exit: {error}")
            fits.append((corner, edge, circuit, parameters, measured))
    return fits


def delay_model_table(folders, points=None):
    """The fitted parameters of each exit at each corner, and the model against the transistors at every overdrive."""
    points = operating_points() if points is None else points
    fits = delay_fits(folders, points)
    parameters_body, compare_body, worst_text = [], [], []
    for corner, edge, circuit, parameters, measured in fits:
        parameters_body.append([corner, edge, cell(circuit.tail_ua), cell(circuit.vtrip_mv), cell(circuit.threshold_mv),
                                cell(parameters.t_fixed_ns, 2), cell(parameters.c_node_ff), cell(parameters.tau_mirror_ns, 2)])
        errors = delay_model.errors_ns(circuit, parameters, measured)
        for overdrive in OVERDRIVES_MV:
            compare_body.append([corner, edge, str(overdrive), "fitted" if overdrive in FITTED_MV else "predicted",
                                 cell(measured[overdrive], 2), cell(measured[overdrive] + errors[overdrive], 2),
                                 f"{errors[overdrive]:+.2f}"])
        overdrive, error = delay_model.worst({key: value for key, value in errors.items() if key not in FITTED_MV})
        worst_text.append(f"{error:+.2f} ns at {overdrive} mV ({corner}, {edge})")
    fitted = ", ".join(str(overdrive) for overdrive in FITTED_MV[:-1]) + f" and {FITTED_MV[-1]}"
    summary = (f"Ib and VTRIP are taken from the Operating points document, whose figures come from "
               f"{points[1].removeprefix('Figures from ')}. The thresholds are those that each run measured before its steps, "
               f"and the slope factor n is {PAIR_SLOPE}. The model is fitted at {fitted} mV and predicts the other points. "
               f"The largest error at a predicted point of each exit is {', '.join(worst_text)}.")
    header = ["Corner", "Exit", "Ib (uA)", "VTRIP (mV)", "Ve (mV)", "t_fixed (ns)", "C_node (fF)", "tau_mirror (ns)"]
    compare_header = ["Corner", "Exit", "Overdrive (mV)", "Point", "Transistors (ns)", "Model (ns)", "Model - transistors (ns)"]
    return [summary, "", *list_table(header, parameters_body), "", *list_table(compare_header, compare_body)], [], []


def outside_margin(row, value):
    """margin(), with a point that was not measured taken as outside."""
    return -math.inf if value is None else margin(row, value)


def crossing_offset(points, row):
    """Offsets (below, above) of the window from INN at which the threshold leaves the row's limits.

    points are (offset, threshold) pairs, with None for a threshold that was not measured, which
    counts as outside. The limit is interpolated between the last point inside and the first
    point outside on each side of zero, or taken at the last point inside when the next was not
    measured. An edge is None where no point outside was swept, and the whole answer is None
    where the threshold misses at zero offset.
    """
    points = sorted(points, key=lambda point: point[0])
    if not any(offset == 0 for offset, _ in points):
        raise RunError(f"{row['name']} has no point at zero offset")
    if outside_margin(row, dict(points)[0]) < 0:
        return None
    edges = []
    for side in (-1, 1):
        ordered = sorted((point for point in points if side * point[0] >= 0), key=lambda point: abs(point[0]))
        edge = None
        for inside, outside in zip(ordered, ordered[1:]):
            if outside_margin(row, outside[1]) < 0:
                if outside[1] is None:
                    edge = inside[0]
                else:
                    share = margin(row, inside[1]) / (margin(row, inside[1]) - margin(row, outside[1]))
                    edge = inside[0] + share * (outside[0] - inside[0])
                break
        edges.append(edge)
    return tuple(edges)


POINT = re.compile(r"^(?P<corner>\w+?)_vcm_(?P<vcm>-?[0-9.]+)_offset_(?P<offset>-?[0-9.]+)$")


def window_points(folders):
    """{(corner, vcm, offset): {edge row: value or None}} of one run folder per point, named CORNER_vcm_V_offset_V."""
    found = {}
    for folder in folders:
        match = POINT.match(Path(folder).name)
        if not match:
            raise RunError(f"{folder} is not named CORNER_vcm_V_offset_V")
        key = (match["corner"], round(float(match["vcm"]), 3), round(float(match["offset"]), 3))
        figures = {"thr_upper": None, "thr_lower": None}
        for name, corner, parameters, value in values(folder, empty_ok=True):
            point = (corner, round(parameters.get("vcm", math.nan), 3), round(parameters.get("window_offset", 0.0), 3))
            if point != key:
                raise RunError(f"{folder} holds a figure at {corner} {parameters}")
            if name in figures:
                figures[name] = value
        found[key] = figures
    return found


def window_cm(folders):
    """Thresholds with the window held at 1.1 V, and the offset limit at the worst corner."""
    rows = rows_of(CONFIGS["window-cm"])
    found = window_points(folders)

    fixed = {key: figures for key, figures in found.items() if math.isclose(key[1] + key[2], FIXED_WINDOW, abs_tol=1e-6)}
    corners = list(dict.fromkeys(corner for corner, _, _ in sorted(fixed, key=lambda key: key[1])))
    levels = sorted({vcm for _, vcm, _ in fixed})
    errors = {}
    body, misses, absent = [], [], []
    for vcm in levels:
        line = [f"{vcm:.1f}"]
        for corner in corners:
            figures = fixed.get((corner, vcm, round(FIXED_WINDOW - vcm, 3)))
            if figures is None:
                raise RunError(f"the fixed window was not run at {corner}, {vcm} V")
            for name in ("thr_upper", "thr_lower"):
                error = -outside_margin(rows[name], figures[name])
                errors[corner] = max(errors.get(corner, -math.inf), error)
                if figures[name] is None:
                    line.append("not measured")
                    absent.append(f"{name} with the window at {FIXED_WINDOW} V at {corner}, INN at {vcm:.1f} V")
                    continue
                line.append(cell(figures[name]) + (" (missed)" if error > 0 else ""))
                if error > 0:
                    misses.append(f"{name} with the window at {FIXED_WINDOW} V at {corner}, INN at {vcm:.1f} V")
        body.append(line)
    header = ["INN (V)", *(f"{corner} {edge} (mV)" for corner in corners for edge in ("upper", "lower"))]
    table = list_table(header, body)

    worst_corner = max(errors, key=errors.get)
    offsets_of = {}
    for (corner, vcm, offset), figures in found.items():
        if corner == worst_corner:
            offsets_of.setdefault(vcm, {})[offset] = figures
    swept = {vcm: points for vcm, points in offsets_of.items() if len(points) > 2}
    if not swept:
        raise RunError(f"no offset sweep at {worst_corner}, the corner with the largest fixed-window error")
    limits_body, below_all, above_all, missed = [], [], [], []
    for vcm, points in sorted(swept.items()):
        edges = [crossing_offset([(offset, figures[name]) for offset, figures in points.items()], rows[name])
                 for name in ("thr_upper", "thr_lower")]
        unmeasured = sorted(offset for offset, figures in points.items() if None in figures.values())
        span = f"{min(points):+.2f} to {max(points):+.2f}" + (
            f", not measured at {', '.join(f'{offset:+.2f}' for offset in unmeasured)}" if unmeasured else "")
        if None in edges:
            missed.append(f"{vcm:.1f} V")
            limits_body.append([f"{vcm:.1f}", span, "missed with the window at INN", "missed with the window at INN"])
            continue
        below = [edge[0] for edge in edges if edge[0] is not None]
        above = [edge[1] for edge in edges if edge[1] is not None]
        below_all.append(max(below) if below else -math.inf)
        above_all.append(min(above) if above else math.inf)
        limits_body.append([f"{vcm:.1f}", span, f"{1000 * max(below):+.0f}" if below else "beyond the sweep",
                            f"{1000 * min(above):+.0f}" if above else "beyond the sweep"])
    limits = list_table(["INN (V)", "Offsets swept (V)", "Lowest window offset (mV)", "Highest window offset (mV)"], limits_body)
    summary = (f"The largest fixed-window error is at {worst_corner}, where the offset sweep below was run. "
               "A point that was not measured counts as outside the limits.")
    if below_all:
        low, high = max(below_all), min(above_all)
        summary += (f" Where the thresholds hold with the window at INN, they stay within their limits while the window's "
                    f"common mode lies from {'beyond the sweep' if low == -math.inf else f'{-1000 * low:.0f} mV'} below "
                    f"to {'beyond the sweep' if high == math.inf else f'{1000 * high:.0f} mV'} above INN.")
    if missed:
        summary += f" With INN at {', '.join(missed)} a threshold misses its limits even with the window at INN."
    return (table + ["", summary, "", *limits], misses + [f"offset sweep at {worst_corner}, INN at {level}" for level in missed],
            absent)


def drawn_blocks(config):
    """Cells that the configuration and the files it includes simulate from a layout."""
    data = tomllib.loads((ROOT / config).read_text())
    included = drawn_blocks(data["include"]) if "include" in data else []
    return sorted(included + [cell["name"] for cell in data.get("cell", []) if cell.get("layout")])


def extracted_in(folder):
    """Cells of a run simulated from their extracted netlists, as its netlists folder names them."""
    netlists = Path(folder) / "netlists"
    if not netlists.is_dir():
        raise RunError(f"{netlists} is missing")
    return sorted(path.stem for path in netlists.glob("*.spice") if not path.name.endswith(".schematic.spice"))


def netlist_kind(folders):
    """The words that name the netlists of runs that must all simulate the same blocks extracted."""
    kinds = {tuple(extracted_in(folder)) for folder in folders}
    if len(kinds) != 1:
        raise RunError("the folders simulate different blocks extracted: " + "; ".join(", ".join(kind) or "none" for kind in sorted(kinds)))
    blocks = kinds.pop()
    return f"with {', '.join(blocks)} extracted and the other blocks as schematics" if blocks else "schematic netlists"


def extracted(folders, drawn=None):
    """Each row at each corner on the schematic and with the drawn blocks extracted, and the difference.

    Folders after the first two hold one drawn block extracted each; a second table gives what each costs alone.
    """
    if len(folders) < 2:
        raise RunError("the extracted table takes a schematic folder and an extracted folder")
    drawn = drawn_blocks(CONFIGS["extracted"]) if drawn is None else drawn
    if extracted_in(folders[0]):
        raise RunError(f"{folders[0]} simulates {', '.join(extracted_in(folders[0]))} extracted, so it is no schematic run")
    if extracted_in(folders[1]) != sorted(drawn):
        raise RunError(f"{folders[1]} simulates {', '.join(extracted_in(folders[1])) or 'nothing'} extracted, not {', '.join(sorted(drawn))}")
    rows = rows_of(CONFIGS["extracted"])
    found = [{}, {}]
    for side, folder in enumerate(folders[:2]):
        for name, corner, parameters, value in values(folder):
            if name in EXTRACTED_ROWS and not parameters:
                found[side][(name, corner)] = value
    body, misses, absent = [], [], []
    for name in EXTRACTED_ROWS:
        corners = list(dict.fromkeys(corner for row, corner in [*found[0], *found[1]] if row == name))
        if not corners:
            absent.append(name)
        for corner in corners:
            pair = [side.get((name, corner)) for side in found]
            if None in pair:
                absent.append(f"{name} at {corner} ({'schematic' if pair[0] is None else 'extracted'})")
                continue
            missed = margin(rows[name], pair[1]) < 0
            if missed:
                misses.append(f"{name} at {corner}, extracted")
            body.append([name, corner, limit_text(rows[name]), cell(pair[0], 2), cell(pair[1], 2) + (" (missed)" if missed else ""),
                         f"{pair[1] - pair[0]:+.2f}"])
    header = ["Row", "Corner", "Limit", "Schematic", "Extracted", "Extracted - schematic"]
    lines = list_table(header, body)
    if len(folders) > 2:
        alone, missing = each_block(folders[2:], found[0])
        lines += ["", *alone]
        absent += missing
    return lines, misses, absent


def each_block(folders, schematic):
    """The change of each row from the schematic with one drawn block extracted at a time."""
    blocks, found = [], []
    for folder in folders:
        single = extracted_in(folder)
        if len(single) != 1:
            raise RunError(f"{folder} simulates {', '.join(single) or 'nothing'} extracted, not one block")
        blocks.append(single[0])
        found.append({(name, corner): value for name, corner, parameters, value in values(folder)
                      if name in EXTRACTED_ROWS and not parameters})
    keys = list(dict.fromkeys(key for one in found for key in one))
    body, absent = [], []
    for name, corner in sorted(keys, key=lambda key: (EXTRACTED_ROWS.index(key[0]), key[1])):
        if (name, corner) not in schematic:
            absent.append(f"{name} at {corner} (schematic)")
            continue
        line = [name, corner, cell(schematic[(name, corner)], 2)]
        for block, one in zip(blocks, found):
            if (name, corner) in one:
                line.append(f"{one[(name, corner)] - schematic[(name, corner)]:+.2f}")
            else:
                line.append("not run")
                absent.append(f"{name} at {corner} ({block} alone)")
        body.append(line)
    header = ["Row", "Corner", "Schematic", *(f"{block} alone - schematic" for block in blocks)]
    return list_table(header, body), absent


def model_points(folder, bench, parameter):
    """{(corner, parameter value): {figure: value}} of a command testbench's points, from each point's command.log."""
    found = {}
    runs = sorted((Path(folder) / "spec" / bench).glob("*"))
    if not runs:
        raise RunError(f"{folder} holds no point of {bench}")
    for run in runs:
        match = re.fullmatch(rf"(\w+?)_{parameter}_(-?[0-9.]+)", run.name)
        if not match:
            raise RunError(f"{run} is not named CORNER_{parameter}_VALUE")
        log = run / "command.log"
        if not log.is_file():
            raise RunError(f"{log} is missing")
        figures = {}
        for line in log.read_text(errors="replace").splitlines():
            if figure := LINE.match(line.strip()):
                figures[figure[1]] = float(figure[2])
        found[(match[1], float(match[2]))] = figures
    return found


def figure(points, key, name):
    if name not in points.get(key, {}):
        raise RunError(f"the point {key[0]} at {key[1]:g} prints no {name}")
    return points[key][name]


def model_temperature(folders):
    """The model's thresholds in fine temperature steps, against the transistors at a few of them."""
    if len(folders) != 2:
        raise RunError("model-temperature takes the model's run, then the run of the model testbench")
    model = model_points(folders[0], "model_only", "temp")
    checked = model_points(folders[1], "model", "temp")
    body = []
    for key in sorted(checked):
        if key not in model:
            raise RunError(f"the model's run has no point at {key[1]:g} C")
        line = [f"{key[1]:g}"]
        for edge in ("upper", "lower"):
            line += [cell(figure(model, key, f"thr_{edge}_model_mv"), 2), cell(figure(checked, key, f"thr_{edge}_mv"), 2)]
        line.append(cell(figure(checked, key, "thr_error_mv"), 2))
        body.append(line)
    header = ["Temperature (C)", "Upper, model (mV)", "Upper, transistors (mV)", "Lower, model (mV)", "Lower, transistors (mV)",
              "Model error (mV)"]
    lines = list_table(header, body)
    for edge in ("upper", "lower"):
        record = {key[1]: figure(model, key, f"thr_{edge}_model_mv") for key in model}
        low, high = min(record, key=record.get), max(record, key=record.get)
        lines = [f"The model's {edge} threshold over {len(record)} points from {min(record):g} C to {max(record):g} C lies between "
                 f"{record[low]:.2f} mV ({low:g} C) and {record[high]:.2f} mV ({high:g} C).", "", *lines]
    return lines, [], []


def model_cm(folders):
    """The model's thresholds against the common mode of the inputs and the window, at each corner."""
    model = model_points(folders[0], "model_only", "vcm")
    corners = list(dict.fromkeys(corner for corner, _ in sorted(model, key=lambda key: CORNER_ORDER.index(key[0])
                                                             if key[0] in CORNER_ORDER else len(CORNER_ORDER))))
    levels = sorted({level for _, level in model})
    body = []
    for level in levels:
        line = [f"{level:.2f}"]
        for corner in corners:
            line += [cell(figure(model, (corner, level), f"thr_{edge}_model_mv"), 1) for edge in ("upper", "lower")]
        body.append(line)
    header = ["Common mode (V)", *(f"{corner} {edge} (mV)" for corner in corners for edge in ("upper", "lower"))]
    return list_table(header, body), [], []


def window_yield(folders):
    """The share of dies with both thresholds inside their limits, from the mean and sigma of a mismatch run.

    Each edge is taken as normal; the two are correlated, so their outside
    shares are added, which bounds the yield from below.
    """
    rows = rows_of(CONFIGS["yield"])
    body, outside = [], 0.0
    for edge in ("upper", "lower"):
        row = rows[f"thr_{edge}"]
        numbers = samples(folders[0], "threshold", f"thr_{edge}_mv")
        mean, sigma = statistics.mean(numbers), statistics.stdev(numbers)
        spread = statistics.NormalDist(mean, sigma)
        share = spread.cdf(row["min"]) + 1 - spread.cdf(row["max"])
        outside += share
        inside = sum(row["min"] <= number <= row["max"] for number in numbers)
        nearer = min(mean - row["min"], row["max"] - mean) / sigma
        body.append([edge, str(len(numbers)), str(inside), cell(mean, 2), cell(sigma, 2), cell(nearer, 2), f"{share * 1e6:.1f}"])
    header = ["Edge", "Samples", "Inside the limits", "Mean (mV)", "Sigma (mV)", "Nearer limit (sigma)", "Outside, normal model (ppm)"]
    return [f"Both thresholds inside their limits: at least {100 * (1 - outside):.4f} % of dies by the normal model.", "",
            *list_table(header, body)], [], []


def skew_sigmas(folders):
    """{corner: {edge: (sigma, samples)}} of the skewed mismatch runs, a folder holding one corner or several."""
    found = {}
    for folder in folders:
        runs = sorted((Path(folder) / "spec" / "threshold").glob("*_sample_*"))
        corners = sorted({run.name.rsplit("_sample_", 1)[0] for run in runs})
        if not corners:
            raise RunError(f"{folder} holds no sample of threshold")
        for corner in corners:
            if corner in found:
                raise RunError(f"{corner} is sampled in more than one folder")
            picked = sorted((run for run in runs if run.name.rsplit("_sample_", 1)[0] == corner),
                            key=lambda path: int(path.name.rsplit("_", 1)[1]))
            if len(picked) < 2:
                raise RunError(f"{folder} holds fewer than two samples at {corner}")
            found[corner] = {edge: (statistics.stdev(printed(run / "run.log", f"thr_{edge}_mv") for run in picked), len(picked))
                             for edge in ("upper", "lower")}
    return found


def corner_yield(folders):
    """The share of dies inside the threshold limits at each corner: the nominal thresholds of the first
    folder, each spread by the largest sigma that the skewed mismatch runs of the other folders give."""
    if len(folders) < 2:
        raise RunError("corner-yield needs a nominal run and at least one skewed mismatch run")
    rows = rows_of(CONFIGS["corner-yield"])
    corners = corners_of(CONFIGS["corner-yield"])
    sigmas = skew_sigmas(folders[1:])
    largest = {edge: max(sigmas.items(), key=lambda item: item[1][edge][0]) for edge in ("upper", "lower")}

    nominal = {}
    for name, corner, parameters, value in values(folders[0]):
        if name in ("thr_upper", "thr_lower") and not parameters:
            nominal.setdefault(corner, {})[name] = value
    order = [corner for corner in CORNER_ORDER if corner in nominal] + sorted(set(nominal) - set(CORNER_ORDER))
    if not order:
        raise RunError(f"{folders[0]} holds no nominal threshold")

    spread_body = [[f"{corner} ({condition(corners[corner])})", str(figures['upper'][1]), cell(figures["upper"][0], 2),
                    cell(figures["lower"][0], 2)] for corner, figures in sorted(sigmas.items())]
    body = []
    for corner in order:
        missing = [name for name in ("thr_upper", "thr_lower") if name not in nominal[corner]]
        if missing:
            raise RunError(f"{folders[0]} has no {', '.join(missing)} at {corner}")
        line, outside = [corner], 0.0
        for edge in ("upper", "lower"):
            row = rows[f"thr_{edge}"]
            mean = nominal[corner][f"thr_{edge}"]
            spread = statistics.NormalDist(mean, largest[edge][1][edge][0])
            share = spread.cdf(row["min"]) + 1 - spread.cdf(row["max"])
            outside += share
            line += [cell(mean, 1), f"{share * 1e6:.1f}"]
        body.append(line + [f"{100 * (1 - outside):.3f}"])
    header = ["Corner", "Upper (mV)", "Outside upper (ppm)", "Lower (mV)", "Outside lower (ppm)", "Both inside, at least (%)"]
    taken = (f"Sigma taken at every corner: {largest['upper'][1]['upper'][0]:.2f} mV on the upper edge ({largest['upper'][0]}) "
             f"and {largest['lower'][1]['lower'][0]:.2f} mV on the lower ({largest['lower'][0]}), the largest of the skewed runs.")
    return [*list_table(["Skewed corner", "Samples", "Upper sigma (mV)", "Lower sigma (mV)"], spread_body), "", taken, "",
            *list_table(header, body)], [], []


def power_down(folders):
    """Supply current in band and in power-down, with and without the bias current, at each corner."""
    found = {}
    for run in sorted((Path(folders[0]) / "spec" / "supply").glob("*")):
        match = re.fullmatch(r"(\w+?)_bias_current_(\S+)", run.name)
        if not match:
            raise RunError(f"{run} is not named CORNER_bias_current_VALUE")
        biased = match[2] not in ("0", "0.0")
        found[(match[1], biased)] = (printed(run / "run.log", "idd_ua"), printed(run / "run.log", "ipd_ua"))
    corners = [corner for corner in CORNER_ORDER if (corner, True) in found]
    body = []
    for biased in (True, False):
        for index, words in enumerate(("PD low", "PD high")):
            line = [f"{words}, IBIAS {'10 uA' if biased else 'absent'}"]
            for corner in corners:
                if (corner, biased) not in found:
                    raise RunError(f"{folders[0]} has no supply run at {corner} {'with' if biased else 'without'} IBIAS")
                line.append(f"{found[(corner, biased)][index]:.3g}")
            body.append(line)
    return list_table(["Supply current (uA)", *corners], body), [], []


def contributors(log, edge):
    """[(place, devices, share in %)] of the largest contributors that a noise run's post log names, largest first."""
    if not Path(log).is_file():
        raise RunError(f"{log} is missing")
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = CONTRIBUTOR.match(line.strip())
        if match and match[1] == edge:
            if int(match[2]) in found:
                raise RunError(f"{log} names contributor {match[2]} of the {edge} edge twice")
            found[int(match[2])] = (match[3], int(match[4]), float(match[5]))
    if sorted(found) != list(range(1, len(found) + 1)) or len(found) < 3:
        raise RunError(f"{log} names {len(found)} contributors of the {edge} edge, not the first three")
    return [found[rank] for rank in sorted(found)]


def noise(folders, drawn=None):
    """Input-referred densities, rms and largest contributors of each edge at every corner of one noise run."""
    if len(folders) != 1:
        raise RunError("the noise table takes one run folder")
    drawn = drawn_blocks(CONFIGS["noise"]) if drawn is None else sorted(drawn)
    if extracted_in(folders[0]) != drawn:
        raise RunError(f"{folders[0]} simulates {', '.join(extracted_in(folders[0])) or 'nothing'} extracted, not {', '.join(drawn)}")
    corners = corners_of(CONFIGS["noise"])
    runs = Path(folders[0]) / "spec" / "noise"
    found = sorted((path.name for path in runs.glob("*") if path.is_dir()),
                   key=lambda name: list(corners).index(name) if name in corners else len(corners))
    if not found:
        raise RunError(f"{runs} holds no run")
    unknown = [name for name in found if name not in corners]
    if unknown:
        raise RunError(f"no corner in {CONFIGS['noise']} is named {', '.join(unknown)}")

    densities, shares, absent = [], [], []
    for corner in found:
        for edge in ("upper", "lower"):
            label = [f"{corner} ({condition(corners[corner])})", edge]
            try:
                threshold = printed(runs / corner / "run.log", f"thr_{edge}_mv")
                post = runs / corner / "post.log"
                figures = [printed(post, f"{edge}_density_{spot}_nv") for spot, _ in NOISE_SPOTS]
                figures.append(printed(post, f"{edge}_rms_uv"))
                groups = [printed(post, f"{edge}_share_{name}_pct") for name, _ in NOISE_GROUPS]
                largest = contributors(post, edge)[:3]
            except RunError as error:
                absent.append(f"the {edge} edge at {corner} ({error})")
                densities.append(label + ["not measured"] * (len(NOISE_SPOTS) + 2))
                shares.append(label + ["not measured"] * (len(NOISE_GROUPS) + 3))
                continue
            densities.append(label + [cell(threshold, 1)] + [cell(value, 1) for value in figures])
            shares.append(label + [cell(value, 1) for value in groups] +
                          [f"{place} ({devices} device{'s' * (devices > 1)}), {share:.1f} %" for place, devices, share in largest])
    header = ["Corner", "Edge", "Threshold (mV)", *(f"At {name} (nV/sqrt(Hz))" for _, name in NOISE_SPOTS), "Rms in the band (uV)"]
    share_header = ["Corner", "Edge", *(f"{name} (%)" for _, name in NOISE_GROUPS), "Largest", "Second", "Third"]
    return list_table(header, densities) + ["", *list_table(share_header, shares)], [], absent


TABLES = {"crossings": crossings, "levelshift": levelshift, "mismatch": mismatch, "delay-sweep": delay_sweep, "delay-model": delay_model_table, "window-cm": window_cm, "noise": noise, "extracted": extracted,
          "model-temperature": model_temperature, "model-cm": model_cm, "yield": window_yield, "corner-yield": corner_yield,
          "power-down": power_down}
CORNER_ORDER = ["tt", "ss_cold", "ss_hot", "fs_hot", "ff_hot"]


def tree():
    """The last commit of the sources that a run uses, and whether the working tree differs from it.

    The documents and this script are left out, because they change when the tables are written.
    """
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise RunError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
        return result.stdout.strip()
    sources = ["--", ".", ":!doc", ":!scripts/run_tables.py", ":!tests/test_run_tables.py"]
    commit = git("log", "-1", "--format=%h", *sources)
    changed = git("status", "--porcelain", "--untracked-files=no", *sources)
    return f"the working tree on commit {commit} with uncommitted changes" if changed else f"commit {commit}"


def run_name(target, folders):
    dates = {datetime.datetime.fromtimestamp((Path(folder) / "spec" / "values.csv").stat().st_mtime, datetime.timezone.utc).date()
             for folder in folders}
    return f"``make {target}``, run on {', '.join(str(date) for date in sorted(dates))} on {tree()}"


def mismatch_run():
    """The run that the mismatch section names, since the yield is computed from its samples."""
    text = (ROOT / DOCUMENTS["mismatch"]).read_text()
    match = re.search(r"\.\. mismatch: written by scripts/run_tables.py\s+Figures from (.*?), (schematic netlists|with .*? extracted)", text)
    if not match:
        raise RunError(f"{DOCUMENTS['mismatch']} names no mismatch run")
    return match[1] + ", " + match[2]


def section(text, table, lines):
    """text with the lines between the markers of table replaced."""
    start = f".. {table}: written by scripts/run_tables.py"
    end = f".. end of {table}"
    if text.count(start) != 1 or text.count(end) != 1 or text.index(start) > text.index(end):
        raise RunError(f"the document has no single pair of markers for {table}")
    head, rest = text.split(start)
    _, tail = rest.split(end)
    return head + start + "\n\n" + "\n".join(lines) + "\n\n" + end + tail


def main(arguments):
    if len(arguments) < 3 or arguments[0] not in TABLES:
        raise SystemExit(__doc__.strip().splitlines()[2])
    table, target, folders = arguments[0], arguments[1], arguments[2:]
    try:
        lines, misses, absent = TABLES[table](folders)
        kind = (f"on the schematic netlists and with {', '.join(drawn_blocks(CONFIGS[table]))} extracted" if table == "extracted"
                else netlist_kind(folders))
        note = [f"Figures from {run_name(target, folders)}, {kind}."]
        if table == "yield":
            note = [f"Samples of the mismatch run above ({mismatch_run()}), with the normal model of scripts/run_tables.py."]
        if misses:
            note.append("Missed: " + ", ".join(misses) + ".")
        if absent:
            note.append("Not measured: " + ", ".join(absent) + ".")
        document = ROOT / DOCUMENTS[table]
        document.write_text(section(document.read_text(), table, [" ".join(note), "", *lines]))
    except RunError as error:
        raise SystemExit(f"run_tables.py: {error}")
    if absent:
        raise SystemExit(f"run_tables.py: {len(absent)} figures were not measured; see {DOCUMENTS[table]}")


if __name__ == "__main__":
    main(sys.argv[1:])
