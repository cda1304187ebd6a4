#!/usr/bin/env python3
"""Margin-mode record."""
import argparse
import re
import statistics
import subprocess
import sys
from pathlib import Path

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
OFFSET_FIGURES = ["offset_mv", "bypass_offset_mv"]
DELAY_FIGURES = ["sense_delay_ns", "split_at_lat_mv", "gain_at_lat", "residual_mv"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def simulate(config, bench, corner, samples, folder, cores, dry_run, extra=(), tag="margin-record"):
    """Run one bench at one corner through signoff sim, or only print the command."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(folder), "-j", str(cores)]
    if samples:
        command += ["--samples", str(samples)]
    command += list(extra)
    print(f"{tag}: " + " ".join(command), flush=True)
    if dry_run:
        return
    done = subprocess.run(command, capture_output=True, text=True)
    print(done.stdout, end="", flush=True)
    if done.returncode:
        print(done.stderr, end="", file=sys.stderr)
        print(f"{tag}: signoff sim of {bench} at {corner} ended with {done.returncode}", file=sys.stderr)


def write_record(path, lines, problems, tag="margin-record"):
    """Write and print a record, with the runs that gave no figure, and return the exit status."""
    if problems:
        lines = lines + ["", "Runs that gave no figure:", ""] + [f"- {problem}" for problem in problems]
    text = "\n".join(lines) + "\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(text, end="")
    print(f"{tag}: wrote {path}")
    return 1 if problems else 0


def read_log(path, names):
    """Return the named figures and the error lines of one log; a missing log is an error."""
    if not path.is_file():
        return {}, [f"{path} is missing"]
    values, errors = {}, []
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                errors.append(f"{path}: unreadable figure '{line}'")
        elif line.startswith(("error:", "measure: error:", "model: error:")):
            errors.append(f"{path.parent.name}: {line}")
    return values, errors


def offset_record(folder, corner, samples):
    """Sigma of each offset figure over the samples, with the samples that gave none."""
    runs = [folder / "spec" / "offset_margin" / f"{corner}_sample_{sample}" / "run.log"
            for sample in range(1, samples + 1)]
    collected = {name: [] for name in OFFSET_FIGURES}
    problems = []
    for path in runs:
        values, errors = read_log(path, OFFSET_FIGURES)
        problems += errors
        for name in OFFSET_FIGURES:
            if name in values:
                collected[name].append(values[name])
            elif not errors:
                problems.append(f"{path.parent.name}: no {name}")
    return collected, problems


def delay_record(folder, corner):
    """Delay figures of the one margin-mode delay run."""
    run = folder / "spec" / "delay_margin" / corner
    values, problems = read_log(run / "post.log", DELAY_FIGURES)
    _, errors = read_log(run / "run.log", DELAY_FIGURES)
    problems += [error for error in errors if "is missing" not in error]
    problems += [f"{corner}: no {name}" for name in DELAY_FIGURES if name not in values]
    return values, problems


def sigma_text(values, samples):
    if len(values) < 2:
        return "-" if not values else f"{values[0]:.3f}, the only sample"
    text = f"{statistics.stdev(values):.3f}"
    return text if len(values) == samples else f"{text} ({len(values)} of {samples})"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record margin-mode offset sigma and sense delay at each corner.")
    parser.add_argument("--config", default="signoff/glasense.toml")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--output", type=Path, default=Path("build/margin-record.md"))
    parser.add_argument("--dry-run", action="store_true", help="print the simulations and run nothing")
    args = parser.parse_args(argv)
    # signoff sim takes 0 or at least 2 samples, and a sigma needs two
    if args.samples < 2 or args.cores < 1:
        parser.error("--samples must be at least 2 and --cores at least 1")
    base = args.output.parent / "margin"

    # simulate each corner
    for corner in args.corners:
        simulate(args.config, "offset_margin", corner, args.samples, base / f"offset-{corner}", args.cores,
                 args.dry_run)
        simulate(args.config, "delay_margin", corner, 0, base / f"delay-{corner}", args.cores, args.dry_run)
    if args.dry_run:
        print(f"margin-record: would write {args.output}")
        return 0

    # collect the figures
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True).stdout.strip()
    rows, problems = [], []
    for corner in args.corners:
        offsets, offset_problems = offset_record(base / f"offset-{corner}", corner, args.samples)
        delays, delay_problems = delay_record(base / f"delay-{corner}", corner)
        problems += [f"{corner}: {problem}" for problem in offset_problems + delay_problems]
        delay_text = [f"{delays[name]:.4g}" if name in delays else "-" for name in DELAY_FIGURES]
        rows.append(f"| {corner} | {sigma_text(offsets['offset_mv'], args.samples)} | "
                    f"{sigma_text(offsets['bypass_offset_mv'], args.samples)} | " + " | ".join(delay_text) + " |")

    # write and print the record
    lines = ["# Margin-mode record", "",
             f"Extracted core in the column, commit {commit or 'unknown'}, {args.samples} fixed-seed mismatch samples a corner "
             "for the offset (TM high, split from the injector at code +15), one nominal run for the delay "
             "(codes +15, -15, +15 and -15, the last two judged).", "",
             "| Corner | offset sigma (mV) | bypassed sigma (mV) | sense delay (ns) | split at LAT (mV) "
             "| gain at LAT | residual at release (mV) |",
             "|---|---|---|---|---|---|---|"] + rows
    return write_record(args.output, lines, problems)


if __name__ == "__main__":
    sys.exit(main())
