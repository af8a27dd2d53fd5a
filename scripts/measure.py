#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure.py   figure extractors for the Logta benches
# ----------------------------------------------------------------------------
"""Extract gain, unity-gain frequency, phase margin, settling time and edges.

Every bench writes its waveforms with ngspice `wrdata` (wr_singlescale and
wr_vecnames set) and this script turns them into `name = number` lines.
A waveform that is missing, short, non-numeric or out of order raises
MeasureError, so a broken run never yields a figure.
"""

import argparse
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# ============================================================================
# Waveform files
# ============================================================================
def read_wrdata(path, names=None):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: waveform file missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    header = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite sample")
    table = {name.lower(): data[:, index] for index, name in enumerate(header)}
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: scale column {header[0]} is not increasing")
    for name in names or []:
        if name.lower() not in table:
            raise MeasureError(f"{path}: no column {name}")
    return table


def list_rows(path, what):
    """Line numbers and fields of each non-empty line of a bench's list file."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: {what} missing")
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if fields:
                yield number, fields


def complex_column(table, stem):
    return table[f"{stem}_re"] + 1j * table[f"{stem}_im"]


# ============================================================================
# Frequency response
# ============================================================================
def unwrap_deg(phase):
    return np.degrees(np.unwrap(np.radians(phase)))


def dc_gain_db(freq, gain_db):
    return float(gain_db[0])


def unity_gain_frequency(freq, gain_db):
    """First downward 0 dB crossing, interpolated on log frequency."""
    if gain_db[0] <= 0:
        raise MeasureError(f"gain at {freq[0]:.3g} Hz is {gain_db[0]:.2f} dB, no unity crossing above it")
    below = np.nonzero(gain_db <= 0)[0]
    if below.size == 0:
        raise MeasureError(f"gain stays above 0 dB up to {freq[-1]:.3g} Hz")
    k = below[0]
    x0, x1 = math.log10(freq[k - 1]), math.log10(freq[k])
    y0, y1 = gain_db[k - 1], gain_db[k]
    return 10 ** (x0 + (x1 - x0) * y0 / (y0 - y1))


def phase_at(freq, phase_deg, at_hz):
    return float(np.interp(math.log10(at_hz), np.log10(freq), phase_deg))


def phase_margin(freq, gain_db, phase_deg):
    """Phase margin of a loop gain whose low-frequency phase is near 0 deg."""
    phase = unwrap_deg(phase_deg)
    start = phase[0]
    if abs(start) > 45:
        raise MeasureError(f"loop phase at {freq[0]:.3g} Hz is {start:.1f} deg, expected near 0 (sign swapped?)")
    ugf = unity_gain_frequency(freq, gain_db)
    return 180.0 + phase_at(freq, phase, ugf)


def loop_figures(freq, loop):
    gain_db = 20 * np.log10(np.abs(loop))
    phase_deg = np.degrees(np.angle(loop))
    return {
        "gain_db": dc_gain_db(freq, gain_db),
        "ugf_hz": unity_gain_frequency(freq, gain_db),
        "pm_deg": phase_margin(freq, gain_db, phase_deg),
    }


def open_from_unity(closed):
    """Open-loop gain A from the unity-feedback ratio T = A / (1 + A)."""
    if np.any(np.abs(1 - closed) < 1e-15):
        raise MeasureError("closed-loop ratio is exactly one, open-loop gain undefined")
    return closed / (1 - closed)


def double_injection(voltage_ratio, current_ratio):
    """Middlebrook's loop gain from the voltage and current injection ratios."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


