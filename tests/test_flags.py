import unittest

from cuadra_window import flags
from cuadra_window.waves import MeasureError, Table

SUPPLY = 1.8
NS = 1e-9
US = 1e-6


class Pwl:
    """A piecewise-linear signal through (time, value) points, flat beyond them."""

    def __init__(self, *points):
        self.points = sorted(points)

    def __call__(self, time):
        points = self.points
        if time <= points[0][0]:
            return points[0][1]
        for (start, low), (end, high) in zip(points, points[1:]):
            if time <= end:
                return low if end == start else low + (high - low) * (time - start) / (end - start)
        return points[-1][1]


def levels(first, *changes, edge):
    """A signal that starts at first and moves to each (time, level) over edge."""
    points = [(0.0, first)]
    for time, level in changes:
        points += [(time, points[-1][1]), (time + edge, level)]
    return Pwl(*points)


def vid(first, *changes):
    return levels(first, *changes, edge=NS)


def logic(first, *changes):
    """A flag that starts high or low and toggles at each instant with a 0.1 ns edge."""
    return levels(SUPPLY * first, *((time, SUPPLY * high) for time, high in changes), edge=0.1 * NS)


LOW = logic(0)


def record(end, difference, above=LOW, below=LOW, inband=LOW, pd=LOW, ibias=Pwl((0.0, 10e-6))):
    """A function-bench table sampled at every breakpoint, so its interpolation is exact."""
    columns = {"v(vid)": difference, "v(vdd)": Pwl((0.0, SUPPLY)), "v(pd)": pd, "i(vibias)": ibias,
               "v(above)": above, "v(below)": below, "v(inband)": inband}
    times = {0.0, end, *(index * 10 * NS for index in range(round(end / (10 * NS))))}
    for signal in columns.values():
        times |= {time for time, _ in signal.points if 0.0 <= time <= end}
    rows = [[time, *(signal(time) for signal in columns.values())] for time in sorted(times)]
    return Table(["time", *columns], rows, "test")


def judged(table):
    return flags.judge(table.scale, table.column("v(vid)"), table.column("v(vdd)"), table.column("v(pd)"),
                       [table.column(f"v({name})") for name in flags.OUTPUTS], table.column("i(vibias)"))


SIDES = {"above": (+1, "ABOVE"), "below": (-1, "BELOW")}


