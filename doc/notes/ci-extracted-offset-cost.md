# Cost of the offset rows on the extracted core

## Symptom
With the extracted core in every column deck, one offset sample (one ngspice run with its calibration and two flip-point searches) took 71 s of CPU time at tt, against about 25 s with the schematic core. The offset rows ask for 30 samples at each of five corners, so they alone came to about 180 core-minutes, above the 80 core-minute ceiling for the whole sign-off run.

## Cause
The extracted core carries about a thousand capacitors, most of them couplings between its nets, and every search read simulates the power-up, an idle access and the read, 11.6 ns in all. About three quarters of each read's time goes on the part before the split is applied, which is the same in every read of a sample.

## Attempts
Each figure is the CPU time of one sample at tt, with two samples running at once (signoff sim offset --corner tt --samples 2, on the extracted core of commit 7405438, with the deck changes applied in the working tree before commit 252113b).

1. Step limit of 100 ps instead of 50 ps (the .tran print step, which ngspice also takes as its largest step): 57 s, the same flip points to the last digit.
2. Attempt 1 with nine reads over 80 mV either side with cancellation (0.31 mV, where one sample at sf had lain beyond the old 40 mV span) and seven reads over 102.4 mV bypassed (1.6 mV, for a figure with no limit): 44 to 53 s, flip points within one step of the earlier ones.
3. One access instead of two before the read: 38 s, but both samples moved by about 0.9 mV, because the cancel after power-up is not the one after an access. Not kept.
4. Solver settings (trtol 10, reltol 2e-3, vntol 1e-5, Gear integration) on one read: at most 15% less time, and reltol 2e-3 moved a flip point. Not kept.
5. No reset between runs. The reset that alterparam needs reloads the whole deck, and a copy of one sample's deck cut to 1 ns runs (so that almost only the set-up is timed) took 20.0 s with its 17 resets and 7.0 s without them. The inputs that change between runs (RD, BYP and the split) are now unit sources scaled by E sources, and alter sets their gains and the split's onset. Two samples at tt (`signoff sim signoff/glasense.toml offset --corner tt --samples 2`, on commit 4413a7e) gave the same flip points to the last digit and took 49.5 s of CPU time together, against 65.2 s before.

## Status
Attempts 1, 2 and 5 are kept. Three CI runs with attempts 1 and 2 took 141 core-minutes (commit 9452272), 76.2 (commit 6ce5c3e) and 89.5 (commit 14f98b9) on this machine. With attempt 5 as well, and the model, the margin search's co-simulation, its flow and a third planted fault added, the CI run of commit 0351a64 took 64.6 user minutes and 1.4 system minutes, the offset samples 15.5 to 35.6 s each (49.8 minutes together). The ceiling held in that run, but a loaded machine can still push a run past it. The README gives the runs. Restarting each read from a saved state just before the split, or a search that uses the regenerated split rather than DOUT alone, would cut it further.

With the offset testbench's step limit at 25 ps (note on the time step of the offset testbench), the CI run of commit 8d598dd took 113.3 user and 1.6 system minutes, 970 s on 8 cores, and the offset samples took 31 to 53 s each with eight at once, about 95 minutes together. The ceiling is missed (signoff/pending, ci_time). A finer step only around each decision, or a search that restarts each read from a saved state, are the next steps.
