"""Input-referred noise at the two thresholds, from the noise testbench.

Run as python3 -m cuadra_window.noise after the deck, with the run folder in
SIGNOFF_DIR and the cells in SIGNOFF_NETLIST. The deck writes one table of
noise densities for each edge and prints the band of the rms figures in its
log. Every device of wc_core that is not a dummy must make noise in that band.
"""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .waves import MeasureError, read_table

EDGES = (("upper", "noise_upper.txt"), ("lower", "noise_lower.txt"))
SPOTS = ((10e3, "10khz"), (1e6, "1mhz"), (10e6, "10mhz"))
SHOWN = 3

# instances of the testbench and of wc_top, and the group each one's devices are counted in
CORE = "xdut.xcore"
GROUPS = {"xdut.xcore": "core", "xdut.xrep": "replica", "xdut.xea": "error_amplifier", "xdut.xout": "output",
          "xdut.xbias": "bias", "rinp": "source", "rinn": "source", "rwp": "window", "rwn": "window",
          "xla": "load", "xlb": "load", "xli": "load"}
CELLS = {"xdut.xcore": "wc_core", "xdut.xrep": "wc_replica", "xdut.xea": "wc_ea", "xdut.xout": "wc_out", "xdut.xbias": "wc_bias"}
ROLES = ("main pair", "PMOS mirror", "NMOS ratio")

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
SOLVER = re.compile(r"Using (.+) as Direct Linear Solver")


@dataclass
class Device:
    name: str
    role: str
    drain: str
    gate: str
    source: str


def band_power(frequencies, density, low, high):
    """Integral of the squared density from low to high, in V^2 for a density in V/sqrt(Hz).

    Between two points the power density is taken as a power law of frequency, which is exact
    for white and 1/f noise, or as a straight line where either end is zero.
    """
    if len(frequencies) != len(density) or len(frequencies) < 2:
        raise MeasureError("a noise density needs two or more points, one for each frequency")
    if frequencies[0] <= 0 or any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasureError("the frequencies of a noise density must be positive and rising")
    if not frequencies[0] <= low < high <= frequencies[-1]:
        raise MeasureError(f"the band {low:g} to {high:g} Hz is not inside the sweep, "
                           f"{frequencies[0]:g} to {frequencies[-1]:g} Hz")
    if any(not math.isfinite(value) or value < 0 for value in density):
        raise MeasureError("a noise density is negative or not finite")

    total = 0.0
    for index in range(len(frequencies) - 1):
        start, end = frequencies[index], frequencies[index + 1]
        first, last = density[index] ** 2, density[index + 1] ** 2
        left, right = max(start, low), min(end, high)
        if left >= right:
            continue
        if first > 0 and last > 0:
            slope = math.log(last / first) / math.log(end / start)
            at_left = first * (left / start) ** slope
            if abs(slope + 1) < 1e-9:
                total += at_left * left * math.log(right / left)
            else:
                total += at_left * left / (slope + 1) * ((right / left) ** (slope + 1) - 1)
        else:
            def line(frequency):
                return first + (last - first) * (frequency - start) / (end - start)
            total += (line(left) + line(right)) / 2 * (right - left)
    return total


