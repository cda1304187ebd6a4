"""Sense delay measurement."""

import argparse
import logging
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

DEFAULT_NAMES = {"release": "oc", "output": "dout", "latch": "lat", "bl": "bl", "blb": "blb"}


class MeasureError(Exception):
    """Raised for any input that cannot give a trustworthy figure."""


@dataclass(frozen=True)
class ReadResult:
    index: int
    expect: int
    release_s: float
    delay_ns: float
    split_mv: float
    gain: float
    residual_mv: float


def crossings(time, values, level, rising):
    """Return the interpolated times where values pass level in one direction."""
    above = values > level
    if rising:
        starts = np.flatnonzero(~above[:-1] & above[1:])
    else:
        starts = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[starts], time[starts + 1]
    v0, v1 = values[starts], values[starts + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def first_within(times, start, stop):
    """Return the first time in [start, stop), or None."""
    inside = times[(times >= start) & (times < stop)]
    return float(inside[0]) if inside.size else None


def check_waveforms(time, waves, vdd, expect, applied_mv):
    # validate arguments
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"vdd must be a positive number, got {vdd}")
    if not (math.isfinite(applied_mv) and applied_mv > 0):
        raise MeasureError(f"the applied split must be a positive number of mV, got {applied_mv}")
    if not expect or any(value not in (0, 1, None) for value in expect) or all(value is None for value in expect):
        raise MeasureError(f"expected values must be a list of 0, 1 and None (no read) with a read in it, got {expect}")

    # validate the data
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("fewer than two data points")
    for name, wave in waves.items():
        if wave.shape != time.shape:
            raise MeasureError(f"vector {name} has {wave.size} points, time has {time.size}")
        if not np.all(np.isfinite(wave)):
            raise MeasureError(f"vector {name} holds non-finite values")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise MeasureError("time axis is not finite and increasing")


def read_windows(time, release, vdd, expect):
    """Yield (index, expected value, release, next release) of each access that is a read."""
    releases = crossings(time, release, vdd / 2, rising=False)
    if releases.size == 0:
        raise MeasureError(f"release vector never falls through {vdd / 2:.3g} V")
    if releases.size < len(expect):
        raise MeasureError(f"{releases.size} release edges for {len(expect)} expected accesses")
    for index, value in enumerate(expect, start=1):
        if value is not None:
            yield index, value, float(releases[index - 1]), float(releases[index]) if index < releases.size else math.inf


def measure_reads(time, release, output, latch, bl, blb, vdd, expect, applied_mv):
    """Return one ReadResult per expected value, or raise MeasureError."""
    time = np.asarray(time, dtype=float)
    waves = {name: np.asarray(wave, dtype=float) for name, wave in
             (("release", release), ("output", output), ("latch", latch), ("bl", bl), ("blb", blb))}
    expect = list(expect)
    check_waveforms(time, waves, vdd, expect, applied_mv)
    expect = [None if value is None else int(value) for value in expect]

    # find output and latch edges
    high, low = 0.9 * vdd, 0.1 * vdd
    output_rises = crossings(time, waves["output"], high, rising=True)
    output_falls = crossings(time, waves["output"], low, rising=False)
    latch_rises = crossings(time, waves["latch"], vdd / 2, rising=True)

    results = []
    for index, value, start, stop in read_windows(time, waves["release"], vdd, expect):

        # time the output edge
        if value:
            right, wrong = output_rises, output_falls
            right_text, wrong_text = f"rise through {high:.3g} V", f"fall through {low:.3g} V"
        else:
            right, wrong = output_falls, output_rises
            right_text, wrong_text = f"fall through {low:.3g} V", f"rise through {high:.3g} V"
        right_time = first_within(right, start, stop)
        wrong_time = first_within(wrong, start, stop)
        if wrong_time is not None and (right_time is None or wrong_time < right_time):
            raise MeasureError(f"read {index}: swapped edge, output made a {wrong_text} "
                               f"at {wrong_time * 1e9:.4f} ns while expecting {value}")
        if right_time is None:
            raise MeasureError(f"read {index}: output never made the expected {right_text} "
                               f"after the release at {start * 1e9:.4f} ns")

        # sample the split at the latch edge
        latch_time = first_within(latch_rises, start, stop)
        if latch_time is None:
            raise MeasureError(f"read {index}: latch never rises through {vdd / 2:.3g} V "
                               f"after the release at {start * 1e9:.4f} ns")
        split = np.interp(latch_time, time, waves["bl"]) - np.interp(latch_time, time, waves["blb"])
        if (split > 0) != bool(value) or split == 0:
            raise MeasureError(f"read {index}: swapped sign, split {split * 1e3:+.3f} mV "
                               f"at the latch edge while expecting {value}")

        # The bench applies its split after release, so the split at release is what the
        # precharge and equalizer left of the read before.
        residual = np.interp(start, time, waves["bl"]) - np.interp(start, time, waves["blb"])

        split_mv = float(split) * 1e3
        results.append(ReadResult(index, value, start, (right_time - start) * 1e9, split_mv,
                                  abs(split_mv) / applied_mv, abs(float(residual)) * 1e3))
    return results


