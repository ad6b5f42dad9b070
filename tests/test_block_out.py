import bisect
import io
import os
import shutil
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path
from unittest import mock

from cuadra_window import block_out
from cuadra_window.waves import MeasureError, read_table

VDD = 1.8
STEP = 0.25e-9
EDGE = 1e-9
NS = 1e-9
US = 1e-6

# the sources of benches/block_out.sp as (time, input, level)
TIMING = ((3.2, "dn", 0), (3.2, "pd", 0), (3.5, "up", 0), (3.505, "dn", 1), (3.8, "dn", 0),
          (4.1, "up", 1), (4.4, "up", 0), (4.7, "dn", 1), (5.0, "dn", 0), (5.3, "ready", 0),
          (5.6, "ready", 1), (5.9, "pd", 1), (6.2, "pd", 0), (6.2, "up", 1), (6.2, "dn", 1),
          (6.5, "ready", 0), (6.8, "ready", 1), (7.1, "pd", 1))


def schedule():
    changes = {name: [] for name in block_out.INPUTS}
    for entry in range(1, block_out.ENTRIES):
        for bit, name in enumerate(block_out.INPUTS):
            if (entry >> bit) & 1 != ((entry - 1) >> bit) & 1:
                changes[name].append((entry * block_out.ENTRY, (entry >> bit) & 1))
    for time, name, level in TIMING:
        changes[name].append((time * US, level))
    return {name: sorted(found) for name, found in changes.items()}


def level(changes, time):
    index = bisect.bisect_right([start for start, _ in changes], time)
    if index == 0:
        return 0.0
    start, new = changes[index - 1]
    old = changes[index - 2][1] if index > 1 else 0
    share = min((time - start) / EDGE, 1.0)
    return VDD * (old + (new - old) * share)


def waves(flag_delay=1 * NS, exit_delay=2 * NS, hold=20 * NS, swap=False):
    """An ideal wc_out: flags follow their logic after flag_delay, INBAND falls exit_delay
    after NB rises and rises exit_delay after NB has stayed low for hold."""
    changes = schedule()
    times = [index * STEP for index in range(int(block_out.END / STEP) + 1)]
    inputs = {name: [level(changes[name], time) for time in times] for name in changes}
    high = {name: [value > VDD / 2 for value in values] for name, values in inputs.items()}
    logic = [block_out.expected(*(high[name][index] for name in block_out.INPUTS))
             for index in range(len(times))]

    def delayed(index, delay):
        return max(index - round(delay / STEP), 0)

    above = [VDD * logic[delayed(index, flag_delay)][0] for index in range(len(times))]
    below = [VDD * logic[delayed(index, flag_delay)][1] for index in range(len(times))]
    run = 0
    runs = []
    for state in logic:
        run = run + 1 if state[2] else 0
        runs.append(run * STEP)
    inband = [VDD * (runs[delayed(index, exit_delay)] > hold) for index in range(len(times))]
    if swap:
        above, below = below, above

    columns = {"time": times, "v(vdd)": [VDD] * len(times)}
    columns.update({f"v({name})": values for name, values in inputs.items()})
    columns.update({"v(above)": above, "v(below)": below, "v(inband)": inband})
    return columns


def write(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(names) + "\n"
                    + "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))


class BlockOut(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        self.path = self.folder / "block_out.txt"

    def judge(self, **model):
        write(self.path, waves(**model))
        return block_out.judge(read_table(self.path))

    def run_main(self):
        output = io.StringIO()
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": str(self.folder)}), redirect_stdout(output):
            status = block_out.main([])
        return status, output.getvalue()

    def test_known_answer(self):
        result = self.judge()
        self.assertEqual(result.errors, 0, result.misses)
        holds = [delay for _, delay in result.delays["hold"]]
        self.assertEqual(len(holds), 3)
        # the hold is read from the input's mid-swing, so it includes the exit delay
        for hold in holds:
            self.assertAlmostEqual(hold / NS, 22, delta=0.3)
        self.assertAlmostEqual(block_out.slowest(result.delays["exit"])[1] / NS, 2, delta=0.3)
        self.assertAlmostEqual(block_out.slowest(result.delays["rise"])[1] / NS, 1, delta=0.3)
        self.assertAlmostEqual(block_out.slowest(result.delays["enable"])[1] / NS, 2, delta=0.3)

    def test_printed_figures(self):
        write(self.path, waves())
        status, output = self.run_main()
        self.assertEqual(status, 0)
        figures = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
        self.assertEqual(figures["errors"], "0")
        self.assertAlmostEqual(float(figures["exit_ns"]), 2, delta=0.3)
        self.assertAlmostEqual(float(figures["hold_min_ns"]), 22, delta=0.3)

    def test_swapped_outputs(self):
        result = self.judge(swap=True)
        self.assertEqual(result.table_errors, 4)

    def test_short_hold(self):
        # three holds under 10 ns, and INBAND shows during the 5 ns both-low pulse
        result = self.judge(hold=2 * NS)
        self.assertEqual(result.table_errors, 0)
        self.assertEqual(result.timing_errors, 4)

    def test_long_hold(self):
        result = self.judge(hold=45 * NS)
        self.assertEqual(result.timing_errors, 3)

    def test_slow_exit(self):
        # two exits and the two INBAND enables
        result = self.judge(exit_delay=6 * NS)
        self.assertEqual(result.timing_errors, 4)

    def test_slow_flags(self):
        # three rises and four enables of ABOVE and BELOW
        result = self.judge(flag_delay=6 * NS)
        self.assertEqual(result.timing_errors, 7)

    def test_slowest_in_both_orders(self):
        delays = [("first", 1 * NS), ("second", 3 * NS)]
        self.assertEqual(block_out.slowest(delays), ("second", 3 * NS))
        self.assertEqual(block_out.slowest(delays[::-1]), ("second", 3 * NS))
        self.assertIsNone(block_out.slowest([]))

    def test_missing_file(self):
        status, output = self.run_main()
        self.assertNotEqual(status, 0)
        self.assertNotIn("errors", output)

    def test_garbled_row(self):
        write(self.path, waves())
        lines = self.path.read_text().splitlines()
        lines[100] = lines[100].rsplit(" ", 1)[0]
        self.path.write_text("\n".join(lines) + "\n")
        status, output = self.run_main()
        self.assertNotEqual(status, 0)
        self.assertNotIn("errors", output)

    def test_truncated_run(self):
        columns = waves()
        keep = len(columns["time"]) // 2
        write(self.path, {name: values[:keep] for name, values in columns.items()})
        with self.assertRaises(MeasureError):
            block_out.judge(read_table(self.path))

    def test_missing_column(self):
        columns = waves()
        del columns["v(inband)"]
        write(self.path, columns)
        with self.assertRaises(MeasureError):
            block_out.judge(read_table(self.path))

    def test_missing_input_edge(self):
        columns = waves()
        start = round(4.1 * US / STEP)
        for index in range(start, start + round(100 * NS / STEP)):
            columns["v(up)"][index] = 0.0
        write(self.path, columns)
        with self.assertRaises(MeasureError):
            block_out.judge(read_table(self.path))


if __name__ == "__main__":
    unittest.main()
