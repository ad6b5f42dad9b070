import cmath
import math
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

from cuadra_window import levelshift, loop
from cuadra_window.levelshift import Loop
from cuadra_window.model_bench import BenchError
from cuadra_window.waves import MeasureError

NETLIST = """.subckt wc_core VDD VSS INP INN TAIL UP DN VTG
X1 VDD d1 g1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5
X2 g1 d1 VDD VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5
X3 d1 g1 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1.34
X4 VDD d2 g2 VSS sky130_fd_pr__nfet_01v8
+ w=4 l=1.5
X5 d1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=6.75 l=3.6
.ends
.subckt wc_replica VDD VSS WINP WINN TAIL VTG X
XFR1 VDD RD1 RG1 VSS sky130_fd_pr__nfet_01v8 W=2 L=1.5
XFR2 VDD RD2 RG2 VSS sky130_fd_pr__nfet_01v8 W=2 L=1.5
.ends wc_replica
"""


def branch_values(gain, forward_impedance, load_impedance):
    """What the two injections read on a loop of a controlled source -gain * v(gate) behind
    forward_impedance, driving a gate side of load_impedance, in the testbench's conventions."""
    ratio = forward_impedance / load_impedance
    forward = 1 / (1 + gain + ratio)
    back = forward - 1
    toward_gate = ratio / (1 + gain + ratio)
    return forward, back, -toward_gate


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_loop(folder, one, gain):
    """The two injections' tables of a loop whose return ratio is gain(f) with both sides loaded."""
    frequencies = [1e3 * 10 ** (index / 40) for index in range(281)]
    voltage_rows, current_rows = [], []
    for frequency in frequencies:
        # the source's gain is raised by the divider of the two sides, so the return ratio is gain itself
        forward, back, branch = branch_values(gain(frequency) * 1.2, 2e3, 1e4)
        voltage_rows.append([frequency, back.real, back.imag, forward.real, forward.imag])
        current_rows.append([frequency, branch.real, branch.imag])
    node = one.node
    write_table(folder / f"{one.tag}_voltage.txt", ["frequency", f"v({node})", f"v({node})", f"v({node}_gate)", f"v({node}_gate)"], voltage_rows)
    name = f"i(v.xdut.{one.instance}.vbreak_{one.tag})"
    write_table(folder / f"{one.tag}_current.txt", ["frequency", name, name], current_rows)


def two_poles(dc, second):
    return lambda frequency: dc / ((1 + 1j * frequency / 1e6) * (1 + 1j * frequency / second))


def kick_wave(decay, period=20e-9, stop=levelshift.STOP, step=0.1e-9):
    """Ringing of one volt after each kick, falling by the factor decay each microsecond."""
    times = [index * step for index in range(round(stop / step) + 1)]
    columns = []
    for start in levelshift.KICKS.values():
        values = []
        for time in times:
            after = time - start
            values.append(0.8 if after < 0 else 0.8 + 0.5 * decay ** (after / 1e-6) * math.sin(2 * math.pi * after / period))
        columns.append(values)
    return times, columns


def write_kick(folder, decay):
    times, columns = kick_wave(decay)
    owner = {one.tag: one for one in levelshift.LOOPS}
    names = ["time", *(f"v({owner[tag].node})" for tag in levelshift.KICKS)]
    write_table(folder / "kick.txt", names, [[time, *(column[index] for column in columns)] for index, time in enumerate(times)])


class ReturnRatio(unittest.TestCase):
    def test_both_sides_loaded(self):
        gain, forward_impedance, load_impedance = 40 * cmath.exp(-1j * 0.7), 3e3 + 2e3j, 5e3 - 8e3j
        found = levelshift.return_ratio(*branch_values(gain, forward_impedance, load_impedance))
        expected = gain * load_impedance / (forward_impedance + load_impedance)
        self.assertAlmostEqual(abs(found / expected), 1.0, places=9)
        self.assertAlmostEqual(cmath.phase(found / expected), 0.0, places=9)

    def test_voltage_injection_alone_reads_high(self):
        forward, back, branch = branch_values(10.0, 5e3, 5e3)
        self.assertAlmostEqual(levelshift.return_ratio(forward, back, branch).real, 5.0, places=9)
        self.assertAlmostEqual((-back / forward).real, 11.0, places=9)

    def test_swapped_sides_do_not_read_the_same(self):
        forward, back, branch = branch_values(20.0, 1e3, 1e4)
        right = levelshift.return_ratio(forward, back, branch)
        self.assertGreater(abs(levelshift.return_ratio(back, forward, branch) - right), 10)
        self.assertGreater(abs(levelshift.return_ratio(forward, back, -branch) - right), 1)


