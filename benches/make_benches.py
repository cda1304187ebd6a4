#!/usr/bin/env python3
"""Testbench writer for the column benches."""
import re
import sys
from pathlib import Path

PERIOD = 5.0
EDGE = 0.05
SETUP = 2.0
# cycles after power-up with BYP held high
POWER_UP_CYCLES = 1
ROWS = 16
INPUTS = ["RD", "WR", "D", "TM", "SIGN", "MAG0", "MAG1", "MAG2", "MAG3", "BYP"] + [f"RS{row}" for row in range(ROWS)]
SUPPLIES = ["VDDA", "VDDO", "VDDW", "VDDC", "VDDM", "VDDD", "VDDI"]
INJ_MV = 91.5
# The split is read 1 ns after the rise, once the injector step has settled, because the
# floating pair slowly moves the bitlines for the rest of an idle access.
SAMPLE = 1.0
SPLIT_MV = 30
CAL_VOLTS = 1.0
# The bench split lands as the precharge turns off, which is also when the first tail step
# starts, so a read with no split measures PRE_B in the same run. The split then starts
# SPLIT_DELAY after PRE_B passes OFF_LEVEL and must be complete within a tenth of the fastest
# regeneration time constant, TAU_NS, after that, before the pair's split has grown. It is
# taken off SPLIT_RETURN after the fall, once the precharge is back on.
SPLIT_DELAY = 0.0
SPLIT_EDGE = 0.01
SPLIT_RETURN = 0.5
TAU_NS = 0.14
OFF_LEVEL = 0.7
CHECK_AFTER = 0.1
# data of the column testbench's write-and-read pass, with equal data next to each other
PATTERN = [1, 1, 0, 0, 1, 0, 0, 1]
# reads of the offset testbench's searches with cancellation (0.31 mV over +-80 mV) and bypassed
# (3.2 mV over +-102.4 mV)
SEARCH_READS = 9
BYPASS_READS = 6
# clock low phase of the long_low testbench, ns
LONG_LOW_NS = 10000.0
# The margin search leaves reset SEARCH_RESET_CYCLES cycles after power-up. Its outputs leave d_cosim
# SEARCH_OUTPUT_DELAY after the clock falls and must be within SETTLE of the rail SEARCH_SETUP before the rise.
SEARCH_CYCLES = 72
SEARCH_RESET_CYCLES = 3
SEARCH_OUTPUT_DELAY = 1.3
SEARCH_SETUP = 1.0
SETTLE = 0.05


def rise(cycle):
    """CLK rising edge of a cycle, ns."""
    return PERIOD * (cycle + 0.5)


def fall(cycle):
    return rise(cycle) + PERIOD / 2


def pwl(levels, scale="vdd"):
    """Piecewise-linear text for per-cycle levels (0 or 1 times scale), changed SETUP before each rise."""
    points = [(0.0, levels[0])]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            edge = rise(cycle) - SETUP
            points.append((edge, levels[cycle - 1]))
            points.append((edge + EDGE, levels[cycle]))
    return " ".join(f"{time:.3f}n {{{level}*{scale}}}" for time, level in points)


def clock(cycles):
    points = ["0 0"]
    for cycle in range(cycles):
        points.append(f"{rise(cycle):.3f}n 0 {rise(cycle) + EDGE:.3f}n {{vdd}}")
        points.append(f"{fall(cycle):.3f}n {{vdd}} {fall(cycle) + EDGE:.3f}n 0")
    return " ".join(points)


def header(title, cycles, program, scales=None, bridged=()):
    """Supplies, stimuli through 1 kOhm, the column and the DOUT load; bridged inputs get no source here."""
    scales = scales or {}
    lines = [title, ".include $ROOT/cells/glasense_core.spice", ".include $ROOT/cells/glasense_column.spice", ""]
    lines.append("* supplies, one a group, ramped from zero")
    for supply in SUPPLIES:
        lines.append(f"V{supply} {supply.lower()} 0 pwl(0 0 0.5n {{vdd}})")
    lines += ["", "* clock and inputs through 1 kOhm"]
    lines.append(f"VCLK clk_src 0 pwl({clock(cycles)})")
    lines.append("RCLK clk_src clk 1k")
    for name in INPUTS:
        if name == "BYP":
            # hold the bypass through the first access, so both gates start the first cancel from VDD
            held = rise(POWER_UP_CYCLES) - SETUP
            lines.append(f"VBYP byp_set 0 pwl({pwl(program[name], scales.get(name, 'vdd'))})")
            lines.append(f"VBYPU byp_src byp_set pwl(0 {{vdd}} {held:.3f}n {{vdd}} {held + EDGE:.3f}n 0)")
        elif name not in bridged:
            lines.append(f"V{name} {name.lower()}_src 0 pwl({pwl(program[name], scales.get(name, 'vdd'))})")
        lines.append(f"R{name} {name.lower()}_src {name.lower()} 1k")
    lines.append("VINJ inj_src 0 {inj}")
    lines.append("RINJ inj_src inj 200")
    selects = " ".join(f"rs{row}" for row in range(ROWS))
    lines += ["", "* column", f"XCOL clk rd wr {selects} d dout tm sign mag0 mag1 mag2 mag3 inj byp",
              "+ vdda vddo vddw vddc vddm vddd vddi 0 glasense_column", ""]
    lines += ["* next stage on DOUT",
              "XLP dout_b dout vddo vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
              "XLN dout_b dout 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
              "CLD dout 0 5f", "", ".csparam vdd_c={vdd}", ".options klu", ""]
    return lines


def program_of(cycles, **fixed):
    program = {name: [0] * cycles for name in INPUTS}
    for name, level in fixed.items():
        program[name] = [level] * cycles
    return program


def set_code(program, cycle, code):
    program["SIGN"][cycle] = 1 if code < 0 else 0
    for bit in range(4):
        program[f"MAG{bit}"][cycle] = (abs(code) >> bit) & 1


