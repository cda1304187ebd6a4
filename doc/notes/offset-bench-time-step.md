# Time step of the offset testbench

## Symptom
A regenerative decision happens within about 100 ps, and the offset testbench ran with a 100 ps step limit. One flip point at ss had moved by 3 to 5 mV against a 5 ps step.

## Check
Samples 1 to 4 at ss and at ff of the offset testbench on the extracted core (the decks of `signoff sim signoff/glasense.toml offset` on commit 76729b4) were rerun with their ngspice start-up file at step limits of 100, 50, 25 and 12.5 ps. Both searches were lengthened to 13 and 11 reads so that they resolve 0.02 mV with cancellation and 0.05 mV bypassed, finer than the 0.2 mV under test. Flip points with cancellation on, in mV:

| Sample | 100 ps | 50 ps | 25 ps | 12.5 ps |
|---|---|---|---|---|
| ff 1 | -0.596 | -0.518 | -0.518 | -0.498 |
| ff 2 | 0.537 | 0.400 | 0.420 | 0.400 |
| ff 3 | 3.799 | 3.389 | 3.428 | 3.408 |
| ff 4 | -4.248 | -3.662 | -3.604 | -3.545 |
| ss 1 | 0.674 | 0.654 | 0.596 | 0.596 |
| ss 2 | 5.518 | 4.717 | 4.619 | 4.580 |
| ss 3 | 8.779 | 8.506 | 8.311 | 8.232 |
| ss 4 | -10.967 | -14.678 | -14.541 | -14.385 |

Against the quarter step, 100 ps moved ss sample 4 by 3.6 mV, and 50 ps moved ss samples 3 and 4 by 0.27 and 0.29 mV. At 25 ps no flip point moved by more than 0.16 mV against 12.5 ps with cancellation on, nor by more than 0.1 mV bypassed (where 50 ps moved ff sample 3 by 0.6 mV).

## Fix
The offset testbench's step limit is 25 ps. One sample then took 45 s of CPU time against 28 s at 100 ps (ss sample 4, the testbench's own 9 and 7 reads, on a loaded machine), so the offset rows cost about 1.6 times as much in CI.
