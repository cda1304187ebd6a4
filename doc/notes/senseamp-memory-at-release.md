# Memory of the previous read at release

## Symptom
On the extracted core the core delay testbench (two reads of opposite data at 200 MHz, 30 mV split) left 3 to 15 mV of split on the bitlines at release, against the residual row's 0.5 mV, and the read at ss took 1.81 ns. With no mismatch in the netlist the gate nodes ended the cancel 50 to 180 mV apart.

## Cause
The diodes can only pull a gate node down. A gate that starts the cancel below its final level stays there, and the other side settles alone, so the pair stores the previous read. Three things left the halves unequal when OC closed. The cross switches stayed closed and the footer on until the clock fell, so the losing drain ended near 0.1 V and the losing bitline near 0.3 V. The drain preset (PS_B low for about 0.25 ns at tt, a minimum PMOS) lifted the losing drain only to about 0.7 V while the other sat at 1.8 V. The bitlines were still rising through CL when OC closed.

## Attempts
Each figure is from the core delay testbench on the extracted core, run at the five corners in a development harness (the signoff decks of core_delay copied with signoff's start-up file, the change applied to the deck and the extracted netlist), as tt / ss / ff / sf / fs. The row before and attempts 1 to 4 ran on the extracted core of commit 34f658f, attempts 5 to 9 on that of commit 7405438.

| Attempt | Change | Sense delay (ns) | Residual (mV) | Gain at LAT |
|---|---|---|---|---|
| before | | 1.41 / 1.81 / 1.27 / 1.51 / 1.52 | 3.4 / 15.1 / 3.6 / 7.6 / 3.6 | 20 / 7.4 / 18 / 8.1 / 23 |
| 1 | cross switches open at LAT | 1.42 / 1.99 / 1.27 / 1.54 / 1.52 | 2.7 / 11.6 / 3.7 / 5.4 / 2.9 | 15 / 1.6 / 17 / 3.3 / 19 |
| 2 | 1 with preset PMOS 3x, OC gate PMOS 3x, precharge 2x and equalizer 2x | 1.43 / 1.80 / 1.30 / 1.52 / 1.53 | 2.0 / 2.0 / 2.3 / 1.2 / 2.0 | 15 / 7.8 / 12 / 7.9 / 18 |
| 3 | 2 with the footer off at LAT and the cross switches closed while PS_B is low, so the precharge also lifts the drains | 1.43 / 1.81 / 1.29 / 1.53 / 1.53 | 2.2 / 2.2 / 2.3 / 1.0 / 2.2 | 18 / 12 / 12 / 10.4 / 20 |
| 4 | 3 with the cancel ramp's PMOS at l = 1.5 instead of 1.2, a longer preset | 1.45 / 2.74 / 1.23 / 2.09 / 1.49 | 0.7 / 1.0 / 0.3 / 1.5 / 0.5 | 10 / 6.8 / 8.1 / 3.9 / 13 |

| 5 | 3 with the footer at 2x (1.0/0.5, switch 0.84) and the ramp at l = 1.5 | 1.45 / 2.70 / 1.23 / 2.10 / 1.48 | 0.17 / 0.26 / 0.09 / 0.36 / 0.14 | 9.1 / 8.0 / 8.2 / 4.3 / 12 |
| 6 | 3 with the footer at 4x (2.0/0.5, switch 1.68) and the ramp at l = 1.35 | 1.41 / 1.77 / 1.21 / 1.70 / 1.46 | 0.28 / 1.8 / 0.12 / 0.73 / 0.28 | 6.7 / 17 / 6.2 / 4.9 / 9.4 |
| 7 | 6 with the tail at 5.04/0.6 | 1.49 / 1.85 / 1.25 / 1.99 / 1.51 | 0.43 / 1.9 / 0.16 / 1.0 / 0.42 | 8.9 / 25 / 7.3 / 6.5 / 12 |
| 8 | 6 with a regular-threshold footer | 1.43 / 1.77 / 1.22 / 1.98 / 1.46 | 0.46 / 1.1 / 0.19 / 0.85 / 0.40 | 10 / 19 / 8.2 / 5.1 / 12 |
| 9 | 6 with the LAT timer's long device at l = 2.5 | 1.52 / 1.90 / 1.32 / 1.83 / 1.57 | 0.33 / 2.0 / 0.14 / 0.88 / 0.32 | 9.9 / 23 / 8.6 / 7.5 / 13 |

A ramp of l = 1.8 without attempt 3's change failed the second read at ss and sf. Attempts 5 to 9 show the trade. Once the preset window is long enough for the drains to be equal when OC closes, the memory goes (residual 0.1 to 0.4 mV where the cancel finishes), and both reads of a pair regenerate alike. But the drains' 30 fF, preset to VDD, leave the gate nodes high, and in the time left the cancel ends with the gates near threshold only where it converges; there the pair starts its regeneration from a low overdrive, and the gain at LAT falls to 5 to 10. At sf and ss the long-channel ramp also takes the cancel time away. Attempt 4 shows that a longer preset removes most of the memory at tt, but the long-channel ramp grows so much at ss that the cancel left after it is too short. Attempt 3 is kept, with the faster output latch of the note on the core delay at ss, because it meets the delay at four corners and the gain at LAT at all five.

## With the causal sequence
Once the read sequence was made edge from edge and the tail bounded (note on the read sequence), the delay testbench gave a residual of 1.69 / 1.76 / 0.47 / 3.01 / 0.63 mV. The gate nodes no longer crash, but after a read the two gates start the cancel at different levels and are still discharging at release, at different rates, so each couples a different current through CL into its bitline while the precharge holds it. Attempts on that design, each in the same harness on the working tree of commit 76729b4:

| Attempt | Change | Residual (mV) | Gain at LAT at ff |
|---|---|---|---|
| 10 | equalizer at 1.68 um | 0.62 / 0.91 / 0.19 / 1.86 / 0.22 | 11.2 |
| 11 | equalizer at 3.36 um | 0.19 / 0.46 / 0.08 / 1.06 / 0.08 | 9.8 |
| 12 | 10 with the precharge PMOS at 3.36 um | 0.20 / read error / 0.09 / 0.74 / 0.21 | 10.1 (5.9 at tt) |

A larger equalizer or precharge is still partly on when the tail starts, which is now in the same gate level as PRE_B, so it also shorts the first part of the split. At 3.36 um the equalizer takes the gain at LAT at ff below 10, and the larger precharge took it to 5.9 at tt and lost a read at ss. Attempt 10 is kept.

## Status
Not met at tt, ss and sf (met at ff and fs). The CI run of commit 49d6381, with attempt 10 kept, gave 0.62, 0.91, 0.19, 1.90 and 0.22 mV at tt, ss, ff, sf and fs. The residual comes from gates that have not converged at release, so it goes with the cancel at the slow corners (note on offset after a single cancel).
