# pfet_01v8 gm/ID table kink

## Symptom

The first p-channel gm/ID table jumped from a VSG of 0.71 V at gm/ID 12 to 0.36 V at gm/ID 14 for L = 0.15 um, and every row above it sat at picoamperes. The n-channel table looked normal.

## Cause

The pfet_01v8 model is not monotonic in weak inversion. At L = 0.15 um its gm/ID peaks near 15 at a VSG of 0.54 V, falls to 14 and then climbs again toward 23 as the junction leakage takes over below about 1 nA/um. The script had taken the global gm/ID peak as the edge of the useful branch, and that peak was in the leakage region.

## Fix

The table script now walks down from full gate drive and stops at the first gm/ID peak or at 1 nA/um, whichever comes first. The L = 0.15 um p-channel table therefore ends at gm/ID 14. If you need the p-channel device deeper in weak inversion, use L = 0.5 um or longer, where the branch reaches gm/ID 20 before the floor.

## Runs

The figures in this note come from design/tables.py as committed in dcdac8f.
