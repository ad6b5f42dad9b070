"""Flag checks of the function, start-up and ramp testbenches.

Every output (ABOVE, BELOW, INBAND) is read as high above half of the
present supply, v(vdd)/2, so a flag is judged the same way while the
supply ramps. At every instant each flag is either right or all three are
low:

* A high flag must be justified. Within the last 20 ns the differential
  input v(vid) = INP - INN at the pins must have held the flag's possible
  region for at least 2 ns without a break. The possible regions follow
  from the threshold limits, 100 +/- 12 mV: ABOVE vid > +88 mV, BELOW
  vid < -88 mV, INBAND |vid| < 112 mV.
* Each flag must be high once the input has held its definite region for
  the whole of the last 20 ns, the exit allowance. The definite regions lie
  25 mV beyond the limits: ABOVE vid >= +125 mV, BELOW vid <= -125 mV,
  INBAND |vid| <= 75 mV. INBAND is given 40 ns here, because the row
  inband_entry holds its rise after an entry to 20 ns on its own, so a
  late entry is counted there once and not here at every entry.
* No two flags are ever high together.
* The IP is off while PD is above half the supply or the bench IBIAS
  current is below 5 uA. While off, no flag must be high, a high flag
  must still be justified, and from 500 ns after the IP turns off all
  three must be low.
* For 3 us after the IP turns on (PD released with IBIAS present, IBIAS
  returned with PD low, or the supply rising through the judged level),
  an instant at which all three flags are low is no error. A flag that is
  high meanwhile is judged by the rules above.

The rules are applied exactly, on the intervals between the interpolated
crossings of every level involved, so a runt of any width is seen.
"""

import bisect
import math
from dataclasses import dataclass, field

from .waves import MeasureError, crossing, value_at

# below 0.4 V no device of the kit conducts enough to drive a receiving gate
JUDGED_SUPPLY = 0.4

IBIAS_PRESENT = 5e-6
HOLD = 2e-9
EXIT_ALLOWANCE = 20e-9
ENTRY_ALLOWANCE = 40e-9
OFF_SETTLE = 500e-9
WAKE = 3e-6

# crossings closer than this are one instant; it only absorbs rounding
COINCIDENT = 1e-15

OUTPUTS = ("above", "below", "inband")

# open bounds of v(vid) in volts, by output
POSSIBLE = {"above": (0.088, math.inf), "below": (-math.inf, -0.088), "inband": (-0.112, 0.112)}
DEFINITE = {"above": (0.125, math.inf), "below": (-math.inf, -0.125), "inband": (-0.075, 0.075)}

ALLOWANCE = {"above": EXIT_ALLOWANCE, "below": EXIT_ALLOWANCE, "inband": ENTRY_ALLOWANCE}

EXPECTED = {"in band": (False, False, True), "above": (True, False, False),
            "below": (False, True, False), "off": (False, False, False)}
CASE_OF_OUTPUT = {"above": "above", "below": "below", "inband": "in band"}

TWO_FLAGS = "{} and {} both high"
PAIRS = [(first, second) for index, first in enumerate(OUTPUTS) for second in OUTPUTS[index + 1:]]
HIGH_OFF = "high in power-down"
UNJUSTIFIED = "{} high outside its region"
MISSING = "{} low in its region"

# every case the function sequence must contain
FUNCTION_CASES = ("in band", "above", "below", "off")
FUNCTION_WAKES = ("PD release above", "PD release below", "bias return above", "bias return below")


@dataclass
class Wrong:
    start: float
    end: float
    vid: float
    read: tuple
    rules: list

    @property
    def length(self):
        return self.end - self.start

    def describe(self):
        levels = " ".join(f"{name.upper()}:{int(high)}" for name, high in zip(OUTPUTS, self.read))
        return (f"wrong from {self.start * 1e6:.4f} us for {self.length * 1e9:.2f} ns, "
                f"vid {self.vid * 1e3:+.1f} mV, {levels}: {', '.join(self.rules)}")


