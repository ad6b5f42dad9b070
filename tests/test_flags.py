import math
import unittest

from cuadra_window import flags
from cuadra_window.waves import MeasureError, Table

SUPPLY = 1.8
STEP = 1e-9


def sampled(end, **signals):
    """A table of the given functions of time, sampled every nanosecond."""
    times = [index * STEP for index in range(round(end / STEP) + 1)]
    names = ["time", *signals]
    rows = [[time, *(signal(time) for signal in signals.values())] for time in times]
    return Table(names, rows, "test")


def pwl(*points):
    """A piecewise-linear function through (time, value) points, flat beyond them."""
    def value(time):
        if time <= points[0][0]:
            return points[0][1]
        for (start, low), (end, high) in zip(points, points[1:]):
            if time <= end:
                return low + (high - low) * (time - start) / (end - start)
        return points[-1][1]
    return value


def steps(*levels, width=300e-9, edge=1e-9):
    """Levels held for width each, with linear edges between them."""
    points = [(0.0, levels[0])]
    for number, level in enumerate(levels[1:], start=1):
        points += [(number * width, levels[number - 1]), (number * width + edge, level)]
    return pwl(*points)


def comparator(vid, delay, threshold=0.1, mode=lambda time: True):
    """Ideal flags of a window of +/-threshold, each output delayed."""
    def output(which):
        def value(time):
            level = vid(time - delay)
            state = "above" if level > threshold else "below" if level < -threshold else "in band"
            return SUPPLY * flags.EXPECTED[state][which] * mode(time - delay)
        return value
    return [output(which) for which in range(3)]


def function_table(vid, outputs, end, pd=lambda time: 0.0, ibias=lambda time: 10e-6):
    above, below, inband = outputs
    columns = {"v(vid)": vid, "v(vdd)": lambda time: SUPPLY, "v(pd)": pd, "i(vibias)": ibias,
               "v(above)": above, "v(below)": below, "v(inband)": inband}
    times = [index * STEP for index in range(round(end / STEP) + 1)]
    rows = [[time, *(signal(time) for signal in columns.values())] for time in times]
    return Table(["time", *columns], rows, "test")


# one check instant of every state: in band, above, below, then power-down
SEQUENCE = steps(0.0, 0.14, 0.06, -0.14, 0.0, width=300e-9)
PD = pwl((1.5e-6, 0.0), (1.501e-6, SUPPLY))
END = 4e-6


class Function(unittest.TestCase):
    def run_sequence(self, outputs, vid=SEQUENCE, pd=PD, end=END):
        return flags.function_errors(function_table(vid, outputs, end, pd=pd))

    def test_good_flags_give_no_error(self):
        powered = lambda time: time < 1.5e-6
        counts, wrong = self.run_sequence(comparator(SEQUENCE, 15e-9, mode=powered))
        self.assertEqual(wrong, [])
        # 300 ns segments less the 40 ns allowance, 5 ns apart
        self.assertEqual(counts["above"], 52)
        self.assertEqual(counts["below"], 52)
        # power-down from 1.5 us to the end, less its 200 ns allowance
        self.assertEqual(counts["off"], 460)

    def test_stuck_output_is_counted_per_instant(self):
        good = comparator(SEQUENCE, 15e-9, mode=lambda time: time < 1.5e-6)
        gap = pwl((1.2525e-6, 1.0), (1.2526e-6, 0.0), (1.4525e-6, 0.0), (1.4526e-6, 1.0))
        stuck = [good[0], good[1], lambda time: good[2](time) * gap(time)]
        _, wrong = self.run_sequence(stuck)
        self.assertEqual(len(wrong), 40)
        self.assertTrue(all(state == "in band" for _, state, _ in wrong))

    def test_swapped_edges_are_wrong(self):
        above, below, inband = comparator(SEQUENCE, 15e-9, mode=lambda time: time < 1.5e-6)
        counts, wrong = self.run_sequence([below, above, inband])
        self.assertEqual(len(wrong), counts["above"] + counts["below"])

    def test_late_flag_beyond_the_allowance(self):
        late = comparator(SEQUENCE, 60e-9, mode=lambda time: time < 1.5e-6)
        _, wrong = self.run_sequence(late)
        # each of the four steps into a checked state is wrong from 40 ns to 60 ns after it
        self.assertEqual(len(wrong), 4 * 4)

    def test_flags_in_power_down_are_wrong(self):
        counts, wrong = self.run_sequence(comparator(SEQUENCE, 15e-9))
        self.assertEqual(len(wrong), counts["off"])
        self.assertTrue(all(state == "off" for _, state, _ in wrong))

    def test_slow_turn_off_is_wrong_after_the_allowance(self):
        # flags that follow PD 400 ns late: the instants from 205 ns to 395 ns after PD are wrong
        late = comparator(SEQUENCE, 15e-9, mode=lambda time: time < 1.5e-6 + 400e-9 - 15e-9)
        counts, wrong = self.run_sequence(late)
        off_wrong = [instant for instant, state, _ in wrong if state == "off"]
        self.assertEqual(len(off_wrong), 39)
        self.assertAlmostEqual(min(off_wrong), 1.5e-6 + 205e-9, delta=2e-9)

    def test_missing_bias_current_means_off(self):
        flat = comparator(SEQUENCE, 15e-9)
        table = function_table(SEQUENCE, flat, END, pd=lambda time: 0.0,
                               ibias=pwl((1.5e-6, 10e-6), (1.501e-6, 0.0)))
        counts, wrong = flags.function_errors(table)
        self.assertEqual(len(wrong), counts["off"])

    def test_a_state_never_checked_fails(self):
        with self.assertRaises(MeasureError):
            self.run_sequence(comparator(SEQUENCE, 15e-9), pd=lambda time: 0.0, end=1.4e-6)

    def test_missing_column_fails(self):
        table = sampled(1e-6, time_only=lambda time: 0.0)
        with self.assertRaises(MeasureError):
            flags.function_errors(table)


