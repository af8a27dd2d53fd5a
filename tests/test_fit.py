# ----------------------------------------------------------------------------
# test_fit.py   model fit on synthetic block responses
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
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402

# ============================================================================
# Known answer
# ============================================================================
# Each segment differs from its partner, so that a swapped or doubled
# segment shows. Targets are offsets from vocm in volts.
SEGMENTS = {
    "n": {"gm": (110e-6, 130e-6), "go": (1 / 15e6, 1 / 12e6), "gcm": (40e-6, 45e-6), "target": (1.0e-3, -2.0e-3)},
    "p": {"gm": (125e-6, 118e-6), "go": (1 / 60e6, 1 / 50e6), "gcm": (30e-6, 34e-6), "target": (2.5e-3, 0.5e-3)},
}
# by state (a segment alone, both): cascode pole, booster unity gain,
# output capacitance, loop pole
NODES = {
    "n": {"fc": (500e6, 450e6), "fu": (0.0, 0.0), "cout": (290e-15, 280e-15), "fcm": (20e6, 35e6)},
    "p": {"fc": (60e6, 100e6), "fu": (10e6, 8e6), "cout": (380e-15, 370e-15), "fcm": (15e6, 27e6)},
}
# each core's far end: input common mode, then gm, ro, cascode pole and
# booster unity gain over those at the centre
FAR = {"n": (0.92, 1.05, 0.8, 0.9, 1.0), "p": (0.72, 0.9, 0.6, 0.8, 0.3)}
CENTRE = 0.80
OFFSET = 0.4e-3
BOOSTER_GAIN = 1e3


def cascode(freq, fc, fu):
    """Pair current to output current of a cascode whose source node a booster may regulate."""
    s = 2j * math.pi * freq
    wc, wu = 2 * math.pi * fc, 2 * math.pi * fu
    if fu == 0:
        return wc / (s + wc)
    # booster: dv_b/dt = wu v_d - (wu / gain) v_b, and the cascode carries
    # gc (v_d + v_b), so i_out = i_in (1 + A) / (1 + A + s / wc)
    booster = wu / (s + wu / BOOSTER_GAIN)
    return (1 + booster) / (1 + booster + s / wc)


def write_table(path, freq, columns):
    names = ["frequency"] + list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:>16s}" for name in names) + "\n")
        for row in range(len(freq)):
            values = [freq[row]] + [columns[name][row] for name in columns]
            handle.write(" ".join(f"{value: .8e}" for value in values) + "\n")


def write_blocks(folder, freq=None):
    """Block bench files of the known answer, as model/blocks.sp writes them."""
    freq = np.logspace(2, 9, 141) if freq is None else freq
    dc_lines = []
    for state, index in (("a", 0), ("full", 1), ("far", 1)):
        driven_in, driven_out = {}, {}
        for core in ("n", "p"):
            segment, node = SEGMENTS[core], NODES[core]
            icm, gm_ratio, ro_ratio, fc_ratio, fu_ratio = FAR[core] if state == "far" else (CENTRE, 1, 1, 1, 1)
            used = slice(0, index + 1)
            gm = sum(segment["gm"][used]) * gm_ratio
            go = sum(segment["go"][used]) / ro_ratio
            gcm = sum(segment["gcm"][used])
            ydm = go + 2j * math.pi * freq * node["cout"][index]
            ycm = ydm + gcm / (1 + 1j * freq / node["fcm"][index])
            gm_f = gm * cascode(freq, node["fc"][index] * fc_ratio, node["fu"][index] * fu_ratio)

            # Inputs at +-0.5 V and outputs at 1 V: each output sources half
            # the differential current less the common-mode admittance.
            driven_in[f"outp_{core}"] = gm_f / 2 - ycm
            driven_in[f"outn_{core}"] = -gm_f / 2 - ycm
            driven_out[f"outp_{core}"] = -ydm / 2
            driven_out[f"outn_{core}"] = ydm / 2

            conductances = [segment["go"][k] + segment["gcm"][k] for k in range(index + 1)]
            target = sum(g * t for g, t in zip(conductances, segment["target"])) / sum(conductances)
            source = sum(conductances) * (target - OFFSET)
            dc_lines.append(f"{state} {core} {icm:.6f} {OFFSET:.9e} {source:.9e} {source:.9e}")
        for run, currents in (("in", driven_in), ("out", driven_out)):
            columns = {}
            for name, value in currents.items():
                columns[f"{name}_re"] = value.real
                columns[f"{name}_im"] = value.imag
            write_table(os.path.join(folder, f"block_{state}_{run}.dat"), freq, columns)
    with open(os.path.join(folder, "block_dc.txt"), "w") as handle:
        handle.write("\n" + "\n".join(dc_lines) + "\n")


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="fit_")

    def tearDown(self):
        shutil.rmtree(self.folder)

    def command(self):
        return subprocess.run([sys.executable, os.path.join(ROOT, "model", "fit.py"), self.folder],
                              capture_output=True, text=True)


