# Where the sense delay goes

## Symptom
The delay testbench gives 1.64 ns at tt and 2.56 ns at ss from release (OC falling) to 90% DOUT swing, against 1.5 ns, while the plan budgets about 0.45 ns at tt and 0.9 ns at ss.

## Cause
The delay testbench of commit 3abc927 was run at tt and ss on 2026-12-25 from the decks of `signoff sim`, with every node saved, and the last read (code -15) was timed from OC falling through VDD/2.

| Interval | tt (ns) | ss (ns) |
|---|---|---|
| OC falls to XE | 0.10 | 0.18 |
| XE to PRE_B | 0.12 | 0.19 |
| PRE_B to WLE, through the sense gate and the WLE driver | 0.22 | 0.38 |
| WLE to SAE, through the tail gate | 0.14 | 0.22 |
| SAE to LAT | 0.69 | 1.08 |
| LAT to 90% DOUT swing | 0.36 | 0.51 |

In margin mode with no row selected, neither 75 fF bitline reaches the detector's 0.9 V before the backup delay fires LAT at tt, so SAE to LAT is the backup delay itself. The control chain up to SAE is six gates where the plan has three, and the output latch takes two gates and the DOUT inverter into its load after LAT.

## Status
Not fixed. Meeting 1.5 ns at ss needs about 1 ns less, so no single interval can be trimmed to reach it. The changes with the largest effect are a tail started from PRE_B rather than from WLE, a faster regeneration onto the bitlines, so that the detector rather than the backup fires LAT, and a shorter path from LAT to DOUT.

The delay testbench now reads at the normal load (TM low, a 30 mV split on bench capacitors), where it gives 1.63 ns at tt, 2.58 ns at ss, 2.18 ns at sf, 1.16 ns at ff and 1.43 ns at fs on the circuits of commit d654e16, so tt, ss and sf still miss 1.5 ns. At ss LAT rose 1.98 ns after release, when the falling bitline was already at 0.23 V, and DOUT reached 90% of its swing 0.60 ns after LAT. At ff the backup delay fired LAT 0.89 ns after release with both bitlines still above 1.29 V.