# ============================================================================
# Settling
# ============================================================================
def settling_time(time, value, edge, stop, tolerance=0.005, tail=0.1):
    """Time from edge until value stays within tolerance of its settled level.

    The settled level is the mean over the last `tail` fraction of the
    window [edge, stop], and the band is tolerance times the step from the
    level just before the edge.
    """
    if not time[0] < edge < stop <= time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {edge:.4g}..{stop:.4g} s outside the waveform {time[0]:.4g}..{time[-1]:.4g} s")
    before = value[time <= edge]
    if before.size == 0:
        raise MeasureError("no sample before the edge")
    initial = before[-1]
    inside = (time >= edge) & (time <= stop)
    window_time, window_value = time[inside], value[inside]
    if window_time.size < 20:
        raise MeasureError(f"only {window_time.size} samples between edge and stop")
    tail_start = stop - tail * (stop - edge)
    final_part = window_value[window_time >= tail_start]
    final = float(np.mean(final_part))
    step = final - initial
    if abs(step) < 1e-6:
        raise MeasureError(f"step of {step:.3g} V at {edge:.4g} s, no edge to settle")
    band = tolerance * abs(step)
    if np.max(np.abs(final_part - final)) > band:
        raise MeasureError(f"edge at {edge:.4g} s not settled by {stop:.4g} s")
    outside = np.nonzero(np.abs(window_value - final) > band)[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k + 1 >= window_time.size:
        raise MeasureError(f"edge at {edge:.4g} s leaves the band at the window end")
    # interpolate the last band exit
    t0, t1 = window_time[k], window_time[k + 1]
    e0 = abs(window_value[k] - final) - band
    e1 = abs(window_value[k + 1] - final) - band
    cross = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return cross - edge


def flatness(values):
    """Largest over smallest of a set of positive figures."""
    if len(values) < 2:
        raise MeasureError("flatness needs two values or more")
    if min(values) <= 0:
        raise MeasureError(f"flatness of a non-positive value {min(values):.3g}")
    return max(values) / min(values)


def worst(values, sense):
    if len(values) == 0:
        raise MeasureError("no values to pick from")
    if sense == "min":
        return min(values)
    if sense == "max":
        return max(values)
    raise MeasureError(f"unknown sense {sense}")


# ============================================================================
# Bench post-processing
# ============================================================================
def run_dir(args):
    folder = args.dir or os.environ.get("SIGNOFF_DIR") or "."
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder}: no run folder")
    return folder


def check_states(folder):
    """Every operating point must leave n_sel and p_sel at clean logic levels.

    An operating point that falls back to a transient one can leave a latch
    between its states, so each deck writes n_sel / vdd and p_sel / vdd to
    states.txt after every operating point.
    """
    path = os.path.join(folder, "states.txt")
    count = 0
    for number, fields in list_rows(path, "detector states"):
        try:
            levels = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if len(levels) != 2:
            raise MeasureError(f"{path}:{number}: expected n_sel and p_sel levels")
        for level in levels:
            if 0.1 < level < 0.9:
                raise MeasureError(f"{path}:{number}: detector output at {level:.2f} of vdd, not a logic level")
        count += 1
    if count == 0:
        raise MeasureError(f"{path}: no detector state recorded")


def read_points(folder, name):
    path = os.path.join(folder, name)
    points = []
    for number, fields in list_rows(path, "point list"):
        if len(fields) != 4:
            raise MeasureError(f"{path}:{number}: expected file, icm, direction, lp")
        points.append((fields[0], float(fields[1]), fields[2], int(float(fields[3]))))
    if not points:
        raise MeasureError(f"{path}: no points")
    return points


def emit(name, value, fmt="{:.4g}"):
    print(f"{name} = {fmt.format(value)}")


def post_states(args):
    check_states(run_dir(args))


def checked_points(args):
    folder = run_dir(args)
    check_states(folder)
    points = read_points(folder, args.points)
    if args.expect and len(points) != args.expect:
        raise MeasureError(f"{len(points)} points, the bench has {args.expect}")
    return folder, points


def read_lines(folder):
    """Segment lines (n_en n_full p_en p_full over vdd) at each simulated point, by file."""
    path = os.path.join(folder, "lines.txt")
    lines = {}
    for number, fields in list_rows(path, "segment lines"):
        if len(fields) != 5:
            raise MeasureError(f"{path}:{number}: expected file and four line levels")
        try:
            levels = [float(field) for field in fields[1:]]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if any(0.1 < level < 0.9 for level in levels):
            raise MeasureError(f"{path}:{number}: a segment line is not at a logic level")
        lines[fields[0]] = [int(level > 0.5) for level in levels]
    return lines


def segments_on(enable_n, full_n, enable_p, full_p):
    """Cores and segments that the select lines turn on, as words."""
    parts = []
    for core, enable, full in (("ncore", enable_n, full_n), ("pcore", enable_p, full_p)):
        if enable:
            parts.append(f"{core} {'full' if full else 'a'}")
    return ", ".join(parts) or "none"


