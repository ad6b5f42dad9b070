"""Phase margin and settling of the replica loop."""

import math

from .waves import MeasureError, crossing, value_at

# a response that moves less than this (1 uV) has not answered the step
STILL = 1e-6


def unwrapped_phase(real, imag):
    """Phase in degrees, continuous along the sweep.

    The first point is placed in (-270, 90] degrees, so a loop whose gain
    starts near -1 (positive feedback) reads near -180 and shows no margin.
    """
    phases = []
    for re_part, im_part in zip(real, imag):
        phase = math.degrees(math.atan2(im_part, re_part))
        if not phases:
            if phase > 90:
                phase -= 360
        else:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def phase_margin(frequencies, real, imag):
    """(margin in degrees, unity-gain frequency in Hz) of a loop gain T(f).

    The sign of T is that of a negative-feedback loop, so T is positive at
    low frequency. Where the magnitude falls through one more than once,
    the least margin and the highest crossing are given.
    """
    magnitudes = [math.hypot(re_part, im_part) for re_part, im_part in zip(real, imag)]
    if min(magnitudes) <= 0:
        raise MeasureError("the loop gain is zero at some frequency")
    if magnitudes[0] < 1:
        raise MeasureError(f"the loop gain is {magnitudes[0]:.3g} at the lowest frequency, below one")
    phases = unwrapped_phase(real, imag)

    margins, unity = [], []
    for index in range(len(frequencies) - 1):
        if magnitudes[index] >= 1 > magnitudes[index + 1]:
            low, high = math.log(frequencies[index]), math.log(frequencies[index + 1])
            where = crossing(low, math.log(magnitudes[index]), high, math.log(magnitudes[index + 1]), 0.0)
            phase = value_at([low, high], phases[index:index + 2], where)
            margins.append(180 + phase)
            unity.append(math.exp(where))
    if not unity:
        raise MeasureError("the loop gain never falls through one within the sweep")
    return min(margins), max(unity)


def settle_times(times, drive, response, tolerance=0.01):
    """Settling time of the response after each step of the drive, in seconds.

    A step is where the drive crosses the middle of its range. The response
    has settled once it stays within tolerance of its step, taken from its
    value at the step to its mean over the last tenth of the segment. A
    response that still moves by more than that in the last tenth is given
    the whole segment.
    """
    low, high = min(drive), max(drive)
    if high - low <= 0:
        raise MeasureError("the drive never steps")
    middle = (low + high) / 2
    steps = [crossing(times[index - 1], drive[index - 1], times[index], drive[index], middle)
             for index in range(1, len(times)) if (drive[index - 1] < middle) != (drive[index] < middle)]
    if not steps:
        raise MeasureError("the drive never crosses the middle of its range")

    settled = []
    for number, start in enumerate(steps):
        end = steps[number + 1] if number + 1 < len(steps) else times[-1]
        tail_start = end - (end - start) / 10
        inside = [index for index, time in enumerate(times) if start < time <= end]
        tail = [response[index] for index in inside if times[index] >= tail_start]
        if len(tail) < 2:
            raise MeasureError(f"too few samples after the step at {start * 1e6:.4g} us")
        final = sum(tail) / len(tail)
        size = abs(final - value_at(times, response, start))
        if size < STILL:
            raise MeasureError(f"the response does not move after the step at {start * 1e6:.4g} us")
        band = tolerance * size
        if max(tail) - final > band or final - min(tail) > band:
            settled.append(end - start)
            continue

        outside = [index for index in inside if abs(response[index] - final) > band]
        if not outside:
            settled.append(0.0)
            continue
        index = outside[-1]
        following = index + 1
        edge = final + band if response[index] > final else final - band
        settled.append(crossing(times[index], response[index], times[following], response[following], edge) - start)
    return settled
