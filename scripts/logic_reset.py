#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_reset.py   unknown outputs of logta_ctrl after reset
# ----------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "tests", "logic", "reset_tb.sv")
RTL = os.path.join(ROOT, "rtl", "logta_ctrl.sv")
SHOWN = 6


class ResetError(Exception):
    pass


def run(command, folder):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise ResetError(f"{command[0]} exited with {done.returncode}: {(done.stderr or done.stdout).strip()[:400]}")
    return done.stdout


def unknowns(rtl, folder):
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "reset.vvp")
    run(["iverilog", "-g2012", "-o", image, "-s", "reset_tb", BENCH, rtl], folder)
    text = run(["vvp", "-n", image], folder)
    notes = [line for line in text.splitlines() if line.startswith("# ")]
    for line in notes[:SHOWN]:
        print(line)
    if len(notes) > SHOWN:
        print(f"# {len(notes) - SHOWN} more samples with unknown outputs")
    found = re.findall(r"(?m)^reset_unknowns = (\d+)$", text)
    if len(found) != 1:
        raise ResetError("the reset test printed no count of unknown outputs")
    return int(found[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", default=RTL, help="logta_ctrl source")
    parser.add_argument("--out", help="work folder, by default reset/ under $SIGNOFF_DIR or build/logic")
    options = parser.parse_args()
    folder = options.out or os.path.join(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic"), "reset")
    try:
        count = unknowns(os.path.abspath(options.rtl), os.path.abspath(folder))
    except (ResetError, OSError) as error:
        print(f"logic_reset.py: {error}", file=sys.stderr)
        return 1
    print(f"reset_unknowns = {count}")
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
