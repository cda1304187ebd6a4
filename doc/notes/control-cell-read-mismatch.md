# Cell reads of mismatch samples

## Symptom
With fixed-seed mismatch on the whole column, cell reads failed at ss and sf. The column_mismatch testbench writes rows 0 and 1, reads each straight back and then reads them in consecutive cycles, once with each data pattern (16 reads a sample). On the circuit of commit cac5481, 5 of 10 samples at ss (3, 5, 7, 8 and 9) and 3 of 10 at sf (7, 8 and 9) read 4 to 8 of the 16 reads wrong, while tt, ff and fs read every read right. The least split at LAT in favour of the data was -173 to +112 mV at ss. The offset testbench had shown the same fault as a cell read that returned the wrong data in 8 of 30 samples at ss and at sf (CI run of commit 3490ba8), and those samples gave no offset.

## Cause
On sample 3 at ss, in the read of a 1 straight after its write (the deck of that run rerun with the control nets saved, times from OC falling through VDD/2), SAE passed VDD/2 at 0.42 ns, PRE_B at 0.50 ns, WLE at 0.93 ns and the selected wordline only at 1.09 ns, peaking at 1.42 V. The wordline enable was made from PRE_B through a minimum NAND3 and a NOR3 whose three series PMOS drove the sixteen row drivers, so it took 0.44 ns to reach WLE. For the 0.6 ns between the precharge turning off and the wordline, the pair regenerated its own residual offset with no signal from the cell, and BL - BLB was -38 mV when the wordline passed VDD/2. The cell turned the split round to only +22 mV at LAT (1.31 ns), with both bitlines near 0.9 V, where the output latch's NMOS inputs barely conduct at ss, and DOUT kept the previous read's 0 to the end of the access.

These runs reproduce only with signoff's start-up file (`set ngbehavior=hsa` among others, in the folder that SPICE_USERINIT_DIR names). A deck rerun by hand without it draws other mismatch values and read every read of sample 3 right.

## Fix
The wordline enable is made from OC_B, which rises once the offset switches have opened: wle_n = NAND3(OC_B, CLK, row_sel). The wordline is then up while the precharge and equalizer still hold the bitlines together, so the cell cannot move them before the cancel has ended, and its split starts at full cell current as the precharge turns off, which is also when the pair can first regenerate. WLE is a NOR2 of wle_n and a wordline end, NAND2(lat_n, wordline_stop_n), so LAT no longer drives a large series PMOS. The stop's pull-down also waits for PRE_B, because with BYP high OC_B stays high and the wordline of a bypassed read rises with the clock. Without that, the bypassed read's wordline fell 0.30 ns after the rise at ff, before PRE_B passed VDD/2 at 0.33 ns. The LAT timer's long NMOS went from 2.65 to 2.7 um to bring the gain at LAT at tt back above 10.4.

Two rows of the column testbench now hold the order at every corner: wordline_lead (the selected wordline rises through VDD/2 before PRE_B does) and wordline_overlap (it falls after PRE_B has risen).

Times in ns from OC falling through VDD/2, mismatch sample 1 of the column_mismatch testbench, read of a 1 after its write, with the circuit of attempt 5 below (its `signoff sim` decks rerun with the control nets saved), before the stop waited for PRE_B:

| Corner | OC_B | XE | wordline | SAE | PRE_B | wordline falls | LAT |
|---|---|---|---|---|---|---|---|
| tt | 0.06 | 0.10 | 0.24 | 0.27 | 0.32 | 0.46 | 1.00 |
| ss | 0.11 | 0.18 | 0.40 | 0.42 | 0.47 | 0.71 | 1.30 |
| ff | 0.05 | 0.08 | 0.18 | 0.22 | 0.26 | 0.34 | 0.89 |
| sf | 0.12 | 0.19 | 0.35 | 0.39 | 0.46 | 0.64 | 1.08 |
| fs | 0.05 | 0.09 | 0.22 | 0.25 | 0.29 | 0.43 | 1.08 |

## Attempts
Each attempt was run with `signoff sim signoff/glasense.toml column_mismatch --corner ss --samples 10` and the delay testbench at the corners named, on the working tree after commit 0dde0e4. The least split is the least over the 16 reads and 10 samples of the split at LAT in favour of the data.

