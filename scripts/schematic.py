#!/usr/bin/env python3
"""Types out a leaf's device table (xschem/NAME.devices) as the xschem schematic xschem/NAME.sch.

The table is a plain SPICE subcircuit with one kit device or wire-load capacitor a line,
each followed by '; reason'. Every device terminal gets a lab_pin, so the schematic has
no wires, and each reason is placed as text beside its device.
"""

import os
import re
import sys
from pathlib import Path

MOS = {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"}
ORDER = {"mos": ["D", "G", "S", "B"], "mim": ["c0", "c1"]}
KIT_SYMBOLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/xschem")
JUNCTIONS = (
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0"
)
COLUMNS = 5
PITCH_X, PITCH_Y = 420, 220


class TableError(Exception):
    pass


def pin_places(symbol, order):
    """Centres of the symbol's pin boxes, in the order of the device line."""
    text = symbol.read_text()
    boxes = re.findall(r"(?m)^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", text)
    centres = {name: ((float(x1) + float(x2)) / 2, (float(y1) + float(y2)) / 2) for x1, y1, x2, y2, name in boxes}
    if set(order) - set(centres):
        raise TableError(f"{symbol} has no pins {sorted(set(order) - set(centres))}")
    return [centres[name] for name in order]


def parse(text, source):
    name, ports, devices = None, [], []
    for number, raw in enumerate(text.splitlines(), 1):
        line, _, reason = raw.partition(";")
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            name, ports = words[1], words[2:]
        elif head == ".ends":
            break
        elif name is None:
            raise TableError(f"{source}:{number}: device before .subckt")
        elif not reason.strip():
            raise TableError(f"{source}:{number}: {words[0]} has no reason after ';'")
        else:
            devices.append(device(words, reason.strip(), f"{source}:{number}"))
    if name is None or not devices:
        raise TableError(f"{source}: no .subckt with devices")
    names = [one["name"] for one in devices]
    if len(set(names)) != len(names):
        raise TableError(f"{source}: an instance name is used twice")
    return name, ports, devices


def device(words, reason, where):
    values = dict(word.split("=", 1) for word in words if "=" in word)
    nodes = [word for word in words[1:] if "=" not in word]
    if {"m", "mult", "nf"} & {key.lower() for key in values}:
        raise TableError(f"{where}: matched units are separate instances, so m, mult and nf are not written")
    if words[0][0] in "Cc":
        if len(nodes) != 3:
            raise TableError(f"{where}: a wire load is 'Cname node node value'")
        return {"name": words[0], "kind": "load", "nodes": nodes[:2], "value": nodes[2], "reason": reason}
    model = nodes.pop() if nodes else ""
    short = model.removeprefix("sky130_fd_pr__")
    if words[0][0] not in "Xx" or short == model:
        raise TableError(f"{where}: {words[0]} is neither a kit device (X...) nor a wire load (C...)")
    if short in MOS and len(nodes) == 4 and {"W", "L"} <= set(values):
        return {"name": words[0], "kind": short, "nodes": nodes, "W": values["W"], "L": values["L"], "reason": reason}
    if short == "cap_mim_m3_1" and len(nodes) == 2 and {"W", "L"} <= set(values):
        return {"name": words[0], "kind": short, "nodes": nodes, "W": values["W"], "L": values["L"],
                "MF": values.get("MF", "1"), "reason": reason}
    raise TableError(f"{where}: {words[0]} is not a four-terminal MOS or a MIM capacitor with W and L")


def schematic(name, ports, devices, directions):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{typed out by scripts/schematic.py from xschem/{name}.devices, which is edited instead}} -300 -120 0 0 0.3 0.3 {{}}"]
    label = 0

    def pin(x, y, net):
        nonlocal label
        label += 1
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{label} sig_type=std_logic lab={net}}}")

    for index, port in enumerate(ports):
        symbol = {"in": "ipin.sym", "out": "opin.sym"}.get(directions.get(port, "inout"), "iopin.sym")
        lines.append(f"C {{{symbol}}} {-300} {index * 40} 0 0 {{name=p{index + 1} lab={port}}}")

    for index, one in enumerate(devices):
        x = (index % COLUMNS) * PITCH_X
        y = (index // COLUMNS) * PITCH_Y
        instance = one["name"][1:] if one["kind"] != "load" else one["name"]
        if one["kind"] in MOS:
            attributes = f"name={instance} W={one['W']} L={one['L']} nf=1 mult=1 {JUNCTIONS} model={one['kind']} spiceprefix=X"
            lines.append(f"C {{sky130_fd_pr/{one['kind']}.sym}} {x} {y} 0 0 {{{attributes}}}")
            pins = pin_places(KIT_SYMBOLS / f"sky130_fd_pr/{one['kind']}.sym", ORDER["mos"])
        elif one["kind"] == "cap_mim_m3_1":
            attributes = f"name={instance} model=cap_mim_m3_1 W={one['W']} L={one['L']} MF={one['MF']} spiceprefix=X"
            lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{{attributes}}}")
            pins = pin_places(KIT_SYMBOLS / "sky130_fd_pr/cap_mim_m3_1.sym", ORDER["mim"])
        else:
            lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={instance} m=1 value={one['value']} lvs_ignore=open}}")
            pins = [(0, -30), (0, 30)]
        for (dx, dy), net in zip(pins, one["nodes"]):
            pin(x + dx, y + dy, net)
        reason = one["reason"].replace("{", "(").replace("}", ")")
        lines.append(f"T {{{reason}}} {x + 40} {y + 40} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def directions_of(devices, ports):
    """Inputs are ports that reach only gates; the rest are inout."""
    found = {}
    for port in ports:
        places = [(one["kind"], position) for one in devices for position, net in enumerate(one["nodes"]) if net == port]
        gate_only = places and all(kind in MOS and position == 1 for kind, position in places)
        found[port] = "in" if gate_only else "inout"
    return found


def main(arguments):
    if not arguments:
        raise SystemExit("usage: schematic.py xschem/NAME.devices ...")
    for argument in arguments:
        source = Path(argument)
        try:
            name, ports, devices = parse(source.read_text(), source)
        except (OSError, TableError) as error:
            raise SystemExit(f"schematic.py: {error}")
        if name != source.stem:
            raise SystemExit(f"schematic.py: {source} defines {name}, not {source.stem}")
        target = source.with_suffix(".sch")
        target.write_text(schematic(name, ports, devices, directions_of(devices, ports)))


if __name__ == "__main__":
    main(sys.argv[1:])