def split_source(signs):
    """Bench split on BL and BLB: a step of +-amplitude/2 at onset after the rise of each signed cycle."""
    lines = ["* split through 1 fF on each bitline, stepped through 1 kOhm"]
    for name, node, polarity in (("SPL", "xcol.bl", 1), ("SPLB", "xcol.blb", -1)):
        points = ["0 0"]
        for cycle, sign in enumerate(signs):
            if not sign:
                continue
            level = f"{{{'-' if sign * polarity < 0 else ''}amplitude/2}}"
            on, off = rise(cycle), fall(cycle) + SPLIT_RETURN
            points.append(f"{{{on:.3f}n+onset}} 0 {{{on + SPLIT_EDGE:.3f}n+onset}} {level} "
                          f"{off:.3f}n {level} {off + SPLIT_EDGE:.3f}n 0")
        lines.append(f"V{name} {name.lower()}_src 0 pwl({' '.join(points)})")
        lines.append(f"R{name} {name.lower()}_src {name.lower()} 1k")
        lines.append(f"C{name} {node} {name.lower()} 1f")
    return lines + [""]


def split_levels():
    return ["let half = vdd_c/2", f"let off_level = {OFF_LEVEL}*vdd_c", "let misses = 0"]


def time_split(cycle):
    """Lines that measure PRE_B in the read of `cycle`."""
    start = rise(cycle) - 0.2
    return [f"meas tran precharge_off when v(xcol.pre_b)=off_level rise=1 from={start:.3f}n",
            "set precharge = $&precharge_off"]


def place_split(cycle):
    """Lines, in the const plot, that set onset and count a split that ends too late after PRE_B."""
    return [f"let onset = $precharge - {rise(cycle):.3f}e-9 + {SPLIT_DELAY}e-9", "alterparam onset=$&onset",
            f"let split_end = onset + {rise(cycle) + SPLIT_EDGE:.3f}e-9",
            f"let split_limit = $precharge + {TAU_NS / 10:.4f}e-9",
            "if split_end > split_limit",
            "  let misses = misses + 1",
            "  echo \"error: the split ends at $&split_end s, later than $&split_limit s\"",
            "end"]


def calibrate_split(cycle):
    """Lines that read the split per volt in an idle cycle and check that the step starts after release."""
    start = rise(cycle) - 0.2
    return ["let difference = v(xcol.bl)-v(xcol.blb)", "let applied = v(spl)-v(splb)",
            f"meas tran cal find difference at={rise(cycle) + SAMPLE:.3f}n",
            f"meas tran release when v(xcol.oc)=half fall=1 from={start:.3f}n",
            f"meas tran step_start when applied={0.02 * CAL_VOLTS} rise=1 from={start:.3f}n",
            "set split = $&cal", "set released = $&release", "set stepped = $&step_start",
            "setplot const",
            "if $stepped < $released",
            "  let misses = misses + 1",
            "  echo \"error: the split starts at $stepped s, before release at $released s\"",
            "end",
            f"let gain = $split/{CAL_VOLTS}",
            "echo \"calibration: $&gain volt of split per volt of step\""]


def program_of_operations(operations):
    """Input levels for a list of (kind, row, data) accesses: write, read or idle."""
    program = program_of(len(operations))
    for cycle, (kind, row, data) in enumerate(operations):
        if kind == "write":
            program["WR"][cycle] = 1
            program["D"][cycle] = data
            program[f"RS{row}"][cycle] = 1
        elif kind == "read":
            program["RD"][cycle] = 1
            program[f"RS{row}"][cycle] = 1
    return program


def check_read(operations, cycle, sections):
    """Lines that count a wrong DOUT after the read of `cycle` in errors and in each section that holds it."""
    kind, row, data = operations[cycle]
    # DOUT holds through idle and write cycles, so check it just after the rise of the next read or of
    # the cycle after the next, ahead of any LAT
    following = 1 if operations[cycle + 1][0] == "read" else 2
    check = rise(cycle + following) + CHECK_AFTER
    lines = [f"meas tran dv find v(dout) at={check:.3f}n", f"if {'dv < half' if data else 'dv > half'}",
             "  let errors = errors + 1"]
    lines += [f"  let {section} = {section} + 1" for section, span in sections.items() if cycle in span]
    return lines + [f"  echo \"read error: row {row} expected {data} at {check:.3f} ns\"", "end"]


