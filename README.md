# glasense

glasense is an offset-cancelled sense-amplifier column for SRAM on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 105 C). The column holds 16 6T cells with their wordline drivers, a PMOS precharge and equalizer, an NMOS cross-coupled sense amplifier whose threshold mismatch is stored on series cap_mim_m3_1 capacitors, a CVSL output latch with a set-reset stage, a capacitive margin injector for a production tester, an inverter-based write driver, and a control block that makes every phase from the clock. Every block is a hand-written SPICE subcircuit on sky130_fd_pr devices.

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

The figures below were made by one run of `bash .ci/run` in a fresh clone of commit 76a9f94 on 2026-12-25, which ran `signoff run signoff/glasense.toml` on the schematic netlists at the five corners (tt, ss, ff, sf, fs). The table is signoff's spec/table.md from that run. Every row reads the schematic, because the core is not drawn yet. The run ended in SIGNOFF OPEN, and every row it missed is listed in signoff/pending with its reason.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| column writes and reads a checkerboard and its inverse at 200 MHz, typical | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| column writes and reads a checkerboard and its inverse at 200 MHz, every corner | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| energy per read: precharge, amplifier, latch, wordline and control drivers | at most 0.4 | 0.68757 | pJ | tt | 0.68757 | 0.68757 | missed on the schematic |
| offset sigma with cancellation on, untrimmed | at most 4 | 14.391 | mV | ff, sigma of 30 samples | 3.7583 | 14.391 | missed on the schematic |
| offset sigma with cancellation on, stretch | at most 2.5 | 14.391 | mV | ff, sigma of 30 samples | 3.7583 | 14.391 | missed on the schematic (stretch) |
| offset sigma with cancellation bypassed, reported | no limit | 10.354 | mV | tt, sigma of 30 samples | 8.6684 | 13.509 | measured on the schematic (stretch) |
| feedback release to 90% output swing, 30 mV split, nominal matching | at most 1.5 | 2.5599 | ns | ss | 1.1737 | 2.5599 | missed on the schematic |
| sense delay, stretch | at most 0.8 | 2.5599 | ns | ss | 1.1737 | 2.5599 | missed on the schematic (stretch) |
| worst error of a nonzero injection code against code times 2 mV, differential | at most 15 | 14.134 | % | ff | 4.0963 | 14.134 | met on the schematic |
| model sense delay against the extracted core | at most 15 |  | % |  |  |  | not measured |
| self-checking bench of the margin search against its model | at most 0 |  | errors |  |  |  | not measured |
| outputs unknown after reset, Icarus | at most 0 |  | outputs |  |  |  | not measured |
| violations after the stock OpenROAD flow routes the margin search | at most 0 |  | violations |  |  |  | not measured |
| worst setup or hold slack at the slow corner with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst setup or hold slack at the fast corner with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| area of the drawn core, reported | no limit |  | um2 |  |  |  | not measured (stretch) |
| highest selected wordline from 0.3 ns after the clock falls to the next rise | at most 0.1 | 0.030316 | V | ff | 0.013302 | 0.030316 | met on the schematic |
| lowest voltage on either amplifier gate node over the checkerboard | at least -0.3 | -0.32381 | V | ff | -0.32381 | -0.015605 | missed on the schematic |

The last two rows are the project's own. The selected wordline must be released after the access, and the amplifier gate nodes must stay above -0.3 V so that the offset and bypass switches never forward-bias their junctions. Two more rows of the project's own came after that run: the first stage's gain at LAT must be at least 15, which keeps the output latch's offset under 1 mV referred to the inputs, and the bitline split left at release after a read of the opposite data must be at most 0.5 mV. In that run the offset and delay rows were read in margin mode, and the column testbench had no back-to-back pass. The testbenches below have changed since.

The same run gave these figures at each corner:

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| offset sigma, cancellation on (mV) | 3.76 | 6.52 | 14.39 | 5.15 | 10.17 |
| offset sigma, cancellation bypassed (mV) | 10.35 | 8.67 | 11.98 | 13.51 | 10.77 |
| sense delay (ns) | 1.64 | 2.56 | 1.17 | 2.21 | 1.44 |
| injection worst error (%) | 4.10 | 4.28 | 14.13 | 4.51 | 5.38 |
| lowest gate node (V) | -0.13 | -0.02 | -0.32 | -0.03 | -0.22 |

At tt the column testbench prints the read energy of each supply group: control 0.41 pJ, precharge and amplifier 0.14 pJ, wordline 0.09 pJ and output latch 0.05 pJ.

### Run time

