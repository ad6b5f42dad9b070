import math
import os
import shutil
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from cuadra_window import noise
from cuadra_window.waves import MeasureError, read_table

from .printed import run_post

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = CASES / "noise_netlist.spice"
DECADES = [1e3, 1e4, 1e5, 1e6, 1e7]
GAIN = 10.0
REFERRED = 10e-9

# share of the input noise power for each device of the test netlist, adding up to one
SHARES = {"m.xdut.xcore.x0": 0.10, "m.xdut.xcore.x1": 0.10, "m.xdut.xcore.x2": 0.25, "m.xdut.xcore.x3": 0.15,
          "m.xdut.xcore.x4": 0.05, "m.xdut.xcore.x5": 0.30, "m.xdut.xcore.x6": 0.0, "rinp": 0.05}


def column(device):
    if device.startswith("m."):
        model = "nfet_01v8_lvt" if device[-1] in "012" else "pfet_01v8_lvt" if device[-1] in "34" else "nfet_01v8"
        return f"onoise.{device}.msky130_fd_pr__{model}", ".id"
    return f"onoise_{device}", "_thermal"


def write_table(path, shares=SHARES, frequencies=DECADES, referred=REFERRED):
    """A noise table as the deck writes it, with the input noise flat and a flat gain."""
    names = ["frequency", "frequency", "inoise_spectrum", "onoise_spectrum"]
    for device in shares:
        total, generator = column(device)
        names += [total, total + generator]
    rows = []
    for frequency in frequencies:
        row = [frequency, frequency, referred, GAIN * referred]
        for share in shares.values():
            density = GAIN * referred * math.sqrt(share)
            row += [density, density]
        rows.append(row)
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_log(path, solver="SPARSE 1.3", low_khz=1, high_mhz=1.001):
    path.write_text(f"Using {solver} as Direct Linear Solver\n"
                    f"band_low_khz = {low_khz:.9e}\nband_high_mhz = {high_mhz:.9e}\n")


class BandPower(unittest.TestCase):
    def test_flat_density_over_one_megahertz(self):
        power = noise.band_power([1e3, 1e4, 1e5, 1.001e6], [10e-9] * 4, 1e3, 1.001e6)
        self.assertAlmostEqual(math.sqrt(power) / 1e-6, 10.0, places=9)

    def test_flicker_density(self):
        # 1e-12 V^2 divided by frequency integrates to 1e-12 ln(1000) from 1 kHz to 1 MHz
        density = [math.sqrt(1e-12 / frequency) for frequency in DECADES]
        self.assertAlmostEqual(noise.band_power(DECADES, density, 1e3, 1e6) / 1e-12, math.log(1000), places=9)

    def test_band_edges_inside_a_step(self):
        power = noise.band_power([1e3, 1e4, 1e5], [10e-9] * 3, 2e3, 5e4)
        self.assertAlmostEqual(power / 1e-16, 4.8e4, places=6)

    def test_rising_density(self):
        # density rising as f, so power as f^2, integrates to (b^3 - a^3) / 3
        density = [1e-12 * frequency for frequency in DECADES]
        expected = 1e-24 * (1e6 ** 3 - 1e3 ** 3) / 3
        self.assertAlmostEqual(noise.band_power(DECADES, density, 1e3, 1e6) / expected, 1.0, places=9)

    def test_zero_end_is_a_straight_line(self):
        self.assertAlmostEqual(noise.band_power([1e3, 2e3], [0.0, 10e-9], 1e3, 2e3) / 1e-16, 500.0, places=9)

    def test_band_outside_the_sweep_fails(self):
        with self.assertRaisesRegex(MeasureError, "not inside the sweep"):
            noise.band_power(DECADES, [1e-8] * 5, 1e3, 1e8)
        with self.assertRaisesRegex(MeasureError, "not inside the sweep"):
            noise.band_power(DECADES, [1e-8] * 5, 2e6, 1e6)

    def test_negative_density_fails(self):
        with self.assertRaisesRegex(MeasureError, "negative"):
            noise.band_power(DECADES, [1e-8, 1e-8, -1e-8, 1e-8, 1e-8], 1e3, 1e7)

    def test_falling_frequencies_fail(self):
        with self.assertRaisesRegex(MeasureError, "rising"):
            noise.band_power([1e3, 1e5, 1e4], [1e-8] * 3, 1e3, 1e4)