class Rule(unittest.TestCase):
    def assert_one(self, wrong, start, length, *rules):
        self.assertEqual(len(wrong), 1, [interval.describe() for interval in wrong])
        self.assertAlmostEqual(wrong[0].start / NS, start / NS, delta=0.02)
        self.assertAlmostEqual(wrong[0].length / NS, length / NS, delta=0.02)
        self.assertEqual(wrong[0].rules, list(rules))

    def side_outputs(self, side, old_off, new_on, inband=LOW):
        """ABOVE and BELOW for a jump from the other side to the given one."""
        old = logic(1, (old_off, 0))
        new = logic(0, (new_on, 1))
        return {"above": new, "below": old, "inband": inband} if side == "above" else \
               {"above": old, "below": new, "inband": inband}

    def test_steady_flags_are_right(self):
        for level, name in ((0.15, "above"), (-0.15, "below"), (0.0, "inband")):
            outputs = {name: logic(1)}
            self.assertEqual(judged(record(200 * NS, vid(level), **outputs)).wrong, [])

    def test_runt_during_a_fast_jump_is_caught(self):
        # the input crosses the band in 0.75 ns, which justifies no INBAND pulse
        for side, (sign, _) in SIDES.items():
            with self.subTest(side=side):
                jump = vid(-sign * 0.15, (100 * NS, sign * 0.15))
                outputs = self.side_outputs(side, 108 * NS, 114 * NS, logic(0, (108 * NS, 1), (108.5 * NS, 0)))
                self.assert_one(judged(record(300 * NS, jump, **outputs)).wrong,
                                108.05 * NS, 0.5 * NS, "INBAND high outside its region")

    def test_pulse_after_the_input_held_in_band_is_justified(self):
        for side, (sign, _) in SIDES.items():
            with self.subTest(side=side):
                # |vid| < 112 mV from 100.25 ns to 103.25 ns
                jump = vid(-sign * 0.15, (100 * NS, 0.0), (102.5 * NS, sign * 0.15))
                outputs = self.side_outputs(side, 110 * NS, 112.5 * NS, logic(0, (110 * NS, 1), (112.5 * NS, 0)))
                self.assertEqual(judged(record(300 * NS, jump, **outputs)).wrong, [])

    def test_false_wake_is_caught(self):
        # INBAND for 15 ns after PD is released with the input outside the band; the side flag
        # is then judged as well, since not all three are low
        for side, (sign, name) in SIDES.items():
            with self.subTest(side=side):
                outputs = {"inband": logic(0, (505 * NS, 1), (520 * NS, 0)), side: logic(0, (520 * NS, 1))}
                table = record(2 * US, vid(sign * 0.15), pd=logic(1, (500 * NS, 0)), **outputs)
                judgement = judged(table)
                self.assert_one(judgement.wrong, 505.05 * NS, 15 * NS, "INBAND high outside its region",
                                f"{name} low in its region")
                self.assertEqual(judgement.wakes[0][1], f"PD release {side}")

    def test_both_sides_high(self):
        for side, (sign, _) in SIDES.items():
            with self.subTest(side=side):
                jump = vid(-sign * 0.15, (100 * NS, sign * 0.15))
                outputs = self.side_outputs(side, 106 * NS, 105 * NS)
                self.assert_one(judged(record(300 * NS, jump, **outputs)).wrong,
                                105.05 * NS, 1 * NS, "ABOVE and BELOW both high")

    def test_side_flag_with_inband(self):
        # an exit whose side flag rises 1 ns before INBAND falls, and an entry whose INBAND rises
        # 1.5 ns before the side flag falls
        for side, (sign, name) in SIDES.items():
            with self.subTest(side=side, edge="exit"):
                step = vid(0.0, (100 * NS, sign * 0.15))
                outputs = {"inband": logic(1, (112 * NS, 0)), side: logic(0, (111 * NS, 1))}
                self.assert_one(judged(record(300 * NS, step, **outputs)).wrong,
                                111.05 * NS, 1 * NS, f"{name} and INBAND both high")
            with self.subTest(side=side, edge="entry"):
                step = vid(sign * 0.15, (100 * NS, 0.0))
                outputs = {side: logic(1, (111.5 * NS, 0)), "inband": logic(0, (110 * NS, 1))}
                self.assert_one(judged(record(300 * NS, step, **outputs)).wrong,
                                110.05 * NS, 1.5 * NS, f"{name} and INBAND both high")

    def test_jump_to_just_inside_the_far_limit(self):
        # from the far side to 106 mV: INBAND may read high while the new side decides, and the
        # new side flag may rise once INBAND has fallen at 130 ns
        for side, (sign, name) in SIDES.items():
            old = "below" if side == "above" else "above"
            for rise, overlap in ((131 * NS, 0.0), (129 * NS, 1 * NS)):
                with self.subTest(side=side, rise=rise):
                    jump = vid(-sign * 0.15, (100 * NS, sign * 0.106))
                    outputs = {old: logic(1, (108 * NS, 0)), "inband": logic(0, (125 * NS, 1), (130 * NS, 0)),
                               side: logic(0, (rise, 1))}
                    found = judged(record(300 * NS, jump, **outputs)).wrong
                    if overlap:
                        self.assert_one(found, rise + 0.05 * NS, overlap, f"{name} and INBAND both high")
                    else:
                        self.assertEqual(found, [])

    def test_jump_beyond_the_far_limit(self):
        # from the far side to 113 mV, INBAND has no justification at any instant
        for side, (sign, _) in SIDES.items():
            old = "below" if side == "above" else "above"
            for pulse in ((), (125 * NS, 125.4 * NS)):
                with self.subTest(side=side, pulse=pulse):
                    jump = vid(-sign * 0.15, (100 * NS, sign * 0.113))
                    outputs = {old: logic(1, (108 * NS, 0)), "inband": logic(0, *zip(pulse, (1, 0)))}
                    found = judged(record(300 * NS, jump, **outputs)).wrong
                    if pulse:
                        self.assert_one(found, 125.05 * NS, 0.4 * NS, "INBAND high outside its region")
                    else:
                        self.assertEqual(found, [])

    def test_late_rise_within_the_allowance(self):
        # the input reaches the definite level 125 mV at 100.8333 ns
        for side, (sign, name) in SIDES.items():
            for late, wrong in ((19.5 * NS, 0.0), (21 * NS, 1 * NS)):
                with self.subTest(side=side, late=late):
                    step = vid(0.0, (100 * NS, sign * 0.15))
                    reached = 100 * NS + NS * 125 / 150
                    outputs = {"inband": logic(1, (105 * NS, 0)), side: logic(0, (reached + late - 0.05 * NS, 1))}
                    found = judged(record(300 * NS, step, **outputs)).wrong
                    if wrong:
                        self.assert_one(found, reached + 20 * NS, wrong, f"{name} low in its region")
                    else:
                        self.assertEqual(found, [])

    def test_late_fall_within_the_allowance(self):
        # the input leaves the possible region, beyond 88 mV, at 100.4133 ns
        for side, (sign, name) in SIDES.items():
            for late, wrong in ((19.5 * NS, 0.0), (21 * NS, 1 * NS)):
                with self.subTest(side=side, late=late):
                    step = vid(sign * 0.15, (100 * NS, 0.0))
                    left = 100 * NS + NS * (150 - 88) / 150
                    outputs = {side: logic(1, (left + late - 0.05 * NS, 0)), "inband": logic(0, (left + late + 0.5 * NS, 1))}
                    found = judged(record(300 * NS, step, **outputs)).wrong
                    if wrong:
                        self.assert_one(found, left + 20 * NS, wrong, f"{name} high outside its region")
                    else:
                        self.assertEqual(found, [])

    def test_late_entry_into_the_band(self):
        # the input reaches the definite level 75 mV at 100.5 ns, from either side; the row
        # inband_entry holds the rise to 20 ns, so the function check allows 40 ns
        for side, (sign, name) in SIDES.items():
            for late, wrong in ((39.5 * NS, 0.0), (41 * NS, 1 * NS)):
                with self.subTest(side=side, late=late):
                    step = vid(sign * 0.15, (100 * NS, 0.0))
                    reached = 100 * NS + NS * 75 / 150
                    outputs = {side: logic(1, (110 * NS, 0)), "inband": logic(0, (reached + late - 0.05 * NS, 1))}
                    found = judged(record(300 * NS, step, **outputs)).wrong
                    if wrong:
                        self.assert_one(found, reached + 40 * NS, wrong, "INBAND low in its region")
                    else:
                        self.assertEqual(found, [])

    def test_entry_time_is_the_slowest_rise_after_entering(self):
        # entries at 100.5 ns (from above, INBAND 18 ns late) and 400.5 ns (from below, 12 ns late), in both orders
        for first, second in ((18 * NS, 12 * NS), (12 * NS, 18 * NS)):
            with self.subTest(first=first):
                step = vid(0.15, (100 * NS, 0.0), (300 * NS, -0.15), (400 * NS, 0.0))
                inband = logic(0, (100.5 * NS + first, 1), (301 * NS, 0), (400.5 * NS + second, 1))
                above = logic(1, (110 * NS, 0))
                below = logic(0, (310 * NS, 1), (410 * NS, 0))
                judgement = judged(record(600 * NS, step, above=above, below=below, inband=inband))
                self.assertEqual(judgement.wrong, [])
                self.assertEqual(len(judgement.entries), 2)
                self.assertAlmostEqual(max(judgement.entries) / NS, 18, delta=0.1)
                self.assertAlmostEqual(min(judgement.entries) / NS, 12, delta=0.1)

    def test_stay_without_a_rise_counts_as_its_length(self):
        # |vid| <= 75 mV from 100.5 ns to 200.5 ns, and for 10 ns from 400.5 ns, which is too short to count
        step = vid(0.15, (100 * NS, 0.0), (200 * NS, 0.15), (400 * NS, 0.0), (410 * NS, 0.15))
        judgement = judged(record(600 * NS, step, above=logic(1, (110 * NS, 0), (210 * NS, 1))))
        self.assertEqual(len(judgement.entries), 1)
        self.assertAlmostEqual(judgement.entries[0] / NS, 100, delta=0.01)

    def test_entry_with_inband_already_high_takes_no_time(self):
        step = vid(0.1, (100 * NS, 0.0))
        judgement = judged(record(300 * NS, step, inband=logic(1)))
        self.assertEqual(judgement.entries, [0.0])

    def test_all_low_while_waking(self):
        wakes = {"PD release": {"pd": logic(1, (500 * NS, 0))},
                 "bias return": {"ibias": Pwl((0.0, 0.0), (500 * NS, 0.0), (500.1 * NS, 10e-6))}}
        for kind, control in wakes.items():
            for rise, wrong in ((2.9 * US, 0.0), (3.1 * US, 0.1 * US)):
                with self.subTest(kind=kind, rise=rise):
                    released = 500.05 * NS
                    table = record(4 * US, vid(0.0), inband=logic(0, (released + rise - 0.05 * NS, 1)), **control)
                    judgement = judged(table)
                    self.assertEqual(judgement.wakes, [(judgement.wakes[0][0], f"{kind} in band")])
                    self.assertAlmostEqual(judgement.wakes[0][0] / NS, released / NS, delta=0.01)
                    if wrong:
                        self.assert_one(judgement.wrong, released + 3 * US, wrong, "INBAND low in its region")
                    else:
                        self.assertEqual(judgement.wrong, [])

    def test_high_flag_while_waking_is_judged(self):
        # ABOVE at +150 mV is required after 20 ns even while waking once INBAND is high
        table = record(1 * US, vid(0.15), pd=logic(1, (100 * NS, 0)), inband=logic(0, (100 * NS, 1)))
        wrong = judged(table).wrong
        self.assertEqual(len(wrong), 1)
        self.assertEqual(wrong[0].rules, ["INBAND high outside its region", "ABOVE low in its region"])

    def test_inband_outside_the_limit(self):
        for sign in (+1, -1):
            with self.subTest(sign=sign):
                held = record(300 * NS, vid(sign * 0.115), inband=logic(1))
                self.assert_one(judged(held).wrong, 0.0, 300 * NS, "INBAND high outside its region")
                self.assertEqual(judged(record(300 * NS, vid(sign * 0.115))).wrong, [])

    def test_high_in_power_down(self):
        # a justified flag may stay high for 500 ns after PD, not longer
        for side, (sign, name) in SIDES.items():
            for fall, wrong in ((450 * NS, 0.0), (650 * NS, 50 * NS)):
                with self.subTest(side=side, fall=fall):
                    table = record(1 * US, vid(sign * 0.15), pd=logic(0, (100 * NS, 1)),
                                   **{side: logic(1, (fall, 0))})
                    found = judged(table).wrong
                    if wrong:
                        self.assert_one(found, 600.05 * NS, wrong, "high in power-down")
                    else:
                        self.assertEqual(found, [])

    def test_supply_below_the_judged_level_is_not_judged(self):
        ramp = Pwl((0.0, 0.0), (1 * US, SUPPLY))
        times = [index * 10 * NS for index in range(201)]
        high = [ramp(time) for time in times]
        judgement = flags.judge(times, [0.15] * len(times), high, [0.0] * len(times), [high, high, [0.0] * len(times)])
        # ABOVE and BELOW both high from the instant the supply reaches 0.4 V
        self.assertEqual(len(judgement.wrong), 1)
        self.assertAlmostEqual(judgement.wrong[0].start / US, 0.4 / SUPPLY, delta=1e-6)
        self.assertIn("ABOVE and BELOW both high", judgement.wrong[0].rules)
        self.assertEqual(judgement.wakes[0][1], "supply ramp above")


