import math
import unittest

from cuadra_window import delay_model as model
from cuadra_window.delay_model import DelayModelError, Exit, Parameters

TYPICAL = Exit(tail_ua=60.0, vtrip_mv=700.0, threshold_mv=100.0, temperature_c=27.0, slope=1.3)
SLOW = Exit(tail_ua=37.0, vtrip_mv=700.0, threshold_mv=100.0, temperature_c=125.0, slope=1.3)
KNOWN = Parameters(t_fixed_ns=3.5, c_node_ff=40.0, tau_mirror_ns=2.5)
OVERDRIVES = (10, 20, 50, 100, 200)


def synthetic(circuit, parameters, overdrives=OVERDRIVES):
    return {overdrive: model.delay_ns(circuit, parameters, overdrive) for overdrive in overdrives}


class PairLaw(unittest.TestCase):
    def test_three_quarters_at_the_threshold(self):
        first, second = model.currents(TYPICAL, TYPICAL.threshold_mv)
        self.assertAlmostEqual(first / second, 3.0, places=6)
        self.assertAlmostEqual(first + second, TYPICAL.tail_ua, places=9)

    def test_net_current_grows_and_saturates_at_the_tail(self):
        nets = [model.net_current_ua(TYPICAL, overdrive) for overdrive in (0, 10, 50, 200, 2000)]
        self.assertAlmostEqual(nets[0], 0.0, places=6)
        self.assertEqual(nets, sorted(nets))
        self.assertAlmostEqual(nets[-1], TYPICAL.tail_ua, places=3)

    def test_weak_inversion_limit_is_the_tanh_law(self):
        scaled = 2.0
        self.assertAlmostEqual(model.share(scaled, 1e-14), 1 / (1 + math.exp(-scaled)), places=6)

    def test_strong_inversion_limit_is_the_square_law(self):
        # I1 - I2 = Ib u sqrt(2 - u^2), u being the input over the input that steers all of Ib
        circuit = Exit(60.0, 700.0, 100.0, 27.0, 0.02)
        u_threshold = math.sqrt(1 - math.sqrt(0.75))
        overdrive = 0.5 / u_threshold * 100 - 100
        first, second = model.currents(circuit, 100 + overdrive)
        self.assertAlmostEqual((first - second) / 60.0, 0.5 * math.sqrt(2 - 0.25), places=3)

    def test_threshold_out_of_reach_fails(self):
        with self.assertRaises(DelayModelError):
            model.inversion_at_threshold(Exit(60.0, 700.0, 30.0, 27.0, 1.3))


class Delay(unittest.TestCase):
    def test_falls_with_overdrive_and_stays_above_the_fixed_part(self):
        delays = [model.delay_ns(TYPICAL, KNOWN, overdrive) for overdrive in OVERDRIVES]
        self.assertEqual(delays, sorted(delays, reverse=True))
        self.assertGreater(delays[-1], KNOWN.t_fixed_ns)

    def test_slew_term_by_hand(self):
        # with a short mirror the output charges at once: t = C VTRIP / I_net + tau
        fast = Parameters(0.0, 40.0, 1e-4)
        net = model.net_current_ua(TYPICAL, 200)
        expected = 40.0 * 700.0 / net / 1000
        self.assertAlmostEqual(model.slew_time_ns(TYPICAL, fast, 200), expected + 1e-4, places=4)

    def test_mirror_term_by_hand(self):
        first, second = model.currents(TYPICAL, 150)
        rest = model.currents(TYPICAL, -75)[1]
        expected = 2.5 * math.log(3 * (rest - second) / (first - 3 * second))
        self.assertAlmostEqual(model.mirror_time_ns(TYPICAL, KNOWN, 50, -75), expected, places=9)

    def test_far_side_start_is_the_slower(self):
        centre = model.mirror_time_ns(TYPICAL, KNOWN, 50, 0.0)
        side = model.mirror_time_ns(TYPICAL, KNOWN, 50, -75.0)
        self.assertGreater(side, centre)
        slew = model.slew_time_ns(TYPICAL, KNOWN, 50)
        self.assertAlmostEqual(model.delay_ns(TYPICAL, KNOWN, 50), KNOWN.t_fixed_ns + side + slew, places=9)

    def test_less_tail_current_is_slower(self):
        self.assertGreater(model.delay_ns(SLOW, KNOWN, 50), model.delay_ns(TYPICAL, KNOWN, 50))

    def test_bad_inputs_fail(self):
        for circuit, parameters, overdrive in [
                (TYPICAL, KNOWN, math.nan), (TYPICAL, KNOWN, 0), (TYPICAL, KNOWN, -10),
                (Exit(math.nan, 700.0, 100.0, 27.0, 1.3), KNOWN, 50),
                (Exit(60.0, 700.0, -100.0, 27.0, 1.3), KNOWN, 50),
                (TYPICAL, Parameters(3.5, math.nan, 2.5), 50), (TYPICAL, Parameters(3.5, 40.0, 0.0), 50)]:
            with self.subTest(circuit=circuit, parameters=parameters, overdrive=overdrive):
                with self.assertRaises(DelayModelError):
                    model.delay_ns(circuit, parameters, overdrive)


