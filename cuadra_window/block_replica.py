"""Errors of the wc_replica block bench, read from replica.txt in SIGNOFF_DIR.

Run as python3 -m cuadra_window.block_replica after benches/block_replica.sp.
The master current is held in steps. Each step is judged at its last sample:

* X must be above v(vdd)/2 at a master current under the balance divided by
  MARGIN, and below it over the balance times MARGIN. The balance is the
  geometric mean of the two steps around the first fall of X.
* The main tail current must be TAIL_RATIO times the master within TAIL_BOUND.
* At a step over the balance times MARGIN with X low, both PMOS copies carry
  their masters' currents, so the replica branches draw twice the replica tail,
  and each of the two follower sinks, a quarter of a tail unit, draws an eighth
  of the master. The block supply current must be SUPPLY_SHARE times the master
  within REPLICA_BOUND.

A step that breaks any rule is one error.
"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from .waves import MeasureError, read_table

MARGIN = 1.3
TAIL_RATIO = 5
TAIL_BOUND = 0.06
REPLICA_BOUND = 0.12
SUPPLY_SHARE = 2.25

# a run of equal master current shorter than this is part of an edge
SETTLED = 1e-6
# relative change of the master current that starts a new step
SAME = 1e-3


@dataclass
class Step:
    master: float
    x: float
    vdd: float
    tail: float
    supply: float

    @property
    def high(self):
        return self.x > self.vdd / 2


def steps(table):
    time = table.scale
    master = table.column("i(vmaster)")
    x = table.column("v(x)")
    vdd = table.column("v(vdd)")
    # ngspice's source currents flow into the positive pin, so the block's currents are negated
    tail = [-value for value in table.column("i(vtail)")]
    supply = [-value for value in table.column("i(vdd)")]

    found = []
    start = 0
    for index in range(1, len(time) + 1):
        if index < len(time) and abs(master[index] - master[start]) <= SAME * abs(master[start]):
            continue
        last = index - 1
        if time[last] - time[start] >= SETTLED:
            found.append(Step(master[last], x[last], vdd[last], tail[last], supply[last]))
        start = index

    if len(found) < 2:
        raise MeasureError(f"{table.source}: {len(found)} settled steps of the master current, at least 2 needed")
    if any(step.master <= 0 for step in found):
        raise MeasureError(f"{table.source}: a master current step is not positive")
    return found


def balance(found):
    for before, after in zip(found, found[1:]):
        if before.high and not after.high:
            return math.sqrt(before.master * after.master)
    raise MeasureError("X never falls from high to low, so the sweep does not bracket the balance")


def judge(found):
    centre = balance(found)
    below = [step for step in found if step.master < centre / MARGIN]
    above = [step for step in found if step.master > centre * MARGIN]
    if not below or not above:
        raise MeasureError(f"no step lies clearly {'below' if not below else 'above'} the balance of {centre * 1e6:.4g} uA")

    failed = []
    tail_errors = []
    replica_errors = []
    for step in found:
        wrong = (step in below and not step.high) or (step in above and step.high)
        tail_error = step.tail / (TAIL_RATIO * step.master) - 1
        tail_errors.append(tail_error)
        wrong = wrong or abs(tail_error) > TAIL_BOUND
        if step in above and not step.high:
            replica_error = step.supply / (SUPPLY_SHARE * step.master) - 1
            replica_errors.append(replica_error)
            wrong = wrong or abs(replica_error) > REPLICA_BOUND
        if wrong:
            failed.append(step)
    if not replica_errors:
        raise MeasureError("no step over the balance has X low, so the replica tail is not measured")
    return centre, failed, max(tail_errors, key=abs), max(replica_errors, key=abs)


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        return "error: SIGNOFF_DIR is not set"
    try:
        found = steps(read_table(Path(os.environ["SIGNOFF_DIR"]) / "replica.txt"))
        centre, failed, tail_error, replica_error = judge(found)
    except MeasureError as error:
        return f"error: {error}"
    for step in failed:
        print(f"failed step: master {step.master * 1e6:.4g} uA, X {step.x:.4g} V, "
              f"tail {step.tail * 1e6:.4g} uA, supply {step.supply * 1e6:.4g} uA")
    print(f"balance_ua = {centre * 1e6:.6g}")
    print(f"tail_error_pct = {tail_error * 100:.6g}")
    print(f"replica_error_pct = {replica_error * 100:.6g}")
    print(f"steps = {len(found)}")
    print(f"errors = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
