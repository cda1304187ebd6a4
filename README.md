# glasense

glasense is an offset-cancelled sense-amplifier column for SRAM on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 105 C). The column holds 16 6T cells with their wordline drivers, a PMOS precharge and equalizer, an NMOS cross-coupled sense amplifier whose threshold mismatch is stored on series cap_mim_m3_1 capacitors, a CVSL output latch with a set-reset stage, a capacitive margin injector for a production tester, an inverter-based write driver, and a control block that makes every phase from the clock. Every block is a hand-written SPICE subcircuit on sky130_fd_pr devices.

If you are integrating the column, read the glasense datasheet first. It gives the pins, timing, every figure at every corner and the margin test procedure.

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

## Results

The figures below were made by one run of `bash .ci/run` in a fresh clone of commit 8402ee0 on 2026-12-26, which ran `signoff run` on signoff/core.toml and signoff/glasense.toml at the five corners (tt, ss, ff, sf, fs). The table is signoff's spec/table.md from the glasense.toml run. Every analog row reads the extracted core (glasense_core with its wiring capacitance, parasitics "c") inside the column, whose control block, bit cells, row drivers and write driver are schematics. signoff writes "on the schematic" in its status column because those library cells have no layout. The one exception is the cancel loop's phase margin, whose testbench includes the schematic precharge and amplifier (see Testbenches). The model row compares the Python model with the extracted core, and the logic and flow rows judge the margin search. Both configurations ended in SIGNOFF OPEN, and every row missed is listed in signoff/pending with its reason. In that run the row of cell reads on mismatch samples read every read of its 50 samples right, with at least 1.09 V at LAT in favour of the data (at ss). The CI run of commit ff82a4b, with the same circuits, gave every other figure to the last digit, and ran that row at tt alone. The offset rows' samples are not those of earlier runs, because the control block's new devices shift every later device's mismatch draws. On the same draws the offset with the wordline made from PRE_B, as before, gave the same flip points in 7 of 8 samples at tt and one step (0.31 mV) apart in the eighth (development runs of `signoff sim`), so the larger sigmas come from the new set of samples, not from the change.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| column writes and reads a checkerboard and its inverse at 200 MHz, typical | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| column writes and reads a checkerboard and its inverse at 200 MHz, every corner | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| energy per read: precharge, amplifier, latch, wordline and control drivers | at most 0.4 | 1.9388 | pJ | tt | 1.9388 | 1.9388 | missed on the schematic |
| offset sigma with cancellation on, untrimmed | at most 4 | 9.611 | mV | ss, sigma of 30 samples | 2.4728 | 9.611 | missed on the schematic |
| offset sigma with cancellation on, stretch | at most 2.5 | 9.611 | mV | ss, sigma of 30 samples | 2.4728 | 9.611 | missed on the schematic (stretch) |
| offset sigma with cancellation bypassed, reported | no limit | 11.917 | mV | tt, sigma of 30 samples | 11.064 | 12.284 | measured on the schematic (stretch) |
| feedback release to 90% output swing, 30 mV split, nominal matching | at most 1.5 | 1.7561 | ns | ss | 1.2311 | 1.7561 | missed on the schematic |
| sense delay, stretch | at most 0.8 | 1.7561 | ns | ss | 1.2311 | 1.7561 | missed on the schematic (stretch) |
| phase margin of the offset-cancellation loop (each pair device diode-connected through its offset switch) at the operating point of the end of cancel | at least 45 | 91.629 | deg | ss | 91.629 | 111.51 | met on the schematic |
| worst error of a nonzero injection code against code times 2 mV, differential | at most 15 | 104.44 | % | ss | 24.471 | 104.44 | missed on the schematic |
| model sense delay against the extracted core | at most 15 | 10.307 | % | ss | 0.458 | 10.307 | met on the schematic |
| self-checking bench of the margin search against its model | at most 0 | 0 | errors | tt | 0 | 0 | met |
| outputs unknown after reset, Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| violations after the stock OpenROAD flow routes the margin search | at most 0 | 0 | violations | tt | 0 | 0 | met |
| worst setup or hold slack at the slow corner with 5% derate | at least 0 | 0.08 | ns | tt | 0.08 | 0.08 | met |
| worst setup or hold slack at the fast corner with 5% derate | at least 0 | 0.087 | ns | tt | 0.087 | 0.087 | met |
| wrong cell reads when rows 0 and 1 are written, read straight back and read in consecutive cycles, on fixed-seed mismatch samples of the whole column | at most 0 | 0 | bits | tt sample 1 | 0 | 0 | met on the schematic |
| highest selected wordline from 0.3 ns after the clock falls to the next rise | at most 0.1 | 0.031123 | V | ff | 0.015313 | 0.031123 | met on the schematic |
| time from the selected wordline rising through half of VDD to PRE_B rising through half of VDD, least over the column's reads, so the cell pulls before the precharge turns off and the pair can regenerate | at least 0 | 0.0539 | ns | sf | 0.0539 | 0.08 | met on the schematic |
| time from PRE_B rising through half of VDD to the selected wordline falling through half of VDD, least over the column's reads, so the cell still pulls once the precharge is off | at least 0 | 0.1536 | ns | ff | 0.1536 | 0.3433 | met on the schematic |
| lowest voltage on either amplifier gate node over the checkerboard | at least -0.3 | -0.00092203 | V | sf | -0.00092203 | 3.557e-21 | met on the schematic |
| gain of the first stage at LAT, which divides the output latch's offset (low-threshold input pair and cross pair of 2.52/0.2, 12.8 mV sigma together) before it reaches the inputs | at least 10 | 10.496 | V/V | tt | 10.496 | 14.934 | met on the schematic |
| flip code that the margin search finds on the column through d_cosim, INJ at 91.5 mV and no mismatch | at least -1, at most 1 | -1 | codes | ff | -1 | 0 | met on the schematic |
| time from XE_B falling to SAE rising, each through half of VDD, least over the reads | at least 0 | 0.0681 | ns | ff | 0.0681 | 0.09905 | met on the schematic |
| bitline split left at release after a read of the opposite data | at most 0.5 | 0.0653 | mV | fs | 0.055 | 0.0653 | met on the schematic |

