"""UP and DN of wc_core alone against the input, from its block testbench.

Run as python3 -m cuadra_window.block_core after the deck, with the run folder
in SIGNOFF_DIR. The testbench steps INP through points on both sides of each
edge of the window. Each point is judged at its end, once the differential
input INP - INN has held still for SETTLE: UP must be above half the supply
exactly when the input is above +EDGE, DN exactly when it is below -EDGE, and
never both. A point where either output is wrong counts as one error.
"""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

from .waves import MeasureError, crossing, read_table

EDGE = 0.1
SETTLE = 250e-9

# a point closer to an edge than this cannot be judged with a fixed bench tail
CLEARANCE = 0.03

# steps of the input are far larger; this only absorbs the 1 kohm source settling
STILL = 1e-3


@dataclass
class Point:
    time: float
    vid: float
    up: float
    down: float
    half: float

    @property
    def expected(self):
        return self.vid > EDGE, self.vid < -EDGE

    @property
    def read(self):
        return self.up > self.half, self.down > self.half

    @property
    def wrong(self):
        return self.read != self.expected


def points(table):
    """The last sample of every stretch over which the input held still for SETTLE."""
    times = table.scale
    vid = [high - low for high, low in zip(table.column("v(inp)"), table.column("v(inn)"))]
    up, down, supply = table.column("v(up)"), table.column("v(dn)"), table.column("v(vdd)")

    found = []
    start = 0
    for index in range(1, len(times) + 1):
        if index < len(times) and abs(vid[index] - vid[start]) <= STILL:
            continue
        last = index - 1
        if times[last] - times[start] >= SETTLE:
            found.append(Point(times[last], vid[last], up[last], down[last], supply[last] / 2))
        start = index
    for point in found:
        if abs(abs(point.vid) - EDGE) < CLEARANCE:
            raise MeasureError(f"{table.source}: the point at {point.vid * 1e3:+.1f} mV lies within "
                               f"{CLEARANCE * 1e3:.0f} mV of an edge")
    regions = {(point.vid > EDGE) - (point.vid < -EDGE) for point in found}
    if regions != {-1, 0, 1}:
        raise MeasureError(f"{table.source}: the settled points do not cover both sides and the inside of the band")
    return found


def nearest(found, sign, inside):
    """The points nearest the edge on side sign (+1 upper, -1 lower), inside the band or beyond it."""
    if inside:
        chosen = [point for point in found if 0 <= sign * point.vid < EDGE]
    else:
        chosen = [point for point in found if sign * point.vid > EDGE]
    if not chosen:
        raise MeasureError(f"no settled point {'inside' if inside else 'beyond'} the "
                           f"{'upper' if sign > 0 else 'lower'} edge")

    def gap(point):
        return abs(abs(point.vid) - EDGE)

    least = min(map(gap, chosen))
    return [point for point in chosen if gap(point) - least <= STILL]


def edge(vid, output, supply):
    """The input at which one output of the DC sweep first crosses half the supply."""
    for index in range(1, len(vid)):
        before = output[index - 1] - supply[index - 1] / 2
        after = output[index] - supply[index] / 2
        if (before > 0) != (after > 0):
            return crossing(vid[index - 1], before, vid[index], after, 0.0)
    raise MeasureError("an output of the DC sweep never crosses half the supply")


def report(folder):
    settled = points(read_table(folder / "core_tran.txt"))
    for point in settled:
        if point.wrong:
            up, down = point.read
            print(f"wrong at {point.time * 1e6:.3f} us, vid {point.vid * 1e3:+.1f} mV, UP:{int(up)} DN:{int(down)}")

    # worst settled level of each output next to its edge
    print(f"up_inside_v = {max(point.up for point in nearest(settled, 1, True)):.4g}")
    print(f"up_beyond_v = {min(point.up for point in nearest(settled, 1, False)):.4g}")
    print(f"dn_inside_v = {max(point.down for point in nearest(settled, -1, True)):.4g}")
    print(f"dn_beyond_v = {min(point.down for point in nearest(settled, -1, False)):.4g}")

    sweep = read_table(folder / "core_dc.txt")
    vid = [high - low for high, low in zip(sweep.column("v(inp)"), sweep.column("v(inn)"))]
    supply = sweep.column("v(vdd)")
    print(f"upper_edge_mv = {edge(vid, sweep.column('v(up)'), supply) * 1e3:.4g}")
    print(f"lower_edge_mv = {edge(vid, sweep.column('v(dn)'), supply) * 1e3:.4g}")
    print(f"points = {len(settled)}")
    print(f"errors = {sum(point.wrong for point in settled)}")


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        return "error: SIGNOFF_DIR is not set"
    try:
        report(Path(os.environ["SIGNOFF_DIR"]))
    except MeasureError as error:
        return f"error: {error}"
    return 0


if __name__ == "__main__":
    sys.exit(main())
