# ----------------------------------------------------------------------------
# test_datasheet.py   datasheet generator on a small made-up run
# ----------------------------------------------------------------------------
import json
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "datasheet.py")
CASES = os.path.join(ROOT, "tests", "cases")
SIGNOFF = os.path.join(CASES, "datasheet_signoff")
RUN = os.path.join(CASES, "datasheet_run")
FREQUENCY = np.logspace(1, 9, 161)

# step bench loop: T = 49 at low frequency, poles at 100 kHz and 20 MHz
LOOP_GAIN = 49.0


# ============================================================================
# Bench outputs
# ============================================================================
def write_columns(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.10e")


def write_ac(folder, lp):
    os.makedirs(folder)
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write("* The cells of bench ac\n* ncore, extracted by Magic\n* cmp\n")
    with open(os.path.join(folder, "points.txt"), "w") as handle:
        for index, icm in enumerate((0.72, 0.80, 0.92), start=1):
            handle.write(f"ac_point{index}.dat {icm:.2f} up {lp}\n")
            gain = 10 ** ((60 + index) / 20) / ((1 + 1j * FREQUENCY / 2e4) * (1 + 1j * FREQUENCY / 1e8))
            closed = gain / (1 + gain)
            write_columns(os.path.join(folder, f"ac_point{index}.dat"), ["frequency", "cl_re", "cl_im"],
                          [FREQUENCY, closed.real, closed.imag])


def write_step(folder):
    os.makedirs(folder)
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write("* The cells of bench step\n* ncore, extracted by Magic\n")
    time = np.arange(0, 2500e-9 + 1e-12, 1e-9)
    outd = np.full_like(time, -0.098)
    rising = (time >= 500e-9) & (time < 1500e-9)
    outd[rising] = 0.098 - 0.196 * np.exp(-(time[rising] - 500e-9) / 50e-9)
    falling = time >= 1500e-9
    outd[falling] = -0.098 + 0.196 * np.exp(-(time[falling] - 1500e-9) / 50e-9)
    write_columns(os.path.join(folder, "step.dat"), ["time", "outd"], [time, outd])

    # double injection: equal voltage and current ratios of 2 T + 1 give a loop gain T
    loop = LOOP_GAIN / ((1 + 1j * FREQUENCY / 1e5) * (1 + 1j * FREQUENCY / 2e7))
    ratio = 2 * loop + 1
    with open(os.path.join(folder, "loop_points.txt"), "w") as handle:
        handle.write("\n")
        for point, icm in enumerate((0.717, 0.820, 0.921), start=1):
            write_columns(os.path.join(folder, f"loop{point}_v.dat"), ["frequency", "tv_re", "tv_im"],
                          [FREQUENCY, ratio.real, ratio.imag])
            write_columns(os.path.join(folder, f"loop{point}_i.dat"), ["frequency", "ti_re", "ti_im"],
                          [FREQUENCY, ratio.real, ratio.imag])
            handle.write(f"loop{point} {icm} point{point} 1\n")


def write_function(folder):
    """One hand-over at 30 us with a 5 mV output common-mode kick 40 ns later."""
    os.makedirs(folder)
    time = np.arange(0, 182e-6, 20e-9)
    vdd = np.full_like(time, 1.8)
    icm = np.interp(time, [0, 10e-6, 50e-6, 90e-6], [0.72, 0.72, 0.92, 0.72])
    n_sel = np.where(time >= 30e-6, 1.8, 0.0)
    kick = np.where(time >= 30.04e-6, 0.005 * np.exp(-(time - 30.04e-6) / 100e-9), 0.0)
    names = ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(n_sel)", "v(p_sel)",
             "n_en", "n_full", "p_en", "p_full", "v(vdd)"]
    write_columns(os.path.join(folder, "function.dat"), names,
                  [time, icm, icm, 0.84 + kick, 0.84 + kick, n_sel, vdd, n_sel, vdd - n_sel, vdd, vdd, vdd])
    with open(os.path.join(folder, "segments.txt"), "w") as handle:
        handle.write("lp_high_up 1 10e-6 50e-6\nlp_high_down 1 50e-6 90e-6\n")


