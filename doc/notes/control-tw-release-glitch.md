# TW dip at the start of a read

## Symptom

In read cycles TW, which holds the diode footer on from the cancel through the access, dipped from 1.8 V to 1.52 V for about 50 ps at the rising clock at tt, the moment the offset is frozen.

## Cause

TW switches from its cancel term (CLK low) to its read term (CLK high and no LAT) at the rising edge. The NMOS pull-down had the CLK pair next to the output, so when CLK turned on, TW shared charge with the discharged internal nodes of the stack below it.

## Fix

TW is (cancel_n + read_hold_n)(clk_n + read_hold_n)(cancel_n + CLK), inverted. The first factor is the consensus term that keeps TW up through the handover, and it is placed next to the output, where it stays open through the edge. The CLK pair is at the foot. The dip is now 0.10 V at tt.

## Runs

The figures in this note come from ngspice runs of the block's own development testbench at the corners named, before commit 232a5bb with the block as it stood then. That testbench is not kept in the repository, so the figures describe that state and are not rerun by CI.
