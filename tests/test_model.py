import math
import unittest
from pathlib import Path

from cuadra_window import model, model_bench
from cuadra_window.model import Device, ModelError
from cuadra_window.model_bench import BenchError

CASES = Path(__file__).parent / "cases"
UT = model.thermal_voltage(27)


def device(i_spec=2e-6, vt=0.45, n=1.3, lam=0.0):
    return Device(i_spec, vt, n, lam, UT)


class PairLaw(unittest.TestCase):
    def test_weak_inversion_edge_is_n_ut_ln_m(self):
        edge = model.edge_voltage(device(i_spec=1.0), 1e-9, 3, 0.5, 0.5)
        self.assertAlmostEqual(edge, 1.3 * UT * math.log(3), delta=1e-5)

    def test_strong_inversion_edge_grows_with_root_of_tail(self):
        law = device(i_spec=1e-9)
        ratio = model.edge_voltage(law, 4e-4, 3, 0.5, 0.5) / model.edge_voltage(law, 1e-4, 3, 0.5, 0.5)
        self.assertAlmostEqual(ratio, 2.0, delta=0.02)

    def test_gate_voltage_inverts_current(self):
        law = device(lam=0.05)
        self.assertAlmostEqual(law.current(law.gate_voltage(3e-5, 0.4), 0.4), 3e-5, delta=1e-12)

    def test_heavier_drain_needs_less_gate(self):
        law = device(lam=0.05)
        self.assertLess(law.gate_voltage(3e-5, 0.6), law.gate_voltage(3e-5, 0.3))

    def test_no_gate_voltage_for_no_current(self):
        with self.assertRaises(ModelError):
            device().gate_voltage(0.0, 0.5)


class Loop(unittest.TestCase):
    def test_loop_tail_puts_edge_at_window(self):
        law = device()
        tail = model.loop_tail(law, 0.1, 3, 0.5, 0.4)
        self.assertAlmostEqual(model.edge_voltage(law, tail, 3, 0.5, 0.4), 0.1, delta=1e-9)

    def test_window_below_weak_inversion_limit_fails(self):
        with self.assertRaises(ModelError):
            model.loop_tail(device(), 0.02, 3, 0.5, 0.5)

    def test_balance_ratio_reads_each_current_the_right_way(self):
        self.assertAlmostEqual(model.balance_ratio(3.0, 1.0, 1.0, 1.0, 1.0, 1.0), 3.0)
        self.assertAlmostEqual(model.balance_ratio(3.0, 1.0, 1.0, 1.0, 1.1, 1.0), 3.0 / 1.1)
        self.assertAlmostEqual(model.balance_ratio(3.0, 1.0, 1.1, 1.0, 1.0, 1.0), 3.3)
        self.assertAlmostEqual(model.balance_ratio(6.0, 2.0, 1.0, 1.0, 1.0, 1.0), 3.0)

    def edge(self, **changes):
        replica = device()
        main = Device(5 * replica.i_spec, replica.vt, replica.n, replica.lam, UT)
        values = dict(window=0.1, replica=replica, replica_ratio=3.0, replica_ratio_at_trip=3.0, replica_vds=(0.5, 0.5),
                      main=main, main_at_window_cm=main, main_ratio=3.0, main_vds=(0.5, 0.5), main_vds_at_window_cm=(0.5, 0.5),
                      tail_ratio=5.0, tail_units=5.0)
        values.update(changes)
        return model.Edge(**values)

    def test_matched_copy_trips_at_window(self):
        magnitude, tail = model.threshold(self.edge())
        self.assertAlmostEqual(magnitude, 0.1, delta=1e-9)
        self.assertAlmostEqual(tail, 5 * model.loop_tail(device(), 0.1, 3, 0.5, 0.5), delta=1e-15)

    def test_more_main_tail_widens_threshold(self):
        magnitude, _ = model.threshold(self.edge(tail_ratio=5.5))
        self.assertGreater(magnitude, 0.101)

    def test_terms_add_up_to_threshold(self):
        edge = self.edge(tail_ratio=5.2, replica_ratio=2.9, main_ratio=3.05, replica_ratio_at_trip=2.95,
                         main=Device(1.1e-5, 0.46, 1.35, 0.02, UT))
        magnitude, _ = model.threshold(edge)
        terms = model.terms(edge)
        self.assertAlmostEqual(sum(terms.values()), magnitude - 0.1, delta=1e-12)
        self.assertAlmostEqual(terms["device"], 0.0, delta=1e-12)
        self.assertGreater(terms["tail"], 0)
        # the replica balancing at a lower ratio than the core asks for more tail
        self.assertGreater(terms["ratio"], 0)


