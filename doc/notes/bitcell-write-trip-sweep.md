# Bitcell write trip by DC sweep

## Symptom

A DC sweep of BLB from VDD to VSS, with BL at VDD and the wordline on, reported a write trip of 1.98 V at ff. That would mean the cell flips with both bitlines high, which the transient bench contradicts.

## Cause

With both bitlines at VDD the cell is symmetric, and the first point of a DC sweep is solved without the nodeset that the preceding operating point used. At ff the solver settled in the opposite state, so the sweep started already flipped.

## Fix

Measure the write trip with a slow transient instead. Start the cell from an explicit state with .ic, then ramp BLB from VDD to VSS over 20 ns and take the BLB voltage at which Q crosses QB. The trip is 0.60 V at tt, 0.45 V at ss, 0.73 V at ff, 0.66 V at sf and 0.52 V at fs.

## Runs

The figures in this note come from ngspice runs of the block's own development testbench at the corners named, before commit dcdac8f with the block as it stood then. That testbench is not kept in the repository, so the figures describe that state and are not rerun by CI.