def post_ac(args):
    """Open-loop sweep from unity-feedback runs, one file per input common-mode point."""
    folder, points = checked_points(args)
    lines = read_lines(folder)
    print(f"# {'icm':>6} {'dir':>4} {'lp':>3} {'gain dB':>8} {'ugf MHz':>8} {'pm deg':>7}  on")
    low_power_ugf = []
    for file, icm, direction, lp in points:
        if file not in lines:
            raise MeasureError(f"{file}: no segment lines recorded")
        table = read_wrdata(os.path.join(folder, file), ["frequency", "cl_re", "cl_im"])
        result = loop_figures(table["frequency"], open_from_unity(complex_column(table, "cl")))
        print(f"# {icm:6.3f} {direction:>4} {lp:3d} {result['gain_db']:8.2f} "
              f"{result['ugf_hz'] / 1e6:8.2f} {result['pm_deg']:7.1f}  {segments_on(*lines[file])}")
        emit("gain_db", result["gain_db"])
        emit("ugf_mhz", result["ugf_hz"] / 1e6)
        emit("pm_deg", result["pm_deg"])
        if lp == 1:
            low_power_ugf.append(result["ugf_hz"])
    if len(low_power_ugf) > 1:
        emit("ugf_flatness", flatness(low_power_ugf))


def post_speed(args):
    folder = run_dir(args)
    check_states(folder)
    ugf = {}
    for lp in (1, 0):
        table = read_wrdata(os.path.join(folder, f"speed_lp{lp}.dat"), ["frequency", "cl_re", "cl_im"])
        ugf[lp] = loop_figures(table["frequency"], open_from_unity(complex_column(table, "cl")))["ugf_hz"]
        print(f"# lp {lp}: ugf {ugf[lp] / 1e6:.2f} MHz")
    emit("ugf_ratio", ugf[0] / ugf[1])


def injected_loop(folder, stem):
    voltage = read_wrdata(os.path.join(folder, f"{stem}_v.dat"), ["frequency", "tv_re", "tv_im"])
    current = read_wrdata(os.path.join(folder, f"{stem}_i.dat"), ["frequency", "ti_re", "ti_im"])
    if not np.array_equal(voltage["frequency"], current["frequency"]):
        raise MeasureError(f"{stem}: injection runs have different frequency grids")
    loop = double_injection(complex_column(voltage, "tv"), complex_column(current, "ti"))
    return voltage["frequency"], loop


def post_cmloop(args):
    """Common-mode loop gain by double injection at the outputs."""
    folder, points = checked_points(args)
    for stem, icm, region, lp in points:
        result = loop_figures(*injected_loop(folder, stem))
        print(f"# icm {icm:.3f} lp {lp}: cm loop {result['gain_db']:.1f} dB, "
              f"ugf {result['ugf_hz'] / 1e6:.2f} MHz, pm {result['pm_deg']:.1f} deg")
        emit("pm_deg", result["pm_deg"])
        emit("ugf_mhz", result["ugf_hz"] / 1e6)


def post_step(args):
    folder = run_dir(args)
    check_states(folder)
    table = read_wrdata(os.path.join(folder, "step.dat"), ["time", "outd"])
    edges = [float(edge) for edge in args.edges.split(",")]
    stops = edges[1:] + [table["time"][-1]]
    for edge, stop in zip(edges, stops):
        settle = settling_time(table["time"], table["outd"], edge, stop, args.tolerance)
        print(f"# edge at {edge * 1e9:.0f} ns: settled in {settle * 1e9:.1f} ns")
        emit("settle_ns", settle * 1e9)
    if not args.loop:
        return
    for stem, icm, tag, lp in read_points(folder, "loop_points.txt"):
        result = loop_figures(*injected_loop(folder, stem))
        print(f"# feedback loop at icm {icm:.3f}: {result['gain_db']:.1f} dB, "
              f"ugf {result['ugf_hz'] / 1e6:.2f} MHz, pm {result['pm_deg']:.1f} deg")
        emit("loop_pm_deg", result["pm_deg"])


def edges(time, wave, rail):
    bits = (wave > 0.5 * rail).astype(int)
    where = np.nonzero(np.diff(bits) != 0)[0]
    return [(time[k + 1], bits[k + 1]) for k in where]


def crossings(time, wave, rail):
    """Half-supply crossings, interpolated between samples, with the new level."""
    level = wave - 0.5 * rail
    bits = (level > 0).astype(int)
    where = np.nonzero(np.diff(bits) != 0)[0]
    return [(float(time[k] + (time[k + 1] - time[k]) * level[k] / (level[k] - level[k + 1])), bits[k + 1])
            for k in where]


