"""Threshold model of the window comparator.

A pair device follows the EKV interpolation between weak and strong
inversion at a fixed source and body voltage:

    I = IS * ln(1 + exp((VGS - VT) / (2 n UT)))**2 * (1 + lambda VDS)

An edge lies where the heavy side of a pair carries m/(m+1) of its tail
current, so its input difference is VGS(m Ib/(m+1)) - VGS(Ib/(m+1)). The
replica loop sets the replica tail current at which the replica pair's edge
equals the window voltage, and the main tail copies it through the tail
mirror. Names follow the datasheet's model parameters.
"""

import math
from dataclasses import dataclass

ELECTRON_VOLT_PER_KELVIN = 8.617333262e-5
FIT_ROUNDS = 200


class ModelError(Exception):
    pass


def thermal_voltage(celsius):
    return ELECTRON_VOLT_PER_KELVIN * (celsius + 273.15)


def softplus(x):
    return x + math.log1p(math.exp(-x)) if x > 0 else math.log1p(math.exp(x))


@dataclass(frozen=True)
class Device:
    """One pair device at the source and body voltages of its sweep."""

    i_spec: float
    vt: float
    n: float
    lam: float
    ut: float

    def current(self, vgs, vds):
        return self.i_spec * softplus((vgs - self.vt) / (2 * self.n * self.ut)) ** 2 * (1 + self.lam * vds)

    def gate_voltage(self, current, vds):
        if current <= 0:
            raise ModelError(f"no gate voltage for a current of {current:g} A")
        root = math.sqrt(current / (self.i_spec * (1 + self.lam * vds)))
        return self.vt + 2 * self.n * self.ut * math.log(math.expm1(root))

    def inversion(self, current):
        return current / self.i_spec


def edge_voltage(device, tail, ratio, vds_heavy, vds_light):
    """Input difference at which the heavy side carries ratio/(ratio + 1) of the tail."""
    heavy = tail * ratio / (ratio + 1)
    light = tail / (ratio + 1)
    return device.gate_voltage(heavy, vds_heavy) - device.gate_voltage(light, vds_light)


def loop_tail(device, window, ratio, vds_heavy, vds_light):
    """Replica tail current at which the replica pair's edge lies at the window voltage.

    The edge grows with the tail current, from n UT ln(m) in weak inversion,
    so the current is found by bisection on a logarithmic scale.
    """
    low, high = 1e-12, 1e-2
    if not edge_voltage(device, low, ratio, vds_heavy, vds_light) < window < edge_voltage(device, high, ratio, vds_heavy, vds_light):
        raise ModelError(f"no tail current puts the replica edge at {window * 1e3:.1f} mV")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if edge_voltage(device, middle, ratio, vds_heavy, vds_light) < window:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def balance_ratio(sink_copies, sink_diode, far_copy, far_diode, near_copy, near_diode):
    """Heavy over light current of a pair where an output node balances.

    The node is sourced by a PMOS copy of the near side's master current and
    sunk by NMOS copies of the NMOS diode, which carries a PMOS copy of the
    far side's current. A PMOS master carries its pair device's current with
    its gate held a level shift below its drain, so the copies follow the
    same ratios as from a diode. Each argument is a current at the operating
    point.
    """
    return (sink_copies / sink_diode) * (far_copy / far_diode) / (near_copy / near_diode)


@dataclass(frozen=True)
class Edge:
    """What the model needs for one edge, all taken at the corner's operating point."""

    window: float
    replica: Device
    replica_ratio: float
    replica_ratio_at_trip: float
    replica_vds: tuple
    main: Device
    main_at_window_cm: Device
    main_ratio: float
    main_vds: tuple
    main_vds_at_window_cm: tuple
    tail_ratio: float
    tail_units: float


def threshold(edge):
    """Magnitude of the edge's threshold and the main tail current that the loop sets."""
    replica_tail = loop_tail(edge.replica, edge.window, edge.replica_ratio, *edge.replica_vds)
    tail = replica_tail * edge.tail_ratio
    return edge_voltage(edge.main, tail, edge.main_ratio, *edge.main_vds), tail


