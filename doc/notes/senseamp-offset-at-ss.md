# Offset with cancellation at ss

## Symptom
Eight samples of the offset testbench at the normal load gave a sigma of 9.8 mV at ss with cancellation on, against 3.9 mV at tt and 3.7 mV at ff (development runs with `signoff sim ... offset --samples 8` on the bounded-tail amplifier, 2026-12-25).

## Cause
The offset with cancellation follows the bypassed offset of the same sample at 10 to 30% of its size at tt and at 20 to 50% at ss, so the thresholds are stored only in part. At ss the footer held S near 0.75 V and the pair's threshold with body effect is about 0.8 V, so the diodes settled at about 1.55 V against a 1.62 V supply. The drain preset then adds little charge above the settling point, and the cancel testbench at ss ends the cancel with 7 nA in one diode and 330 nA in the other.

## Attempts
1. Cancel started about 0.2 ns earlier (cancel delay element at half its length): sigma 9.5 mV at ss, no better.
2. Low-threshold footer (nfet_01v8_lvt 0.5/0.5), which holds S lower: sigma 8.0 mV at ss. Kept.
3. Output latch restacked (note on output latch offset from the stored state): removed a +9 mV mean at ff but does not change ss.

## Status
Not met at ss. The next changes to try are a larger CL, which lowers the share of the threshold that the gate node's own capacitance leaves uncancelled, and a drain preset to a level a fixed step above the settling point rather than to VDD.

## On the extracted core
With the drawn core, the larger CL (two 3.7 um units a side), the drains preset through the cross switches and the cross switches opening at LAT, the CI run of commit 9452272 gave 3.1 mV at tt, 3.0 mV at ff and 3.2 mV at fs, so the normal-load offset is met at those corners. At ss it gave 9.3 mV (18.9 mV bypassed) and at sf 19.3 mV (28.7 mV bypassed), where the samples spread from -42 to +33 mV. At the slow-NMOS corners the diodes end the cancel far from converged (the cancel testbench at ss shows 0.24 and 2.5 uA in the two diodes with no mismatch), so the stored voltage holds part of the previous read rather than the threshold (note on memory at release). The attempts there that make the cancel converge also cut the gain at LAT, so none is kept yet.