def make_run(folder, step=True):
    shutil.copytree(RUN, folder)
    spec = os.path.join(folder, "logta", "spec")
    write_ac(os.path.join(spec, "ac", "tt_lp_1"), 1)
    write_ac(os.path.join(spec, "ac", "tt_lp_0"), 0)
    if step:
        for corner in ("tt", "ss_hot"):
            write_step(os.path.join(spec, "step", corner))
    write_function(os.path.join(spec, "function", "ss_hot"))
    os.makedirs(os.path.join(spec, "function", "tt"))
    with open(os.path.join(spec, "function", "tt", "post.log"), "w") as handle:
        handle.write("# supply current with LP high: 156.5 uA outside, 140.0 uA inside the window\nerrors = 0\n")
    os.makedirs(os.path.join(spec, "trip", "ff_hot"))
    with open(os.path.join(spec, "trip", "ff_hot", "cells.spice"), "w") as handle:
        handle.write("* The cells of bench trip\n* bias\n* cmp\n")


def generate(run, out):
    return subprocess.run([sys.executable, SCRIPT, run, "--signoff", SIGNOFF, "--out", os.path.join(out, "datasheet.md")],
                          capture_output=True, text=True)


def replace_once(test, path, old, new):
    with open(path) as handle:
        text = handle.read()
    test.assertIn(old, text)
    with open(path, "w") as handle:
        handle.write(text.replace(old, new, 1))


def table_line(text, first):
    lines = [line for line in text.splitlines() if line.startswith(f"| {first} |")]
    if len(lines) != 1:
        raise AssertionError(f"{len(lines)} table lines start with '{first}'")
    return lines[0]


# ============================================================================
# Model column
# ============================================================================
MODEL_TABLE = """#    icm  lp      cores         gain dB         ugf MHz        pm deg  ugf err
#                         trans   model   trans   model  trans  model        %
#  0.720   1      pcore   75.74   75.88   23.86   24.04   74.8   76.8    +0.76
#  0.920   1      ncore   64.15   64.25   23.50   23.29   86.5   87.3    -0.88
#  0.800   0  both full   69.12   69.08   43.52   44.33   73.0   74.9    +1.86
ugf_error_pct = 0.76
"""


