"""Errors of the wc_out testbench (benches/block_out.sp).

Run as python3 -m cuadra_window.block_out after the deck, with the run
folder in SIGNOFF_DIR. Every level is read against half of v(vdd). The
deck states what counts as an error; the schedule below must follow its
sources.
"""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

from .waves import MeasureError, crossing, read_table, span, value_at

INPUTS = ("up", "dn", "ready", "pd")
OUTPUTS = ("above", "below", "inband")

ENTRY = 200e-9
ENTRIES = 16
SAMPLE_BEFORE_END = 10e-9
END = 7.4e-6

SHORT_PULSE = (3.5e-6, 3.6e-6)
HOLD_MIN = 10e-9
HOLD_MAX = 40e-9
BOUND = 5e-9

# an edge of the schedule is looked for from 1 ns before its start up to 20 ns after
CAUSE_WINDOW = (-1e-9, 20e-9)
SEGMENT = 300e-9


@dataclass(frozen=True)
class Event:
    kind: str
    start: float
    cause: str
    cause_rises: bool
    output: str
    output_rises: bool


SCHEDULE = (
    Event("rise", 3.505e-6, "dn", True, "below", True),
    Event("hold", 3.8e-6, "dn", False, "inband", True),
    Event("exit", 4.1e-6, "up", True, "inband", False),
    Event("rise", 4.1e-6, "up", True, "above", True),
    Event("hold", 4.4e-6, "up", False, "inband", True),
    Event("exit", 4.7e-6, "dn", True, "inband", False),
    Event("rise", 4.7e-6, "dn", True, "below", True),
    Event("hold", 5.0e-6, "dn", False, "inband", True),
    Event("enable", 5.3e-6, "ready", False, "inband", False),
    Event("enable", 5.9e-6, "pd", True, "inband", False),
    Event("enable", 6.5e-6, "ready", False, "above", False),
    Event("enable", 6.5e-6, "ready", False, "below", False),
    Event("enable", 7.1e-6, "pd", True, "above", False),
    Event("enable", 7.1e-6, "pd", True, "below", False),
)

# the other input that must already be low when a hold starts
PARTNER = {"up": "dn", "dn": "up"}


def expected(up, dn, ready, pd):
    enabled = ready and not pd
    return (enabled and up, enabled and dn, enabled and not (up or dn))


def edges(times, values, half, rising, start, end):
    """Instants in [start, end] at which values pass half in the given direction."""
    found = []
    for index in range(1, len(times)):
        if times[index] < start or times[index - 1] > end:
            continue
        before = values[index - 1] - half[index - 1]
        after = values[index] - half[index]
        if (before <= 0 < after) if rising else (before > 0 >= after):
            instant = crossing(times[index - 1], before, times[index], after, 0.0)
            if start <= instant <= end:
                found.append(instant)
    return found


def slowest(delays):
    """The longest delay of (label, seconds) pairs, None when there are none."""
    worst = None
    for label, delay in delays:
        if worst is None or delay > worst[1]:
            worst = (label, delay)
    return worst


@dataclass
class Result:
    table_errors: int
    timing_errors: int
    delays: dict
    misses: list

    @property
    def errors(self):
        return self.table_errors + self.timing_errors


def judge(table):
    times = table.scale
    if len(times) < 2 or times[-1] < END * 0.999:
        raise MeasureError(f"{table.source}: the run ends before {END * 1e6:g} us")
    half = [value / 2 for value in table.column("v(vdd)")]
    waves = {name: table.column(f"v({name})") for name in INPUTS + OUTPUTS}

    def high(name, instant):
        return value_at(times, waves[name], instant) > value_at(times, half, instant)

    misses = []

    # truth table
    table_errors = 0
    seen = set()
    for entry in range(ENTRIES):
        instant = (entry + 1) * ENTRY - SAMPLE_BEFORE_END
        levels = tuple(high(name, instant) for name in INPUTS)
        seen.add(levels)
        for name, wanted in zip(OUTPUTS, expected(*levels)):
            if high(name, instant) != wanted:
                table_errors += 1
                misses.append(f"entry {entry} at {instant * 1e6:.2f} us: {name.upper()} is "
                              f"{int(not wanted)}, {int(wanted)} expected")
    if len(seen) != 2 ** len(INPUTS):
        raise MeasureError(f"{table.source}: the truth table holds {len(seen)} of 16 entries")

    # both low for 5 ns
    timing_errors = 0
    start, end = SHORT_PULSE
    least, greatest = span(times, [value - level for value, level in zip(waves["inband"], half)],
                           start, end)
    if greatest > 0:
        timing_errors += 1
        misses.append(f"INBAND high during the both-low pulse from {start * 1e6:.3f} us")

    # edges
    delays = {"hold": [], "exit": [], "rise": [], "enable": []}
    for event in SCHEDULE:
        causes = edges(times, waves[event.cause], half, event.cause_rises,
                       event.start + CAUSE_WINDOW[0], event.start + CAUSE_WINDOW[1])
        if len(causes) != 1:
            raise MeasureError(f"{table.source}: {len(causes)} {event.cause.upper()} edges "
                               f"near {event.start * 1e6:.3f} us, one expected")
        cause = causes[0]
        if event.kind == "hold" and high(PARTNER[event.cause], cause):
            raise MeasureError(f"{table.source}: {PARTNER[event.cause].upper()} is high "
                               f"at the hold from {cause * 1e6:.3f} us")
        effects = edges(times, waves[event.output], half, event.output_rises,
                        cause, event.start + SEGMENT)
        label = (f"{event.kind}, {event.output.upper()} after {event.cause.upper()} "
                 f"at {event.start * 1e6:.3f} us")
        if not effects:
            timing_errors += 1
            misses.append(f"{label}: no edge")
            continue
        delay = effects[0] - cause
        delays[event.kind].append((label, delay))
        if event.kind == "hold":
            wrong = not HOLD_MIN < delay < HOLD_MAX
        else:
            wrong = delay > BOUND
        if wrong:
            timing_errors += 1
            misses.append(f"{label}: {delay * 1e9:.3f} ns")

    return Result(table_errors, timing_errors, delays, misses)


def report(result):
    for miss in result.misses:
        print(miss)
    holds = [delay for _, delay in result.delays["hold"]]
    if holds:
        print(f"hold_min_ns = {min(holds) * 1e9:.6g}")
        print(f"hold_max_ns = {max(holds) * 1e9:.6g}")
    for kind in ("exit", "rise", "enable"):
        worst = slowest(result.delays[kind])
        if worst is not None:
            print(f"slowest {worst[0]}")
            print(f"{kind}_ns = {worst[1] * 1e9:.6g}")
    print(f"table_errors = {result.table_errors}")
    print(f"errors = {result.errors}")


def main(arguments):
    if arguments:
        return "error: usage: python3 -m cuadra_window.block_out"
    if not os.environ.get("SIGNOFF_DIR"):
        return "error: SIGNOFF_DIR is not set"
    try:
        result = judge(read_table(Path(os.environ["SIGNOFF_DIR"]) / "block_out.txt"))
    except MeasureError as error:
        return f"error: {error}"
    report(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
