#!/usr/bin/env python3
"""Delay testbench raw files."""

import argparse
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

VDD = 1.8
FIRST_RELEASE = 1e-9
PERIOD = 5e-9
PRECHARGE = 2.5e-9
EDGE = 0.1e-9
REGENERATION = 0.3e-9
WRONG_EDGE = 0.05e-9
STEP = 20e-12
NAMES = {"release": "v(oc)", "output": "v(dout)", "latch": "v(lat)", "bl": "v(bl)", "blb": "v(blb)"}


@dataclass(frozen=True)
class Read:
    """One read, timed from its release (OC falling through VDD/2)."""

    expect: int
    delay: float = 0.45e-9
    split: float | None = None
    latch: float = 0.30e-9
    wrong_first: bool = False
    residual: float = 0.0

    @property
    def split_volts(self):
        if self.split is not None:
            return self.split
        return 0.03 if self.expect else -0.03


class Trace:
    """Piecewise-linear trace built from ramps in time order."""

    def __init__(self, level):
        self.corners = [(0.0, level)]

    @property
    def level(self):
        return self.corners[-1][1]

    def ramp(self, start, duration, level):
        last_time, last_level = self.corners[-1]
        if start < last_time:
            raise ValueError(f"ramp at {start:.4g} s overlaps the corner at {last_time:.4g} s")
        if level == last_level:
            return
        if start > last_time:
            self.corners.append((start, last_level))
        self.corners.append((start + duration, level))

    def sample(self, time):
        times, levels = zip(*self.corners)
        return np.interp(time, times, levels)


def delay_waveforms(reads, vdd=VDD, start_level=None, names=None):
    """Return the time axis and the named vectors of a delay testbench run."""
    names = {**NAMES, **(names or {})}
    if start_level is None:
        start_level = 1 - reads[0].expect
    release = Trace(vdd)
    output = Trace(vdd * start_level)
    latch = Trace(0.0)
    bl = Trace(vdd + reads[0].residual / 2)
    blb = Trace(vdd - reads[0].residual / 2)

    for index, read in enumerate(reads):
        start = FIRST_RELEASE + index * PERIOD
        if read.delay + EDGE > PRECHARGE or read.latch + REGENERATION > PRECHARGE:
            raise ValueError(f"read {index + 1} does not finish before the precharge")

        # release and latch edges
        release.ramp(start - EDGE / 2, EDGE, 0.0)
        latch.ramp(start + read.latch - EDGE / 2, EDGE, vdd)

        # develop the split from the residual, then regenerate the low side
        split = read.split_volts
        bl.ramp(start, read.latch, vdd - max(-split, 0.0))
        blb.ramp(start, read.latch, vdd - max(split, 0.0))
        if split != 0:
            low = blb if split > 0 else bl
            low.ramp(start + read.latch, REGENERATION, 0.0)

        # move the output, the wrong way first if asked
        # The 90 % (or 10 %) point of a full-swing ramp lies 0.9 EDGE after its start.
        if read.wrong_first:
            output.ramp(start + WRONG_EDGE, EDGE, vdd * (1 - read.expect))
        output.ramp(start + read.delay - 0.9 * EDGE, EDGE, vdd * read.expect)

        # precharge for the next read, leaving its residual
        following = reads[index + 1].residual if index + 1 < len(reads) else 0.0
        release.ramp(start + PRECHARGE, EDGE, vdd)
        latch.ramp(start + PRECHARGE, EDGE, 0.0)
        bl.ramp(start + PRECHARGE, EDGE, vdd + following / 2)
        blb.ramp(start + PRECHARGE, EDGE, vdd - following / 2)

    # sample on a fixed step plus every corner, so that linear interpolation is exact
    traces = {"release": release, "output": output, "latch": latch, "bl": bl, "blb": blb}
    end = FIRST_RELEASE + len(reads) * PERIOD
    corners = [when for trace in traces.values() for when, _ in trace.corners]
    time = np.union1d(np.arange(0.0, end, STEP), corners)
    time = time[time <= end]
    return time, {names[role]: trace.sample(time) for role, trace in traces.items()}


def raw_header(time, vectors, values_mark, title):
    lines = [
        f"Title: {title}",
        f"Date: {clock.asctime()}",
        "Command: ngspice-45 raw format, written by make_raw.py",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(vectors) + 1}",
        f"No. Points: {len(time)}",
        "Variables:",
        "\t0\ttime\ttime",
    ]
    for index, name in enumerate(vectors, start=1):
        kind = "current" if name.lower().startswith("i(") else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append(values_mark)
    return ("\n".join(lines) + "\n").encode("ascii")


def write_raw(path, time, vectors, binary=True, title="glasense delay testbench"):
    """Write one transient plot in ngspice's binary or ASCII raw format."""
    path = Path(path)
    table = np.column_stack([time, *vectors.values()])
    if binary:
        data = raw_header(time, vectors, "Binary:", title) + table.astype("<f8").tobytes()
    else:
        blocks = []
        for index, row in enumerate(table):
            blocks.append(f" {index}\t{row[0]:.16e}\n" + "".join(f"\t{value:.16e}\n" for value in row[1:]) + "\n")
        data = raw_header(time, vectors, "Values:", title) + "".join(blocks).encode("ascii")
    path.write_bytes(data)
    return path


CASES = {
    "known": dict(reads=[Read(1, delay=0.412e-9, split=31.25e-3, latch=0.30e-9),
                         Read(0, delay=0.377e-9, split=-27.5e-3, latch=0.28e-9)]),
    "slow_fast": dict(reads=[Read(1, delay=0.61e-9, split=25e-3), Read(0, delay=0.43e-9, split=-40e-3)]),
    "fast_slow": dict(reads=[Read(1, delay=0.43e-9, split=40e-3), Read(0, delay=0.61e-9, split=-25e-3)]),
    "wrong_first": dict(reads=[Read(1, wrong_first=True), Read(0)], start_level=1),
    "swapped_sign": dict(reads=[Read(1, split=-30e-3), Read(0)]),
    "settled": dict(reads=[Read(1, delay=0.52e-9, split=450e-3, latch=0.35e-9, residual=-0.45e-3),
                           Read(0, delay=0.48e-9, split=-540e-3, latch=0.35e-9, residual=0.3e-3)]),
    "gain_low_first": dict(reads=[Read(1, split=450e-3, latch=0.35e-9), Read(0, split=-540e-3, latch=0.35e-9)]),
    "gain_low_last": dict(reads=[Read(1, split=540e-3, latch=0.35e-9), Read(0, split=-450e-3, latch=0.35e-9)]),
    "residual_high_first": dict(reads=[Read(1, residual=-0.45e-3), Read(0, residual=0.3e-3)]),
    "residual_high_last": dict(reads=[Read(1, residual=0.3e-3), Read(0, residual=-0.45e-3)]),
}


def write_case(folder, name, binary=True):
    time, vectors = delay_waveforms(**CASES[name])
    return write_raw(Path(folder) / f"{name}.raw", time, vectors, binary=binary)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the delay testbench raw files used by the tests.")
    parser.add_argument("folder", help="output folder, created if missing")
    parser.add_argument("--ascii", action="store_true", help="write ASCII instead of binary raw files")
    args = parser.parse_args(argv)

    # write every case
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, case in CASES.items():
        path = write_case(folder, name, binary=not args.ascii)
        expect = ",".join(str(read.expect) for read in case["reads"])
        print(f"wrote {path} (expect {expect})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
