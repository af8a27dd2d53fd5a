#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fit.py   model parameters from the block bench
# ----------------------------------------------------------------------------
import argparse
import math
import os
import sys

import numpy as np
from scipy.optimize import least_squares

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from measure import MeasureError, read_wrdata  # noqa: E402


class FitError(Exception):
    pass


# ============================================================================
# Set-up of the block bench
# ============================================================================
STATES = ("a", "full", "far")
CORES = ("n", "p")
COLUMNS = ["frequency"] + [f"{side}_{core}_{part}" for core in CORES for side in ("outp", "outn") for part in ("re", "im")]

# Only the PMOS core's cascodes are regulated.
BOOSTED = {"n": False, "p": True}
BOOSTER_GAIN = 1e3

# bands in Hz
DRAIN_BAND = (1e6, 100e6)
LOOP_BAND  = (0.0, 10e6)
CAP_BAND   = (5e6, 50e6)

# largest rms misfit, relative to the low-frequency value
DRAIN_MISFIT = 0.08
LOOP_MISFIT  = 0.10


# ============================================================================
# Reading
# ============================================================================
def read_currents(folder, state, run):
    path = os.path.join(folder, f"block_{state}_{run}.dat")
    try:
        table = read_wrdata(path, COLUMNS)
    except MeasureError as error:
        raise FitError(str(error)) from None
    currents = {}
    for core in CORES:
        currents[core] = {side: table[f"{side}_{core}_re"] + 1j * table[f"{side}_{core}_im"] for side in ("outp", "outn")}
    return table["frequency"], currents


def read_dc(folder):
    """Input common mode, output common mode less vocm and the current each output sources."""
    path = os.path.join(folder, "block_dc.txt")
    if not os.path.isfile(path):
        raise FitError(f"{path}: operating-point file missing")
    found = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 6 or fields[0] not in STATES or fields[1] not in CORES:
                raise FitError(f"{path}:{number}: expected state, core, input common mode, offset and two currents")
            try:
                values = [float(field) for field in fields[2:]]
            except ValueError:
                raise FitError(f"{path}:{number}: not a number") from None
            if not all(math.isfinite(value) for value in values):
                raise FitError(f"{path}:{number}: NaN or infinite value")
            key = (fields[0], fields[1])
            if key in found:
                raise FitError(f"{path}:{number}: {key[0]} {key[1]} given twice")
            found[key] = values
    missing = [f"{state} {core}" for state in STATES for core in CORES if (state, core) not in found]
    if missing:
        raise FitError(f"{path}: no line for {', '.join(missing)}")
    return found


def responses(folder):
    """gm(f), differential and common-mode output admittance of each core in each state.

    The bench writes the current that each output sources into its holding
    source. The first run drives the inputs with +-0.5 V and both outputs
    with 1 V, the second the outputs with +-0.5 V.
    """
    result, grid = {}, None
    for state in STATES:
        freq, driven_in = read_currents(folder, state, "in")
        freq_out, driven_out = read_currents(folder, state, "out")
        for frequencies in (freq, freq_out):
            if grid is None:
                grid = frequencies
            elif frequencies.shape != grid.shape or not np.allclose(frequencies, grid, rtol=1e-9):
                raise FitError(f"block_{state}: the runs have different frequency grids")
        for core in CORES:
            first, second = driven_in[core], driven_out[core]
            result[(state, core)] = {
                "gm": first["outp"] - first["outn"],
                "ycm": -(first["outp"] + first["outn"]) / 2,
                "ydm": -(second["outp"] - second["outn"]),
            }
    if grid[0] > 1e3 or grid[-1] < DRAIN_BAND[1]:
        raise FitError(f"the block runs cover {grid[0]:.3g} to {grid[-1]:.3g} Hz, not 1 kHz to {DRAIN_BAND[1]:.3g} Hz")
    return grid, result


# ============================================================================
# Transfer functions of the model
# ============================================================================
def drain_response(freq, fc, fu, gain=BOOSTER_GAIN):
    """Pair current to output current through the input-drain node.

    The cascode pole is fc. A booster of unity-gain frequency fu and DC gain
    `gain` regulates the node; fu = 0 is a plain cascode.
    """
    s = 2j * np.pi * np.asarray(freq)
    if fu <= 0:
        return 1 / (1 + s / (2 * np.pi * fc))
    boost = gain / (1 + s * gain / (2 * np.pi * fu))
    return (1 + boost) / (1 + boost + s / (2 * np.pi * fc))


def loop_response(freq, gcm, fcm):
    return gcm / (1 + 1j * np.asarray(freq) / fcm)


