# ----------------------------------------------------------------------------
# test_measure.py   extractor tests on simulated RC networks
# ----------------------------------------------------------------------------
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import measure  # noqa: E402


def simulate(deck, folder, replace=None):
    """Run one case deck in folder and return the folder."""
    with open(os.path.join(CASES, deck)) as handle:
        text = handle.read()
    for old, new in (replace or {}).items():
        if old not in text:
            raise AssertionError(f"{deck}: no '{old}' to replace")
        text = text.replace(old, new)
    with open(os.path.join(folder, deck), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        raise AssertionError(f"ngspice failed on {deck}:\n{result.stdout}\n{result.stderr}")
    return folder


def two_pole(freq, gain, pole1, pole2):
    return gain / ((1 + 1j * freq / pole1) * (1 + 1j * freq / pole2))


def two_pole_unity(gain, pole1, pole2):
    low, high = math.log10(pole1), math.log10(gain * pole1 * 10)
    for _ in range(200):
        middle = 0.5 * (low + high)
        if abs(two_pole(10 ** middle, gain, pole1, pole2)) > 1:
            low = middle
        else:
            high = middle
    unity = 10 ** low
    margin = 180 - math.degrees(math.atan(unity / pole1) + math.atan(unity / pole2))
    return unity, margin


def first_order_settle(tau, ramp=2e-9, tolerance=0.005):
    return tau * math.log((tau / ramp) * (math.exp(ramp / tau) - 1) / tolerance)


class Simulated(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="measure_")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def loop(self, deck, stem, replace=None):
        simulate(deck, self.folder, replace)
        name = {"two_pole.sp": "two_pole.dat", "swapped.sp": "swapped.dat", "closed.sp": "closed.dat"}[deck]
        table = measure.read_wrdata(os.path.join(self.folder, name))
        return table["frequency"], measure.complex_column(table, stem)


class FrequencyResponse(Simulated):
    def check_two_pole(self, gain, pole1, pole2, replace=None):
        freq, loop = self.loop("two_pole.sp", "ol", replace)
        result = measure.loop_figures(freq, loop)
        unity, margin = two_pole_unity(gain, pole1, pole2)
        self.assertAlmostEqual(result["gain_db"], 20 * math.log10(gain), delta=0.01)
        self.assertLess(abs(result["ugf_hz"] / unity - 1), 0.005)
        self.assertLess(abs(result["pm_deg"] - margin), 0.2)

    def test_two_pole(self):
        self.check_two_pole(1000, 10e3, 50e6)

    def test_lower_second_pole(self):
        # 5 MHz second pole: margin near 27 deg, so a factor of 2 in either pole shows
        self.check_two_pole(1000, 10e3, 5e6, {"p2=50meg": "p2=5meg"})

    def test_doubled_first_pole(self):
        self.check_two_pole(1000, 20e3, 50e6, {"p1=10k": "p1=20k"})

    def test_swapped_sign_raises(self):
        freq, loop = self.loop("swapped.sp", "ol")
        with self.assertRaises(measure.MeasureError):
            measure.loop_figures(freq, loop)

    def test_open_loop_from_unity_feedback(self):
        freq, closed = self.loop("closed.sp", "cl", {"p2=50meg": "p2=8meg"})
        result = measure.loop_figures(freq, measure.open_from_unity(closed))
        unity, margin = two_pole_unity(1000, 10e3, 8e6)
        self.assertAlmostEqual(result["gain_db"], 60, delta=0.01)
        self.assertLess(abs(result["ugf_hz"] / unity - 1), 0.005)
        self.assertLess(abs(result["pm_deg"] - margin), 0.2)

    def test_double_injection(self):
        simulate("injection.sp", self.folder)
        voltage = measure.read_wrdata(os.path.join(self.folder, "loop_v.dat"))
        current = measure.read_wrdata(os.path.join(self.folder, "loop_i.dat"))
        freq = voltage["frequency"]
        loop = measure.double_injection(measure.complex_column(voltage, "tv"), measure.complex_column(current, "ti"))
        s = 2j * math.pi * freq
        shunt = 1 / (1 / 100e3 + s * 1e-12)
        expected = 300 / (1 + s / (2 * math.pi * 200e3)) * shunt / (100e3 + shunt)
        self.assertLess(np.max(np.abs(loop / expected - 1)), 1e-3)
        both = measure.loop_figures(freq, loop)
        alone = measure.loop_figures(freq, measure.complex_column(voltage, "tv"))
        # the loaded break point makes voltage injection alone read high
        self.assertGreater(alone["pm_deg"] - both["pm_deg"], 30)


class Settling(Simulated):
    def edges(self, deck, data):
        simulate(deck, self.folder)
        table = measure.read_wrdata(os.path.join(self.folder, data))
        first = measure.settling_time(table["time"], table["outd"], 100e-9, 1100e-9)
        second = measure.settling_time(table["time"], table["outd"], 1100e-9, 2000e-9)
        return first, second

    def test_rising_then_falling(self):
        first, second = self.edges("settle.sp", "step.dat")
        self.assertLess(abs(first / first_order_settle(18e-9) - 1), 0.01)
        self.assertLess(abs(second / first_order_settle(36e-9) - 1), 0.01)

    def test_falling_then_rising(self):
        first, second = self.edges("settle_swapped.sp", "step_swapped.dat")
        self.assertLess(abs(first / first_order_settle(18e-9) - 1), 0.01)
        self.assertLess(abs(second / first_order_settle(36e-9) - 1), 0.01)

    def test_short_window_raises(self):
        simulate("settle.sp", self.folder)
        table = measure.read_wrdata(os.path.join(self.folder, "step.dat"))
        with self.assertRaises(measure.MeasureError):
            measure.settling_time(table["time"], table["outd"], 100e-9, 160e-9)

    def test_no_edge_raises(self):
        simulate("settle.sp", self.folder)
        table = measure.read_wrdata(os.path.join(self.folder, "step.dat"))
        with self.assertRaises(measure.MeasureError):
            measure.settling_time(table["time"], table["outd"], 700e-9, 1000e-9)

    def test_step_bench_worst_edge(self):
        simulate("settle_swapped.sp", self.folder)
        with open(os.path.join(self.folder, "states.txt"), "w") as handle:
            handle.write("0 1\n")
        os.rename(os.path.join(self.folder, "step_swapped.dat"), os.path.join(self.folder, "step.dat"))
        output = run_cli(["step", "--dir", self.folder, "--edges", "100e-9,1100e-9"])
        values = figures(output, "settle_ns")
        self.assertEqual(len(values), 2)
        self.assertLess(abs(values[0] / (first_order_settle(18e-9) * 1e9) - 1), 0.01)
        self.assertLess(abs(values[1] / (first_order_settle(36e-9) * 1e9) - 1), 0.01)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        for values in ([61.0, 57.5], [57.5, 61.0]):
            self.assertEqual(measure.worst(values, "min"), 57.5)
            self.assertEqual(measure.worst(values, "max"), 61.0)

    def test_empty_raises(self):
        with self.assertRaises(measure.MeasureError):
            measure.worst([], "min")


class Flatness(unittest.TestCase):
    def test_both_orders(self):
        for values in ([21.9e6, 27.9e6, 34.8e6], [34.8e6, 27.9e6, 21.9e6]):
            self.assertAlmostEqual(measure.flatness(values), 34.8 / 21.9)

    def test_single_value_raises(self):
        with self.assertRaises(measure.MeasureError):
            measure.flatness([25e6])

    def test_non_positive_raises(self):
        with self.assertRaises(measure.MeasureError):
            measure.flatness([25e6, 0.0])


class Garbled(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="garbled_")
        simulate("two_pole.sp", self.folder)
        with open(os.path.join(self.folder, "two_pole.dat")) as handle:
            self.lines = handle.read().splitlines()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, lines):
        path = os.path.join(self.folder, "bad.dat")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        return path

    def test_missing_file(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(os.path.join(self.folder, "none.dat"))

    def test_empty_file(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(self.write([]))

    def test_truncated_row(self):
        lines = list(self.lines)
        lines[40] = " ".join(lines[40].split()[:2])
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(self.write(lines))

    def test_not_a_number(self):
        lines = list(self.lines)
        fields = lines[40].split()
        fields[1] = "nan"
        lines[40] = " ".join(fields)
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(self.write(lines))

    def test_text_in_data(self):
        lines = list(self.lines)
        lines[40] = "Warning: singular matrix"
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(self.write(lines))

    def test_scale_out_of_order(self):
        lines = list(self.lines)
        lines[40], lines[41] = lines[41], lines[40]
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(self.write(lines))

    def test_missing_column(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(os.path.join(self.folder, "two_pole.dat"), ["frequency", "cm_re"])

    def test_no_unity_crossing(self):
        table = measure.read_wrdata(os.path.join(self.folder, "two_pole.dat"))
        keep = table["frequency"] < 1e6
        with self.assertRaises(measure.MeasureError):
            measure.loop_figures(table["frequency"][keep], measure.complex_column(table, "ol")[keep])

    def write_states(self, text="1 0\n0 1\n"):
        with open(os.path.join(self.folder, "states.txt"), "w") as handle:
            handle.write(text)

    def write_lines(self, text="closed.dat 0 0 1 1\nabsent.dat 1 0 1 0\n"):
        with open(os.path.join(self.folder, "lines.txt"), "w") as handle:
            handle.write(text)

    def run_ac(self, *extra):
        return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "measure.py"), "ac",
                               "--dir", self.folder] + list(extra), capture_output=True, text=True)

    def test_cli_prints_segments_on(self):
        self.write_states()
        simulate("closed.sp", self.folder)
        shutil.copy(os.path.join(self.folder, "closed.dat"), os.path.join(self.folder, "window.dat"))
        shutil.copy(os.path.join(self.folder, "closed.dat"), os.path.join(self.folder, "above.dat"))
        with open(os.path.join(self.folder, "points.txt"), "w") as handle:
            handle.write("closed.dat 0.72 up 1\nwindow.dat 0.80 up 0\nabove.dat 0.90 up 1\n")
        self.write_lines("closed.dat 0.001 0.002 0.998 0.999\nwindow.dat 1 1 1 1\nabove.dat 1 1 0 0\n")
        result = self.run_ac()
        self.assertEqual(result.returncode, 0, result.stderr)
        rows = [line for line in result.stdout.splitlines() if line.startswith("# ") and "up" in line]
        self.assertEqual(len(rows), 3)
        self.assertTrue(rows[0].endswith("  pcore full"), rows[0])
        self.assertTrue(rows[1].endswith("  ncore full, pcore full"), rows[1])
        self.assertTrue(rows[2].endswith("  ncore full"), rows[2])
        self.assertEqual(measure.segments_on(1, 0, 1, 0), "ncore a, pcore a")

    def test_cli_missing_lines_raises(self):
        self.write_states()
        simulate("closed.sp", self.folder)
        with open(os.path.join(self.folder, "points.txt"), "w") as handle:
            handle.write("closed.dat 0.72 up 1\n")
        result = self.run_ac()
        self.assertNotEqual(result.returncode, 0)
        self.write_lines("window.dat 1 0 1 0\n")
        result = self.run_ac()
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures(result.stdout, "gain_db"), [])

    def test_cli_half_level_line_raises(self):
        self.write_states()
        simulate("closed.sp", self.folder)
        with open(os.path.join(self.folder, "points.txt"), "w") as handle:
            handle.write("closed.dat 0.72 up 1\n")
        self.write_lines("closed.dat 0 0.5 1 1\n")
        result = self.run_ac()
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures(result.stdout, "gain_db"), [])

    def test_cli_missing_point_gives_no_figure(self):
        self.write_states()
        self.write_lines()
        simulate("closed.sp", self.folder)
        with open(os.path.join(self.folder, "points.txt"), "w") as handle:
            handle.write("closed.dat 0.72 up 1\nabsent.dat 0.74 up 1\n")
        result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "measure.py"), "ac",
                                 "--dir", self.folder], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(len(figures(result.stdout, "gain_db")), 1)

    def test_cli_unsettled_detector_raises(self):
        self.write_states("1 0\n0.52 1\n")
        with open(os.path.join(self.folder, "points.txt"), "w") as handle:
            handle.write("two_pole.dat 0.72 up 1\n")
        result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "measure.py"), "ac",
                                 "--dir", self.folder], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures(result.stdout, "gain_db"), [])

    def test_cli_missing_states_raises(self):
        with open(os.path.join(self.folder, "points.txt"), "w") as handle:
            handle.write("two_pole.dat 0.72 up 1\n")
        result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "measure.py"), "ac",
                                 "--dir", self.folder], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)

    def test_cli_short_sweep_raises(self):
        self.write_states()
        with open(os.path.join(self.folder, "points.txt"), "w") as handle:
            handle.write("two_pole.dat 0.72 up 1\n")
        result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "measure.py"), "ac",
                                 "--dir", self.folder, "--expect", "22"], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures(result.stdout, "gain_db"), [])


