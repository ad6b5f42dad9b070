"""Exit delay of the window comparator against overdrive.

For the upper exit, the input steps to Vod beyond the threshold Ve. The main
pair then steers I1 = Ib s(Ve + Vod) and I2 = Ib - I1, where s is the share of
the EKV pair law, and UP sees the net current

    I_net = I1 - 3 I2 = Ib (4 s - 3)

once the mirrors have settled. The far side's mirror (the P2 and N5 diodes)
falls from its rest current I2_rest towards I2 with the time constant
tau_mirror, so the sink on UP drops below its source after

    t_mirror = tau_mirror ln(3 (I2_rest - I2) / I_net)

From then on UP is charged by I_net (1 - exp(-t / tau_mirror)) and reaches the
trip of the first inverter, from a rest level near VSS, after t_slew given by

    I_net (t_slew - tau_mirror (1 - exp(-t_slew / tau_mirror))) = C_node VTRIP

The exit delay is t_fixed + t_mirror + t_slew, where t_fixed holds the first
inverter, the NAND and NOR gates and the input network. The testbench starts
each exit from the band centre and from the far side of the band and keeps the
slower, and so does the model. The lower exit is the same with I1 and I2
swapped.
"""

import math
from dataclasses import dataclass

from .model import ModelError, softplus, solve, thermal_voltage

ZERO_CELSIUS = 273.15
RATIO = 3

# the two starts of the delay testbench, as input levels towards the exit
STARTS_MV = (0.0, -75.0)


class DelayModelError(Exception):
    pass


@dataclass(frozen=True)
class Exit:
    """What the model takes from the circuit for one exit at one corner."""
    tail_ua: float
    vtrip_mv: float
    threshold_mv: float
    temperature_c: float
    slope: float


@dataclass(frozen=True)
class Parameters:
    """The fitted part of the model."""
    t_fixed_ns: float
    c_node_ff: float
    tau_mirror_ns: float


def _check(name, value, low=-math.inf):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= low:
        raise DelayModelError(f"{name} is {value!r}")


def check_exit(circuit):
    _check("the tail current", circuit.tail_ua, 0)
    _check("VTRIP", circuit.vtrip_mv, 0)
    _check("the threshold", circuit.threshold_mv, 0)
    _check("the temperature", circuit.temperature_c, -ZERO_CELSIUS)
    _check("the slope factor", circuit.slope, 0)


def thermal_voltage_mv(temperature_c):
    return 1000 * thermal_voltage(temperature_c)


def ekv(x):
    """Normalised drain current of one device, ln^2(1 + exp(x / 2))."""
    return softplus(x / 2) ** 2


def _bisect(function, low, high, count=200):
    """Root of an increasing function between low and high."""
    if function(low) > 0 or function(high) < 0:
        raise DelayModelError("no root in the bracket")
    for _ in range(count):
        middle = (low + high) / 2
        if middle in (low, high):
            break
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def share(differential, inversion):
    """I1 / Ib of a pair at the differential input given in units of n UT.

    inversion is the inversion coefficient of each device at balance.
    """
    half = differential / 2
    target = 2 * inversion
    reach = 4 * math.sqrt(target) + abs(half) + 60
    centre = _bisect(lambda x: ekv(x + half) + ekv(x - half) - target, -reach, reach)
    return ekv(centre + half) / target


def inversion_at_threshold(circuit):
    """Inversion coefficient at which the pair carries 3/4 of Ib at the threshold.

    The replica loop sets Ib so that this holds, so it follows from the threshold,
    the slope factor and the temperature alone.
    """
    scaled = circuit.threshold_mv / (circuit.slope * thermal_voltage_mv(circuit.temperature_c))
    target = RATIO / (RATIO + 1)
    if scaled <= math.log(RATIO):
        raise DelayModelError(f"a threshold of {circuit.threshold_mv} mV is below n UT ln 3, out of reach of the pair")
    return math.exp(_bisect(lambda log_ic: target - share(scaled, math.exp(log_ic)), -30, 30))


def currents(circuit, differential_mv, inversion=None):
    """(I1, I2) in uA at a differential input towards the exit."""
    inversion = inversion_at_threshold(circuit) if inversion is None else inversion
    first = circuit.tail_ua * share(differential_mv / (circuit.slope * thermal_voltage_mv(circuit.temperature_c)), inversion)
    return first, circuit.tail_ua - first


def net_current_ua(circuit, overdrive_mv, inversion=None):
    """I1 - 3 I2 with the mirrors settled."""
    first, second = currents(circuit, circuit.threshold_mv + overdrive_mv, inversion)
    return first - RATIO * second


def mirror_time_ns(circuit, parameters, overdrive_mv, start_mv, inversion=None):
    """Time for the sink on the output node to fall below its source."""
    inversion = inversion_at_threshold(circuit) if inversion is None else inversion
    net = net_current_ua(circuit, overdrive_mv, inversion)
    rest = currents(circuit, start_mv, inversion)[1]
    final = currents(circuit, circuit.threshold_mv + overdrive_mv, inversion)[1]
    excess = RATIO * (rest - final)
    return parameters.tau_mirror_ns * math.log(excess / net) if excess > net else 0.0