# ============================================================================
# Fits
# ============================================================================
def band(freq, limits):
    inside = (freq >= limits[0]) & (freq <= limits[1] * (1 + 1e-9))
    if inside.sum() < 4:
        raise FitError(f"fewer than four points from {limits[0]:.3g} to {limits[1]:.3g} Hz")
    return inside


def best_fit(residual, starts, lower, upper):
    best = None
    for start in starts:
        try:
            result = least_squares(residual, np.log(start), bounds=(np.log(lower), np.log(upper)))
        except (ValueError, FloatingPointError):
            continue
        if result.success and (best is None or result.cost < best.cost):
            best = result
    return best


def fit_drain(freq, gm, boosted, where):
    inside = band(freq, DRAIN_BAND)
    target = gm[inside] / gm[0].real
    points = freq[inside]

    def residual(x):
        values = np.exp(x)
        miss = drain_response(points, values[0], values[1] if boosted else 0.0) - target
        return np.concatenate([miss.real, miss.imag])

    if boosted:
        starts = [(fc, fu) for fc in (3e7, 1e8, 3e8) for fu in (1e6, 1e7)]
        lower, upper = (1e5, 1e3), (1e11, 1e10)
    else:
        starts = [(fc,) for fc in (3e7, 3e8, 3e9)]
        lower, upper = (1e5,), (1e11,)
    result = best_fit(residual, starts, lower, upper)
    if result is None:
        raise FitError(f"{where}: input-drain fit did not converge")
    misfit = math.sqrt(np.mean(residual(result.x) ** 2) * 2)
    if misfit > DRAIN_MISFIT:
        raise FitError(f"{where}: input-drain fit misses gm by {100 * misfit:.1f} % rms")
    values = np.exp(result.x)
    return float(values[0]), float(values[1]) if boosted else 0.0, misfit


def fit_loop(freq, loop, where):
    inside = band(freq, LOOP_BAND)
    scale = loop[0].real
    if scale <= 0:
        raise FitError(f"{where}: common-mode loop transconductance {scale:.3g} S is not positive")
    target = loop[inside] / scale
    points = freq[inside]

    def residual(x):
        values = np.exp(x)
        miss = loop_response(points, values[0], values[1]) - target
        return np.concatenate([miss.real, miss.imag])

    result = best_fit(residual, [(1.0, fcm) for fcm in (1e6, 1e7, 1e8)], (0.1, 1e4), (10.0, 1e11))
    if result is None:
        raise FitError(f"{where}: common-mode loop fit did not converge")
    miss = residual(result.x)
    misfit = math.sqrt(np.mean(miss ** 2) * 2)
    if misfit > LOOP_MISFIT:
        raise FitError(f"{where}: common-mode loop fit misses by {100 * misfit:.1f} % rms")
    values = np.exp(result.x)
    return float(values[0] * scale), float(values[1])


def low_frequency(freq, response, dc, where):
    gm, go = response["gm"][0], response["ydm"][0].real
    if not gm.real > 0:
        raise FitError(f"{where}: gm {gm.real:.3g} S is not positive")
    if abs(gm.imag) > 0.01 * gm.real:
        raise FitError(f"{where}: gm at {freq[0]:.3g} Hz is not real, the lowest point is not at DC")
    if not go > 0:
        raise FitError(f"{where}: output conductance {go:.3g} S is not positive")
    return {"icm": dc[0], "gm": gm.real, "go": go}


def core_figures(freq, response, dc, core, state):
    where = f"{core}core {state}"
    figures = low_frequency(freq, response, dc, where)
    gm, ydm, ycm = response["gm"], response["ydm"], response["ycm"]

    inside = band(freq, CAP_BAND)
    cout = float(np.mean(ydm[inside].imag / (2 * np.pi * freq[inside])))
    if not cout > 0:
        raise FitError(f"{where}: output capacitance {cout:.3g} F is not positive")

    fc, fu, misfit = fit_drain(freq, gm, BOOSTED[core], where)
    gcm, fcm = fit_loop(freq, ycm - ydm, where)

    # target: where the common-mode current that the held outputs source
    # falls to zero
    _, offset, source_p, source_n = dc
    conductance = ycm[0].real
    target = offset + 0.5 * (source_p + source_n) / conductance
    figures.update({"cout": cout, "fc": fc, "fu": fu, "misfit": misfit,
                    "gcm": gcm, "fcm": fcm, "gcm_total": conductance, "target": target})
    return figures