def full_sequence(skip=None, runt=(), near_edges=True, falls=(12 * NS, 17 * NS)):
    """Every case of the function bench with right flags, less the wake or loss named in skip.

    runt adds (start, end) of an INBAND pulse after 7.51 us and before 8.11 us.
    With near_edges, IBIAS is lost again at +86 mV at 8.8 us and at -86 mV at
    10.2 us, and INBAND falls the times in falls after each loss.
    """
    changes = [(0.8 * US, -0.15), (1.8 * US, 0.15), (2.5 * US, 0.115), (3.5 * US, -0.115),
               (4.2 * US, 0.0), (7.5 * US, 0.15), (7.8 * US, -0.15), (8.1 * US, 0.0)]
    pd = logic(1, (0.5 * US, 0), (1 * US, 1), (1.5 * US, 0))
    losses = [(2.2 * US, 3 * US), (3.2 * US, 4 * US)]
    inband = [(4.22 * US, 1), (7.51 * US, 0), *zip(runt, (1, 0)), (8.11 * US, 1)]
    end = 8.5 * US
    if near_edges:
        lower = -0.05 if skip == "near the lower edge" else -0.086
        changes += [(8.6 * US, 0.086), (9.2 * US, lower)]
        losses += [(8.8 * US, 9.4 * US), (10.2 * US, 11 * US)]
        inband += [(8.8 * US + falls[0], 0), (9.9 * US, 1), (10.2 * US + falls[1], 0)]
        end = 10.8 * US
    bias = [(0.0, 10e-6)]
    for off, on in losses:
        bias += [(off, 10e-6), (off + 0.1 * NS, 0.0), (on, 0.0), (on + 0.1 * NS, 10e-6)]
    if skip == "PD release below":
        pd = logic(1, (0.5 * US, 0))
    if skip == "bias return below":
        bias = bias[:5]
    outputs = {"above": logic(0, (0.52 * US, 1), (0.81 * US, 0), (1.82 * US, 1), (2.21 * US, 0),
                              (7.51 * US, 1), (7.81 * US, 0)),
               "below": logic(0, (0.81 * US, 1), (1 * US, 0), (1.52 * US, 1), (1.81 * US, 0),
                              (7.812 * US, 1), (8.11 * US, 0)),
               "inband": logic(0, *inband)}
    return record(end, vid(0.15, *changes), pd=pd, ibias=Pwl(*bias), **outputs)