class Fit(unittest.TestCase):
    def test_fit_recovers_parameters(self):
        law = device(i_spec=1.7e-6, vt=0.41, n=1.22, lam=0.04)
        points = [(0.3 + 0.003 * step, vds, law.current(0.3 + 0.003 * step, vds)) for step in range(80) for vds in (0.3, 0.6)]
        fitted, error = model.fit_device(points, UT)
        self.assertLess(error, 1e-6)
        self.assertAlmostEqual(fitted.n, 1.22, delta=1e-4)
        self.assertAlmostEqual(fitted.vt, 0.41, delta=1e-4)
        self.assertAlmostEqual(fitted.i_spec / 1.7e-6, 1.0, delta=1e-3)

    def test_too_few_points_fail(self):
        with self.assertRaises(ModelError):
            model.fit_device([(0.5, 0.5, 1e-6)] * 3, UT)

    def test_nan_point_fails(self):
        points = [(0.3 + 0.01 * step, 0.5, 1e-6 * (step + 1)) for step in range(20)] + [(float("nan"), 0.5, 1e-6)]
        with self.assertRaises(ModelError):
            model.fit_device(points, UT)


class Netlist(unittest.TestCase):
    def setUp(self):
        self.found = model_bench.groups((CASES / "model_cells.spice").read_text())

    def test_roles_by_connection(self):
        self.assertEqual(len(self.found["pair"]), 2)
        self.assertEqual(len(self.found["n7"]), 3)
        self.assertEqual(len(self.found["nr7"]), 3)
        self.assertEqual(len(self.found["p3"]), 1)

    def test_masters_found_on_the_shifted_gates(self):
        self.assertEqual([device.terminals for device in self.found["p1"]], [("D1", "G1", "VDD", "VDD")])
        self.assertEqual([device.terminals for device in self.found["pr2"]], [("RD2", "RG2", "VDD", "VDD")])
        self.assertEqual(self.found["p5"][0].terminals[1], "G2")

    def test_diode_masters_are_no_longer_found(self):
        text = (CASES / "model_cells.spice").read_text().replace("X4 d1 g1 VDD", "X4 d1 d1 VDD")
        with self.assertRaises(BenchError):
            model_bench.groups(text)

    def test_first_definition_wins(self):
        self.assertEqual(len(self.found["replica_tail"]), 1)
        self.assertEqual(len(self.found["tail"]), 2)

    def test_continuation_line_kept(self):
        self.assertIn("ad=1", self.found["replica_pair"][0].parameters)

    def test_twin_line_keeps_terminal_order(self):
        swapped = self.found["pair"][0]
        line = swapped.line("xt", {"TAIL": "s", "INP": "g", "D1": "d", "VSS": "b"})
        self.assertTrue(line.startswith("xt s g d b sky130_fd_pr__nfet_01v8_lvt"))

    def test_missing_role_fails(self):
        text = (CASES / "model_cells.spice").read_text().replace("X13 VSS g5 UP", "X13 VSS VSS UP")
        text = text.replace("X14 UP g5", "X14 UP VSS").replace("X15 UP g5", "X15 UP VSS")
        with self.assertRaises(BenchError):
            model_bench.groups(text)

    def test_missing_block_fails(self):
        with self.assertRaises(BenchError):
            model_bench.groups(".subckt wc_core VDD\n.ends\n")


class Output(unittest.TestCase):
    def test_printed_reads_numbers_only(self):
        values = model_bench.printed("upper_p1 = 1.5e-05\nthr_upper_mv = -9.9e+01\nnote = high\nx = 1.2.3\n")
        self.assertEqual(values, {"upper_p1": 1.5e-05, "thr_upper_mv": -99.0})

    def test_missing_threshold_fails(self):
        with self.assertRaises(BenchError):
            model_bench.transistor_threshold({"thr_upper_mv": 99.0}, "lower")

    def test_missing_operating_point_fails(self):
        with self.assertRaises(BenchError):
            model_bench.operating_points({"upper_vdd": 1.8})

    def test_worst_error_in_both_orders(self):
        simulated = {"upper": 99.0, "lower": -99.0}
        self.assertAlmostEqual(model_bench.worst_error({"upper": 101.0, "lower": -99.5}, simulated), 2.0)
        self.assertAlmostEqual(model_bench.worst_error({"upper": 99.5, "lower": -101.0}, simulated), 2.0)

    def test_swapped_edge_sign_counts(self):
        self.assertAlmostEqual(model_bench.worst_error({"upper": 99.0, "lower": 99.0}, {"upper": 99.0, "lower": -99.0}), 198.0)

    def test_edges_must_agree(self):
        with self.assertRaises(BenchError):
            model_bench.worst_error({"upper": 99.0}, {"upper": 99.0, "lower": -99.0})