class OpenLoops(unittest.TestCase):
    def test_every_finger_moved_in_either_orientation(self):
        text = levelshift.open_loops(NETLIST)
        self.assertIn("X1 VDD d1_gate g1 VSS", text)
        self.assertIn("X2 g1 d1_gate VDD VSS", text)
        self.assertIn("X3 d1 g1 VDD VDD", text)
        self.assertIn("X4 VDD d2_gate g2 VSS", text)
        self.assertIn("X5 d1 INP TAIL VSS", text)
        self.assertIn("XFR1 VDD rd1_gate RG1 VSS", text)
        self.assertIn("vbreak_rd2 rd2_gate rd2 dc 0 ac {ls_v_rd2}", text)
        core = text[:text.index(".ends")]
        self.assertIn("ibreak_d1 0 d1 dc 0 ac {ls_i_d1}", core)
        self.assertIn("ikick_d1 0 d1 pwl(", core)
        self.assertNotIn("rd1", core)

    def test_missing_follower_fails(self):
        with self.assertRaisesRegex(BenchError, "RD2"):
            levelshift.open_loops(NETLIST.replace("XFR2 VDD RD2 RG2", "XFR2 VDD RD2 RG5"))

    def test_pmos_is_not_a_follower(self):
        with self.assertRaisesRegex(BenchError, "RD1"):
            levelshift.open_loops(NETLIST.replace("RD1 RG1 VSS sky130_fd_pr__nfet_01v8", "RD1 RG1 VSS sky130_fd_pr__pfet_01v8"))


class ReplicaLoop(unittest.TestCase):
    def test_amplifier_taken_off_x(self):
        top = (levelshift.ROOT / "spice/wc_top.spice").read_text()
        text = levelshift.open_replica_loop(top)
        self.assertIn("xea VDD VSS XA VTRIP PB VTG wc_ea\nlreplica X XA {lreplica}", text)
        self.assertIn("xrep VDD VSS WINP WINN TAIL VTG X wc_replica", text)
        self.assertIn("xbias VDD VSS IBIAS PD PDB PB VTG X VTRIP READY wc_bias", text)

    def test_amplifier_elsewhere_fails(self):
        top = (levelshift.ROOT / "spice/wc_top.spice").read_text().replace("xea VDD VSS X ", "xea VDD VSS XB ")
        with self.assertRaisesRegex(BenchError, "wc_ea"):
            levelshift.open_replica_loop(top)


