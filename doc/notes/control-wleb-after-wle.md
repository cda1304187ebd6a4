# WLE_B rising after WLE fell

## Symptom

After LAT, WLE fell 40 ps before WLE_B rose at tt, so for that time the selected wordline had neither its driver PMOS nor its pull-down, and the testbench found both nets below VDD/2 for about 0.2 ns in total.

## Cause

WLE_B rose through a minimum PMOS into its 20 fF load, while WLE was ended by a fast NMOS pull-down one gate later. The one-gate lead was lost to the weaker edge.

## Fix

WLE_B is a NAND3 of CLK, stop_n and WLE with 3x PMOS devices on CLK and stop_n, and WLE is ended one gate later through row_n. WLE_B now rises 50 ps before WLE falls after LAT and 100 ps before it at the clock fall (tt), and the testbench finds no sample with both below VDD/2 at tt, ss or ff. WLE_B falls 180 ps after WLE rises at tt, through three series NMOS devices into 20 fF, so the selected row's pull-down fights its driver for that time.

WLE_B was removed later, when the selected row gained a transmission gate to WLE; see the note on the wordline pull-down.

## Runs

The figures in this note come from ngspice runs of the block's own development testbench at the corners named, before commit 232a5bb with the block as it stood then. That testbench is not kept in the repository, so the figures describe that state and are not rerun by CI.
