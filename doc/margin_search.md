# Margin search

The margin search measures the offset of one column in margin mode. It holds TM high, steps the injection code through SIGN and MAG[3:0], reads DOUT after each access and reports the flip code, the lowest code that reads 1 while the code below it reads 0. One code is 2 mV at the amplifier inputs, so the flip code gives the column's offset in 2 mV steps. The search is rtl/margin_search.sv, plain synthesizable SystemVerilog with one clock and an asynchronous reset.

## Ports

| Port | Direction | Width | Use |
|---|---|---|---|
| clk | in | 1 | search clock, the column's CLK inverted, so it rises at the end of every access |
| rst_n | in | 1 | asynchronous reset, active low, clears every output at once and is released on clk |
| start | in | 1 | starts a search at a clk rise when the search is idle or done |
| dout | in | 1 | the column's DOUT |
| tm | out | 1 | the column's TM, high from the start of a search until done |
| rd | out | 1 | the column's RD, high in read cycles only |
| sign | out | 1 | the column's SIGN |
| mag | out | 4 | the column's MAG[3:0] |
| done | out | 1 | result valid, held until the next start or reset |
| flipped | out | 1 | DOUT changed inside the code range |
| flip_sign | out | 1 | flip code, sign |
| flip_mag | out | 4 | flip code, magnitude |

A code c runs from -15 to +15. SIGN is 1 for a negative code and MAG is its magnitude, and code 0 has SIGN 0. DOUT rises with the code.

## Search

At start the search raises TM for one idle cycle with code +15, so that the precharge can restore the charge that the injector banks, floating while TM was low, share with the bitlines. It then reads the two ends of the range, +15 and then -15. If +15 reads 0, it stops with flipped = 0 and a flip code of +15. If -15 reads 1, it stops with flipped = 0 and a flip code of -15. Otherwise the flip lies between the ends, and five more reads bisect the range. The codes are held internally offset by 16, so the bisection is a successive approximation over five bits: the first probe is code 0, and each read of 1 clears the bit under trial before the next bit is tried. The probes therefore step by 8, 4, 2 and 1 codes, and the flip code is one above the highest code that read 0.

A binary search needs 7 reads where a linear sweep needs up to 31, which also keeps the transistor-level co-simulation short. Under read noise a linear sweep stops at the first change, while the bisection lands within the noise band around the true flip code.

| Column | Reads | Cycles from the start edge to done | Result |
|---|---|---|---|
| +15 reads 0 | 1 | 10 | flipped = 0, flip code +15 |
| -15 reads 1 | 2 | 19 | flipped = 0, flip code -15 |
| flip inside the range | 7 | 64 | flipped = 1, flip code -14 to +15 |

The result means the following, where the offset is the split (BL - BLB) that the column needs to read 1:

| Result | Offset |
|---|---|
| flipped = 1, flip code F | between 2(F - 1) and 2F mV |
| flipped = 0, flip code +15 | above +30 mV |
| flipped = 0, flip code -15 | below -30 mV |

Two paths of the bisection end on a code that an end check has already read (+15 after probes 0, 8, 12 and 14, and -15 after 0, -8, -12 and -14). The search reads that code again so that every search that bisects takes exactly 7 reads. If noise makes the second read of +15 give 0, or the second read of -15 give 1, the result is the corresponding no-flip result of the table, because that is what the last read showed.

## Timing

Every output is a flip-flop output and changes only just after a clk rise, at the fall of the column's CLK, so the column sees it stable through the next access. A read cycle (rd high) is always followed by eight idle cycles (rd low, tm high), set by the parameter IDLE_CYCLES. Each read leaves part of its split stored in the amplifier, and in margin mode that part moved the next read by up to five codes with one idle cycle between reads and by four codes at ss with four (note on the margin search biased by the previous read). The column holds DOUT from its LAT until the next read's LAT, and the search samples DOUT at the clk rise that ends the last idle cycle. The next code and rd = 1 are presented at that same edge. After done, tm and rd are low and the result holds until the next start.

rst_n clears every register at once. Its release passes through a two-stage synchronizer, so the search takes a start from the second clk rise after release on, and recovery and removal are timed like any other path.

| Constraint | Value | Reason |
|---|---|---|
| clk period | 5.0 ns | 200 MHz column clock |
| dout input delay | 2.5 ns min, 5.0 ns max | DOUT changes at LAT, which must come before the CLK fall |
| dout multicycle | setup 2, hold 1 | DOUT is sampled eight idle cycles after the read, so two cycles is a bound |
| start input delay | 1.0 ns | |
| output delay | 3.5 ns max, -0.3 ns min | outputs settle 1.0 ns before the next CLK rise, 2.5 ns after the clk rise, and hold 0.3 ns past the clk rise while the column ends its access |
| rst_n | false path | it only clears the synchronizer |
| derate | 0.95 early, 1.05 late | the flow repairs against the same derate that the final slack is taken with |

The constraints are in flow/constraint.sdc.

## Verification

Run `make logic` for the testbench and the reset test, `make flow` for the OpenROAD flow, and `make flip-record` for the flip-code record. `signoff run` runs the first two as the command benches logic and flow.

