import importlib.util
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("results_table", ROOT / "scripts/results_table.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)

ROWS = [{"name": "delay_upper", "max": 20, "unit": "ns"},
        {"name": "thr_lower", "min": -112, "max": -88, "unit": "mV"},
        {"name": "thr_upper_sigma", "max": 5, "unit": "mV", "samples": 50, "statistic": "sigma"},
        {"name": "supply_current", "max": 300, "unit": "uA", "corners": ["tt"]}]


def values_file(folder, lines):
    (folder / "spec").mkdir()
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))


class Results(unittest.TestCase):
    def test_worst_value_of_each_corner_in_either_order(self):
        for order in ([12.5, 21.0], [21.0, 12.5]):
            with tempfile.TemporaryDirectory() as name:
                values_file(Path(name), [f"delay_upper,ss_hot,{value},ns,schematic" for value in order]
                            + ["delay_upper,tt,8.0,ns,schematic"])
                line = results.table(ROWS[:1], results.figures(Path(name)))[2]
                cells = [cell.strip() for cell in line.split("|")[1:-1]]
                self.assertEqual(cells[2], "8")
                self.assertEqual(cells[4], "21 (missed)")
                self.assertEqual(cells[3], "not run")

    def test_own_schematic_bench_is_named_as_schematic(self):
        rows = [{"name": "levelshift_replica_pm", "figure": "levelshift.replica_pm_deg", "min": 45, "unit": "deg"},
                {"name": "levelshift_replica_pm_schematic", "figure": "levelshift_schematic.replica_pm_deg", "min": 45, "unit": "deg"}]
        with tempfile.TemporaryDirectory() as name:
            values_file(Path(name), ["levelshift_replica_pm,tt,56.9,deg,schematic", "levelshift_replica_pm_schematic,tt,55.2,deg,schematic"])
            lines = results.table(rows, results.figures(Path(name)), drawn=["wc_core", "wc_replica"])
            self.assertTrue(lines[2].endswith("| wc_core, wc_replica extracted |"))
            self.assertIn("| schematic, wc_core and wc_replica with estimated wire loads |", lines[3])
            self.assertNotIn("extracted", lines[3])

    def test_two_sided_worst_is_the_nearest_bar(self):
        with tempfile.TemporaryDirectory() as name:
            values_file(Path(name), ["thr_lower,tt vcm=1.0,-90.0,mV,schematic", "thr_lower,tt vcm=1.3,-109.0,mV,schematic"])
            line = results.table(ROWS[1:2], results.figures(Path(name)))[2]
            self.assertEqual([cell.strip() for cell in line.split("|")[1:-1]][2], "-90")

    def test_sampled_and_typical_rows_leave_other_corners_blank(self):
        with tempfile.TemporaryDirectory() as name:
            values_file(Path(name), ["thr_upper_sigma,\"tt, sigma of 50 samples\",3.6,mV,schematic",
                                     "supply_current,tt,276.0,uA,schematic"])
            lines = results.table(ROWS[2:], results.figures(Path(name)))
            for line in lines[2:]:
                cells = [cell.strip() for cell in line.split("|")[1:-1]]
                self.assertEqual(cells[3:7], ["", "", "", ""])
            self.assertIn("sigma of 50 samples", lines[2])
            self.assertIn("| 3.6 |", lines[2])

    def test_every_sample_row_shows_the_worst_sample_in_either_order(self):
        row = [{"name": "startup_samples", "max": 3, "unit": "us", "samples": 30, "corners": ["tt"]}]
        for order in ([1.9, 2.4], [2.4, 1.9]):
            with tempfile.TemporaryDirectory() as name:
                values_file(Path(name), [f"startup_samples,tt sample {number},{value},,schematic"
                                         for number, value in enumerate(order, 1)])
                line = results.table(row, results.figures(Path(name)))[2]
                self.assertIn("worst of 30 samples", line)
                self.assertIn("| 2.4 |", line)

    def test_extracted_blocks_are_named(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            values_file(folder, ["delay_upper,tt,8.0,ns,schematic"])
            (folder / "netlists" / "kit").mkdir(parents=True)
            for file in ("wc_out.spice", "wc_core.spice", "wc_ea.schematic.spice"):
                (folder / "netlists" / file).touch()
            drawn = results.extracted_blocks(folder)
            self.assertEqual(drawn, ["wc_core", "wc_out"])
            line = results.table(ROWS[:1], results.figures(folder), drawn)[2]
            self.assertEqual(line.split("|")[-2].strip(), "wc_core, wc_out extracted")
            self.assertEqual(results.table(ROWS[:1], results.figures(folder))[2].split("|")[-2].strip(), "schematic")

    def test_run_without_netlists_fails(self):
        with tempfile.TemporaryDirectory() as name:
            with self.assertRaisesRegex(results.RunError, "netlists is missing"):
                results.extracted_blocks(Path(name))

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as name:
            with self.assertRaisesRegex(results.RunError, "missing"):
                results.figures(Path(name))

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as name:
            values_file(Path(name), ["delay_upper,tt,fast,ns,schematic"])
            with self.assertRaisesRegex(results.RunError, "without a number"):
                results.figures(Path(name))


class Datasheet(unittest.TestCase):
    def cells(self, lines, index):
        rows = [[]]
        for line in lines[3:]:
            if line.startswith("   * - "):
                rows.append([line[7:]])
            else:
                rows[-1].append(line[7:])
        return rows[2:][index]

    def test_minimum_typical_and_maximum_in_either_order(self):
        for order in ([-90.0, -109.0], [-109.0, -90.0]):
            with tempfile.TemporaryDirectory() as name:
                values_file(Path(name), [f"thr_lower,ss_cold,{value},mV,schematic" for value in order]
                            + ["thr_lower,tt,-99.0,mV,schematic"])
                row = dict(ROWS[1], figure="threshold.thr_lower_mv", about="lower threshold")
                cells = self.cells(results.characteristics([row], results.figures(Path(name)), ["wc_core"]), -1)
                self.assertEqual(cells[:5], ["thr_lower", "lower threshold", "-109", "-99", "-90"])
                self.assertEqual(cells[6], "transistors (wc_core extracted)")

    def test_every_sample_row_gives_its_worst_on_the_side_of_its_limit(self):
        with tempfile.TemporaryDirectory() as name:
            values_file(Path(name), ["supply_samples,tt,290.1,uA,schematic"])
            row = {"name": "supply_samples", "max": 300, "unit": "uA", "samples": 30, "figure": "supply.idd_ua"}
            cells = self.cells(results.characteristics([row], results.figures(Path(name))), -1)
            self.assertEqual(cells[2:5], ["", "", "290.1"])

    def test_miss_is_marked_and_model_rows_named(self):
        with tempfile.TemporaryDirectory() as name:
            values_file(Path(name), ["model_error,tt,3.5,mV,schematic"])
            row = {"name": "model_error", "max": 3, "unit": "mV", "figure": "model.thr_error_mv"}
            cells = self.cells(results.characteristics([row], results.figures(Path(name))), -1)
            self.assertEqual(cells[0], "model_error (missed)")
            self.assertTrue(cells[6].startswith("model against transistors"))

    def test_row_without_figures_is_not_run(self):
        row = {"name": "model_error", "max": 3, "unit": "mV", "figure": "model.thr_error_mv"}
        self.assertEqual(self.cells(results.characteristics([row], {}), -1)[2], "not run")

    def test_model_figures_need_every_corner(self):
        with tempfile.TemporaryDirectory() as name:
            log = Path(name) / "spec" / "model" / "tt" / "command.log"
            log.parent.mkdir(parents=True)
            log.write_text("window_mv = 100\n")
            with self.assertRaisesRegex(results.RunError, "missing"):
                results.model_figures(Path(name))

    def test_model_table_names_missing_figure(self):
        found = {corner: {"window_mv": 100.0} for corner in results.CORNERS}
        with self.assertRaisesRegex(results.RunError, "upper_ratio"):
            results.model_table(found)

    def test_markers_must_be_single(self):
        with self.assertRaises(results.RunError):
            results.replace("a\n.. x\nb\n", ".. x", ".. end of x", ["c"], "doc")


if __name__ == "__main__":
    unittest.main()
