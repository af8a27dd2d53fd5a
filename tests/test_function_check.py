# ----------------------------------------------------------------------------
# test_function_check.py   function bench checks on made-up waveforms
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "function_check.py")
COLUMNS = ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(src_p)", "v(src_n)",
           "v(n_sel)", "v(p_sel)", "n_en", "n_full", "p_en", "p_full", "supply", "v(vdd)"]
SEGMENTS = [("lp_high_up", 1, 10e-6, 42e-6), ("lp_high_down", 1, 42e-6, 71e-6),
            ("lp_low_up", 0, 75e-6, 107e-6), ("lp_low_down", 0, 107e-6, 136e-6)]
VDD = 1.8
SQUARE_WAVE = (11e-6, 2e-6)


def ideal_run():
    """A perfect amplifier: ICM sweeps as in the bench, selection by the truth table."""
    time = np.arange(0, 137e-6, 5e-9)
    corners = [0, 5, 13, 14, 36, 38, 42, 44, 66, 67, 78, 79, 101, 103, 107, 109, 131, 132, 137]
    levels = [0, 0.6, 0.6, 0.66, 0.88, 1.0, 1.0, 0.88, 0.66, 0.6, 0.6, 0.66, 0.88, 1.0, 1.0, 0.88, 0.66, 0.6, 0.6]
    source_cm = np.interp(time, np.array(corners) * 1e-6, levels)
    toggles = np.floor((time - 11e-6) / 2e-6)
    source_d = np.where((time >= 11e-6) & (toggles % 2 == 0), 0.01, -0.01)
    icm = (source_cm + 0.84) / 2
    lp = (time < 72e-6).astype(float)
    rising = np.gradient(source_cm) >= 0
    n_sel = np.where(rising, icm > 0.782, icm > 0.768).astype(float)
    p_sel = np.where(rising, icm < 0.837, icm < 0.823).astype(float)
    ctrl = 1 - n_sel * p_sel * lp
    columns = {
        "time": time,
        "v(inp)": icm, "v(inn)": icm,
        "v(outp)": 0.84 + 0.5 * source_d, "v(outn)": 0.84 - 0.5 * source_d,
        "v(src_p)": source_cm + 0.5 * source_d, "v(src_n)": source_cm - 0.5 * source_d,
        "v(n_sel)": VDD * n_sel, "v(p_sel)": VDD * p_sel,
        "n_en": VDD * n_sel, "n_full": VDD * n_sel * ctrl,
        "p_en": VDD * p_sel, "p_full": VDD * p_sel * ctrl,
        "supply": np.full_like(time, 60e-6), "v(vdd)": np.full_like(time, VDD),
    }
    return columns


def edges_of(columns, line):
    level = (columns[line] > 0.5 * VDD).astype(int)
    return [columns["time"][k + 1] for k in np.nonzero(np.diff(level) != 0)[0]]


def checkpoints():
    return [SQUARE_WAVE[0] + k * SQUARE_WAVE[1] - 20e-9 for k in range(1, 63)]


def with_gain_and_offset(columns, gain, offset):
    """Outputs of an amplifier with closed-loop gain and input-referred offset."""
    source_d = columns["v(src_p)"] - columns["v(src_n)"]
    outd = gain * source_d + (1 - gain) * offset
    columns["v(outn)"] = 0.84 + 0.5 * outd
    columns["v(outp)"] = 0.84 - 0.5 * outd
    return columns


def move_edge(columns, lines, old, new):
    """Move the edge of each line at time old to time new, adding none."""
    time = columns["time"]
    for line in lines:
        wave = columns[line]
        index = int(np.searchsorted(time, old))
        before, after = wave[index - 2], wave[index + 1]
        if new < old:
            wave[(time >= new) & (time <= old)] = after
        else:
            wave[(time >= old - 5e-9) & (time < new)] = before


def near(columns, at, span=50e-9):
    return np.abs(columns["time"] - at) < span


