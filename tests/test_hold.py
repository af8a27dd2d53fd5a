# ----------------------------------------------------------------------------
# test_hold.py   held-input edge count on made-up waveforms
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "measure.py")
COLUMNS = ["time", "v(scm)", "icm", "v(n_sel)", "v(p_sel)", "v(vdd)"]
VDD = 1.8
VOCM = 0.84
REST = 2e-6
HOLD = 2e-6
MOVE = 30e-9
LEVELS = [(0.770, "up"), (0.790, "up"), (0.834, "up"), (0.820, "down")]


def plan():
    holds = []
    now = REST
    for icm, direction in LEVELS:
        now += MOVE
        holds.append((now, now + HOLD, icm, direction))
        now += HOLD
    return holds


def waveform(holds, n_toggles=(), p_toggles=(), stop=None):
    """Staircase source, ICM 0.5 mV below the held level, select lines toggled at the given times."""
    stop = holds[-1][1] if stop is None else stop
    time = np.arange(0, stop + 1e-12, 5e-9)
    corners = [0.0, REST]
    levels = [2 * 0.740 - VOCM] * 2
    for begin, end, icm, _ in holds:
        corners += [begin, end]
        levels += [2 * icm - VOCM] * 2
    source = np.interp(time, corners, levels)

    def line(start, toggles):
        state = np.full(time.size, float(start))
        for at in toggles:
            state[time >= at] = 1 - state[time >= at]
        return VDD * state

    return {
        "time": time,
        "v(scm)": source,
        "icm": (source + VOCM) / 2 - 0.5e-3,
        "v(n_sel)": line(0, n_toggles),
        "v(p_sel)": line(1, p_toggles),
        "v(vdd)": np.full(time.size, VDD),
    }


