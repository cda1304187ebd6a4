# Reads that depended on the access before

## Symptom
With no mismatch, the split that made a read return 1 depended on the access before it. At tt it was -63 mV after a write of 0, +47 mV after a write of 1, +15 mV after a read of 0 and -13 mV after a read of 1, so a 30 mV split read wrong after a write. The column testbench, extended with reads of the same data back to back (even rows, then odd rows) and with each row read straight after its write, gave 4 wrong reads of 16 at tt and 8 of 16 at ss in the back-to-back pass, where DOUT toggled at every read whatever the cell held. On 30 fixed-seed samples of the extracted core at tt, the offset of a read that followed a write and a read of a cell had a sigma of 13.6 mV and a mean of -13.3 mV, against 3.1 mV for the same samples after two idle cycles.

None of the earlier testbenches showed it. The column testbench read data that alternated from read to read, the delay testbench alternated the sign of its split, and the offset testbench measured the first read after power-up with BYP held high through the first access. In each case the lean left by the access before was exactly what the next read needed.

## Cause
The cancel is a self-discharge of each diode-connected device into S, and it does not converge in the 2.5 ns low phase. At tt the gates fall about 0.1 to 0.2 V from their start, at ss only 20 to 40 mV. Whatever the two gate nodes and drains hold when OC closes is therefore largely kept at release, and a diode can only pull its gate down, never lift it.

Development runs (a testbench written with the header of benches/make_benches.py that reads +30 and -30 mV in any order and after writes with no row selected, saving the amplifier's internal nodes, run by `signoff sim` on the extracted core of commit 165891e) showed two ways in which the halves started the cancel unequal:

- After a read, the losing drain had not been restored when OC closed. The cancel ramp ran from CLK, while the precharge starts from `clk_n`, one minimum inverter driving about 20 fF after CLK. At tt PRE_B fell 0.35 ns after CLK, the cross switches opened before the losing bitline was back at VDD, and PS_B was a runt that fell only to 0.75 to 0.9 V. The losing drain sat at 1.42 V against 1.65 V on the other side when OC closed, so its gate shared down to a lower level. GL - GR at release was -17.4 mV after a read of +30 mV and +12.5 mV after a read of -30 mV.
- After a write, the written-low gate starts the precharge at VSS, tied to its bitline by the write bypass. CL couples only about three quarters of the bitline's rise, and the minimum bypass PMOS could not supply the rest in the window, so that gate lagged its bitline by about 0.1 V when OC closed and ended the cancel 11 to 13 mV away from the other.

## Fix
Every cancel now starts from the same state:

- The bypass switches close in every access when PS_B falls, and open once OC is high, so each gate follows its own bitline while the precharge and equalizer restore both to VDD. Their PMOS halves are 1.68/0.15, four times the minimum, so a gate written to VSS reaches its bitline before the cancel at ss.
- The cancel ramp starts when PRE_B falls, not at the clock fall, so the bitlines, drains and gates are restored before XE opens. The ramp's long PMOS is 0.42/0.9.
- The clock inverter is 0.84/1.68, so the precharge starts about 0.18 ns after the fall at tt instead of 0.35 ns.

The gate difference at release in the same development runs, with no mismatch, as tt / ss / ff / sf / fs (after: the circuit as kept, attempt 10 below):

| Case | Before | After |
|---|---|---|
| spread over reads of +30 and -30 mV in any order (mV) | 29.8 at tt | 0.04 / 0.13 / 0.00 / 0.11 / 0.01 |
| read after a write of 0, and of 1 (mV) | +12.6 and -12.4 at tt | 0.06, 0.17 / -0.16, 0.55 / 0.14, 0.07 / -0.06, 0.36 / 0.17, 0.05 |

| Attempt | Change | Result |
|---|---|---|
| 1 | bypass also closed while PS_B is low | no change, because PS_B was a runt and the drains, not the gates, were unequal |
| 2 | 1 with the ramp started by PRE_B | reads no longer depend on the read before (0.02 mV spread at tt); a write still leaves 11 mV |
| 3 | 2 with the bypass PMOS at 1.68 um | 0.1 to 0.2 mV after writes at tt, but the read at ss failed in the delay testbench, because the cancel now started 0.35 ns later |
| 4 | 3 with the clock inverter at 0.84/1.68, the ramp at 0.42/0.9 and the bypass opened at the cancel rather than at OC | the read at ss works again, but a write leaves 7.2 mV at ss, where the bitline's rise after a write is still finishing when the bypass opens |
| 5 | 4 with the bypass held until OC is high again | kept, and the base of the attempts below: at most 0.55 mV after a write, at ss |

## Sense delay without the lean
With the lean gone, the delay testbench's reads no longer get the 14 to 17 mV that the previous read of the opposite data left in their favour at tt, and more at ss. On the circuit of attempt 5 the sense delay was 1.54 / 1.98 / 1.35 / 1.61 / 1.61 ns and the gain at LAT 10.7 / 10.5 / 12.6 / 13.1 / 15.5, against 1.45 / 1.80 / 1.31 / 1.49 / 1.55 ns before. The time went on a slow LAT (10% to 90% in 0.4 ns at tt, because the timer node ramps slowly into an inverter loaded by the latch's foot and its wiring) and on the falling DOUT, which came 0.2 ns after DATA_B because a sagging QB left the set-reset stage's low-threshold PMOS partly on against its 1.26 um NMOS stack. Each attempt below was run with `signoff sim signoff/glasense.toml delay` at the five corners in copies of the working tree:

