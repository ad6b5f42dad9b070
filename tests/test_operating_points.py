import importlib.util
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("operating_points", ROOT / "scripts/operating_points.py")
points = importlib.util.module_from_spec(spec)
spec.loader.exec_module(points)


def write_runs(folder, skip=None, extra=""):
    for number, corner in enumerate(points.CORNERS):
        log = folder / "spec" / "headroom" / corner / "run.log"
        log.parent.mkdir(parents=True)
        lines = [f"{name} = {number * 10 + index}" for index, (name, _) in enumerate(points.COLUMNS) if name != skip]
        log.write_text("Circuit: headroom\n" + "\n".join(lines) + "\n" + extra)


class OperatingPoints(unittest.TestCase):
    def test_values_land_in_their_corner_and_column(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            write_runs(folder)
            values = points.table(folder)
            self.assertEqual(values["ss_hot"]["ib_ua"], 20.0)
            self.assertEqual(values["tt"]["ea_margin_mv"], 9.0)
            text = points.document(values, "the test run")
            self.assertIn("Figures from the test run.", text)
            row = text.split("* - fs_hot")[1].split("* -")[0]
            cells = [line.strip()[2:] for line in row.splitlines()[1:] if line.strip().startswith("- ")]
            self.assertEqual(cells[0], "30.0")
            self.assertEqual(cells[-1], "42.0")

    def test_extracted_blocks_are_named(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            write_runs(folder)
            (folder / "netlists").mkdir()
            for file in ("wc_core.spice", "wc_bias.schematic.spice"):
                (folder / "netlists" / file).touch()
            text = points.document(points.table(folder), "the test run", points.extracted_blocks(folder))
            self.assertIn("with wc_core extracted from their layouts", text)
            self.assertIn("on the schematic with estimated", points.document(points.table(folder), "the test run"))

    def test_missing_figure_fails(self):
        with tempfile.TemporaryDirectory() as name:
            write_runs(Path(name), skip="vtrip_mv")
            with self.assertRaisesRegex(points.RunError, "vtrip_mv"):
                points.table(Path(name))

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as name:
            with self.assertRaisesRegex(points.RunError, "missing"):
                points.table(Path(name))

    def test_two_values_under_one_name_fail(self):
        with tempfile.TemporaryDirectory() as name:
            write_runs(Path(name), extra="ib_ua = 99\n")
            with self.assertRaisesRegex(points.RunError, "twice"):
                points.table(Path(name))


if __name__ == "__main__":
    unittest.main()
