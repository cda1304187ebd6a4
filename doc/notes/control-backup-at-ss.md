# Backup too slow at ss

## Symptom

With a 2.2 um long PMOS the backup fired LAT 0.89 ns after SAE at tt, but in a read with no bitline split at ss (1.62 V, -40 C) LAT rose 2.37 ns after the clock rise and the read had not ended when the clock fell. With 3 um, LAT did not fire before the fall at all.

## Cause

At ss SAE itself arrives 0.90 ns after the rise, and the PMOS delay element is 1.6 to 1.7 times slower than at tt. The sum left no time for DOUT before the fall.

## Fix

The long PMOS is 1.6 um. The backup fires LAT 0.71 ns after SAE at tt, 1.14 ns at ss (LAT 2.05 ns after the rise, 0.45 ns before the fall) and 0.48 ns at ff. A backup near 1.2 ns at tt would need a delay element that scales less than about 1.2 times to ss, such as the long NMOS in the note on delay elements, or an earlier SAE at ss. Note that at tt the backup now fires earlier than a slowly resolving amplifier might, so the offset testbench should check that LAT does not come from the backup near the flip point.

## Runs

The figures in this note come from ngspice runs of the block's own development testbench at the corners named, before commit 232a5bb with the block as it stood then. That testbench is not kept in the repository, so the figures describe that state and are not rerun by CI.
