#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# function_check.py   error count of the function bench
# ----------------------------------------------------------------------------
import argparse
import os
import sys

import numpy as np

from measure import MeasureError, read_wrdata

# ============================================================================
# Checks
# ============================================================================
VOCM = 0.84
VREFN = 0.775
VREFP = 0.830
GUARD = 0.010          # selection is not judged this close to a threshold
CM_LIMIT = 0.025       # output common mode against vocm
GAIN_LIMIT = 0.10      # closed-loop gain against -1
CURRENT_LIMIT = 0.20   # window supply current against outside, LP high
TOGGLE_START = 11e-6   # first edge of the differential square wave
TOGGLE_PERIOD = 2e-6
EXCURSION_SPAN = 1e-6  # output common mode watched after each hand-over
CURRENT_SPAN = 200e-9  # supply current averaged before each checkpoint


def expected_lines(icm, lp):
    """Truth table: (n_en, n_full, p_en, p_full), or None in a guard band."""
    if icm < VREFN - GUARD:
        return (0, 0, 1, 1)
    if VREFN + GUARD < icm < VREFP - GUARD:
        return (1, 0, 1, 0) if lp else (1, 1, 1, 1)
    if icm > VREFP + GUARD:
        return (1, 1, 0, 0)
    return None


def transitions(time, level, start, stop):
    inside = (time >= start) & (time <= stop)
    bits = level[inside]
    return np.nonzero(np.diff(bits) != 0)[0], time[inside]


def handed_over(time, logic, start, stop):
    return any(len(transitions(time, logic[line], start, stop)[0]) for line in ("n_en", "n_full", "p_en", "p_full"))


def sample(time, wave, at):
    return float(np.interp(at, time, wave))


def check(folder):
    table = read_wrdata(os.path.join(folder, "function.dat"),
                        ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(src_p)", "v(src_n)",
                         "v(n_sel)", "v(p_sel)", "n_en", "n_full", "p_en", "p_full", "supply", "v(vdd)"])
    time = table["time"]
    rail = table["v(vdd)"]
    icm = (table["v(inp)"] + table["v(inn)"]) / 2
    ocm = (table["v(outp)"] + table["v(outn)"]) / 2
    # The output on each feedback resistor's side inverts the source on that
    # side, so the inverting gain is taken as (outn - outp) / (src_p - src_n).
    outd = table["v(outn)"] - table["v(outp)"]
    srcd = table["v(src_p)"] - table["v(src_n)"]
    logic = {name: (table[key] > 0.5 * rail).astype(int) for name, key in
             (("n_sel", "v(n_sel)"), ("p_sel", "v(p_sel)"), ("n_en", "n_en"), ("n_full", "n_full"),
              ("p_en", "p_en"), ("p_full", "p_full"))}

    segments = []
    with open(os.path.join(folder, "segments.txt")) as handle:
        for line in handle:
            fields = line.split()
            if fields:
                if len(fields) != 4:
                    raise MeasureError(f"segments.txt: bad line '{line.strip()}'")
                segments.append((fields[0], int(fields[1]), float(fields[2]), float(fields[3])))
    if len(segments) != 4:
        raise MeasureError(f"segments.txt: {len(segments)} segments, expected 4")
    if time[-1] < segments[-1][3]:
        raise MeasureError(f"transient ends at {time[-1]:.3g} s, before the last segment")

    errors = {"selection": 0, "output_cm": 0, "gain": 0, "supply_current": 0, "transitions": 0}
    excursions = []
    currents = {"window": [], "outside": []}

    for name, lp, start, stop in segments:
        first = int(np.ceil((start - TOGGLE_START) / TOGGLE_PERIOD)) + 1
        last = int(np.floor((stop - TOGGLE_START) / TOGGLE_PERIOD))
        checkpoints = [TOGGLE_START + k * TOGGLE_PERIOD - 20e-9 for k in range(first, last + 1)]
        previous = None
        for at in checkpoints:
            level = sample(time, icm, at)
            lines = tuple(int(round(sample(time, logic[line], at))) for line in ("n_en", "n_full", "p_en", "p_full"))
            want = expected_lines(level, lp)
            if want is not None and lines != want:
                errors["selection"] += 1
                print(f"# {name} {at * 1e6:.2f} us icm {level:.3f}: lines {lines}, expected {want}")
            common = sample(time, ocm, at)
            if abs(common - VOCM) > CM_LIMIT:
                errors["output_cm"] += 1
                print(f"# {name} {at * 1e6:.2f} us: output common mode {common:.3f} V")
            # A hand-over between two checkpoints also steps the output by
            # the change of input offset, so such a pair gives no gain.
            here = (sample(time, outd, at), sample(time, srcd, at), at)
            if previous is not None and not handed_over(time, logic, previous[2], at):
                gain = (here[0] - previous[0]) / (here[1] - previous[1])
                if abs(gain + 1) > GAIN_LIMIT:
                    errors["gain"] += 1
                    print(f"# {name} {at * 1e6:.2f} us icm {level:.3f}: closed-loop gain {gain:.3f}")
            previous = here
            if lp and want is not None:
                region = "window" if want[0] and want[2] else "outside"
                span = (time >= at - CURRENT_SPAN) & (time <= at)
                currents[region].append((at, level, float(np.mean(table["supply"][span]))))

        # every select line crosses exactly once in each sweep of either mode
        for line in ("n_sel", "p_sel", "n_en", "n_full", "p_en", "p_full"):
            edges, span = transitions(time, logic[line], start, stop)
            if len(edges) != 1:
                errors["transitions"] += abs(len(edges) - 1)
                print(f"# {name}: {line} changes {len(edges)} times")
            if line in ("n_sel", "p_sel"):
                continue
            for edge in edges:
                at = span[edge]
                before = sample(time, ocm, at - 10e-9)
                window = (time >= at) & (time <= at + EXCURSION_SPAN)
                excursions.append(float(np.max(np.abs(ocm[window] - before))))

    if not currents["window"] or not currents["outside"]:
        raise MeasureError("no LP-high checkpoint inside or outside the window")
    reference = np.mean([current for _, _, current in currents["outside"]])
    for at, level, current in currents["window"]:
        if abs(current / reference - 1) > CURRENT_LIMIT:
            errors["supply_current"] += 1
            print(f"# {at * 1e6:.2f} us icm {level:.3f}: supply {current * 1e6:.1f} uA against {reference * 1e6:.1f} uA outside")

    for name, count in errors.items():
        print(f"# {name} errors: {count}")
    print(f"# supply current with LP high: {reference * 1e6:.1f} uA outside, "
          f"{np.mean([c for _, _, c in currents['window']]) * 1e6:.1f} uA inside the window")
    print(f"errors = {sum(errors.values())}")
    if not excursions:
        raise MeasureError("no hand-over seen in the sweeps")
    for excursion in excursions:
        print(f"handover_cm_mv = {excursion * 1e3:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="error count of the function bench")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR") or "."
    try:
        check(folder)
    except (MeasureError, OSError) as error:
        print(f"function_check.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
