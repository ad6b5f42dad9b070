"""The model testbench: the threshold model against the transistors at one corner.

Run by signoff as a command, with SIGNOFF_DIR, SIGNOFF_NETLIST, SIGNOFF_HEADER
and SIGNOFF_TEMP set; --model-only leaves out the transistors' threshold search.
Figures are printed as name = number.
"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import model
from .model import ModelError
from .waves import MeasureError, read_table

ROOT = Path(__file__).resolve().parent.parent
SWEEP_MARGIN = 0.08
SWEEP_STEP = 0.002
# the testbench's parameters that a record may move
DECK_PARAMETERS = ("vcm", "window_offset")

# bench nodes of the nets that the model reads, by block
NODES = {
    "wc_core": {"VDD": "vdd", "VSS": "0", "INP": "inp", "INN": "inn", "TAIL": "xdut.tail", "UP": "xdut.up",
                "DN": "xdut.dn", "D1": "xdut.xcore.d1", "D2": "xdut.xcore.d2", "G1": "xdut.xcore.g1",
                "G2": "xdut.xcore.g2", "G4": "xdut.xcore.g4", "G5": "xdut.xcore.g5"},
    "wc_replica": {"VDD": "vdd", "VSS": "0", "WINP": "winp", "WINN": "winn", "TAIL": "xdut.tail",
                   "VTG": "xdut.vtg", "X": "xdut.x", "RD1": "xdut.xrep.rd1", "RD2": "xdut.xrep.rd2",
                   "RG1": "xdut.xrep.rg1", "RG2": "xdut.xrep.rg2", "RG5": "xdut.xrep.rg5", "RTAIL": "xdut.xrep.rtail"},
}
EXTRA_NODES = {"VTRIP": "xdut.vtrip"}


@dataclass(frozen=True)
class Role:
    block: str
    gate: str
    channel: frozenset
    measured: str


def role(block, gate, one, other):
    return Role(block, gate, frozenset((one, other)), one)


# devices by their connections; the first channel net is the one whose current is read. The
# pmos masters' gates sit a follower's shift below their drains, on G1 and G2 (RG1, RG2).
ROLES = {
    "pair": role("wc_core", "INP", "D1", "TAIL"),
    "p1": role("wc_core", "G1", "D1", "VDD"),
    "p3": role("wc_core", "G1", "UP", "VDD"),
    "p4": role("wc_core", "G1", "G4", "VDD"),
    "p2": role("wc_core", "G2", "D2", "VDD"),
    "p5": role("wc_core", "G2", "G5", "VDD"),
    "p6": role("wc_core", "G2", "DN", "VDD"),
    "n4": role("wc_core", "G4", "G4", "VSS"),
    "n6": role("wc_core", "G4", "DN", "VSS"),
    "n5": role("wc_core", "G5", "G5", "VSS"),
    "n7": role("wc_core", "G5", "UP", "VSS"),
    "replica_pair": role("wc_replica", "WINP", "RD1", "RTAIL"),
    "pr1": role("wc_replica", "RG1", "RD1", "VDD"),
    "pr3": role("wc_replica", "RG1", "X", "VDD"),
    "pr2": role("wc_replica", "RG2", "RD2", "VDD"),
    "pr5": role("wc_replica", "RG2", "RG5", "VDD"),
    "nr5": role("wc_replica", "RG5", "RG5", "VSS"),
    "nr7": role("wc_replica", "RG5", "X", "VSS"),
    "tail": role("wc_replica", "VTG", "TAIL", "VSS"),
    "replica_tail": role("wc_replica", "VTG", "RTAIL", "VSS"),
}

# nets that each edge sets apart from the operating point: the node that trips sits at VTRIP
TRIPPING = {"upper": "UP", "lower": "DN"}


class BenchError(Exception):
    pass


# the netlist under test

def subcircuits(text):
    """Each subcircuit's device lines, continuation lines joined; the first definition wins."""
    found, name, body = {}, None, []
    for line in re.sub(r"\n\+", " ", text).split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            name, body = words[1].lower(), []
        elif keyword == ".ends" and name:
            found.setdefault(name, body)
            name = None
        elif name:
            body.append(line)
    return found


@dataclass(frozen=True)
class Transistor:
    terminals: tuple
    model: str
    parameters: str

    def line(self, name, nodes):
        return f"{name} {' '.join(nodes[net] for net in self.terminals)} {self.model} {self.parameters}"