class Spot(unittest.TestCase):
    def test_flicker_between_points(self):
        density = [math.sqrt(1e-12 / frequency) for frequency in [1e3, 1e5]]
        self.assertAlmostEqual(noise.spot([1e3, 1e5], density, 1e4) / math.sqrt(1e-16), 1.0, places=9)

    def test_outside_the_sweep_fails(self):
        with self.assertRaisesRegex(MeasureError, "outside the sweep"):
            noise.spot(DECADES, [1e-8] * 5, 1e8)


class Names(unittest.TestCase):
    def test_device_paths(self):
        self.assertEqual(noise.device_path("onoise.m.xdut.xcore.x12.msky130_fd_pr__nfet_01v8_lvt"), "xdut.xcore.x12")
        self.assertEqual(noise.device_path("onoise.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt"), "xdut.xcore.xm1")
        self.assertEqual(noise.device_path("onoise_rinp"), "rinp")

    def test_generators_are_not_devices(self):
        with tempfile.TemporaryDirectory() as name:
            path = Path(name) / "noise.txt"
            write_table(path)
            found = noise.contributions(read_table(path))
        self.assertEqual(sorted(found), sorted(noise.device_path(column(device)[0]) for device in SHARES))


class Roles(unittest.TestCase):
    def test_roles_from_connections(self):
        devices = noise.core_devices(noise.read_netlist(NETLIST))
        roles = {name: device.role for name, device in devices.items()}
        self.assertEqual(roles, {"x0": "main pair", "x1": "main pair", "x2": "main pair", "x3": "PMOS mirror",
                                 "x4": "PMOS mirror", "x5": "NMOS ratio", "x6": "dummy"})

    def test_follower_and_sink_are_the_level_shift(self):
        text = noise.read_netlist(NETLIST).replace("Cw0 UP VSS 1e-15", "X7 VDD D1 G1 VSS sky130_fd_pr__nfet_01v8 w=4 l=2\n"
                                                   "X8 G1 VTG VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.75")
        roles = {name: device.role for name, device in noise.core_devices(text).items()}
        self.assertEqual((roles["x7"], roles["x8"], roles["x5"]), ("level shift", "level shift", "NMOS ratio"))

    def test_fingers_share_a_place(self):
        text = noise.read_netlist(NETLIST)
        known = noise.places(text, noise.core_devices(text))
        self.assertEqual(known["xdut.xcore.x0"], known["xdut.xcore.x1"])
        self.assertNotEqual(known["xdut.xcore.x0"], known["xdut.xcore.x2"])
        self.assertTrue(known["xdut.xcore.x6"][1])

    def test_netlist_without_core_fails(self):
        with self.assertRaisesRegex(MeasureError, "no subcircuit wc_core"):
            noise.core_devices(".subckt wc_out VDD VSS\n.ends\n")

    def test_core_without_a_role_fails(self):
        text = noise.read_netlist(NETLIST).replace("G5 G5 VSS VSS", "VSS VSS VSS VSS")
        with self.assertRaisesRegex(MeasureError, "no NMOS ratio"):
            noise.core_devices(text)

    def test_missing_netlist_fails(self):
        with self.assertRaisesRegex(MeasureError, "cannot read"):
            noise.read_netlist(CASES / "no_such_netlist.spice")