class KnownAnswer(Folder):
    def setUp(self):
        super().setUp()
        write_blocks(self.folder)
        self.parameters, self.misfits = fit.fit_folder(self.folder)

    def close(self, name, expected, tolerance):
        value = self.parameters[name]
        if expected == 0:
            self.assertEqual(value, 0, name)
        else:
            self.assertLess(abs(value / expected - 1), tolerance, f"{name} = {value:.6g}, expected {expected:.6g}")

    def test_segments(self):
        for core, segment in SEGMENTS.items():
            for index, tag in enumerate("ab"):
                self.close(f"gm_{core}{tag}", segment["gm"][index], 1e-4)
                self.close(f"ro_{core}{tag}", 1 / segment["go"][index], 1e-3)
                self.close(f"gcm_{core}{tag}", segment["gcm"][index], 2e-3)

    def test_targets(self):
        for core, segment in SEGMENTS.items():
            for index, tag in enumerate("ab"):
                self.assertAlmostEqual(self.parameters[f"dcm_{core}{tag}"], segment["target"][index], delta=2e-6)

    def test_input_drain_nodes(self):
        for core, node in NODES.items():
            for index, tag in enumerate("af"):
                self.close(f"fc_{core}{tag}", node["fc"][index], 1e-3)
                self.close(f"fu_{core}{tag}", node["fu"][index], 1e-3)
                self.close(f"fcm_{core}{tag}", node["fcm"][index], 1e-2)
        for misfit in self.misfits.values():
            self.assertLess(misfit, 1e-4)

    def test_common_mode_slopes(self):
        for core, (icm, *ratios) in FAR.items():
            for name, ratio in zip(("kgm", "kro", "kfc", "kfu"), ratios):
                self.assertAlmostEqual(self.parameters[f"{name}_{core}"], math.log(ratio) / (icm - CENTRE), delta=1e-3, msg=name)
        self.assertAlmostEqual(self.parameters["icm_fit"], CENTRE, delta=1e-9)

    def test_output_capacitance(self):
        for core, node in NODES.items():
            for index, tag in enumerate("af"):
                self.close(f"cout_{core}{tag}", node["cout"][index], 1e-6)

    def test_command_writes_parameters(self):
        result = self.command()
        self.assertEqual(result.returncode, 0, result.stderr)
        written = {}
        with open(os.path.join(self.folder, "fit.txt")) as handle:
            for line in handle:
                if " = " in line and not line.startswith("#"):
                    name, value = line.split(" = ")
                    written[name] = float(value)
        self.assertEqual(set(written), set(self.parameters))
        self.assertAlmostEqual(written["gm_pb"] / SEGMENTS["p"]["gm"][1], 1, delta=1e-5)


# ============================================================================
# Inputs that must fail
# ============================================================================
class BadInput(Folder):
    def setUp(self):
        super().setUp()
        write_blocks(self.folder)

    def refused(self, words):
        with self.assertRaises(fit.FitError) as caught:
            fit.fit_folder(self.folder)
        self.assertIn(words, str(caught.exception))
        result = self.command()
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(words, result.stderr)
        self.assertFalse(os.path.exists(os.path.join(self.folder, "fit.txt")))

    def test_missing_run(self):
        os.remove(os.path.join(self.folder, "block_full_out.dat"))
        self.refused("waveform file missing")

    def test_missing_operating_point(self):
        os.remove(os.path.join(self.folder, "block_dc.txt"))
        self.refused("operating-point file missing")

    def test_truncated_run(self):
        shutil.copy(os.path.join(CASES, "model_block_truncated.dat"), os.path.join(self.folder, "block_a_in.dat"))
        self.refused("columns")

    def test_text_in_run(self):
        path = os.path.join(self.folder, "block_full_in.dat")
        with open(path) as handle:
            lines = handle.readlines()
        lines[20] = lines[20].replace("e", "x", 3)
        with open(path, "w") as handle:
            handle.writelines(lines)
        self.refused("not a number")

    def test_garbled_operating_point(self):
        path = os.path.join(self.folder, "block_dc.txt")
        with open(path) as handle:
            lines = handle.readlines()
        cases = [
            (lines + [lines[-1]], "given twice"),
            (lines[:-1] + ["far p 0.72 0.0 nan 1e-8\n"], "NaN or infinite value"),
            (lines[:-1] + ["far p 0.72 0.0 1e-8\n"], "expected state, core, input common mode, offset and two currents"),
            (lines[:-1], "no line for far p"),
        ]
        for text, words in cases:
            with open(path, "w") as handle:
                handle.writelines(text)
            self.refused(words)

    def test_no_convergence(self):
        # gm that wanders in phase fits no cascode
        path = os.path.join(self.folder, "block_a_in.dat")
        table = np.loadtxt(path, skiprows=1)
        turn = np.exp(1j * np.linspace(0, 40, table.shape[0]))
        for column in (5, 7):
            value = (table[:, column] + 1j * table[:, column + 1]) * turn
            table[:, column], table[:, column + 1] = value.real, value.imag
        with open(path) as handle:
            header = handle.readline()
        with open(path, "w") as handle:
            handle.write(header)
            np.savetxt(handle, table, fmt="% .8e")
        self.refused("pcore a: input-drain fit")

    def test_band_not_covered(self):
        shutil.rmtree(self.folder)
        os.makedirs(self.folder)
        write_blocks(self.folder, np.logspace(4, 8, 81))
        self.refused("not 1 kHz to")