class FunctionCheck(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="function_")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write_run(self, columns):
        data = np.column_stack([columns[name] for name in COLUMNS])
        with open(os.path.join(self.folder, "function.dat"), "w") as handle:
            handle.write(" ".join(COLUMNS) + "\n")
            np.savetxt(handle, data, fmt="%.9e")
        with open(os.path.join(self.folder, "segments.txt"), "w") as handle:
            for name, lp, start, stop in SEGMENTS:
                handle.write(f"{name} {lp} {start} {stop}\n")
        with open(os.path.join(self.folder, "square_wave.txt"), "w") as handle:
            handle.write(f"{SQUARE_WAVE[0]} {SQUARE_WAVE[1]}\n")

    def run_script(self):
        return subprocess.run([sys.executable, SCRIPT, "--dir", self.folder], capture_output=True, text=True)

    def run_check(self, columns):
        self.write_run(columns)
        return self.run_script()

    def errors(self, result):
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = [line for line in result.stdout.splitlines() if line.startswith("errors = ")]
        self.assertEqual(len(lines), 1)
        return int(lines[0].split("=")[1])

    def test_ideal_run_has_no_error(self):
        self.assertEqual(self.errors(self.run_check(ideal_run())), 0)

    def test_wrong_selection(self):
        columns = ideal_run()
        window = (columns["time"] > 25e-6) & (columns["time"] < 28e-6)
        columns["n_full"][window] = VDD
        self.assertGreaterEqual(self.errors(self.run_check(columns)), 1)

    def test_double_transition(self):
        columns = ideal_run()
        edge = np.nonzero(np.diff(columns["v(n_sel)"]) != 0)[0][0]
        columns["v(n_sel)"][edge + 3:edge + 6] = 0
        self.assertEqual(self.errors(self.run_check(columns)), 2)

    def test_offset_step_at_hand_over(self):
        columns = ideal_run()
        after = columns["v(n_sel)"] > 0.9
        columns["v(outp)"] = columns["v(outp)"] + np.where(after, 0.002, 0.0)
        columns["v(outn)"] = columns["v(outn)"] - np.where(after, 0.002, 0.0)
        self.assertEqual(self.errors(self.run_check(columns)), 0)

    def test_output_common_mode(self):
        columns = ideal_run()
        late = columns["time"] > 100e-6
        columns["v(outp)"][late] += 0.03
        columns["v(outn)"][late] += 0.03
        self.assertGreaterEqual(self.errors(self.run_check(columns)), 1)

    def test_non_inverting_gain(self):
        columns = ideal_run()
        columns["v(outp)"], columns["v(outn)"] = columns["v(outn)"].copy(), columns["v(outp)"].copy()
        self.assertGreater(self.errors(self.run_check(columns)), 10)

    def test_window_current(self):
        columns = ideal_run()
        window = (columns["v(n_sel)"] > 0.9) & (columns["v(p_sel)"] > 0.9) & (columns["time"] < 71e-6)
        columns["supply"][window] = 80e-6
        self.assertGreaterEqual(self.errors(self.run_check(columns)), 1)

    def test_missing_column_fails(self):
        columns = ideal_run()
        data = np.column_stack([columns[name] for name in COLUMNS[:-1]])
        with open(os.path.join(self.folder, "function.dat"), "w") as handle:
            handle.write(" ".join(COLUMNS[:-1]) + "\n")
            np.savetxt(handle, data, fmt="%.9e")
        with open(os.path.join(self.folder, "segments.txt"), "w") as handle:
            for name, lp, start, stop in SEGMENTS:
                handle.write(f"{name} {lp} {start} {stop}\n")
        with open(os.path.join(self.folder, "square_wave.txt"), "w") as handle:
            handle.write(f"{SQUARE_WAVE[0]} {SQUARE_WAVE[1]}\n")
        result = subprocess.run([sys.executable, SCRIPT, "--dir", self.folder], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("errors = ", result.stdout)

    def test_short_run_fails(self):
        columns = ideal_run()
        keep = columns["time"] < 100e-6
        result = self.run_check({name: values[keep] for name, values in columns.items()})
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("errors = ", result.stdout)

    def kinds(self, result):
        self.assertEqual(result.returncode, 0, result.stderr)
        counts = {}
        for line in result.stdout.splitlines():
            if line.startswith("# ") and " errors: " in line:
                kind, count = line[2:].split(" errors: ")
                counts[kind] = int(count)
        self.assertEqual(set(counts), {"selection", "output_cm", "gain", "supply_current", "transitions"})
        return counts

    def steps(self, result):
        self.assertEqual(result.returncode, 0, result.stderr)
        return [float(line.split("=")[1]) for line in result.stdout.splitlines()
                if line.startswith("handover_step_mv = ")]

    def test_handover_step_known(self):
        # 0 below the window, +1.5 mV inside, -0.5 mV above, input-referred
        columns = ideal_run()
        edge = edges_of(columns, "n_en")[0]
        at = min(point for point in checkpoints() if point > edge)
        move_edge(columns, ("n_en", "v(n_sel)"), edge, at - 0.3e-6)
        n_sel = columns["v(n_sel)"] > 0.9
        p_sel = columns["v(p_sel)"] > 0.9
        offset = np.where(n_sel & p_sel, 1.5e-3, np.where(n_sel, -0.5e-3, 0.0))
        offset[near(columns, at)] += 3e-3

        # hand-overs with an odd and an even number of toggles between their checkpoints
        toggles = set()
        for edge in edges_of(columns, "n_en") + edges_of(columns, "p_en"):
            here = max(point for point in checkpoints() if point < edge)
            there = min(point for point in checkpoints() if point > edge + 0.5e-6)
            toggles.add(round((there - here) / SQUARE_WAVE[1]) % 2)
        self.assertEqual(toggles, {0, 1})

        result = self.run_check(with_gain_and_offset(columns, -0.95, offset))
        self.assertEqual(self.errors(result), 0)
        steps = self.steps(result)
        self.assertEqual(len(steps), 8)
        for step, want in zip(steps, [1.5, -2.0, 2.0, -1.5] * 2):
            self.assertAlmostEqual(step, want, delta=0.005)

    def test_handover_step_sign(self):
        columns = ideal_run()
        offset = np.where(columns["v(n_sel)"] > 0.9, -1e-3, 0.0)
        steps = self.steps(self.run_check(with_gain_and_offset(columns, -1.0, offset)))
        self.assertEqual(len(steps), 8)
        for step, want in zip(steps, [-1.0, 0.0, 0.0, 1.0] * 2):
            self.assertAlmostEqual(step, want, delta=0.005)

    def disturbed_after_hand_over(self, delay):
        """Common-mode and differential kick at the first checkpoint after the first hand-over."""
        columns = ideal_run()
        edge = edges_of(columns, "n_en")[0]
        at = min(point for point in checkpoints() if point > edge)
        move_edge(columns, ("n_en", "v(n_sel)"), edge, at - delay)
        self.assertAlmostEqual(edges_of(columns, "n_en")[0], at - delay, delta=10e-9)
        kick = near(columns, at)
        columns["v(outp)"][kick] += 0.03 + 0.0025
        columns["v(outn)"][kick] += 0.03 - 0.0025
        columns["v(inp)"][kick] = 0.74
        columns["v(inn)"][kick] = 0.74
        return self.kinds(self.run_check(columns))

    def test_checkpoint_just_inside_hand_over_hold(self):
        counts = self.disturbed_after_hand_over(0.49e-6)
        self.assertEqual(counts["selection"], 0)
        self.assertEqual(counts["output_cm"], 0)
        self.assertEqual(counts["gain"], 0)

    def test_checkpoint_just_outside_hand_over_hold(self):
        counts = self.disturbed_after_hand_over(0.51e-6)
        self.assertEqual(counts["selection"], 1)
        self.assertEqual(counts["output_cm"], 1)
        self.assertEqual(counts["gain"], 1)

    def selection_at(self, level):
        # 24.98 us lies inside the window with LP high, 4.6 us after the last hand-over
        columns = ideal_run()
        point = near(columns, 24.98e-6)
        columns["v(inp)"][point] = level
        columns["v(inn)"][point] = level
        return self.kinds(self.run_check(columns))["selection"]

    def test_selection_within_trip_budget(self):
        self.assertEqual(self.selection_at(0.830 + 0.015), 0)
        self.assertEqual(self.selection_at(0.775 - 0.015), 0)

    def test_selection_outside_trip_budget(self):
        self.assertEqual(self.selection_at(0.830 + 0.019), 1)
        self.assertEqual(self.selection_at(0.775 - 0.019), 1)
        self.assertEqual(self.selection_at(0.830 - 0.019), 0)

    def assert_fails(self, result):
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("errors = ", result.stdout)
        self.assertNotIn("handover_step_mv", result.stdout)

    def test_garbled_waveform_fails(self):
        self.write_run(ideal_run())
        path = os.path.join(self.folder, "function.dat")
        with open(path) as handle:
            lines = handle.readlines()
        lines[500] = lines[500].replace("e", "x", 1)
        with open(path, "w") as handle:
            handle.writelines(lines)
        self.assert_fails(self.run_script())

    def test_missing_segments_fails(self):
        self.write_run(ideal_run())
        os.remove(os.path.join(self.folder, "segments.txt"))
        self.assert_fails(self.run_script())

    def test_garbled_segments_fails(self):
        self.write_run(ideal_run())
        with open(os.path.join(self.folder, "segments.txt"), "a") as handle:
            handle.write("lp_low_down 0 107e-6\n")
        self.assert_fails(self.run_script())

    def test_missing_square_wave_fails(self):
        self.write_run(ideal_run())
        os.remove(os.path.join(self.folder, "square_wave.txt"))
        self.assert_fails(self.run_script())

    def test_garbled_square_wave_fails(self):
        self.write_run(ideal_run())
        with open(os.path.join(self.folder, "square_wave.txt"), "w") as handle:
            handle.write("11u 2e-6\n")
        self.assert_fails(self.run_script())

    def test_square_wave_off_checkpoints_fails(self):
        # checkpoints a whole period apart see no edge of the square wave between them
        self.write_run(ideal_run())
        with open(os.path.join(self.folder, "square_wave.txt"), "w") as handle:
            handle.write("11e-6 4e-6\n")
        self.assert_fails(self.run_script())


if __name__ == "__main__":
    unittest.main()