def access_order(time, release, first, second, vdd, expect):
    """Return, for each read, the time from `first` falling to `second` rising through VDD/2, in ns."""
    time = np.asarray(time, dtype=float)
    waves = {name: np.asarray(wave, dtype=float) for name, wave in
             (("release", release), ("first", first), ("second", second))}
    expect = list(expect)
    check_waveforms(time, waves, vdd, expect, 1.0)
    falls = crossings(time, waves["first"], vdd / 2, rising=False)
    rises = crossings(time, waves["second"], vdd / 2, rising=True)
    orders = []
    for index, _, start, stop in read_windows(time, waves["release"], vdd, expect):
        fall = first_within(falls, start, stop)
        rise = first_within(rises, start, stop)
        if fall is None or rise is None:
            raise MeasureError(f"read {index}: no {'falling' if fall is None else 'rising'} edge of the "
                               f"{'first' if fall is None else 'second'} order vector after the release at "
                               f"{start * 1e9:.4f} ns")
        orders.append((rise - fall) * 1e9)
    return orders


def worst_figures(results):
    """Return the worst of each figure: largest delay, smallest split and gain, largest residual."""
    return (max(r.delay_ns for r in results), min(abs(r.split_mv) for r in results),
            min(r.gain for r in results), max(r.residual_mv for r in results))


def check_raw_file(path):
    """Raise MeasureError unless every plot in the file holds the points its header declares."""
    data = path.read_bytes()
    if not data.startswith(b"Title:"):
        raise MeasureError(f"{path}: not an ngspice raw file")

    position = 0
    while position < len(data) and data[position:].strip():
        # split off one header
        marks = [(data.find(mark, position), mark) for mark in (b"\nBinary:\n", b"\nValues:\n")]
        marks = [(offset, mark) for offset, mark in marks if offset >= 0]
        if not marks or not data.startswith(b"Title:", position):
            raise MeasureError(f"{path}: raw file header is incomplete or garbled")
        offset, mark = min(marks)
        lines = data[position:offset].decode("latin-1").splitlines()
        body = offset + len(mark)

        # read the declared size
        fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
        fields = {key.strip().lower(): value.strip() for key, value in fields.items()}
        try:
            variables = int(fields["no. variables"])
            points = int(fields["no. points"])
            flags = fields["flags"].lower()
            listed = len(lines) - 1 - [line.strip().lower() for line in lines].index("variables:")
        except (KeyError, ValueError) as error:
            raise MeasureError(f"{path}: raw file header is garbled ({error})") from None
        if variables < 1 or points < 1 or listed != variables:
            raise MeasureError(f"{path}: raw file header declares {variables} variables "
                               f"and {points} points, and lists {listed} variables")

        # compare the data block with it
        if mark == b"\nBinary:\n":
            record = variables * (16 if "complex" in flags else 8)
            stored = (len(data) - body) // record
            position = body + points * record
            if len(data) < position:
                raise MeasureError(f"{path}: truncated, binary block holds {len(data) - body} bytes "
                                   f"({stored} points) where the header declares {points} points")
        else:
            following = data.find(b"\nTitle:", body)
            end = len(data) if following < 0 else following + 1
            # A cut inside the last number still parses, so drop a last line with no newline.
            block = data[body:end]
            tokens = block[:block.rfind(b"\n") + 1].split()
            stored = len(tokens) // (variables + 1)
            if stored < points:
                raise MeasureError(f"{path}: truncated, value block holds {stored} complete points "
                                   f"where the header declares {points} points")
            position = end


