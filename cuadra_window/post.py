"""Figures that the function, start-up, ramp, loop and steering testbenches leave to Python.

Run as python3 -m cuadra_window.post BENCH after the deck, with the run
folder in SIGNOFF_DIR. Figures are printed as name = number.
"""

import os
import sys
from pathlib import Path

from . import flags, loop, steering
from .waves import MeasureError, read_table

SHOWN_ERRORS = 10


def function(folder):
    table = read_table(folder / "function.txt")
    judgement = flags.function_errors(table)
    losses = flags.function_losses(table)
    wrong = judgement.wrong
    for case, time in judgement.cases.items():
        print(f"checked_{case.replace(' ', '_')}_us = {time * 1e6:.6g}")
    for instant, kind in judgement.wakes:
        print(f"wake at {instant * 1e6:.4f} us, {kind}")
    for interval in wrong[:SHOWN_ERRORS]:
        print(interval.describe())
    for loss in losses:
        print(loss.describe())
    if judgement.entries:
        print(f"inband_entry_ns = {max(judgement.entries) * 1e9:.6g}")
    else:
        print("INBAND never rose after an entry into the band")
    print(f"bias_loss_ns = {max(loss.length for loss in losses) * 1e9:.6g}")
    print(f"wrong_ns = {sum(interval.length for interval in wrong) * 1e9:.6g}")
    print(f"flag_errors = {len(wrong)}")


def startup(folder):
    ramp = read_table(folder / "startup.txt")
    cold = read_table(folder / "startup_cold.txt")
    valid, wake = flags.startup_times(ramp)
    cold_wake = flags.cold_wake_time(cold)
    false = [(f"{name}, {tag}", wrong) for name, table in (("ramp", ramp), ("long PD", cold))
             for tag, wrong in flags.false_flags(table)]
    for where, wrong in false[:SHOWN_ERRORS]:
        print(f"{where}: {wrong.describe()}")
    print(f"valid_us = {valid * 1e6:.6g}")
    print(f"wake_us = {wake * 1e6:.6g}")
    print(f"cold_wake_us = {cold_wake * 1e6:.6g}")
    print(f"false_flags = {len(false)}")


def ramp(folder):
    table = read_table(folder / "ramp.txt")
    false = flags.false_flags(table)
    for tag, wrong in false[:SHOWN_ERRORS]:
        print(f"{tag}: {wrong.describe()}")
    print(f"peak_pct = {flags.ramp_peak(table) * 100:.6g}")
    print(f"false_flags = {len(false)}")


def loop_figures(folder):
    ac = read_table(folder / "loop_ac.txt")
    margin, unity = loop.phase_margin(ac.scale, ac.column("lg"), ac.column("lg.imag"))
    step = read_table(folder / "loop_tran.txt")
    settled = loop.settle_times(step.scale, step.column("v(wid)"), step.column("v(vtg)"))
    print(f"pm_deg = {margin:.6g}")
    print(f"ugf_mhz = {unity / 1e6:.6g}")
    print(f"settle_us = {max(settled) * 1e6:.6g}")


def steering_figures(folder):
    table = read_table(folder / "steering.txt")
    share, worst = steering.worst_share(table.column("xpx"), table.column("xpv"))
    print(f"xpx_ua = {table.column('xpx')[worst] * 1e6:.6g}")
    print(f"xpv_ua = {table.column('xpv')[worst] * 1e6:.6g}")
    print(f"master_ua = {table.column('master')[worst] * 1e6:.6g}")
    print(f"x_offset_mv = {table.column('x_offset')[worst] * 1e3:.6g}")
    print(f"ea_share_pct = {share * 100:.6g}")


BENCHES = {"function": function, "startup": startup, "ramp": ramp, "loop": loop_figures, "steering": steering_figures}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        return f"error: usage: python3 -m cuadra_window.post {'|'.join(BENCHES)}"
    if not os.environ.get("SIGNOFF_DIR"):
        return "error: SIGNOFF_DIR is not set"
    try:
        BENCHES[arguments[0]](Path(os.environ["SIGNOFF_DIR"]))
    except MeasureError as error:
        return f"error: {error}"
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