The last nine rows are the project's own. The column must read rows 0 and 1 right, straight after their writes and back to back, on ten mismatch samples, the selected wordline must be released after the access, it must rise before PRE_B and fall after it in every read, the amplifier gate nodes must stay above -0.3 V so that the offset and bypass switches never forward-bias their junctions, the first stage's gain at LAT must be at least 10 (which refers 1.2 mV of the output latch's offset to the inputs, signoff/pending, latch_offset_budget), the margin search must find a flip code within one code of zero on the column with no mismatch, SAE must not rise before XE_B has fallen in any read of the delay testbench, and the bitline split left at release after a read of the opposite data must be at most 0.5 mV.

The same run gave these figures at each corner:

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| offset sigma, cancellation on (mV) | 4.12 | 9.61 | 2.47 | 6.64 | 3.24 |
| offset sigma, cancellation bypassed (mV) | 11.92 | 11.06 | 12.28 | 11.51 | 12.01 |
| largest difference of the flip points after a read of 1 and after a read of 0 (mV) | within 0.47 | 0.94 | within 0.47 | within 0.47 | within 0.47 |
| sense delay (ns) | 1.37 | 1.76 | 1.23 | 1.49 | 1.43 |
| sense delay of the core alone, core.toml (ns) | 1.37 | 1.76 | 1.23 | 1.49 | 1.43 |
| sense delay, model (ns) | 1.37 | 1.58 | 1.24 | 1.39 | 1.43 |
| model error against the extracted core (%) | 0.6 | 10.3 | 1.6 | 6.2 | 0.5 |
| residual offset, model (mV) | 1.34 | 1.39 | 1.44 | 1.58 | 1.25 |
| read noise, model estimate from .noise (mV rms) | 0.91 | 1.44 | 1.08 | 1.39 | 1.04 |
| gain at LAT | 10.5 | 12.6 | 12.1 | 14.2 | 14.9 |
| access order, XE_B to SAE (ns) | 0.075 | 0.098 | 0.068 | 0.099 | 0.069 |
| wordline rise before PRE_B, and its fall after PRE_B (ns) | 0.075, 0.209 | 0.071, 0.343 | 0.080, 0.154 | 0.054, 0.245 | 0.067, 0.204 |
| residual at release (mV) | 0.055 | 0.060 | 0.062 | 0.061 | 0.065 |
| injection worst error (%) | 89.7 | 104.4 | 26.7 | 102.7 | 24.5 |
| lowest gate node (V) | -0.0003 | 0.0000 | 0.0000 | -0.0009 | 0.0000 |
| lowest bitline in a column read (V) | 0.002 | -0.001 | 0.000 | -0.041 | 0.057 |
| cancel loop phase margin (deg) | 104.3 | 91.6 | 111.5 | 97.5 | 108.4 |
| read energy (pJ; the limit applies at tt) | 1.94 | 1.45 | 2.62 | 1.44 | 2.64 |
| margin search flip code on the column (codes) | 0 | 0 | -1 | 0 | -1 |

signoff/core.toml passed DRC, LVS, extraction and its two planted faults in that run, and its one row, core_sense_delay, gave the figures of the core-alone line above. The four planted faults of glasense.toml (the write driver, the LAT timer, SAE made from the release edge and the search's code step) were each caught by their rows. The column testbench of the same run read every pass, including the reads of equal data back to back and the reads straight after writes, with no error at any corner, and at tt split the read energy of 1.94 pJ into control 1.24 pJ, precharge and amplifier 0.30 pJ, output latch 0.28 pJ and wordline 0.11 pJ.

The glasense datasheet gives every figure with its source, the margin-mode record and the long clock low. The crossings of the specification's ranges are in the crossings record (Crossings of the specification's ranges), and the model over supply and temperature is in the Model record; neither record has been rerun on the current circuits.

### Run time

The CI run of commit 8402ee0 took 1488 s of wall time on 8 cores, 172.1 minutes of user CPU time and 2.6 minutes of system time, above the plan's 80 core-minute ceiling (signoff/pending, ci_time). The offset rows dominate: each of the 150 extracted offset samples is one ngspice transient of 38 accesses, or 57 where the flip point after a read of 0 needs its own search, at the testbench's 25 ps step limit, which the note on the time step of the offset testbench requires. On 2 cores this run's CPU time would take about 87 minutes. The CI runs of commits ff82a4b (the mismatch cell-read row at tt alone) and f057902, with the same circuits, took 2063 s and 2613 s, 243.7 and 311.6 user minutes, about 125 and 157 minutes on 2 cores, so the run time on this machine varies by up to 80% from run to run.

## Blocks

| Block | File | Contents |
|---|---|---|
| Bit cell | cells/glasense_bitcell.spice | 6T cell under logic rules, cell ratio 2 |
| Row driver | cells/glasense_rowdrv.spice | select inverter and a transmission gate from WLE to the wordline |
| Write driver | cells/glasense_wrdrv.spice | data inverters and NMOS pass devices on WE |
| Precharge | cells/glasense_precharge.spice | PMOS precharge and equalizer on PRE_B |
| Sense amplifier | cells/glasense_senseamp.spice | NMOS pair with CL and CR, offset, cross and bypass switches, drain preset, diode footer, low-threshold tail |
| Output latch | cells/glasense_outlatch.spice | regenerative CVSL stage on LAT and a NAND set-reset latch driving DOUT |
| Margin injector | cells/glasense_injector.spice | two binary banks of 3.3 fF MIM units, each switched from VSS to its own rail, which the sign sets to INJ or VSS |
| Control | cells/glasense_control.spice | every phase from CLK, RD, WR, BYP and TM, as small gate cells, with the cancel ramp and the LAT timer |
| Core | cells/glasense_core.spice | precharge, amplifier, output latch and injector |
| Column | cells/glasense_column.spice | 16 cells and row drivers, write driver, core and control, written by cells/make_column.py |
| Core layout | layout/core.py | gdstk drawing of the core on sky130A layers, written to build/layout/glasense_core.gds by `make layout`, with the picture doc/layout.png |
| Margin search | rtl/margin_search.sv | synthesizable SystemVerilog that steps the injection code and reports the flip code of one column, described in the Margin search guide |
| Model | glasense/model.py | residual offset, regeneration time and noise estimate, with its testbench glasense/model_bench.py |

Every block file is hand-written, with the reason for each size beside the device. The column netlist and the ten generated testbench decks are written by short scripts (cells/make_column.py and benches/make_benches.py), and `make test` checks that the committed files match them. The cancel testbench is hand-written. The sizing tables in design/tables are generated by design/tables.py from the decks beside it.

## Layout

The core (precharge, amplifier, output latch and injector) is drawn as one flat cell, glasense_core, by layout/core.py with gdstk on sky130A layers. `make layout` writes the GDS to build/layout/glasense_core.gds and the picture doc/layout.png. LVS compares the GDS with cells/glasense_core.spice and its four subcircuits. signoff/core.toml (kind analog) judges the drawing, and `signoff extract signoff/core.toml glasense_core` writes the extracted netlist to build/extracted/glasense_core.spice.

![glasense core](doc/layout.png)

The transistors stand in rows, each with its tap strip and supply rail along the bottom and its met2 tracks above, and met3 trunks join the tracks of different rows. From the bottom up the core holds:

| Rows | Contents |
|---|---|
| injector array | the 30 MIM units in eight columns, L R R L R L L R, one bank to a column |
| injector NMOS | bottom-plate switches under the columns that hold their bits, and each bank's rail switches |
| injector decoders | NMOS and PMOS rows for bits 0 and 1 with the sign inverters, then for bits 2 and 3 with the mode switches |
| latch NMOS | footer (low threshold, under lvtn) and the tail's switch and long device, set-reset stacks mirrored about the CVSL inputs (low threshold, under lvtn) on the centre line |
| latch PMOS | loads and resets on the centre line, set-reset pull-ups |
| pair | M1 and M2 as ABBA fingers (an A-B and a B-A strip) with a shorted dummy at each end, NMOS switches mirrored about them |
| amplifier PMOS | precharge and equalizer, drain preset, PMOS switches |

CL and CR lie over the last two rows as a cross-quad, CL at the lower left and upper right. The PMOS of each supply group sit in their own n-wells (VDDI, VDDO, VDDA), and VSS is the only net that taps the substrate. The nets of each differential pair have mirrored trunks and tracks, and BL, GL, GR and BLB run side by side in that order wherever they meet (note on unequal wiring on the differential nets).

Every device size sits in a table above its block's function (AMP_SIZES, LATCH_SIZES, INJECTOR_SIZES), so when a size changes in cells/ you change the same entry there and run `make layout`. A device added or removed must also be added to or removed from its row.

The figures below come from the CI run of commit 3490ba8 (`signoff run signoff/core.toml`), and from `signoff extract signoff/core.toml glasense_core` and the wiring checker layout/parasitics.py run on the layout of that commit. The wiring checker's targets are development targets of this layout, not rows; it misses three of them (the wiring of BL and of BLB, and the gate nodes' mutual coupling by 0.01 fF).

