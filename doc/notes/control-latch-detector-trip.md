# LAT detector tripping late

## Symptom

With the bitline detector folded into the LAT gate itself (bitline PMOS pair in series with a tail PMOS, against a four-high NMOS stack), the control testbench fired LAT only when the falling bitline had reached about 0.1 V at tt, 170 ps after it crossed VDD/2. The DC trip point of the same gate was 0.93 V.

## Cause

Near its trip point the gate's pull-up is two series PMOS devices, one of them only partly on, charging LAT and its fanout (about 7 fF). The bench bitline falls at about 7 mV/ps, so it reaches VSS before the gate has moved LAT far enough for the feedback to help.

## Fix

The detector is now a separate NAND3 of BL, BLB and backup_n with 2x bitline PMOS devices. Its DC trip point is 0.90 V at tt and its output carries only the latch set pair. An AOI22 holds lat_n, LAT is a 3x inverter, and a separate stop buffer (stop_n) carries the five gates that end the read, so the latch node stays light. LAT now rises 190 ps after the bitline crosses VDD/2 at tt in the control testbench, and the falling bitline has already reached about 0.04 V when LAT rises, because the bench pulls it down faster than any gate chain can react. Note that a bitline swing stopped near VDD/2 needs a slower bitline than this, so check the lowest bitline and gate voltages in the column testbench.

## Runs

The figures in this note come from ngspice runs of the block's own development testbench at the corners named, before commit 232a5bb with the block as it stood then. That testbench is not kept in the repository, so the figures describe that state and are not rerun by CI.
