# OC and TW racing PS_B at the start of the cancel

## Symptom

After the drivers were resized, TW rose before PS_B at the end of the preset in five of the ten testbench cycles at tt, although the cancel must start only after the drain preset has ended.

## Cause

OC, TW and PS_B were all driven from the same edge of cancel_wait. The order came only from the drive strength of their pull-ups (a three-high PMOS stack for OC, two for TW, one for PS_B), and resizing the TW gate removed the margin.

## Fix

A NAND2 of PS_B and the inverted cancel_wait makes cancel_n, which drives OC and TW. Both now follow PS_B by two gates at every corner (PS_B at 0.64 ns, TW at 0.80 to 0.96 ns and OC at 0.97 ns after the fall at tt). It costs about 20 fJ a read.

## Runs

The figures in this note come from ngspice runs of the block's own development testbench at the corners named, before commit 232a5bb with the block as it stood then. That testbench is not kept in the repository, so the figures describe that state and are not rerun by CI.
