# glasense datasheet

glasense is one SRAM column for SKY130 at 1.8 V: sixteen 6T cells with their wordline drivers, a write driver, a PMOS precharge and equalizer, an NMOS cross-coupled sense amplifier whose threshold mismatch is stored on series MIM capacitors, a CVSL output latch with a set-reset stage, a capacitive margin injector and a control block that makes every phase from the clock. The offset cancellation lets a small bitline split read reliably. The margin injector adds a known split of up to 30 mV of either sign in 2 mV steps, so that a production tester can measure each column's offset with the margin search (rtl/margin_search.sv).

This datasheet gives what you need to integrate the column. It states which figures meet the specification and which do not. Where a figure misses, the miss is listed in signoff/pending with its reason, and the design notes in doc/notes give the attempts made.

## Figures and their sources

Unless a table says otherwise, the figures come from one run of `bash .ci/run` in a fresh clone of commit 8402ee0, which ran `signoff run` on signoff/glasense.toml and signoff/core.toml at the five corners below. The plots were drawn from that run's results by doc/plots.py, except the layout, which `make layout` draws. Each figure says where it comes from:

| Source | Meaning |
|---|---|
| extracted | the drawn core (precharge, amplifier, output latch and injector), extracted by Magic with its wiring capacitance, inside the column, whose control block, cells, row drivers and write driver are schematics with estimated wire loads |
| schematic | the schematic amplifier and precharge (only the cancel loop's phase margin) |
| model | the Python model (glasense/model.py), with its parameters from block simulations at the same corner |
| logic | the SystemVerilog margin search in Icarus or through the OpenROAD flow |

| Corner | Transistors | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 | 27 | typical |
| ss | slow | 1.62 | -40 | high |
| ff | fast | 1.98 | 105 | low |
| sf | slow NMOS, fast PMOS | 1.62 | -40 | typical |
| fs | fast NMOS, slow PMOS | 1.98 | 105 | typical |

## Block diagram

```
          RS[15:0]            CLK RD WR BYP TM
             |                       |
     +-------v-------+        +------v------+
     | row drivers   |<-WLE---|   control   |--PRE_B PS_B OC XE TW SAE INJE LAT WE BYE
     +-------+-------+        +-------------+           |
             | WL[15:0]                                  |
     +-------v-------+                                   v
     | 16 6T cells   |====BL/BLB=====+=====> precharge, sense amplifier (CL, CR),
     +---------------+       ^             output latch ---> DOUT
                             |             margin injector <--- SIGN MAG[3:0] INJ
                      write driver <--- D
```

![drawn core](layout.png)

## Pins

| Pin | Direction | Use |
|---|---|---|
| CLK | in | 200 MHz clock, the high phase is the access |
| RD, WR | in | read or write access, both low is an idle access |
| RS[15:0] | in | row selects, one high in a read or write |
| D | in | write data |
| DOUT | out | read data, valid from LAT of a read until LAT of the next read |
| TM | in | margin mode, connects both injector banks to the bitlines |
| SIGN, MAG[3:0] | in | injection code, sign and magnitude |
| INJ | in | injection level, 91.5 mV for 2 mV a code |
| BYP | in | bypasses offset cancellation |
| VDDA, VDDO, VDDW, VDDC | supply | precharge and amplifier, output latch, wordline, control |
| VDDM, VDDD, VDDI, VSS | supply | cells, write driver, injector, ground |

Drive every supply pin at the same voltage. They are separate only so that the testbenches can measure each group's share of the read energy.

## Operating conditions

| Parameter | Value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 105 C |
| clock | 200 MHz, 50% duty cycle, every testbench edge 50 ps |
| DOUT load | an inverter of 0.84/0.15 and 0.42/0.15 plus 5 fF |
| INJ | 91.5 mV through 200 Ohm, settled before the rise of CLK |
| input source impedance in the testbenches | 1 kOhm |

## Timing

An access is one clock cycle. Every step inside it is made from the net of an earlier step. The wordline and the cross switches both follow OC, and the rows wordline_lead and wordline_overlap hold the wordline's rise before PRE_B's and its fall after it at every corner:

| Step | Starts on | Action |
|---|---|---|
| end | CLK falls | LAT, SAE, TW, WLE, WE and INJE fall, and the cross switches stay closed after a read or close after a write |
| precharge | the fall plus two gates | PRE_B and PS_B fall, the precharge lifts the drains through the cross switches, and the bypass switches tie each gate node to its own bitline |
| cancel | the trip of a ramp started by PRE_B | PS_B rises and the cross switches open, then the offset switches close and TW turns the footer on, so each pair device stores its threshold, and the bypass switches open once the offset switches have closed (with BYP high they stay closed) |
| release | CLK rises, two gates later | the offset switches open (OC falls, then OC_B rises) |
| wordline | OC_B high | the selected wordline rises (read or write), while the precharge still holds the bitlines; with BYP high OC_B stays high and the wordline rises with the clock |
| close loop | OC low | the cross switches close (XE rises, then XE_B falls) |
| sense and tail | XE_B low | PRE_B and SAE rise in the same gate level, then WE (write) and INJE (margin mode) rise; in margin mode SAE also waits for INJE |
| wordline end | five gates after the wordline's rise, and PRE_B high (read) | the read wordline falls |
| latch | the LAT timer, started by SAE | LAT rises, the output latch captures the split, and SAE and the footer turn off; LAT falls two gates after the clock fall, before the precharge turns on |

Because both gate nodes and both drains are restored to VDD before every cancel, a read does not depend on the access before it. The column testbench reads equal data back to back and each row in the cycle after its write at every corner.

RD, WR, RS, D, TM, SIGN, MAG and BYP may change only while CLK is low, from 0.3 ns after the fall until 1.0 ns before the rise. The column testbenches change them 0.5 ns after the fall, and the margin search co-simulation lets TM, RD, SIGN and MAG settle 1.012 to 1.047 ns before the rise at every corner (search testbench, see the margin test below). No testbench changes an input less than 0.5 ns after the fall, so the 0.3 ns hold is a design figure (two control gates at ss) that has not been simulated.

DOUT is valid from LAT of a read until LAT of the next read, and holds through idle and write accesses. The sense delay below is measured from release (OC falling through VDD/2) to 90% of the DOUT swing.

The longest clock low phase simulated is 10 us. The long_low testbench (`signoff sim signoff/glasense.toml long_low --corner C` on commit 3490ba8, outside CI) holds CLK low for 10 us between margin reads at codes +15 and -15, and every read before and after the pause latched the right value at all five corners. DOUT held through the pause. At the end of the pause both gate nodes had settled at the same level, 0.70 V at tt, 0.95 V at ss, 0.88 V at ff, 0.79 V at sf and 0.98 V at fs. After such a pause the first read starts from gates at their diode level with little overdrive: in development runs with a 1 us pause and reads of 30 mV at the normal load (note on reads that depended on the access before, on the circuits of commit 4618cbd, whose output latch had regular-threshold inputs) the first read after the pause took 1.42, 1.76, 1.27, 1.52 and 1.46 ns at tt, ss, ff, sf and fs with a gain at LAT of only 2.2 to 4.9, so the output latch's own offset is divided by that little, and the second read after the pause took its normal time.

## Electrical characteristics

| Figure | Limit | tt | ss | ff | sf | fs | Source |
|---|---|---|---|---|---|---|---|
| checkerboard write and read errors at 200 MHz, equal data back to back and reads straight after writes included (bits) | 0 | 0 | 0 | 0 | 0 | 0 | extracted |
| wrong cell reads on 10 mismatch samples, rows 0 and 1 written, read straight back and read back to back (bits) | 0 | 0 | 0 | 0 | 0 | 0 | extracted |
| sense delay, 30 mV split (ns) | at most 1.5 | 1.37 | **1.76** | 1.23 | 1.49 | 1.43 | extracted |
| read energy (pJ) | at most 0.4 at tt | **1.94** | 1.45 | 2.62 | 1.44 | 2.64 | extracted |
| offset sigma, cancellation on, 30 samples (mV) | at most 4 | **4.12** | **9.61** | 2.47 | **6.64** | 3.24 | extracted |
| offset sigma, cancellation bypassed, 30 samples (mV) | reported | 11.92 | 11.06 | 12.28 | 11.51 | 12.01 | extracted |
| worst injection error of a nonzero code (%) | at most 15 | **89.7** | **104.4** | **26.7** | **102.7** | **24.5** | extracted |
| gain of the first stage at LAT | at least 10 | 10.5 | 12.6 | 12.1 | 14.2 | 14.9 | extracted |
| time from XE_B falling to SAE rising, least over the reads (ns) | at least 0 | 0.075 | 0.098 | 0.068 | 0.099 | 0.069 | extracted |
| time from the selected wordline rising to PRE_B rising, least over the reads (ns) | at least 0 | 0.075 | 0.071 | 0.080 | 0.054 | 0.067 | extracted |
| time from PRE_B rising to the selected wordline falling, least over the reads (ns) | at least 0 | 0.209 | 0.343 | 0.154 | 0.245 | 0.204 | extracted |
| bitline split left at release after a read of the opposite data (mV) | at most 0.5 | 0.055 | 0.060 | 0.062 | 0.061 | 0.065 | extracted |
| lowest amplifier gate node over the checkerboard (V) | at least -0.3 | -0.0003 | 0.0000 | 0.0000 | -0.0009 | 0.0000 | extracted |
| lowest bitline in a read of the checkerboard (V) | reported | 0.002 | -0.001 | 0.000 | -0.041 | 0.057 | extracted |
| selected wordline after the access (V) | at most 0.1 | 0.025 | 0.015 | 0.031 | 0.016 | 0.024 | extracted |
| cancel loop phase margin (deg) | at least 45 | 104.3 | 91.6 | 111.5 | 97.5 | 108.4 | schematic |
| model sense delay against the extracted core (%) | at most 15 | 0.6 | 10.3 | 1.6 | 6.2 | 0.5 | model |
| flip code of the margin search, no mismatch (codes) | -1 to +1 | 0 | 0 | -1 | 0 | -1 | extracted, with the logic |

Figures in bold miss their limit. The read energy limit applies at tt, and the energy at the other corners is reported. The mismatch cell-read, gate-node, wordline, gain, access-order, residual and flip-code rows are the project's own. The lowest bitline has no row: the architecture asks the losing bitline of a cell read to stop above VDD/2, and it does not yet (signoff/pending, bitline_swing).

![sense delay and read energy by corner](delay_energy.png)

The column testbench of the same CI run split the read energy at tt (1.94 pJ in all) into 1.24 pJ of control, 0.30 pJ of precharge and amplifier, 0.28 pJ of output latch and 0.11 pJ of wordline. It misses the 0.4 pJ limit by more than four times, mostly because a cell read pulls a bitline far down before LAT, the drains are preset and the bypass switches close in every cycle, and the clock, OC, XE_B and LAT drivers are sized for speed (notes on control read energy and on reads that depended on the access before).

## Offset

At the normal load (TM low) the split is applied through two 1 fF testbench capacitors and calibrated in the same run, and a binary search finds the split at which DOUT flips. A cell is written, and every measured read follows a read of that cell in the cycle before. The flip point is found after reads of 1 and again after reads of 0, and the offset of a sample is the one of the two further from zero, with its sign. Their difference is printed as history_mv. The bypassed search has BYP high, each read again following a read of 1. Each of the 30 fixed-seed mismatch samples at each corner is one such run.

![offset with cancellation on and bypassed](offset.png)

With cancellation on the offset sigma is 2.5 and 3.2 mV at ff and fs, within the 4 mV limit, and 4.1, 9.6 and 6.6 mV at tt, ss and sf, where the limit is missed. Bypassed it is 11.1 to 12.3 mV. The flip points after a read of 1 and after a read of 0 agree within 0.47 mV in every sample at tt, ff, sf and fs, and differ by at most 0.94 mV at ss. Every sample at every corner gave a figure, because every read of the written cell returned its data. These 30 samples are not those of earlier runs: the control block's devices changed, which shifts the mismatch draws of every later device. On the same draws the flip points with the read wordline made from PRE_B, as before, were the same (note on cell reads of mismatch samples).

The read wordline rises one gate after release, so the cell pulls its bitline before the precharge turns off and before the pair can regenerate on its own offset. On 10 mismatch samples at each corner every cell read of rows 0 and 1 is right, straight after its write and back to back, with at least 1.09 V at LAT in favour of the data at ss (column_mismatch testbench). At ss, -40 C and 1.62 V the footer's VGS and the pair's VGS add up to within about 60 mV of VDD, so the gate nodes barely move during the cancel and it stores little of the pair's threshold difference: the offset attribution record (`make offset-attribution` on commit 1c78b80, schematic core, eight samples) gives the pair alone 5.8 mV with cancellation against 8.3 mV bypassed at ss, and every group other than the pair and the cross switches under 0.5 mV (notes on offset after a single cancel and on memory at release).

The model gives the part of the offset that the cancellation itself leaves, from the threshold mismatch that CL/(CL + C_GL) does not store and the charge that the offset switches leave at release, and a noise estimate. The noise is an estimate from .noise at the first tail step, integrated over the regeneration, with kT/C of each gate node, because ngspice has no periodic noise analysis and its devices are silent in transient. It is not a simulated figure.

| Figure | tt | ss | ff | sf | fs | Source |
|---|---|---|---|---|---|---|
| residual offset after cancellation, sigma (mV) | 1.34 | 1.39 | 1.44 | 1.58 | 1.25 | model |
| read noise, estimate (mV rms) | 0.91 | 1.44 | 1.08 | 1.39 | 1.04 | model |
| CL/(CL + C_GL), the lower of the two reads | 0.73 | 0.71 | 0.71 | 0.68 | 0.75 | model, from the amplifier's small-signal run |

In margin mode (TM high) the injector's banks load the bitlines and the split comes from the injector at code +15, with INJ as the search variable. `make margin-record` on commit 98b383d (30 samples a corner, outside CI, on the extracted core) gave these figures. The fs corner comes from a second run of `make margin-record CORNERS=fs` on the same commit, because the first run was stopped during fs.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| offset sigma, cancellation on (mV) | 7.29 | 9.74 | 4.93 | 16.72 (28 of 30) | 5.49 |
| offset sigma, cancellation bypassed (mV) | 34.96 | 8.14 | 22.88 | 23.79 | 22.88 |
| sense delay, codes +15 and -15 (ns) | 1.32 | 1.64 | 1.19 | 1.37 | 1.42 |
| gain at LAT | 18.2 | 13.7 | 12.1 | 11.9 | 20.5 |

Two sf samples gave no figure, because their flip point lay beyond the search's 40 mV span. The bypassed figure at ss is smaller than the one with cancellation on because the injector's split at ss is far from its design value (88% error), so the calibration scales that corner's figures unreliably.

## Margin injector

![split against the injection code](injection.png)

Each code should land at code times 2 mV at the amplifier's bitlines. The split is measured in idle accesses with TM high, 1 ns after the rise of CLK. The worst code misses the 15% limit at every corner, by 9 to 12 points at ff and fs and by 75 to 89 points at tt, ss and sf. With the causal read sequence INJE rises from PRE_B, after the cross switches have closed: in the injection testbench at tt (`signoff sim signoff/glasense.toml inject --corner tt` on commit 49d6381, with INJE, PRE_B, XE and the bitlines saved) INJE passed 0.6 V 0.7 ns after the rise and reached 1.76 V only 0.95 ns after it, so the plates are still stepping when the split is read, and code +15 reads 4.2 mV. The other corners were not read. Reading the split at the time SAE rises in a margin read, with the plates settled before it, belongs to the injection work that follows (signoff/pending, inject_accuracy and margin_read_timing).

## Margin test

The margin search (rtl/margin_search.sv, described in the Margin search guide) measures one column's offset. It is clocked by CLK inverted, so its outputs change at the end of every access and hold through the next one.

1. Hold WR and every row select low and BYP at the mode you want to test, and set INJ to 91.5 mV.
2. Release the search's reset, wait two clock cycles, and raise start for one clock.
3. The search raises TM for one idle access, reads code +15, then code -15, then bisects the range with five more reads. Each read is followed by eight idle accesses with TM high, because each read leaves part of its split stored in the amplifier (note on the margin search biased by the previous read).
4. Read the result when done rises, at most 64 cycles (320 ns) after start.

| Result | Meaning |
|---|---|
| flipped = 1, flip code F | the offset lies between 2(F - 1) and 2F mV |
| flipped = 0, flip code +15 | the offset is above +30 mV |
| flipped = 0, flip code -15 | the offset is below -30 mV |

The offset is the split (BL - BLB) that the column needs to read 1. A binary search takes 7 reads where a linear sweep takes up to 31, which keeps the tester time and the transistor-level co-simulation short. Under read noise it lands within the noise band of the flip code rather than at its first crossing.

The figures in the next table come from the CI run of commit 3490ba8, whose logic, flow and search testbenches ran the search as committed in 81e3515.

| Figure | Value | Source |
|---|---|---|
| self-checking testbench failures, 200 random columns and the directed cases | 0 | logic, CI run |
| outputs unknown after reset, Icarus | 0 | logic, CI run |
| route violations, stock OpenROAD flow on sky130hd | 0 | logic, CI run |
| worst slack, slow corner (ss, -40 C, 1.60 V) with 5% derate | 0.080 ns | logic, CI run |
| worst slack, fast corner (ff, 100 C, 1.95 V) with 5% derate | 0.087 ns | logic, CI run |
| cells and their area | 226 cells, 2203 um2 (6752 um2 die) | logic, CI run |
| flip code on the column, no mismatch (tt, ss, ff, sf, fs) | 0, 0, -1, 0, -1 | extracted, with the logic, CI run |

`make flip-record` (commit 81e3515) ran the search on 10,000 behavioural columns with the model's figures at tt (offset sigma 1.38 mV, read noise 1.09 mV rms). 82 of them ended more than one code from their true flip code, all through read noise.

## Sense delay and the model

The model computes the sense delay as the control block's delay from release to the tail, plus the regeneration t = tau ln(G)/(A - 1), plus the delay from LAT to DOUT. Both control delays and the gain G at LAT come from the model's own run of the extracted core at the corner. Tau and A come from the admittance of half the latch, simulated at each read's operating points at the start of the regeneration (SAE at 90% of VDD), halfway to LAT and at LAT, and fitted with the pole that the cross switches add to the loop. The growth rate (A - 1)/tau, less the pole's share, is averaged over the three points by Simpson's rule, because the bitlines' common mode falls while the split grows (note on the model's regeneration rate).

![model sense delay against the extracted core](model_delay.png)

| Figure | tt | ss | ff | sf | fs | Source |
|---|---|---|---|---|---|---|
| sense delay, the model's own run (ns) | 1.37 | 1.77 | 1.23 | 1.48 | 1.43 | extracted |
| sense delay (ns) | 1.37 | 1.58 | 1.24 | 1.39 | 1.42 | model |
| worst error of the two reads (%) | 0.5 | 10.4 | 1.5 | 6.3 | 0.6 | model against extracted |

`make model-record` ran the model over 1.62, 1.8 and 1.98 V and -40, 27 and 105 C at each process corner (45 points, outside CI) on commit 7fa4f64, with the circuits of that commit and a model that took the loop at one bias point. Its table is the Model record, written by the script itself. That model stayed within 13.5% of the extracted core at every point. The record has not been rerun on the current circuits and model. The extracted core's sense delay reached 2.15 ns at ss, 105 C and 1.62 V, a crossing that no corner row covers, and the model's residual offset stayed between 1.15 and 1.67 mV.

## Area

| Block | Area |
|---|---|
| drawn core (precharge, amplifier, output latch, injector) | 2431.2 um2, 29.8 by 81.6 um (core.toml, extracted) |
| margin search, routed on sky130hd | 2203 um2 of cells in a 6752 um2 die |

The cells, row drivers, write driver and control block are schematics and have no layout.