class Function(unittest.TestCase):
    def test_full_sequence_is_right(self):
        judgement = flags.function_errors(full_sequence(near_edges=False))
        self.assertEqual(judgement.wrong, [])
        kinds = [kind for _, kind in judgement.wakes]
        self.assertEqual(kinds, ["PD release above", "PD release below", "bias return above", "bias return below"])
        # settled off until 0.5 us and for the last 0.3 us of each bias loss; the PD pulse is too short
        self.assertAlmostEqual(judgement.cases["off"] / US, 0.5 + 0.3 + 0.3, delta=0.001)
        # in band required and no longer waking from 7 us to 7.5 us and from 8.14 us
        self.assertAlmostEqual(judgement.cases["in band"] / US, 0.5 + 0.36, delta=0.001)

    def test_missing_wake_fails(self):
        for kind in ("PD release below", "bias return below"):
            with self.subTest(kind=kind):
                with self.assertRaises(MeasureError) as caught:
                    flags.function_errors(full_sequence(skip=kind))
                self.assertIn(kind, str(caught.exception))

    def test_missing_state_fails(self):
        table = full_sequence()
        table.columns["v(vid)"] = [0.0] * len(table)
        with self.assertRaises(MeasureError) as caught:
            flags.function_errors(table)
        self.assertIn("above", str(caught.exception))

    def test_missing_column_fails(self):
        table = full_sequence()
        del table.columns["v(inband)"]
        with self.assertRaises(MeasureError):
            flags.function_errors(table)


