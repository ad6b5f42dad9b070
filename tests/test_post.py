import io
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path
from unittest import mock

from cuadra_window import post
from cuadra_window.waves import MeasureError, read_table
from tests import test_flags

ROOT = Path(__file__).resolve().parents[1]
US = 1e-6
CASES = Path(__file__).resolve().parent / "cases"


def write(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_table(path, table):
    write(path, table.names, list(zip(*(table.columns[name] for name in table.names))))


def loop_files(folder):
    # one pole at 1 kHz, gain 1000: unity near 1 MHz with 90 degrees
    frequencies = [10 ** (index / 20) for index in range(181)]
    rows = []
    for frequency in frequencies:
        value = 1000 / (1 + 1j * frequency / 1e3)
        rows.append([frequency, value.real, value.imag])
    write(folder / "loop_ac.txt", ["frequency", "lg", "lg"], rows)

    rows = []
    for index in range(2001):
        time = index * 10e-9
        drive = 0.11 if time > 5e-6 else 0.10
        response = 0.6 + (0.02 * (1 - math.exp(-(time - 5e-6) / 1e-6)) if time > 5e-6 else 0.0)
        rows.append([time, drive, response])
    write(folder / "loop_tran.txt", ["time", "v(wid)", "v(vtg)"], rows)


class Post(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def run_post(self, bench):
        output = io.StringIO()
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": str(self.folder)}), redirect_stdout(output):
            status = post.main([bench])
        return status, output.getvalue()

    def test_loop_figures(self):
        loop_files(self.folder)
        status, output = self.run_post("loop")
        self.assertEqual(status, 0)
        figures = dict(line.split(" = ") for line in output.splitlines())
        self.assertAlmostEqual(float(figures["pm_deg"]), 90.06, delta=0.1)
        self.assertAlmostEqual(float(figures["ugf_mhz"]), 1.0, delta=0.01)
        # settles over the last 10 % of a 15 us segment, so the tail mean sits 0.2 % below the final value
        self.assertAlmostEqual(float(figures["settle_us"]), math.log(100), delta=0.1)

    def test_function_figures(self):
        # one INBAND runt of 0.5 ns at 7.8 us, where the input jumps from +150 mV to -150 mV
        table = test_flags.full_sequence(runt=(7.8004 * US, 7.8009 * US))
        write_table(self.folder / "function.txt", table)
        status, output = self.run_post("function")
        self.assertEqual(status, 0, status)
        figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
        self.assertEqual(figures["flag_errors"], "1")
        self.assertAlmostEqual(float(figures["wrong_ns"]), 0.5, delta=0.02)
        # the input reaches 75 mV at 8.1005 us and INBAND rises at 8.11005 us
        self.assertAlmostEqual(float(figures["inband_entry_ns"]), 9.55, delta=0.01)
        # ABOVE falls 10 ns after IBIAS leaves at 2.2 us, all three are low at the second loss, and INBAND
        # falls 12 ns and 17 ns after the losses near the edges
        self.assertAlmostEqual(float(figures["bias_loss_ns"]), 17.0, delta=0.01)
        self.assertIn("bias loss at 10.2000 us, vid -86.0 mV, near the lower edge: flags low after 17.00 ns", output)
        self.assertIn("wrong from 7.8005 us for 0.50 ns, vid +15.0 mV, ABOVE:1 BELOW:0 INBAND:1", output)
        self.assertIn("INBAND high outside its region", output)
        self.assertEqual(output.count("wake at"), 5)

    def test_function_sequence_without_a_case_fails(self):
        write_table(self.folder / "function.txt", test_flags.full_sequence(skip="bias return below"))
        status, _ = self.run_post("function")
        self.assertIn("lacks bias return below", status)

    def test_startup_figures(self):
        ramp = test_flags.startup_table({("n118", "below"): [(2.5005 * US, 5.9005 * US)]}, wrong_low=True)
        ramp.columns["v(inband_p118)"] = [level if 0.3 * US <= time < 0.45 * US else 0.0
                                          for time, level in zip(ramp.scale, ramp.columns["v(vdd)"])]
        cold = test_flags.startup_table({("p75", "inband"): [(2.7005 * US, 0.0)]}, end=4.5 * US,
                                        supply=test_flags.Pwl((0.0, 1.8)),
                                        pd=test_flags.Pwl((0.0, 1.8), (0.5 * US, 1.8), (0.501 * US, 0.0)),
                                        pulse=(0.0, 0.5005 * US), default=((0.6 * US, 0.0),), wrong_low=True)
        write_table(self.folder / "startup.txt", ramp)
        write_table(self.folder / "startup_cold.txt", cold)
        status, output = self.run_post("startup")
        self.assertEqual(status, 0, status)
        figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
        self.assertAlmostEqual(float(figures["valid_us"]), 2.5005, delta=1e-3)
        self.assertAlmostEqual(float(figures["wake_us"]), 0.4, delta=1e-3)
        self.assertAlmostEqual(float(figures["cold_wake_us"]), 2.2, delta=1e-3)
        self.assertEqual(figures["false_flags"], "1")
        self.assertIn("ramp, p118: wrong from 0.2995 us for 150.00 ns", output)

    def test_ramp_figures(self):
        table = test_flags.ramp_table([("p75", "below", 0.3 * US, 0.35 * US, 0.3),
                                       ("n118", "inband", 0.5 * US, 0.51 * US, 1.0)])
        write_table(self.folder / "ramp.txt", table)
        status, output = self.run_post("ramp")
        self.assertEqual(status, 0, status)
        figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
        self.assertAlmostEqual(float(figures["peak_pct"]), 100.0, delta=1e-3)
        self.assertEqual(figures["false_flags"], "1")
        self.assertIn("n118: wrong from 0.4995 us for 10.00 ns", output)

    def test_startup_without_the_long_pd_record_fails(self):
        write_table(self.folder / "startup.txt", test_flags.startup_table({}))
        status, _ = self.run_post("startup")
        self.assertTrue(status.startswith("error: cannot read"), status)
        self.assertIn("startup_cold.txt", status)

    def test_missing_input_fails(self):
        for bench in post.BENCHES:
            status, _ = self.run_post(bench)
            self.assertIsInstance(status, str)
            self.assertTrue(status.startswith("error: cannot read"), status)

    def test_garbled_inputs_fail(self):
        for case, message in (("wrdata_short_row.txt", "values under"), ("wrdata_nan.txt", "not finite")):
            with self.assertRaises(MeasureError) as caught:
                read_table(CASES / case)
            self.assertIn(message, str(caught.exception))
        shutil.copy(CASES / "wrdata_short_row.txt", self.folder / "function.txt")
        status, _ = self.run_post("function")
        self.assertIn("values under", status)

    def test_empty_file_fails(self):
        (self.folder / "startup.txt").write_text("")
        status, _ = self.run_post("startup")
        self.assertIn("a header and at least two rows", status)

    def test_unknown_bench_and_missing_folder_fail(self):
        self.assertTrue(post.main(["threshold"]).startswith("error: usage"))
        with mock.patch.dict(os.environ, {}, clear=True):
            self.assertEqual(post.main(["loop"]), "error: SIGNOFF_DIR is not set")

    def test_command_exits_non_zero_with_a_message(self):
        environment = dict(os.environ, SIGNOFF_DIR=str(self.folder))
        done = subprocess.run([sys.executable, "-m", "cuadra_window.post", "loop"], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("error: cannot read", done.stderr)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