The testbench (rtl/tb/margin_search_tb.sv) drives the search against a behavioural column (rtl/tb/column_model.sv). At each CLK rise of a read cycle with TM high, the column sets DOUT 1.0 to 2.0 ns later to the sign of 2 mV times the code, less the column's offset, plus a fresh noise sample. It holds DOUT otherwise, and DOUT is unknown until the first read. Offsets and noise are Gaussian with fixed seeds, and their sigmas come from rtl/tb/run.py, which passes them as plusargs. They are the model's figures at tt (signoff sim of the model testbench on commit c322d9a): a residual offset of 1.38 mV and a read noise of 1.09 mV rms, the latter an estimate from .noise.

For every search the testbench checks the protocol (outputs change only at clk rises, a first access with tm high and rd low, each read followed by its idle cycles with tm high and no more, no code -0, tm and rd low with done), the number of reads and cycles of the table above, the first two codes, that the reported flip agrees with what the column actually read at that code and the one below it, and that the result holds after done. A search in which noise changed no read must report the true flip code exactly. A search in which noise changed a read must land within 1 + 3 sigma/2 mV codes of it (2 codes at 1.09 mV), because a read changes with noise only within about three sigma of the flip point. The directed cases run without noise, so each has one right answer. The cases are these:

| Case | Offset | Searches |
|---|---|---|
| flip at +15 | 29 mV | 1 |
| flip at -14 | -29 mV | 1 |
| beyond +15, never flips | 35 mV | 1 |
| beyond -15, never flips | -35 mV | 1 |
| zero offset | 0 mV | 1 |
| ends under noise | +30 mV and -30 mV | 20 each |
| start asserted while busy | 5 mV | 1 |
| reset asserted in a search, then a new search | -9 mV, then 7 mV | 1 |
| random columns | Gaussian, seed 1 | 200 |

The testbench prints each failure and ends with `failures = N`. The reset test (rtl/tb/margin_search_reset_tb.sv) asserts rst_n in the middle of a cycle while clk runs and start, dout and rst_n are unknown, then releases it and runs 200 cycles with known inputs and a start every 20 cycles. It checks every output at every clk edge and output change from reset on, and prints `unknown_outputs = N`, the number of outputs found x or z.

The flow script (flow/run.py) runs the stock OpenROAD flow on sky130hd in build/flow on 2 cores, with the slow corner sky130_fd_sc_hd__ss_n40C_1v60 and the fast corner sky130_fd_sc_hd__ff_100C_1v95 (CORNERS = slow fast), a setup and hold margin of 0.1 ns, and port buffers on the inputs only. It then times the routed block with its extracted parasitics and a derate of 0.95 early and 1.05 late (flow/slack.tcl), and prints `route_violations` (routing and antenna violations after detailed routing) and the worst of setup and hold slack at each corner.

The planted fault tests/faults/search_code_step.patch drops the +1 from the magnitude of a negative code, so every negative code reaches MAG one step nearer zero than the search takes it for. It is caught by the testbench.

The search testbench (benches/search.sp, written by benches/make_benches.py) runs the same RTL on the transistor column in ngspice. `make cosim` compiles it with the wrapper benches/search_cosim.sv into build/cosim/search.vvp, which d_cosim loads through Icarus (simulation "ivlng"). The column runs at 200 MHz with INJ at 91.5 mV and no mismatch. The search is clocked by CLK inverted, leaves reset three cycles after power-up and gets one start two cycles later. Its outputs reach the column through bridges and 1 kOhm and settle 1.0 ns before the next CLK rise at the slowest corner, so the run also shows whether the column accepts the search's output timing. DOUT returns through a bridge at VDD/2. The testbench lists every read with its code, DOUT and the gate split GL - GR at release, and prints flip_code, flipped, reads, setup_ns and done_ns. The run fails if done does not rise within its 360 ns or if an input is still moving 1.0 ns before a rise. The row search_flip_code holds the flip code within one code of zero at every corner.

## Results

The figures below come from commit 81e3515: `make logic` and `make flip-record` on that commit, the flow script on the working tree that became it (`.venv/bin/python flow/run.py`, the command of `make flow`), the planted fault applied with `git apply` to a copy of rtl/ before the testbench was run, and `signoff sim signoff/glasense.toml search --corner C` at each corner on the same working tree.

| Figure | Value |
|---|---|
| testbench failures | 0 |
| random columns checked exactly, within the allowance | 132, 68 (2 of them more than one code off) |
| unknown outputs after reset | 0 |
| route violations | 0 |
| slack at the slow corner, derated (setup, hold) | 0.080 ns (0.080, 0.235) |
| slack at the fast corner, derated (setup, hold) | 0.087 ns (1.000, 0.087) |
| cells, without taps and fill | 226 |
| cell area, without taps and fill | 2203.4 um2 |
| core area, die area | 6060.8 um2, 6751.9 um2 |
| testbench failures with the planted fault | 1285 |
| flip code on the transistor column, no mismatch (tt, ss, ff, sf, fs) | +1, 0, 0, 0, 0 |

The setup slack at the slow corner is set by the outputs (clock tree, then clock to Q of rd into the 3.5 ns output delay). The SDC sets no load on the outputs.

The flip-code record ran 10,000 random columns with the model's figures at tt (offset sigma 1.38 mV, read noise 1.09 mV rms, seed 1). In 6028 columns noise changed no read, in 3972 it did, and 82 columns ended more than one code from their true flip code.

| Flip code | Found | True |
|---|---|---|
| -2 | 105 | 18 |
| -1 | 1077 | 744 |
| 0 | 3881 | 4344 |
| +1 | 3784 | 4181 |
| +2 | 1047 | 699 |
| +3 | 106 | 14 |
