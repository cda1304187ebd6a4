#!/usr/bin/env python3
"""Offset sample at normal bitline load."""
import argparse
from pathlib import Path

from make_benches import EDGE, INJ_MV, fall, rise

BENCH_FARAD = "1f"


def step_source(step, sign):
    """Bench step of +-inj/2 from `step` ns after each rise until just after the fall."""
    points = ["0 0"]
    for cycle in range(2):
        on, off = rise(cycle) + step, fall(cycle) + 0.1
        points.append(f"{on:.3f}n 0 {on + EDGE:.3f}n {{{sign}inj/2}} {off:.3f}n {{{sign}inj/2}} {off + EDGE:.3f}n 0")
    return " ".join(points)


def convert(deck, step):
    """Turn a margin-mode offset sample deck into one with TM low and the split on bench capacitors."""
    edits = [
        # keep the injector banks off the bitlines
        ("VTM tm_src 0 pwl(0.000n {1*vdd})", "VTM tm_src 0 pwl(0.000n {0*vdd})"),
        # the control block still closes XE in the calibration cycle, as it does with TM high
        ("XCTL CLK RD WR BYP TM BL", "XCTL CLK RD WR BYP VDDC BL"),
        (".ends glasense_column", f"CSPL BL spl {BENCH_FARAD}\nCSPLB BLB splb {BENCH_FARAD}\n.ends glasense_column"),
        (".include cells.spice", ".include cells.spice\n.global spl splb"),
        ("VINJ inj_src 0 {inj}",
         f"VINJ inj_src 0 0\nVSPL spl 0 pwl({step_source(step, '')})\nVSPLB splb 0 pwl({step_source(step, '-')})"),
        (f"alterparam inj={INJ_MV / 1000}", "alterparam inj=1.0"),
        (f"let gain = $split/{INJ_MV / 1000}", "let gain = $split/1.0"),
    ]
    for old, new in edits:
        if deck.count(old) != 1:
            raise SystemExit(f"error: the sample deck does not contain exactly one '{old}'")
        deck = deck.replace(old, new)
    return deck


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sample", type=Path, help="run.sp of one offset sample written by signoff")
    parser.add_argument("output", type=Path)
    parser.add_argument("--step", type=float, required=True, help="step time after the clock rise, ns (INJE at the corner)")
    arguments = parser.parse_args()
    arguments.output.write_text(convert(arguments.sample.read_text(), arguments.step))
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
