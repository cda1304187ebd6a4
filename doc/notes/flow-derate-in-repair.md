# Slow-corner output slack after the derate

## Symptom
After the reset synchronizer, the connect cycle and the output hold of -0.3 ns went into the margin search, the flow script reported a worst slow-corner slack of -0.003 ns with the 5% derate (`.venv/bin/python flow/run.py` on the working tree that became commit 81e3515). The path was the rd flip-flop to its output port: 0.52 ns of clock tree and 0.98 ns of clock to Q against the 1.5 ns that the 3.5 ns output delay leaves.

## Cause
The derate was applied only when the final slack was taken (flow/slack.tcl). The stock flow repaired without it, so it saw about 0.07 ns of slack on that path and left it as it was. The larger block has a clock tree one buffer deeper than the first cut of the search, which had 0.108 ns.

## Fix
The SDC now sets the same derate (0.95 early, 1.05 late), so the flow repairs against the slack that is judged. The same run then gave 0.080 ns at the slow corner and 0.087 ns at the fast corner, and the CI run of commit 0351a64 gave the same figures.