def normalize(name):
    """Fold case and drop the v() wrapper that ngspice puts on node voltages."""
    name = name.strip().lower()
    match = re.fullmatch(r"v\((.+)\)", name)
    return match.group(1).strip() if match else name


def load_waveforms(path, names=None):
    """Return the time axis and a dict of the named vectors from the transient plot of a raw file."""
    path = Path(path)
    names = {**DEFAULT_NAMES, **(names or {})}
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    check_raw_file(path)

    # parse with spicelib
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
    except Exception as error:
        raise MeasureError(f"{path}: unreadable raw file ({error})") from None
    plots = [plot for plot in raw.plots if plot.get_trace_names()[0].lower() == "time"]
    if not plots:
        raise MeasureError(f"{path}: no transient plot")
    plot = plots[0]
    traces = plot.get_trace_names()

    # pick the vectors
    waves = {}
    for role, name in names.items():
        matches = [trace for trace in traces[1:] if normalize(trace) == normalize(name)]
        if not matches:
            raise MeasureError(f"{path}: no vector named {name} for --{role} "
                               f"(the file has {', '.join(traces[1:])})")
        try:
            waves[role] = np.asarray(plot.get_wave(matches[0]), dtype=float)
        except Exception as error:
            raise MeasureError(f"{path}: cannot read vector {matches[0]} ({error})") from None
    time = np.asarray(plot.get_axis(), dtype=float)
    return time, waves


def parse_expect(text):
    values = [item.strip() for item in text.split(",")]
    if not values or any(item not in ("0", "1", "x") for item in values) or all(item == "x" for item in values):
        raise MeasureError(f"--expect takes a comma-separated list of 0, 1 and x (an access with no read), got {text!r}")
    return [None if item == "x" else int(item) for item in values]


class Parser(argparse.ArgumentParser):
    """Report usage errors in the same one-line form as measurement errors."""

    def error(self, message):
        raise MeasureError(message)


def build_parser():
    parser = Parser(prog="python -m glasense.measure",
                    description="Report sense delay, the bitline split and gain at LAT, and the split left "
                                "at release, from an ngspice raw file.")
    parser.add_argument("rawfile", help="ngspice raw file of the delay testbench")
    parser.add_argument("--vdd", type=float, required=True, help="supply voltage in V")
    parser.add_argument("--expect", required=True, help="expected DOUT of each access, x for one with no read, e.g. 1,0,x,1")
    parser.add_argument("--applied-mv", type=float, required=True, help="split applied at each read, mV")
    for role, name in DEFAULT_NAMES.items():
        parser.add_argument(f"--{role}", default=name, help=f"vector name (default {name})")
    parser.add_argument("--order", nargs=2, metavar=("FALLING", "RISING"),
                        help="also report access_order_ns, the least time from FALLING falling to RISING rising")
    return parser


def main(argv=None):
    # keep stderr to one line per failure
    logging.getLogger("spicelib").setLevel(logging.CRITICAL)

    try:
        args = build_parser().parse_args(argv)
        expect = parse_expect(args.expect)
        names = {role: getattr(args, role) for role in DEFAULT_NAMES}
        if args.order:
            names.update(order_first=args.order[0], order_second=args.order[1])
        time, waves = load_waveforms(args.rawfile, names)
        results = measure_reads(time, waves["release"], waves["output"], waves["latch"],
                                waves["bl"], waves["blb"], args.vdd, expect, args.applied_mv)
        orders = (access_order(time, waves["release"], waves["order_first"], waves["order_second"], args.vdd, expect)
                  if args.order else [])
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 2

    # report each read, then the figures
    for number, result in enumerate(results):
        order = f", order {orders[number]:.4f} ns" if orders else ""
        print(f"read {result.index}: expect {result.expect}, delay {result.delay_ns:.4f} ns, "
              f"split {result.split_mv:+.3f} mV, gain {result.gain:.3f}, residual {result.residual_mv:.4f} mV{order}")
    delay, split, gain, residual = worst_figures(results)
    print(f"sense_delay_ns = {delay:.5f}")
    print(f"split_at_lat_mv = {split:.4f}")
    print(f"gain_at_lat = {gain:.4f}")
    print(f"residual_mv = {residual:.4f}")
    if orders:
        print(f"access_order_ns = {min(orders):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
