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


class FunctionCheck(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="function_")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_check(self, columns):
        data = np.column_stack([columns[name] for name in COLUMNS])
        with open(os.path.join(self.folder, "function.dat"), "w") as handle:
            handle.write(" ".join(COLUMNS) + "\n")
            np.savetxt(handle, data, fmt="%.9e")
        with open(os.path.join(self.folder, "segments.txt"), "w") as handle:
            for name, lp, start, stop in SEGMENTS:
                handle.write(f"{name} {lp} {start} {stop}\n")
        return subprocess.run([sys.executable, SCRIPT, "--dir", self.folder], capture_output=True, text=True)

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
        result = subprocess.run([sys.executable, SCRIPT, "--dir", self.folder], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("errors = ", result.stdout)

    def test_short_run_fails(self):
        columns = ideal_run()
        keep = columns["time"] < 100e-6
        result = self.run_check({name: values[keep] for name, values in columns.items()})
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("errors = ", result.stdout)


if __name__ == "__main__":
    unittest.main()
