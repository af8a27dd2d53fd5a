# ----------------------------------------------------------------------------
# test_logic.py   reset test of the control logic
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "logic_reset.py")
RTL = os.path.join(ROOT, "rtl", "logta_ctrl.sv")


def reset_test(folder, rtl=RTL):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, SCRIPT, "--rtl", rtl, "--out", folder],
                          capture_output=True, text=True, env=environment)


class ResetTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def variant(self, old, new):
        with open(RTL) as source:
            text = source.read()
        self.assertIn(old, text)
        path = os.path.join(self.folder.name, "logta_ctrl.sv")
        with open(path, "w") as copy:
            copy.write(text.replace(old, new))
        return path

    def test_design_has_no_unknown_output(self):
        result = reset_test(self.folder.name)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("reset_unknowns = 0", result.stdout)

    def test_register_without_reset_is_caught(self):
        rtl = self.variant("lp <= 1'b1;", "lp <= lp;")
        result = reset_test(self.folder.name, rtl)
        self.assertNotEqual(result.returncode, 0)
        found = re.search(r"^reset_unknowns = (\d+)$", result.stdout, re.M)
        self.assertIsNotNone(found, result.stdout)
        self.assertGreater(int(found[1]), 0)

    def test_missing_source_fails_without_figure(self):
        result = reset_test(self.folder.name, os.path.join(self.folder.name, "none.sv"))
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("reset_unknowns", result.stdout)


if __name__ == "__main__":
    unittest.main()
