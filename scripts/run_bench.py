#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_bench.py   run one bench outside sign-off
# ----------------------------------------------------------------------------
import argparse
import os
import shlex
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RESCAP = {"tt": "typical", "ss": "high", "ff": "low", "sf": "typical", "fs": "typical"}


def kit_header(process, vdd, temp):
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
    combined = os.path.join(pdk, "libs.tech", "combined")
    if not os.path.isdir(combined):
        raise SystemExit(f"run_bench.py: no SKY130 models under {combined}")
    rescap = RESCAP[process]
    level = {"typical": "nom"}.get(rescap, rescap)
    lines = [f"* {process}, {vdd} V, {temp} C, res and cap {rescap}"]
    for name, value in (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
                        ("process_mc_factor", 1), ("mismatch_factor", 1)):
        lines.append(f".param {name}={value}")
    continuous = os.path.join(combined, "continuous")
    lines += [f".include {continuous}/parameters_fet_{process}.spice",
              f".include {continuous}/parameters_res_{level}.spice",
              f".include {continuous}/parameters_cap_{level}.spice"]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{part}.spice")
    lines += [f".include {combined}/corners/{process}.spice",
              f".include {combined}/corners/{process}/specialized_cells.spice",
              f".include {combined}/rescap/res_{rescap}__cap_{rescap}.spice",
              f".include {combined}/rescap/res_{rescap}__cap_{rescap}__lin.spice",
              ".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="run one bench of signoff/logta.toml outside sign-off")
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt", choices=PROCESSES)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE appended to the deck")
    args = parser.parse_args(argv)

    with open(os.path.join(ROOT, "signoff", "logta.toml"), "rb") as handle:
        config = tomllib.load(handle)
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    if args.bench not in benches:
        raise SystemExit(f"run_bench.py: no bench {args.bench}; benches are {' '.join(benches)}")
    bench = benches[args.bench]

    tag = "_".join([args.bench, args.corner, f"{args.vdd:g}V", f"{args.temp:g}C"] +
                   [item.replace("=", "") for item in args.param])
    folder = os.path.join(ROOT, "build", "sim", tag)
    os.makedirs(folder, exist_ok=True)
    for name in os.listdir(folder):
        os.remove(os.path.join(folder, name))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(f"set num_threads=1\nset ngbehavior=hsa\nset sourcepath = ( {ROOT} )\n")
    with open(os.path.join(ROOT, bench["deck"])) as handle:
        deck = handle.read().splitlines()
    title, body = deck[0], deck[1:]
    ending = [line for line in body if line.strip().lower() == ".end"]
    if not ending:
        raise SystemExit(f"run_bench.py: {bench['deck']} has no .end line")
    body = [line for line in body if line.strip().lower() != ".end"]
    params = [f".param {item}" for item in args.param]
    options = config.get("spice", {}).get("options", "")
    if options:
        body = [f".option {options}"] + body
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(title + "\n" + kit_header(args.corner, args.vdd, args.temp) + "\n".join(body + params) + "\n.end\n")

    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "run.log")) as handle:
        text = handle.read()
    if result.returncode != 0 or "Error" in text or "error:" in text.lower():
        sys.stderr.write(text[-3000:])
        raise SystemExit(f"run_bench.py: ngspice failed, see {folder}/run.log")
    for line in text.splitlines():
        if " = " in line and not line.startswith(("Note", "Warning")) and line.split(" = ")[0].isidentifier():
            print(line)
    if "post" in bench:
        environment = dict(os.environ, SIGNOFF_DIR=folder)
        post = subprocess.run(shlex.split(bench["post"]), cwd=ROOT, env=environment)
        if post.returncode != 0:
            raise SystemExit(f"run_bench.py: {bench['post']} failed")


if __name__ == "__main__":
    main()
