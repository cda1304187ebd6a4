#!/usr/bin/env python3
"""Model record over supply and temperature."""
import argparse
import subprocess
import sys
from pathlib import Path

from margin_record import read_log, simulate, write_record

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
SUPPLIES = ["1.62", "1.8", "1.98"]
TEMPERATURES = ["-40", "27", "105"]
FIGURES = ["residual_offset_mv", "noise_estimate_mv", "sense_delay_ns", "model_sense_delay_ns", "delay_error_pct"]


def read_run(path):
    """Figures of one model run, or the reason there are none."""
    values, problems = read_log(path, FIGURES)
    problems += [f"{path.parent.name}: no {name}" for name in FIGURES if name not in values and not problems]
    return values, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record the model's offset, noise and delay over supply and "
                                                 "temperature at each process corner.")
    parser.add_argument("--config", default="signoff/glasense.toml")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--output", type=Path, default=Path("build/model-record.md"))
    parser.add_argument("--dry-run", action="store_true", help="print the simulations and run nothing")
    args = parser.parse_args(argv)
    if args.cores < 1:
        parser.error("--cores must be at least 1")
    base = args.output.parent / "model-record"

    # simulate each process corner
    for corner in args.corners:
        simulate(args.config, "model", corner, 0, base / corner, args.cores, args.dry_run, tag="model-record",
                 extra=["--at", "vdd=" + ",".join(SUPPLIES), "--at", "temp=" + ",".join(TEMPERATURES)])
    if args.dry_run:
        print(f"model-record: would write {args.output}")
        return 0

    # collect the figures
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True).stdout.strip()
    rows, problems = [], []
    for corner in args.corners:
        for temperature in TEMPERATURES:
            for supply in SUPPLIES:
                run = base / corner / "spec" / "model" / f"{corner}_temp_{float(temperature)}_vdd_{supply}"
                values, run_problems = read_run(run / "command.log")
                problems += run_problems
                text = [f"{values[name]:.3f}" if name in values else "-" for name in FIGURES]
                rows.append(f"| {corner} | {temperature} | {supply} | " + " | ".join(text) + " |")

    # write and print the record
    lines = ["# Model record", "",
             f"Written by benches/model_record.py (make model-record) from signoff sim runs of the model testbench "
             f"on commit {commit or 'unknown'}, nominal matching. The sense delays are the extracted core's, read "
             "in each run's own sense testbench. Offset and noise are the model's. The noise is an estimate from "
             ".noise, because ngspice has no periodic noise analysis.", "",
             "| Process | Temperature (C) | Supply (V) | residual offset (mV) | noise estimate (mV rms) "
             "| sense delay, extracted (ns) | sense delay, model (ns) | model error (%) |",
             "|---|---|---|---|---|---|---|---|"] + rows
    return write_record(args.output, lines, problems, tag="model-record")


if __name__ == "__main__":
    sys.exit(main())
