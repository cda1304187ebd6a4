# LAT falling after the precharge

## Symptom

With minimum pull-ups in the LAT latch, LAT fell 257 ps after the clock fell at tt, later than PRE_B (254 ps). The output latch foot would then still be on while the bitlines were being precharged.

## Cause

lat_n rises through two series PMOS devices (SAE, which is low by then, and CLK) into the LAT inverter and its feedback. With minimum devices this edge was slower than the four-gate precharge path.

## Fix

The SAE and CLK pull-ups of the AOI22 are 2x and the LAT NMOS is 0.64 um. LAT now falls 0.16 ns after the fall at tt (0.26 ns at ss, 0.12 ns at ff), ahead of PRE_B at 0.26 ns (0.42 ns at ss, 0.19 ns at ff).

## Runs

The figures in this note come from ngspice runs of the block's own development testbench at the corners named, before commit 232a5bb with the block as it stood then. That testbench is not kept in the repository, so the figures describe that state and are not rerun by CI.
