"""Model testbench: block simulations at one corner, the model, and its error against the extracted core."""

import logging
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from glasense import measure, model

SPLIT_MV = 30
# PRE_B level at which the precharge is off, as OFF_LEVEL in benches/make_benches.py
OFF_LEVEL = 0.7
# SAE level at which the tail carries the current of the small-signal runs
TAIL_ON = 0.9
EXPECT = [1, 0]
FREQUENCY = 20e6
FIGURE = re.compile(r"^(\w+) = (\S+)$")
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

# offset switch and pair devices, um, as drawn in the amplifier
SWITCH_N = (0.42, 0.15)
SWITCH_P = (1.26, 0.15)
PAIR = (4.0, 0.25)
UNITS_PER_SIDE = 2


class BenchError(Exception):
    """Raised when a block simulation or its output cannot give a figure."""


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)} (run this through signoff)")
    settings = {name: os.environ[name] for name in names}
    try:
        settings["vdd"] = float(settings["SIGNOFF_VDD"])
        settings["temp"] = float(settings["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
    return settings


def compose(deck, settings, root, params=""):
    """A runnable deck: the kit header and the cells under the title, the drawn core taken from the cells."""
    lines = Path(deck).read_text().splitlines()
    body = [line.replace("$ROOT", str(root)) for line in lines[1:]
            if line.strip() != ".include $ROOT/cells/glasense_core.spice"]
    head = [lines[0], f".include {settings['SIGNOFF_HEADER']}", f".include {settings['SIGNOFF_NETLIST']}"]
    if params:
        head.append(f".param {params}")
    return "\n".join(head + body) + "\n"


def simulate(name, text, folder):
    """Run one deck in folder with signoff's start-up settings and return its figures."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    print(f"model: simulating {name}", flush=True)
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                              env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    lines = log.read_text(errors="replace").splitlines()
    errors = [line for line in lines if line.lower().startswith(("error", "measure: error"))]
    if done.returncode or errors:
        raise BenchError(f"{name}: ngspice ended with {done.returncode}: {'; '.join(errors[:3]) or 'see ' + str(log)}")
    figures = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{name}: unreadable figure '{line.strip()}'") from None
    return figures


def read_columns(path, columns):
    """Rows of a wrdata file, which must hold the given number of finite columns."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: unreadable ({error})") from None
    if table.shape[0] < 4 or table.shape[1] != columns or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: expected four or more rows of {columns} finite columns, got {table.shape}")
    return table


def time_reads(path, vdd):
    """Release, start of regeneration, LAT and 90% DOUT of each read, with the node levels along the regeneration.

    The regeneration starts once the tail is on and the precharge is off, the later of SAE rising
    through 90% of VDD and PRE_B through 70% of VDD. The small-signal runs hold SAE at VDD, and
    SAE rises over 0.1 to 0.2 ns, so the tail's full current comes only near the top of its edge.
    The bench split lands as PRE_B passes 70% of VDD, so the split it starts from is the applied
    one or a little more. The levels are also taken halfway to LAT and at LAT, each as the common
    mode of its pair of nodes with the split of the start, so each small-signal run sees the path's
    bias but not its split.
    """
    names = {"tail": "sae", "precharge": "pre_b", "gl": "gl", "gr": "gr"}
    time, waves = measure.load_waveforms(path, names)
    results = measure.measure_reads(time, waves["release"], waves["output"], waves["latch"],
                                    waves["bl"], waves["blb"], vdd, EXPECT, SPLIT_MV)
    tails = measure.crossings(time, waves["tail"], TAIL_ON * vdd, rising=True)
    precharges = measure.crossings(time, waves["precharge"], OFF_LEVEL * vdd, rising=True)
    latches = measure.crossings(time, waves["latch"], vdd / 2, rising=True)
    reads = []
    for result in results:
        release = result.release_s
        tail = measure.first_within(tails, release, release + 5e-9)
        precharge = measure.first_within(precharges, release, release + 5e-9)
        latch = measure.first_within(latches, release, release + 5e-9)
        if tail is None or precharge is None or latch is None:
            raise BenchError(f"read {result.index}: no tail, precharge or LAT edge after the release at {release * 1e9:.3f} ns")
        start = max(tail, precharge)
        if not start < latch:
            raise BenchError(f"read {result.index}: LAT rises before the tail is on and the precharge off")
        level = {key: float(np.interp(start, time, waves[key])) for key in ("bl", "blb", "gl", "gr")}
        path = []
        for instant in (start, (start + latch) / 2, latch):
            point = {}
            for high, low in (("bl", "blb"), ("gl", "gr")):
                common = (np.interp(instant, time, waves[high]) + np.interp(instant, time, waves[low])) / 2
                half = (level[high] - level[low]) / 2
                point[high], point[low] = float(common + half), float(common - half)
            path.append(point)
        output = release + result.delay_ns * 1e-9
        reads.append({"index": result.index, "delay": result.delay_ns * 1e-9, "release_to_tail": start - release,
                      "tail_to_lat": latch - start, "lat_to_output": output - latch, "gain": result.gain,
                      "path": path, **level})
    return reads


def fit_point(root, settings, folder, name, point):
    """Small-signal run of the amplifier at one bias point, and its fitted half latch."""
    params = " ".join(f"v{key}={point[key]:.6f}" for key in ("bl", "blb", "gl", "gr"))
    simulate(name, compose(root / "benches/model_amplifier.sp", settings, root, params), folder)
    loop = read_columns(folder / "loop.txt", 12)
    load = read_columns(folder / "load.txt", 4)
    spectrum = read_columns(folder / "noise.txt", 2)
    for table in ("loop", "load", "noise"):
        (folder / f"{table}.txt").rename(folder / f"{table}_{name}.txt")
    frequency = loop[:, 0]
    near = int(np.argmin(abs(frequency - FREQUENCY)))
    omega = 2 * math.pi * frequency[near]
    conductance = load[near, 1]
    transconductance, pole, capacitance = model.fit_half_latch(frequency, loop[:, 1] + 1j * loop[:, 3], conductance)
    tau, loop_gain = model.loop_parameters(conductance, transconductance, capacitance)
    return dict(tau=tau, loop_gain=loop_gain, pole=pole, capacitance=capacitance, conductance=conductance,
                transconductance=transconductance, ratio=loop[near, 5], cl=UNITS_PER_SIDE * loop[near, 7] / omega,
                switch_n=loop[near, 9] / omega, switch_p=loop[near, 11] / omega, spectrum=spectrum,
                rate=model.growth_rate(tau, loop_gain, pole))


def run(root, settings):
    folder = Path(settings["SIGNOFF_DIR"])
    vdd, temp = settings["vdd"], settings["temp"]

    # read the extracted core and time each stage
    simulate("sense", compose(root / "benches/model_sense.sp", settings, root), folder)
    reads = time_reads(folder / "sense.raw", vdd)

    # bias the amplifier at the start, middle and end of each read's regeneration and fit half the latch
    worst = 0.0
    for read in reads:
        fits = [fit_point(root, settings, folder, f"amplifier_{read['index']}_{place}", point)
                for place, point in zip(("start", "middle", "end"), read["path"])]
        read.update(fits[0])
        read["rates"] = [fit["rate"] for fit in fits]
        capacitance, conductance, transconductance, pole = (read[key] for key in
                                                             ("capacitance", "conductance", "transconductance", "pole"))

        # regeneration and delay
        regeneration = model.time_to_gain(read["gain"], model.path_rate(*read["rates"]))
        delay = model.sense_delay(read["release_to_tail"], regeneration, read["lat_to_output"])
        read["model_delay"] = delay
        worst = max(worst, model.delay_error_pct(delay, read["delay"]))
        print(f"read {read['index']}: bitlines {read['bl']:.4f} and {read['blb']:.4f} V, gates {read['gl']:.4f} and "
              f"{read['gr']:.4f} V at the tail, C {capacitance * 1e15:.2f} fF a side, G {conductance * 1e6:.2f} uS, "
              f"gm k {transconductance * 1e6:.2f} uS, loop pole {pole * 1e12:.1f} ps; growth rate "
              f"{' '.join(f'{rate * 1e-9:.2f}' for rate in read['rates'])} per ns at the start, middle and end")
        print(f"read {read['index']}: release to tail {read['release_to_tail'] * 1e9:.4f} ns, "
              f"gain {read['gain']:.2f}, regeneration {regeneration * 1e9:.4f} ns model against "
              f"{read['tail_to_lat'] * 1e9:.4f} ns tail to LAT, LAT to DOUT {read['lat_to_output'] * 1e9:.4f} ns, "
              f"delay {delay * 1e9:.4f} ns model against {read['delay'] * 1e9:.4f} ns extracted")

    # residual offset and noise, the larger of the reads
    pair_sigma = math.sqrt(2) * model.threshold_sigma(model.NMOS_VTH_MATCHING, *PAIR)
    switch_sigma_n = model.threshold_sigma(model.NMOS_VTH_MATCHING, *SWITCH_N)
    switch_sigma_p = model.threshold_sigma(model.PMOS_VTH_MATCHING, *SWITCH_P)
    for read in reads:
        charge_sigma = math.hypot(model.switch_charge_sigma(read["switch_n"], switch_sigma_n),
                                  model.switch_charge_sigma(read["switch_p"], switch_sigma_p))
        read["residual"] = model.residual_offset(pair_sigma, read["ratio"], charge_sigma, read["cl"])
        rate = model.growth_rate(read["tau"], read["loop_gain"], read["pole"])
        spectrum = read["spectrum"]
        read["regenerating"] = model.regeneration_noise(spectrum[:, 0], spectrum[:, 1] ** 2, read["capacitance"], rate)
        read["sampled"] = model.sampled_noise(read["cl"], read["ratio"], temp)
        read["noise"] = math.hypot(read["regenerating"], read["sampled"])
    noisiest = max(reads, key=lambda read: read["noise"])
    slowest = max(reads, key=lambda read: read["delay"])

    # report
    print("noise: an estimate from .noise at the first tail step (ngspice has no periodic noise analysis, "
          "and its devices are silent in transient), not a simulated figure")
    print(f"tau_ps = {slowest['tau'] * 1e12:.3f}")
    print(f"loop_gain = {slowest['loop_gain']:.4f}")
    print(f"loop_pole_ps = {slowest['pole'] * 1e12:.3f}")
    print(f"regeneration_gain = {slowest['gain']:.4f}")
    print(f"gate_ratio = {min(read['ratio'] for read in reads):.4f}")
    print(f"cl_ff = {slowest['cl'] * 1e15:.3f}")
    print(f"sense_delay_ns = {slowest['delay'] * 1e9:.5f}")
    print(f"model_sense_delay_ns = {max(read['model_delay'] for read in reads) * 1e9:.5f}")
    print(f"delay_error_pct = {worst:.3f}")
    print(f"residual_offset_mv = {max(read['residual'] for read in reads) * 1e3:.4f}")
    print(f"noise_estimate_mv = {noisiest['noise'] * 1e3:.4f}")
    print(f"regeneration_noise_mv = {noisiest['regenerating'] * 1e3:.4f}")
    print(f"sampled_noise_mv = {noisiest['sampled'] * 1e3:.4f}")


def main():
    logging.getLogger("spicelib").setLevel(logging.CRITICAL)
    try:
        run(Path.cwd(), environment())
    except (BenchError, model.ModelError, measure.MeasureError, OSError, ValueError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