def post_trip(args):
    """Trip points, hysteresis and extra edges of the window detector."""
    folder = run_dir(args)
    table = read_wrdata(os.path.join(folder, "trip.dat"), ["time", "v(inp)", "v(n_sel)", "v(p_sel)", "v(vdd)"])
    time, icm, rail = table["time"], table["v(inp)"], table["v(vdd)"]
    turn = time[np.argmax(icm)]
    # n_sel rises going up and falls going down; p_sel the other way round
    expected = {"n_sel": (args.vrefn, 1), "p_sel": (args.vrefp, 0)}
    extra = 0
    for line, (reference, rising) in expected.items():
        found = edges(time, table[f"v({line})"], rail)
        up = [at for at, level in found if at < turn and level == rising]
        down = [at for at, level in found if at >= turn and level != rising]
        if not up or not down:
            raise MeasureError(f"{line}: no edge in the {'upward' if not up else 'downward'} ramp")
        extra += len(found) - 2
        # read ahead of the select edge, where the hold-off switch kicks the inputs
        trip_up = float(np.interp(up[0] - 100e-9, time, icm))
        trip_down = float(np.interp(down[0] - 100e-9, time, icm))
        print(f"# {line}: trips {trip_up:.4f} V up, {trip_down:.4f} V down, {len(found)} edges")
        emit("hysteresis_mv", (trip_up - trip_down) * 1e3)
        emit("guard_mv", abs(trip_up - reference) * 1e3)
        emit("guard_mv", abs(trip_down - reference) * 1e3)
    emit("extra_edges", extra, "{:d}")
    decision_times(folder, args.overdrive)


def decision_times(folder, overdrive):
    """Comparator delay from each input step to its raw output at half supply.

    decisions.txt names each step, its time and the trip point that it
    crosses. The step must end the given overdrive past that trip point.
    """
    holds = {(line, sense): f"v(xwindet.hold_{line}_{'high' if sense == 'rise' else 'low'})"
             for line in ("n", "p") for sense in ("rise", "fall")}
    table = read_wrdata(os.path.join(folder, "decision.dat"),
                        ["time", "v(inp)", "v(xwindet.raw_n)", "v(xwindet.raw_p)", "v(vdd)"] + list(holds.values()))
    time, icm, rail = table["time"], table["v(inp)"], table["v(vdd)"]
    path = os.path.join(folder, "decisions.txt")
    steps = []
    for number, fields in list_rows(path, "step list"):
        if len(fields) != 3 or fields[0] not in ("n_rise", "n_fall", "p_rise", "p_fall"):
            raise MeasureError(f"{path}:{number}: expected step name, time and trip point")
        try:
            steps.append((fields[0], float(fields[1]), float(fields[2])))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    if len(steps) != 4:
        raise MeasureError(f"{path}: {len(steps)} steps, expected 4")
    for name, at, trip in steps:
        line, sense = name.split("_")
        rising = sense == "rise"
        level = float(np.interp(at + 0.5e-6, time, icm))
        if abs((level - trip) - (overdrive if rising else -overdrive)) > 0.5e-3:
            raise MeasureError(f"{name}: step ends at {level:.4f} V, not {overdrive * 1e3:.0f} mV past {trip:.4f} V")
        found = [edge for edge, bit in crossings(time, table[f"v(xwindet.raw_{line})"], rail)
                 if at < edge < at + 1e-6 and bit == int(rising)]
        if not found:
            raise MeasureError(f"{name}: no comparator edge within 1 us of the step")
        print(f"# {name}: decided in {(found[0] - at) * 1e9:.1f} ns")
        emit("decision_ns", (found[0] - at) * 1e9)

        # the hold line of the new state pulses once, from the select edge
        pulse = [edge for edge in crossings(time, table[holds[(line, sense)]], rail) if at < edge[0] < at + 1.2e-6]
        if len(pulse) != 2 or pulse[0][1] != 1 or pulse[1][1] != 0:
            raise MeasureError(f"{name}: hold line gives {len(pulse)} edges after the step, expected one pulse")
        print(f"# {name}: held for {(pulse[1][0] - pulse[0][0]) * 1e9:.0f} ns")
        emit("holdoff_ns", (pulse[1][0] - pulse[0][0]) * 1e9)


def read_holds(folder, name="holds.txt"):
    path = os.path.join(folder, name)
    holds = []
    for number, fields in list_rows(path, "hold list"):
        if len(fields) != 5 or fields[3] not in ("up", "down"):
            raise MeasureError(f"{path}:{number}: expected begin, end, icm, up or down, lp")
        try:
            begin, end, icm, lp = float(fields[0]), float(fields[1]), float(fields[2]), float(fields[4])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not begin < end:
            raise MeasureError(f"{path}:{number}: hold ends at {end:.4g} s, before it begins")
        if holds and begin < holds[-1][1]:
            raise MeasureError(f"{path}:{number}: hold begins before the one above it ends")
        if lp not in (0, 1):
            raise MeasureError(f"{path}:{number}: lp {fields[4]} is not 0 or 1")
        holds.append((begin, end, icm, fields[3], int(lp)))
    if not holds:
        raise MeasureError(f"{path}: no holds")
    return holds


