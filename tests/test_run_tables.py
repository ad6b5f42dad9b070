import importlib.util
import tempfile
import unittest
from pathlib import Path

from cuadra_window import delay_model

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("run_tables", ROOT / "scripts/run_tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)

UPPER = {"name": "thr_upper", "min": 88, "max": 112, "unit": "mV"}
LOWER = {"name": "thr_lower", "min": -112, "max": -88, "unit": "mV"}


def write_values(folder, lines, header="row,where,value,unit,netlist", netlist="schematic"):
    path = Path(folder) / "spec" / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(header + "\n" + "\n".join(f"{row},{where},{value},mV,{netlist}" for row, where, value in lines) + "\n")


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

    def test_header_alone_fails_unless_allowed(self):
        with tempfile.TemporaryDirectory() as name:
            write_values(name, [])
            (Path(name) / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
            with self.assertRaisesRegex(tables.RunError, "no figure"):
                tables.values(name)
            self.assertEqual(tables.values(name, empty_ok=True), [])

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
    def write_runs(self, name, skip=None):
        rows = tables.rows_of("runs/corners.toml")
        folders = []
        for corner in ("sf_cold", "fs_cold"):
            lines = []
            for row in tables.CROSSING_ROWS:
                limits = rows[row]
                value = ((limits["min"] + limits["max"]) / 2 if "min" in limits and "max" in limits
                         else limits["min"] + 1 if "min" in limits else limits["max"] - 1)
                if row == "thr_upper_cm" and corner == "fs_cold":
                    lines += [(row, f"{corner} vcm=1.0", 101), (row, f"{corner} vcm=1.3", 154)]
                elif (row, corner) != skip:
                    lines.append((row, corner, value))
            folders.append(str(Path(name) / corner))
            write_values(folders[-1], lines)
        return folders

    def test_table_marks_misses_and_takes_the_worst_point(self):
        with tempfile.TemporaryDirectory() as name:
            text, misses, absent = tables.crossings(self.write_runs(name))
            self.assertEqual((misses, absent), (["thr_upper_cm at fs_cold"], []))
            row = "\n".join(text).split("* - thr_upper_cm")[1].split("* -")[0]
            cells = [line.strip()[2:] for line in row.splitlines()[1:] if line.strip()]
            self.assertEqual(cells[1:], ["100.0", "154.0 (missed)"])
            self.assertIn("sf_cold (sf, 1.62 V, -40 C, passives high)", "\n".join(text))

    def test_missing_row_is_listed_as_not_measured(self):
        with tempfile.TemporaryDirectory() as name:
            text, misses, absent = tables.crossings(self.write_runs(name, skip=("pair_headroom", "sf_cold")))
            self.assertEqual(absent, ["pair_headroom at sf_cold"])
            row = "\n".join(text).split("* - pair_headroom\n")[1].split("* -")[0]
            self.assertIn("- not measured", row)

    def test_unknown_crossing_and_missing_file_fail(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name) / "ss_lukewarm"
            write_values(folder, [("thr_upper", "ss_lukewarm", 100)])
            with self.assertRaisesRegex(tables.RunError, "ss_lukewarm"):
                tables.crossings([str(folder)])
            with self.assertRaisesRegex(tables.RunError, "missing"):
                tables.crossings([str(Path(name) / "sf_cold")])


class LevelShift(unittest.TestCase):
    def test_worst_of_each_corner_misses_and_absent_points(self):
        lines = []
        for row in tables.LEVELSHIFT_ROWS:
            for corner in tables.LEVELSHIFT_CORNERS:
                if (row, corner) != ("levelshift_core_kick", "ss_hot"):
                    lines.append((row, corner, 50.0 if row.endswith(("_pm", "_pm_schematic")) else 1.0))
        lines.append(("levelshift_replica_pm_schematic", "ff_cold_high_vdd", -2.0))
        with tempfile.TemporaryDirectory() as name:
            write_values(name, lines)
            text, misses, absent = tables.levelshift([name])
        self.assertEqual(misses, ["levelshift_replica_pm_schematic at ff_cold_high_vdd"])
        self.assertEqual(absent, ["levelshift_core_kick at ss_hot"])
        row = "\n".join(text).split("* - levelshift_replica_pm_schematic\n")[1].split("* -")[0]
        cells = [line.strip()[2:] for line in row.splitlines()[1:] if line.strip()]
        self.assertEqual(cells, ["50.0"] * 5 + ["-2.0 (missed)"])
        self.assertIn("ff_cold_high_vdd (ff, 1.98 V, -40 C, passives low)", "\n".join(text))

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as name:
            with self.assertRaisesRegex(tables.RunError, "missing"):
                tables.levelshift([name])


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


class DelayModelTable(unittest.TestCase):
    CIRCUIT = {"tt": (60.0, 690.0), "fs_hot": (37.0, 700.0)}
    THRESHOLDS = {"upper": 99.0, "lower": 101.0}
    # the lower exit's node capacitance is twice the upper's, so a swap shows
    KNOWN = {"upper": delay_model.Parameters(4.0, 16.0, 3.0), "lower": delay_model.Parameters(4.5, 32.0, 3.0)}
    POINTS = ({"tt": {"Ib (uA)": 60.0, "VTRIP (mV)": 690.0}, "fs_hot": {"Ib (uA)": 37.0, "VTRIP (mV)": 700.0}}, "Figures from a test.")

    def circuit(self, corner, edge):
        temperature = {"tt": 27.0, "fs_hot": 125.0}[corner]
        tail, vtrip = self.CIRCUIT[corner]
        return delay_model.Exit(tail, vtrip, self.THRESHOLDS[edge], temperature, tables.PAIR_SLOPE)

    def write_run(self, name, moved_threshold=0.0):
        lines = []
        for corner in self.CIRCUIT:
            for overdrive in tables.OVERDRIVES_MV:
                where = f"{corner} overdrive={overdrive / 1000:g}"
                for edge in ("upper", "lower"):
                    delay = delay_model.delay_ns(self.circuit(corner, edge), self.KNOWN[edge], overdrive)
                    lines.append((f"delay_{edge}", where, f"{delay:.6f}"))
                upper = self.THRESHOLDS["upper"] + (moved_threshold if overdrive == 200 else 0.0)
                write_log(name, "delay", f"{corner}_overdrive_{overdrive / 1000:g}",
                          {"overdrive_upper_mv": overdrive, "overdrive_lower_mv": overdrive, "jump_below_ns": 1.0,
                           "jump_above_ns": 1.0, "vid_upper": upper / 1000, "vid_lower": -self.THRESHOLDS["lower"] / 1000})
        write_values(name, lines)

    def test_known_parameters_land_on_their_exit(self):
        with tempfile.TemporaryDirectory() as name:
            self.write_run(name)
            fits = tables.delay_fits([name], self.POINTS)
        self.assertEqual([(corner, edge) for corner, edge, *_ in fits],
                         [("tt", "upper"), ("tt", "lower"), ("fs_hot", "upper"), ("fs_hot", "lower")])
        for corner, edge, circuit, parameters, measured in fits:
            with self.subTest(corner=corner, edge=edge):
                self.assertEqual(circuit, self.circuit(corner, edge))
                self.assertAlmostEqual(parameters.c_node_ff, self.KNOWN[edge].c_node_ff, delta=0.2)
                self.assertAlmostEqual(parameters.t_fixed_ns, self.KNOWN[edge].t_fixed_ns, delta=0.01)
                self.assertAlmostEqual(parameters.tau_mirror_ns, self.KNOWN[edge].tau_mirror_ns, delta=0.01)

    def test_table_names_fitted_and_predicted_points(self):
        with tempfile.TemporaryDirectory() as name:
            self.write_run(name)
            lines, misses, absent = tables.delay_model_table([name], self.POINTS)
        text = "\n".join(lines)
        self.assertIn("* - tt\n     - lower\n     - 10\n     - predicted", text)
        self.assertIn("* - fs_hot\n     - upper\n     - 50\n     - fitted", text)
        self.assertIn("* - tt\n     - lower\n     - 60.0\n     - 690.0\n     - 101.0\n     - 4.50\n     - 32.0", text)
        self.assertEqual((misses, absent), ([], []))

    def test_threshold_that_moves_across_the_sweep_fails(self):
        with tempfile.TemporaryDirectory() as name:
            self.write_run(name, moved_threshold=2.0)
            with self.assertRaisesRegex(tables.RunError, "upper threshold at tt"):
                tables.delay_fits([name], self.POINTS)

    def test_corner_without_operating_point_fails(self):
        with tempfile.TemporaryDirectory() as name:
            self.write_run(name)
            with self.assertRaisesRegex(tables.RunError, "no fs_hot"):
                tables.delay_fits([name], ({"tt": self.POINTS[0]["tt"]}, "Figures from a test."))
            with self.assertRaisesRegex(tables.RunError, "VTRIP"):
                tables.delay_fits([name], ({"tt": {"Ib (uA)": 60.0}, "fs_hot": self.POINTS[0]["fs_hot"]}, "Figures from a test."))

    def test_operating_points_are_read_and_garbled_ones_fail(self):
        document = ("Operating points\n\nFigures from a test run. This file is generated.\n\n.. list-table::\n   :header-rows: 1\n\n"
                    "   * - Corner\n     - Ib (uA)\n     - VTRIP (mV)\n"
                    "   * - tt (tt, 1.8 V, 27 C)\n     - 60.1\n     - 693.6\n")
        with tempfile.TemporaryDirectory() as name:
            path = Path(name) / "points.rst"
            path.write_text(document)
            table, source = tables.operating_points(path)
            self.assertEqual(table, {"tt": {"Ib (uA)": 60.1, "VTRIP (mV)": 693.6}})
            self.assertEqual(source, "Figures from a test run")
            for broken in (document.replace("693.6", "n/a"), document.replace("693.6", "nan"),
                           document.replace("     - 693.6\n", ""), document.replace("Figures from a test run", "")):
                path.write_text(broken)
                with self.subTest(broken=broken), self.assertRaises(tables.RunError):
                    tables.operating_points(path)
            with self.assertRaises(tables.RunError):
                tables.operating_points(Path(name) / "missing.rst")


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
        self.assertEqual(tables.crossing_offset([(-0.1, 101), (0, 100), (0.1, 99), (0.2, None)], UPPER), (None, 0.1))
        self.assertIsNone(tables.crossing_offset([(-0.1, 101), (0, None), (0.1, 99)], UPPER))
        self.assertIsNone(tables.crossing_offset([(-0.1, 150), (0, 154), (0.1, 160)], UPPER))
        with self.assertRaisesRegex(tables.RunError, "zero offset"):
            tables.crossing_offset([(-0.1, 101), (0.1, 99)], UPPER)

    def write_runs(self, name, worse, sweep_corner, unmeasured=()):
        points = {}
        for corner in ("tt", "ss_cold"):
            shift = 11 if corner == worse else 1
            for vcm in (1.0, 1.1, 1.2, 1.3):
                points[(corner, vcm, round(1.1 - vcm, 3))] = (100 + shift, -100 + shift)
        for vcm in (1.0, 1.1):
            for offset in (-0.2, -0.1, 0, 0.1, 0.2):
                points[(sweep_corner, vcm, offset)] = (100 + 100 * offset, -100 + 50 * offset)
        folders = []
        for (corner, vcm, offset), (upper, lower) in points.items():
            folder = Path(name) / f"{corner}_vcm_{vcm}_offset_{offset:g}"
            where = f"{corner} vcm={vcm} window_offset={offset:g}"
            lines = [("thr_lower", where, lower)]
            if (corner, vcm, offset) not in unmeasured:
                lines.append(("thr_upper", where, upper))
            write_values(folder, lines)
            folders.append(str(folder))
        return folders

    def test_sweep_at_the_worst_corner_in_both_orders(self):
        for worse in ("tt", "ss_cold"):
            with tempfile.TemporaryDirectory() as name:
                text, misses, absent = tables.window_cm(self.write_runs(name, worse, worse))
                text = "\n".join(text)
                self.assertIn(f"largest fixed-window error is at {worse}", text)
                self.assertIn("from 120 mV below to 120 mV above INN", text)
                self.assertEqual((misses, absent), ([], []))

    def test_unmeasured_point_counts_as_outside(self):
        with tempfile.TemporaryDirectory() as name:
            folders = self.write_runs(name, "ss_cold", "ss_cold", unmeasured=[("ss_cold", 1.0, 0.2)])
            text = "\n".join(tables.window_cm(folders)[0])
            self.assertIn("from 120 mV below to 100 mV above INN", text)
            self.assertIn("not measured at +0.20", text)

    def test_point_with_no_figure_is_not_measured(self):
        with tempfile.TemporaryDirectory() as name:
            folders = self.write_runs(name, "ss_cold", "ss_cold")
            empty = Path(name) / "ss_cold_vcm_1.0_offset_0.2" / "spec" / "values.csv"
            empty.write_text("row,where,value,unit,netlist\n")
            text = "\n".join(tables.window_cm(folders)[0])
            self.assertIn("from 120 mV below to 100 mV above INN", text)

    def test_unmeasured_fixed_point_is_listed_and_counts_as_worst(self):
        with tempfile.TemporaryDirectory() as name:
            folders = self.write_runs(name, "ss_cold", "tt", unmeasured=[("tt", 1.2, -0.1)])
            text, misses, absent = tables.window_cm(folders)
            self.assertEqual(absent, ["thr_upper with the window at 1.1 V at tt, INN at 1.2 V"])
            self.assertIn("largest fixed-window error is at tt", "\n".join(text))

    def test_sweep_at_another_corner_fails(self):
        with tempfile.TemporaryDirectory() as name:
            with self.assertRaisesRegex(tables.RunError, "no offset sweep at ss_cold"):
                tables.window_cm(self.write_runs(name, "ss_cold", "tt"))

    def test_folder_and_figures_must_agree(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name) / "tt_vcm_1.0_offset_0.1"
            write_values(folder, [("thr_upper", "tt vcm=1.3 window_offset=0.1", 100)])
            with self.assertRaisesRegex(tables.RunError, "holds a figure"):
                tables.window_points([str(folder)])
            with self.assertRaisesRegex(tables.RunError, "not named"):
                tables.window_points([name])


class Extracted(unittest.TestCase):
    def write_pair(self, name, schematic, extracted, netlists=((), ("wc_core",))):
        folders = [str(Path(name) / "schematic"), str(Path(name) / "extracted")]
        for folder, lines, drawn in zip(folders, (schematic, extracted), netlists):
            write_values(folder, lines)
            (Path(folder) / "netlists").mkdir()
            for block in ("wc_core", "wc_out"):
                (Path(folder) / "netlists" / (f"{block}.spice" if block in drawn else f"{block}.schematic.spice")).touch()
        return folders

    def cells(self, text, row, corner):
        block = "\n".join(text).split(f"* - {row}\n     - {corner}\n")[1].split("* -")[0]
        return [line.strip()[2:] for line in block.splitlines() if line.strip()]

    def test_difference_is_extracted_minus_schematic(self):
        with tempfile.TemporaryDirectory() as name:
            folders = self.write_pair(name, [("delay_upper", "fs_hot", 14.0), ("thr_upper", "tt", 99.5)],
                                      [("delay_upper", "fs_hot", 21.5), ("thr_upper", "tt", 100.25)])
            text, misses, absent = tables.extracted(folders, drawn=["wc_core"])
            self.assertEqual(self.cells(text, "delay_upper", "fs_hot")[1:], ["14.00", "21.50 (missed)", "+7.50"])
            self.assertEqual(self.cells(text, "thr_upper", "tt")[1:], ["99.50", "100.25", "+0.75"])
            self.assertEqual(misses, ["delay_upper at fs_hot, extracted"])
            self.assertIn("drift_upper", absent)

    def test_folders_in_the_wrong_order_fail(self):
        with tempfile.TemporaryDirectory() as name:
            folders = self.write_pair(name, [("thr_upper", "tt", 99.5)], [("thr_upper", "tt", 100.0)],
                                      netlists=(("wc_core",), ()))
            with self.assertRaisesRegex(tables.RunError, "no schematic run"):
                tables.extracted(folders, drawn=["wc_core"])

    def test_a_drawn_block_left_as_schematic_fails(self):
        with tempfile.TemporaryDirectory() as name:
            folders = self.write_pair(name, [("thr_upper", "tt", 99.5)], [("thr_upper", "tt", 100.0)])
            with self.assertRaisesRegex(tables.RunError, "not wc_core, wc_out"):
                tables.extracted(folders, drawn=["wc_out", "wc_core"])

    def test_figure_on_one_side_only_is_not_measured(self):
        with tempfile.TemporaryDirectory() as name:
            folders = self.write_pair(name, [("loop_pm", "tt", 70.0), ("loop_pm", "ss_hot", 66.0)], [("loop_pm", "tt", 69.0)])
            _, _, absent = tables.extracted(folders, drawn=["wc_core"])
            self.assertIn("loop_pm at ss_hot (extracted)", absent)

    def test_each_block_alone(self):
        with tempfile.TemporaryDirectory() as name:
            folders = self.write_pair(name, [("delay_upper", "tt", 9.0), ("thr_upper", "tt", 99.4)],
                                      [("delay_upper", "tt", 10.5), ("thr_upper", "tt", 99.2)],
                                      netlists=((), ("wc_core", "wc_out")))
            for block, lines in (("wc_out", [("delay_upper", "tt", 10.25)]), ("wc_core", [("delay_upper", "tt", 8.75)])):
                folder = Path(name) / block
                write_values(folder, lines)
                (folder / "netlists").mkdir()
                (folder / "netlists" / f"{block}.spice").touch()
                folders.append(str(folder))
            text, _, absent = tables.extracted(folders, drawn=["wc_core", "wc_out"])
            self.assertIn("     - wc_out alone - schematic", text)
            self.assertEqual(self.cells(text[text.index("     - wc_core alone - schematic"):], "delay_upper", "tt"),
                             ["9.00", "+1.25", "-0.25"])
            self.assertNotIn("thr_upper at tt (wc_core alone)", absent)

    def test_block_folder_with_two_blocks_fails(self):
        with tempfile.TemporaryDirectory() as name:
            folders = self.write_pair(name, [("thr_upper", "tt", 99.5)], [("thr_upper", "tt", 100.0)],
                                      netlists=((), ("wc_core", "wc_out")))
            folders.append(folders[1])
            with self.assertRaisesRegex(tables.RunError, "not one block"):
                tables.extracted(folders, drawn=["wc_core", "wc_out"])

    def test_one_folder_fails(self):
        with self.assertRaisesRegex(tables.RunError, "schematic folder and an extracted folder"):
            tables.extracted(["only"])


def write_noise(folder, corner, upper_rms=268.9, lower_rms=262.8, contributors=None):
    """A noise run at one corner: the thresholds in the deck's log, the rest in the post script's."""
    run = Path(folder) / "spec" / "noise" / corner
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.log").write_text("thr_upper_mv = 9.92e+01\nthr_lower_mv = -9.90e+01\n")
    lines = []
    for edge, rms, density in (("upper", upper_rms, 204.4), ("lower", lower_rms, 203.2)):
        lines += [f"{edge}_density_10khz_nv = {density}", f"{edge}_density_1mhz_nv = 61.4", f"{edge}_density_10mhz_nv = 33.5",
                  f"{edge}_rms_uv = {rms}", f"{edge}_share_core_pct = 44.9", f"{edge}_share_replica_pct = 23.7",
                  f"{edge}_share_error_amplifier_pct = 9.9", f"{edge}_share_bias_pct = 15.8"]
        lines += contributors or [f"{edge} contributor 1: wc_core NMOS ratio, nfet_01v8 gate g5 channel g5-vss, 2 devices, 11.49 %",
                                  f"{edge} contributor 2: wc_core main pair, nfet_01v8_lvt gate inn channel d2-tail, 4 devices, 11.11 %",
                                  f"{edge} contributor 3: wc_bias, nfet_01v8 gate ibias channel mc-vss, 1 device, 8.39 %"]
    (run / "post.log").write_text("\n".join(lines) + "\n")


class Noise(unittest.TestCase):
    def folder(self, name, drawn=("wc_core",)):
        write_values(name, [])
        (Path(name) / "netlists").mkdir()
        for block in ("wc_core", "wc_out"):
            (Path(name) / "netlists" / (f"{block}.spice" if block in drawn else f"{block}.schematic.spice")).touch()
        return name

    def rows(self, text):
        return [[line.strip() for line in block.split("\n") if line.strip()] for block in "\n".join(text).split("   * - ")[1:]]

    def test_edges_land_in_their_rows(self):
        with tempfile.TemporaryDirectory() as name:
            write_noise(self.folder(name), "tt", upper_rms=300.0, lower_rms=200.0)
            text, misses, absent = tables.noise([name], drawn=["wc_core"])
            rows = self.rows(text)
            self.assertEqual(rows[1][1:], ["- upper", "- 99.2", "- 204.4", "- 61.4", "- 33.5", "- 300.0"])
            self.assertEqual(rows[2][1:7], ["- lower", "- -99.0", "- 203.2", "- 61.4", "- 33.5", "- 200.0"])
            self.assertIn("- wc_bias, nfet_01v8 gate ibias channel mc-vss (1 device), 8.4 %", "\n".join(text))
            self.assertEqual((misses, absent), ([], []))

    def test_missing_post_log_is_not_measured(self):
        with tempfile.TemporaryDirectory() as name:
            write_noise(self.folder(name), "tt")
            write_noise(name, "ss_hot")
            (Path(name) / "spec" / "noise" / "ss_hot" / "post.log").unlink()
            text, _, absent = tables.noise([name], drawn=["wc_core"])
            self.assertEqual(len(absent), 2)
            self.assertIn("the upper edge at ss_hot", absent[0])
            self.assertIn("not measured", "\n".join(text))

    def test_contributor_named_twice_is_not_measured(self):
        with tempfile.TemporaryDirectory() as name:
            twice = [f"{edge} contributor {rank}: wc_core, 1 device, 10.0 %" for edge in ("upper", "lower") for rank in (1, 2, 2, 3)]
            write_noise(self.folder(name), "tt", contributors=twice)
            _, _, absent = tables.noise([name], drawn=["wc_core"])
            self.assertIn("twice", absent[0])

    def test_schematic_run_fails(self):
        with tempfile.TemporaryDirectory() as name:
            write_noise(self.folder(name, drawn=()), "tt")
            with self.assertRaisesRegex(tables.RunError, "simulates nothing extracted"):
                tables.noise([name], drawn=["wc_core"])

    def test_unknown_corner_fails(self):
        with tempfile.TemporaryDirectory() as name:
            write_noise(self.folder(name), "tt_nowhere")
            with self.assertRaisesRegex(tables.RunError, "tt_nowhere"):
                tables.noise([name], drawn=["wc_core"])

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


def write_command_log(folder, bench, run, figures):
    log = Path(folder) / "spec" / bench / run / "command.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))


class ModelRecords(unittest.TestCase):
    def test_points_by_corner_and_parameter(self):
        with tempfile.TemporaryDirectory() as name:
            write_command_log(name, "model_only", "ss_cold_vcm_1.3", {"thr_upper_model_mv": 101.5})
            write_command_log(name, "model_only", "tt_vcm_1.0", {"thr_upper_model_mv": 99.0})
            found = tables.model_points(name, "model_only", "vcm")
            self.assertEqual(found[("ss_cold", 1.3)], {"thr_upper_model_mv": 101.5})
            self.assertEqual(found[("tt", 1.0)], {"thr_upper_model_mv": 99.0})

    def test_negative_temperature_point(self):
        with tempfile.TemporaryDirectory() as name:
            write_command_log(name, "model_only", "tt_temp_-40.0", {"thr_lower_model_mv": -98.0})
            self.assertIn(("tt", -40.0), tables.model_points(name, "model_only", "temp"))

    def test_point_without_log_fails(self):
        with tempfile.TemporaryDirectory() as name:
            (Path(name) / "spec" / "model_only" / "tt_temp_27.0").mkdir(parents=True)
            with self.assertRaisesRegex(tables.RunError, "missing"):
                tables.model_points(name, "model_only", "temp")

    def test_missing_figure_fails(self):
        with tempfile.TemporaryDirectory() as name:
            write_command_log(name, "model_only", "tt_temp_27.0", {"thr_upper_model_mv": 99.0})
            points = tables.model_points(name, "model_only", "temp")
            with self.assertRaisesRegex(tables.RunError, "thr_lower_model_mv"):
                tables.figure(points, ("tt", 27.0), "thr_lower_model_mv")

    def test_temperature_range_names_extremes(self):
        with tempfile.TemporaryDirectory() as model, tempfile.TemporaryDirectory() as checked:
            for celsius, upper in ((-40, 97.0), (27, 99.0), (125, 101.0)):
                write_command_log(model, "model_only", f"tt_temp_{celsius:.1f}", {"thr_upper_model_mv": upper, "thr_lower_model_mv": -upper})
            write_command_log(checked, "model", "tt_temp_27.0", {"thr_upper_mv": 99.2, "thr_lower_mv": -98.9, "thr_error_mv": 0.2})
            lines = tables.model_temperature([model, checked])
            text = "\n".join(lines[0])
            self.assertIn("between 97.00 mV (-40 C) and 101.00 mV (125 C)", text)
            self.assertIn("between -101.00 mV (125 C) and -97.00 mV (-40 C)", text)


class Yield(unittest.TestCase):
    def write(self, folder, uppers, lowers):
        for index, (upper, lower) in enumerate(zip(uppers, lowers), start=1):
            write_log(folder, "threshold", f"tt_sample_{index}", {"thr_upper_mv": upper, "thr_lower_mv": lower})

    def test_known_spread(self):
        # a sample sigma of 4.216 mV puts each limit 2.846 sigma from a mean of 100 mV: 4427 ppm outside an edge
        with tempfile.TemporaryDirectory() as name:
            self.write(name, [96.0, 104.0] * 5, [-96.0, -104.0] * 5)
            lines = tables.window_yield([name])[0]
            self.assertEqual(lines[0], "Both thresholds inside their limits: at least 99.1147 % of dies by the normal model.")
            self.assertIn("     - 4426.5", lines)
            self.assertIn("     - 2.85", lines)

    def test_outside_share_adds_both_edges(self):
        with tempfile.TemporaryDirectory() as tight, tempfile.TemporaryDirectory() as wide_lower, tempfile.TemporaryDirectory() as wide_upper:
            self.write(tight, [99.0, 101.0] * 5, [-99.0, -101.0] * 5)
            self.write(wide_lower, [99.0, 101.0] * 5, [-94.0, -106.0] * 5)
            self.write(wide_upper, [94.0, 106.0] * 5, [-99.0, -101.0] * 5)
            first = lambda folder: tables.window_yield([folder])[0][0]
            self.assertNotEqual(first(tight), first(wide_lower))
            self.assertEqual(first(wide_lower), first(wide_upper))

    def test_no_samples_fail(self):
        with tempfile.TemporaryDirectory() as name:
            with self.assertRaisesRegex(tables.RunError, "no sample"):
                tables.window_yield([name])


class CornerYield(unittest.TestCase):
    def skew(self, folder, corner, uppers, lowers):
        for index, (upper, lower) in enumerate(zip(uppers, lowers), start=1):
            write_log(folder, "threshold", f"{corner}_sample_{index}", {"thr_upper_mv": upper, "thr_lower_mv": lower})

    def test_largest_sigma_spreads_every_corner(self):
        # 4.216 mV puts both limits 2.846 sigma from 100 mV: 4427 ppm outside the upper edge
        with tempfile.TemporaryDirectory() as nominal, tempfile.TemporaryDirectory() as narrow, tempfile.TemporaryDirectory() as wide:
            write_values(nominal, [("thr_upper", "tt", "100.0"), ("thr_lower", "tt", "-100.0"),
                                   ("thr_upper", "sf_cold", "112.0"), ("thr_lower", "sf_cold", "-100.0"),
                                   ("thr_upper", "tt vcm=1.3", "150.0")])
            self.skew(narrow, "fs_cold", [99.0, 101.0] * 5, [-94.0, -106.0] * 5)
            self.skew(wide, "sf_cold", [96.0, 104.0] * 5, [-99.0, -101.0] * 5)
            lines = tables.corner_yield([nominal, wide, narrow])[0]
            text = "\n".join(lines)
            self.assertIn("4.22 mV on the upper edge (sf_cold) and 6.32 mV on the lower (fs_cold)", text)
            tt = lines.index("   * - tt")
            self.assertEqual(lines[tt + 2], "     - 4426.5")
            cold = lines.index("   * - sf_cold")
            self.assertEqual(lines[cold + 2], "     - 500000.0")
            self.assertNotIn("150.0", text)

    def test_corner_sampled_twice_fails(self):
        with tempfile.TemporaryDirectory() as nominal, tempfile.TemporaryDirectory() as first, tempfile.TemporaryDirectory() as second:
            write_values(nominal, [("thr_upper", "tt", "100.0"), ("thr_lower", "tt", "-100.0")])
            self.skew(first, "sf_cold", [99.0, 101.0], [-99.0, -101.0])
            self.skew(second, "sf_cold", [99.0, 101.0], [-99.0, -101.0])
            with self.assertRaisesRegex(tables.RunError, "more than one folder"):
                tables.corner_yield([nominal, first, second])

    def test_missing_edge_or_samples_fail(self):
        with tempfile.TemporaryDirectory() as nominal, tempfile.TemporaryDirectory() as skewed, tempfile.TemporaryDirectory() as empty:
            write_values(nominal, [("thr_upper", "tt", "100.0")])
            self.skew(skewed, "sf_cold", [99.0, 101.0], [-99.0, -101.0])
            with self.assertRaisesRegex(tables.RunError, "no thr_lower at tt"):
                tables.corner_yield([nominal, skewed])
            with self.assertRaisesRegex(tables.RunError, "no sample"):
                tables.corner_yield([nominal, empty])
            with self.assertRaisesRegex(tables.RunError, "needs a nominal run"):
                tables.corner_yield([nominal])


class PowerDown(unittest.TestCase):
    def test_currents_by_corner_and_bias(self):
        with tempfile.TemporaryDirectory() as name:
            for corner in ("tt", "ss_hot"):
                write_log(name, "supply", f"{corner}_bias_current_10u", {"idd_ua": 250.0, "ipd_ua": 0.07})
                write_log(name, "supply", f"{corner}_bias_current_0.0", {"idd_ua": 2.4, "ipd_ua": 0.002})
            lines = tables.power_down([name])[0]
            self.assertEqual(lines[lines.index("   * - PD high, IBIAS 10 uA") + 1:][:2], ["     - 0.07", "     - 0.07"])
            self.assertEqual(lines[lines.index("   * - PD low, IBIAS absent") + 1:][:1], ["     - 2.4"])

    def test_missing_unbiased_run_fails(self):
        with tempfile.TemporaryDirectory() as name:
            write_log(name, "supply", "tt_bias_current_10u", {"idd_ua": 250.0, "ipd_ua": 0.07})
            with self.assertRaisesRegex(tables.RunError, "without IBIAS"):
                tables.power_down([name])
