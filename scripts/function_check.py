#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# function_check.py   error count of the function and crossing benches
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
TRIP_BUDGET = 0.017    # selection is not judged this close to a threshold
CM_LIMIT = 0.025       # output common mode against vocm
GAIN_LIMIT = 0.10      # closed-loop gain against -1
CURRENT_LIMIT = 0.20   # window supply current against outside, LP high
HANDOVER_HOLD = 0.5e-6 # checkpoints this soon after a hand-over are left to handover_cm
EXCURSION_SPAN = 1e-6  # output common mode watched after each hand-over
CURRENT_SPAN = 200e-9  # supply current averaged before each checkpoint
CHECKPOINT_LEAD = 20e-9
LINES = ("n_en", "n_full", "p_en", "p_full")
COLUMNS = ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(src_p)", "v(src_n)",
           "v(n_sel)", "v(p_sel)", "n_en", "n_full", "p_en", "p_full", "supply", "v(vdd)"]


def expected_lines(icm, lp):
    """Truth table: (n_en, n_full, p_en, p_full), or None within the trip budget."""
    if icm < VREFN - TRIP_BUDGET:
        return (0, 0, 1, 1)
    if VREFN + TRIP_BUDGET < icm < VREFP - TRIP_BUDGET:
        return (1, 0, 1, 0) if lp else (1, 1, 1, 1)
    if icm > VREFP + TRIP_BUDGET:
        return (1, 1, 0, 0)
    return None


def transitions(time, level, start, stop):
    inside = (time >= start) & (time <= stop)
    bits = level[inside]
    return np.nonzero(np.diff(bits) != 0)[0], time[inside]


def edge_times(time, wave, threshold):
    """Mid-rail crossings of one logic line, interpolated between samples."""
    above = wave > threshold
    times = []
    for k in np.nonzero(np.diff(above.astype(int)) != 0)[0]:
        share = (threshold[k] - wave[k]) / (wave[k + 1] - wave[k])
        times.append(float(time[k] + share * (time[k + 1] - time[k])))
    return times


def settled(at, edges):
    return not any(0 < at - edge <= HANDOVER_HOLD for edge in edges)


def sample(time, wave, at):
    return float(np.interp(at, time, wave))


def read_segments(folder):
    path = os.path.join(folder, "segments.txt")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: sweep segments missing")
    segments = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            try:
                if len(fields) != 4:
                    raise ValueError
                segments.append((fields[0], int(fields[1]), float(fields[2]), float(fields[3])))
            except ValueError:
                raise MeasureError(f"segments.txt: bad line '{line.strip()}'") from None
    if len(segments) != 4:
        raise MeasureError(f"segments.txt: {len(segments)} segments, expected 4")
    return segments


def read_square_wave(folder):
    path = os.path.join(folder, "square_wave.txt")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: square wave timing missing")
    with open(path) as handle:
        fields = handle.read().split()
    try:
        if len(fields) != 2:
            raise ValueError
        start, period = float(fields[0]), float(fields[1])
    except ValueError:
        raise MeasureError(f"square_wave.txt: expected first edge and period, got '{' '.join(fields)}'") from None
    if not period > 0:
        raise MeasureError(f"square_wave.txt: period {period:g} s")
    return start, period


# ============================================================================
# Hand-over step
# ============================================================================
# The step is the change of the amplifier's input-referred offset across a
# hand-over, read from the differential output with the square wave's part
# taken out.
def handover_steps(edges, checkpoints, waves, gain):
    outd, srcd = waves
    groups = []
    for edge in sorted(edges):
        if groups and edge - groups[-1][1] <= HANDOVER_HOLD:
            groups[-1][1] = edge
        else:
            groups.append([edge, edge])
    steps = []
    for first, last in groups:
        before = [at for at in checkpoints if at < first and settled(at, edges)]
        after = [at for at in checkpoints if at > last and settled(at, edges)]
        if not before or not after:
            raise MeasureError(f"hand-over at {first * 1e6:.2f} us has no settled checkpoint on both sides")
        here, there = before[-1], after[0]
        change = (outd(there) - outd(here)) - gain * (srcd(there) - srcd(here))
        steps.append((first, change / (1 - gain)))
    return steps