class Largest(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(noise.largest({"a": 0.2, "b": 0.5, "c": 0.1, "d": 0.3}), [("b", 0.5), ("d", 0.3), ("a", 0.2)])
        self.assertEqual(noise.largest({"d": 0.3, "c": 0.1, "b": 0.5, "a": 0.2}), [("b", 0.5), ("d", 0.3), ("a", 0.2)])


class Post(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        write_log(self.folder / "run.log")

    def tables(self, upper=SHARES, lower=SHARES):
        write_table(self.folder / "noise_upper.txt", upper)
        write_table(self.folder / "noise_lower.txt", lower)

    def run_post(self, netlist=NETLIST):
        with mock.patch.dict(os.environ, {"SIGNOFF_NETLIST": str(netlist)}):
            return run_post(noise.main, self.folder)

    def contributors(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": str(self.folder), "SIGNOFF_NETLIST": str(NETLIST)}):
            with mock.patch("builtins.print") as printed:
                self.assertEqual(noise.main(), 0)
        lines = [call.args[0] for call in printed.call_args_list]
        return [line.split(": ", 1)[1] for line in lines if line.startswith("upper contributor")]

    def test_known_answers(self):
        self.tables()
        status, figures = self.run_post()
        self.assertEqual(status, 0)
        for edge in ("upper", "lower"):
            self.assertAlmostEqual(figures[f"{edge}_rms_uv"], 10.0, places=4)
            self.assertAlmostEqual(figures[f"{edge}_density_1mhz_nv"], 10.0, places=4)
            self.assertAlmostEqual(figures[f"{edge}_share_core_pct"], 95.0, places=2)
            self.assertAlmostEqual(figures[f"{edge}_share_source_pct"], 5.0, places=2)

    def test_largest_places_in_both_orders(self):
        self.tables()
        forward = self.contributors()
        self.tables(dict(reversed(SHARES.items())))
        self.assertEqual(self.contributors(), forward)
        self.assertIn("NMOS ratio", forward[0])
        self.assertTrue(forward[0].endswith("30.00 %"))
        self.assertIn("gate inn", forward[1])
        self.assertIn("gate inp", forward[2])
        self.assertTrue(forward[2].endswith("2 devices, 20.00 %"))

        swapped = dict(SHARES, **{"m.xdut.xcore.x2": 0.30, "m.xdut.xcore.x5": 0.25})
        self.tables(swapped)
        self.assertIn("gate inn", self.contributors()[0])

    def test_silent_core_device_fails(self):
        self.tables(lower=dict(SHARES, **{"m.xdut.xcore.x4": 0.0, "m.xdut.xcore.x3": 0.20}))
        status, _ = self.run_post()
        self.assertIn("xdut.xcore.x4 (PMOS mirror) makes no noise", status)

    def test_missing_core_device_fails(self):
        self.tables(upper={device: share for device, share in SHARES.items() if device != "m.xdut.xcore.x5"})
        status, _ = self.run_post()
        self.assertIn("xdut.xcore.x5 (NMOS ratio) is missing", status)

    def test_device_missing_from_netlist_fails(self):
        self.tables(upper=dict(SHARES, **{"m.xdut.xcore.x9": 0.0}))
        status, _ = self.run_post()
        self.assertIn("xdut.xcore.x9 is not a transistor of wc_core", status)

    def test_silent_dummy_passes(self):
        self.tables()
        status, _ = self.run_post()
        self.assertEqual(status, 0)

    def test_missing_table_fails(self):
        write_table(self.folder / "noise_upper.txt")
        status, _ = self.run_post()
        self.assertRegex(status, "^error: cannot read .*noise_lower.txt")

    def test_garbled_table_fails(self):
        self.tables()
        shutil.copy(CASES / "noise_garbled.txt", self.folder / "noise_lower.txt")
        status, _ = self.run_post()
        self.assertRegex(status, "^error: .*line 3")

    def test_klu_fails(self):
        self.tables()
        write_log(self.folder / "run.log", solver="KLU")
        status, _ = self.run_post()
        self.assertRegex(status, "^error: the deck ran with KLU")

    def test_missing_band_fails(self):
        self.tables()
        (self.folder / "run.log").write_text("Using SPARSE 1.3 as Direct Linear Solver\nband_low_khz = 1\n")
        status, _ = self.run_post()
        self.assertRegex(status, "band_high_mhz 0 times")

    def test_missing_netlist_variable_fails(self):
        self.tables()
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": str(self.folder)}):
            os.environ.pop("SIGNOFF_NETLIST", None)
            self.assertEqual(noise.main(), "error: SIGNOFF_NETLIST is not set")


if __name__ == "__main__":
    unittest.main()