def transistors(lines):
    found = []
    for line in lines:
        match = re.match(r"(?i)^[xm]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\w+)\s*(.*)$", line.strip())
        if match:
            found.append(Transistor(tuple(net.upper() for net in match.groups()[:4]), match[5], match[6]))
    return found


def groups(netlist_text):
    """The devices of each role, read from the netlist that is simulated."""
    blocks = subcircuits(netlist_text)
    found = {}
    for name, wanted in ROLES.items():
        if wanted.block not in blocks:
            raise BenchError(f"the netlist has no subcircuit {wanted.block}")
        found[name] = [device for device in transistors(blocks[wanted.block])
                       if device.terminals[1] == wanted.gate and frozenset((device.terminals[0], device.terminals[2])) == wanted.channel]
        if not found[name]:
            raise BenchError(f"{wanted.block} has no device with gate {wanted.gate} between {' and '.join(sorted(wanted.channel))}")
    return found


# the whole IP: thresholds and operating points

def ip_deck(header, netlist, window_nodes, search=True, parameters=None):
    """The threshold testbench, with the operating points at plus and minus the window voltage added.

    Without the search, only the operating points are simulated, for records
    that use the model alone.
    """
    lines = (ROOT / "benches/threshold.sp").read_text().split("\n")
    body = []
    for line in lines[1:]:
        include = re.match(r"(?i)^\.include\s+(\S+)", line)
        if include:
            line = f".include {(ROOT / 'benches' / include[1]).resolve()}"
        body.append(line)
    start = min(index for index, line in enumerate(body) if line.strip().lower() == ".control")
    end = max(index for index, line in enumerate(body) if line.strip().lower() == ".endc")
    if not search:
        del body[start + 1:end]
        end = start + 1
    saved = " ".join(f"v({node})" for node in window_nodes.values())
    # vectors belong to their plot, so the window voltage is carried to the next analyses as variables
    points = [f"save {saved}", "op", "let model_window = v(winp) - v(winn)", "let model_negative = 0 - model_window",
              "print model_window", "set upper_input = $&model_window", "set lower_input = $&model_negative"]
    for edge in ("upper", "lower"):
        points += [f"alter vid dc = ${edge}_input", "op"]
        points += [f"let {edge}_{name.lower()} = v({node})" for name, node in window_nodes.items()]
        points += [f"print {edge}_{name.lower()}" for name in window_nodes]
    body[end:end] = points
    # the last .param wins, so a point of a record overrides the testbench's own
    body += [f".param {name}={value}" for name, value in (parameters or {}).items()]
    return "\n".join(["* cuadra-window model: the transistors' thresholds and operating points",
                      f".include {header}", f".include {netlist}", *body])