class ModelColumn(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="datasheet_model_")
        self.run_folder = os.path.join(self.folder, "run")
        make_run(self.run_folder)
        self.signoff = os.path.join(self.folder, "signoff")
        shutil.copytree(SIGNOFF, self.signoff)
        with open(os.path.join(self.signoff, "pending")) as handle:
            kept = [line for line in handle if not line.startswith(("model ", "logta:spec:model_ugf"))]
        with open(os.path.join(self.signoff, "pending"), "w") as handle:
            handle.writelines(kept)
        self.table = os.path.join(self.run_folder, "logta", "spec", "model", "tt", "command.log")
        os.makedirs(os.path.dirname(self.table))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def generate(self, table):
        with open(self.table, "w") as handle:
            handle.write(table)
        out = os.path.join(self.folder, "doc", "datasheet.md")
        result = subprocess.run([sys.executable, SCRIPT, self.run_folder, "--signoff", self.signoff, "--out", out],
                                capture_output=True, text=True)
        text = open(out).read() if os.path.isfile(out) else ""
        return result, text

    def test_worst_model_figures(self):
        result, text = self.generate(MODEL_TABLE)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("| `gain` | >= 55 dB | not run | 62.22 dB at ff_hot, LP high | 64.25 dB at tt | met |", text)
        self.assertIn("| `settling` | <= 400 ns | not run | 427 ns at ss_hot | not modelled | missed |", text)

    def test_given_commit(self):
        with open(self.table, "w") as handle:
            handle.write(MODEL_TABLE)
        out = os.path.join(self.folder, "doc", "datasheet.md")
        result = subprocess.run([sys.executable, SCRIPT, self.run_folder, "--signoff", self.signoff, "--out", out,
                                 "--commit", "1234abc"], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(out) as handle:
            text = handle.read()
        self.assertIn("made at commit 1234abc, as the command that generated this file gives it", text)
        self.assertIn("commit 1234abc.", text)

    def test_garbled_model_line_fails(self):
        result, _ = self.generate(MODEL_TABLE.replace("64.25", "6x.25"))
        self.assertNotEqual(result.returncode, 0)


class SchematicColumn(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="datasheet_schematic_")
        self.run_folder = os.path.join(self.folder, "run")
        make_run(self.run_folder)
        self.schematic = os.path.join(self.folder, "schematic")
        shutil.copytree(os.path.join(RUN, "logta", "spec"), os.path.join(self.schematic, "spec"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def generate(self):
        out = os.path.join(self.folder, "doc", "datasheet.md")
        result = subprocess.run([sys.executable, SCRIPT, self.run_folder, "--signoff", SIGNOFF, "--out", out,
                                 "--schematic", self.schematic, "--schematic-commit", "5678def"],
                                capture_output=True, text=True)
        text = open(out).read() if os.path.isfile(out) else ""
        return result, text

    def test_schematic_figures(self):
        result, text = self.generate()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("| `gain` | >= 55 dB | 62.22 dB at ff_hot, LP high | 62.22 dB at ff_hot, LP high | not built | met |",
                      text)
        self.assertIn("commit 5678def", text)

    def test_garbled_schematic_values_fail(self):
        path = os.path.join(self.schematic, "spec", "values.csv")
        with open(path) as handle:
            table = handle.read()
        with open(path, "w") as handle:
            handle.write(table.replace("62.22", "62.x2", 1))
        result, _ = self.generate()
        self.assertNotEqual(result.returncode, 0)


# ============================================================================
# Known content
# ============================================================================
class KnownRun(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp(prefix="datasheet_")
        cls.run_folder = os.path.join(cls.folder, "run")
        cls.out = os.path.join(cls.folder, "doc")
        make_run(cls.run_folder)
        cls.result = generate(cls.run_folder, cls.out)
        path = os.path.join(cls.out, "datasheet.md")
        cls.text = ""
        if os.path.isfile(path):
            with open(path) as handle:
                cls.text = handle.read()

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def test_exit_and_files(self):
        self.assertEqual(self.result.returncode, 0, self.result.stderr)
        for name in ("datasheet.md", "datasheet_ac.png", "datasheet_step.png", "datasheet_handover.png"):
            path = os.path.join(self.out, name)
            self.assertTrue(os.path.isfile(path), name)
            self.assertLess(os.path.getsize(path), 100_000, name)

    def test_generated_header(self):
        head = "\n".join(self.text.splitlines()[:4])
        self.assertIn("generated by `make datasheet`", head)
        self.assertIn("record no commit, so the commit given is that of the checkout at generation", head)
        self.assertIn("1 of the 1 source files that the run read differs from this checkout: `circuit/logta.sp`", self.text)

    def test_rows(self):
        for line in ("| `gain` | >= 55 dB | not run | 62.22 dB at ff_hot, LP high | not built | met |",
                     "| `settling` | <= 400 ns | not run | 427 ns at ss_hot | not built | missed |",
                     "| `power` | <= 0.36 mW | 0.25165 mW at tt | not run | not built | met |",
                     "| `power_full` | none, reported | 0.35699 mW at tt | not run | not built | reported (stretch) |",
                     "| `hysteresis` | 10 to 16 mV | 10.42 mV at ff_hot | not run | not built | met |",
                     "| `model_ugf` | <= 15 % | not built | not built | not built | not built |",
                     "| `noise` | <= 150 uVrms | not run | not run | not built | not run |",
                     "| `gain` | >= 55 dB | 63.1 dB at tt, LP low | met |"):
            self.assertIn(line, self.text)

    def test_open_rows_carry_pending_reasons(self):
        self.assertIn("| `settling` | missed | 427.0 ns at ss_hot against 400 ns, test reason one |", self.text)
        self.assertIn("| `handover_cm` | missed | 23.2 mV at ss_hot against 10 mV, test reason two |", self.text)
        self.assertIn("| `noise` | not run | not in the pending list |", self.text)

    def test_worst_at_each_corner(self):
        self.assertIn("| `gain` | dB | 64.15 | not run | not run | 62.22 |", self.text)
        self.assertIn("| `settling` | ns | 349.7 | not run | 427 | not run |", self.text)
        self.assertIn("| `cmfb_target_mismatch` | mV | -18.4 | not judged | not judged | not judged |", self.text)

    def test_feedback_gain(self):
        line = [line for line in self.text.splitlines() if line.startswith("| tt | 0.717 |")][0]
        fields = [field.strip() for field in line.strip("|").split("|")]
        self.assertEqual(fields[2:4], ["33.8", "39.8"])
        self.assertEqual(fields[6], "-2.00")
        self.assertIn("| tt | -98.0 | 98.0 | -98.0 | -0.9800 (-2.00 %) | -0.9800 (-2.00 %) |", self.text)
        self.assertIn("| ss_cold | not run | not run | not run | not run | not run |", self.text)

    def test_closed_loop_network(self):
        capacitor = "a 10 um x 10 um MIM capacitor (about 0.21 pF) across each feedback resistor"
        self.assertIn("| closed-loop benches (step, function, crossing, hold) | 200 kOhm res_high_po in inverting feedback, with " + capacitor
                      + ", loop factor one half |", self.text)
        self.assertIn("Without the feedback capacitors the loop rings, and the settling row fails at every corner.",
                      self.text)
        section = self.text.split("## 6 Gain in the feedback circuit", 1)[1]
        opening = section.strip().split("\n", 1)[0]
        self.assertIn("equal 200 kOhm res_high_po resistors, " + capacitor, opening)

    def test_handover_and_power(self):
        self.assertIn("The excursion is 5 mV after n_en rises at 30 us", self.text)
        self.assertIn("| tt | 156.5 | 140.0 | 0.252 |", self.text)
        self.assertIn("| ss_cold | not run | not run | not run |", self.text)

    def test_faults(self):
        line = table_line(self.text, "`datasheet_fault`")
        self.assertIn("This one is an input of the datasheet tests, is never applied and holds no change.", line)
        self.assertNotIn("Deliberate", line)
        self.assertIn("| pass | caught by spec:gain", line)
        self.assertIn("| `fault_logic` | the test logic fault is not built yet |", self.text)

    def test_figures_name_their_run(self):
        for caption in ("Figure 1.", "Figure 2.", "Figure 3."):
            line = [line for line in self.text.splitlines() if line.startswith(caption)][0]
            self.assertIn("`signoff run signoff/logta.toml`", line)
            self.assertIn("commit ", line)
            self.assertIn("corner", line)


# ============================================================================
# Order, commit and missing benches
# ============================================================================
class Variants(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="datasheet_")
        self.run_folder = os.path.join(self.folder, "run")
        self.out = os.path.join(self.folder, "doc")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def text(self):
        with open(os.path.join(self.out, "datasheet.md")) as handle:
            return handle.read()

    def test_reversed_values_and_recorded_commit(self):
        make_run(self.run_folder)
        path = os.path.join(self.run_folder, "logta", "spec", "values.csv")
        with open(path) as handle:
            header, *rows = handle.read().splitlines()
        with open(path, "w") as handle:
            handle.write("\n".join([header, *reversed(rows)]) + "\n")
        report = os.path.join(self.run_folder, "logta", "report.json")
        with open(report) as handle:
            content = json.load(handle)
        content["commit"] = "abc1234"
        with open(report, "w") as handle:
            json.dump(content, handle)
        result = generate(self.run_folder, self.out)
        self.assertEqual(result.returncode, 0, result.stderr)
        text = self.text()
        self.assertIn("made at commit abc1234 as its report records", text)
        self.assertIn("| `gain` | dB | 64.15 | not run | not run | 62.22 |", text)
        self.assertIn("| `settling` | ns | 349.7 | not run | 427 | not run |", text)
        self.assertIn("| `cmfb_target_mismatch` | mV | -18.4 |", text)
        self.assertIn("| `hysteresis` | mV | 11.14 | not run | not run | 10.42 |", text)

    def test_missing_step_bench_is_not_run(self):
        make_run(self.run_folder, step=False)
        result = generate(self.run_folder, self.out)
        self.assertEqual(result.returncode, 0, result.stderr)
        text = self.text()
        self.assertIn("| tt | not run | not run | not run | not run | not run | not run |", text)
        self.assertIn("The step bench was not run at any corner", text)
        self.assertFalse(os.path.exists(os.path.join(self.out, "datasheet_step.png")))


# ============================================================================
# Closed-loop decks against the datasheet's network
# ============================================================================
class FeedbackNetwork(unittest.TestCase):
    def setUp(self):
        sys.path.insert(0, os.path.join(ROOT, "scripts"))
        import datasheet
        self.datasheet = datasheet
        self.folder = tempfile.mkdtemp(prefix="datasheet_bench_")
        for name in ("closed_loop.sp", "step.sp", "hold.sp", "function_setup.sp", "ac.sp"):
            shutil.copy(os.path.join(ROOT, "bench", name), self.folder)

    def tearDown(self):
        sys.path.remove(os.path.join(ROOT, "scripts"))
        shutil.rmtree(self.folder)

    def edit(self, name, old, new):
        replace_once(self, os.path.join(self.folder, name), old, new)

    def test_project_decks(self):
        sides = self.datasheet.feedback_cap_sides(os.path.join(ROOT, "bench"))
        self.assertEqual(sorted(sides), ["function_setup.sp", "hold.sp", "step.sp"])
        self.datasheet.check_feedback_network(os.path.join(ROOT, "bench"))

    def test_other_capacitor_refused(self):
        self.edit("hold.sp", "cf_side=10", "cf_side=12")
        with self.assertRaisesRegex(self.datasheet.DatasheetError, r"hold\.sp \(12 um\)"):
            self.datasheet.check_feedback_network(self.folder)

    def test_missing_capacitor_size_refused(self):
        self.edit("step.sp", " cf_side=10", "")
        with self.assertRaisesRegex(self.datasheet.DatasheetError, "step.sp: includes the closed-loop network"):
            self.datasheet.check_feedback_network(self.folder)


# ============================================================================
# Missing or garbled inputs
# ============================================================================
class BadInputs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="datasheet_")
        self.run_folder = os.path.join(self.folder, "run")
        self.out = os.path.join(self.folder, "doc")
        make_run(self.run_folder)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def edit(self, relative, old, new):
        replace_once(self, os.path.join(self.run_folder, relative), old, new)

    def refused(self, message):
        result = generate(self.run_folder, self.out)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(message, result.stderr)
        self.assertFalse(os.path.exists(os.path.join(self.out, "datasheet.md")))

    def test_missing_values(self):
        os.remove(os.path.join(self.run_folder, "logta", "spec", "values.csv"))
        self.refused("values missing")

    def test_missing_core_run(self):
        shutil.rmtree(os.path.join(self.run_folder, "core"))
        self.refused("no sign-off run of core")

    def test_value_not_a_number(self):
        self.edit("logta/spec/values.csv", "gain,tt lp=1,70.0", "gain,tt lp=1,seventy")
        self.refused("is not a number")

    def test_values_header(self):
        self.edit("logta/spec/values.csv", "row,where,value,unit,netlist", "row,where,value")
        self.refused("header")

    def test_table_row_cut_short(self):
        self.edit("logta/spec/table.md", "| ss_hot | 314.2 | 427 | missed on the schematic |", "| ss_hot |")
        self.refused("columns")

    def test_table_row_unknown(self):
        self.edit("logta/spec/table.md", "| test gain |", "| some other gain |")
        self.refused("is not in the logta configuration")

    def test_table_disagrees_with_values(self):
        self.edit("logta/spec/table.md", "| 62.22 | dB | ff_hot lp=1 |", "| 52.22 | dB | ff_hot lp=1 |")
        self.refused("is none of its values.csv figures")

    def test_report_not_json(self):
        with open(os.path.join(self.run_folder, "logta", "report.json"), "w") as handle:
            handle.write('{"verdict": "OPEN", "checks": {')
        self.refused("not JSON")

    def test_garbled_ac_waveform(self):
        path = os.path.join(self.run_folder, "logta", "spec", "ac", "tt_lp_1", "ac_point2.dat")
        with open(path) as handle:
            lines = handle.read().splitlines()
        lines[5] = "1.0e+03 nan 0.0"
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        self.refused("NaN")

    def test_missing_loop_file(self):
        os.remove(os.path.join(self.run_folder, "logta", "spec", "step", "tt", "loop2_i.dat"))
        self.refused("waveform file missing")


if __name__ == "__main__":
    unittest.main()
