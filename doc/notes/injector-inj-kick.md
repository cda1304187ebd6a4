# Injector step overshoot from the switch charge

## Symptom

With bottom-plate switches at full bit weight (0.42 um a unit, 3.36 um for bit 3), code +15 at INJ = 50 mV overshot to 50 mV of split 0.3 ns after INJE before settling to 29.8 mV, and INJ itself rose to 98 mV behind its 1 kOhm source.

## Cause

When the INJ switches turn on, their channel and overlap charge comes partly from INJ. The INJ node has little capacitance of its own, so it is kicked up and recovers only through the source resistance, while the bottom plates follow it.

## Fix

The switches grow at half the bit weight (0.42, 0.42, 0.84 and 1.68 um). The final split is unchanged (1.987 mV a code at 50 mV, within 0.04% of a straight line), and code +15 now peaks at 141% of its final split about 0.2 ns after INJE and is within 7% at 0.3 ns and settled at 0.5 ns (tt). Small codes are within 7% at 0.19 ns. At ss the step is still moving when SAE arrives 0.23 ns after INJE, so a read in margin mode sees a different split than an idle-cycle calibration does unless SAE comes later or INJ is driven from a lower impedance.

## Runs

The figures in this note come from ngspice runs of the block's own development testbench at the corners named, before commit 232a5bb with the block as it stood then. That testbench is not kept in the repository, so the figures describe that state and are not rerun by CI.