class FunctionLosses(unittest.TestCase):
    def test_every_loss_is_described(self):
        found = flags.function_losses(full_sequence())
        self.assertEqual([loss.kind for loss in found],
                         ["side flag", "no flag", "near the upper edge", "near the lower edge"])
        self.assertAlmostEqual(found[2].vid, 0.086, delta=1e-6)
        self.assertAlmostEqual(found[2].length / NS, 12, delta=0.01)
        self.assertAlmostEqual(found[3].length / NS, 17, delta=0.01)

    def test_longest_fall_in_either_order(self):
        for falls in ((12 * NS, 17 * NS), (17 * NS, 12 * NS)):
            with self.subTest(falls=falls):
                found = flags.function_losses(full_sequence(falls=falls))
                self.assertAlmostEqual(max(loss.length for loss in found) / NS, 17, delta=0.01)

    def test_missing_loss_near_an_edge_fails(self):
        for skip, near_edges, kind in ((None, False, "near the upper edge"),
                                       ("near the lower edge", True, "near the lower edge")):
            with self.subTest(kind=kind, near_edges=near_edges):
                with self.assertRaises(MeasureError) as caught:
                    flags.function_losses(full_sequence(skip=skip, near_edges=near_edges))
                self.assertIn(kind, str(caught.exception))

    def test_missing_vid_column_fails(self):
        table = full_sequence()
        del table.columns["v(vid)"]
        with self.assertRaises(MeasureError):
            flags.function_losses(table)


