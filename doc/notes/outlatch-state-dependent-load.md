# Output latch offset from the stored state

## Symptom
Eight samples of the offset testbench at ff gave offsets of +5.7 to +14.6 mV with cancellation on, a mean near +9 mV. At ff one read of the delay development deck latched the wrong value with a 200 mV split.

## Cause
The NAND that drives DOUT was made three times larger than the NAND that drives DATA_B, so QB carried more load than Q and lost the race whenever the split at LAT was small. After the two NANDs were made equal, a state-dependent load remained: with Q or QB on the upper device of its NAND's stack, the channel under that gate is inverted in one stored state and not in the other, about 1.6 fF out of 8 fF.

## Fix
Both NANDs are equal, with QB and Q on the foot device of each stack, whose source is at VSS in either state. The same eight samples at ff then gave a mean of +1.9 mV and a sigma of 3.4 mV (development runs with `signoff sim ... offset --corner ff --samples 8`).
