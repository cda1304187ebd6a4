# Wordline driver loading WLE

## Symptom

With a 2x PMOS (0.84/0.15) in the wordline stage, WLE carried about 7 fF with no row selected (small-signal, at 0.9 V). With the selected wordline added, a read would draw an estimated 10 fF through WLE, or about 33 fJ at 1.8 V, most of the 40 fJ wordline share of the read energy budget.

## Cause

The PMOS source sits on WLE in all 16 rows, so WLE sees 16 source junctions whether a row is selected or not. Only the channel, and with it the wordline, is limited to the selected row.

## Fix

The PMOS is now minimum (0.42/0.15). WLE carries about 4 fF from the unselected rows, and about 7 fF in total during a read (13 fC drawn from WLE on the rising edge at tt). The wordline rise grows from 59 ps to 91 ps at tt and 155 ps at sf, which the access phase absorbs. WLE_B still reaches the minimum pull-down of every row and carries about 8.5 fF, so count it with the control nets.

WLE_B was removed later, when the selected row gained a transmission gate to WLE; see the note on the wordline pull-down.

## Runs

The figures in this note come from ngspice runs of the block's own development testbench at the corners named, before commit dcdac8f with the block as it stood then. That testbench is not kept in the repository, so the figures describe that state and are not rerun by CI.
