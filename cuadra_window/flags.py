"""Flag checks of the function and start-up testbenches.

Outputs are read as logic levels against half of the present supply,
v(vdd)/2, so a flag is judged the same way while the supply ramps.

Function bench check instants lie on a 5 ns grid over the whole run. At
each instant the expected state is found as follows:

* The IP is off while PD is above half the supply or the bench IBIAS
  current is below 5 uA, and on otherwise. An instant less than 200 ns
  after the IP turns off is not checked, which leaves the bias nodes time
  to discharge, and an instant less than 2 us after it turns on again is
  not checked, because the bias and the replica loop must start again
  from their floor. The start-up bench times that wake-up itself.
* While off, all three outputs must be low, whatever the input.
* While on, the differential input v(vid) = INP - INN at the IP pins must
  have stayed within +/-75 mV (in band), at or above +125 mV (above) or at
  or below -125 mV (below) over the 40 ns before the instant. Instants
  whose preceding 40 ns touch the zone between 75 mV and 125 mV are not
  checked, since a threshold within 100 +/- 12 mV and its delay may put
  the flag either way there.
* The expected outputs (ABOVE, BELOW, INBAND) are (0, 0, 1) in band,
  (1, 0, 0) above and (0, 1, 0) below.

flag_errors is the number of check instants at which any output differs
from its expected level. Every state must be met at some check instant,
or the sequence is taken as broken.
"""

import bisect

from .waves import MeasureError, crossing, span, value_at

GRID = 5e-9
SETTLE = 40e-9
OFF_SETTLE = 200e-9
WAKE_SETTLE = 2e-6
IN_BAND_MAX = 0.075
OUT_OF_BAND_MIN = 0.125
IBIAS_PRESENT = 5e-6

EXPECTED = {"in band": (False, False, True), "above": (True, False, False),
            "below": (False, True, False), "off": (False, False, False)}
OUTPUTS = ("above", "below", "inband")


def function_errors(table):
    """Counts of check instants by state, and the (instant, state, read) of every wrong one."""
    times = table.scale
    vid = table.column("v(vid)")
    supply = table.column("v(vdd)")
    pd = table.column("v(pd)")
    ibias = table.column("i(vibias)")
    outputs = [table.column(f"v({name})") for name in OUTPUTS]

    off = [level > rail / 2 or abs(current) < IBIAS_PRESENT for level, rail, current in zip(pd, supply, ibias)]
    turned_off = [times[index] for index in range(1, len(times)) if off[index] and not off[index - 1]]
    turned_on = [times[index] for index in range(1, len(times)) if off[index - 1] and not off[index]]

    counts = dict.fromkeys(EXPECTED, 0)
    wrong = []
    for step in range(1, int(times[-1] / GRID) + 1):
        instant = step * GRID
        if instant - SETTLE < times[0]:
            continue
        if any(bisect.bisect_right(edges, instant) - bisect.bisect_right(edges, instant - settle)
               for edges, settle in ((turned_off, OFF_SETTLE), (turned_on, WAKE_SETTLE))):
            continue

        if off[bisect.bisect_right(times, instant) - 1]:
            state = "off"
        else:
            low, high = span(times, vid, instant - SETTLE, instant)
            if max(-low, high) <= IN_BAND_MAX:
                state = "in band"
            elif low >= OUT_OF_BAND_MIN:
                state = "above"
            elif high <= -OUT_OF_BAND_MIN:
                state = "below"
            else:
                continue

        half = value_at(times, supply, instant) / 2
        read = tuple(value_at(times, output, instant) > half for output in outputs)
        counts[state] += 1
        if read != EXPECTED[state]:
            wrong.append((instant, state, read))

    missing = [state for state, count in counts.items() if not count]
    if missing:
        raise MeasureError(f"no check instant in the state {', '.join(missing)}, so the sequence does not test it")
    return counts, wrong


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


def startup_times(table):
    """(valid, wake) in seconds: the last wrong flag after the ramp, and after PD is released."""
    times = table.scale
    supply = table.column("v(vdd)")
    pd = table.column("v(pd)")

    signals, expected = [], []
    for tag, state in STARTUP_CASES.items():
        for name, high in zip(OUTPUTS, EXPECTED[state]):
            signals.append(table.column(f"v({name}_{tag})"))
            expected.append(high)

    # the window closes as PD begins to rise, before any gate can see it
    rise = next((index for index in range(1, len(times)) if pd[index] > 0.1 * supply[index]), None)
    if rise is None:
        raise MeasureError(f"{table.source}: PD never rises, so there is no wake-up to measure")
    asserted = crossing(times[rise - 1], pd[rise - 1] - 0.1 * supply[rise - 1], times[rise], pd[rise] - 0.1 * supply[rise], 0.0)
    release = next((index for index in range(rise, len(times)) if pd[index] < supply[index] / 2 and pd[index - 1] >= supply[index - 1] / 2), None)
    if release is None:
        raise MeasureError(f"{table.source}: PD is never released")
    released = crossing(times[release - 1], pd[release - 1] - supply[release - 1] / 2, times[release], pd[release] - supply[release] / 2, 0.0)

    valid = last_wrong(times, supply, signals, expected, times[0], asserted) - times[0]
    wake = last_wrong(times, supply, signals, expected, released, times[-1]) - released
    return valid, wake
