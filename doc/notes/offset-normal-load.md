# Offset at the normal bitline load

## Question
The offset testbench finds the flip point with the injector, so each bitline carries about 75 fF in margin mode against about 25 fF in a normal read. Charge that lands on the bitlines after release is divided by the node, so a normal read could show a larger offset than the figure that the offset rows report.

## What was run
A conversion script (benches/offset_normal_load.py, since removed) turned an offset sample deck written by `signoff run` into one with TM low, where the split came from a bench step of plus and minus INJ/2 on two 1 fF capacitors, one on BL and one on BLB. The step started when INJE rose at that corner (0.37 ns after the clock rise at tt, 0.62 at ss, 0.32 at ff, 0.54 at sf and 0.40 at fs, read from the delay testbench), and the control block saw TM high so that XE closed in the calibration cycle as it does in margin mode. Samples 1 to 8 of the CI run of 2026-12-25 (commit 3abc927) were run in both forms, with the same mismatch seeds.

| Corner | sigma, normal load (mV) | sigma, margin mode (mV) | mean, normal load (mV) | mean, margin mode (mV) |
|---|---|---|---|---|
| tt | 3.42 | 4.36 | -0.29 | 2.34 |
| ss | 5.26 | 6.74 | 0.70 | 1.78 |
| ff | 6.16 | 15.31 | -0.51 | 2.64 |
| sf | 4.83 | 5.37 | -0.27 | 1.84 |
| fs | 4.41 | 11.78 | -1.50 | -0.06 |

## Result
At every corner the offset at the normal load was smaller than in margin mode, so for this amplifier the margin-mode rows bound a normal read. Eight samples give each sigma to about 25%, and the comparison has to be run again whenever the amplifier, the injector or the control timing changes. The margin-mode mean of about +2 mV at code +15 comes from the selected bank's switches, which kick one bitline when INJE rises. With cancellation bypassed, the normal load gave a larger sigma than margin mode at every corner (for example 12.4 against 11.0 mV at tt), because the lighter bitlines regenerate at a higher overdrive.

## Status
The offset and delay testbenches now read at the normal load themselves, with TM low and the split on 1 fF bench capacitors, because the control block closes XE in idle cycles whatever TM is. Each run times its bench step from the precharge edge (note on the bench split window), so the conversion script is no longer used. Margin mode is recorded outside CI by `make margin-record`. On the circuits of commit d654e16, the first normal-load offset testbench gave 2.42 and -0.70 mV with cancellation and 17.3 and -9.9 mV bypassed on samples 1 and 2 at tt, the only samples run so far.
