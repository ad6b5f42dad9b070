import os
import shutil
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from cuadra_window import block_core
from cuadra_window.waves import MeasureError

from .printed import run_post

SUPPLY = 1.8
REFERENCE = 1.1
NS = 1e-9

# the sequence of the testbench, in volts of INP - INN
SEQUENCE = (0.0, 0.04, 0.16, 0.25, 0.04, -0.04, -0.16, -0.25, -0.04, 0.16, -0.16, 0.04, 0.0)


SEGMENT = 300 * NS


def ideal(number, vid):
    return (SUPPLY if vid > 0.1 else 0.1), (SUPPLY if vid < -0.1 else 0.1)


def transient(sequence=SEQUENCE, outputs=ideal):
    """Rows of time, INP, INN, UP, DN and VDD, sampled every 10 ns, with outputs settled at once."""
    rows = []
    for number, vid in enumerate(sequence):
        up, down = outputs(number, vid)
        for step in range(round(SEGMENT / (10 * NS))):
            rows.append([number * SEGMENT + step * 10 * NS, REFERENCE + vid, REFERENCE, up, down, SUPPLY])
    return rows


def sweep(upper=0.1, lower=-0.1):
    rows = []
    for step in range(501):
        vid = -0.25 + step * 1e-3
        up = SUPPLY if vid > upper else 0.1
        down = SUPPLY if vid < lower else 0.1
        rows.append([REFERENCE + vid, REFERENCE + vid, REFERENCE, up, down, SUPPLY])
    return rows


def write(path, scale, rows):
    lines = [f"{scale} v(inp) v(inn) v(up) v(dn) v(vdd)"]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


class Core(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def files(self, rows=None, dc=None):
        write(self.folder / "core_tran.txt", "time", transient() if rows is None else rows)
        write(self.folder / "core_dc.txt", "v-sweep", sweep() if dc is None else dc)

    def run_post(self):
        return run_post(block_core.main, self.folder)

    def test_right_outputs_give_no_error(self):
        self.files()
        status, figures = self.run_post()
        self.assertEqual(status, 0)
        self.assertEqual(figures["errors"], 0)
        self.assertEqual(figures["points"], 13)

    def test_swapped_outputs_are_errors(self):
        # every point beyond an edge reads the wrong side, the inside ones stay right
        self.files(transient(outputs=lambda number, vid: tuple(reversed(ideal(number, vid)))))
        status, figures = self.run_post()
        self.assertEqual(status, 0)
        self.assertEqual(figures["errors"], 6)

    def test_output_stuck_high_is_an_error_at_each_point(self):
        # UP high throughout is wrong at the ten points not above the band
        self.files(transient(outputs=lambda number, vid: (SUPPLY, ideal(number, vid)[1])))
        _, figures = self.run_post()
        self.assertEqual(figures["errors"], 10)

    def test_each_point_is_judged_at_its_end(self):
        # UP rises 260 ns into each point above the band, after the 250 ns of settling
        rows = transient()
        for row in rows:
            number = int(row[0] / SEGMENT + 1e-9)
            if SEQUENCE[number] > 0.1 and row[0] - number * SEGMENT < 260 * NS:
                row[3] = 0.1
        self.files(rows)
        _, figures = self.run_post()
        self.assertEqual(figures["errors"], 0)
        settled = block_core.points(block_core.read_table(self.folder / "core_tran.txt"))
        self.assertAlmostEqual(settled[2].time / NS, 890, delta=1e-6)

    def test_edges_of_the_sweep_and_their_sign(self):
        self.files(dc=sweep(upper=0.087, lower=-0.113))
        _, figures = self.run_post()
        self.assertAlmostEqual(figures["upper_edge_mv"], 87, delta=1)
        self.assertAlmostEqual(figures["lower_edge_mv"], -113, delta=1)

    def test_highest_level_inside_an_edge_in_both_orders(self):
        # the +40 mV point comes at numbers 1, 4 and 11
        for first, second in ((0.2, 0.5), (0.5, 0.2)):
            def outputs(number, vid):
                up, down = ideal(number, vid)
                return {1: first, 4: second}.get(number, up), down

            self.files(transient(outputs=outputs))
            _, figures = self.run_post()
            self.assertAlmostEqual(figures["up_inside_v"], 0.5, places=6)

    def test_lowest_level_beyond_an_edge_in_both_orders(self):
        # the -160 mV point comes at numbers 6 and 10
        for first, second in ((1.2, 1.6), (1.6, 1.2)):
            def outputs(number, vid):
                up, down = ideal(number, vid)
                return up, {6: first, 10: second}.get(number, down)

            self.files(transient(outputs=outputs))
            _, figures = self.run_post()
            self.assertAlmostEqual(figures["dn_beyond_v"], 1.2, places=6)

    def test_missing_file_fails(self):
        write(self.folder / "core_dc.txt", "v-sweep", sweep())
        status, figures = self.run_post()
        self.assertNotEqual(status, 0)
        self.assertNotIn("errors", figures)

    def test_garbled_file_fails(self):
        self.files()
        path = self.folder / "core_tran.txt"
        path.write_text(path.read_text().replace("e-07", "x-07", 1))
        status, figures = self.run_post()
        self.assertNotEqual(status, 0)
        self.assertNotIn("errors", figures)

    def test_sweep_without_an_edge_fails(self):
        self.files(dc=sweep(upper=1.0))
        status, figures = self.run_post()
        self.assertNotEqual(status, 0)
        self.assertNotIn("errors", figures)

    def test_sequence_without_the_lower_side_fails(self):
        self.files(transient(sequence=(0.0, 0.16, 0.04, 0.0)))
        status, figures = self.run_post()
        self.assertNotEqual(status, 0)
        self.assertNotIn("errors", figures)

    def test_point_next_to_an_edge_fails(self):
        self.files(transient(sequence=SEQUENCE + (0.09,)))
        with self.assertRaises(MeasureError):
            block_core.points(block_core.read_table(self.folder / "core_tran.txt"))

    def test_no_run_folder_fails(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": ""}):
            self.assertNotEqual(block_core.main(), 0)


if __name__ == "__main__":
    unittest.main()