class Figures(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def margins(self, seconds):
        for one in levelshift.LOOPS:
            write_loop(self.folder, one, two_poles(40.0, seconds.get(one.tag, 1e9)))
        write_kick(self.folder, 0.5)
        return levelshift.figures(self.folder)

    def expected_margin(self, second):
        frequencies = [1e3 * 10 ** (index / 400) for index in range(2801)]
        values = [two_poles(40.0, second)(frequency) for frequency in frequencies]
        return loop.phase_margin(frequencies, [value.real for value in values], [value.imag for value in values])[0]

    def test_worst_side_in_both_orders(self):
        low, high = self.expected_margin(5e6), self.expected_margin(200e6)
        self.assertLess(low, 30)
        self.assertGreater(high, 70)
        for first, second in ((5e6, 200e6), (200e6, 5e6)):
            found = self.margins({"rd1": first, "rd2": second})
            self.assertAlmostEqual(found["replica_pm_deg"], low, delta=0.5)
            found = self.margins({"d1": first, "d2": second})
            self.assertAlmostEqual(found["core_pm_deg"], low, delta=0.5)
            self.assertGreater(found["replica_pm_deg"], 80)

    def test_kick_ratio(self):
        for decay in (0.5, 0.05):
            times, columns = kick_wave(decay)
            for values, start in zip(columns, levelshift.KICKS.values()):
                expected = 100 * decay ** (levelshift.LATE[0] / 1e-6)
                self.assertAlmostEqual(levelshift.kick_ratio(times, values, start) / expected, 1.0, delta=0.08)

    def test_growing_kick_reads_over_one_hundred(self):
        times, columns = kick_wave(4.0)
        self.assertGreater(levelshift.kick_ratio(times, columns[0], levelshift.KICKS["rd1"]), 100)

    def test_kick_that_moves_nothing_fails(self):
        times = [index * 1e-9 for index in range(1001)]
        with self.assertRaisesRegex(MeasureError, "moved nothing"):
            levelshift.kick_ratio(times, [0.8] * len(times), 50e-9)

    def test_short_run_fails(self):
        times = [index * 1e-9 for index in range(500)]
        with self.assertRaisesRegex(MeasureError, "ends before"):
            levelshift.kick_ratio(times, [math.sin(time * 1e8) for time in times], 550e-9)

    def test_missing_injection_fails(self):
        self.margins({})
        (self.folder / "rd2_current.txt").unlink()
        with self.assertRaisesRegex(MeasureError, "rd2_current"):
            levelshift.figures(self.folder)

    def test_garbled_injection_fails(self):
        self.margins({})
        path = self.folder / "d1_voltage.txt"
        path.write_text(path.read_text().replace("e+03", "e+0x", 1))
        with self.assertRaises(MeasureError):
            levelshift.figures(self.folder)


@unittest.skipIf(shutil.which("ngspice") is None, "ngspice is not installed")
class ToyLoop(unittest.TestCase):
    """The injections in ngspice on a loop of known return ratio with both sides loaded.

    A transconductance sinks current from the drive net under the voltage of an
    RC that the gate side feeds, so the return ratio is known in closed form.
    """

    GM, RX, CX, RY, CY, R1, C1 = 2e-3, 20e3, 0.2e-12, 50e3, 0.1e-12, 10e3, 0.5e-12

    def expected(self, frequency):
        s = 2j * math.pi * frequency
        load = 1 / (1 / self.RY + s * self.CY + 1 / (self.R1 + 1 / (s * self.C1)))
        drive = 1 / (1 / self.RX + s * self.CX)
        filtered = 1 / (1 + s * self.R1 * self.C1)
        return self.GM * filtered * drive * load / (drive + load)

    def test_known_return_ratio(self):
        one = Loop("toy", "xtoy", "RD1", "RG1")
        subcircuit = "\n".join([
            ".subckt toy",
            f"G1 rd1 0 ctrl 0 {self.GM}", f"Rx rd1 0 {self.RX}", f"Cx rd1 0 {self.CX}",
            f"Ry rd1_gate 0 {self.RY}", f"Cy rd1_gate 0 {self.CY}", f"R1 rd1_gate ctrl {self.R1}", f"C1 ctrl 0 {self.C1}",
            *levelshift.injection(one, kicks={}), ".ends",
            ".subckt top", "xtoy toy", ".ends"])
        deck = "\n".join(["* toy loop", subcircuit, "xdut top", *levelshift.analyses([one], kicks={}), ".end"])
        folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, folder)
        (folder / "toy.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=folder, capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        frequencies, gains = levelshift.loop_gain(folder, one.tag, one.node)
        for frequency, gain in list(zip(frequencies, gains))[::20]:
            expected = self.expected(frequency)
            self.assertAlmostEqual(abs(gain / expected), 1.0, delta=0.005, msg=f"{frequency:.3g} Hz")
            self.assertAlmostEqual(math.degrees(cmath.phase(gain / expected)), 0.0, delta=0.5, msg=f"{frequency:.3g} Hz")
        margin, _ = loop.phase_margin(frequencies, [gain.real for gain in gains], [gain.imag for gain in gains])
        exact = [self.expected(frequency) for frequency in frequencies]
        self.assertAlmostEqual(margin, loop.phase_margin(frequencies, [value.real for value in exact],
                                                         [value.imag for value in exact])[0], delta=0.5)


if __name__ == "__main__":
    unittest.main()