def spot(frequencies, density, frequency):
    """The density at one frequency, interpolated on logarithmic axes."""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise MeasureError(f"{frequency:g} Hz is outside the sweep, {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    for index in range(len(frequencies) - 1):
        start, end = frequencies[index], frequencies[index + 1]
        if start <= frequency <= end:
            first, last = density[index], density[index + 1]
            if first <= 0 or last <= 0:
                raise MeasureError(f"the density near {frequency:g} Hz is not positive")
            share = math.log(frequency / start) / math.log(end / start)
            return first * (last / first) ** share
    raise MeasureError(f"the frequencies do not rise through {frequency:g} Hz")


def device_path(column):
    """Instance path of a device from its noise column: onoise.m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8 gives xdut.xcore.x3."""
    name = column[len("onoise") + 1:]
    parts = name.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        letter, parts = parts[0], parts[1:]
        # the kit's devices are subcircuits around one primitive, named after the model
        if len(parts) > 1 and parts[-1].startswith(letter + "sky130_"):
            parts = parts[:-1]
    return ".".join(parts)


def contributions(table):
    """{device path: output noise density} of every device in a noise table.

    A device's own column is the one that its generators' columns (.id, _thermal) extend.
    """
    names = [name for name in table.names if name.startswith("onoise") and name != "onoise_spectrum"]
    extended = {name[:index] for name in names for index, letter in enumerate(name) if letter in "._" and index > len("onoise")}
    found = {}
    for name in names:
        if name in extended:
            path = device_path(name)
            if path in found:
                raise MeasureError(f"{table.source}: two devices read as {path}")
            found[path] = table.column(name)
    if not found:
        raise MeasureError(f"{table.source}: no device contributions; the noise analysis needs a summary at every point")
    return found


def read_netlist(netlist):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {netlist}: {error.strerror}") from None
    return re.sub(r"\n\+", " ", re.sub(r"'[^']*'|\{[^}]*\}", "0", text))


def transistors(text, cell):
    """{instance: (drain, gate, source, model)} of the four-terminal devices of one subcircuit, or None without it."""
    match = re.search(rf"^\.subckt\s+{cell}\s.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        return None
    found = {}
    for line in match[1].splitlines():
        words = line.split(";")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        named = next((index for index, word in enumerate(words) if "=" in word), len(words))
        nets = [word.lower() for word in words[1:named]]
        if len(nets) == 5 and "fet" in nets[-1]:
            found[words[0].lower()] = (nets[0], nets[1], nets[2], nets[4])
    return found


def core_devices(text):
    """{instance: Device} of the transistors of wc_core, with their roles read from their connections.

    A dummy has its drain, gate and source on one net. The pair's gates are INP and INN. An NMOS
    with its drain on VDD is a level-shift follower and one with its gate on VTG its sink, and the
    other devices are the PMOS mirrors and the NMOS ratio mirrors.
    """
    found = transistors(text, "wc_core")
    if found is None:
        raise MeasureError("the netlist holds no subcircuit wc_core")
    devices = {}
    for name, (drain, gate, source, model) in found.items():
        if drain == gate == source:
            role = "dummy"
        elif gate in ("inp", "inn"):
            role = "main pair"
        elif "nfet" in model and (drain == "vdd" or gate == "vtg"):
            role = "level shift"
        else:
            role = "PMOS mirror" if "pfet" in model else "NMOS ratio"
        devices[name] = Device(name, role, drain, gate, source)
    missing = [role for role in ROLES if not any(device.role == role for device in devices.values())]
    if missing:
        raise MeasureError(f"wc_core in the netlist has no {', '.join(missing)} device")
    return devices


def places(text, core):
    """{instance path: (place, dummy)} of the transistors of every block.

    Devices in parallel (one gate, one pair of channel nets, one model) share a place, so a
    device drawn as several fingers or units is counted once, as on the schematic.
    """
    found = {}
    for prefix, cell in CELLS.items():
        for name, (drain, gate, source, model) in (transistors(text, cell) or {}).items():
            role = f"{cell} {core[name].role}" if prefix == CORE else cell
            first, second = sorted((drain, source))
            found[f"{prefix}.{name}"] = (f"{role}, {model.removeprefix('sky130_fd_pr__')} gate {gate} channel {first}-{second}",
                                         drain == gate == source)
    return found


def group(path):
    for prefix, name in GROUPS.items():
        if path == prefix or path.startswith(prefix + "."):
            return name
    return "other"


@dataclass
class Edge:
    densities: dict
    rms: float
    shares: dict
    silent: list
    failures: list


def edge_noise(table, band, core):
    """Spot densities, rms and the share of each device in the band, for one edge.

    Each device's output density is referred to the input by the gain of the whole circuit
    at that frequency (onoise_spectrum over inoise_spectrum).
    """
    frequencies = table.scale
    inoise = table.column("inoise_spectrum")
    onoise = table.column("onoise_spectrum")
    if any(value <= 0 for value in inoise + onoise):
        raise MeasureError(f"{table.source}: the total noise is not positive at every frequency")
    gains = [output / referred for output, referred in zip(onoise, inoise)]

    densities = {label: spot(frequencies, inoise, frequency) for frequency, label in SPOTS}
    total = band_power(frequencies, inoise, *band)
    shares = {}
    for path, density in contributions(table).items():
        referred = [value / gain for value, gain in zip(density, gains)]
        shares[path] = band_power(frequencies, referred, *band) / total

    silent = [path for path, share in shares.items() if share <= 0]
    failures = []
    for name, device in core.items():
        path = f"{CORE}.{name}"
        if device.role == "dummy":
            continue
        if path not in shares:
            failures.append(f"{path} ({device.role}) is missing from {table.source}")
        elif shares[path] <= 0:
            failures.append(f"{path} ({device.role}) makes no noise in the band")
    unknown = [path for path in shares if group(path) == "core" and path[len(CORE) + 1:] not in core]
    failures += [f"{path} is not a transistor of wc_core in the netlist" for path in unknown]
    return Edge(densities, math.sqrt(total), shares, silent, failures)


def largest(shares, count=SHOWN):
    """The count largest shares, largest first; equal shares keep their names' order."""
    return sorted(shares.items(), key=lambda item: (-item[1], item[0]))[:count]


def log_figure(log, name):
    found = [float(match[2]) for line in log.splitlines() if (match := FIGURE.match(line)) and match[1] == name]
    if len(found) != 1:
        raise MeasureError(f"the deck's log prints {name} {len(found)} times, not once")
    if not math.isfinite(found[0]):
        raise MeasureError(f"the deck's log prints {name} as {found[0]}")
    return found[0]


def solver_check(log):
    solvers = set(SOLVER.findall(log))
    if not solvers:
        raise MeasureError("the deck's log names no linear solver")
    if solvers != {"SPARSE 1.3"}:
        raise MeasureError(f"the deck ran with {', '.join(sorted(solvers))}; the noise analysis needs SPARSE 1.3 alone")


def report(folder, netlist):
    try:
        log = (folder / "run.log").read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read the deck's log: {error.strerror}") from None
    solver_check(log)
    band = (1e3 * log_figure(log, "band_low_khz"), 1e6 * log_figure(log, "band_high_mhz"))
    text = read_netlist(netlist)
    core = core_devices(text)
    known = places(text, core)

    failures = []
    for name, file in EDGES:
        edge = edge_noise(read_table(folder / file), band, core)
        for label, density in edge.densities.items():
            print(f"{name}_density_{label}_nv = {density * 1e9:.6g}")
        print(f"{name}_rms_uv = {edge.rms * 1e6:.6g}")

        groups, joined, counts = {}, {}, {}
        for path, share in edge.shares.items():
            groups[group(path)] = groups.get(group(path), 0.0) + share
            place = known.get(path, (path, False))[0]
            joined[place] = joined.get(place, 0.0) + share
            counts[place] = counts.get(place, 0) + 1
        for label, share in sorted(groups.items()):
            print(f"{name}_share_{label}_pct = {share * 100:.3f}")
        for rank, (place, share) in enumerate(largest(joined), start=1):
            print(f"{name} contributor {rank}: {place}, {counts[place]} device{'s' * (counts[place] > 1)}, {share * 100:.2f} %")

        idle = [path for path in edge.silent if known.get(path, ("", False))[1]]
        print(f"{name}: {len(idle)} dummies make no noise")
        for path in sorted(set(edge.silent) - set(idle)):
            print(f"{name}: {path} ({known.get(path, (group(path),))[0]}) makes no noise")
        failures += [f"{name}: {failure}" for failure in edge.failures]
    if failures:
        raise MeasureError("; ".join(failures))


def main():
    for variable in ("SIGNOFF_DIR", "SIGNOFF_NETLIST"):
        if not os.environ.get(variable):
            return f"error: {variable} is not set"
    try:
        report(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_NETLIST"]))
    except MeasureError as error:
        return f"error: {error}"
    return 0


if __name__ == "__main__":
    sys.exit(main())