That CI run took 589 s of wall time on 8 cores, of which the sign-off took 526 s for the testbenches and 42 s for the planted fault. It used 68.8 minutes of user CPU time and 0.9 minutes of system time, within the 80 core-minute ceiling for the whole sign-off run. One offset sample (one ngspice run with its calibration and two searches of 9 reads) took 20 to 33 s of wall time, 25 s on average, with 8 samples running at once. One column run took about 50 s, one injection run 15 s and one delay run 5 s.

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

Every block file is hand-written, with the reason for each size beside the device. The column netlist and the six testbench decks are written by short scripts (cells/make_column.py and benches/make_benches.py), and `make test` checks that the committed files match them. The cancel testbench is hand-written. The sizing tables in design/tables are generated by design/tables.py from the decks beside it.

## Layout

The core (precharge, amplifier, output latch and injector) is drawn as one flat cell, glasense_core, by layout/core.py with gdstk on sky130A layers. `make layout` writes the GDS to build/layout/glasense_core.gds and the picture doc/layout.png. LVS compares the GDS with cells/glasense_core.spice and its four subcircuits. signoff/core.toml (kind analog) judges the drawing, and `signoff extract signoff/core.toml glasense_core` writes the extracted netlist to build/extracted/glasense_core.spice.

![glasense core](doc/layout.png)

The transistors stand in rows, each with its tap strip and supply rail along the bottom and its met2 tracks above, and met3 trunks join the tracks of different rows. From the bottom up the core holds:

| Rows | Contents |
|---|---|
| injector array | the 30 MIM units in eight columns, L R R L R L L R, one bank to a column |
| injector NMOS | bottom-plate switches under the columns that hold their bits, INJ on the centre line |
| injector decoders | NMOS and PMOS rows for bits 0 and 1, then for bits 2 and 3 with the mode switches |
| latch NMOS | footer (low threshold, under lvtn) and tail, set-reset stacks mirrored about the CVSL inputs on the centre line |
| latch PMOS | loads and resets on the centre line, set-reset pull-ups |
| pair | M1 and M2 as ABBA fingers (an A-B and a B-A strip) with a shorted dummy at each end, NMOS switches mirrored about them |
| amplifier PMOS | precharge and equalizer, drain preset, PMOS switches |

CL and CR lie over the last two rows as a cross-quad, CL at the lower left and upper right. The PMOS of each supply group sit in their own n-wells (VDDI, VDDO, VDDA), and VSS is the only net that taps the substrate. The nets of each differential pair have mirrored trunks and tracks, and BL, GL, GR and BLB run side by side in that order wherever they meet (note on unequal wiring on the differential nets).

Every device size sits in a table above its block's function (AMP_SIZES, LATCH_SIZES, INJECTOR_SIZES), so when a size changes in cells/ you change the same entry there and run `make layout`. A device added or removed must also be added to or removed from its row.

The figures below come from `signoff run signoff/core.toml` and `signoff extract signoff/core.toml glasense_core` on the layout of commit ddce49d. The row core_sense_delay is pending, because the testbench of the core alone is not written yet, so that run ends in SIGNOFF OPEN.

| Figure | Value |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no error |
| LVS, Magic extraction against netgen | 174 devices and 26 ports match, the 2 dummies dropped |
| Area (glasense_core.area_um2) | 1145.2 um2, 21.9 by 52.2 um |
| Wiring capacitance (glasense_core.wiring_fF) | 369.5 fF |
| Wiring on BL and BLB | 27.9 and 27.1 fF, against the 2 fF estimated in the schematic |
| Wiring on GL and GR | 17.3 and 17.9 fF |

The area is above the 1,000 um2 that the plan aims for. The column benches still simulate the schematic core, so no figure in the Results above reads the drawing yet (note on bitline wiring of the drawn core).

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

While CLK is low the bitlines are precharged and equalized. For the first few tenths of a nanosecond PS_B is low: the drain preset PMOS pull DL and DR up, and the cross switches are closed, so the precharge lifts the drains with the bitlines. Then PS_B rises, the cross switches open, the offset switches close and TW turns the footer on, so each device of the pair is diode-connected with its source one footer VGS above VSS. Each gate node discharges toward one threshold above the source, so the threshold of each device is stored on its series capacitor.

When CLK rises the offset switches open, the cross switches close, the precharge turns off and the selected wordline rises. SAE then turns on the tail, one long low-threshold device. LAT comes from a timer started by SAE, whose long NMOS passes about the same current at every corner as the tail does, so the gain at LAT tracks the regeneration. At LAT the output latch captures the split, and SAE, the wordline, the cross switches and the footer turn off. Every phase is ordered by gate delays from one clock edge, and the end of the access is taken from the falling edge.

