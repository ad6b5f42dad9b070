import importlib.util
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("run_tables", ROOT / "scripts/run_tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)

UPPER = {"name": "thr_upper", "min": 88, "max": 112, "unit": "mV"}
LOWER = {"name": "thr_lower", "min": -112, "max": -88, "unit": "mV"}


def write_values(folder, lines, header="row,where,value,unit,netlist"):
    path = Path(folder) / "spec" / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(header + "\n" + "\n".join(f"{row},{where},{value},mV,schematic" for row, where, value in lines) + "\n")


def write_log(folder, bench, run, figures):
    log = Path(folder) / "spec" / bench / run / "run.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text("Circuit: test\n" + "".join(f"{name} = {value:.10e}\n" for name, value in figures.items()))


class Values(unittest.TestCase):
    def test_rows_corners_and_parameters(self):
        with tempfile.TemporaryDirectory() as name:
            write_values(name, [("thr_upper", "ss_cold vcm=1.3 window_offset=-0.2", "154.0"), ("loop_pm", "tt", "70.05")])
            found = tables.values(name)
            self.assertEqual(found[0], ("thr_upper", "ss_cold", {"vcm": 1.3, "window_offset": -0.2}, 154.0))
            self.assertEqual(found[1], ("loop_pm", "tt", {}, 70.05))

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as name:
            with self.assertRaisesRegex(tables.RunError, "missing"):
                tables.values(name)

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as name:
            write_values(name, [("thr_upper", "tt", "100")], header="row,corner,value,unit,netlist")
            with self.assertRaisesRegex(tables.RunError, "no column where"):
                tables.values(name)

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as name:
            write_values(name, [("thr_upper", "tt", "nan")])
            with self.assertRaisesRegex(tables.RunError, "nan"):
                tables.values(name)
            write_values(name, [("thr_upper", "tt", "")])
            with self.assertRaisesRegex(tables.RunError, "no number"):
                tables.values(name)

    def test_log_figure_printed_once(self):
        with tempfile.TemporaryDirectory() as name:
            write_log(name, "delay", "tt", {"jump_below_ns": 11.3})
            log = Path(name) / "spec" / "delay" / "tt" / "run.log"
            self.assertEqual(tables.printed(log, "jump_below_ns"), 11.3)
            with self.assertRaisesRegex(tables.RunError, "no jump_above_ns"):
                tables.printed(log, "jump_above_ns")
            log.write_text(log.read_text() + "jump_below_ns = 12\n")
            with self.assertRaisesRegex(tables.RunError, "2 different"):
                tables.printed(log, "jump_below_ns")


class Worst(unittest.TestCase):
    def test_least_margin_in_both_orders(self):
        self.assertEqual(tables.worst(UPPER, [100, 111, 90]), 111)
        self.assertEqual(tables.worst(UPPER, [90, 111, 100]), 111)
        self.assertEqual(tables.worst(LOWER, [-89, -100, -110.5]), -89)
        self.assertEqual(tables.worst(LOWER, [-110.5, -100, -89]), -89)
        self.assertEqual(tables.worst({"name": "pm", "min": 50}, [72.4, 68.0]), 68.0)

    def test_no_value_fails(self):
        with self.assertRaises(tables.RunError):
            tables.worst(UPPER, [])


class Crossings(unittest.TestCase):
    def test_table_marks_misses_and_takes_the_worst_point(self):
        with tempfile.TemporaryDirectory() as name:
            rows = tables.rows_of("runs/corners.toml")
            lines = []
            for corner in ("sf_cold", "fs_cold"):
                for row in tables.CROSSING_ROWS:
                    limits = rows[row]
                    lines.append((row, corner, (limits["min"] + limits["max"]) / 2 if "max" in limits and "min" in limits
                                  else limits.get("min", 0) + 1 if "min" in limits else limits["max"] - 1))
            lines = [line for line in lines if not (line[0] == "thr_upper_cm" and line[1] == "fs_cold")]
            lines += [("thr_upper_cm", "fs_cold vcm=1.0", 101), ("thr_upper_cm", "fs_cold vcm=1.3", 154)]
            write_values(name, lines)
            text, misses = tables.crossings([name])
            self.assertEqual(misses, ["thr_upper_cm at fs_cold"])
            row = "\n".join(text).split("* - thr_upper_cm")[1].split("* -")[0]
            cells = [line.strip()[2:] for line in row.splitlines()[1:] if line.strip()]
            self.assertEqual(cells[1:], ["100.0", "154.0 (missed)"])
            self.assertIn("sf_cold (sf, 1.62 V, -40 C, passives high)", "\n".join(text))

    def test_missing_row_fails(self):
        with tempfile.TemporaryDirectory() as name:
            write_values(name, [("thr_upper", "sf_cold", 100)])
            with self.assertRaisesRegex(tables.RunError, "thr_lower has no value at sf_cold"):
                tables.crossings([name])


class Mismatch(unittest.TestCase):
    def write_run(self, name, upper, lower, sigmas):
        write_values(name, [("thr_upper_sigma", '"tt, sigma of 3 samples"', sigmas[0]),
                            ("thr_lower_sigma", '"tt, sigma of 3 samples"', sigmas[1])])
        for index, (high, low) in enumerate(zip(upper, lower), 1):
            write_log(name, "threshold", f"tt_sample_{index}", {"thr_upper_mv": high, "thr_lower_mv": low})

    def test_mean_sigma_and_worst(self):
        with tempfile.TemporaryDirectory() as name:
            self.write_run(name, [97, 101, 102], [-104, -99, -97], [7 ** 0.5, 13 ** 0.5])
            text = "\n".join(tables.mismatch([name])[0])
            upper = text.split("* - tt (tt, 1.8 V, 27 C)")[1].split("* -")[0]
            self.assertEqual([line.strip()[2:] for line in upper.splitlines()[1:] if line.strip()], ["upper", "3", "100.00", "2.65", "97.0", "<= 5 mV"])
            lower = text.split("* - tt (tt, 1.8 V, 27 C)")[2]
            self.assertEqual([line.strip()[2:] for line in lower.splitlines()[1:] if line.strip()], ["lower", "3", "-100.00", "3.61", "-104.0", "<= 5 mV"])

    def test_worst_in_both_orders(self):
        with tempfile.TemporaryDirectory() as name:
            self.write_run(name, [102, 101, 97], [-97, -99, -104], [7 ** 0.5, 13 ** 0.5])
            text = "\n".join(tables.mismatch([name])[0])
            self.assertIn("- 97.0", text)
            self.assertIn("- -104.0", text)

    def test_sigma_that_disagrees_with_signoff_fails(self):
        with tempfile.TemporaryDirectory() as name:
            self.write_run(name, [97, 101, 102], [-104, -99, -97], [2 * 7 ** 0.5, 13 ** 0.5])
            with self.assertRaisesRegex(tables.RunError, "sigma"):
                tables.mismatch([name])

    def test_missing_samples_fail(self):
        with tempfile.TemporaryDirectory() as name:
            write_values(name, [("thr_upper_sigma", "tt", 2.0)])
            with self.assertRaisesRegex(tables.RunError, "no sample"):
                tables.mismatch([name])


class DelaySweep(unittest.TestCase):
    def write_run(self, name, applied=None):
        lines = []
        for corner, base in (("tt", 10.0), ("fs_hot", 16.0)):
            for overdrive in tables.OVERDRIVES_MV:
                where = f"{corner} overdrive={overdrive / 1000:g}"
                lines += [("delay_upper", where, base + 100 / overdrive), ("delay_lower", where, base + 200 / overdrive)]
                level = applied if applied is not None else overdrive
                write_log(name, "delay", f"{corner}_overdrive_{overdrive / 1000:g}",
                          {"overdrive_upper_mv": level, "overdrive_lower_mv": level, "jump_below_ns": base + 1, "jump_above_ns": base + 2})
        write_values(name, lines)

    def test_edges_and_corners_land_in_their_columns(self):
        with tempfile.TemporaryDirectory() as name:
            self.write_run(name)
            text = "\n".join(tables.delay_sweep([name])[0])
            row = text.split("* - 10\n")[1].split("* -")[0]
            self.assertEqual([line.strip()[2:] for line in row.splitlines() if line.strip()], ["20.00", "30.00", "26.00", "36.00"])
            self.assertIn("* - fs_hot\n     - 17.00\n     - 18.00", text)

    def test_overdrive_not_applied_fails(self):
        with tempfile.TemporaryDirectory() as name:
            self.write_run(name, applied=50)
            with self.assertRaisesRegex(tables.RunError, "overdrive_upper_mv"):
                tables.delay_sweep([name])

    def test_missing_point_fails(self):
        with tempfile.TemporaryDirectory() as name:
            write_values(name, [("delay_upper", "tt overdrive=0.01", 20), ("delay_lower", "tt overdrive=0.01", 20)])
            with self.assertRaisesRegex(tables.RunError, "20 mV"):
                tables.delay_sweep([name])


class WindowCommonMode(unittest.TestCase):
    def test_offset_limit_is_interpolated_on_each_side(self):
        points = [(offset, 100 + 60 * offset) for offset in (-0.3, -0.1, 0, 0.1, 0.3)]
        below, above = tables.crossing_offset(points, UPPER)
        self.assertAlmostEqual(below, -0.2)
        self.assertAlmostEqual(above, 0.2)
        below, above = tables.crossing_offset(list(reversed(points)), UPPER)
        self.assertAlmostEqual(below, -0.2)
        self.assertAlmostEqual(above, 0.2)

    def test_no_point_outside_and_a_miss_at_zero(self):
        self.assertEqual(tables.crossing_offset([(-0.1, 101), (0, 100), (0.1, 99)], UPPER), (None, None))
        self.assertIsNone(tables.crossing_offset([(-0.1, 150), (0, 154), (0.1, 160)], UPPER))
        with self.assertRaisesRegex(tables.RunError, "zero offset"):
            tables.crossing_offset([(-0.1, 101), (0.1, 99)], UPPER)

    def write_runs(self, name, worse, sweep_corner):
        lines = []
        for corner in ("tt", "ss_cold"):
            shift = 11 if corner == worse else 1
            for vcm in (1.0, 1.1, 1.2, 1.3):
                where = f"{corner} vcm={vcm} window_offset={round(1.1 - vcm, 3):g}"
                lines += [("thr_upper", where, 100 + shift), ("thr_lower", where, -100 + shift)]
        for vcm in (1.0, 1.1):
            for offset in (-0.2, -0.1, 0, 0.1, 0.2):
                where = f"{sweep_corner} vcm={vcm} window_offset={offset:g}"
                lines += [("thr_upper", where, 100 + 100 * offset), ("thr_lower", where, -100 + 50 * offset)]
        write_values(name, lines)

    def test_sweep_at_the_worst_corner_in_both_orders(self):
        for worse in ("tt", "ss_cold"):
            with tempfile.TemporaryDirectory() as name:
                self.write_runs(name, worse, worse)
                text, misses = tables.window_cm([name])
                text = "\n".join(text)
                self.assertIn(f"largest fixed-window error is at {worse}", text)
                self.assertIn("from 120 mV below to 120 mV above INN", text)
                self.assertEqual(misses, [])

    def test_sweep_at_another_corner_fails(self):
        with tempfile.TemporaryDirectory() as name:
            self.write_runs(name, "ss_cold", "tt")
            with self.assertRaisesRegex(tables.RunError, "no offset sweep at ss_cold"):
                tables.window_cm([name])


class Section(unittest.TestCase):
    def test_lines_between_markers_are_replaced(self):
        text = "Intro\n\n.. crossings: written by scripts/run_tables.py\n\nold\n\n.. end of crossings\nAfter\n"
        result = tables.section(text, "crossings", ["new"])
        self.assertEqual(result, "Intro\n\n.. crossings: written by scripts/run_tables.py\n\nnew\n\n.. end of crossings\nAfter\n")

    def test_missing_marker_fails(self):
        with self.assertRaisesRegex(tables.RunError, "markers"):
            tables.section("Intro\n.. end of crossings\n", "crossings", ["new"])


if __name__ == "__main__":
    unittest.main()