| Attempt | Change | Sense delay (ns) | Least gain at LAT |
|---|---|---|---|
| 6 | the timer drives a light inverter, and a NAND with CLK and a large inverter drive LAT; timer 0.42/2.8 | 1.50 / 1.95 / 1.33 / 1.60 / 1.57 | 9.9 at tt |
| 7 | 6 with the set-reset stage's NMOS stacks at 2.52 um | 1.45 / 1.88 / 1.28 / 1.57 / 1.49 | 9.9 at tt |
| 8 | 7 with the timer at 0.42/2.85 and the OC and XE_B inverters' NMOS at 1.68 um | 1.43 / 1.84 / 1.26 / 1.56 / 1.46 | 10.1 at tt |
| 9 | 8 with only the stacks' upper devices at 2.52 um, and again with the low-threshold PMOS at 5.04/0.35 | 1.47 to 1.48 at tt, 1.59 to 1.60 at sf | 10.1 |
| 10 | 8 with the LAT inverter's NMOS at 3.36 um, its NAND's PMOS at 1.68 um and the timer at 0.42/2.65 | 1.44 / 1.87 / 1.26 / 1.57 / 1.47 | 10.4 at tt |

Attempt 10 is kept. Its faster LAT fall also answers the reading of this change (finding C4 of the design review): LAT must be below an NMOS threshold before PRE_B has fallen a PMOS threshold at the clock fall, or a rising bitline can pull the output latch over. In development runs of attempt 8 LAT came 64 to 90 ps after PRE_B, and 360 ps after it at tt in the circuit before this change. With attempt 10 it comes 9 ps (ff) to 25 ps (ss) before.

## Cell reads at ss
With attempt 10 the column testbench as it stood before reads of equal data were added (48 reads of alternating data) gave 24 wrong reads at ss, and the circuit of attempt 5 one. The read wordline's pulse, three gates from WLE's rise to its fall, let the row's wordline reach only 0.9 V at ss, so the cell moved its bitline by a few tens of millivolts while the tail, on since SAE, pulled both bitlines toward 1.1 V. The lean of the access before had made up the difference in the earlier column testbench, whose reads alternate. Two inverters now delay WLE into the stop node, so the pulse is five gates wide. Column testbench at ss in copies of the working tree:

| Attempt | Change | Errors at ss (all passes) | Lowest bitline at ss (V) |
|---|---|---|---|
| 11 | two delay inverters before the stop | 0, and 0 at tt, ff, sf and fs | 0.43 |
| 12 | four delay inverters | 23: the bitlines fell to 0.4 and 0.9 V, and the output latch, whose inputs sit on them, had not decided when LAT fell at the clock fall | 0.35 |

Attempt 11 is kept. The longer pulse takes the losing bitline lower at tt (0.24 V against 0.32 V before), which costs read energy (signoff/pending, bitline_swing and energy_read).

## First read after a long clock low
The clock held low for 1 us after two reads, then reads of +30, -30 mV (a copy of the delay testbench with the pause inserted and no row selected, development runs at the five corners on the tree of commit 165891e and of commit 4618cbd). Both gate nodes ended the pause at their diode level, 0.89 V at tt, 1.10 V at ss, 0.85 to 0.88 V at ff, 0.94 V at sf and 0.96 to 0.99 V at fs, in both circuits.

| Read | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| first after the pause, before (ns) | 1.42 | 1.72 | 1.27 | 1.46 | 1.47 |
| second after the pause, before (ns) | 1.49 | 1.84 | 1.38 | 1.53 | 1.60 |
| first after the pause, after (ns) | 1.42 | 1.76 | 1.27 | 1.52 | 1.46 |
| second after the pause, after (ns) | 1.42 | 1.86 | 1.26 | 1.54 | 1.46 |
| gain at LAT of the first read, after | 2.2 | 4.9 | 2.5 | 3.0 | 3.1 |

