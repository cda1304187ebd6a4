# Bench split window at the normal load

## Symptom
With TM low the offset and delay testbenches apply their split through two 1 fF bench capacitors, and the step must land after the precharge turns off and before the first tail step. No fixed time after the clock rise does that at every corner. PRE_B passed 90% of VDD 0.35 ns after the rise at tt, 0.50 ns at ss and 0.27 ns at ff, and SAE passed 20% of VDD at 0.63, 1.00 and 0.47 ns, so the window at ss opens after the one at ff has closed. At ss a step 0.3 ns after the rise would arrive while PRE_B is still low, where the precharge and equalizer hold both bitlines at VDD and leave almost none of the split.

## Cause
Every phase is a gate delay from the clock edge, and those delays differ by nearly a factor of two between ff and ss, while the bench clock is the same at every corner. The injector avoids this in margin mode because INJE is made from PRE_B inside the control block.

## Fix
The testbenches time the step from the run itself. A read with no split measures PRE_B and SAE in the same ngspice run (in the offset testbench this is the first read of each search, whose step is zero anyway), and the step then starts 20 ps after PRE_B passes 90% of VDD, with a 50 ps edge. The deck prints an error in place of its figures if the step ends after SAE passes 20% of VDD, or if the step measured in the calibration cycle starts before OC falls through VDD/2. The delay testbench writes no raw file in that case, so its measurement fails.

| Corner | release (ns) | step start (ns) | SAE at 20% (ns) | slack after the step (ns) |
|---|---|---|---|---|
| tt | 0.08 | 0.37 | 0.63 | 0.21 |
| ss | 0.08 | 0.53 | 1.00 | 0.43 |
| ff | 0.07 | 0.30 | 0.47 | 0.13 |
| sf | 0.07 | 0.47 | 0.85 | 0.33 |
| fs | 0.08 | 0.35 | 0.57 | 0.18 |

Times are from the clock rise. With BYP high PRE_B rose 30 to 40 ps earlier than with cancellation on (tt, two samples), so each offset search places its own step.

## Change for the causal sequence
With SAE made in the same gate level as PRE_B, SAE now rises 0.06 to 0.07 ns before PRE_B passes 70% of VDD, so no step can land between the two. The step now starts when PRE_B passes 70% of VDD, with a 10 ps edge through 1 kOhm and 1 fF, and the deck counts it out of its window if it ends more than a tenth of TAU_NS (0.14 ns) after that, that is before the pair's split has grown. In the delay testbench on the working tree of commit 76729b4 the split grew from 30 mV to 737 mV at ss and to 332 mV at ff between SAE and LAT (0.81 and 0.60 ns), a regeneration time constant of about 0.25 ns at both corners, so the 14 ps window is under a tenth of it. The check that the step starts after release is kept.

## Status
Fixed in the testbenches. Note that the calibration reads the split 1 ns after the rise of an idle cycle, as the injection testbench does, while a read sees the split when the tail starts. In the delay testbench at tt the split between the bitlines was 28.8 mV when SAE rose, against the 30 mV that the calibration sets, so the delay and gain figures are taken with a split about 4% smaller than their nominal one.

## Runs
The table comes from the delay testbench run by `signoff sim` at each corner and the BYP comparison from the offset testbench on samples 1 and 2 at tt. The figures of the symptom come from a probe deck that is not kept (one read with TM low at tt, ss and ff). All ran on the circuits of commit d654e16.