class BiasLoss(unittest.TestCase):
    def losses(self, above, below, pd=LOW):
        # IBIAS leaves at 100 ns and 500 ns and returns at 400 ns and 800 ns, crossing 5 uA 0.05 ns into each edge
        bias = Pwl((0.0, 10e-6), (100 * NS, 10e-6), (100.1 * NS, 0.0), (400 * NS, 0.0), (400.1 * NS, 10e-6),
                   (500 * NS, 10e-6), (500.1 * NS, 0.0), (800 * NS, 0.0), (800.1 * NS, 10e-6))
        table = record(1 * US, vid(0.15, (450 * NS, -0.15)), above=above, below=below, pd=pd, ibias=bias)
        return flags.bias_losses(table.scale, table.column("v(vdd)"), table.column("v(pd)"),
                                 [table.column(f"v({name})") for name in flags.OUTPUTS], table.column("i(vibias)"))

    def test_each_loss_in_either_order(self):
        for first, second in ((15 * NS, 25 * NS), (25 * NS, 15 * NS)):
            with self.subTest(first=first):
                found = self.losses(logic(1, (100 * NS + first, 0)), logic(0, (460 * NS, 1), (500 * NS + second, 0)))
                self.assertEqual(len(found), 2)
                self.assertAlmostEqual(found[0] / NS, first / NS, delta=0.01)
                self.assertAlmostEqual(found[1] / NS, second / NS, delta=0.01)

    def test_flag_high_until_the_bias_returns(self):
        found = self.losses(logic(1), LOW)
        # to the last sample before the return, at 400 ns
        self.assertAlmostEqual(found[0] / NS, 299.95, delta=0.01)

    def test_loss_in_power_down_is_not_counted(self):
        self.assertEqual(self.losses(LOW, LOW, pd=logic(1)), [])


RAMP = Pwl((0.0, 0.0), (1 * US, SUPPLY))
PULSE = Pwl((5 * US, 0.0), (5.001 * US, SUPPLY), (5.5 * US, SUPPLY), (5.501 * US, 0.0))
STARTUP_VID = {"p75": 0.075, "n75": -0.075, "p118": 0.118, "n118": -0.118}