def terms(edge):
    """The steps from the window voltage to the threshold, switched on one at a time.

    device: the main pair's law against the replica pair's, with equal
    ratios and the tail copied by its unit count; ratio: the replica's
    mirrors against the core's, with X at the trip voltage; amplifier: X
    away from the trip voltage by the error amplifier's finite gain;
    common_mode: the main pair at its own common mode instead of the
    window's; tail: the tail mirror's copy at its own VDS. They add up to
    the threshold less the window voltage.
    """

    def main_edge(replica_ratio, main, main_vds, tail_ratio):
        replica_tail = loop_tail(edge.replica, edge.window, replica_ratio, *edge.replica_vds)
        return edge_voltage(main, replica_tail * tail_ratio, edge.main_ratio, *main_vds)

    steps = [
        ("device", main_edge(edge.main_ratio, edge.main_at_window_cm, edge.main_vds_at_window_cm, edge.tail_units)),
        ("ratio", main_edge(edge.replica_ratio_at_trip, edge.main_at_window_cm, edge.main_vds_at_window_cm, edge.tail_units)),
        ("amplifier", main_edge(edge.replica_ratio, edge.main_at_window_cm, edge.main_vds_at_window_cm, edge.tail_units)),
        ("common_mode", main_edge(edge.replica_ratio, edge.main, edge.main_vds, edge.tail_units)),
        ("tail", main_edge(edge.replica_ratio, edge.main, edge.main_vds, edge.tail_ratio)),
    ]
    found, before = {}, edge.window
    for name, value in steps:
        found[name] = value - before
        before = value
    return found


def fit_device(points, ut):
    """EKV parameters from (VGS, VDS, current) points, by Levenberg-Marquardt on the log of the current.

    Returns the device and the rms error of the fit as a fraction of the current.
    """
    points = [point for point in points if point[2] > 0]
    if len(points) < 8:
        raise ModelError(f"{len(points)} points with current; a fit needs at least 8")
    if not all(math.isfinite(value) for point in points for value in point):
        raise ModelError("a sweep point is not finite")

    def device(parameters):
        log_spec, vt, n, lam = parameters
        return Device(math.exp(log_spec), vt, n, lam, ut)

    def residuals(parameters):
        model = device(parameters)
        return [math.log(model.current(vgs, vds)) - math.log(current) for vgs, vds, current in points]

    middle = sorted(points)[len(points) // 2]
    guess_n, guess_vt = 1.3, middle[0] - 0.1
    guess_spec = middle[2] / softplus((middle[0] - guess_vt) / (2 * guess_n * ut)) ** 2
    parameters = [math.log(guess_spec), guess_vt, guess_n, 0.0]
    error = residuals(parameters)
    cost = sum(value * value for value in error)
    damping = 1e-3
    steps = (1e-6, 1e-6, 1e-6, 1e-6)
    for _ in range(FIT_ROUNDS):
        columns = []
        for index, step in enumerate(steps):
            moved = list(parameters)
            moved[index] += step
            columns.append([(after - now) / step for after, now in zip(residuals(moved), error)])
        normal = [[sum(a * b for a, b in zip(row, column)) for column in columns] for row in columns]
        gradient = [sum(a * b for a, b in zip(row, error)) for row in columns]
        improved = False
        while damping < 1e12:
            system = [[normal[i][j] * (1 + damping if i == j else 1) for j in range(4)] for i in range(4)]
            change = solve(system, [-value for value in gradient])
            trial = [value + delta for value, delta in zip(parameters, change)]
            if trial[2] > 0.5:
                trial_error = residuals(trial)
                trial_cost = sum(value * value for value in trial_error)
                if trial_cost < cost:
                    parameters, error, improved = trial, trial_error, cost - trial_cost > 1e-14 * cost
                    cost, damping = trial_cost, damping / 10
                    break
            damping *= 10
        if not improved:
            break
    return device(parameters), math.sqrt(cost / len(points))


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting, for the small normal equations."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise ModelError("the fit's normal equations are singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    result = [0.0] * size
    for row in reversed(range(size)):
        result[row] = (rows[row][size] - sum(rows[row][j] * result[j] for j in range(row + 1, size))) / rows[row][row]
    return result