| Attempt | Change | Wrong reads (samples) | Least split at ss (mV) | Sense delay (ns) |
|---|---|---|---|---|
| 1 | wle_n = NOT((XE or PRE_B) and CLK and row_sel), the NOR3 as before | 0 of 10 | 290 | not run |
| 2 | 1 with wle_n next to the NOR3's output and its PMOS at 5.04 um | 0 of 10 | 497 | 1.40 at tt, 1.53 at sf |
| 3 | wle_n = NAND3(OC_B, CLK, row_sel), the NOR3 of 2 | 0 of 10 | 937 | 1.38 at tt, 1.77 at ss, 1.502 at sf |
| 4 | 3 with WLE = NOR2(wordline end, wle_n), the end a minimum NAND2(lat_n, wordline_stop_n) | 0 of 10 | 1174 | 1.36 at tt, 1.75 at ss, 1.48 at sf |
| 5 | 4 with the end NAND2 at 0.84/1.68 and the NOR2's NMOS at 1.68 um | 0 of 50 (every corner) | 981 | 1.22 at ff, 1.42 at fs |
| 6 | 5 with the stop's pull-down waiting for PRE_B | 0 of 20 (ss and sf) | 1081 | 1.36 / 1.75 / 1.22 / 1.48 / 1.42, gain at LAT 10.05 at tt |
| 7 | 6 with the LAT timer's long NMOS at 2.7 um | 0 of 50 (every corner) | 1089 | 1.37 / 1.76 / 1.23 / 1.49 / 1.43, gain at LAT 10.50 at tt |

Attempts 1 and 2 loaded XE, the start of the chain to the tail, with the new gate, and LAT with the NOR3's 5.04 um PMOS. Together they cost 38 ps at sf, where the sense delay had been met at 1.497 ns. Attempt 3 took the load off XE and attempt 4 off LAT. In attempt 4 the minimum end gates let the wordline stay up 0.63 ns at ss, and attempt 5 ends it after 0.31 ns. Attempt 7 is kept.

## Listed misses before and after
Before is the CI run of commit 3490ba8, after is the CI run of commit 8402ee0, whose circuits are those of commit ff82a4b.

| Figure | Before | After |
|---|---|---|
| offset sigma with cancellation at ss (mV) | 5.36 on 22 samples, 8 giving no figure | 9.61 on 30 |
| offset sigma with cancellation at sf (mV) | 3.71 on 22 samples, 8 giving no figure | 6.64 on 30 |
| sense delay at ss (ns) | 1.77 | 1.76 |
| read energy at tt (pJ) | 1.87 | 1.94 |
| worst injection error (%) | 23.9 to 104.4 | 24.5 to 104.4 |

The two offset figures come from different samples. The control block's new devices shift every later device's mismatch draws, so the 30 samples of the second run are not those of the first, and its sigmas are larger at every corner (4.12 against 2.86 mV at tt, 11.9 against 10.0 mV bypassed). On the same draws, eight samples at tt of a copy of the new circuit with the wordline made from PRE_B again gave the same flip points as the new circuit in seven samples and one step (0.31 mV) apart in the eighth (`signoff sim signoff/glasense.toml offset --corner tt --samples 8` in two copies of the tree of commit ff82a4b, each with an unloaded inverter added so that the draws match). With no mismatch both circuits gave -1.09 mV with cancellation and -4.8 mV bypassed at tt. The larger sigmas therefore come from the new set of samples, not from the change.

The read energy at tt rose by 0.07 pJ: 0.04 pJ in the control block, whose wordline gates are larger, and about 0.01 pJ each in the wordline and in the precharge and amplifier. The losing bitline of a cell read now falls to about 0 V (-0.04 to 0.06 V over the corners in the column testbench of that run), against 0.24 to 0.40 V before, because the cell pulls it from the precharge's release and the pair, whose tail is not bounded, goes on pulling it through the cross switch until LAT.

## Run time
The CI runs of commits ff82a4b, 8402ee0 and f057902, with the same circuits, took 243.7, 172.1 and 311.6 user minutes (the first ran the mismatch cell-read row at tt alone, the other two at all five corners), against 201.4 in the CI run of commit 3490ba8. In these runs every offset sample reached the end of its searches, and 8 samples at ss needed the second search after a read of 0. A 50 ps step limit in the offset testbench saved 4 to 20% of a sample's time and left the split outside its window in two of three samples (ss sample 8 and tt sample 3 of the run of commit ff82a4b), so the step stays at 25 ps (signoff/pending, ci_time).