def startup_table(right_from, end=8 * US, supply=RAMP, pd=PULSE, pulse=(5.001 * US, 5.501 * US),
                  default=((0.5 * US, 5.6 * US),), wrong_low=False):
    """Flags that read right from the given instant, by (tag, output); others from default.

    A wrong flag is inverted, or low with wrong_low. Right flags are the
    present supply or zero, so they follow the ramp.
    """
    columns = {"v(vdd)": supply, "v(pd)": pd}
    for tag, state in flags.STARTUP_CASES.items():
        columns[f"v(vid_{tag})"] = Pwl((0.0, STARTUP_VID[tag]))
        for name, high in zip(flags.OUTPUTS, flags.EXPECTED[state]):
            starts = right_from.get((tag, name), default)

            def value(time, high=high, starts=starts):
                if pulse[0] <= time < pulse[1]:
                    return 0.0
                good = any(time >= start and (time < pulse[0] or time >= after) for start, after in starts)
                return supply(time) * (high if good else not high and not wrong_low)
            columns[f"v({name}_{tag})"] = value
    times = [index * NS for index in range(round(end / NS) + 1)]
    rows = [[time, *(signal(time) for signal in columns.values())] for time in times]
    return Table(["time", *columns], rows, "test")


class Startup(unittest.TestCase):
    def test_last_wrong_flag_sets_both_times(self):
        right = {("p118", "above"): [(2.3005 * US, 5.7005 * US)], ("n75", "inband"): [(1.2005 * US, 6.2005 * US)]}
        valid, wake = flags.startup_times(startup_table(right))
        self.assertAlmostEqual(valid / US, 2.3005, places=3)
        # PD crosses half the supply at 5.5005 us
        self.assertAlmostEqual(wake / US, 6.2005 - 5.5005, places=3)

    def test_worst_flag_in_either_order(self):
        first = {("p75", "inband"): [(2.0005 * US, 6.0005 * US)], ("n118", "below"): [(1.5005 * US, 5.8005 * US)]}
        second = {("p75", "inband"): [(1.5005 * US, 5.8005 * US)], ("n118", "below"): [(2.0005 * US, 6.0005 * US)]}
        for right in (first, second):
            valid, wake = flags.startup_times(startup_table(right))
            self.assertAlmostEqual(valid / US, 2.0005, places=3)
            self.assertAlmostEqual(wake / US, 0.5, places=3)

    def test_flag_wrong_at_the_end_of_the_window(self):
        right = {("n118", "below"): [(9 * US, 9 * US)]}
        valid, wake = flags.startup_times(startup_table(right))
        self.assertGreater(valid, 4.9 * US)
        self.assertAlmostEqual(wake, 8 * US - 5.5005 * US, places=9)

    def test_level_follows_the_supply(self):
        times = [0.0, 1 * US, 2 * US, 3 * US]
        supply = [0.0, 1.8, 2.2, 2.2]
        flag = [1.0, 1.0, 1.0, 1.2]
        instant = flags.last_wrong(times, supply, [flag], [True], 0.0, 3 * US)
        self.assertAlmostEqual(instant, 2 * US + 1 * US * 0.1 / 0.2)

    def test_no_pd_pulse_fails(self):
        table = startup_table({})
        table.columns["v(pd)"] = [0.0] * len(table)
        with self.assertRaises(MeasureError):
            flags.startup_times(table)

    def test_cold_wake(self):
        full = Pwl((0.0, SUPPLY))
        held = Pwl((0.0, SUPPLY), (0.5 * US, SUPPLY), (0.501 * US, 0.0))
        for late, expected in ((("p75", "inband"), 1.7), (("n118", "below"), 2.2)):
            with self.subTest(late=late):
                right = {late: [(0.5005 * US + expected * US, 0.0)]}
                table = startup_table(right, end=4.5 * US, supply=full, pd=held, pulse=(0.0, 0.5005 * US),
                                      default=((0.6 * US, 0.0),))
                self.assertAlmostEqual(flags.cold_wake_time(table) / US, expected, places=3)

    def test_cold_wake_needs_a_record_in_power_down(self):
        with self.assertRaises(MeasureError):
            flags.cold_wake_time(startup_table({}))

    def test_missing_input_column_fails(self):
        table = startup_table({}, wrong_low=True)
        del table.columns["v(vid_n118)"]
        with self.assertRaises(MeasureError):
            flags.false_flags(table)

    def test_false_flags_count_wrong_high_intervals(self):
        table = startup_table({}, wrong_low=True)
        self.assertEqual(flags.false_flags(table), [])

        # INBAND of +118 mV high late in the ramp, ABOVE of +75 mV high twice
        supply = table.columns["v(vdd)"]
        table.columns["v(inband_p118)"] = [supply[index] if 0.3 * US <= time < 0.45 * US else 0.0
                                           for index, time in enumerate(table.scale)]
        table.columns["v(above_p75)"] = [supply[index] if 3 * US <= time < 3.01 * US or 7 * US <= time < 7.2 * US
                                         else 0.0 for index, time in enumerate(table.scale)]
        found = [(tag, wrong.rules, round(wrong.length / NS)) for tag, wrong in flags.false_flags(table)]
        both = ["ABOVE and INBAND both high", "ABOVE high outside its region"]
        self.assertEqual(found, [("p75", both, 10), ("p75", both, 200),
                                 ("p118", ["INBAND high outside its region"], 150)])


