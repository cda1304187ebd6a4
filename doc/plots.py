#!/usr/bin/env python3
"""Datasheet plots from a signoff run."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")
CODE = re.compile(r"^code ([+-]\d+): split (\S+) V$")


class PlotError(Exception):
    """Raised when a run that a plot needs gave no figure."""


def figures(path):
    """Every 'name = number' line of a log."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PlotError(f"{path}: unreadable figure '{line.strip()}'") from None
    return values


def figure(path, name):
    values = figures(path)
    if name not in values:
        raise PlotError(f"{path}: no {name}")
    return values[name]


def offsets(spec, corner, name):
    """The figure of every sample that gave one, and the number of samples run."""
    runs = sorted((spec / "offset").glob(f"{corner}_sample_*"))
    if not runs:
        raise PlotError(f"{spec / 'offset'}: no samples at {corner}")
    values = [figures(run / "run.log").get(name) for run in runs]
    given = [value for value in values if value is not None]
    if not given:
        raise PlotError(f"{spec / 'offset'}: no sample at {corner} gave {name}")
    return given, len(runs)


def offset_histograms(spec, output):
    """Offset of every sample, cancellation on and bypassed, one panel a corner."""
    fig, axes = plt.subplots(1, len(CORNERS), figsize=(12, 2.6), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        bins = [edge * 5 for edge in range(-16, 17)]
        bypassed, _ = offsets(spec, corner, "bypass_offset_mv")
        cancelled, runs = offsets(spec, corner, "offset_mv")
        axis.hist(bypassed, bins=bins, color="0.75", label="bypassed")
        axis.hist(cancelled, bins=bins, color="tab:blue", alpha=0.8, label="cancellation on")
        axis.set_title(corner if len(cancelled) == runs else f"{corner}, {len(cancelled)} of {runs} samples")
        axis.set_xlabel("offset (mV)")
    axes[0].set_ylabel("samples")
    axes[0].legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig(output, dpi=80)
    plt.close(fig)


def delay_and_energy(spec, output):
    """Sense delay and read energy at each corner, extracted core in the column."""
    delays = [figure(spec / "delay" / corner / "post.log", "sense_delay_ns") for corner in CORNERS]
    energies = [figure(spec / "column" / corner / "run.log", "read_energy_pj") for corner in CORNERS]
    fig, (left, right) = plt.subplots(1, 2, figsize=(8, 2.8))
    left.bar(CORNERS, delays, color="tab:blue")
    left.axhline(1.5, color="tab:red", linestyle="--", label="limit 1.5 ns")
    left.set_ylabel("sense delay (ns)")
    left.legend(fontsize=7)
    right.bar(CORNERS, energies, color="tab:green")
    right.axhline(0.4, color="tab:red", linestyle="--", label="limit 0.4 pJ (typical)")
    right.set_ylabel("read energy (pJ)")
    right.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(output, dpi=80)
    plt.close(fig)


def injection(spec, output):
    """Split at the amplifier against the injection code, each corner."""
    fig, axis = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        path = spec / "inject" / corner / "run.log"
        if not path.is_file():
            raise PlotError(f"{path} is missing")
        points = sorted((int(match.group(1)), float(match.group(2)) * 1e3) for match in
                        (CODE.match(line.strip()) for line in path.read_text().splitlines()) if match)
        if len(points) != 30:
            raise PlotError(f"{path}: {len(points)} codes, expected 30")
        axis.plot([code for code, _ in points], [split for _, split in points], marker=".", label=corner)
    axis.plot([-15, 15], [-30, 30], color="black", linestyle="--", linewidth=0.8, label="2 mV a code")
    axis.set_xlabel("injection code")
    axis.set_ylabel("split at BL and BLB (mV)")
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(output, dpi=80)
    plt.close(fig)


def model_against_core(spec, output):
    """The model's sense delay against the extracted core's, each corner."""
    runs = [figures(spec / "model" / corner / "command.log") for corner in CORNERS]
    for corner, values in zip(CORNERS, runs):
        for name in ("sense_delay_ns", "model_sense_delay_ns"):
            if name not in values:
                raise PlotError(f"model at {corner}: no {name}")
    positions = range(len(CORNERS))
    fig, axis = plt.subplots(figsize=(5, 2.8))
    axis.bar([p - 0.2 for p in positions], [values["sense_delay_ns"] for values in runs], width=0.4,
             color="tab:blue", label="extracted core")
    axis.bar([p + 0.2 for p in positions], [values["model_sense_delay_ns"] for values in runs], width=0.4,
             color="tab:orange", label="model")
    axis.set_xticks(list(positions), CORNERS)
    axis.set_ylabel("sense delay (ns)")
    axis.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    fig.savefig(output, dpi=80)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a signoff run of glasense.toml.")
    parser.add_argument("run", type=Path, nargs="?", default=Path("build/signoff/glasense"),
                        help="the run's folder, which holds spec/")
    parser.add_argument("--output", type=Path, default=Path(__file__).parent)
    args = parser.parse_args(argv)
    spec = args.run / "spec"
    plots = {"offset.png": offset_histograms, "delay_energy.png": delay_and_energy, "injection.png": injection,
             "model_delay.png": model_against_core}
    failed = 0
    for name, draw in plots.items():
        try:
            draw(spec, args.output / name)
            print(f"plots: wrote {args.output / name}")
        except PlotError as error:
            print(f"plots: error: {name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
