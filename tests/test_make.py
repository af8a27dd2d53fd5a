# ----------------------------------------------------------------------------
# test_make.py   argument checks of the Makefile
# ----------------------------------------------------------------------------
import os
import subprocess
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def make(*arguments):
    return subprocess.run(["make", "-n", "sim", *arguments], cwd=ROOT, capture_output=True, text=True)


class Arguments(unittest.TestCase):
    def refused(self, argument, allowed):
        result = make(argument)
        self.assertNotEqual(result.returncode, 0)
        lines = [line for line in result.stderr.splitlines() if line.strip()]
        self.assertEqual(len(lines), 1, result.stderr)
        self.assertIn(allowed, lines[0])

    def test_unknown_kit_corner(self):
        self.refused("CORNER=nokit", "tt ss ff sf fs")

    def test_unknown_corner(self):
        self.refused("CORNER=xx", "tt ss ff sf fs")

    def test_supply_range(self):
        self.refused("VDD=2.1", "1.6 to 2.0 V")
        self.refused("VDD=1.5", "1.6 to 2.0 V")

    def test_temperature_range(self):
        self.refused("TEMP=-60", "-55 to 125 C")
        self.refused("TEMP=130", "-55 to 125 C")

    def test_mode(self):
        self.refused("MODE=fast", "full low-power")

    def test_defaults_accepted(self):
        self.assertEqual(make().returncode, 0)
        self.assertEqual(make("CORNER=ss", "VDD=1.71", "TEMP=-40").returncode, 0)


if __name__ == "__main__":
    unittest.main()
