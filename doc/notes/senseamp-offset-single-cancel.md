# Offset after a single cancel at the slow-NMOS corners

## Symptom
With the read sequence made edge from edge and BYP held high through the first access, the offset testbench measures a read after one cancel that starts with both gates at VDD. On the extracted core (30 samples, `signoff sim signoff/glasense.toml offset` on commit 76729b4) the offset sigma with cancellation was 5.4 mV at tt, 13.3 mV at ss, 2.8 mV at ff, 9.5 mV at sf and 3.8 mV at fs, against 4 mV. At ss every sample's offset with cancellation was within a few tenths of a millivolt of its bypassed offset, so the cancel stored almost nothing.

## Cause
During the cancel each gate discharges through its own diode into S, which the footer holds one low-threshold VGS above VSS. At ss, -40 C and 1.62 V the footer held S at 0.78 to 0.90 V, and the pair, with that source-to-body voltage, needed about 0.75 V of VGS at the 1 to 2 uA that it carried. The diodes therefore settle about 60 mV below VDD. Started from VDD, each gate fell by only 20 to 40 mV in the 1.3 ns of cancel (nominal run at ss: 1.600 V to 1.576 V with S at 0.72 V), the diode current fell by less than a factor of three, and in that subthreshold discharge the gates keep most of their common starting point instead of their own thresholds. The previous figures (9.3 mV at ss, 3.15 mV at tt) came from a testbench whose first cancel started with the gates near 1.3 V, where the bitlines' rise at power-up had left them.

The extracted core's gate and drain wiring also differs by 0.1 to 0.3 fF between the halves. With the first-drawn strong tail this gave a systematic offset of +7.7 mV at ss in both modes (nominal run), which the pair's current through the cross switches and the collapse of the bitlines' common mode amplified. Making the wiring capacitance symmetric in a copy of the extracted netlist removed it (+0.16 mV), and so did the bounded tail (+0.8 mV).

## Attempts
Sigma of the offset with cancellation and bypassed over samples 1 to 8 at ss (sf and tt where run), from `signoff sim` offset decks of the extracted core rerun with each change applied to their netlist, on 2026-12-25. The gain at LAT is the delay testbench's least at the five corners with the same change.

| Attempt | Change | ss on / bypassed (mV) | sf, tt on (mV) | Gain at LAT |
|---|---|---|---|---|
| before | drawn core of commit be08791 | 8.9 / - | 13.5, - | 12.9 |
| 1 | SAE from XE_B, the rest of the sequence causal, first cancel from the power-up state | 10.6 / 14.0 | 7.5, 5.0 | 9.8 |
| 2 | 1 with BYP held high through the first access | 8.4 / 9.3 | 6.9, 5.4 | 9.8 |
| 3 | 2 with the tail bounded (0.84/0.15 switch above 2.52/0.5) and the LAT timer at 2.5 um | 7.5 / 9.3 | 5.4, 3.3 | 9.7 |
| 4 | 3 with the footer at 2.0/0.5 | 5.8 / 10.8 | - | 6.6 |
| 5 | 3 with the footer at 4.0/0.5 | 5.1 / 12.0 | - | 5.8 |
| 6 | 2 with the tail bounded at 1.68/0.5, the footer at 8.0/0.5 and a low-threshold pair | pair alone kept 16% of its bypassed offset (3 samples) | - | not run |
| 7 | 2 with the tail bounded at 1.68/0.5 and the footer replaced by a switch (S at VSS during the cancel) | pair alone kept 11 to 15% (3 samples) | - | 1.2 with the first-drawn tail |
| 8 | 2 with a long-channel footer on VDD (0.42/4 and 0.42/8) | no better than 2 (3 samples) | - | 7.2 |
| 9 | 2 with the cancel ramp at half its length | no better than 2 (3 samples) | - | - |

Attempt 3 is kept, with the equalizer at 1.68 um and the LAT timer at 2.6 um for a gain of 10 or more at ff. Every change that gives the diodes more headroom lowers S, and with it the overdrive that SAE adds, so the gain at LAT at ff falls below 10 with the timer that meets 1.5 ns at ff. The budget's pair term (1.4 mV) assumes a cancel that converges, and at ss it does not.

## Attribution
The offset attribution record (`make offset-attribution` on commit 1c78b80, schematic core, eight samples) puts the whole at 0.9 mV at tt, 4.8 mV at ss and 2.2 mV at sf with cancellation on. At ss the pair alone gives 5.8 mV against 8.3 mV bypassed, so the cancel removes only about a third of the pair's offset there, and the cross switches give 1.6 mV in both modes. Every other group is under 0.5 mV. The extracted core gives more than the schematic. Its gate and drain wiring adds to the capacitance that each diode must discharge, which is the likely cause, but no run has separated it.

## Status
The figures above were taken at the offset testbench's old 100 ps step. At its 25 ps step (note on the time step of the offset testbench) the CI run of commit 49d6381, with attempt 3 kept, gave 3.3 mV at tt, 7.7 mV at ss, 2.0 mV at ff, 5.5 mV at sf and 2.6 mV at fs with cancellation on, and 8.2 to 8.8 mV bypassed, on 30 samples of the extracted core. Not met at ss and sf, and above the 2.2 mV budget at tt and fs. A cancel that stores each device's VGS at the current of the decision, by feeding each diode from a current source while the bounded tail is on, would converge from either side and would also store the pair's current-factor and body-effect mismatch. The plan rejected a current-biased cancel (its finding 26) on runs in which SAE still raced XE, so that change needs a reading of its own before it is built.