class HoldEdges(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="hold_")
        self.holds = plan()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, columns, holds=None, lp=1):
        data = np.column_stack([columns[name] for name in COLUMNS])
        with open(os.path.join(self.folder, "hold.dat"), "w") as handle:
            handle.write(" ".join(COLUMNS) + "\n")
            np.savetxt(handle, data, fmt="%.9e")
        with open(os.path.join(self.folder, "holds.txt"), "w") as handle:
            handle.write("\n")
            for begin, end, icm, direction in holds or self.holds:
                handle.write(f"{begin:.6g} {end:.6g} {icm:g} {direction} {lp}\n")

    def measure(self, *extra):
        return subprocess.run([sys.executable, SCRIPT, "hold", "--dir", self.folder, *extra],
                              capture_output=True, text=True)

    def edges(self, *extra):
        result = self.measure(*extra)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = [line for line in result.stdout.splitlines() if line.startswith("edges = ")]
        self.assertEqual(len(figures), 1, result.stdout)
        name, value = figures[0].split(" = ")
        holds = [line.split() for line in result.stdout.splitlines()[1:] if line.startswith("#")]
        return int(value), holds

    def fails(self, message, *extra):
        result = self.measure(*extra)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertNotIn("edges =", result.stdout)
        self.assertIn(message, result.stderr)

    # ========================================================================
    # Counts
    # ========================================================================
    def test_quiet_holds(self):
        # one clean hand-over per line, each within the first 1 us of its hold
        n_edge = self.holds[1][0] + 0.2e-6
        p_edge = self.holds[2][0] + 0.3e-6
        self.write(waveform(self.holds, [n_edge], [p_edge]))
        total, holds = self.edges("--expect", "4")
        self.assertEqual(total, 0)
        self.assertEqual(holds, [])

    def test_select_levels(self):
        # the ICM just before each edge, 0.5 mV below the held level of its hold
        n_edge = self.holds[1][0] + 0.2e-6
        p_edge = self.holds[2][0] + 0.3e-6
        self.write(waveform(self.holds, [n_edge], [p_edge]))
        result = self.measure()
        levels = [float(line.split(" = ")[1]) for line in result.stdout.splitlines()
                  if line.startswith("select_icm_mv = ")]
        self.assertEqual(len(levels), 2)
        self.assertAlmostEqual(levels[0], 789.5, delta=0.01)
        self.assertAlmostEqual(levels[1], 833.5, delta=0.01)

    def test_cycling_hold(self):
        # p_sel toggles every 124 ns through the third hold: 7 of its edges lie after 1 us
        begin = self.holds[2][0]
        toggles = [begin + 0.1e-6 + k * 124e-9 for k in range(15)]
        self.write(waveform(self.holds, [], toggles))
        total, holds = self.edges()
        self.assertEqual(total, 7)
        self.assertEqual(len(holds), 1)
        at, icm, held, direction, lp, line, count, first = holds[0][1:]
        self.assertAlmostEqual(float(at), begin * 1e6, places=3)
        self.assertAlmostEqual(float(icm), 0.8335, places=4)
        self.assertEqual((held, direction, lp, line, count), ("0.834", "up", "1", "p_sel", "7"))
        self.assertAlmostEqual(float(first), 1092, delta=5)

    def test_both_lines_summed(self):
        n_begin, p_begin = self.holds[0][0], self.holds[3][0]
        n_toggles = [n_begin + 1.2e-6, n_begin + 1.5e-6]
        p_toggles = [p_begin + 1.1e-6, p_begin + 1.3e-6, p_begin + 1.7e-6]
        self.write(waveform(self.holds, n_toggles, p_toggles))
        total, holds = self.edges()
        self.assertEqual(total, 5)
        self.assertEqual([row[6:8] for row in holds], [["n_sel", "2"], ["p_sel", "3"]])
        self.assertEqual([row[8] for row in holds], ["1200", "1100"])

    def test_edge_just_before_the_mark(self):
        self.write(waveform(self.holds, [self.holds[1][0] + 0.99e-6]))
        self.assertEqual(self.edges()[0], 0)

    def test_edge_just_after_the_mark(self):
        self.write(waveform(self.holds, [self.holds[1][0] + 1.01e-6]))
        total, holds = self.edges()
        self.assertEqual(total, 1)
        self.assertEqual(holds[0][6:8], ["n_sel", "1"])
        self.assertAlmostEqual(float(holds[0][8]), 1010, delta=5)

    def test_edge_during_a_move(self):
        self.write(waveform(self.holds, [], [self.holds[3][0] - 10e-9]))
        self.assertEqual(self.edges()[0], 0)

    def test_low_power_flag(self):
        self.write(waveform(self.holds, [], [self.holds[2][0] + 1.5e-6]), lp=0)
        total, holds = self.edges()
        self.assertEqual(total, 1)
        self.assertEqual(holds[0][5], "0")

    # ========================================================================
    # Inputs that must fail
    # ========================================================================
    def test_missing_waveform(self):
        self.write(waveform(self.holds))
        os.remove(os.path.join(self.folder, "hold.dat"))
        self.fails("waveform file missing")

    def test_missing_hold_list(self):
        self.write(waveform(self.holds))
        os.remove(os.path.join(self.folder, "holds.txt"))
        self.fails("hold list missing")

    def test_garbled_waveform(self):
        self.write(waveform(self.holds))
        path = os.path.join(self.folder, "hold.dat")
        with open(path) as handle:
            lines = handle.readlines()
        lines[400] = lines[400].replace("e", "x", 1)
        with open(path, "w") as handle:
            handle.writelines(lines)
        self.fails("not a number")

    def test_garbled_hold_list(self):
        self.write(waveform(self.holds))
        with open(os.path.join(self.folder, "holds.txt"), "a") as handle:
            handle.write("1.1e-05 1.3e-05 0.8x up 1\n")
        self.fails("not a number")

    def test_hold_count(self):
        self.write(waveform(self.holds))
        self.fails("4 holds, the bench has 83", "--expect", "83")

    def test_hold_list_off_the_waveform(self):
        moved = [(begin, end, icm + 0.004 * (index == 2), direction)
                 for index, (begin, end, icm, direction) in enumerate(self.holds)]
        self.write(waveform(self.holds), moved)
        self.fails("the hold list gives")

    def test_run_ends_early(self):
        self.write(waveform(self.holds, stop=self.holds[-1][0] + 1.5e-6))
        self.fails("before the last hold ends")

    def test_start_not_settled(self):
        self.write(waveform(self.holds, [0.5e-6]))
        self.fails("not settled below the first band")


if __name__ == "__main__":
    unittest.main()