The first read after the pause regenerates from gates at their diode level with little overdrive, so its gain at LAT is 2.2 to 4.9. It read the right value at every corner, but with so little gain the output latch's own offset (9.6 mV sigma for its input and cross pairs in that circuit, 12.8 mV since its input pair became low-threshold) is referred to the bitlines divided by only 2 to 5. Before the change the second read was also slow, because the pause had left the gates unequal for the next cancel.

## Output latch at ss near the flip point
On two mismatch samples at ss the offset testbench's flip point still moved with the access before: -9.8 mV after a read of 1 and -1.4 mV after a read of 0 (sample 1), -9.5 and -5.5 mV (sample 2), while at tt it moved by 0.3 mV and 0 mV (`signoff sim signoff/glasense.toml offset --corner tt,ss --samples 2` on the tree of commit 4618cbd). In sample 1, with -6 mV applied, the gate difference at release differed by 0.03 mV between the two histories and the split at LAT was -19.5 and -18.2 mV, so the first stage decided alike. At ss the bitlines sit near 1 V at LAT, the output latch's NMOS inputs barely conduct, and 0.5 ns after LAT Q and QB were still within 5 mV of each other, so the set-reset latch kept the value of the read before. With mismatch the same weakness lost whole cell reads: in both samples a read of a cell holding 0 left DOUT at 1.

The output latch's input pair is now low-threshold (nfet_01v8_lvt, same 2.52/0.2). In the same runs on the new layout (whose mismatch draws differ) the flip points after a read of 1 and of 0 agreed within 0.94 mV at ss, every cell read was right, and the delay testbench gave 1.38 / 1.77 / 1.23 / 1.50 / 1.43 ns, so the delay at sf is met again. The column testbench gave no error at ss, ff and sf. The kit gives the low-threshold NMOS a threshold mismatch of 5.46 mV um against 3.36 mV um, so the input pair's difference is 10.9 mV sigma instead of 6.8 mV, and with the cross pair the output latch's offset is 12.8 mV sigma, which a gain of 10.4 at LAT refers to the inputs as 1.2 mV rather than under 1 mV (signoff/pending, latch_offset_budget).

## Cost of the offset testbench
Repeating the write and the cell read before every read of a binary search, one ngspice run a read, took 100 to 200 s a sample with eight samples running at once, against 31 to 53 s for the first read after power-up, and would have put the CI run near an hour on 8 cores. The testbench now runs one transient a sample and stops after each measured read, whose DOUT sets the split of the next by alter, so each measured read costs one cell read and itself. The flip point after a read of 0 is first tried one step either side of the interval found after a read of 1, and searched in full only where DOUT does not flip between them. A sample then took 70 to 105 s with four running at once. In the CI run of commit dff0a21 the second search's check of the cell reads also read the last access, whose DOUT no run reaches, so every sample that needed that search (16 at ss, 8 at sf) gave no figure. The check now stops at the search's last measured read, and the last access is idle.

## Cell reads with mismatch at ss and sf
In the CI run of commit 3490ba8 the offset testbench's read of the cell after its write of 0 returned 1 in 8 of the 30 samples at ss and 8 at sf, so those samples gave no figure. In sample 7 at ss (rerun from that run's deck with the cell, SAE and the wordline saved) the write of 0 flipped the cell, and in the cell read SAE rose 0.6 ns before the row's wordline, which reached only 1.45 V. By the time the cell pulled BL, the pair had already split the bitlines the other way on its own offset, and BLB ended at 0.6 V against 0.78 V on BL. Reads of 1 in the same samples were right. The tail starts in the same gate level as PRE_B and the wordline two gates later, so the cell has to beat the pair's offset-driven regeneration, and at ss and sf it does not in about a quarter of the samples. The column testbench has no mismatch and passes. The note on cell reads of mismatch samples gives the fix.

## Status
Reads no longer depend on the access before through the cancel at any corner. The column testbench reads equal data back to back and each row straight after its write with no error at any corner, and in the offset testbench's samples the flip points after a read of 1 and after a read of 0 agree within 0.47 mV at tt, ff, sf and fs and within 0.94 mV at ss (CI run of commit 3490ba8). The sense delay is met at tt, ff, sf and fs and missed at ss (signoff/pending, sense_delay). The offset of every read is now the offset of one cancel from VDD, which at ss and sf stores little of the pair's threshold difference (note on offset after a single cancel), and their figures are in signoff/pending.
