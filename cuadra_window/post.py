"""Figures that the function, start-up and loop testbenches leave to Python.

Run as python3 -m cuadra_window.post BENCH after the deck, with the run
folder in SIGNOFF_DIR. Figures are printed as name = number.
"""

import os
import sys
from pathlib import Path

from . import flags, loop
from .waves import MeasureError, read_table

SHOWN_ERRORS = 10


def function(folder):
    counts, wrong = flags.function_errors(read_table(folder / "function.txt"))
    for state, count in counts.items():
        print(f"checks_{state.replace(' ', '_')} = {count}")
    for instant, state, read in wrong[:SHOWN_ERRORS]:
        levels = " ".join(f"{name.upper()}:{int(high)}" for name, high in zip(flags.OUTPUTS, read))
        print(f"wrong at {instant * 1e6:.4f} us, expected {state}, read {levels}")
    print(f"flag_errors = {len(wrong)}")


def startup(folder):
    valid, wake = flags.startup_times(read_table(folder / "startup.txt"))
    print(f"valid_us = {valid * 1e6:.6g}")
    print(f"wake_us = {wake * 1e6:.6g}")


def loop_figures(folder):
    ac = read_table(folder / "loop_ac.txt")
    margin, unity = loop.phase_margin(ac.scale, ac.column("lg"), ac.column("lg.imag"))
    step = read_table(folder / "loop_tran.txt")
    settled = loop.settle_times(step.scale, step.column("v(wid)"), step.column("v(vtg)"))
    print(f"pm_deg = {margin:.6g}")
    print(f"ugf_mhz = {unity / 1e6:.6g}")
    print(f"settle_us = {max(settled) * 1e6:.6g}")


BENCHES = {"function": function, "startup": startup, "loop": loop_figures}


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