def tilts(core, centre, far):
    """Exponential slopes with the input common mode, from the centre to the far end, with both segments."""
    step = far["icm"] - centre["icm"]
    if abs(step) < 10e-3:
        raise FitError(f"{core}core: far end {far['icm']:.3f} V is within 10 mV of the centre {centre['icm']:.3f} V")
    booster = math.log(far["fu"] / centre["fu"]) / step if BOOSTED[core] else 0.0
    return {f"kgm_{core}": math.log(far["gm"] / centre["gm"]) / step,
            f"kro_{core}": math.log(centre["go"] / far["go"]) / step,
            f"kfc_{core}": math.log(far["fc"] / centre["fc"]) / step,
            f"kfu_{core}": booster}


def segments(core, alone, both):
    """Split the figures of the a segment alone and of both into a and b segments."""
    where = f"{core}core b segment"
    gm_b = both["gm"] - alone["gm"]
    go_b = both["go"] - alone["go"]
    gcm_b = both["gcm"] - alone["gcm"]
    if gm_b < 0:
        raise FitError(f"{where}: gm {gm_b:.3g} S is negative")
    if not go_b > 0:
        raise FitError(f"{where}: output conductance {go_b:.3g} S is not positive")
    if gcm_b < 0:
        raise FitError(f"{where}: common-mode loop transconductance {gcm_b:.3g} S is negative")

    # Each segment's output conductance and loop return to that segment's
    # target, so the full core's target is their conductance-weighted mean.
    total_a, total_f = alone["gcm_total"], both["gcm_total"]
    total_b = total_f - total_a
    if not total_b > 0:
        raise FitError(f"{where}: common-mode conductance {total_b:.3g} S is not positive")
    target_b = (total_f * both["target"] - total_a * alone["target"]) / total_b

    return {
        f"gm_{core}a": alone["gm"], f"gm_{core}b": gm_b,
        f"ro_{core}a": 1 / alone["go"], f"ro_{core}b": 1 / go_b,
        f"fc_{core}a": alone["fc"], f"fc_{core}f": both["fc"],
        f"fu_{core}a": alone["fu"], f"fu_{core}f": both["fu"],
        f"cout_{core}a": alone["cout"], f"cout_{core}f": both["cout"],
        f"gcm_{core}a": alone["gcm"], f"gcm_{core}b": gcm_b,
        f"dcm_{core}a": alone["target"], f"dcm_{core}b": target_b,
        f"fcm_{core}a": alone["fcm"], f"fcm_{core}f": both["fcm"],
    }


def fit_folder(folder):
    """All model parameters from one block run, as {name: value}, and the fit misfits."""
    freq, response = responses(folder)
    dc = read_dc(folder)
    parameters, misfits = {"a_boost": BOOSTER_GAIN}, {}
    for core in CORES:
        figures = {state: core_figures(freq, response[(state, core)], dc[(state, core)], core, state) for state in ("a", "full")}
        where = f"{core}core far end"
        far = low_frequency(freq, response[("far", core)], dc[("far", core)], where)
        far["fc"], far["fu"], misfits[where] = fit_drain(freq, response[("far", core)]["gm"], BOOSTED[core], where)
        if abs(figures["a"]["icm"] - figures["full"]["icm"]) > 1e-6:
            raise FitError(f"{core}core: the a segment and both were not run at one input common mode")
        parameters.update(segments(core, figures["a"], figures["full"]))
        parameters.update(tilts(core, figures["full"], far))
        misfits.update({f"{core}core {state}": figures[state]["misfit"] for state in ("a", "full")})
        misfits[where] = misfits.pop(where)
        centre = figures["full"]["icm"]
    parameters["icm_fit"] = centre
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise FitError(f"{name} is not finite")
    return parameters, misfits


# ============================================================================
# Output
# ============================================================================
def instance_parameters(parameters):
    return " ".join(f"{name}={value:.6g}" for name, value in parameters.items())


def write_parameters(path, parameters):
    with open(path, "w") as handle:
        handle.write("# Generated by model/fit.py from the block bench; do not edit.\n")
        for name, value in parameters.items():
            handle.write(f"{name} = {value:.6g}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the Logta model to a block bench run")
    parser.add_argument("folder", help="run folder of model/blocks.sp")
    parser.add_argument("--out", help="parameter file (default FOLDER/fit.txt)")
    args = parser.parse_args(argv)
    try:
        parameters, misfits = fit_folder(args.folder)
    except FitError as error:
        print(f"fit.py: {error}", file=sys.stderr)
        return 1
    write_parameters(args.out or os.path.join(args.folder, "fit.txt"), parameters)
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    for where, misfit in misfits.items():
        print(f"# {where}: input-drain fit within {100 * misfit:.2f} % rms")
    return 0


if __name__ == "__main__":
    sys.exit(main())