# ============================================================================
# Compiled model against its equations
# ============================================================================
MODEL_DECK = """model check
.param vdd=1.8 lp=1 icm=0.80
Vdd    vdd    0      {vdd}
Vss    vss    0      0
Vocm   vocm   0      0.84
Vrefn  vrefn  0      0.775
Vrefp  vrefp  0      0.830
Ibias  vdd    ibias  10u
Vlp    lp     0      {lp*vdd}
Vcm    cm     0      {icm}
Vac    drive  0      dc 0  ac 1
Einp   inp    cm     drive 0  0.5
Einn   inn    cm     drive 0  -0.5
Ndut   vdd vss inp inn outp outn vocm vrefn vrefp ibias lp n_sel p_sel  logta_check
+ PARAMETERS
.model logta_check logta
Cloadp outp   0      1p
Cloadn outn   0      1p
.option keepopinfo
.control
pre_osdi logta.osdi
set wr_singlescale
set wr_vecnames
foreach mode 1 0
  alterparam lp = $mode
  reset
  ac dec 20 10 10g
  let ol = v(outp) - v(outn)
  let ol_re = real(ol)
  let ol_im = imag(ol)
  wrdata check_lp{$mode}.dat ol_re ol_im
  setplot previous
  let levels = v(n_sel) + 10*v(p_sel) + 100*v(outp) + 1000*v(outn)
  echo "$&levels" > check_op{$mode}.txt
end
.endc
.end
"""


@unittest.skipIf(shutil.which("openvaf") is None, "openvaf is not installed")
class CompiledModel(Folder):
    """Open loop of the model in the window: gain gm ro and unity gain gm / C."""

    GM = {"gm_na": 100e-6, "gm_nb": 80e-6, "gm_pa": 60e-6, "gm_pb": 40e-6}
    RO = {"ro_na": 10e6, "ro_nb": 20e6, "ro_pa": 40e6, "ro_pb": 80e6}
    FAR = {"fc_na": 1e12, "fc_nf": 1e12, "fc_pa": 1e12, "fc_pf": 1e12, "fu_pa": 0, "fu_pf": 0}
    COUT = {"cout_na": 0.2e-12, "cout_nf": 0.25e-12, "cout_pa": 0.3e-12, "cout_pf": 0.4e-12}

    def run_model(self):
        result = subprocess.run(["openvaf", os.path.join(ROOT, "model", "logta.va"), "-o", "logta.osdi"],
                                cwd=self.folder, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        words = [f"{name}={value:g}" for table in (self.GM, self.RO, self.FAR, self.COUT) for name, value in table.items()]
        with open(os.path.join(self.folder, "check.sp"), "w") as handle:
            handle.write(MODEL_DECK.replace("PARAMETERS", " ".join(words)))
        with open(os.path.join(self.folder, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\n")
        result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=self.folder, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertNotIn("rror", result.stdout + result.stderr)
        figures = {}
        for mode in (1, 0):
            table = np.loadtxt(os.path.join(self.folder, f"check_lp{mode}.dat"), skiprows=1)
            freq, gain = table[:, 0], table[:, 1] + 1j * table[:, 2]
            above = np.nonzero(np.abs(gain) < 1)[0][0]
            ugf = 10 ** np.interp(0, [math.log10(abs(gain[above])), math.log10(abs(gain[above - 1]))],
                                  [math.log10(freq[above]), math.log10(freq[above - 1])])
            with open(os.path.join(self.folder, f"check_op{mode}.txt")) as handle:
                levels = float(handle.read().split()[0])
            figures[mode] = (abs(gain[0]), ugf, levels)
        return figures

    def test_window(self):
        figures = self.run_model()

        # LP high: a segments only
        load = 1e-12 + self.COUT["cout_na"] + self.COUT["cout_pa"]
        gm = self.GM["gm_na"] + self.GM["gm_pa"]
        ro = 1 / (1 / self.RO["ro_na"] + 1 / self.RO["ro_pa"])
        gain, ugf, levels = figures[1]
        self.assertLess(abs(gain / (gm * ro) - 1), 1e-3)
        self.assertLess(abs(ugf / (gm / (2 * math.pi * load)) - 1), 5e-3)

        # LP low: both segments
        load = 1e-12 + self.COUT["cout_nf"] + self.COUT["cout_pf"]
        gm = sum(self.GM.values())
        ro = 1 / sum(1 / value for value in self.RO.values())
        gain, ugf, levels = figures[0]
        self.assertLess(abs(gain / (gm * ro) - 1), 1e-3)
        self.assertLess(abs(ugf / (gm / (2 * math.pi * load)) - 1), 5e-3)

        # n_sel and p_sel at vdd, both outputs at vocm
        self.assertAlmostEqual(levels, 1.8 + 18 + 84 + 840, delta=0.01)


if __name__ == "__main__":
    unittest.main()
