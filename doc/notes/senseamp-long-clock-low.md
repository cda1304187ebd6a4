# Gate nodes during a long clock low phase

## Question
While CLK is low, OC and TW stay on, so CL and CR discharge through the pair and footer diodes. A tester that holds CLK low for a long time might leave the gate nodes so low that the next margin reads do not latch.

## What was run
The delay testbench of commit 3abc927 at ff (1.98 V, 105 C), as written by `signoff sim` on 2026-12-25, was run with the clock held low for 1 us and, in a second run, for 10 us after one idle cycle, followed by margin reads at codes -15, +15 and -15 with no row selected. The pause was placed at 999.93 ns and 9999.93 ns rather than a round value, because ngspice stopped with "timestep too small" at a clock edge 1012.5 ns into the run. A run with a maximum step of 0.1 ns finished, but its output latch stuck high, so only runs at the testbench's own 20 ps step were used.

## Result
Both gate nodes settle at 0.893 V and stay there, because the off XE switches leak from the precharged bitlines into the drains as fast as the diodes discharge them. They stood at 0.893 V after 1 us and after 10 us alike. The three reads after either pause latched the right value, with LAT from the backup delay 0.98 ns after the rise. The case does not occur at ff. The other corners were not run.
