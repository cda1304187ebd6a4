#!/usr/bin/env python3
"""Margin search through the stock OpenROAD flow on sky130hd."""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CORES = 2


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    if not path.is_file():
        fail(f"{path} is missing")
    return path.read_text(errors="replace")


def last_count(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        fail(f"no count of {what} found")
    return int(found[-1])


def route_violations(route_log):
    """Routing and antenna violations left after detailed routing."""
    if "Complete detail routing" not in route_log:
        fail("detailed routing did not complete")
    drc = last_count(route_log, r"Number of violations = (\d+)\.?$", "routing violations")
    antennas = last_count(route_log, r"ANT-0002\] Found (\d+) net violations", "antenna violations")
    return drc, antennas


def corner_slacks(timing_log):
    """Worst of setup and hold at each corner, from the lines of slack.tcl."""
    slacks = {}
    for corner in ("slow", "fast"):
        found = re.findall(rf"^corner {corner} setup (-?\d+\.\d+) hold (-?\d+\.\d+)$", timing_log, re.MULTILINE)
        if len(found) != 1:
            fail(f"the timing run printed {len(found)} slack lines for the {corner} corner, not one")
        setup, hold = (float(value) for value in found[0])
        print(f"flow: {corner} corner, setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
        slacks[corner] = min(setup, hold)
    return slacks


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "flow"))
    args = parser.parse_args()

    # check the tools and the kit
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name) or not Path(os.environ[name]).is_dir():
            fail(f"{name} is not set to a folder")
    flow_home = Path(os.environ["FLOW_HOME"])
    liberty = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    corners = {
        "SLOW_LIB_FILES": liberty / "sky130_fd_sc_hd__ss_n40C_1v60.lib",
        "FAST_LIB_FILES": liberty / "sky130_fd_sc_hd__ff_100C_1v95.lib",
    }
    for path in corners.values():
        if not path.is_file():
            fail(f"{path} is missing")

    # start from an empty work folder, so that no old report is read
    work = Path(args.out).resolve()
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # run the stock flow
    settings = [f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"GLASENSE_ROOT={ROOT}", f"WORK_HOME={work}",
                f"NUM_CORES={CORES}"]
    print(f"flow: running the stock flow on {CORES} cores, log in {work / 'flow.log'}", flush=True)
    with open(work / "flow.log", "w") as log:
        process = subprocess.Popen(["make", "-C", str(flow_home)] + settings, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            stage = re.match(r"^Running \S+\.tcl, stage (\S+)", line)
            if stage:
                print(f"flow: {stage.group(1)}", flush=True)
        status = process.wait()
    if status != 0:
        fail(f"the flow stopped with status {status}; see {work / 'flow.log'}")

    results = work / "results" / "sky130hd" / "margin_search" / "base"
    logs = work / "logs" / "sky130hd" / "margin_search" / "base"

    # routing and antenna violations after detailed routing
    drc, antennas = route_violations(read(logs / "5_2_route.log"))
    print(f"flow: {drc} routing and {antennas} antenna violations after detailed routing")

    # cells and area
    metrics = json.loads(read(logs / "6_report.json"))
    try:
        cells = metrics["finish__design__instance__count__stdcell"]
        area = metrics["finish__design__instance__area__stdcell"]
        fill_cells = metrics["finish__design__instance__count__class:fill_cell"]
        tap_cells = metrics["finish__design__instance__count__class:tap_cell"]
        tap_area = metrics["finish__design__instance__area__class:tap_cell"]
        core = metrics["finish__design__core__area"]
        die = metrics["finish__design__die__area"]
    except KeyError as missing:
        fail(f"6_report.json has no {missing}")
    print(f"flow: {cells - tap_cells} logic cells of {area - tap_area:.1f} um2, "
          f"{tap_cells} taps and {fill_cells} fill cells, core {core:.1f} um2, die {die:.1f} um2")

    # slack at each corner with the 5% derate
    read(results / "6_final.odb")
    read(results / "6_final.spef")
    environment = dict(os.environ, RESULTS_DIR=str(results), SDC_FILE=str(FLOW / "constraint.sdc"),
                       **{name: str(path) for name, path in corners.items()})
    print("flow: timing the routed block with a 5% derate", flush=True)
    timing = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit",
                             str(FLOW / "slack.tcl")], env=environment, capture_output=True, text=True)
    (work / "slack.log").write_text(timing.stdout + timing.stderr)
    if timing.returncode != 0:
        fail(f"timing stopped with status {timing.returncode}; see {work / 'slack.log'}")
    slacks = corner_slacks(timing.stdout)

    print(f"route_violations = {drc + antennas}")
    print(f"slack_slow_ns = {slacks['slow']:.3f}")
    print(f"slack_fast_ns = {slacks['fast']:.3f}")


if __name__ == "__main__":
    main()