class Trip(unittest.TestCase):
    # decision steps: name, step time, trip point, comparator delay, hold-off
    STEPS = [("n_rise", 0.301e-6, 0.782, 33e-9, 540e-9), ("p_rise", 1.501e-6, 0.837, 36e-9, 610e-9),
             ("p_fall", 2.701e-6, 0.823, 31e-9, 470e-9), ("n_fall", 3.901e-6, 0.768, 38e-9, 700e-9)]

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="trip_")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write_decisions(self, overdrive=0.020, double_pulse=False):
        time = np.arange(0, 5.1e-6, 0.5e-9)
        icm = np.full_like(time, 0.768 - 0.020)
        lines = {name: np.zeros_like(time) for name in
                 ("raw_n", "raw_p", "hold_n_high", "hold_n_low", "hold_p_high", "hold_p_low")}
        for name, at, trip, delay, hold in self.STEPS:
            line, sense = name.split("_")
            past = trip + (overdrive if sense == "rise" else -overdrive)
            icm[time >= at] = past
            level = 1.0 if sense == "rise" else 0.0
            lines[f"raw_{line}"][time >= at + delay] = level
            select = at + delay + 30e-9
            pulse = (time >= select) & (time < select + hold)
            if double_pulse and name == "p_fall":
                pulse |= (time >= select + hold + 100e-9) & (time < select + hold + 200e-9)
            lines[f"hold_{line}_{'high' if sense == 'rise' else 'low'}"][pulse] = 1.0
        columns = [time, icm, 1.8 * lines["raw_n"], 1.8 * lines["raw_p"], np.full_like(time, 1.8)]
        columns += [1.8 * lines[name] for name in ("hold_n_high", "hold_n_low", "hold_p_high", "hold_p_low")]
        with open(os.path.join(self.folder, "decision.dat"), "w") as handle:
            handle.write("time v(inp) v(xwindet.raw_n) v(xwindet.raw_p) v(vdd) v(xwindet.hold_n_high) "
                         "v(xwindet.hold_n_low) v(xwindet.hold_p_high) v(xwindet.hold_p_low)\n")
            np.savetxt(handle, np.column_stack(columns), fmt="%.9e")
        with open(os.path.join(self.folder, "decisions.txt"), "w") as handle:
            for name, at, trip, _, _ in self.STEPS:
                handle.write(f"{name} {at:.4e} {trip}\n")

    def run_trip(self, glitch=False, drop_down=False, decisions=True):
        time = np.arange(0, 415e-6, 50e-9)
        icm = np.interp(time, [0, 5e-6, 205e-6, 210e-6, 410e-6, 415e-6], [0.70, 0.70, 0.90, 0.90, 0.70, 0.70])
        up = time < 207e-6
        n_sel = np.where(up, icm > 0.782, icm > 0.768).astype(float)
        p_sel = np.where(up, icm < 0.837, icm < 0.823).astype(float)
        if drop_down:
            n_sel[~up] = 1.0
        if glitch:
            first = np.nonzero(n_sel > 0.5)[0][0]
            n_sel[first + 2:first + 4] = 0.0
        rail = np.full_like(time, 1.8)
        with open(os.path.join(self.folder, "trip.dat"), "w") as handle:
            handle.write("time v(inp) v(n_sel) v(p_sel) v(vdd)\n")
            np.savetxt(handle, np.column_stack([time, icm, 1.8 * n_sel, 1.8 * p_sel, rail]), fmt="%.9e")
        if decisions:
            self.write_decisions()
        return self.post()

    def post(self):
        return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "measure.py"), "trip",
                               "--dir", self.folder], capture_output=True, text=True)

    def test_known_trips(self):
        result = self.run_trip()
        self.assertEqual(result.returncode, 0, result.stderr)
        hysteresis = figures(result.stdout, "hysteresis_mv")
        guard = figures(result.stdout, "guard_mv")
        self.assertEqual(len(hysteresis), 2)
        for value in hysteresis:
            self.assertAlmostEqual(value, 14.0, delta=0.2)
        self.assertEqual(len(guard), 4)
        for value, expected in zip(guard, [7.0, 7.0, 7.0, 7.0]):
            self.assertAlmostEqual(value, expected, delta=0.2)
        self.assertEqual(figures(result.stdout, "extra_edges"), [0.0])

    def test_known_decisions_and_holds(self):
        result = self.run_trip()
        self.assertEqual(result.returncode, 0, result.stderr)
        decisions = figures(result.stdout, "decision_ns")
        holds = figures(result.stdout, "holdoff_ns")
        self.assertEqual(len(decisions), 4)
        self.assertEqual(len(holds), 4)
        for value, (_, _, _, delay, hold) in zip(decisions, self.STEPS):
            self.assertAlmostEqual(value, delay * 1e9, delta=0.6)
        for value, (_, _, _, _, hold) in zip(holds, self.STEPS):
            self.assertAlmostEqual(value, hold * 1e9, delta=1.0)

    def test_glitch_counts_two_edges(self):
        result = self.run_trip(glitch=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures(result.stdout, "extra_edges"), [2.0])

    def test_missing_edge_raises(self):
        result = self.run_trip(drop_down=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures(result.stdout, "extra_edges"), [])

    def test_missing_decision_file_fails(self):
        result = self.run_trip(decisions=False)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures(result.stdout, "decision_ns"), [])

    def test_short_overdrive_fails(self):
        self.run_trip()
        self.write_decisions(overdrive=0.010)
        result = self.post()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not 20 mV past", result.stderr)

    def test_second_hold_pulse_fails(self):
        self.run_trip()
        self.write_decisions(double_pulse=True)
        result = self.post()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("expected one pulse", result.stderr)

    def test_garbled_decision_list_fails(self):
        self.run_trip()
        with open(os.path.join(self.folder, "decisions.txt"), "a") as handle:
            handle.write("n_rise soon 0.78\n")
        result = self.post()
        self.assertNotEqual(result.returncode, 0)


def run_cli(arguments):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "measure.py")] + arguments,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise AssertionError(result.stderr)
    return result.stdout


def figures(output, name):
    values = []
    for line in output.splitlines():
        if line.startswith(f"{name} = "):
            values.append(float(line.split("=")[1]))
    return values


if __name__ == "__main__":
    unittest.main()