def ramp_table(bumps, supply=RAMP):
    """The ramp bench: every flag low until its expected one rises at 1.5 us.

    Each bump (tag, output, start, end, fraction) holds that output at the
    fraction of the supply from start to end.
    """
    table = startup_table({}, end=2.5 * US, supply=supply, pd=Pwl((0.0, 0.0)), pulse=(9 * US, 9 * US),
                          default=((1.5 * US, 0.0),), wrong_low=True)
    rails = table.columns["v(vdd)"]
    for tag, name, start, end, fraction in bumps:
        column = f"v({name}_{tag})"
        table.columns[column] = [fraction * rail if start <= time < end else level
                                 for time, rail, level in zip(table.scale, rails, table.columns[column])]
    return table


class RampPeak(unittest.TestCase):
    def test_bump_during_the_ramp(self):
        table = ramp_table([("p75", "below", 0.3 * US, 0.35 * US, 0.3)])
        self.assertAlmostEqual(flags.ramp_peak(table), 0.3, delta=1e-6)
        self.assertEqual(flags.false_flags(table), [])

    def test_highest_bump_in_either_order(self):
        for first, second in ((0.3, 0.2), (0.2, 0.3)):
            with self.subTest(first=first):
                table = ramp_table([("p75", "below", 0.3 * US, 0.35 * US, first),
                                    ("n118", "inband", 0.6 * US, 0.7 * US, second)])
                self.assertAlmostEqual(flags.ramp_peak(table), 0.3, delta=1e-6)

    def test_below_the_judged_level_and_after_the_ramp_are_left_out(self):
        # the supply passes 0.4 V at 0.222 us and is within 1 % of its final value from 0.99 us
        table = ramp_table([("p118", "inband", 0.1 * US, 0.2 * US, 0.6), ("n75", "above", 1.1 * US, 1.2 * US, 0.45)])
        self.assertLess(flags.ramp_peak(table), 0.001)

    def test_missing_column_fails(self):
        table = ramp_table([])
        del table.columns["v(inband_n75)"]
        with self.assertRaises(MeasureError):
            flags.ramp_peak(table)

    def test_supply_below_the_judged_level_fails(self):
        with self.assertRaises(MeasureError):
            flags.ramp_peak(ramp_table([], supply=Pwl((0.0, 0.0), (1 * US, 0.3))))


if __name__ == "__main__":
    unittest.main()