HIGH_RULES = ({HIGH_OFF} | {UNJUSTIFIED.format(name.upper()) for name in OUTPUTS}
              | {TWO_FLAGS.format(first.upper(), second.upper()) for first, second in PAIRS})


@dataclass
class Judgement:
    segments: list
    cases: dict
    wakes: list
    entries: list = field(default_factory=list)

    @property
    def wrong(self):
        return merge(self.segments)

    def wrong_high(self):
        """The wrong intervals counted over high flags alone; all-low is never a false flag."""
        return merge([(start, end, vid, read, [rule for rule in rules if rule in HIGH_RULES])
                      for start, end, vid, read, rules in self.segments
                      if any(rule in HIGH_RULES for rule in rules)])


def crossings(times, values, level):
    """Instants at which the interpolated waveform passes level, from either side."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before > 0) != (after > 0):
            found.append(crossing(times[index - 1], before, times[index], after, 0.0))
    return found


def runs(boundaries, flags):
    """Maximal intervals of consecutive segments whose flag is set."""
    found = []
    for index, flag in enumerate(flags):
        if not flag:
            continue
        if found and found[-1][1] == boundaries[index]:
            found[-1][1] = boundaries[index + 1]
        else:
            found.append([boundaries[index], boundaries[index + 1]])
    return [tuple(interval) for interval in found]


class Intervals:
    """Sorted disjoint intervals, looked up by instant."""

    def __init__(self, intervals):
        merged = []
        for start, end in sorted(intervals):
            if end <= start:
                continue
            if merged and start <= merged[-1][1]:
                merged[-1][1] = max(merged[-1][1], end)
            else:
                merged.append([start, end])
        self.intervals = [tuple(interval) for interval in merged]
        self.starts = [start for start, _ in self.intervals]

    def __contains__(self, instant):
        index = bisect.bisect_right(self.starts, instant) - 1
        return index >= 0 and instant < self.intervals[index][1]

    def edges(self):
        return [edge for interval in self.intervals for edge in interval]


def unique(instants, first, last):
    kept = []
    for instant in sorted(instant for instant in instants if first <= instant <= last):
        if not kept or instant - kept[-1] > COINCIDENT:
            kept.append(instant)
    return kept


def inside(bounds, value):
    low, high = bounds
    return low < value < high


def merge(segments):
    """Wrong segments joined into maximal intervals; each keeps the input and flags of its first segment."""
    wrong = []
    for start, end, vid, read, rules in segments:
        if wrong and wrong[-1].end == start:
            wrong[-1].end = end
            wrong[-1].rules += [rule for rule in rules if rule not in wrong[-1].rules]
        else:
            wrong.append(Wrong(start, end, vid, read, list(rules)))
    return wrong


def judge(times, vid, supply, pd, outputs, ibias=None):
    """Wrong intervals of one instance, the time spent in each case, and its wakes.

    Without an ibias column the bias current is taken as present throughout.
    A record that begins in power-down is taken as settled there, as after
    a long PD.
    """
    if len(times) < 2 or times[-1] <= times[0]:
        raise MeasureError("the record spans no time")
    half = [rail / 2 for rail in supply]

    # segments between every crossing of the raw levels
    edges = crossings(times, supply, JUDGED_SUPPLY)
    edges += crossings(times, [level - rail for level, rail in zip(pd, half)], 0.0)
    if ibias is not None:
        edges += crossings(times, ibias, IBIAS_PRESENT) + crossings(times, ibias, -IBIAS_PRESENT)
    for bounds in (*POSSIBLE.values(), *DEFINITE.values()):
        edges += [edge for level in bounds if math.isfinite(level) for edge in crossings(times, vid, level)]
    for output in outputs:
        edges += crossings(times, [level - rail for level, rail in zip(output, half)], 0.0)
    base = unique(edges + [times[0], times[-1]], times[0], times[-1])

    def state(instant):
        rail = value_at(times, supply, instant)
        current = IBIAS_PRESENT if ibias is None else abs(value_at(times, ibias, instant))
        return {"judged": rail >= JUDGED_SUPPLY,
                "off": value_at(times, pd, instant) > rail / 2 or current < IBIAS_PRESENT,
                "pd": value_at(times, pd, instant) > rail / 2,
                "vid": value_at(times, vid, instant),
                "high": tuple(value_at(times, output, instant) > rail / 2 for output in outputs)}

    states = [state((start + end) / 2) for start, end in zip(base, base[1:])]

    # justified and required intervals of each output; the operating point counts as held long
    def held(bounds):
        found = runs(base, [inside(bounds, entry["vid"]) for entry in states])
        return [(-math.inf if start == times[0] else start, end) for start, end in found]

    justified, required = {}, {}
    for name in OUTPUTS:
        justified[name] = Intervals((start + HOLD, end + EXIT_ALLOWANCE)
                                    for start, end in held(POSSIBLE[name]) if end - start >= HOLD)
        required[name] = Intervals((start + ALLOWANCE[name], end) for start, end in held(DEFINITE[name]))

    # settled power-down and wakes
    off = runs(base, [entry["off"] for entry in states])
    settled = Intervals((-math.inf if start == times[0] else start + OFF_SETTLE, end) for start, end in off)
    active = runs(base, [entry["judged"] and not entry["off"] for entry in states])
    wakes = []
    for start, _ in active:
        if start == times[0]:
            continue
        before = states[base.index(start) - 1]
        cause = "supply ramp" if not before["judged"] else "PD release" if before["pd"] else "bias return"
        after = states[base.index(start)]["vid"]
        side = "above" if after > POSSIBLE["above"][0] else "below" if after < POSSIBLE["below"][1] else "in band"
        wakes.append((start, f"{cause} {side}"))
    waking = Intervals((start, start + WAKE) for start, _ in wakes)

    # how long INBAND takes to rise after each entry into its definite region, outside wakes; a
    # stay of at least the exit allowance without a rise counts as long as the stay
    inband = [level - rail for level, rail in zip(outputs[OUTPUTS.index("inband")], half)]
    rises = [instant for instant in crossings(times, inband, 0.0) if value_at(times, inband, instant + HOLD / 2) > 0]
    entries = []
    for start, end in held(DEFINITE["inband"]):
        if start == -math.inf or start in waking or state(start + COINCIDENT)["off"]:
            continue
        if value_at(times, inband, start) > 0:
            entries.append(0.0)
            continue
        rise = next((instant for instant in rises if instant >= start), None)
        if rise is not None and rise < end:
            entries.append(rise - start)
        elif end - start >= EXIT_ALLOWANCE:
            entries.append(end - start)

    # the rules on the finest segments
    derived = settled.edges() + waking.edges()
    for name in OUTPUTS:
        derived += justified[name].edges() + required[name].edges()
    boundaries = unique(base + derived, times[0], times[-1])

    cases = dict.fromkeys(FUNCTION_CASES, 0.0)
    segments = []
    for start, end in zip(boundaries, boundaries[1:]):
        middle = (start + end) / 2
        entry = states[min(bisect.bisect_right(base, middle) - 1, len(states) - 1)]
        if not entry["judged"]:
            continue
        high = dict(zip(OUTPUTS, entry["high"]))
        rules = [TWO_FLAGS.format(first.upper(), second.upper()) for first, second in PAIRS
                 if high[first] and high[second]]
        rules += [UNJUSTIFIED.format(name.upper()) for name, flag in high.items()
                  if flag and middle not in justified[name]]
        if entry["off"]:
            if any(high.values()) and middle in settled:
                rules.append(HIGH_OFF)
            if middle in settled:
                cases["off"] += end - start
        else:
            excused = not any(high.values()) and middle in waking
            for name, flag in high.items():
                if middle in required[name]:
                    if middle not in waking:
                        cases[CASE_OF_OUTPUT[name]] += end - start
                    if not flag and not excused:
                        rules.append(MISSING.format(name.upper()))
        if rules:
            segments.append((start, end, value_at(times, vid, start), entry["high"], rules))

    return Judgement(segments, cases, wakes, entries)


def bias_losses(times, supply, pd, outputs, ibias):
    """Seconds from each loss of IBIAS, with PD low, to the last instant at which a flag is high.

    A flag still high when the bias returns, or at the end of the record, gives
    the whole time up to that instant.
    """
    present = [abs(current) - IBIAS_PRESENT for current in ibias]
    edges = crossings(times, present, 0.0)
    found = []
    for loss in loss_instants(times, supply, pd, ibias):
        end = next((instant for instant in edges if instant > loss), times[-1])
        found.append(last_wrong(times, supply, outputs, [False] * len(outputs), loss, end) - loss)
    return found


def loss_instants(times, supply, pd, ibias):
    present = [abs(current) - IBIAS_PRESENT for current in ibias]
    return [instant for instant in crossings(times, present, 0.0)
            if value_at(times, present, instant + COINCIDENT) < 0
            and value_at(times, pd, instant) < value_at(times, supply, instant) / 2]


# every kind of bias loss the function sequence must contain
FUNCTION_LOSSES = ("side flag", "near the upper edge", "near the lower edge")


@dataclass
class Loss:
    instant: float
    vid: float
    read: tuple
    length: float

    @property
    def kind(self):
        """What the loss meets: a side flag high, or INBAND high with the input near an edge, beyond 75 mV."""
        high = dict(zip(OUTPUTS, self.read))
        if high["above"] or high["below"]:
            return "side flag"
        if high["inband"] and self.vid >= DEFINITE["inband"][1]:
            return "near the upper edge"
        if high["inband"] and self.vid <= DEFINITE["inband"][0]:
            return "near the lower edge"
        return "in band" if high["inband"] else "no flag"

    def describe(self):
        return (f"bias loss at {self.instant * 1e6:.4f} us, vid {self.vid * 1e3:+.1f} mV, {self.kind}: "
                f"flags low after {self.length * 1e9:.2f} ns")


def function_losses(table):
    """Every loss of IBIAS with PD low in the function bench, which must contain every kind."""
    times, supply, pd = table.scale, table.column("v(vdd)"), table.column("v(pd)")
    outputs = [table.column(f"v({name})") for name in OUTPUTS]
    ibias, vid = table.column("i(vibias)"), table.column("v(vid)")
    instants = loss_instants(times, supply, pd, ibias)
    lengths = bias_losses(times, supply, pd, outputs, ibias)
    found = [Loss(instant, value_at(times, vid, instant),
                  tuple(value_at(times, output, instant) > value_at(times, supply, instant) / 2 for output in outputs),
                  length) for instant, length in zip(instants, lengths)]
    missing = [kind for kind in FUNCTION_LOSSES if kind not in {loss.kind for loss in found}]
    if missing:
        raise MeasureError(f"{table.source}: no loss of IBIAS with {', '.join(missing)}, so the sequence does not test it")
    return found


def function_errors(table):
    """The judgement of the function bench, which must contain every case."""
    judgement = judge(table.scale, table.column("v(vid)"), table.column("v(vdd)"), table.column("v(pd)"),
                      [table.column(f"v({name})") for name in OUTPUTS], table.column("i(vibias)"))

    missing = [case for case, time in judgement.cases.items() if not time]
    kinds = {kind for _, kind in judgement.wakes}
    missing += [kind for kind in FUNCTION_WAKES if kind not in kinds]
    if missing:
        raise MeasureError(f"{table.source}: the sequence lacks {', '.join(missing)}, so it does not test them")
    return judgement


# start-up bench: the expected state of each instance, by the tag in its output names
STARTUP_CASES = {"p75": "in band", "n75": "in band", "p118": "above", "n118": "below"}


def last_wrong(times, supply, signals, expected, start, end):
    """The last instant in [start, end] at which any signal is on the wrong side of half the supply.

    Between the last wrong sample and the next one the instant is
    interpolated. A window that is wrong at its last sample gives that
    sample's time, and one that is never wrong gives start.
    """
    first = bisect.bisect_left(times, start)
    last = bisect.bisect_right(times, end) - 1

    def errors(index):
        half = supply[index] / 2
        return [number for number, (signal, high) in enumerate(zip(signals, expected)) if (signal[index] > half) != high]

    for index in range(last, first - 1, -1):
        offending = errors(index)
        if not offending:
            continue
        if index == last:
            return times[index]
        following = index + 1
        return max(crossing(times[index], signals[number][index] - supply[index] / 2,
                            times[following], signals[number][following] - supply[following] / 2, 0.0)
                   for number in offending)
    return start


def startup_signals(table):
    signals, expected = [], []
    for tag, state in STARTUP_CASES.items():
        for name, high in zip(OUTPUTS, EXPECTED[state]):
            signals.append(table.column(f"v({name}_{tag})"))
            expected.append(high)
    return signals, expected


def released(table, after=0):
    """The first instant from sample after at which PD falls through half the supply."""
    times, supply, pd = table.scale, table.column("v(vdd)"), table.column("v(pd)")
    index = next((index for index in range(max(after, 1), len(times))
                  if pd[index] < supply[index] / 2 and pd[index - 1] >= supply[index - 1] / 2), None)
    if index is None:
        raise MeasureError(f"{table.source}: PD is never released")
    return index, crossing(times[index - 1], pd[index - 1] - supply[index - 1] / 2, times[index], pd[index] - supply[index] / 2, 0.0)


def startup_times(table):
    """(valid, wake) in seconds: the last wrong flag after the ramp, and after PD is released."""
    times = table.scale
    supply = table.column("v(vdd)")
    pd = table.column("v(pd)")
    signals, expected = startup_signals(table)

    # the window closes as PD begins to rise, before any gate can see it
    rise = next((index for index in range(1, len(times)) if pd[index] > 0.1 * supply[index]), None)
    if rise is None:
        raise MeasureError(f"{table.source}: PD never rises, so there is no wake-up to measure")
    asserted = crossing(times[rise - 1], pd[rise - 1] - 0.1 * supply[rise - 1], times[rise], pd[rise] - 0.1 * supply[rise], 0.0)
    _, release = released(table, rise)

    valid = last_wrong(times, supply, signals, expected, times[0], asserted) - times[0]
    wake = last_wrong(times, supply, signals, expected, release, times[-1]) - release
    return valid, wake


def cold_wake_time(table):
    """Seconds from the release of a PD held since the operating point to the last wrong flag."""
    pd, supply = table.column("v(pd)"), table.column("v(vdd)")
    if not pd[0] > supply[0] / 2:
        raise MeasureError(f"{table.source}: the record does not start in power-down")
    signals, expected = startup_signals(table)
    _, release = released(table)
    return last_wrong(table.scale, supply, signals, expected, release, table.scale[-1]) - release


def false_flags(table):
    """Wrong-high intervals of every start-up instance over the whole record."""
    found = []
    for tag in STARTUP_CASES:
        judgement = judge(table.scale, table.column(f"v(vid_{tag})"), table.column("v(vdd)"), table.column("v(pd)"),
                          [table.column(f"v({name}_{tag})") for name in OUTPUTS])
        found += [(tag, wrong) for wrong in judgement.wrong_high()]
    return found


# the ramp counts as over once the supply is within 1 % of its final value
RAMP_END = 0.99


def ramp_peak(table):
    """The highest flag level, as a fraction of the present supply, while the supply ramps above the judged level.

    The window runs from the supply's first crossing of the judged level to
    its first sample within 1 % of its final value, so READY and the flags
    that it enables come after it.
    """
    times, supply = table.scale, table.column("v(vdd)")
    start = next((index for index, rail in enumerate(supply) if rail >= JUDGED_SUPPLY), None)
    if start is None:
        raise MeasureError(f"{table.source}: the supply never reaches {JUDGED_SUPPLY} V")
    end = next(index for index in range(start, len(times)) if supply[index] >= RAMP_END * supply[-1])
    if end == start:
        raise MeasureError(f"{table.source}: the record holds no ramp above {JUDGED_SUPPLY} V")
    levels = [table.column(f"v({name}_{tag})") for tag in STARTUP_CASES for name in OUTPUTS]
    return max(level[index] / supply[index] for level in levels for index in range(start, end))