| Figure | Value |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no error |
| LVS, Magic extraction against netgen | 160 devices match uniquely, the dummies dropped |
| Area (glasense_core.area_um2) | 2431.2 um2, 29.8 by 81.6 um |
| Wiring on BL and BLB, without CL and CR | 16.8 and 16.8 fF (23.3 and 23.3 fF with the bitline's coupling to its own gate node) |
| Wiring on GL and GR, without CL and CR | 7.6 and 7.3 fF |
| Coupling between GL and GR | 0.51 fF |
| Capacitance on each drain, DL and DR | 11.6 and 11.5 fF of wiring and coupling, about 30 fF with the devices |

The area is more than twice the 1,000 um2 that the plan aims for: the pair, CL and CR and the switches grew to regenerate on the drawn load (note on gain and delay on the drawn load), and the injector gained its rail switches and stronger gate-line drivers (note on the injector's gate lines). The core_area row of signoff/core.toml reports it with no limit.

## Ports

| Pin | Direction | Use |
|---|---|---|
| CLK | in | 200 MHz clock, the high phase is the access |
| RD, WR | in | read or write cycle, both low is an idle cycle |
| RS[15:0] | in | row selects |
| D | in | write data |
| DOUT | out | read data, valid from LAT until the next LAT |
| TM | in | margin mode, connects both injector banks |
| SIGN, MAG[3:0] | in | injection code, sign and magnitude |
| INJ | in | injection level, 91.5 mV for 2 mV a code on the extracted core |
| BYP | in | bypasses offset cancellation |
| VDDA, VDDO, VDDW, VDDC | supply | precharge and amplifier, output latch, wordline, control |
| VDDM, VDDD, VDDI, VSS | supply | cells, write driver, injector, ground |

RD, WR, RS, D, TM, SIGN, MAG and BYP must change only while CLK is low, from 0.3 ns after the fall until 1 ns before the rise. The supplies are separate pins so that the testbench can measure each group's share of the read energy. They are all driven at the same voltage.

## Operation

While CLK is low the bitlines are precharged and equalized. The cross switches stay closed from the access before, or close at the fall of a write, and PS_B holds the drain preset on, so the precharge lifts the drains with the bitlines. In every access the bypass switches close with PS_B and tie each gate node to its own bitline, so both gates and both drains are at VDD before the cancel whatever the access before was. A ramp started by PRE_B times the cancel: when it trips, the cross switches open, and then the offset switches close and TW turns the footer on, so each device of the pair is diode-connected with its source one footer VGS above VSS, and the bypass switches open. Each gate node discharges toward one threshold above the source, so the threshold of each device is stored on its series capacitor.

When CLK rises the offset switches open two gates later, and every later edge is made from an earlier one: the cross switches close one gate after OC falls, and PRE_B and SAE rise together one gate after XE_B falls. The tail is a 0.84/0.15 switch above a 2.52/0.5 device, both on SAE, which bound the pair's current. The selected wordline rises from OC_B, one gate after OC falls, so the cell pulls its bitline while the precharge and equalizer still hold the bitlines together, and its split starts as the precharge turns off. In a read a dynamic stop node ends the wordline five gates after it rises, and not before PRE_B has risen. The rows wordline_lead and wordline_overlap hold the wordline's rise before PRE_B's and its fall after it. LAT comes from a timer started by SAE, whose long NMOS passes about the same current at every corner as the tail does, through a light inverter and a NAND with CLK that give LAT a sharp edge and drop it two gates after the fall, ahead of the precharge. At LAT the output latch captures the split, and SAE and the footer turn off. The end of the access is taken from the falling edge. The delay testbench prints the order of the access as the time from XE_B falling to SAE rising, which the row access_order holds at zero or more.

In margin mode (TM high) both injector banks are connected to the bitlines. The tester sets INJ and the code while CLK is low. INJE rises two gates after PRE_B, and SAE waits for it. The gate lines of the selected magnitude bits then step in both banks, and the bottom plates of those bits move from VSS to their bank's rail, which is INJ in the bank chosen by SIGN and VSS in the other. With BYP high the offset switches never close and the bypass switches tie each gate to its bitline, so the pair becomes a plain latch, and the selected wordline rises with the clock. The bypass switches also close from the rise of a write, so a bitline driven to VSS does not pull its gate node below VSS.

## Testbenches

| Testbench | Deck | What it does |
|---|---|---|
| column | benches/column.sp | from power-up, writes a checkerboard into the 16 rows, reads each row with an idle cycle after it, then does the same with the inverse. A pass then reads the 16 rows in consecutive cycles, so reads of opposite data run back to back at 200 MHz. Two passes read the even rows and then the odd rows, first in consecutive cycles and then with an idle cycle after each read, so reads of equal data follow each other. Last, each row is written (1, 1, 0, 0, 1, 0, 0, 1, repeated) and read in the next cycle, and the 16 rows are read again in consecutive cycles. DOUT is checked 0.1 ns after the rise of the next read, or of the second cycle on where an idle cycle or a write follows the read, ahead of any LAT. Prints errors over all passes, errors_same_data over the two passes of equal data and errors_after_write over the last two passes, read_energy_pj and each supply group's energy averaged over the 48 reads of the first three passes, gate_min_v, wordline_low_max_v, bitline_min_v (the lowest bitline in a read access), and wordline_lead_ns and wordline_overlap_ns, the least time over the reads from the selected wordline rising to PRE_B rising and from PRE_B rising to the wordline falling, each through VDD/2 |
| column_mismatch | benches/column_mismatch.sp | on each of 10 fixed-seed mismatch samples of the whole column: row 0 written with 0 and read in the next cycle, row 1 written with 1 and read in the next cycle, then rows 0, 1, 0, 0, 1 and 1 read in consecutive cycles, and the same again with the data swapped (16 reads). DOUT is checked as in the column testbench. Prints errors and least_split_at_lat_mv, the least BL - BLB at LAT in favour of the data read |
| offset | benches/offset.sp | one transient a mismatch sample, at the normal load. Row 0 is written with 1 and every measured read, with no row selected, follows a read of row 0 in the cycle before. The run stops after each measured read, and its DOUT sets the split of the next. The first measured read has no split and places the step at PRE_B, and two idle cycles calibrate the split per volt of bench step, with a step of each sign. A binary search of 9 reads over 80 mV either side (0.31 mV) then finds the split at which DOUT flips with cancellation on after a read of 1, and one of 6 reads over 102.4 mV either side (3.2 mV) with BYP high. Row 0 is then written with 0, and two measured reads try the interval of the first search widened by a step: where DOUT flips between them the flip points after a read of 1 and of 0 agree within 0.47 mV, and otherwise a second search of 9 reads finds the second. Step limit 25 ps (note on the offset testbench's time step). Prints offset_after_one_mv and offset_after_zero_mv, history_mv (the first less the second), offset_mv (whichever of the two lies further from zero, with its sign) and bypass_offset_mv, each a split BL - BLB at which DOUT flips. A search that ends at the edge of its span, a step outside its window or a cell read that does not return the data written gives an error in place of the figures |
| delay | benches/delay.sp | normal-load reads of +30, -30, +30 and -30 mV with no row selected, then a write of 0 and a read of +30 mV right after it, the split set by an idle-cycle calibration in the same run. glasense/measure.py reads the last three reads from the raw file and prints sense_delay_ns (release to 90% DOUT swing), split_at_lat_mv, gain_at_lat (split at LAT over 30 mV), residual_mv (split at release) and access_order_ns (XE_B falling to SAE rising, each through VDD/2), each the worst of the three |
| inject | benches/inject.sp | the 30 nonzero codes in idle cycles with TM high, each split read 1 ns after the rise. Prints worst_error_pct against code times 2 mV |
| cancel | benches/cancel.sp | a write and the cancel after it, then each diode loop broken at a copy of its offset switch with a Tian probe and biased at its current at the end of cancel. Prints phase_margin_deg, unity_gain_mhz and loop_dc_gain_db of the worse loop, phase_margin_10x_deg, and phase_margin_held_deg with the drain held at VDD. It includes the schematic precharge and amplifier, because the loop is broken at a copy of the offset switch, which the flat extracted core does not have, so this row alone reads the schematic amplifier |
| core_delay | benches/core_delay.sp | in signoff/core.toml: the delay testbench's reads on the extracted core with the schematic control, bitcells, row drivers and write driver around it. Prints the same figures as the delay testbench |
| offset_margin | benches/offset_margin.sp | the offset searches in margin mode, with the split from the injector at code +15 and the INJ level as the search variable |
| delay_margin | benches/delay_margin.sp | margin-mode reads at codes +15, -15, +15 and -15, measured as in the delay testbench |
| model | glasense/model_bench.py | a command testbench. It runs its own copy of the delay testbench on the extracted core (benches/model_sense.sp), times release to tail and LAT to DOUT and the gain of each read, then runs the amplifier of each read at the operating points of the start, middle and end of its regeneration (benches/model_amplifier.sp, hand-written) for the admittance of half the latch, and at the start for CL, the offset switches' capacitance and a .noise spectrum. Prints delay_error_pct against the extracted core, residual_offset_mv and noise_estimate_mv, which is an estimate |
| search | benches/search.sp | the margin search, compiled by Icarus from rtl/margin_search.sv and the wrapper benches/search_cosim.sv (`make cosim`), drives the column through d_cosim from reset to done, with INJ at 91.5 mV and no mismatch. Prints flip_code and every read |
| logic | rtl/tb/run.py | a command testbench: the self-checking Icarus testbench of the search around a behavioural column, and the reset test. Prints failures and unknown_outputs |
| flow | flow/run.py | a command testbench: the stock OpenROAD flow on sky130hd with slow and fast corners, then the routed block timed with a 5% derate. Prints route_violations, slack_slow_ns and slack_fast_ns |
| long_low | benches/long_low.sp | margin reads either side of a 10 us clock low phase, read by no row |

At the normal load TM is low and the split is applied through two 1 fF bench capacitors, one on BL and one on BLB, stepped in opposite directions through 1 kOhm with a 10 ps edge. SAE rises in the same gate level as PRE_B, so the step lands as the precharge turns off: a read with no split in the same run (in the offset testbench, the first measured read with cancellation on and again with BYP high) measures PRE_B, and the step starts when PRE_B passes 70% of VDD. The deck prints an error in place of its figures if the step ends more than 14 ps after that, a tenth of the fastest regeneration time constant, or starts before release (OC falling through VDD/2). The calibration cycle is an idle cycle, in which XE is closed and the tails and LAT stay low, and the split is read 1 ns after the rise as in the injection testbench. After a read the pair can move the bitlines of an idle cycle by itself, so the offset testbench steps its calibration either way and takes half the difference.

`make offset-attribution` runs the offset testbench on eight fixed-seed samples of the schematic core at tt, ss and sf with the mismatch of one device group at a time (every other kit device given mult=1e6 in a copy of the netlists) and writes the offset attribution record, doc/offset-attribution.md. It took about 45 minutes on 8 cores with the offset testbench of commit 1c78b80, and has not been run with the current one, whose samples cost about twice as much.

The two margin-mode testbenches and long_low are read by no row, so `signoff run` skips them and they add nothing to CI. `make margin-record` runs them at every corner (offset_margin on 30 samples, delay_margin once) and prints the offset sigma, sense delay, split and gain at LAT and the residual of each corner, which it also writes to build/margin-record.md. At about 30 s of CPU time a sample it uses about 75 core-minutes, two simulations at a time unless CORES is set. CORNERS and SAMPLES (at least 2) narrow it, and DRY_RUN=1 prints the runs without starting them.

## Set-up

You need the tools that this machine image provides (ngspice with its Icarus co-simulation library, Magic, netgen, Yosys, OpenROAD with its flow under `$FLOW_HOME`, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`) and `signoff`, the project's sign-off tool. Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. `SIGNOFF OPEN` means every failing item is listed in `signoff/pending`.

Two commands do the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make column` | Creates the Python environment and draws the core, then writes and reads a checkerboard and its inverse at 200 MHz at the typical corner on the extracted core, printing the error count and each row's figure; DOUT of every read is in the run log. It fails only if a bit reads wrong, since rows such as the read energy are still missed at tt |
| `make test` | Runs the tests of the measurement, the model, the margin-mode record, the flow script's report reading, the generated netlists and the planted faults' patches (each applies exactly to the current sources and says it is a test bug) |

`make sim BENCH=delay CORNER=ss` runs one testbench at one corner, `make margin-record` records margin mode at every corner, `make model-record` runs the model over supply and temperature, `make logic`, `make flow` and `make flip-record` run the margin search's testbenches, flow and flip-code record, `make cosim` builds the search for the co-simulation, and `make signoff` runs the whole sign-off. `bash .ci/run` is what CI runs.