# ============================================================================
# Function check
# ============================================================================
def check(folder):
    table = read_wrdata(os.path.join(folder, "function.dat"), COLUMNS)
    segments = read_segments(folder)
    toggle_start, toggle_period = read_square_wave(folder)
    time = table["time"]
    if time[-1] < segments[-1][3]:
        raise MeasureError(f"transient ends at {time[-1]:.3g} s, before the last segment")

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
    edges = sorted(at for line in LINES for at in edge_times(time, table[line], 0.5 * rail))

    errors = {"selection": 0, "output_cm": 0, "gain": 0, "supply_current": 0, "transitions": 0}
    excursions = []
    steps = []
    currents = {"window": [], "outside": []}

    for name, lp, start, stop in segments:
        first = int(np.ceil((start - toggle_start) / toggle_period)) + 1
        last = int(np.floor((stop - toggle_start) / toggle_period))
        checkpoints = [toggle_start + k * toggle_period - CHECKPOINT_LEAD for k in range(first, last + 1)]
        if len(checkpoints) < 2:
            raise MeasureError(f"{name}: fewer than two checkpoints")
        gains = []
        previous = None
        for at in checkpoints:
            calm = settled(at, edges)
            level = sample(time, icm, at)
            lines = tuple(int(round(sample(time, logic[line], at))) for line in LINES)
            want = expected_lines(level, lp)
            if calm and want is not None and lines != want:
                errors["selection"] += 1
                print(f"# {name} {at * 1e6:.2f} us icm {level:.3f}: lines {lines}, expected {want}")
            common = sample(time, ocm, at)
            if calm and abs(common - VOCM) > CM_LIMIT:
                errors["output_cm"] += 1
                print(f"# {name} {at * 1e6:.2f} us: output common mode {common:.3f} V")

            # A hand-over between two checkpoints also steps the output by
            # the change of input offset, so such a pair gives no gain.
            here = (sample(time, outd, at), sample(time, srcd, at), at, calm)
            if previous is not None and previous[3] and calm and not any(previous[2] < edge <= at for edge in edges):
                swing = here[1] - previous[1]
                if abs(swing) < 1e-3:
                    raise MeasureError(f"{name} {at * 1e6:.2f} us: no square-wave edge between checkpoints")
                gain = (here[0] - previous[0]) / swing
                gains.append(gain)
                if abs(gain + 1) > GAIN_LIMIT:
                    errors["gain"] += 1
                    print(f"# {name} {at * 1e6:.2f} us icm {level:.3f}: closed-loop gain {gain:.3f}")
            previous = here

            if lp and want is not None:
                region = "window" if want[0] and want[2] else "outside"
                span = (time >= at - CURRENT_SPAN) & (time <= at)
                currents[region].append((at, level, float(np.mean(table["supply"][span]))))

        # every select line crosses exactly once in each sweep of either mode
        for line in ("n_sel", "p_sel", *LINES):
            changes, span = transitions(time, logic[line], start, stop)
            if len(changes) != 1:
                errors["transitions"] += abs(len(changes) - 1)
                print(f"# {name}: {line} changes {len(changes)} times")
            if line in ("n_sel", "p_sel"):
                continue
            for change in changes:
                at = span[change]
                before = sample(time, ocm, at - 10e-9)
                window = (time >= at) & (time <= at + EXCURSION_SPAN)
                excursions.append(float(np.max(np.abs(ocm[window] - before))))

        inside = [edge for edge in edges if start <= edge <= stop]
        if inside:
            if not gains:
                raise MeasureError(f"{name}: no undisturbed checkpoint pair for the closed-loop gain")
            # A sweep whose gain already fails has no noise gain to refer its
            # steps to (a non-inverting amplifier gives none), so its steps
            # are left out and the gain errors stand for it.
            sweep_gain = float(np.median(gains))
            if abs(sweep_gain + 1) <= GAIN_LIMIT:
                waves = (lambda at: sample(time, outd, at), lambda at: sample(time, srcd, at))
                steps += handover_steps(inside, checkpoints, waves, sweep_gain)
            else:
                print(f"# {name}: closed-loop gain {sweep_gain:.3f}, so no hand-over step is given")

    if not currents["window"] or not currents["outside"]:
        raise MeasureError("no LP-high checkpoint inside or outside the window")
    if not excursions:
        raise MeasureError("no hand-over seen in the sweeps")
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
    for excursion in excursions:
        print(f"handover_cm_mv = {excursion * 1e3:.3f}")
    for at, step in steps:
        print(f"# hand-over at {at * 1e6:.2f} us: input-referred step {step * 1e3:+.3f} mV")
        print(f"handover_step_mv = {step * 1e3:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="error count of the function and crossing benches")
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
