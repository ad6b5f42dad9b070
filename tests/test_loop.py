import cmath
import math
import unittest

from cuadra_window import loop
from cuadra_window.waves import MeasureError


def sweep(gain, start=1.0, stop=1e9, per_decade=20):
    count = round(math.log10(stop / start) * per_decade)
    frequencies = [start * 10 ** (index / per_decade) for index in range(count + 1)]
    values = [gain(1j * frequency) for frequency in frequencies]
    return frequencies, [value.real for value in values], [value.imag for value in values]


def poles(dc, *corners):
    def gain(jf):
        value = dc
        for corner in corners:
            value /= 1 + jf / corner
        return value
    return gain


def exact_unity(gain, low=1.0, high=1e9):
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(1j * middle)) > 1 else (low, middle)
    return low


class PhaseMargin(unittest.TestCase):
    def test_two_pole_loop(self):
        gain = poles(1000.0, 1e3, 3e6)
        unity = exact_unity(gain)
        expected = 180 + math.degrees(cmath.phase(gain(1j * unity)))
        margin, found = loop.phase_margin(*sweep(gain))
        self.assertAlmostEqual(found / unity, 1.0, delta=0.01)
        self.assertAlmostEqual(margin, expected, delta=0.3)
        self.assertGreater(margin, 60)
        self.assertLess(margin, 80)

    def test_phase_beyond_minus_180_is_unwrapped(self):
        margin, _ = loop.phase_margin(*sweep(poles(1000.0, 1e3, 1e5, 1e5)))
        self.assertLess(margin, 0)
        self.assertGreater(margin, -60)

    def test_positive_feedback_has_no_margin(self):
        gain = poles(1000.0, 1e3, 3e6)
        margin, _ = loop.phase_margin(*sweep(lambda jf: -gain(jf)))
        self.assertLess(margin, 0)

    def test_least_margin_of_two_crossings_in_either_order(self):
        frequencies = [1e3, 1e4, 1e5, 1e6, 1e7, 1e8]
        magnitudes = [10.0, 2.0, 0.5, 2.0, 0.5, 0.1]
        for first, second in ((-120, -140), (-140, -120)):
            phases = [-20, first, first, second, second, -170]
            real = [size * math.cos(math.radians(phase)) for size, phase in zip(magnitudes, phases)]
            imag = [size * math.sin(math.radians(phase)) for size, phase in zip(magnitudes, phases)]
            margin, unity = loop.phase_margin(frequencies, real, imag)
            self.assertAlmostEqual(margin, 40, places=6)
            self.assertAlmostEqual(unity / math.sqrt(1e6 * 1e7), 1.0, places=6)

    def test_gain_below_one_fails(self):
        with self.assertRaises(MeasureError):
            loop.phase_margin(*sweep(poles(0.5, 1e3)))

    def test_no_crossing_fails(self):
        with self.assertRaises(MeasureError):
            loop.phase_margin(*sweep(poles(1e6, 1.0), stop=1e3))


def stepped(taus, rising=True, step=10e-9):
    """A drive that steps up at 10 us and down at 35 us, and a response that
    follows each step with its own time constant, ending at 60 us."""
    up, down, end = 10e-6, 35e-6, 60e-6
    sign = 1 if rising else -1
    times = [index * step for index in range(round(end / step) + 1)]
    drive, response = [], []
    for time in times:
        drive.append(0.11 if up < time <= down else 0.1)
        if time <= up:
            value = 0.0
        elif time <= down:
            value = 1 - math.exp(-(time - up) / taus[0])
        else:
            value = (1 - math.exp(-(down - up) / taus[0])) * math.exp(-(time - down) / taus[1])
        response.append(0.6 + sign * 0.05 * value)
    return times, drive, response


class Settling(unittest.TestCase):
    def test_exponential_settles_in_ln100_time_constants(self):
        times, drive, response = stepped([1e-6, 1e-6])
        settled = loop.settle_times(times, drive, response)
        self.assertEqual(len(settled), 2)
        for value in settled:
            self.assertAlmostEqual(value * 1e6, math.log(100), delta=0.02)

    def test_slowest_step_in_either_order(self):
        for taus in ([1e-6, 2e-6], [2e-6, 1e-6]):
            for rising in (True, False):
                settled = loop.settle_times(*stepped(taus, rising))
                self.assertAlmostEqual(max(settled) * 1e6, 2 * math.log(100), delta=0.04)
                self.assertAlmostEqual(min(settled) * 1e6, math.log(100), delta=0.02)

    def test_unsettled_step_takes_the_segment(self):
        times, drive, response = stepped([1e-6, 15e-6])
        settled = loop.settle_times(times, drive, response)
        self.assertAlmostEqual(settled[1], 25e-6, delta=20e-9)

    def test_flat_drive_fails(self):
        with self.assertRaises(MeasureError):
            loop.settle_times([0.0, 1.0, 2.0], [0.1, 0.1, 0.1], [0.0, 1.0, 2.0])

    def test_response_that_never_moves_fails(self):
        times, drive, _ = stepped([1e-6, 1e-6])
        with self.assertRaises(MeasureError):
            loop.settle_times(times, drive, [0.6] * len(times))


if __name__ == "__main__":
    unittest.main()