RAMP = pwl((0.0, 0.0), (1e-6, SUPPLY))
PULSE = pwl((5e-6, 0.0), (5.001e-6, SUPPLY), (5.5e-6, SUPPLY), (5.501e-6, 0.0))


def startup_table(right_from, end=8e-6):
    """Flags that read right from the given instant, by (tag, output); others right from 0.5 us.

    Right flags are the present supply or zero, so they follow the ramp.
    """
    columns = {"v(vdd)": RAMP, "v(pd)": PULSE}
    for tag, state in flags.STARTUP_CASES.items():
        for name, high in zip(flags.OUTPUTS, flags.EXPECTED[state]):
            starts = right_from.get((tag, name), [(0.5e-6, 5.6e-6)])

            def value(time, high=high, starts=starts):
                if 5.001e-6 <= time < 5.501e-6:
                    return 0.0
                good = any(time >= start and (time < 5.001e-6 or time >= after) for start, after in starts)
                return RAMP(time) * (high if good else not high)
            columns[f"v({name}_{tag})"] = value
    return sampled(end, **columns)


class Startup(unittest.TestCase):
    def test_last_wrong_flag_sets_both_times(self):
        right = {("p118", "above"): [(2.3005e-6, 5.7005e-6)], ("n75", "inband"): [(1.2005e-6, 6.2005e-6)]}
        valid, wake = flags.startup_times(startup_table(right))
        self.assertAlmostEqual(valid * 1e6, 2.3005, places=3)
        # PD crosses half the supply at 5.5005 us
        self.assertAlmostEqual(wake * 1e6, 6.2005 - 5.5005, places=3)

    def test_worst_flag_in_either_order(self):
        first = {("p75", "inband"): [(2.0005e-6, 6.0005e-6)], ("n118", "below"): [(1.5005e-6, 5.8005e-6)]}
        second = {("p75", "inband"): [(1.5005e-6, 5.8005e-6)], ("n118", "below"): [(2.0005e-6, 6.0005e-6)]}
        for right in (first, second):
            valid, wake = flags.startup_times(startup_table(right))
            self.assertAlmostEqual(valid * 1e6, 2.0005, places=3)
            self.assertAlmostEqual(wake * 1e6, 0.5, places=3)

    def test_flag_wrong_at_the_end_of_the_window(self):
        right = {("n118", "below"): [(9e-6, 9e-6)]}
        valid, wake = flags.startup_times(startup_table(right))
        self.assertGreater(valid, 4.9e-6)
        self.assertAlmostEqual(wake, 8e-6 - 5.5005e-6, places=9)

    def test_level_follows_the_supply(self):
        times = [0.0, 1e-6, 2e-6, 3e-6]
        supply = [0.0, 1.8, 2.2, 2.2]
        flag = [1.0, 1.0, 1.0, 1.2]
        instant = flags.last_wrong(times, supply, [flag], [True], 0.0, 3e-6)
        self.assertAlmostEqual(instant, 2e-6 + 1e-6 * 0.1 / 0.2)

    def test_no_pd_pulse_fails(self):
        table = startup_table({})
        table.columns["v(pd)"] = [0.0] * len(table)
        with self.assertRaises(MeasureError):
            flags.startup_times(table)


if __name__ == "__main__":
    unittest.main()