def slew_time_ns(circuit, parameters, overdrive_mv, inversion=None):
    """Time for the output node to reach VTRIP once its net current turns positive."""
    net = net_current_ua(circuit, overdrive_mv, inversion)
    tau = parameters.tau_mirror_ns
    # fF * mV / uA is ps
    charge = parameters.c_node_ff * circuit.vtrip_mv / net / 1000

    def short_of_trip(time):
        return time + tau * math.expm1(-time / tau) - charge

    return _bisect(short_of_trip, 0.0, charge + 10 * tau + 1.0)


def delay_ns(circuit, parameters, overdrive_mv, inversion=None):
    """Exit delay at the overdrive, the slower of the testbench's two starts."""
    check_exit(circuit)
    _check("the overdrive", overdrive_mv, 0)
    _check("t_fixed", parameters.t_fixed_ns)
    _check("C_node", parameters.c_node_ff, 0)
    _check("tau_mirror", parameters.tau_mirror_ns, 0)
    inversion = inversion_at_threshold(circuit) if inversion is None else inversion
    slew = slew_time_ns(circuit, parameters, overdrive_mv, inversion)
    mirror = max(mirror_time_ns(circuit, parameters, overdrive_mv, start, inversion) for start in STARTS_MV)
    return parameters.t_fixed_ns + mirror + slew


def check_points(points, needed=3):
    """The points as a sorted list of (overdrive, delay); every one must be a finite positive pair."""
    if len(points) < needed:
        raise DelayModelError(f"{len(points)} points, at least {needed} are needed")
    for overdrive, delay in points.items():
        _check("an overdrive", overdrive, 0)
        _check(f"the delay at {overdrive} mV", delay, 0)
    return sorted(points.items())


def fit(circuit, points, start=Parameters(2.0, 100.0, 2.0), count=200):
    """Parameters that fit points {overdrive in mV: delay in ns}, by least squares.

    Levenberg-Marquardt on t_fixed and the logarithms of C_node and tau_mirror,
    which keeps both positive. Where the slew term loses its effect the fit drives
    C_node towards zero, and the model reduces to t_fixed + t_mirror.
    """
    check_exit(circuit)
    ordered = check_points(points)
    inversion = inversion_at_threshold(circuit)

    def unpack(vector):
        return Parameters(vector[0], math.exp(vector[1]), math.exp(vector[2]))

    def residuals(vector):
        parameters = unpack(vector)
        return [delay_ns(circuit, parameters, overdrive, inversion) - delay for overdrive, delay in ordered]

    vector = [start.t_fixed_ns, math.log(start.c_node_ff), math.log(start.tau_mirror_ns)]
    errors = residuals(vector)
    cost = sum(error * error for error in errors)
    damping = 1e-3
    for _ in range(count):
        jacobian = []
        for index in range(3):
            step = 1e-6 * max(1.0, abs(vector[index]))
            moved = list(vector)
            moved[index] += step
            jacobian.append([(after - before) / step for after, before in zip(residuals(moved), errors)])
        normal = [[sum(a * b for a, b in zip(jacobian[i], jacobian[j])) for j in range(3)] for i in range(3)]
        gradient = [sum(a * b for a, b in zip(jacobian[i], errors)) for i in range(3)]
        floor = 1e-9 * max(normal[index][index] for index in range(3))
        while True:
            # damping added to a floor, so a parameter that has lost its effect (C_node towards zero
            # where the mirror term alone fits) still gets a defined step
            damped = [[normal[i][j] + (damping * max(normal[i][i], floor) if i == j else 0) for j in range(3)]
                      for i in range(3)]
            try:
                step = solve(damped, [-value for value in gradient])
            except ModelError:
                raise DelayModelError("the fit is singular") from None
            trial = [value + change for value, change in zip(vector, step)]
            try:
                trial_errors = residuals(trial)
                trial_cost = sum(error * error for error in trial_errors)
            except (DelayModelError, OverflowError):
                trial_cost = math.inf
            if trial_cost < cost:
                vector, errors, cost = trial, trial_errors, trial_cost
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
            if damping > 1e12:
                return unpack(vector)
        if max(abs(change) for change in step) < 1e-12:
            break
    return unpack(vector)


def errors_ns(circuit, parameters, points):
    """{overdrive: model - transistors} in ns."""
    return {overdrive: delay_ns(circuit, parameters, overdrive) - delay for overdrive, delay in check_points(points, 1)}


def worst(errors):
    """(overdrive, error) with the largest magnitude; the lower overdrive wins a tie."""
    if not errors:
        raise DelayModelError("no error to judge")
    return max(sorted(errors.items()), key=lambda item: abs(item[1]))
