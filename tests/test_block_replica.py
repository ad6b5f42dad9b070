import math
import tempfile
import unittest
from pathlib import Path

from cuadra_window import block_replica

from .printed import run_post

UA = 1e-6
STEP = 6e-6
EDGE = 1e-9
NAMES = ["time", "i(vmaster)", "v(x)", "v(vdd)", "i(vdd)", "i(vtail)"]


def rows(masters, highs, tail_ratios=None, supply_ratios=None, vdd=1.8):
    """A stepped sweep as the deck writes it: three samples a step, then a 1 ns edge."""
    tail_ratios = tail_ratios or [5.0] * len(masters)
    supply_ratios = supply_ratios or [2.25] * len(masters)
    table = []
    for index, (master, high, tail, supply) in enumerate(zip(masters, highs, tail_ratios, supply_ratios)):
        start = index * STEP
        x = 1.6 if high else 0.25
        for time in (start, start + STEP / 2, start + STEP - EDGE):
            table.append([time, master, x, vdd, -supply * master, -tail * master])
    return table


def write(folder, table, names=NAMES):
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in table]
    (folder / "replica.txt").write_text("\n".join(lines) + "\n")


def run(folder):
    return run_post(block_replica.main, folder)


MASTERS = [2 * UA, 4 * UA, 8 * UA, 16 * UA, 32 * UA]


class BlockReplicaTest(unittest.TestCase):
    def setUp(self):
        self.directory = tempfile.TemporaryDirectory()
        self.folder = Path(self.directory.name)

    def tearDown(self):
        self.directory.cleanup()

    def test_clean_sweep(self):
        write(self.folder, rows(MASTERS, [True, True, True, False, False]))
        status, figures = run(self.folder)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["balance_ua"], math.sqrt(8 * 16), places=3)
        self.assertEqual(figures["errors"], 0)
        self.assertEqual(figures["steps"], 5)

    def test_x_high_above_the_balance(self):
        write(self.folder, rows(MASTERS, [True, True, True, False, True]))
        status, figures = run(self.folder)
        self.assertEqual(status, 0)
        self.assertEqual(figures["errors"], 1)

    def test_x_low_below_the_balance(self):
        write(self.folder, rows(MASTERS, [False, True, True, False, False]))
        status, figures = run(self.folder)
        self.assertEqual(status, 0)
        self.assertEqual(figures["errors"], 1)

    def test_swapped_output_has_no_balance(self):
        write(self.folder, rows(MASTERS, [False, False, False, True, True]))
        status, figures = run(self.folder)
        self.assertNotEqual(status, 0)
        self.assertNotIn("errors", figures)

    def test_steps_near_the_balance_are_not_judged_on_x(self):
        # 10 uA lies within 1.3 of the balance (11.3 uA), so its level is free
        masters = [2 * UA, 4 * UA, 8 * UA, 10 * UA, 16 * UA, 32 * UA]
        write(self.folder, rows(masters, [True, True, True, False, True, False]))
        status, figures = run(self.folder)
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["balance_ua"], math.sqrt(80), places=3)
        self.assertEqual(figures["errors"], 1)

    def test_half_the_tail_current(self):
        write(self.folder, rows(MASTERS, [True, True, True, False, False], tail_ratios=[2.5] * 5))
        status, figures = run(self.folder)
        self.assertEqual(figures["errors"], 5)
        self.assertAlmostEqual(figures["tail_error_pct"], -50, places=3)

    def test_tail_current_of_the_wrong_sign(self):
        write(self.folder, rows(MASTERS, [True, True, True, False, False], tail_ratios=[-5.0] * 5))
        status, figures = run(self.folder)
        self.assertEqual(figures["errors"], 5)

    def test_replica_tail_judged_only_with_x_low(self):
        write(self.folder, rows(MASTERS, [True, True, True, False, False], supply_ratios=[1.0, 1.0, 1.0, 2.25, 4.5]))
        status, figures = run(self.folder)
        self.assertEqual(figures["errors"], 1)
        self.assertAlmostEqual(figures["replica_error_pct"], 100, places=3)

    def test_worst_tail_error_in_both_orders(self):
        for ratios in ([5.15, 4.75, 5, 5, 5], [5, 5, 5, 4.75, 5.15]):
            write(self.folder, rows(MASTERS, [True, True, True, False, False], tail_ratios=ratios))
            status, figures = run(self.folder)
            self.assertAlmostEqual(figures["tail_error_pct"], -5, places=3)
            self.assertEqual(figures["errors"], 0)

    def test_worst_replica_error_in_both_orders(self):
        for ratios in ([2.25, 2.25, 2.25, 2.3625, 2.025], [2.25, 2.25, 2.25, 2.025, 2.3625]):
            write(self.folder, rows(MASTERS, [True, True, True, False, False], supply_ratios=ratios))
            status, figures = run(self.folder)
            self.assertAlmostEqual(figures["replica_error_pct"], -10, places=3)

    def test_follower_sinks_counted_in_the_supply(self):
        write(self.folder, rows(MASTERS, [True, True, True, False, False], supply_ratios=[2.0] * 5))
        status, figures = run(self.folder)
        self.assertAlmostEqual(figures["replica_error_pct"], -100 / 9, places=3)
        self.assertEqual(figures["errors"], 0)

    def test_follower_sinks_at_twice_their_share(self):
        write(self.folder, rows(MASTERS, [True, True, True, False, False], supply_ratios=[2.5] * 5))
        status, figures = run(self.folder)
        self.assertAlmostEqual(figures["replica_error_pct"], 100 / 9, places=3)
        self.assertEqual(figures["errors"], 0)

    def test_half_the_supply(self):
        write(self.folder, rows(MASTERS, [True, True, True, False, False], supply_ratios=[1.125] * 5))
        status, figures = run(self.folder)
        self.assertAlmostEqual(figures["replica_error_pct"], -50, places=3)
        self.assertEqual(figures["errors"], 2)

    def test_sweep_that_ends_at_the_balance(self):
        write(self.folder, rows([2 * UA, 4 * UA, 8 * UA, 12 * UA], [True, True, True, False]))
        status, figures = run(self.folder)
        self.assertNotEqual(status, 0)
        self.assertNotIn("errors", figures)

    def test_missing_file(self):
        status, figures = run(self.folder)
        self.assertNotEqual(status, 0)
        self.assertNotIn("errors", figures)

    def test_garbled_file(self):
        write(self.folder, rows(MASTERS, [True, True, True, False, False]))
        text = (self.folder / "replica.txt").read_text().replace("e-06", "e-0x", 1)
        (self.folder / "replica.txt").write_text(text)
        status, figures = run(self.folder)
        self.assertNotEqual(status, 0)
        self.assertNotIn("errors", figures)

    def test_missing_column(self):
        table = [row[:5] for row in rows(MASTERS, [True, True, True, False, False])]
        write(self.folder, table, NAMES[:5])
        status, figures = run(self.folder)
        self.assertNotEqual(status, 0)
        self.assertNotIn("errors", figures)

    def test_single_step(self):
        write(self.folder, rows(MASTERS[:1], [True]))
        status, figures = run(self.folder)
        self.assertNotEqual(status, 0)


if __name__ == "__main__":
    unittest.main()
