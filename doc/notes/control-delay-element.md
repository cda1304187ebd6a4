# Delay elements for the cancel and the backup

## Symptom

A long NMOS on the rail side of an inverter, meant to slow its falling edge, made the edge faster as it was lengthened (41 ps at L = 1 um, 27 ps at L = 6 um, tt). A chain of minimum inverters long enough for 0.6 ns would have cost about 100 fJ a cycle, and a long-channel input device costs its whole gate capacitance on every edge of the stage before it.

## Cause

The channel of the long device is a large capacitor on the node between it and the switching device. When the switch turns on, that node takes charge from the output at once, so the output jumps before the slow discharge starts.

## Fix

Both delays use a minimum switch next to the supply and the long PMOS (gate at VSS) between the switch and the ramp node, with a minimum NMOS resetting the ramp. The long channel then sits on the switch side, and a 1.2 ns element costs about 15 fC a cycle including its driver and load, close to three minimum inverters. The cancel element (L = 1.2 um) ends the preset 0.64 ns after the fall at tt. The backup element (L = 1.6 um) is set by the slow corner, as the note on the backup at ss explains. If you need a delay that moves less with the corner, a long NMOS in the same arrangement changes only 15 to 20% from tt to ss, but it costs about three times the charge for the same delay.

## Runs

The figures in this note come from ngspice runs of the block's own development testbench at the corners named, before commit 232a5bb with the block as it stood then. That testbench is not kept in the repository, so the figures describe that state and are not rerun by CI.
