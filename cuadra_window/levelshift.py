"""The level-shift testbench: each follower's local loop broken at its gate, and kicks into the closed loops.

Run by signoff as a command, with SIGNOFF_DIR, SIGNOFF_NETLIST and SIGNOFF_HEADER
set. With --schematic the drawn blocks are taken from build/xschem, where wc_core
and wc_replica carry estimated wire loads, and every other block from
SIGNOFF_NETLIST. Figures are printed as name = number.
"""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import loop
from .model_bench import BenchError, ngspice, subcircuits
from .waves import MeasureError, read_table, span

ROOT = Path(__file__).resolve().parent.parent
DRAWN = ("wc_core", "wc_replica", "wc_out")


@dataclass(frozen=True)
class Loop:
    """A follower from VDD, gate on the pair drain DRIVE, source on the mirror gate SHIFT."""
    block: str
    instance: str
    drive: str
    shift: str

    @property
    def tag(self):
        return self.drive.lower()

    @property
    def node(self):
        return f"xdut.{self.instance}.{self.tag}"


LOOPS = (Loop("wc_core", "xcore", "D1", "G1"), Loop("wc_core", "xcore", "D2", "G2"),
         Loop("wc_replica", "xrep", "RD1", "RG1"), Loop("wc_replica", "xrep", "RD2", "RG2"))
GROUPS = {"core": ("d1", "d2"), "replica": ("rd1", "rd2")}

# a kick of 2 uA for 2 ns into each side-1 drain, one after the other, with
# the swing compared over the first 50 ns and from 300 ns to 400 ns after it
KICK_CURRENT = 2e-6
KICKS = {"rd1": 50e-9, "d1": 550e-9}
EARLY = (0.0, 50e-9)
LATE = (300e-9, 400e-9)
STOP = 1.0e-6


# the netlist with its loops opened

def open_loops(text, loops=LOOPS, kicks=KICKS):
    """The netlist with each follower's gate moved off its drive net onto DRIVE_gate.

    A voltage source joins the two at dc and carries the series injection, a
    current source into the drive net carries the shunt one, and a pulse source
    gives the kick. Every follower finger is moved, and a loop with no
    follower fails.
    """
    lines = re.sub(r"\n\+", " ", text).split("\n")
    block, moved, out = None, {}, []
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1:
            block = words[1].lower()
        elif keyword == ".ends" and block:
            for one in loops:
                if one.block == block:
                    out += injection(one, kicks)
            block = None
        elif block and re.match(r"(?i)^[xm]", keyword):
            for one in loops:
                if one.block == block and follower(words, one):
                    words[2] = f"{one.drive.lower()}_gate"
                    moved[one.tag] = moved.get(one.tag, 0) + 1
                    line = " ".join(words)
        out.append(line)
    for one in loops:
        if not moved.get(one.tag):
            raise BenchError(f"{one.block} has no follower with gate {one.drive} and source {one.shift}")
    return "\n".join(out)


def follower(words, one):
    if len(words) < 6 or not re.match(r"(?i)sky130_fd_pr__nfet_\w+$", words[5]):
        return False
    # an extracted netlist may name either end of the channel first
    channel = {words[1].upper(), words[3].upper()}
    return words[2].upper() == one.drive.upper() and channel == {"VDD", one.shift.upper()}


def injection(one, kicks=KICKS):
    tag = one.tag
    lines = [f"vbreak_{tag} {tag}_gate {tag} dc 0 ac {{ls_v_{tag}}}",
             f"ibreak_{tag} 0 {tag} dc 0 ac {{ls_i_{tag}}}"]
    if tag in kicks:
        start = kicks[tag]
        points = [(0, 0), (start, 0), (start + 0.5e-9, KICK_CURRENT), (start + 2.5e-9, KICK_CURRENT), (start + 3e-9, 0)]
        lines.append(f"ikick_{tag} 0 {tag} pwl({' '.join(f'{time:.6g} {value:.6g}' for time, value in points)})")
    return lines


def schematic_netlist(text, folder=ROOT / "build/xschem"):
    """SIGNOFF_NETLIST with the drawn blocks replaced by their schematics."""
    blocks = subcircuits(text)
    kept = []
    skipping = False
    for line in text.split("\n"):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() in DRAWN:
            skipping = True
        if not skipping:
            kept.append(line)
        if keyword == ".ends" and skipping:
            skipping = False
    for name in DRAWN:
        if name not in blocks:
            raise BenchError(f"the netlist has no subcircuit {name}")
        path = folder / f"{name}.spice"
        if not path.is_file():
            raise BenchError(f"{path} is missing: make netlist")
        kept.append(path.read_text())
    return "\n".join(kept)


# the testbench

def open_replica_loop(text):
    """wc_top with the amplifier's input taken off X through an inductor of {lreplica}.

    A break at a replica follower's gate also opens that side's copy into X, so
    the replica loop through the other side would close around the break, and
    at FR2 it is positive at dc. The inductor holds the operating point and opens
    the replica loop in the ac runs, as in the loop testbench, and is shorted
    for the kicks.
    """
    pattern = re.compile(r"(?im)^(xea\s+\S+\s+\S+\s+)X(\s.*wc_ea\s*)$")
    if len(pattern.findall(text)) != 1:
        raise BenchError("wc_top has no single instance of wc_ea with its input on X")
    return pattern.sub(r"\1XA\2\nlreplica X XA {lreplica}", text)