class Fit(unittest.TestCase):
    def check_known(self, circuit, fitted_at):
        points = synthetic(circuit, KNOWN)
        found = model.fit(circuit, {overdrive: points[overdrive] for overdrive in fitted_at})
        self.assertAlmostEqual(found.t_fixed_ns, KNOWN.t_fixed_ns, delta=0.01)
        self.assertAlmostEqual(found.c_node_ff, KNOWN.c_node_ff, delta=0.2)
        self.assertAlmostEqual(found.tau_mirror_ns, KNOWN.tau_mirror_ns, delta=0.01)
        for overdrive, error in model.errors_ns(circuit, found, points).items():
            self.assertLess(abs(error), 1e-3, overdrive)

    def test_known_parameters_come_back_from_three_points(self):
        self.check_known(TYPICAL, (20, 50, 100))
        self.check_known(SLOW, (20, 50, 100))

    def test_known_parameters_come_back_from_every_point(self):
        self.check_known(TYPICAL, OVERDRIVES)

    def test_doubled_capacitance_is_told_apart(self):
        doubled = Parameters(KNOWN.t_fixed_ns, 2 * KNOWN.c_node_ff, KNOWN.tau_mirror_ns)
        found = model.fit(TYPICAL, synthetic(TYPICAL, doubled, (20, 50, 100)))
        self.assertAlmostEqual(found.c_node_ff / KNOWN.c_node_ff, 2.0, delta=0.02)

    def test_other_corner_circuit_gives_other_parameters(self):
        # the slow corner's delays fitted with the typical corner's circuit must not give back KNOWN
        found = model.fit(TYPICAL, synthetic(SLOW, KNOWN, (20, 50, 100)))
        self.assertGreater(abs(found.c_node_ff - KNOWN.c_node_ff) + abs(found.tau_mirror_ns - KNOWN.tau_mirror_ns), 1.0)

    def test_vanishing_slew_term_still_fits(self):
        # upper exit at tt from the delay sweep of commit abf106a, whose best fit drives C_node towards zero
        circuit = Exit(tail_ua=60.2, vtrip_mv=693.6, threshold_mv=99.0, temperature_c=27.0, slope=1.3)
        points = {20: 11.3382, 50: 9.6146, 100: 8.4632}
        found = model.fit(circuit, points)
        self.assertLess(found.c_node_ff, 1.0)
        for overdrive, error in model.errors_ns(circuit, found, points).items():
            self.assertLess(abs(error), 0.1, overdrive)

    def test_missing_or_garbled_points_fail(self):
        points = synthetic(TYPICAL, KNOWN, (20, 50, 100))
        for broken in [{20: points[20], 50: points[50]}, {**points, 100: math.nan}, {**points, 100: math.inf},
                       {**points, math.nan: 7.0}, {**points, 100: -1.0}, {**points, 100: None}, {}]:
            with self.subTest(points=broken):
                with self.assertRaises(DelayModelError):
                    model.fit(TYPICAL, broken)


class Errors(unittest.TestCase):
    def test_sign_is_model_less_transistors(self):
        points = synthetic(TYPICAL, KNOWN, (50,))
        errors = model.errors_ns(TYPICAL, KNOWN, {50: points[50] - 0.25})
        self.assertAlmostEqual(errors[50], 0.25, places=9)

    def test_worst_in_both_orders(self):
        self.assertEqual(model.worst({10: -0.3, 200: 0.1}), (10, -0.3))
        self.assertEqual(model.worst({200: 0.1, 10: -0.3}), (10, -0.3))
        self.assertEqual(model.worst({10: 0.1, 200: -0.3}), (200, -0.3))
        self.assertEqual(model.worst({200: -0.3, 10: 0.1}), (200, -0.3))

    def test_worst_of_nothing_fails(self):
        with self.assertRaises(DelayModelError):
            model.worst({})


if __name__ == "__main__":
    unittest.main()