In margin mode (TM high) both injector banks are connected to the bitlines. The tester sets INJ and the code while CLK is low. One gate after the precharge turns off, the gate lines of the selected magnitude bits step in both banks, and the bottom plates of those bits move from VSS to their bank's rail, which is INJ in the bank chosen by SIGN and VSS in the other. With BYP high the offset switches never close and the bypass switches tie each gate to its bitline, so the pair becomes a plain latch. The bypass switches also close during writes, so a bitline driven to VSS does not pull its gate node below VSS.

## Testbenches

| Testbench | Deck | What it does |
|---|---|---|
| column | benches/column.sp | from power-up, writes a checkerboard into the 16 rows, reads each row with an idle cycle after it, then does the same with the inverse. A last pass reads the 16 rows in consecutive cycles, so reads of opposite data run back to back at 200 MHz. DOUT is checked just before the next read's LAT. Prints errors over both passes, read_energy_pj and each supply group's energy averaged over the 48 reads, gate_min_v and wordline_low_max_v |
| offset | benches/offset.sp | one run a mismatch sample, at the normal load. An idle cycle calibrates the split per volt of bench step, then two binary searches of 9 reads each find the step at which DOUT flips, with cancellation on (span of 40 mV either side, 0.16 mV resolution) and bypassed (51.2 mV either side, 0.2 mV). Prints offset_mv and bypass_offset_mv, the split BL - BLB at which DOUT flips, or an error where a search ends at the edge of its span or the step leaves its window |
| delay | benches/delay.sp | normal-load reads of +30, -30, +30 and -30 mV with no row selected, the split set by an idle-cycle calibration in the same run. glasense/measure.py reads the last two reads from the raw file and prints sense_delay_ns (release to 90% DOUT swing), split_at_lat_mv, gain_at_lat (split at LAT over 30 mV) and residual_mv (split at release), each the worse of the two |
| inject | benches/inject.sp | the 30 nonzero codes in idle cycles with TM high, each split read 1 ns after the rise. Prints worst_error_pct against code times 2 mV |
| cancel | benches/cancel.sp | a write and the cancel after it, then each diode loop broken at a copy of its offset switch with a Tian probe and biased at its current at the end of cancel. Prints phase_margin_deg, unity_gain_mhz and loop_dc_gain_db of the worse loop, phase_margin_10x_deg, and phase_margin_held_deg with the drain held at VDD. It includes the schematic precharge and amplifier, because the loop is broken at a copy of the offset switch, which the flat extracted core does not have, so this row alone reads the schematic amplifier |
| core_delay | benches/core_delay.sp | in signoff/core.toml: the delay testbench's reads on the extracted core with the schematic control, bitcells, row drivers and write driver around it. Prints the same figures as the delay testbench |
| offset_margin | benches/offset_margin.sp | the offset searches in margin mode, with the split from the injector at code +15 and the INJ level as the search variable |
| delay_margin | benches/delay_margin.sp | margin-mode reads at codes +15, -15, +15 and -15, measured as in the delay testbench |

At the normal load TM is low and the split is applied through two 1 fF bench capacitors, one on BL and one on BLB, stepped in opposite directions through 1 kOhm with a 50 ps edge. The step must land after the precharge turns off and before the first tail step, a window that no fixed time fits at every corner. A read with no split in the same run (in the offset testbench, the first read of each search) therefore measures the edges, and the step starts 20 ps after PRE_B passes 90% of VDD. The deck prints an error in place of its figures if the step ends after SAE passes 20% of VDD or starts before release (OC falling through VDD/2). The calibration cycle is an idle cycle, in which XE is closed and the tails and LAT stay low, and the split is read 1 ns after the rise as in the injection testbench.

The two margin-mode testbenches are read by no row, so `signoff run` skips them and they add nothing to CI. `make margin-record` runs them at every corner (offset_margin on 30 samples, delay_margin once) and prints the offset sigma, sense delay, split and gain at LAT and the residual of each corner, which it also writes to build/margin-record.md. At about 30 s of CPU time a sample it uses about 75 core-minutes, two simulations at a time unless CORES is set. CORNERS and SAMPLES (at least 2) narrow it, and DRY_RUN=1 prints the runs without starting them.

## Set-up

You need the tools that this machine image provides (ngspice, Magic, netgen, Yosys, OpenROAD, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`) and `signoff`, the project's sign-off tool. Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. `SIGNOFF OPEN` means every failing item is listed in `signoff/pending`.

Two commands do the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make column` | Creates the Python environment, then writes and reads a checkerboard and its inverse at 200 MHz at the typical corner, printing DOUT of every read and the error count |
| `make test` | Runs the tests of the measurement, the margin-mode record and the generated netlists |

`make sim BENCH=delay CORNER=ss` runs one testbench at one corner, `make margin-record` records margin mode at every corner, and `make signoff` runs the whole sign-off. `bash .ci/run` is what CI runs.
