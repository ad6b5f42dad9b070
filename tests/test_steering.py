import io
import os
import shutil
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path
from unittest import mock

from cuadra_window import post, steering
from cuadra_window.waves import MeasureError

UA = 1e-6


def write(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


class Share(unittest.TestCase):
    def test_known_split(self):
        self.assertAlmostEqual(steering.larger_share(9 * UA, 1 * UA), 0.9)
        self.assertAlmostEqual(steering.larger_share(5 * UA, 5 * UA), 0.5)

    def test_either_side_larger(self):
        self.assertEqual(steering.larger_share(3 * UA, 1 * UA), steering.larger_share(1 * UA, 3 * UA))
        self.assertAlmostEqual(steering.larger_share(1 * UA, 3 * UA), 0.75)

    def test_worst_point_in_both_orders(self):
        share, index = steering.worst_share([6 * UA, 9 * UA, 5 * UA], [4 * UA, 1 * UA, 5 * UA])
        self.assertAlmostEqual(share, 0.9)
        self.assertEqual(index, 1)
        share, index = steering.worst_share([5 * UA, 1 * UA, 6 * UA], [5 * UA, 9 * UA, 4 * UA])
        self.assertAlmostEqual(share, 0.9)
        self.assertEqual(index, 1)

    def test_no_tail_fails(self):
        with self.assertRaises(MeasureError):
            steering.larger_share(0.0, 0.0)
        with self.assertRaises(MeasureError):
            steering.larger_share(-1 * UA, 3 * UA)

    def test_unequal_or_empty_sweeps_fail(self):
        with self.assertRaises(MeasureError):
            steering.worst_share([1 * UA, 2 * UA], [1 * UA])
        with self.assertRaises(MeasureError):
            steering.worst_share([], [])


class Figures(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def run_post(self):
        output = io.StringIO()
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": str(self.folder)}), redirect_stdout(output):
            status = post.main(["steering"])
        return status, output.getvalue()

    def test_figures_at_the_worst_point(self):
        write(self.folder / "steering.txt", ["v-sweep", "xpx", "xpv", "master", "x_offset"],
              [[-0.15, 12 * UA, 3 * UA, 8 * UA, -0.10], [0.0, 2 * UA, 13 * UA, 19 * UA, 0.08],
               [0.15, 10 * UA, 5 * UA, 9 * UA, -0.05]])
        status, output = self.run_post()
        self.assertEqual(status, 0, status)
        figures = dict(line.split(" = ") for line in output.splitlines())
        self.assertAlmostEqual(float(figures["ea_share_pct"]), 86.6667, delta=1e-3)
        self.assertAlmostEqual(float(figures["xpv_ua"]), 13.0)
        self.assertAlmostEqual(float(figures["master_ua"]), 19.0)
        self.assertAlmostEqual(float(figures["x_offset_mv"]), 80.0)

    def test_missing_column_fails(self):
        write(self.folder / "steering.txt", ["v-sweep", "xpx", "master", "x_offset"],
              [[0.0, 12 * UA, 8 * UA, -0.1], [0.15, 12 * UA, 8 * UA, -0.1]])
        status, _ = self.run_post()
        self.assertIn("no column xpv", status)

    def test_missing_file_fails(self):
        status, _ = self.run_post()
        self.assertTrue(status.startswith("error: cannot read"), status)


if __name__ == "__main__":
    unittest.main()
