#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet.py   Logta datasheet from a sign-off run
# ----------------------------------------------------------------------------
import argparse
import csv
import datetime
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib

import numpy as np

from function_check import EXCURSION_SPAN, VOCM, VREFN, VREFP
from measure import (MeasureError, complex_column, injected_loop, loop_figures, open_from_unity,
                     read_points, read_wrdata, settling_time)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COMMAND = "make datasheet"
CONFIGURATIONS = ("logta", "core")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# step bench source
STEP_EDGES = (500e-9, 1500e-9)
SOURCE_LEVELS = (-0.1, 0.1, -0.1)
LEVEL_SPAN = 50e-9

# function bench
FIGURES = ("datasheet_ac.png", "datasheet_step.png", "datasheet_handover.png")
ENABLE_LINES = ("n_en", "n_full", "p_en", "p_full")


class DatasheetError(Exception):
    pass


# ============================================================================
# Configuration
# ============================================================================
def read_toml(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: configuration missing")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_config(path):
    """Rows, corners, cells and faults of one configuration and its includes."""
    top = read_toml(path)
    includes = top.get("include", [])
    parts = [(os.path.join(ROOT, name), read_toml(os.path.join(ROOT, name)))
             for name in ([includes] if isinstance(includes, str) else includes)]
    parts.append((path, top))
    config = {"rows": [], "corners": [], "cells": [], "faults": []}
    for source, part in parts:
        origin = "limits" if source.endswith(".limits.toml") else "own"
        for row in part.get("spec", []):
            config["rows"].append(dict(row, origin=origin))
        config["corners"] += part.get("corner", [])
        config["cells"] += part.get("cell", [])
        config["faults"] += part.get("fault", [])
        library = part.get("library", {})
        if "layout" in library:
            config["cells"] += [{"name": name, "layout": library["layout"]} for name in library.get("cells", [])]
    if not config["corners"]:
        raise DatasheetError(f"{path}: no [[corner]] in the configuration or its includes")
    return config


def read_pending(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: pending list missing")
    pending = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            fields = line.split(None, 1)
            pending[fields[0]] = fields[1].strip() if len(fields) > 1 else ""
    return pending


# ============================================================================
# Sign-off run
# ============================================================================
def read_report(folder):
    path = os.path.join(folder, "report.json")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: report missing")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str) \
            or not isinstance(report.get("checks"), dict):
        raise DatasheetError(f"{path}: no verdict or checks")
    written = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    report["_written"] = written.strftime("%Y-%m-%d %H:%M UTC")
    return report


def read_values(folder):
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: values missing")
    values = {}
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        name, where, value, unit, netlist = fields
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value '{value}' is not a number") from None
        if not math.isfinite(number_value):
            raise DatasheetError(f"{path}:{number}: value '{value}' is not finite")
        values.setdefault(name, []).append({"where": where, "value": number_value, "unit": unit, "netlist": netlist})
    return values


def read_table(folder):
    path = os.path.join(folder, "spec", "table.md")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: table missing")
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle if line.strip()]

    def cells(line):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{path}: '{line[:60]}' is not a table line")
        return [cell.strip() for cell in line[1:-1].split("|")]

    if len(lines) < 2 or cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: header is not {' | '.join(TABLE_HEADER)}")
    if not all(set(cell) <= set("-: ") and cell for cell in cells(lines[1])):
        raise DatasheetError(f"{path}: second line is not a header rule")
    table = []
    for line in lines[2:]:
        fields = cells(line)
        if len(fields) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: {len(fields)} columns in '{line[:60]}'")
        table.append(dict(zip(TABLE_HEADER, fields)))
    return table


def state_of(status):
    for prefix, state in (("met", "met"), ("missed", "missed"), ("not measured", "not run"), ("measured", "reported")):
        if status == prefix or status.startswith(prefix + " "):
            return state
    raise DatasheetError(f"table status '{status}' is not one that sign-off writes")


def bench_netlist(spec_folder, bench, drawn):
    """'extracted' when every drawn cell that the bench uses came from its layout."""
    folder = os.path.join(spec_folder, bench)
    if not os.path.isdir(folder):
        return None
    runs = sorted(name for name in os.listdir(folder) if os.path.isdir(os.path.join(folder, name)))
    nominal = [name for name in runs if "_sample_" not in name] or runs[:1]
    seen = None
    for name in nominal:
        path = os.path.join(folder, name, "cells.spice")
        if not os.path.isfile(path):
            continue
        extracted, plain = set(), set()
        with open(path) as handle:
            for line in handle:
                found = re.match(r"\*\s+(\w+)(,\s*extracted\b.*)?\s*$", line)
                if found:
                    (extracted if found.group(2) else plain).add(found.group(1))
        used = drawn & (extracted | plain)
        kind = "extracted" if used and used <= extracted else "schematic"
        if seen not in (None, kind):
            return "schematic"
        seen = kind
    return seen


def load_run(folder, name, config):
    run_folder = os.path.join(folder, name)
    if not os.path.isdir(run_folder):
        raise DatasheetError(f"{run_folder}: no sign-off run of {name}")
    run = {"name": name, "folder": run_folder, "report": read_report(run_folder),
           "values": read_values(run_folder), "table": read_table(run_folder)}
    by_about = {row.get("about", row["name"]): row for row in config["rows"]}
    known = {row["name"] for row in config["rows"]}
    for row_name in run["values"]:
        if row_name not in known:
            raise DatasheetError(f"{run_folder}/spec/values.csv: row '{row_name}' is not in the {name} configuration")
    drawn = {cell["name"] for cell in config["cells"] if "layout" in cell}
    spec_folder = os.path.join(run_folder, "spec")
    items = {item.get("name"): item for item in run["report"]["checks"].get("spec", {}).get("items", [])}
    results = {}
    for entry in run["table"]:
        row = by_about.get(entry["Row"])
        if row is None:
            raise DatasheetError(f"{run_folder}/spec/table.md: row '{entry['Row'][:60]}' is not in the {name} configuration")
        values = run["values"].get(row["name"], [])
        state = state_of(entry["Status"])
        worst = entry["Worst"]
        if worst:
            try:
                worst_value = float(worst)
            except ValueError:
                raise DatasheetError(f"{run_folder}/spec/table.md: worst '{worst}' of {row['name']} is not a number") from None
            if not any(abs(value["value"] - worst_value) <= 1e-3 * abs(worst_value) + 1e-12 for value in values):
                raise DatasheetError(f"{run_folder}: worst {worst} of {row['name']} in table.md is none of its values.csv figures")
        elif values:
            raise DatasheetError(f"{run_folder}: {row['name']} has figures in values.csv but no worst in table.md")
        elif state in ("met", "missed"):
            raise DatasheetError(f"{run_folder}/spec/table.md: {row['name']} is {state} with no figure")
        text = items.get(row["name"], {}).get("text", "")
        if not values and "there is no [[bench]]" in text:
            state = "not built"
        netlist = None
        if values:
            bench = row["figure"].split(".")[0]
            netlist = bench_netlist(spec_folder, bench, drawn)
            if netlist is None:
                netlist = "extracted" if all(value["netlist"] == "layout" for value in values) else "schematic"
        results[row["name"]] = {"worst": worst, "where": entry["Where"], "unit": entry["Unit"], "state": state,
                                "netlist": netlist, "stretch": "(stretch)" in entry["Status"] or bool(row.get("stretch"))}
    for row_name in run["values"]:
        if row_name not in results:
            raise DatasheetError(f"{run_folder}: {row_name} has figures in values.csv but no line in table.md")
    run["results"] = results
    return run


def load_schematic(folder, config):
    """Worst figure of each row, at that row's own corners, in a schematic-only run of the benches."""
    read_table(folder)
    values = read_values(folder)
    corners = [corner["name"] for corner in config["corners"]]
    results = {}
    for row in config["rows"]:
        judged = row.get("corners") or corners
        here = [value for value in values.get(row["name"], []) if corner_of(value["where"]) in judged]
        if not here:
            continue
        worst = worst_of(row, [value["value"] for value in here])
        where = next(value["where"] for value in here if value["value"] == worst)
        results[row["name"]] = {"worst": number(worst), "where": where, "unit": here[0]["unit"]}
    return results


# ============================================================================
# Provenance
# ============================================================================
def run_commit(reports, given=None):
    if given:
        return given, f"made at commit {given}, as the command that generated this file gives it"
    for report in reports:
        if report.get("commit"):
            commit = str(report["commit"])
            return commit, f"made at commit {commit} as its report records"
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise DatasheetError(f"the run records no commit and git cannot be started ({error})") from None
    commit = result.stdout.strip()
    if result.returncode != 0 or not commit:
        raise DatasheetError(f"the run records no commit and git rev-parse failed: {result.stderr.strip()}")
    return commit, f"whose reports record no commit, so the commit given is that of the checkout at generation, {commit}"


def changed_inputs(reports):
    """Source files that the run read and that differ from this checkout."""
    inputs = {}
    for report in reports:
        for path, digest in (report.get("inputs") or {}).items():
            if not path.startswith("build/"):
                inputs[path] = digest
    changed = []
    for path, digest in sorted(inputs.items()):
        full = os.path.join(ROOT, path)
        if not os.path.isfile(full):
            changed.append(f"{path} (missing)")
            continue
        with open(full, "rb") as handle:
            if hashlib.sha256(handle.read()).hexdigest() != digest:
                changed.append(path)
    return len(inputs), changed


# ============================================================================
# Figures from the bench outputs
# ============================================================================
def ac_sweeps(spec_folder, corners):
    sweeps = {}
    for corner in corners:
        for lp in (1, 0):
            folder = os.path.join(spec_folder, "ac", f"{corner}_lp_{lp}")
            if not os.path.isdir(folder):
                sweeps[corner, lp] = None
                continue
            points = []
            for file, icm, direction, point_lp in read_points(folder, "points.txt"):
                table = read_wrdata(os.path.join(folder, file), ["frequency", "cl_re", "cl_im"])
                result = loop_figures(table["frequency"], open_from_unity(complex_column(table, "cl")))
                points.append((icm, direction, result["gain_db"], result["ugf_hz"] / 1e6, result["pm_deg"]))
            sweeps[corner, lp] = points
    return sweeps


def step_runs(spec_folder, corners):
    runs = {}
    for corner in corners:
        folder = os.path.join(spec_folder, "step", corner)
        if not os.path.isdir(folder):
            runs[corner] = None
            continue
        table = read_wrdata(os.path.join(folder, "step.dat"), ["time", "outd"])
        time, outd = table["time"], table["outd"]
        if time[-1] <= STEP_EDGES[-1] + LEVEL_SPAN:
            raise MeasureError(f"{folder}/step.dat: ends at {time[-1]:.3g} s, before the last edge settles")
        ends = list(STEP_EDGES) + [time[-1]]
        settle_ns = [settling_time(time, outd, edge, stop) * 1e9 for edge, stop in zip(ends, ends[1:])]
        levels = []
        for end in ends:
            span = (time >= end - LEVEL_SPAN) & (time <= end)
            levels.append(float(np.mean(outd[span])))
        # outp - outn follows src_p - src_n, so the inverting gain is -d(outd)/d(source)
        gains = [-(levels[k + 1] - levels[k]) / (SOURCE_LEVELS[k + 1] - SOURCE_LEVELS[k]) for k in range(2)]
        loops = []
        if os.path.isfile(os.path.join(folder, "loop_points.txt")):
            for stem, icm, tag, lp in read_points(folder, "loop_points.txt"):
                frequency, loop = injected_loop(folder, stem)
                figures = loop_figures(frequency, loop)
                low = abs(loop[0])
                loops.append({"icm": icm, "loop_db": figures["gain_db"], "loaded_db": figures["gain_db"] + 20 * math.log10(2),
                              "ugf_mhz": figures["ugf_hz"] / 1e6, "pm_deg": figures["pm_deg"],
                              "error_pct": -100.0 / (1.0 + low)})
        runs[corner] = {"time": time, "outd": outd, "levels": levels, "gains": gains, "loops": loops,
                        "settle_ns": settle_ns}
    return runs


def handover_event(folder):
    """The hand-over with the largest output common-mode excursion in one function run."""
    table = read_wrdata(os.path.join(folder, "function.dat"),
                        ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(n_sel)", "v(p_sel)", *ENABLE_LINES, "v(vdd)"])
    time = table["time"]
    rail = table["v(vdd)"]
    ocm = (table["v(outp)"] + table["v(outn)"]) / 2
    segments = []
    path = os.path.join(folder, "segments.txt")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: sweep segments missing")
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            try:
                segments.append((float(fields[2]), float(fields[3])))
            except (IndexError, ValueError):
                raise MeasureError(f"{path}: bad line '{line.strip()}'") from None
    if not segments:
        raise MeasureError(f"{path}: no sweep segment")

    # power-up edges lie outside the sweeps and are no hand-over
    best = None
    for line in ENABLE_LINES:
        bits = (table[line] > 0.5 * rail).astype(int)
        for k in np.nonzero(np.diff(bits) != 0)[0]:
            at = time[k + 1]
            if not any(start <= at <= stop for start, stop in segments):
                continue
            before = float(np.interp(at - 10e-9, time, ocm))
            window = (time >= at) & (time <= at + EXCURSION_SPAN)
            excursion = float(np.max(np.abs(ocm[window] - before)))
            if best is None or excursion > best["excursion"]:
                best = {"at": at, "line": line, "rising": bool(bits[k + 1]), "excursion": excursion}
    if best is None:
        raise MeasureError(f"{folder}/function.dat: no hand-over in the run")
    best["table"] = table
    best["ocm"] = ocm
    best["segments"] = segments
    return best


def supply_currents(spec_folder, corner):
    path = os.path.join(spec_folder, "function", corner, "post.log")
    if not os.path.isfile(path):
        return None
    with open(path) as handle:
        found = re.search(r"supply current with LP high: ([\d.]+) uA outside, ([\d.]+) uA inside", handle.read())
    return (float(found.group(1)), float(found.group(2))) if found else None


# ============================================================================
# Formatting
# ============================================================================
def number(value, digits=4):
    return f"{value:.{digits}g}"


def where_text(where):
    text = re.sub(r" lp=1\b", ", LP high", where)
    text = re.sub(r" lp=0\b", ", LP low", text)
    text = re.sub(r" vdd=([\d.]+)", r", \1 V", text)
    return re.sub(r" sample (\d+)", r", sample \1", text)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "min" in row:
        return f">= {number(row['min'])}{unit}"
    if "max" in row:
        return f"<= {number(row['max'])}{unit}"
    return "none, reported"


def worst_of(row, values):
    """Worst figure of a row by its limits: least margin, or the greatest with no limit."""
    def margin(value):
        margins = []
        if "min" in row:
            margins.append(value - row["min"])
        if "max" in row:
            margins.append(row["max"] - value)
        return min(margins) if margins else -value
    return min(values, key=margin)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def corner_of(where):
    return re.split(r"[ ,]", where, maxsplit=1)[0]


# ============================================================================
# Sections
# ============================================================================
PINS = [
    ("vdd",   "supply", "positive supply",                                 "1.71 to 1.89 V"),
    ("vss",   "supply", "ground",                                          "0 V"),
    ("inp",   "input",  "non-inverting input",                             "common mode 0.72 to 0.92 V"),
    ("inn",   "input",  "inverting input",                                 "common mode 0.72 to 0.92 V"),
    ("outp",  "output", "non-inverting output, common mode held at vocm",  "1 pF load"),
    ("outn",  "output", "inverting output, common mode held at vocm",      "1 pF load"),
    ("vocm",  "input",  "output common-mode reference, gate load only",    "0.84 V"),
    ("vrefn", "input",  "lower window threshold Vref-",                    "0.775 V in the testbenches (0.78 V nominal)"),
    ("vrefp", "input",  "upper window threshold Vref+",                    "0.830 V"),
    ("ibias", "input",  "bias current drawn by the block",                 "10 uA"),
    ("lp",    "input",  "high selects low power inside the window",        "0 or vdd"),
    ("n_sel", "output", "detector state, high when ICM > Vref-",           "0 or vdd"),
    ("p_sel", "output", "detector state, high when ICM < Vref+",           "0 or vdd"),
]

DIAGRAM = """\
```
                 vrefn vrefp                                                lp
                   |     |                                                   |
   inp ----+--->[ windet: 2 x cmp, deglitch, hold-off ]--n_sel, p_sel-->[ select ]
   inn ----+                                                                 |
           |                     en, full and complement lines               |
           |      +----------------------------------------------------------+
           |      v
           +-->[ core: ncore + ncmfb (a, b)  |  pcore + pcmfb (a, b) ]---> outp, outn
                  ^  gate bias lines                       ^ vocm
   ibias ------>[ bias ]------------------------------------+
```"""


# closed-loop network
FEEDBACK_CAP_SIDE = 10.0
FEEDBACK_CAPACITOR = (f"a {FEEDBACK_CAP_SIDE:g} um x {FEEDBACK_CAP_SIDE:g} um MIM capacitor (about 0.21 pF) "
                      "across each feedback resistor")


def feedback_cap_sides(bench_folder):
    """cf_side of every deck that includes the closed-loop network, by deck."""
    sides = {}
    for name in sorted(os.listdir(bench_folder)):
        path = os.path.join(bench_folder, name)
        if not name.endswith(".sp") or not os.path.isfile(path):
            continue
        with open(path) as handle:
            text = handle.read()
        if not re.search(r"^\.include\s+bench/closed_loop\.sp\s*$", text, re.MULTILINE):
            continue
        match = re.search(r"^\.param\b.*\bcf_side\s*=\s*([0-9.]+)\b", text, re.MULTILINE)
        if not match:
            raise DatasheetError(f"{path}: includes the closed-loop network but sets no cf_side")
        sides[name] = float(match.group(1))
    if not sides:
        raise DatasheetError(f"{bench_folder}: no deck includes bench/closed_loop.sp")
    return sides


def check_feedback_network(bench_folder):
    # The datasheet's text names the capacitor, so a deck with another one stops it.
    sides = feedback_cap_sides(bench_folder)
    other = {name: side for name, side in sides.items() if side != FEEDBACK_CAP_SIDE}
    if other:
        raise DatasheetError("feedback capacitor side differs from the datasheet's "
                             f"{FEEDBACK_CAP_SIDE:g} um in " + ", ".join(f"{name} ({side:g} um)"
                                                                     for name, side in other.items()))


def top_ports():
    path = os.path.join(ROOT, "circuit", "logta.sp")
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields[:2] == [".subckt", "logta"]:
                return fields[2:]
    raise DatasheetError(f"{path}: no .subckt logta line")


def section_header(context):
    lines = ["# Logta datasheet", "",
             f"This file is generated by `{COMMAND}` (`scripts/datasheet.py`) and is rewritten on every run, "
             f"so it is not edited by hand. It was generated from the sign-off run in `{context['run_label']}`, "
             f"{context['commit_source']}.", "",
             "The run is made of the configurations below.", ""]
    rows = []
    for name in CONFIGURATIONS:
        report = context["runs"][name]["report"]
        rows.append([name, f"`signoff run signoff/{name}.toml`", f"SIGNOFF {report['verdict']}", report["_written"]])
    lines += [table(["configuration", "command", "verdict", "report written"], rows), ""]
    count, changed = context["inputs"]
    if not count:
        lines.append("The run's reports list no source files, so the run cannot be compared with this checkout.")
    elif changed:
        verb = "differs" if len(changed) == 1 else "differ"
        lines.append(f"{len(changed)} of the {count} source files that the run read {verb} from this checkout: "
                     + ", ".join(f"`{path}`" for path in changed) + ". The figures below describe the run, not those edits.")
    else:
        lines.append(f"All {count} source files that the run read match this checkout.")
    return lines


def section_description(context):
    lines = ["## 1 Description", "",
             "Logta is a fully differential telescopic amplifier on SKY130 for the baseband of a low-IF receiver. "
             "It holds at least 55 dB of gain while its input common mode (ICM) moves from 0.72 to 0.92 V, with the "
             "output common mode at vocm (0.84 V). Two complementary telescopic cores share the outputs. The NMOS-input "
             "core covers the upper end of the range and the PMOS-input core, whose cascodes are regulated, the lower end.",
             "",
             "A window detector compares the ICM with Vref- and Vref+ and turns the cores on and off through series "
             "switches at the rail ends of their legs, so no gate bias line leaves its bias. Each core and its "
             "common-mode feedback (CMFB) is split into a and b segments of equal current density. With LP high both "
             "cores run on their a segments inside the window, which keeps gm and supply current flat. With LP low "
             "both run at full current there, for a higher unity-gain frequency. Outside the window one core runs "
             "alone at full current.", "",
             "### 1.1 Block diagram", "",
             "The blocks and the lines between them are shown below. Each block is one ngspice subcircuit.", "",
             DIAGRAM, ""]
    lines += ["### 1.2 Drawn core", ""]
    figures = context["runs"]["core"]["report"].get("figures", {})
    rows, pictures = [], []
    for cell in context["core_cells"]:
        area = figures.get(f"{cell}.area_um2")
        wiring = figures.get(f"{cell}.wiring_fF")
        picture = os.path.join(ROOT, "doc", f"layout_{cell}.png")
        link = f"[layout_{cell}.png]({context['doc_link']}layout_{cell}.png)" if os.path.isfile(picture) else "no picture"
        rows.append([cell, number(area, 5) if area is not None else "not run",
                     number(wiring, 4) if wiring is not None else "not run", link])
        if os.path.isfile(picture):
            pictures.append(cell)
    lines += ["The core cells are drawn with klayout.db and extracted for capacitance only. Their areas and "
              "wiring capacitance come from the run of the core configuration.", "",
              table(["cell", "area (um2)", "wiring (fF)", "picture"], rows), ""]
    if pictures:
        shown = "pcore" if "pcore" in pictures else pictures[0]
        lines += [f"The pictures are drawn by `make layout` (`layout/core.py`) in the checkout at generation, commit "
                  f"{context['commit']}, and not by the sign-off run.", "",
                  f"![Drawn {shown}]({context['doc_link']}layout_{shown}.png)", ""]
    return lines


def section_pins(context):
    ports = top_ports()
    names = [pin[0] for pin in PINS]
    if ports != names:
        raise DatasheetError(f"circuit/logta.sp ports {' '.join(ports)} differ from the pin table {' '.join(names)}")
    return ["## 2 Pins", "",
            "The pins are listed in the port order of the `logta` subcircuit, which every testbench and an "
            "integrator's netlist use.", "",
            table(["pin", "direction", "function", "range"], PINS), ""]


def section_conditions(context):
    rows = []
    for corner in context["logta_config"]["corners"]:
        rescap = corner.get("res", "typical")
        rows.append([corner["name"], corner.get("process", ""), number(corner["vdd"]), number(corner["temp"]), rescap])
    core_corners = ", ".join(corner["name"] for corner in context["core_config"]["corners"])
    return ["## 3 Operating conditions", "",
            "Every row of the amplifier is judged at the corners below, which are those of the specification's limits.",
            "",
            table(["corner", "process", "vdd (V)", "temperature (C)", "resistors and capacitors"], rows), "",
            f"The drawn core alone is judged at {core_corners}. The testbenches supply the references and loads below.",
            "",
            table(["quantity", "value"], [
                ["input common-mode range", "0.72 to 0.92 V"],
                ["vocm", "0.84 V"],
                ["vrefn, vrefp", "0.775 V, 0.830 V"],
                ["ibias", "10 uA"],
                ["load on each output", "1 pF"],
                ["closed-loop benches (step, function, crossing, hold)",
                 f"200 kOhm res_high_po in inverting feedback, with {FEEDBACK_CAPACITOR}, loop factor one half"],
            ]), "",
            "Without the feedback capacitors the loop rings, and the settling row fails at every corner.", ""]


def section_selection(context):
    lines = ["## 4 Selection", "",
             "The window detector drives n_sel high when the ICM is above Vref- and p_sel high when it is below Vref+. "
             "The select block turns the cores and their b segments on as the table shows.", "",
             table(["region", "n_sel", "p_sel", "LP high", "LP low"], [
                 ["ICM < Vref-", "0", "1", "pcore full", "pcore full"],
                 ["Vref- < ICM < Vref+", "1", "1", "ncore a, pcore a", "ncore full, pcore full"],
                 ["ICM > Vref+", "1", "0", "ncore full", "ncore full"],
             ]), ""]
    event = context.get("handover")
    if event is None:
        lines += ["The function bench was not run, so no hand-over is shown.", ""]
        return lines
    lines += [f"Figure 1 shows the hand-over with the largest output common-mode excursion of the function bench at "
              f"{event['corner']}, where the `handover_cm` row is worst. The excursion is "
              f"{number(event['excursion'] * 1e3, 3)} mV after {event['line']} "
              f"{'rises' if event['rising'] else 'falls'} at {number(event['at'] * 1e6, 4)} us"
              + (f", against a limit of {number(context['limits']['handover_cm'])} mV." if context["limits"].get("handover_cm")
                 is not None else "."), "",
              f"![Figure 1]({context['figure_link']}datasheet_handover.png)", "",
              f"Figure 1. Slow hand-over from `signoff run signoff/logta.toml`, bench function, corner "
              f"{event['corner']}, commit {context['commit']}.", ""]
    return lines


MODEL_ROWS = {"gain": ("gain", (1, 0), min), "ugf": ("ugf", (1,), min), "phase_margin": ("pm", (1, 0), min)}


def model_tables(spec_folder, corners):
    """Model columns of the model bench's table at each corner: (icm, lp) -> figures."""
    tables = {}
    for corner in corners:
        path = os.path.join(spec_folder, "model", corner, "command.log")
        if not os.path.isfile(path):
            continue
        points = {}
        with open(path) as handle:
            for line in handle:
                # icm, lp, the cores on (one or two words), then transistor and
                # model pairs of gain, UGF and phase margin, and the UGF error
                fields = line[1:].split() if line.startswith("#") else []
                if len(fields) < 10 or fields[1] not in ("0", "1"):
                    continue
                try:
                    icm, lp = float(fields[0]), int(fields[1])
                except ValueError:
                    continue
                try:
                    numbers = [float(field) for field in fields[-7:]]
                except ValueError:
                    raise DatasheetError(f"{path}: garbled model line '{line.strip()}'") from None
                gain, ugf, margin = numbers[1], numbers[3], numbers[5]
                points[icm, lp] = {"gain": gain, "ugf": ugf, "pm": margin}
        if not points:
            raise DatasheetError(f"{path}: no model table")
        tables[corner] = points
    return tables


def model_cell(context, name):
    """Worst model figure of a row over the corners where the model bench ran."""
    if "model" in context["pending"]:
        return "not built"
    if name not in MODEL_ROWS:
        return "not modelled"
    key, modes, pick = MODEL_ROWS[name]
    found = [(points[icm, lp][key], corner) for corner, points in context["model"].items()
             for icm, lp in points if lp in modes]
    if not found:
        return "not run"
    value, corner = pick(found)
    unit = {"gain": "dB", "ugf": "MHz", "pm": "deg"}[key]
    return f"{number(value)} {unit} at {corner}"


def result_cells(context, name):
    result = context["runs"]["logta"]["results"].get(name)
    model = model_cell(context, name)
    if result is None:
        return ["not run", "not run", model, "not run"]
    state = result["state"] + (" (stretch)" if result["stretch"] else "")
    if result["state"] == "not built":
        return ["not built", "not built", model, state]
    if not result["worst"]:
        return ["not run", "not run", model, state]
    unit = f" {result['unit']}" if result["unit"] else ""
    figure = f"{result['worst']}{unit} at {where_text(result['where'])}"
    if result["netlist"] == "extracted":
        schematic = context["schematic"].get(name)
        if schematic is None:
            return ["not run", figure, model, state]
        unit = f" {schematic['unit']}" if schematic["unit"] else ""
        return [f"{schematic['worst']}{unit} at {where_text(schematic['where'])}", figure, model, state]
    return [figure, "not run", model, state]


def section_results(context):
    config = context["logta_config"]
    lines = ["## 5 Results", "",
             "Each row gives its worst figure over the corners of section 3 and where it falls. A figure stands in the "
             "extracted-core column when its testbench ran the four drawn cells from their extracted layouts, with "
             "the bias, detector and select blocks on the schematic, and in the schematic column otherwise. Sign-off "
             "labels every such figure as schematic because some of its blocks have no layout. A row that this run "
             "did not simulate is shown as not run, and a row whose testbench does not exist yet as not built.", ""]
    for title, origin, sentence in (("5.1 Rows of the specification", "limits",
                                     "The rows below are the specification's, with its limits."),
                                    ("5.2 Rows of the project", "own",
                                     "The rows below are the project's own, from its design reviews, judged the same way.")):
        rows = [[f"`{row['name']}`", limit_text(row), *result_cells(context, row["name"])]
                for row in config["rows"] if row["origin"] == origin]
        lines += [f"### {title}", "", sentence, "",
                  table(["row", "limit", "schematic", "extracted core", "model", "state"], rows), ""]
    if context["schematic_source"]:
        lines += [f"Where a row ran on the extracted core, its schematic figure comes from a run of the same benches "
                  f"with every block on the schematic ({context['schematic_source']}). Rows judged with mismatch "
                  f"samples alone have no schematic figure.", ""]
    if "model" in context["pending"]:
        lines += ["The model column reads not built because the model is not built yet (part `model` in section 5.4).", ""]
    elif context["model"]:
        lines += ["The model column gives the Verilog-A model's own figure, fitted at each corner from that corner's "
                  "block simulations, at the points of the model bench (0.72, 0.76, 0.80, 0.86 and 0.92 V). Rows "
                  "that the model does not compute read not modelled.", ""]
    if context.get("ac_done"):
        lines += ["Figure 2 shows the open-loop sweeps behind the gain, ugf and phase_margin rows. The shaded band "
                  "is the window between Vref- and Vref+, and the dashed lines are the limits.", "",
                  f"![Figure 2]({context['figure_link']}datasheet_ac.png)", "",
                  f"Figure 2. Gain, unity-gain frequency and phase margin against ICM from `signoff run "
                  f"signoff/logta.toml`, bench ac, corners {context['ac_corners']}, commit {context['commit']}.", ""]
    else:
        lines += ["The ac bench was not run at any corner, so the open-loop sweeps are not shown.", ""]

    # worst at each corner
    corners = [corner["name"] for corner in config["corners"]]
    typical = "tt" if "tt" in corners else corners[0]
    values = context["runs"]["logta"]["values"]
    rows = []
    for row in config["rows"]:
        if row["name"] not in values:
            continue
        judged = row.get("corners") or ([typical] if row.get("samples") else corners)
        cells = []
        for corner in corners:
            here = [value["value"] for value in values[row["name"]] if corner_of(value["where"]) == corner]
            if here:
                cells.append(number(worst_of(row, here)))
            else:
                cells.append("not run" if corner in judged else "not judged")
        rows.append([f"`{row['name']}`", row.get("unit", ""), *cells])
    lines += ["### 5.3 Worst figure at each corner", "",
              "The table below gives each row's worst figure at each corner of the run. A row that the configuration "
              "judges at fewer corners is marked as not judged at the others.", "",
              table(["row", "unit", *corners], rows), ""]

    # open rows
    results = context["runs"]["logta"]["results"]
    pending = context["pending"]
    rows = []
    for row in config["rows"]:
        result = results.get(row["name"])
        state = result["state"] if result else "not run"
        key = f"logta:spec:{row['name']}"
        if state in ("met", "reported") and key not in pending:
            continue
        if state in ("met", "reported"):
            reason = f"listed as pending although {state} in this run: {pending[key]}"
        else:
            reason = pending.get(key, "not in the pending list")
        rows.append([f"`{row['name']}`", state, reason])
    lines += ["### 5.4 Open rows", ""]
    if rows:
        lines += ["The rows below are not met or not built in this run. The reasons are those of the pending list.", "",
                  table(["row", "state", "reason"], rows), ""]
    else:
        lines += ["Every row is met in this run.", ""]
    parts = [(key, reason) for key, reason in pending.items() if ":" not in key]
    if parts:
        lines += ["The parts below are not built yet.", "",
                  table(["part", "reason"], [[f"`{key}`", reason] for key, reason in parts]), ""]

    # drawn core
    core = context["runs"]["core"]
    checks = core["report"]["checks"]
    rows = []
    for check in ("drc", "lvs", "pex"):
        entry = checks.get(check)
        if entry is None:
            rows.append([check.upper(), "not run", ""])
            continue
        texts = "; ".join(f"{item['name']}: {item['text']}" for item in entry.get("items", []))
        rows.append([check.upper(), entry.get("status", ""), texts or "no item"])
    lines += ["### 5.5 Drawn core", "",
              f"The core configuration checks the drawn cells alone. Its verdict is SIGNOFF {core['report']['verdict']}, "
              "with the checks below.", "",
              table(["check", "status", "items"], rows), ""]
    core_rows = []
    for row in context["core_config"]["rows"]:
        result = core["results"].get(row["name"])
        if result is None or not result["worst"]:
            core_rows.append([f"`{row['name']}`", limit_text(row), "not run", result["state"] if result else "not run"])
            continue
        unit = f" {result['unit']}" if result["unit"] else ""
        core_rows.append([f"`{row['name']}`", limit_text(row), f"{result['worst']}{unit} at {where_text(result['where'])}",
                          result["state"]])
    lines += ["The core configuration's own row is simulated on the extracted cells.", "",
              table(["row", "limit", "extracted core", "state"], core_rows), ""]

    # definitions
    rows = [[f"`{row['name']}`", row.get("about", ""),
             ", ".join(row.get("corners") or ([typical] if row.get("samples") else corners))] for row in config["rows"]]
    lines += ["### 5.6 Row definitions", "", "Each row is measured as the table below describes.", "",
              table(["row", "measured as", "corners"], rows), ""]
    return lines


def section_feedback(context):
    lines = ["## 6 Gain in the feedback circuit", "",
             "The step bench puts the amplifier in inverting feedback with equal 200 kOhm res_high_po resistors, "
             f"{FEEDBACK_CAPACITOR}, a loop factor of one half and 1 pF on each output. The capacitors hold the "
             "loop factor at one half above the pole that the resistors make with the amplifier's input "
             "capacitance, and the figures below hold only with them. Its loop gain T is taken by double "
             "injection below, inside and above the window. The loaded gain is T over the loop factor, and the closed-loop gain error from the "
             "loop is -1 / (1 + T) at low frequency.", ""]
    runs = context["step"]
    rows, settled = [], []
    for corner, run in runs.items():
        if run is None:
            rows.append([corner, "not run", "not run", "not run", "not run", "not run", "not run"])
            settled.append([corner, "not run", "not run", "not run", "not run", "not run"])
            continue
        if not run["loops"]:
            rows.append([corner, "not run", "not run", "not run", "not run", "not run", "not run"])
        for loop in run["loops"]:
            rows.append([corner, f"{loop['icm']:.3f}", f"{loop['loop_db']:.1f}", f"{loop['loaded_db']:.1f}",
                         f"{loop['ugf_mhz']:.2f}", f"{loop['pm_deg']:.1f}", f"{loop['error_pct']:.2f}"])
        levels = run["levels"]
        settled.append([corner, f"{levels[0] * 1e3:.1f}", f"{levels[1] * 1e3:.1f}", f"{levels[2] * 1e3:.1f}",
                        f"{run['gains'][0]:.4f} ({(-run['gains'][0] - 1) * 100:+.2f} %)",
                        f"{run['gains'][1]:.4f} ({(-run['gains'][1] - 1) * 100:+.2f} %)"])
    lines += ["The loop figures at each corner are given below.", "",
              table(["corner", "ICM (V)", "loop gain (dB)", "loaded gain (dB)", "loop UGF (MHz)", "loop phase margin (deg)",
                     "gain error from T (%)"], rows), "",
              "The settled differential output (outp - outn) before each edge and at the end of the run gives the "
              "closed-loop gain of each edge against the ideal -1. The source common mode is 0.60 V before the first "
              "edge and after the second, and 1.00 V between them, so the two levels are held by different cores and "
              "the gain of an edge also contains the change of output offset between them.", "",
              table(["corner", "settled at 0.60 V (mV)", "at 1.00 V (mV)", "back at 0.60 V (mV)", "gain, rising edge",
                     "gain, falling edge"], settled), ""]
    if context.get("step_done"):
        lines += ["Figure 3 shows the step response on both edges. The lower plots give the distance from the settled "
                  "level in percent of the step, with the 0.5 % band"
                  + (f" and the {number(context['limits']['settling'])} ns limit." if context["limits"].get("settling")
                     is not None else "."), "",
                  f"![Figure 3]({context['figure_link']}datasheet_step.png)", "",
                  f"Figure 3. Closed-loop step response from `signoff run signoff/logta.toml`, bench step, corners "
                  f"{context['step_corners']}, commit {context['commit']}.", ""]
    else:
        lines += ["The step bench was not run at any corner, so no step response is shown.", ""]
    return lines


def section_power(context):
    values = context["runs"]["logta"]["values"]
    rows = []
    for name, mode in (("power", "LP high"), ("power_full", "LP low")):
        found = values.get(name)
        rows.append([mode, f"`{name}`",
                     f"{number(found[0]['value'])} mW at {where_text(found[0]['where'])}" if found else "not run",
                     next((limit_text(row) for row in context["logta_config"]["rows"] if row["name"] == name), "")])
    lines = ["## 7 Power", "",
             "Supply power is taken at 1.8 V, 27 C and 0.80 V ICM with both cores on, bias current included.", "",
             table(["mode", "row", "power", "limit"], rows), ""]
    if values.get("power") and values.get("power_full"):
        lines += [f"LP low draws {number(values['power_full'][0]['value'] / values['power'][0]['value'], 3)} times the "
                  "power of LP high.", ""]
    rows = []
    for corner in context["logta_config"]["corners"]:
        currents = supply_currents(context["spec_folder"], corner["name"])
        if currents is None:
            rows.append([corner["name"], "not run", "not run", "not run"])
            continue
        outside, inside = currents
        rows.append([corner["name"], f"{outside:.1f}", f"{inside:.1f}", f"{inside * corner['vdd'] / 1e3:.3f}"])
    lines += ["The function bench gives the whole circuit's supply current with LP high at every corner, in closed "
              "loop, outside and inside the window.", "",
              table(["corner", "outside (uA)", "inside (uA)", "inside (mW)"], rows), ""]
    return lines


def fault_description(patch):
    path = os.path.join(ROOT, patch)
    if not os.path.isfile(path):
        return "patch missing"
    text = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("--- ") or line.startswith("diff "):
                break
            text.append(line.strip())
    sentences = re.split(r"(?<=\.)\s+", " ".join(part for part in text if part))
    return " ".join(sentence for sentence in sentences if not sentence.startswith("Deliberate test bug"))


def section_faults(context):
    rows = []
    for name in CONFIGURATIONS:
        config = context[f"{name}_config"]
        items = {item["name"]: item for item in context["runs"][name]["report"]["checks"].get("faults", {}).get("items", [])}
        for fault in config["faults"]:
            stem = os.path.splitext(os.path.basename(fault["patch"]))[0]
            item = items.get(stem)
            rows.append([f"`{stem}`", name, f"`{fault.get('fails', '')}`", fault_description(fault["patch"]),
                         item["status"] if item else "not run", item["text"] if item else "not run"])
    lines = ["## 8 Planted faults", "",
             "Each planted fault is a patch that sign-off applies to a copy of the project. The fault must make the "
             "named check fail. The fault check passes when it does.", "",
             table(["fault", "configuration", "must fail", "slip", "fault check", "result"], rows), ""]
    missing = [(key, reason) for key, reason in context["pending"].items() if key.startswith("fault")]
    if missing:
        lines += ["The faults below are not built yet.", "",
                  table(["fault", "reason"], [[f"`{key}`", reason] for key, reason in missing]), ""]
    return lines


# ============================================================================
# Main
# ============================================================================
def link_prefix(out_path, folder):
    relative = os.path.relpath(os.path.abspath(folder), os.path.dirname(os.path.abspath(out_path)))
    return "" if relative == "." else relative + "/"


def label_of(folder):
    full = os.path.abspath(folder)
    return os.path.relpath(full, ROOT) if full.startswith(ROOT + os.sep) else full


def generate(run_folder, signoff_folder, out_path, figure_folder, given_commit=None, schematic_folder=None,
             schematic_commit=None):
    check_feedback_network(os.path.join(ROOT, "bench"))
    logta_config = load_config(os.path.join(signoff_folder, "logta.toml"))
    core_config = load_config(os.path.join(signoff_folder, "core.toml"))
    pending = read_pending(os.path.join(signoff_folder, "pending"))
    runs = {"logta": load_run(run_folder, "logta", logta_config), "core": load_run(run_folder, "core", core_config)}
    reports = [runs[name]["report"] for name in CONFIGURATIONS]
    commit, commit_source = run_commit(reports, given_commit)
    context = {"runs": runs, "logta_config": logta_config, "core_config": core_config, "pending": pending,
               "commit": commit, "commit_source": commit_source, "run_label": label_of(run_folder),
               "inputs": changed_inputs(reports), "spec_folder": os.path.join(run_folder, "logta", "spec"),
               "core_cells": [cell["name"] for cell in core_config["cells"]],
               "doc_link": link_prefix(out_path, os.path.join(ROOT, "doc")),
               "figure_link": link_prefix(out_path, figure_folder)}
    corners = [corner["name"] for corner in logta_config["corners"]]
    context["limits"] = {row["name"]: row.get("min", row.get("max")) for row in logta_config["rows"]}
    context["model"] = model_tables(context["spec_folder"], corners)
    context["schematic"] = load_schematic(schematic_folder, logta_config) if schematic_folder else {}
    context["schematic_source"] = (f"`signoff sim signoff/logta.toml` with `--schematic` and no samples, at every "
                                   f"corner, in `{label_of(schematic_folder)}`, commit "
                                   f"{schematic_commit or commit}") if schematic_folder else None

    # bench outputs
    sweeps = ac_sweeps(context["spec_folder"], corners)
    context["ac_done"] = any(points for points in sweeps.values())
    context["ac_corners"] = ", ".join(corner for corner in corners if sweeps[corner, 1] or sweeps[corner, 0])
    context["step"] = step_runs(context["spec_folder"], corners)
    context["step_done"] = any(context["step"].values())
    context["step_corners"] = ", ".join(corner for corner in corners if context["step"][corner])
    handover_rows = [value for value in runs["logta"]["values"].get("handover_cm", [])
                     if os.path.isdir(os.path.join(context["spec_folder"], "function", corner_of(value["where"])))]
    if handover_rows:
        corner = corner_of(max(handover_rows, key=lambda value: value["value"])["where"])
        context["handover"] = dict(handover_event(os.path.join(context["spec_folder"], "function", corner)), corner=corner)

    lines = []
    for section in (section_header, section_description, section_pins, section_conditions, section_selection,
                    section_results, section_feedback, section_power, section_faults):
        lines += section(context) + ([""] if section is section_header else [])
    text = "\n".join(lines).rstrip() + "\n"

    # matplotlib is loaded only once every input has been read
    import plots
    footer = f"commit {commit}"
    figures = []
    if context["ac_done"]:
        figures.append(("datasheet_ac.png", lambda path: plots.ac_figure(
            sweeps, corners, (VREFN, VREFP), context["limits"], path,
            f"signoff run signoff/logta.toml, bench ac, corners {context['ac_corners']}, {footer}")))
    if context["step_done"]:
        figures.append(("datasheet_step.png", lambda path: plots.step_figure(
            context["step"], STEP_EDGES, context["limits"].get("settling"), path,
            f"signoff run signoff/logta.toml, bench step, corners {context['step_corners']}, {footer}")))
    if context.get("handover"):
        event = context["handover"]
        figures.append(("datasheet_handover.png", lambda path: plots.handover_figure(
            event, (VREFN, VREFP), VOCM, context["limits"].get("handover_cm"), path,
            f"signoff run signoff/logta.toml, bench function, corner {event['corner']}, {footer}")))

    # write everything only after every part has been made
    os.makedirs(figure_folder, exist_ok=True)
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    staged = []
    try:
        for name, draw in figures:
            handle, temporary = tempfile.mkstemp(suffix=".png", dir=figure_folder)
            os.close(handle)
            staged.append((temporary, os.path.join(figure_folder, name)))
            draw(temporary)
        handle, temporary = tempfile.mkstemp(suffix=".md", dir=os.path.dirname(os.path.abspath(out_path)))
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        staged.append((temporary, out_path))
    except BaseException:
        for temporary, _ in staged:
            if os.path.exists(temporary):
                os.remove(temporary)
        raise
    for temporary, final in staged:
        os.chmod(temporary, 0o644)
        os.replace(temporary, final)

    # a plot of an earlier run must not stay beside a datasheet that says not run
    made = {name for name, _ in figures}
    for name in FIGURES:
        stale = os.path.join(figure_folder, name)
        if name not in made and os.path.isfile(stale):
            os.remove(stale)
    return [final for _, final in staged]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Logta datasheet from a sign-off run")
    parser.add_argument("run", nargs="?", default=os.path.join(ROOT, "build", "signoff"),
                        help="sign-off run folder holding logta/ and core/ (default build/signoff)")
    parser.add_argument("--signoff", default=os.path.join(ROOT, "signoff"),
                        help="folder of the configurations and the pending list (default signoff)")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "datasheet.md"))
    parser.add_argument("--figures", help="folder of the plots (default: that of --out)")
    parser.add_argument("--commit", help="commit of the run, where its reports record none")
    parser.add_argument("--schematic", help="folder of a schematic-only run of the benches (signoff sim --schematic)")
    parser.add_argument("--schematic-commit", help="commit of that run (default: that of the sign-off run)")
    args = parser.parse_args(argv)
    figures = args.figures or os.path.dirname(os.path.abspath(args.out))
    try:
        written = generate(args.run, args.signoff, args.out, figures, args.commit, args.schematic,
                           args.schematic_commit)
    except (DatasheetError, MeasureError, OSError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    except ImportError as error:
        print(f"datasheet.py: {error}; the plots need matplotlib (Debian package python3-matplotlib)", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {label_of(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
