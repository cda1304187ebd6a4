# Injector gate lines on the extracted core

## Symptom
On the extracted core the injection testbench at tt gave splits of the wrong sign and size: code +1 gave -4.2 mV, +2 gave +1.5 mV, +8 gave +5.3 mV, where the row asks for the code times 2 mV within 15%. The worst error was 311%, and 339% on the layout before the cross-switch change.

## Cause
The decoders of bits 0 and 1 of one bank sit on the other half of the core, over that half's switches. The extraction gave 1.02 fF from the gate line of bit 0 of the BL bank to the BLB bank's top plate, and the same in mirror. That gate line swings 1.8 V when the bit is selected, which puts about 1.8 fC on the other bitline, ten times the 0.17 fC of one unit stepping by INJ. The schematic has no such capacitance, so the rows met there.

## Attempts
1. Decoder NMOS stacks at 3x, so that INJE and the gate lines step well before the split is read (earlier commit): the steps arrived in time, but the split still had the wrong sign.
2. Both banks' gate lines step on every code, and the sign picks each bank's rail (INJ for the selected bank, VSS for the other) through a pair of NMOS switches. The gate-line coupling is then common to both bitlines. Injection testbench at tt, signoff sim inject on the working tree that became commit 7405438, with INJ still at 50.2 mV: every split has the right sign and grows with the code, at about 1.1 mV a code and an offset near -0.45 mV. Worst error 74%.
3. INJ raised from 50.2 mV to 91.5 mV (commit 7405438), because the extracted bitline with its closed cross switches and larger drains is about 1.8 times the schematic's: 1.33 mV at code +1 and 2.16 mV at code -1, worst error 34% at tt.

4. The gate lines' inverters at 4x to 8x and INJE's NAND at 3x, because at ss the gate line of bit 0 rose in 0.85 ns from a minimum PMOS and the split was read before the plates had moved. Injection testbench at the five corners (signoff sim inject on commit 9452272; the CI runs of 9452272 and 6ce5c3e gave the same figures): 16.7% at tt, 88% at ss, 27% at ff, 31% at sf and 16.5% at fs.

## Status
Not met. The offset of about -0.4 mV comes from the idle access itself: the cross switches close after release and share the drains, which end the cancel unequal (see the note on memory at release), with the bitlines, and the floating pair moves them until the split is read. The error is largest at the small positive codes. At ss the plates of bit 2 and bit 3 also settle later than the read at 1 ns after the rise.

## With the causal read sequence
The injection testbench's worst error rose to 116% at tt, 113% at ss, 28% at ff, 110% at sf and 53% at fs (CI run of commit 49d6381). Cause, read at tt only (`signoff sim signoff/glasense.toml inject --corner tt` on commit 49d6381, with INJE, PRE_B, XE and the bitlines saved): INJE is made from PRE_B, which now rises one gate after XE_B falls, so INJE passed 0.6 V 0.7 ns after the rise and reached 1.76 V only 0.95 ns after it. The testbench reads the split 1 ns after the rise, while the plates are still stepping, and code +15 read 4.2 mV. Not fixed here: reading the split when SAE rises in a margin read, with every plate settled before SAE, is the next change (signoff/pending, inject_accuracy and margin_read_timing).