def post_hold(args):
    """Select-line edges after the first microsecond of every held source common mode."""
    folder = run_dir(args)
    table = read_wrdata(os.path.join(folder, "hold.dat"), ["time", "v(scm)", "icm", "v(n_sel)", "v(p_sel)", "v(vdd)"])
    holds = read_holds(folder)
    if args.expect and len(holds) != args.expect:
        raise MeasureError(f"{len(holds)} holds, the bench has {args.expect}")
    time, source, rail = table["time"], table["v(scm)"], table["v(vdd)"]
    if time[-1] < holds[-1][1] * (1 - 1e-9):
        raise MeasureError(f"run ends at {time[-1] * 1e6:.3f} us, before the last hold ends at {holds[-1][1] * 1e6:.3f} us")

    # settled start below the first band
    first = np.searchsorted(time, holds[0][0])
    if rail[first] <= 0 or table["v(n_sel)"][first] > 0.1 * rail[first] or table["v(p_sel)"][first] < 0.9 * rail[first]:
        raise MeasureError(f"detector not settled below the first band at {time[first] * 1e6:.3f} us")

    found = {line: np.array([at for at, level in edges(time, table[f"v({line})"], rail)]) for line in ("n_sel", "p_sel")}
    total = 0
    print(f"# {'us':>8} {'icm':>7} {'held':>6} {'dir':>4} {'lp':>3} {'line':>5} {'edges':>5} {'first ns':>8}")
    for begin, end, icm, direction, lp in holds:
        inside = (time >= begin) & (time <= end)
        if np.count_nonzero(inside) < 10:
            raise MeasureError(f"hold at {begin * 1e6:.3f} us has {np.count_nonzero(inside)} samples")
        held = source[inside]
        if np.max(np.abs(held - (2 * icm - args.vocm))) > 1e-4:
            raise MeasureError(f"hold at {begin * 1e6:.3f} us: source at {np.min(held):.4f} to {np.max(held):.4f} V, "
                               f"the hold list gives {2 * icm - args.vocm:.4f} V")
        judged = (time > begin + args.ignore) & (time <= end)
        if not np.any(judged):
            raise MeasureError(f"hold at {begin * 1e6:.3f} us is no longer than {args.ignore * 1e6:.2g} us")
        level = float(np.median(table["icm"][judged]))
        for line, at in found.items():
            late = at[(at > begin + args.ignore) & (at <= end)]
            if late.size:
                print(f"# {begin * 1e6:8.3f} {level:7.4f} {icm:6.3f} {direction:>4} {lp:3d} {line:>5} "
                      f"{late.size:5d} {(late[0] - begin) * 1e9:8.0f}")
            total += late.size
    emit("edges", total, "{:d}")

    # ICM just before each select edge, an analog figure that mismatch moves
    for line, at in found.items():
        for edge in at[at > holds[0][0]]:
            emit("select_icm_mv", float(np.interp(edge - 100e-9, time, table["icm"])) * 1e3)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=["ac", "speed", "cmloop", "step", "states", "trip", "hold"])
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--points", default="points.txt")
    parser.add_argument("--expect", type=int, default=0, help="number of points the sweep must have")
    parser.add_argument("--edges", default="", help="edge times in seconds, comma separated")
    parser.add_argument("--tolerance", type=float, default=0.005)
    parser.add_argument("--loop", action="store_true", help="require the loop-gain injection runs")
    parser.add_argument("--vrefn", type=float, default=0.775)
    parser.add_argument("--vrefp", type=float, default=0.830)
    parser.add_argument("--overdrive", type=float, default=0.020, help="decision step past each trip point, V")
    parser.add_argument("--vocm", type=float, default=0.84)
    parser.add_argument("--ignore", type=float, default=1e-6, help="start of every hold left out of the edge count, in seconds")
    args = parser.parse_args(argv)
    handlers = {"ac": post_ac, "speed": post_speed, "cmloop": post_cmloop, "step": post_step, "states": post_states, "trip": post_trip, "hold": post_hold}
    try:
        handlers[args.bench](args)
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
