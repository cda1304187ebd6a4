#!/usr/bin/env python3
"""Margin search testbenches under Icarus."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "margin_search.sv"
TB = ROOT / "rtl" / "tb"

# Column figures from the model at tt (signoff sim of the model testbench on commit c322d9a):
# residual offset 1.38 mV and read noise 1.09 mV rms, the latter an estimate from .noise.
OFFSET_SIGMA_MV = 1.38
NOISE_SIGMA_MV = 1.09

SEED = 1
COLUMNS = 200


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def compile_bench(folder, name, sources):
    image = folder / f"{name}.vvp"
    print(f"logic: compiling {name}", flush=True)
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in sources],
                            capture_output=True, text=True)
    for line in result.stderr.splitlines():
        if "error" in line.lower():
            print(line, file=sys.stderr)
    if result.returncode != 0:
        fail(f"iverilog could not compile {name}")
    return image


def run_bench(image, plusargs, log, figures):
    print(f"logic: running {image.stem}", flush=True)
    result = subprocess.run(["vvp", "-n", str(image)] + plusargs, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    print(result.stdout, end="", flush=True)
    if result.returncode != 0:
        print(result.stderr, end="", file=sys.stderr)
        fail(f"{image.stem} stopped with status {result.returncode}")

    # read each figure once
    values = {}
    for name in figures:
        found = re.findall(rf"^{name} = (\d+)$", result.stdout, re.MULTILINE)
        if len(found) != 1:
            fail(f"{image.stem} printed {len(found)} lines of {name}, not one")
        values[name] = int(found[0])
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--record", type=int, metavar="COLUMNS",
                        help="run this many random columns and print the histogram of flip codes")
    args = parser.parse_args()

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)

    settings = [f"+offset_sigma_mv={OFFSET_SIGMA_MV}", f"+noise_sigma_mv={NOISE_SIGMA_MV}", f"+seed={SEED}"]
    bench = compile_bench(folder, "margin_search_tb", [RTL, TB / "column_model.sv", TB / "margin_search_tb.sv"])

    # histogram of flip codes over many columns
    if args.record:
        run_bench(bench, settings + [f"+columns={args.record}", "+record"], folder / "record.log",
                  ["columns", "beyond_one_code", "failures"])
        return

    reset = compile_bench(folder, "margin_search_reset_tb", [RTL, TB / "margin_search_reset_tb.sv"])
    run_bench(bench, settings + [f"+columns={COLUMNS}"], folder / "bench.log", ["failures"])
    run_bench(reset, [], folder / "reset.log", ["unknown_outputs"])


if __name__ == "__main__":
    main()