def printed(text):
    return {match[1].lower(): float(match[2]) for match in re.finditer(r"(?m)^(\w+)\s+=\s+(\S+)\s*$", text)
            if re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?", match[2], re.I)}


def ngspice(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck + "\n.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = re.findall(r"(?im)^(?:error|.*\bfailed\b|.*no such vector).*$", text)
    if done.returncode or errors:
        raise BenchError(f"ngspice failed on {path.name} (exit {done.returncode}): {errors[0] if errors else 'see ' + str(log)}")
    return text


def operating_points(values):
    """Net voltages of each edge's operating point, by block-local name."""
    points = {}
    for edge in TRIPPING:
        point = {}
        for name in [*{net for nodes in NODES.values() for net in nodes}, *EXTRA_NODES]:
            if name == "VSS":
                point[name] = 0.0
                continue
            key = f"{edge}_{name.lower()}"
            if key not in values:
                raise BenchError(f"the operating point lacks {key}")
            point[name] = values[key]
        points[edge] = point
    return points


# the devices on their own

@dataclass
class Twin:
    """Copies of one role's devices, their nets held by sources."""

    tag: str
    role: str
    voltages: dict
    swept: tuple = ()

    def lines(self, devices):
        nodes = {net: f"{self.tag}_{net.lower()}" for net in self.voltages}
        text = [device.line(f"x{self.tag}_{index}", nodes) for index, device in enumerate(devices)]
        for net, volts in self.voltages.items():
            text.append(f"v{self.tag}_{net.lower()} {nodes[net]} 0 dc {volts:.6f}")
        return text

    def current(self):
        return f"i(v{self.tag}_{ROLES[self.role].measured.lower()})"


def role_voltages(devices, point):
    return {net: point[net] for net in sorted({net for device in devices for net in device.terminals})}


def device_deck(header, found, points):
    """The mirror units at each edge's operating point, and the pair devices swept at its source voltage."""
    twins = []
    for edge, point in points.items():
        at_trip = dict(point, UP=point["VTRIP"], DN=point["VTRIP"])
        for name in ("p1", "p2", "p3", "p4", "p5", "p6", "n4", "n5", "n6", "n7", "pr1", "pr2", "pr3", "pr5", "nr5", "nr7", "tail", "replica_tail"):
            twins.append(Twin(f"{edge}_{name}", name, role_voltages(found[name], at_trip)))
        for name in ("pr3", "nr7"):
            twins.append(Twin(f"{edge}_{name}_trip", name, role_voltages(found[name], dict(at_trip, X=point["VTRIP"]))))

        heavy, light = ("D1", "D2") if edge == "upper" else ("D2", "D1")
        gate_heavy, gate_light = ("INP", "INN") if edge == "upper" else ("INN", "INP")
        window_cm = (point["WINP"] + point["WINN"]) / 2
        input_cm = (point["INP"] + point["INN"]) / 2
        for case, source in (("own", point["TAIL"]), ("window_cm", point["TAIL"] - input_cm + window_cm)):
            start = point[gate_light] - point["TAIL"] - SWEEP_MARGIN
            stop = point[gate_heavy] - point["TAIL"] + SWEEP_MARGIN
            for side, drain in (("heavy", point[heavy]), ("light", point[light])):
                tag = f"{edge}_main_{case}_{side}"
                twins.append(Twin(tag, "pair", {"INP": source + start, "D1": drain, "TAIL": source, "VSS": 0.0}, (source + start, source + stop)))

        replica_source = point["RTAIL"]
        start = point["WINN"] - replica_source - SWEEP_MARGIN
        stop = point["WINP"] - replica_source + SWEEP_MARGIN
        for side, drain in (("heavy", point["RD1"]), ("light", point["RD2"])):
            tag = f"{edge}_replica_{side}"
            twins.append(Twin(tag, "replica_pair", {"WINP": replica_source + start, "RD1": drain, "RTAIL": replica_source, "VSS": 0.0},
                              (replica_source + start, replica_source + stop)))

    lines = ["* cuadra-window model: the devices of the netlist under test, on their own", f".include {header}"]
    for twin in twins:
        lines += twin.lines(found[twin.role])
    control = [".control", "set wr_singlescale", "set wr_vecnames", "op"]
    control += [f"let {twin.tag} = abs({twin.current()})" for twin in twins if not twin.swept]
    control += [f"print {twin.tag}" for twin in twins if not twin.swept]
    for twin in twins:
        if twin.swept:
            gate = ROLES[twin.role].gate.lower()
            control += [f"dc v{twin.tag}_{gate} {twin.swept[0]:.6f} {twin.swept[1]:.6f} {SWEEP_STEP}",
                        f"wrdata {twin.tag}.txt {twin.current()}"]
    return "\n".join(lines + control + [".endc"]), twins


def sweep_points(folder, twin):
    table = read_table(folder / f"{twin.tag}.txt")
    wanted = ROLES[twin.role]
    source = twin.voltages[next(iter(wanted.channel - {wanted.measured}))]
    drain = twin.voltages[wanted.measured]
    currents = table.column(twin.current())
    return [(gate - source, drain - source, abs(current)) for gate, current in zip(table.scale, currents)]


# the model at each edge

def edge_model(edge, point, values, fits, found):
    def current(name):
        key = f"{edge}_{name}"
        if key not in values or not values[key] > 0:
            raise BenchError(f"no current for {key}")
        return values[key]

    if edge == "upper":
        main_ratio = model.balance_ratio(current("n7"), current("n5"), current("p5"), current("p2"), current("p3"), current("p1"))
        vds = (point["D1"] - point["TAIL"], point["D2"] - point["TAIL"])
    else:
        main_ratio = model.balance_ratio(current("n6"), current("n4"), current("p4"), current("p1"), current("p6"), current("p2"))
        vds = (point["D2"] - point["TAIL"], point["D1"] - point["TAIL"])
    replica_ratio = model.balance_ratio(current("nr7"), current("nr5"), current("pr5"), current("pr2"), current("pr3"), current("pr1"))
    replica_at_trip = model.balance_ratio(current("nr7_trip"), current("nr5"), current("pr5"), current("pr2"), current("pr3_trip"), current("pr1"))
    shift = (point["INP"] + point["INN"]) / 2 - (point["WINP"] + point["WINN"]) / 2
    return model.Edge(
        window=point["WINP"] - point["WINN"],
        replica=fits[f"{edge}_replica"],
        replica_ratio=replica_ratio,
        replica_ratio_at_trip=replica_at_trip,
        replica_vds=(point["RD1"] - point["RTAIL"], point["RD2"] - point["RTAIL"]),
        main=fits[f"{edge}_main_own"],
        main_at_window_cm=fits[f"{edge}_main_window_cm"],
        main_ratio=main_ratio,
        main_vds=vds,
        main_vds_at_window_cm=(vds[0] + shift, vds[1] + shift),
        tail_ratio=current("tail") / current("replica_tail"),
        tail_units=len(found["tail"]) / len(found["replica_tail"]),
    )


def run(folder, header, netlist_path, celsius, search=True, parameters=None):
    netlist_text = Path(netlist_path).read_text()
    found = groups(netlist_text)
    window_nodes = {**{name: node for nodes in NODES.values() for name, node in nodes.items() if node != "0"}, **EXTRA_NODES}

    ip = printed(ngspice(ip_deck(header, netlist_path, window_nodes, search, parameters), folder, "model_ip"))
    simulated = {edge: transistor_threshold(ip, edge) for edge in TRIPPING} if search else {}
    points = operating_points(ip)

    deck, twins = device_deck(header, found, points)
    values = printed(ngspice(deck, folder, "model_devices"))
    ut = model.thermal_voltage(celsius)
    fits, fit_errors = {}, []
    for prefix in sorted({twin.tag.rsplit("_", 1)[0] for twin in twins if twin.swept}):
        data = [point for twin in twins if twin.swept and twin.tag.rsplit("_", 1)[0] == prefix for point in sweep_points(folder, twin)]
        fits[prefix], error = model.fit_device(data, ut)
        fit_errors.append(error)

    figures = {"fit_error_pct": 100 * max(fit_errors)}
    predicted = {}
    for edge, sign in (("upper", 1), ("lower", -1)):
        parameters = edge_model(edge, points[edge], values, fits, found)
        magnitude, tail = model.threshold(parameters)
        predicted[edge] = sign * 1e3 * magnitude
        figures[f"thr_{edge}_model_mv"] = predicted[edge]
        if search:
            figures[f"thr_{edge}_mv"] = simulated[edge]
        figures[f"{edge}_tail_model_ua"] = 1e6 * tail
        figures[f"{edge}_tail_ua"] = 1e6 * values[f"{edge}_tail"]
        figures[f"{edge}_ratio"] = parameters.main_ratio
        figures[f"{edge}_replica_ratio"] = parameters.replica_ratio
        heavy = tail * parameters.main_ratio / (parameters.main_ratio + 1)
        figures[f"{edge}_inversion"] = parameters.main.inversion(heavy)
        figures[f"{edge}_n"] = parameters.main.n
        figures[f"{edge}_replica_n"] = parameters.replica.n
        for name, value in model.terms(parameters).items():
            figures[f"{edge}_{name}_mv"] = sign * 1e3 * value
    figures["window_mv"] = 1e3 * (points["upper"]["WINP"] - points["upper"]["WINN"])
    figures["replica_units"] = len(found["nr7"]) / len(found["nr5"])
    if search:
        figures["thr_error_mv"] = worst_error(predicted, simulated)
    return figures


def transistor_threshold(values, edge):
    name = f"thr_{edge}_mv"
    if name not in values:
        raise BenchError(f"the threshold testbench printed no {name}")
    return values[name]


def worst_error(predicted, simulated):
    """The largest difference of model and transistors over the edges, in mV."""
    if set(predicted) != set(simulated) or not predicted:
        raise BenchError("the model and the transistors give thresholds for different edges")
    return max(abs(predicted[edge] - simulated[edge]) for edge in predicted)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        search = sys.argv[1:] != ["--model-only"]
        if sys.argv[1:] not in ([], ["--model-only"]):
            sys.exit(f"error: unknown arguments {' '.join(sys.argv[1:])}; the only option is --model-only")
        parameters = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in DECK_PARAMETERS if f"SIGNOFF_{name.upper()}" in os.environ}
        figures = run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_TEMP"]), search, parameters)
    except KeyError as error:
        sys.exit(f"error: {error.args[0]} is not set; the model testbench runs under signoff")
    except (BenchError, ModelError, MeasureError, OSError) as error:
        sys.exit(f"error: {error}")
    for name, value in figures.items():
        if not math.isfinite(value):
            sys.exit(f"error: {name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