def column_bench():
    """Checkerboard and its inverse, each read with an idle cycle after it, then every row read back to back,
    then equal data read in a row and reads straight after writes."""
    idle = ("idle", None, None)
    operations = [idle] * 2
    for inverse in (0, 1):
        operations += [("write", row, (row + inverse) % 2) for row in range(ROWS)]
        for row in range(ROWS):
            operations += [("read", row, (row + inverse) % 2), idle]
    operations += [("read", row, (row + 1) % 2) for row in range(ROWS)]
    energy_reads = [cycle for cycle, operation in enumerate(operations) if operation[0] == "read"]

    # even rows, then odd rows, so equal data follow each other
    order = list(range(0, ROWS, 2)) + list(range(1, ROWS, 2))
    first = len(operations)
    operations += [("read", row, (row + 1) % 2) for row in order]
    for row in order:
        operations += [("read", row, (row + 1) % 2), idle]
    sections = {"errors_same_data": range(first, len(operations))}

    # each row read in the cycle after its write, then every row again back to back
    first = len(operations)
    for row in range(ROWS):
        operations += [("write", row, PATTERN[row % len(PATTERN)]), ("read", row, PATTERN[row % len(PATTERN)])]
    operations += [("read", row, PATTERN[row % len(PATTERN)]) for row in range(ROWS)]
    sections["errors_after_write"] = range(first, len(operations))
    operations += [idle] * 2

    cycles = len(operations)
    lines = header("glasense column write and read", cycles, program_of_operations(operations))
    lines += [".param inj=0", f".tran 100p {PERIOD * cycles:.1f}n",
              ".save v(dout) v(clk) v(xcol.bl) v(xcol.blb) v(xcol.xcore.xsa_gl) v(xcol.xcore.xsa_gr) v(xcol.pre_b)",
              ".save " + " ".join(f"v(xcol.wl{row})" for row in range(ROWS)),
              ".save " + " ".join(f"i(v{supply})" for supply in SUPPLIES),
              "", ".control", "run", "let errors = 0", "let half = vdd_c/2"]
    for section in sections:
        lines.append(f"let {section} = 0")
    reads = [cycle for cycle, operation in enumerate(operations) if operation[0] == "read"]
    groups = {"precharge_amp": ["VDDA"], "output": ["VDDO"], "wordline": ["VDDW"], "control": ["VDDC"]}
    for group in groups:
        lines.append(f"let q_{group} = 0")
    lines.append("let wordline_low_max = 0")
    lines.append("let bitline_min_v = vdd_c")
    lines.append("let wordline_lead = 1")
    lines.append("let wordline_overlap = 1")
    for cycle in reads:
        kind, row, data = operations[cycle]
        lines += check_read(operations, cycle, sections)
        if cycle in energy_reads:
            for group, supplies in groups.items():
                for supply in supplies:
                    lines.append(f"meas tran q integ i(v{supply.lower()}) from={rise(cycle):.3f}n to={rise(cycle + 1):.3f}n")
                    lines.append(f"let q_{group} = q_{group} + q")
        lines.append(f"meas tran wlhigh max v(xcol.wl{row}) from={fall(cycle) + 0.3:.3f}n to={rise(cycle + 1):.3f}n")
        # the selected wordline is up before the precharge turns off, and falls after it
        lines.append(f"meas tran wlup when v(xcol.wl{row})=half rise=1 from={rise(cycle):.3f}n")
        lines.append(f"meas tran wldown when v(xcol.wl{row})=half fall=1 from={rise(cycle):.3f}n")
        lines.append(f"meas tran preoff when v(xcol.pre_b)=half rise=1 from={rise(cycle):.3f}n")
        lines.append("if preoff - wlup < wordline_lead")
        lines.append("  let wordline_lead = preoff - wlup")
        lines.append("end")
        lines.append("if wldown - preoff < wordline_overlap")
        lines.append("  let wordline_overlap = wldown - preoff")
        lines.append("end")
        lines.append("if wlhigh > wordline_low_max")
        lines.append("  let wordline_low_max = wlhigh")
        lines.append("end")
        for node in ("bl", "blb"):
            lines.append(f"meas tran low min v(xcol.{node}) from={rise(cycle):.3f}n to={fall(cycle):.3f}n")
            lines.append("if low < bitline_min_v")
            lines.append("  let bitline_min_v = low")
            lines.append("end")
    count = len(energy_reads)
    lines.append("let read_energy_pj = 0")
    for group in groups:
        lines.append(f"let {group}_energy_pj = -q_{group}*vdd_c/{count}*1e12")
        lines.append(f"let read_energy_pj = read_energy_pj + {group}_energy_pj")
        lines.append(f"echo \"{group}_energy_pj = $&{group}_energy_pj\"")
    lines += ["meas tran glmin min v(xcol.xcore.xsa_gl)", "meas tran grmin min v(xcol.xcore.xsa_gr)",
              "let gate_min_v = glmin", "if grmin < glmin", "  let gate_min_v = grmin", "end",
              "echo \"errors = $&errors\""]
    lines += [f"echo \"{section} = $&{section}\"" for section in sections]
    lines += ["echo \"read_energy_pj = $&read_energy_pj\"",
              "echo \"gate_min_v = $&gate_min_v\"", "echo \"wordline_low_max_v = $&wordline_low_max\"",
              "echo \"bitline_min_v = $&bitline_min_v\"",
              "let wordline_lead_ns = wordline_lead*1e9", "echo \"wordline_lead_ns = $&wordline_lead_ns\"",
              "let wordline_overlap_ns = wordline_overlap*1e9", "echo \"wordline_overlap_ns = $&wordline_overlap_ns\"",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def column_mismatch_bench():
    """Rows 0 and 1 each written and read straight back, then read in consecutive cycles, with either data;
    run on mismatch samples, where the pair's own offset races the cell."""
    idle = ("idle", None, None)
    operations = [idle] * 2
    for first, second in ((0, 1), (1, 0)):
        operations += [("write", 0, first), ("read", 0, first), ("write", 1, second), ("read", 1, second)]
        operations += [("read", row, (first, second)[row]) for row in (0, 1, 0, 0, 1, 1)]
    operations += [idle] * 2
    cycles = len(operations)
    lines = header("glasense column write and read on a mismatch sample", cycles, program_of_operations(operations))
    lines += [".param inj=0", f".tran 100p {PERIOD * cycles:.1f}n",
              ".save v(dout) v(xcol.bl) v(xcol.blb) v(xcol.lat)", "", ".control", "run", "let errors = 0",
              "let half = vdd_c/2", "let least_split = vdd_c",
              "let difference = v(xcol.bl)-v(xcol.blb)"]
    for cycle, (kind, row, data) in enumerate(operations):
        if kind != "read":
            continue
        lines += check_read(operations, cycle, {})
        # the split at LAT, positive when it favours the data read
        lines += [f"meas tran split find difference when v(xcol.lat)=half rise=1 from={rise(cycle):.3f}n",
                  f"let split = {'' if data else '-'}split",
                  "if split < least_split", "  let least_split = split", "end"]
    lines += ["let least_split_at_lat_mv = least_split*1000", "echo \"errors = $&errors\"",
              "echo \"least_split_at_lat_mv = $&least_split_at_lat_mv\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def delay_bench(after_write=True):
    """Normal reads of +30, -30, +30 and -30 mV on the bench capacitors, no row selected, then a write of 0
    and a read of +30 mV right after it."""
    signs = [0, 1, -1, 1, -1] + ([0, 1] if after_write else [])
    cycles = len(signs)
    program = program_of(cycles)
    program["RD"] = [1 if sign else 0 for sign in signs]
    if after_write:
        program["WR"][5] = 1
    lines = header("glasense sense delay", cycles, program, {"RD": "read*vdd"})
    lines += split_source(signs)
    first = 1
    short = rise(first) + SAMPLE + 0.5
    start = rise(3) - 0.5
    # run on into the last low phase, so a late DOUT edge is still recorded
    lines += [".param inj=0 amplitude=0 onset=0 read=1", f".tran 20p {PERIOD * cycles + 2.0:.1f}n {start:.3f}n",
              ".save v(dout) v(xcol.oc) v(xcol.lat) v(xcol.bl) v(xcol.blb) v(xcol.pre_b) v(xcol.sae) v(xcol.xe_b) "
              "v(spl) v(splb)",
              "", ".control"] + split_levels()
    lines += ["* time the split from a read with none", "reset", f"tran 20p {short:.1f}n"]
    lines += time_split(first) + ["setplot const"] + place_split(first)
    lines += ["* calibrate the split in an idle cycle", "alterparam read=0", f"alterparam amplitude={CAL_VOLTS}",
              "reset", f"tran 20p {short:.1f}n"]
    lines += calibrate_split(first)
    lines += [f"* read {SPLIT_MV} mV of either sign, each after a read of the other" +
              (", and once after a write" if after_write else ""),
              "if misses > 0",
              "  echo \"error: the split is outside its window, so delay.raw is not written\"",
              "else",
              f"  let amplitude = {SPLIT_MV}e-3/gain", "  alterparam amplitude=$&amplitude", "  alterparam read=1",
              "  reset", "  run",
              "  let oc = v(xcol.oc)", "  let lat = v(xcol.lat)", "  let bl = v(xcol.bl)", "  let blb = v(xcol.blb)",
              "  let xe_b = v(xcol.xe_b)", "  let sae = v(xcol.sae)",
              "  write delay.raw oc dout lat bl blb xe_b sae",
              "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def core_delay_bench():
    """The delay testbench on the drawn core, with the rest of the column as its schematic."""
    others = [f".include $ROOT/cells/glasense_{block}.spice" for block in ("control", "bitcell", "rowdrv", "wrdrv")]
    lines = delay_bench().split("\n")
    return "\n".join([lines[0].replace("sense delay", "sense delay of the drawn core")] + others + lines[1:])


def margin_reads():
    """An idle access, then margin reads at codes +15, -15, +15 and -15, no row selected."""
    codes = [0, 15, -15, 15, -15]
    program = program_of(len(codes), TM=1)
    for cycle, code in enumerate(codes):
        set_code(program, cycle, code)
        program["RD"][cycle] = 1 if cycle else 0
    return codes, len(codes), program


def delay_margin_bench():
    """Margin reads at codes +15, -15, +15 and -15, no row selected."""
    _, cycles, program = margin_reads()
    lines = header("glasense sense delay, margin mode", cycles, program)
    start = rise(cycles - 2) - 0.5
    # run on into the last low phase, so a late DOUT edge is still recorded
    lines += [f".param inj={INJ_MV / 1000}", f".tran 20p {PERIOD * cycles + 2.0:.1f}n {start:.3f}n",
              ".save v(dout) v(xcol.oc) v(xcol.lat) v(xcol.bl) v(xcol.blb)", "", ".control", "run",
              "let oc = v(xcol.oc)", "let lat = v(xcol.lat)", "let bl = v(xcol.bl)", "let blb = v(xcol.blb)",
              "write delay.raw oc dout lat bl blb",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def inject_bench():
    """All 30 nonzero codes, each in an idle cycle with TM high."""
    codes = [0] + [code for magnitude in range(1, 16) for code in (magnitude, -magnitude)]
    cycles = len(codes)
    program = program_of(cycles, TM=1)
    for cycle, code in enumerate(codes):
        set_code(program, cycle, code)
    lines = header("glasense injection accuracy", cycles, program)
    lines += [f".param inj={INJ_MV / 1000}", f".tran 50p {PERIOD * cycles:.1f}n",
              ".save v(xcol.bl) v(xcol.blb)", "", ".control", "run", "let split = v(xcol.bl)-v(xcol.blb)",
              "let worst_error_pct = 0"]
    for cycle, code in enumerate(codes):
        if not code:
            continue
        lines.append(f"meas tran sp find split at={rise(cycle) + SAMPLE:.3f}n")
        lines.append(f"let err = abs(sp/{code * 2e-3} - 1)*100")
        lines.append(f"echo \"code {code:+d}: split $&sp V\"")
        lines.append("if err > worst_error_pct")
        lines.append("  let worst_error_pct = err")
        lines.append("end")
    lines += ["echo \"worst_error_pct = $&worst_error_pct\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def offset_schedule():
    """Accesses of the offset testbench: (kind, data, BYP) a cycle, and the cycles of each search."""
    schedule = [("write", 1, 0), ("cell", 1, 0), ("measured", 1, 0)]
    plan = {"placement": 2}
    for sign in ("plus", "minus"):
        schedule += [("calibration", 1, 0)]
        plan[f"calibration_{sign}"] = len(schedule) - 1
    plan["after_one"] = [2]
    for _ in range(SEARCH_READS - 1):
        schedule += [("cell", 1, 0), ("measured", 1, 0)]
        plan["after_one"].append(len(schedule) - 1)
    schedule += [("cell", 1, 1), ("measured", 1, 1)]
    plan["bypass"] = [len(schedule) - 1]
    for _ in range(BYPASS_READS - 1):
        schedule += [("cell", 1, 1), ("measured", 1, 1)]
        plan["bypass"].append(len(schedule) - 1)
    schedule += [("write", 0, 0), ("cell", 0, 0), ("measured", 0, 0), ("cell", 0, 0), ("measured", 0, 0)]
    plan["interval"] = [len(schedule) - 3, len(schedule) - 1]
    plan["after_zero"] = []
    for _ in range(SEARCH_READS):
        schedule += [("cell", 0, 0), ("measured", 0, 0)]
        plan["after_zero"].append(len(schedule) - 1)
    # an idle access, so that the last read's DOUT can be checked at the next rise
    schedule += [("idle", 0, 0)]
    return schedule, plan


def offset_bench():
    """Flip-point searches at the normal load, each read following a read of a written cell, with cancellation
    on after a 1 and after a 0 and bypassed, scaled by an idle-cycle calibration, in one transient."""
    schedule, plan = offset_schedule()
    cycles = len(schedule)
    program = program_of(cycles)
    for cycle, (kind, data, bypass) in enumerate(schedule):
        program["BYP"][cycle] = bypass
        program["D"][cycle] = data
        program["WR"][cycle] = 1 if kind == "write" else 0
        program["RD"][cycle] = 1 if kind in ("cell", "measured") else 0
        program["RS0"][cycle] = 1 if kind in ("write", "cell") else 0
    lines = header("glasense offset", cycles, program)
    stepped = [cycle for cycle, (kind, _, _) in enumerate(schedule) if kind in ("measured", "calibration")]
    lines += ["* split through 1 fF on each bitline, a unit step in each measured and calibration cycle,",
              "* its onset and each cycle's gain set by alter while the run is stopped",
              f"VSPLU spl_unit 0 pwl({split_points(stepped)})",
              "ESPL spl_src 0 spl_unit 0 0", "RSPL spl_src spl 1k", "CSPL xcol.bl spl 1f",
              "ESPLB splb_src 0 spl_unit 0 0", "RSPLB splb_src splb 1k", "CSPLB xcol.blb splb 1f", ""]

    # A step limit of 25 ps moves no flip point by more than 0.2 mV against 12.5 ps, where 100 ps
    # moved one at ss by 3.6 mV and 50 ps one by 0.29 mV (note on the offset testbench's time step).
    end = rise(cycles) + CHECK_AFTER + 0.1
    lines += [".param inj=0", f".tran 25p {end:.3f}n",
              ".save v(dout) v(xcol.bl) v(xcol.blb) v(xcol.oc) v(xcol.pre_b) v(spl) v(splb)",
              "", ".control",
              "* offset_mv is the split BL - BLB at which DOUT flips, so DOUT reads 1 above it",
              "* One transient serves every search: it stops after each measured read, whose DOUT sets the",
              "* next read's split, so no run repeats the write and the cell read before a measured read."]
    lines += split_levels() + ["let cal_volts = " + str(CAL_VOLTS), "let started = 0"]

    # place the split at PRE_B of the first measured read, which has none
    placement = plan["placement"]
    lines += ["* place the split from the first measured read, which has none"]
    lines += stop_at(check_time(placement))
    lines += [f"meas tran precharge_off when v(xcol.pre_b)=off_level rise=1 from={rise(placement) - 0.2:.3f}n",
              f"let onset = precharge_off - {rise(placement):.3f}e-9",
              f"meas tran out_{placement} find v(dout) at={check_time(placement):.3f}n", f"let first_level = out_{placement}"]
    lines += alter_split(stepped, "onset", [])
    lines += set_gain("cal_volts")

    # calibrate with a step of each sign in idle cycles
    plus, minus = plan["calibration_plus"], plan["calibration_minus"]
    lines += ["* calibrate the split in two idle cycles, a step of each sign, and take half the difference,",
              "* because after a read the pair can move the bitlines of an idle cycle by itself"]
    lines += stop_at(check_time(plus)) + set_gain("-cal_volts")
    lines += stop_at(check_time(minus))
    lines += ["let difference = v(xcol.bl)-v(xcol.blb)",
              f"meas tran cal_plus find difference at={rise(plus) + SAMPLE:.3f}n",
              f"meas tran cal_minus find difference at={rise(minus) + SAMPLE:.3f}n",
              "let gain = (cal_plus - cal_minus)/(2*cal_volts)",
              "echo \"calibration: $&gain volt of split per volt of step\""]

    # search after a read of 1
    lines += ["* search after a read of 1, its first read the placement read"]
    lines += search_reads("offset_after_one_mv", plan["after_one"], 0.080, "first_level")

    # search with BYP high, its first read with no split placing the split again
    bypass = plan["bypass"]
    lines += ["* search with BYP high, each read after a read of 1; PRE_B rises earlier with BYP high,",
              "* so its first read, with no split, places the split again"] + set_gain("0")
    lines += stop_at(check_time(bypass[0]))
    lines += [f"meas tran precharge_bypass when v(xcol.pre_b)=off_level rise=1 from={rise(bypass[0]) - 0.2:.3f}n",
              f"let onset_bypass = precharge_bypass - {rise(bypass[0]):.3f}e-9",
              f"meas tran out_{bypass[0]} find v(dout) at={check_time(bypass[0]):.3f}n", f"let bypass_level = out_{bypass[0]}"]
    lines += alter_split(stepped, "onset", bypass)
    lines += search_reads("bypass_offset_mv", bypass, 0.1024, "bypass_level")

    # after a read of 0, try the interval found after a read of 1, widened by a step
    low_read, high_read = plan["interval"]
    lines += ["* after a write and read of 0, read one step either side of the interval found after a read",
              "* of 1; where DOUT flips between them the two flip points agree within 1.5 steps (0.47 mV)",
              "let interval_low = 2*one_low - one_high", "let interval_high = 2*one_high - one_low"]
    lines += set_gain("interval_low") + stop_at(check_time(low_read))
    lines += [f"meas tran below find v(dout) at={check_time(low_read):.3f}n"]
    lines += set_gain("interval_high") + stop_at(check_time(high_read))
    lines += [f"meas tran above find v(dout) at={check_time(high_read):.3f}n"]
    lines += check_cells(schedule, plan["interval"][-1])
    lines += ["if below < half and above > half and wrong_cells < 0.5",
              "  let offset_after_zero_mv = offset_after_one_mv",
              "  let offset_after_zero_mv_given = offset_after_one_mv_given",
              "  echo \"after a read of 0 DOUT flips within a step of the interval found after a read of 1\"",
              "else",
              "  * search after a read of 0, its first read with no split"]
    lines += ["  " + line for line in set_gain("0") + stop_at(check_time(plan["after_zero"][0]))]
    zero = plan["after_zero"][0]
    lines += ["  " + line for line in [f"meas tran out_{zero} find v(dout) at={check_time(zero):.3f}n",
                                       f"let zero_level = out_{zero}"]]
    lines += ["  " + line for line in search_reads("offset_after_zero_mv", plan["after_zero"], 0.080, "zero_level")]
    lines += ["  " + line for line in check_cells(schedule, plan["after_zero"][-1])]
    lines += ["end"]

    # check every split's window against its own read's PRE_B and release
    lines += ["* check each step against the PRE_B and release of its own cycle"]
    for cycle in stepped:
        check = window_check(cycle, bypass, schedule[cycle][0] == "calibration")
        lines += [f"if time[length(time)-1] > {rise(cycle) + 1.5:.3f}e-9"] + ["  " + line for line in check] + ["end"]

    # report
    lines += ["* offset_mv is the one of the two flip points further from zero",
              "if misses > 0 or wrong_cells > 0",
              "  echo \"error: a split left its window or a cell read returned the wrong data, so no offset is given\"",
              "else",
              "  if offset_after_one_mv_given > 0", "    echo \"offset_after_one_mv = $&offset_after_one_mv\"", "  end",
              "  if offset_after_zero_mv_given > 0", "    echo \"offset_after_zero_mv = $&offset_after_zero_mv\"", "  end",
              "  if offset_after_one_mv_given + offset_after_zero_mv_given < 2",
              "    echo \"error: the search after a read of 1 or of 0 gave no flip point, so offset_mv is not given\"",
              "  else",
              "    let history_mv = offset_after_one_mv - offset_after_zero_mv",
              "    let offset_mv = offset_after_one_mv",
              "    if abs(offset_after_zero_mv) > abs(offset_after_one_mv)",
              "      let offset_mv = offset_after_zero_mv",
              "    end",
              "    echo \"history_mv = $&history_mv\"",
              "    echo \"offset_mv = $&offset_mv\"",
              "  end",
              "  if bypass_offset_mv_given > 0", "    echo \"bypass_offset_mv = $&bypass_offset_mv\"", "  end",
              "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_time(cycle):
    """Time at which DOUT of a read is checked: just after the next rise, ahead of the next LAT, ns."""
    return rise(cycle + 1) + CHECK_AFTER


def split_points(stepped):
    """PWL text of the unit split step in each listed cycle, at its rise until alter places it."""
    points = ["0 0"]
    for cycle in stepped:
        on = rise(cycle) * 1e-9
        off = (fall(cycle) + SPLIT_RETURN) * 1e-9
        points.append(f"{on:.6e} 0 {on + SPLIT_EDGE * 1e-9:.6e} 0.5 {off:.6e} 0.5 {off + SPLIT_EDGE * 1e-9:.6e} 0")
    return " ".join(points)


def alter_split(stepped, name, bypass):
    """Control lines that rewrite the split's PWL with each step at PRE_B of its own mode."""
    points = ["0", "0"]
    lines = []
    for number, cycle in enumerate(stepped):
        onset = f"{name}_bypass" if cycle in bypass else name
        lines.append(f"let step_on_{number} = {rise(cycle):.3f}e-9 + {onset}")
        points += [f"$&step_on_{number}", "0", f"$&step_up_{number}", "0.5",
                   f"{fall(cycle) + SPLIT_RETURN:.3f}e-9", "0.5", f"{fall(cycle) + SPLIT_RETURN + SPLIT_EDGE:.3f}e-9", "0"]
        lines.append(f"let step_up_{number} = step_on_{number} + {SPLIT_EDGE}e-9")
    if not bypass:
        lines.append(f"let {name}_bypass = {name}")
    return lines + [f"alter @vsplu[pwl] = [ {' '.join(points)} ]"]


def set_gain(value):
    """Control lines that set the split of the next stepped cycle, BL up and BLB down."""
    return [f"let split_gain = {value}", "let split_gain_b = -split_gain",
            "alter @espl[gain] = $&split_gain", "alter @esplb[gain] = $&split_gain_b"]


def stop_at(time_ns):
    """Control lines that run on to time_ns, starting the transient on the first call."""
    return ["delete all", f"stop when time > {time_ns:.3f}e-9", "if started > 0", "  resume", "else",
            "  let started = 1", "  run", "end"]


def search_reads(mode, cycles, span, first):
    """Binary search over the listed measured cycles, the first already read into the vector first."""
    # a flip point outside the span leaves the search at its edge, which is no result
    reads = len(cycles)
    edge = (span - 2 * span / 2 ** reads) * 1000
    lines = [f"let low = -{span}/gain", f"let high = {span}/gain",
             f"if {first} > half", "  let high = 0", "else", "  let low = 0", "end"]
    for cycle in cycles[1:]:
        lines += ["let middle = (low + high)/2"] + set_gain("middle") + stop_at(check_time(cycle))
        lines += [f"meas tran out_{cycle} find v(dout) at={check_time(cycle):.3f}n",
                  f"if out_{cycle} > half", "  let high = middle", "else", "  let low = middle", "end"]
    prefix = {"offset_after_one_mv": "one_", "bypass_offset_mv": "bypass_", "offset_after_zero_mv": "zero_"}[mode]
    return lines + [f"let {prefix}low = low", f"let {prefix}high = high",
                    f"let {mode} = (low + high)/2*gain*1000", f"let {mode}_given = 0",
                    f"if abs({mode}) > {edge:.3f}",
                    f"  echo \"error: the {mode} search ended at the edge of its span, +-{span * 1000:.1f} mV\"",
                    "else", f"  let {mode}_given = 1", "end"]


def check_cells(schedule, through):
    """Control lines that count the cell reads up to a cycle that did not return the data written."""
    lines = ["let wrong_cells = 0"]
    for cycle, (kind, data, _) in enumerate(schedule[:through + 1]):
        if kind != "cell":
            continue
        lines += [f"meas tran cell_{cycle} find v(dout) at={check_time(cycle):.3f}n",
                  f"if cell_{cycle} {'<' if data else '>'} half", "  let wrong_cells = wrong_cells + 1",
                  f"  echo \"error: row 0 read DOUT $&cell_{cycle} V in cycle {cycle} after a write of {data}\"", "end"]
    return lines


def window_check(cycle, bypass, idle):
    """Control lines that count a step of one cycle that starts before release or, in a read, ends too late
    after PRE_B. With BYP high OC never rises, so there is no release edge, and a calibration cycle is
    idle, so its split is read 1 ns after the rise and PRE_B does not bound it."""
    start = rise(cycle) - 0.2
    onset = "onset_bypass" if cycle in bypass else "onset"
    lines = [f"let split_end = {rise(cycle):.3f}e-9 + {onset} + {SPLIT_EDGE}e-9",
             f"let split_start = {rise(cycle):.3f}e-9 + {onset}"]
    if idle:
        lines.append(f"let precharge_{cycle} = split_end")
    else:
        lines.append(f"meas tran precharge_{cycle} when v(xcol.pre_b)=off_level rise=1 from={start:.3f}n")
    if cycle in bypass:
        lines.append(f"let release_{cycle} = split_start")
    else:
        lines.append(f"meas tran release_{cycle} when v(xcol.oc)=half fall=1 from={start:.3f}n")
    return lines + [
            f"if split_end > precharge_{cycle} + {TAU_NS / 10:.4f}e-9 or split_start < release_{cycle}",
            "  let misses = misses + 1",
            f"  echo \"error: the split of cycle {cycle} leaves its window\"",
            "end"]


def offset_margin_bench():
    """Flip-point searches in margin mode with cancellation on and bypassed, scaled by an idle-cycle calibration."""
    code = 15
    cycles = 2
    program = program_of(cycles, TM=1)
    for cycle in range(cycles):
        set_code(program, cycle, code)
    program["BYP"][1] = 1
    program["RD"][1] = 1
    lines = header("glasense offset, margin mode", cycles, program, {"RD": "read*vdd", "BYP": "byp*vdd"})
    # DOUT is held by the set-reset latch after the clock falls, so read it in the next low phase
    check = fall(1) + 1.5
    lines += [".param inj=0 byp=0 read=1", f".tran 50p {check + 0.1:.1f}n", ".save v(dout) v(xcol.bl) v(xcol.blb)",
              "", ".control",
              "* calibrate the code in an idle cycle",
              "alterparam read=0", f"alterparam inj={INJ_MV / 1000}", "reset", "run",
              "let difference = v(xcol.bl)-v(xcol.blb)",
              f"meas tran cal find difference at={rise(1) + SAMPLE:.3f}n",
              "set split = $&cal",
              "* results of each run live in its own plot, so the search keeps its state in const",
              "setplot const",
              f"let gain = $split/{INJ_MV / 1000}",
              "echo \"calibration: $&gain volt of split per volt of INJ\"",
              "alterparam read=1"]
    # Nine halvings of the span resolve 0.16 mV with cancellation and 0.4 mV bypassed.
    for mode, bypass, span in (("offset_mv", 0, 0.040), ("bypass_offset_mv", 1, 0.1024)):
        # a flip point outside the span leaves the search at its edge, which is no result
        edge = (span - 2 * span / 2 ** 9) * 1000
        lines += [f"* search with BYP={bypass}", f"alterparam byp={bypass}",
                  f"let low = -{span}/gain", f"let high = {span}/gain", "let step = 0",
                  "while step < 9", "  let middle = (low + high)/2", "  alterparam inj=$&middle", "  reset", "  run",
                  f"  meas tran out find v(dout) at={check:.3f}n", "  set level = $&out", "  setplot const",
                  "  if $level > vdd_c/2",
                  "    let high = middle", "  else", "    let low = middle", "  end", "  let step = step + 1", "end",
                  f"let {mode} = (low + high)/2*gain*1000",
                  f"if abs({mode}) > {edge:.3f}",
                  f"  echo \"error: the {mode} search ended at the edge of its span, +-{span * 1000:.1f} mV\"",
                  "else", f"  echo \"{mode} = $&{mode}\"", "end"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def delayed(text, after, pause):
    """Every time of the form 12.345n later than after moved on by pause, ns."""
    def shift(match):
        value = float(match.group(1))
        return f"{value + pause if value > after else value:.3f}n"
    return re.sub(r"(?<![\w.])(\d+\.\d{3})n", shift, text)


def long_low_bench():
    """Margin reads at +15 and -15 either side of a 10 us clock low phase, no row selected."""
    codes, cycles, program = margin_reads()
    lines = header("glasense long clock low", cycles, program)
    # A 100 ps step limit, as in the column testbench, keeps the pause to 100,000 steps.
    lines += [f".param inj={INJ_MV / 1000}", f".tran 100p {PERIOD * cycles + 1.0:.3f}n",
              ".save v(dout) v(xcol.xcore.xsa_gl) v(xcol.xcore.xsa_gr)", "", ".control", "run", "let errors = 0"]
    for cycle, code in enumerate(codes):
        if not code:
            continue
        lines += [f"meas tran out find v(dout) at={fall(cycle) + 0.3:.3f}n",
                  f"if out {'<' if code > 0 else '>'} vdd_c/2", "  let errors = errors + 1",
                  f"  echo \"error: the read of code {code:+d} gave DOUT $&out V\"", "end"]
    # gate nodes at the end of the pause
    lines += [f"meas tran gl_end find v(xcol.xcore.xsa_gl) at={rise(3) - 0.1:.3f}n",
              f"meas tran gr_end find v(xcol.xcore.xsa_gr) at={rise(3) - 0.1:.3f}n",
              "echo \"gate_left_v = $&gl_end\"", "echo \"gate_right_v = $&gr_end\"",
              "echo \"errors = $&errors\"", ".endc", ".end"]
    return delayed("\n".join(lines) + "\n", fall(2) + 0.2, LONG_LOW_NS)


def model_sense_bench():
    """The delay testbench with the tail enable and both gate nodes written as well, for the model."""
    text = delay_bench(after_write=False).replace("glasense sense delay", "glasense sense delay for the model", 1)
    text = text.replace(" v(spl) v(splb)\n", " v(spl) v(splb) v(xcol.xcore.xsa_gl) v(xcol.xcore.xsa_gr)\n", 1)
    return text.replace("  let xe_b = v(xcol.xe_b)\n  let sae = v(xcol.sae)\n  write delay.raw oc dout lat bl blb xe_b sae\n",
                        "  let sae = v(xcol.sae)\n  let pre_b = v(xcol.pre_b)\n  let gl = v(xcol.xcore.xsa_gl)\n"
                        "  let gr = v(xcol.xcore.xsa_gr)\n  write sense.raw oc dout lat bl blb sae pre_b gl gr\n", 1).replace(
                        "so delay.raw is not written", "so sense.raw is not written", 1)


def search_bench():
    """The margin search, compiled by Icarus and run through d_cosim, finds the flip code on the column."""
    cycles = SEARCH_CYCLES
    program = program_of(cycles)
    driven = ["TM", "RD", "SIGN", "MAG3", "MAG2", "MAG1", "MAG0"]
    results = ["done", "flipped", "flip_sign", "flip_mag3", "flip_mag2", "flip_mag1", "flip_mag0"]
    lines = header("glasense margin search on the column", cycles, program, bridged=driven)
    # start waits out the search's reset synchronizer, two of its clock edges after release
    release = rise(SEARCH_RESET_CYCLES)
    asked, started = rise(SEARCH_RESET_CYCLES + 2), rise(SEARCH_RESET_CYCLES + 3)
    logic_in = " ".join(f"{name}_logic" for name in ("clk", "rst_n", "start", "dout"))
    column_logic = " ".join(f"{name.lower()}_logic" for name in driven)
    result_logic = " ".join(f"{name}_logic" for name in results)
    lines += ["* reset from power-up, then one start", f"VRESET rst_n 0 pwl(0 0 {release:.3f}n 0 {release + EDGE:.3f}n {{vdd}})",
              f"VSTART start 0 pwl(0 0 {asked:.3f}n 0 {asked + EDGE:.3f}n {{vdd}} {started:.3f}n {{vdd}} "
              f"{started + EDGE:.3f}n 0)", "",
              "* margin search, clocked at the fall of CLK",
              f"ALOGIC [clk rst_n start dout] [{logic_in}] to_logic",
              f"ASEARCH [~clk_logic rst_n_logic start_logic dout_logic] [{column_logic} {result_logic}] search",
              f"ACOLUMN [{column_logic}] [{' '.join(f'{name.lower()}_src' for name in driven)}] to_analog",
              f"ARESULT [{result_logic}] [{' '.join(results)}] to_analog",
              ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
              f".model to_analog dac_bridge out_low=0 out_high={{vdd}} out_undef=0 t_rise={EDGE * 1000:.0f}p "
              f"t_fall={EDGE * 1000:.0f}p",
              "* The output delay lets the slowest input (TM at ff) settle 1.0 ns before the next rise, the least",
              "* setup that the search's timing allows, so the run shows that the column accepts it.",
              f".model search d_cosim simulation=\"ivlng\" sim_args=[\"$ROOT/build/cosim/search.vvp\"] "
              f"delay={SEARCH_OUTPUT_DELAY}n", ""]
    end = PERIOD * cycles
    lines += [f".param inj={INJ_MV / 1000}", f".tran 100p {end:.1f}n",
              ".save v(clk) v(dout) v(xcol.lat) v(xcol.bl) v(xcol.blb) " + " ".join(f"v({name.lower()})" for name in driven),
              ".save " + " ".join(f"v({name})" for name in results),
              ".save v(xcol.oc) v(xcol.xcore.xsa_gl) v(xcol.xcore.xsa_gr)", "", ".control", "run", "let half = vdd_c/2",
              "let gate_split = v(xcol.xcore.xsa_gl) - v(xcol.xcore.xsa_gr)"]

    # stop on a search that never ends
    lines += [f"meas tran done_level find v(done) at={end - 0.1:.3f}n",
              "if done_level < half",
              f"  echo \"error: done did not rise within {end:.0f} ns\"",
              "  quit 1",
              "end",
              "meas tran done_at when v(done)=half rise=1"]

    # time the first edge of the inputs that rise with the first read
    lines += [f"let setup_ns = {PERIOD}", "foreach net tm rd mag3 mag2 mag1 mag0",
              f"  meas tran settled when v($net)={1 - SETTLE}*vdd_c rise=1",
              f"  let margin = ceil((settled - {rise(0)}e-9)/{PERIOD}e-9)*{PERIOD} + {rise(0)} - settled*1e9",
              "  if margin < setup_ns", "    let setup_ns = margin", "  end", "end"]

    # list the reads and check that every input settles ahead of the rise and holds to the fall
    lines += ["let reads = 0", "let late = 0", f"let cycle = {SEARCH_RESET_CYCLES + 1}",
              f"while cycle < {cycles - 2}",
              f"  let at = (cycle + 0.5)*{PERIOD}e-9",
              f"  let before_at = at - {SEARCH_SETUP}e-9",
              f"  let after_at = at + {PERIOD / 2 - 0.1}e-9",
              "  foreach net " + " ".join(name.lower() for name in driven),
              "    meas tran before find v($net) at=$&before_at",
              "    meas tran after find v($net) at=$&after_at",
              f"    if abs(after - before) > {SETTLE}*vdd_c",
              "      let late = late + 1",
              "      let at_ns = at*1e9",
              f"      echo \"error: $net is still moving {SEARCH_SETUP} ns before the rise at $&at_ns ns\"",
              "    end",
              "  end",
              "  meas tran level find v(rd) at=$&at",
              "  if level > half and done_at > at",
              "    let reads = reads + 1",
              "    foreach net sign mag0 mag1 mag2 mag3",
              "      meas tran level_$net find v($net) at=$&at",
              "    end",
              f"    let sample_at = at + {1.5 * PERIOD - 0.1}e-9",
              "    meas tran dout_level find v(dout) at=$&sample_at",
              "    let code = (1 - 2*(level_sign gt half))*((level_mag0 gt half) + 2*(level_mag1 gt half)"
              " + 4*(level_mag2 gt half) + 8*(level_mag3 gt half))",
              "    let bit = dout_level gt half",
              "    let from_at = at - 0.2e-9",
              "    meas tran gates find gate_split when v(xcol.oc)=half fall=1 from=$&from_at",
              "    let at_ns = at*1e9",
              "    let gates_mv = gates*1000",
              "    echo \"read $&reads at $&at_ns ns: code $&code, DOUT $&bit, GL - GR at release $&gates_mv mV\"",
              "  end",
              "  let cycle = cycle + 1",
              "end"]

    # read the result
    lines += ["foreach net flipped flip_sign flip_mag0 flip_mag1 flip_mag2 flip_mag3",
              f"  meas tran level_$net find v($net) at={end - 0.1:.3f}n",
              "end",
              "let flip_code = (1 - 2*(level_flip_sign gt half))*((level_flip_mag0 gt half) + 2*(level_flip_mag1 gt half)"
              " + 4*(level_flip_mag2 gt half) + 8*(level_flip_mag3 gt half))",
              "let flipped = level_flipped gt half",
              "let done_ns = done_at*1e9",
              "if late > 0", "  echo \"error: $&late inputs settled late\"", "  quit 1", "end",
              "echo \"setup_ns = $&setup_ns\"", "echo \"done_ns = $&done_ns\"", "echo \"reads = $&reads\"",
              "echo \"flipped = $&flipped\"", "echo \"flip_code = $&flip_code\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


BENCHES = {"column": column_bench, "column_mismatch": column_mismatch_bench, "delay": delay_bench,
           "inject": inject_bench, "offset": offset_bench, "delay_margin": delay_margin_bench,
           "offset_margin": offset_margin_bench, "core_delay": core_delay_bench, "model_sense": model_sense_bench,
           "long_low": long_low_bench, "search": search_bench}

if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    for name, writer in BENCHES.items():
        (folder / f"{name}.sp").write_text(writer())
        print(f"wrote {folder / name}.sp")