def analyses(loops=LOOPS, kicks=KICKS):
    """Two ac runs a loop, one for each injection, then the kicks."""
    nodes = {one.tag: one.node for one in loops}
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for one in loops:
        tag, node = one.tag, one.node
        source = f"v.xdut.{one.instance}.vbreak_{tag}"
        lines += [f"alterparam ls_v_{tag}=1", "reset", "ac dec 40 1k 10g",
                  f"wrdata {tag}_voltage.txt v({node}) v({node}_gate)",
                  f"alterparam ls_v_{tag}=0", f"alterparam ls_i_{tag}=1", "reset", "ac dec 40 1k 10g",
                  f"wrdata {tag}_current.txt i({source})",
                  f"alterparam ls_i_{tag}=0"]
    if kicks:
        lines += ["alterparam lreplica=1e-9", "reset", f"tran 0.1n {STOP:.6g} 0 0.1n",
                  f"wrdata kick.txt {' '.join(f'v({nodes[tag]})' for tag in kicks)}"]
    return [".param lreplica=1e9 " + " ".join(f"ls_v_{one.tag}=0 ls_i_{one.tag}=0" for one in loops),
            ".control", *lines, ".endc"]


def deck(header, netlist, top):
    return "\n".join([
        "* cuadra-window level-shift loops, opened at each follower's gate",
        ".option method=gear",
        f".include {header}", f".include {netlist}", f".include {top}",
        f".include {ROOT / 'benches/dut.spice'}",
        ".param vcm=1.1", "Vcm cm 0 {vcm}", "Rinp cm inp 1k", "Rinn cm inn 1k",
        *analyses()])


# figures

def return_ratio(forward, back, branch):
    """Middlebrook's return ratio from a series voltage and a shunt current injection.

    forward is the voltage on the follower's gate and back the one on the
    drive net, with the series source on; branch is that source's current with
    the shunt source of 1 A into the drive net on, ngspice's sign (into the
    gate side's terminal).
    """
    voltage_ratio = -back / forward
    toward_gate = -branch
    current_ratio = -(toward_gate - 1) / toward_gate
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def complex_column(table, name):
    return [complex(re_part, im_part) for re_part, im_part in zip(table.column(name), table.column(name + ".imag"))]


def loop_gain(folder, tag, node):
    voltage = read_table(folder / f"{tag}_voltage.txt")
    current = read_table(folder / f"{tag}_current.txt")
    if len(voltage) != len(current) or voltage.scale != current.scale:
        raise MeasureError(f"{tag}: the two injections were swept over different frequencies")
    back = complex_column(voltage, f"v({node})")
    forward = complex_column(voltage, f"v({node}_gate)")
    name = [column for column in current.names[1:] if not column.endswith(".imag")]
    if len(name) != 1:
        raise MeasureError(f"{tag}: expected one branch current, found {' '.join(current.names[1:])}")
    branch = complex_column(current, name[0])
    if any(value == 0 for value in forward) or any(value == 0 for value in branch):
        raise MeasureError(f"{tag}: an injection did not reach the loop")
    gains = [return_ratio(*values) for values in zip(forward, back, branch)]
    return voltage.scale, gains


def kick_ratio(times, values, start):
    """Swing late after a kick over its swing just after it, in percent."""
    if start + LATE[1] > times[-1]:
        raise MeasureError(f"the run ends before the late window of the kick at {start * 1e9:.4g} ns")
    low, high = span(times, values, start + EARLY[0], start + EARLY[1])
    early = high - low
    low, high = span(times, values, start + LATE[0], start + LATE[1])
    late = high - low
    if early <= 0:
        raise MeasureError(f"the kick at {start * 1e9:.4g} ns moved nothing")
    return 100 * late / early


def figures(folder):
    found = {}
    margins = {}
    for one in LOOPS:
        frequencies, gains = loop_gain(folder, one.tag, one.node)
        margin, unity = loop.phase_margin(frequencies, [value.real for value in gains], [value.imag for value in gains])
        margins[one.tag] = (margin, unity)
        found[f"{one.tag}_dc_gain"] = abs(gains[0])
        found[f"{one.tag}_pm_deg"] = margin
        found[f"{one.tag}_ugf_mhz"] = unity / 1e6
    for group, tags in GROUPS.items():
        worst = min(tags, key=lambda tag: margins[tag][0])
        found[f"{group}_pm_deg"] = margins[worst][0]
        found[f"{group}_ugf_mhz"] = margins[worst][1] / 1e6
    kick = read_table(folder / "kick.txt")
    owner = {one.tag: one for one in LOOPS}
    for tag, start in KICKS.items():
        group = next(name for name, tags in GROUPS.items() if tag in tags)
        found[f"{group}_kick_pct"] = kick_ratio(kick.scale, kick.column(f"v({owner[tag].node})"), start)
    return found


def main(arguments):
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    text = netlist.read_text()
    if "--schematic" in arguments:
        text = schematic_netlist(text)
    opened = folder / "opened.spice"
    opened.write_text(open_loops(text))
    top = folder / "top.spice"
    top.write_text(open_replica_loop((ROOT / "spice/wc_top.spice").read_text()))
    ngspice(deck(os.environ["SIGNOFF_HEADER"], opened, top), folder, "levelshift")
    for name, value in figures(folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, MeasureError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
