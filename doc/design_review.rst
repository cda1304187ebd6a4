Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below came with a failing case worked by hand, and each was fixed in the architecture before design started. A second set of cases was raised later against the same plan; those are in the second table. The last column names the testbench, row or run that shows the case in the current design. Figures of the sign-off rows in the first two tables come from the CI run of commit 76a9f94 on 2026-12-25, and those of the second table from the runs described in the notes it names. Each table describes the design as it stood at its runs; where a later section changes a block, the later section holds, and the README's Results give the current figures.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - After a 2 ns self-discharge each diode carries only 1 to 3 uA, so with the source already at VSS the tail adds no overdrive and the gain at LAT in margin mode is below 2.
     - fatal
     - A diode-connected footer holds S one footer VGS above VSS during cancel, and SAE then pulls S to VSS.
     - delay bench (sense_delay_ns, split_at_lat_mv and gain_at_lat, held by the row gain_at_lat), offset rows
   * - 2
     - At the clock fall both bitlines return high with the CVSL foot off, so its outputs are joined and DOUT loses the read. A CVSL stage that is never reset keeps the last read.
     - serious
     - PMOS reset holds both CVSL outputs high while LAT is low, and a NAND set-reset latch drives DOUT from LAT to the next LAT.
     - column bench, which checks DOUT just before the next read's LAT on a checkerboard, with idle cycles between reads and back to back
   * - 3
     - A bench-timed injection edge must land between precharge release and SAE, a window that moves with the corner.
     - serious
     - INJ is a level set before release, and the internal edge INJE switches the bottom plates one gate after the precharge turns off.
     - inject bench at every corner; the normal-load offset and delay benches time their own bench step from PRE_B and SAE in the same run (note on the bench split window)
   * - 4
     - Read energy came to 0.48 to 0.71 pJ, from presetting both gate nodes, 16 wordline drivers on WLE, and long delay chains.
     - fatal
     - Only the drains are preset, the bitline swing stops near VDD/2, WLE feeds only the selected row driver, and the intervals are single gates or a detector.
     - energy_read row, with each supply group printed by the column bench; not met yet (0.69 pJ at tt)
   * - 5
     - An end edge timed from the rise ends late at ss, and a write started before the precharge turned off.
     - serious
     - The end of every cycle is taken from the falling edge, break before make, and WE and WLE rise only after PRE_B.
     - column rows at every corner
   * - 6
     - Release to LAT was mostly gate delay, leaving little margin against 1.5 ns at ss, and a model of regeneration alone missed the delay by 69%.
     - serious
     - SAE follows the loop closing by one gate, LAT comes from a bitline detector, and the model adds the control block's gate delays.
     - sense_delay rows, which are not met yet; the model row is not built yet
   * - 7
     - The MIM corners move a 3.3 fF unit by +8% and -9.3% against a node that is mostly junction and wire.
     - serious
     - The INJ level is centred between the capacitor corners and the two banks are kept symmetrical.
     - inject_accuracy row at every corner
   * - 8
     - The first CPU estimate left out layout checks, faults, model runs and the bypass searches.
     - serious
     - A ceiling of 80 core-minutes, one ngspice run a mismatch sample with at most 9 transients a search.
     - the measured run times in the README (70 core-minutes for the whole CI run of commit 76a9f94, sign-off included)
   * - 9
     - On a full-swing read a gate node heads for about -1 V, and the offset switch clamps it, taking charge from the high bitline. Writes do the same.
     - serious
     - The bitline swing stops near VDD/2 once LAT fires, and the bypass switches tie the gates to their bitlines during writes.
     - column bench figure gate_min_v at every corner, held by the row gate_floor (not met at ff, -0.32 V)
   * - 10
     - Idle cycles closed XE and fired LAT on equal bitlines, overwriting DOUT and kicking the injector's bitlines.
     - serious
     - LAT and the CVSL reset act only in read cycles, and DOUT is held by the set-reset latch.
     - column bench with idle cycles, inject bench

Cases raised against the plan later
-----------------------------------

These cases were found by reading the plan and were then run on the circuits where the part exists.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 30

   * - #
     - Failing case
     - Status
     - Fix
     - Covered by
   * - 1
     - The offset testbench finds the flip point with the injector, so each bitline carries about 75 fF, against about 25 fF in a normal read. Charge that lands on the bitlines after release (XE, precharge turn-off) is then divided by three in the figure, so the reported sigma can pass while a normal read misses 4 mV.
     - fixed
     - Eight samples at each corner were first run again with TM low and the split on 1 fF bench capacitors, and gave a smaller sigma than margin mode at every corner (3.4 against 4.4 mV at tt, 6.2 against 15.3 mV at ff). The offset and delay rows are now measured at the normal load in that way, and margin mode is recorded outside CI.
     - offset rows, read by the offset testbench at the normal load; margin mode by ``make margin-record`` (note on offset at the normal bitline load)
   * - 2
     - With a split of a few millivolts the losing device turns off early and the winner is left with little overdrive, so no bitline reaches the LAT detector before the clock falls and DOUT keeps the previous read.
     - fixed
     - LAT is also fired by a backup delay after SAE in read cycles, so every read latches before the clock falls.
     - offset and delay testbenches, which read DOUT at the end of the access
   * - 3
     - The selected wordline falls only to a PMOS threshold when WLE falls, so the cell keeps pulling its bitline through precharge and cancel.
     - fixed
     - The selected row passes WLE to its wordline through a transmission gate, whose NMOS half takes the wordline to VSS when WLE falls.
     - column testbench figure wordline_low_max_v, held by the row wordline_released
   * - 4
     - A clock held low for about 1 us drains both gate nodes through the diodes, after which the amplifier stays off for several cycles.
     - wrong for this circuit
     - At ff, with the clock held low for 1 us and for 10 us, the gate nodes settle at 0.89 V, where the leakage of the off XE switches from the precharged bitlines balances the diodes, and the three margin reads after the pause latch correctly. The other corners were not run. The datasheet must give the longest clock low time simulated.
     - delay testbench with a long pause, run outside CI (note on gate nodes during a long clock low phase)
   * - 5
     - The injection testbench measured the split in idle cycles with XE open, so the pair's drain load (about 6 fF) was missing and a margin read saw a split about 7% smaller.
     - fixed
     - In idle cycles with TM high the control block closes XE in the same order as in a read, with both tails off. The floating pair then moves the split slowly for the rest of the access, so the injection testbench and the offset calibration read the split 1 ns after the rise.
     - inject testbench
   * - 6
     - The offset switch (about 3 kOhm at ss) separates the drain capacitance from the gate capacitance, so the diode loop of the cancel has a second pole, with about 45 degrees of phase margin at 50 uS and about 25 degrees at the higher current of the first cancel after a write.
     - wrong for this circuit
     - With the switch closed the pair's gm integrates onto the drain and gate capacitance together, and the switch pole lies near 7 GHz at ss. At the end of the first cancel after a write the margin is 89.7 to 100.5 degrees over the five corners, and at least 92.8 degrees with a drain held at VDD. No change was needed.
     - cancel testbench, held by the row cancel_loop_stability (note on stability of the offset-cancellation loop)

Findings on the first column's waveforms and the revised plan
--------------------------------------------------------------

These findings came from reading the first column's waveforms and from a review of the revised plan. The status and figures are those of the bounded-tail amplifier, from development runs with ``signoff sim`` on 2026-12-25 unless the README names a CI run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 30

   * - #
     - Failing case
     - Status
     - Fix
     - Covered by
   * - 11
     - At ff S fell to VSS within 0.3 ns of SAE, so the pair decided at a high overdrive and cancellation made the offset worse than bypass.
     - fixed
     - One bounded tail (0.84/0.6, gate at VDD), no strong tail. Eight samples at ff gave 3.7 mV with cancellation against about 30 mV bypassed.
     - offset rows at every corner (note on the bounded tail)
   * - 12
     - LAT fired with a gain of 2.3 to 2.8, so the output latch's offset came through.
     - open
     - The output latch's pairs are 1.68/0.3 (9.6 mV sigma together), so a gain of 10 keeps them under 1 mV. LAT comes from a timer that tracks the tail current. The gain is 6.4 at tt and 4.4 at ff.
     - gain_at_lat, a row of the project's own (note on the LAT timer)
   * - 13
     - Margin-mode reads do not represent a normal read.
     - fixed
     - The offset and delay testbenches read at the normal load, with the split on two 1 fF bench capacitors. The margin-mode testbenches are recorded by ``make margin-record``.
     - offset and delay rows; the margin record (pending, only two samples at tt run)
   * - 14
     - The precharge left 18 to 21 mV of the previous split at release at ss.
     - fixed
     - The bitline swing then stopped at LAT a few hundred millivolts below VDD, and the residual at release was under 0.05 mV at every corner on the schematic core. On the drawn core with the causal sequence it is 0.19 to 1.90 mV (CI run of commit 49d6381), and the row is pending (note on memory at release).
     - residual_at_release, a row of the project's own
   * - 15
     - The column testbench never read back to back.
     - fixed
     - A pass reads all 16 rows in consecutive cycles.
     - column_rw at every corner
   * - 16
     - Release to SAE took six gates and LAT to DOUT 0.36 ns.
     - fixed
     - OC falls one gate after the clock, PRE_B and XE one gate later and SAE one gate after that. DOUT is the output of one NAND after the CVSL stage.
     - sense_delay at every corner (1.37 ns at ss)
   * - 17
     - The control block drew 0.41 pJ a read.
     - open
     - Gate cells with one gate a phase bring it to 0.29 pJ. The whole read is 0.60 pJ.
     - energy_read (note on control energy per read)
   * - 18
     - The offset at tt on 30 samples had no margin.
     - open
     - Eight samples give 3.9 mV at tt and 8.0 mV at ss.
     - offset_sigma (note on offset with cancellation at ss)
   * - 19
     - Deciding at the stored current of about 1 uA cannot meet the delay.
     - fixed
     - The bounded tail gives about 40 uA a side.
     - sense_delay
   * - 20
     - A bridged injector bank moves its split by +18% and -22% over the capacitor corners.
     - fixed
     - The direct banks stay.
     - inject_accuracy at every corner and at the crossings (the crossings record)
   * - 21
     - The delay budget counted too few stages at too short a gate delay.
     - fixed
     - Release, PRE_B and XE, SAE, the timer, LAT, CVSL and one NAND, measured in the delay testbench.
     - sense_delay
   * - 22
     - WLE and the control's named nets alone exceed the energy share.
     - open
     - The control's energy by gate is in the note on control energy per read.
     - energy_read
   * - 23
     - The cancel loop's phase margin was estimated at 45 degrees or less.
     - wrong for this circuit
     - See case 6 above.
     - cancel_loop_stability

Findings on the drawn core
--------------------------

These cases came from the first runs of the extracted core and from a review of the control block and the bounded-tail amplifier. Each figure comes from the run that the cited note names, or from a CI run that the README names.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 30

   * - #
     - Failing case
     - Status
     - Fix
     - Covered by
   * - 24
     - The read energy was 0.60 pJ on the schematic and 0.87 pJ on the first extracted core at tt, against 0.4 pJ.
     - open
     - Three attempts are in the note on control energy per read. On the current core a column read costs 1.36 pJ at tt, because a cell read drives the bitline to VSS before LAT.
     - energy_read (pending)
   * - 25
     - The bounded tail's current was flat only at the paired corners, so regeneration was slower at sf and fs than the timer allowed.
     - open
     - The tail is one low-threshold device of 2.52/0.6 switched by SAE. The gain at LAT is met at every corner in the core delay testbench (10.4 at sf); the glasense rows are in the README.
     - gain_at_lat; ``make crossings`` (the crossings record)
   * - 26
     - The output latch's pair mismatch is nearer 10 mV sigma than 6.8 mV.
     - fixed in the row
     - The gain_at_lat row's text gives 9.6 mV for the input and cross pairs together, so a gain of 10 keeps them under 1 mV referred. The pairs are now 2.52/0.2, the same area. Since the input pair became low-threshold the two give 12.8 mV, 1.2 mV referred at a gain of 10.4 (signoff/pending, latch_offset_budget).
     - gain_at_lat
   * - 27
     - The split window of the delay and offset testbenches is tight at some corners.
     - covered
     - The decks print an error in place of their figures if the step lands outside the window (note on the bench split window).
     - delay and offset testbenches
   * - 28
     - TW was the preset's complement, so the pair regenerated slowly in idle accesses and during the calibration.
     - fixed
     - TW has its own gate (note on the footer in idle cycles and the wordline at the fall).
     - inject_accuracy; the delay testbench's calibration
   * - 29
     - LAT fell before the precharge at the clock fall and WLE rose again to 0.33 V.
     - fixed
     - SAE and WLE enables include CLK (same note).
     - wordline_released (0.026 V at tt on the schematic)
   * - 30
     - The margin-mode gain at LAT is low and INJE switches at the same gate as SAE.
     - open
     - Recorded, not a binding row.
     - ``make margin-record`` (pending)
   * - 31
     - Asymmetric couplings in the first layout (OC to DL 1.24 fF against 0.23 fF to DR) kicked 15 to 25 mV of split, and the second read failed.
     - fixed
     - The core is drawn as a left half and its mirror (note on the mirrored halves).
     - LVS of core.toml, core_sense_delay, the wiring checker in layout/parasitics.py
   * - 32
     - The drawn load slowed regeneration (gain 2.5 at LAT at tt).
     - fixed
     - Wider pair and cross switches, larger CL, low-threshold tail (note on gain and delay on the drawn load).
     - gain_at_lat, core_sense_delay
   * - 33
     - The injector's gate lines couple 1 fF to the other bank's top plate, ten times one unit's step.
     - open
     - Both banks' gate lines step and the sign picks the rails, INJ is 91.5 mV, and the gate lines have stronger drivers. Worst error 16.7% at tt and 88% at ss (note on the injector's gate lines).
     - inject_accuracy (pending)
   * - 34
     - The previous read stays stored at release (3 to 15 mV of residual).
     - open
     - Cross switches open and footer off at LAT, drains preset through the cross switches. Residual 1 to 2.3 mV (note on memory at release).
     - residual_at_release (pending)
   * - 35
     - The offset with cancellation is 9.3 mV at ss and 19.3 mV at sf on the extracted core (CI run of commit 9452272), because the cancel does not converge at the slow-NMOS corners.
     - open
     - Met at tt, ff and fs (3.0 to 3.2 mV). The attempts are in the notes on offset with cancellation at ss and on memory at release.
     - offset_sigma (pending)
   * - 36
     - A cell read drives the bitline below VSS before LAT, and the gate node to -0.48 V at tt.
     - open
     - Three attempts, none kept: a split detector that stops the tail, and PMOS-only cross switches, both too slow or too weak (note on the gate floor in column reads).
     - gate_floor (pending); the crossings record (-0.59 V at ff_passives_high)

Reading of the changed phases
-----------------------------

After the drawn core was extracted the phases changed: the cross switches open and the footer turns off at LAT, and the cross switches close again while PS_B is low, so the precharge also lifts the drains. A reviewer given only the specification, the plan and a page describing these changes with their figures worked the cases below by hand. Figures marked as estimates are the reviewer's hand estimates. No simulation was run for this reading; the last column says what covers each case and whether it has been run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 36

   * - #
     - Case
     - Severity
     - Covered by
   * - R1
     - Sense delay at ss is 1.65 ns on the changed phases' own figures, and the drain on the regenerating node roughly doubles its capacitance; the gain at LAT at sf has 4% margin.
     - fatal
     - sense_delay and core_sense_delay at every corner (run; ss missed, in pending); ``make crossings`` (run, the crossings record)
   * - R2
     - Presetting both 30 fF drains each cycle and the deeper bitline fall put the read near 0.5 pJ (estimate).
     - fatal
     - energy_read at tt (run; 1.36 pJ, in pending)
   * - R3
     - The preset window comes from a long-channel ramp whose spread at the corners is comparable to what the residual tolerates.
     - serious
     - residual_at_release at every corner (run; open). Not run at ff 1.98 V -40 C or with another clock duty.
   * - R4
     - The residual of 1 to 2.3 mV shifts the offset, and a read of the same data twice in a row was never run.
     - serious
     - residual_at_release (open); the same-data case is not run.
   * - R5
     - The first read after a write carries a larger memory, because the write leaves a bitline at VSS.
     - serious
     - column_rw, whose passes read after writes (run); the residual after a write is not printed.
   * - R6
     - The changed phase table omits WLE at LAT; if built that way the wordline would stay up for the whole access.
     - serious if built as tabled
     - The control block lowers WLE at LAT (XWLD); wordline_released and gate_floor (run; gate_floor missed for the reason of case 35).
   * - R7
     - Closing the cross switches after release shares the drains, which differ by the stored offset, with the bitlines.
     - serious at ss
     - offset_sigma with mismatch at every corner (run); the injection offset of case 33 is this effect.
   * - R8
     - Margin-mode reads regenerate on about 105 fF with the same LAT timer, so the gain at LAT is near 4 at ss (estimate).
     - serious for the tester
     - ``make margin-record`` on commit 98b383d (run): the gain at LAT in margin mode is 13.7 at ss and 11.9 to 18.2 at the other corners
   * - R9
     - With BYP high, TW still rises at the cancel and the floating drains discharge, and the plain latch then decides on the drains' dump.
     - serious for the bypass figure
     - bypass offset printed by the offset testbench (run; not a binding row)
   * - R10
     - The cancel ends at about 4 uA a side at 200 MHz and much lower after a long clock low.
     - serious for the tester
     - cancel_loop_stability (run); the long_low testbench held CLK low for 10 us at every corner and every read after it latched the right value (run, datasheet, Timing)
   * - R11
     - The changed table dropped the write bypass opening and the end-of-access falls of XE and TW.
     - minor
     - The control netlist keeps them (XBYG, XXEG, XTWG); column_rw (run).

Reading of the margin search
----------------------------

The margin search fixed how the search connects to the column and times its reads. Two readings were made by reviewers given only the specification, the plan and a page describing the search's connection, codes, search and timing. The first stopped after two findings (M1 and M2); the second worked every area (M2 to M7). Figures marked as estimates are the reviewers' hand estimates. The last column says what covers each case and whether it has been run.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - If LAT came from a split detector, a margin read near the flip point would never fire LAT before the CLK fall at ss (margin-mode bitline about 75 fF, estimate), so DOUT would keep the previous read and the search would report a code three to four codes off.
     - high if built so
     - None needed: LAT comes from the timer started by SAE, so it fires in every read, with or without a split.
     - delay_margin testbench in ``make margin-record`` (run on commit 98b383d, gain at LAT 11.9 to 18.2), long_low testbench (run, every read latched), search_flip_code (run)
   * - M2
     - TM connects the floating banks in the same low phase as the first read. Banks left about 0.45 V apart by a reset during a read would share with the bitlines and leave up to 29 mV of split at the first read (estimate).
     - medium
     - The search raises TM with RD low for one access with code +15 before its first read.
     - logic testbench, which checks that first access (run); search_flip_code at every corner (run)
   * - M3
     - rst_n was asynchronous and untimed. A release inside the recovery window of the edge that samples start could leave the state running with code 0 on the outputs, and the +15 check would read code 0.
     - medium
     - A two-stage reset synchronizer: reset still clears every output at once, and its release reaches the state on clk, so the flow times recovery and removal.
     - flow_slack_slow and flow_slack_fast (run, recovery and removal among the checked paths); logic_reset (run)
   * - M4
     - The offset interval 2(F - 1) to 2F mV holds only for flipped = 1. With flipped = 0, code +15 means above +30 mV and -15 below -30 mV. A column whose DOUT falls with the code would match both end rules.
     - medium
     - The datasheet and the Margin search guide give the three intervals separately. The falling column is not detected by the search, because it stops at the first end check that fails; the column testbenches show that DOUT rises with the split.
     - datasheet, Margin test; inject testbench (run, the sign of every code)
   * - M5
     - At zero mismatch the read at code 0 has no split but the column's own, so the result depends on the column's systematic offset, and a check of one code either side would pass a search that reported F - 1.
     - medium
     - None in the row, which the specification states as within one code of zero. The logic testbench checks the exact flip code of every noiseless column, including zero offset.
     - logic_bench (run); search_flip_code (run, +1 at tt and 0 elsewhere)
   * - M6
     - In margin mode DOUT may come up to 2.35 ns after the CLK rise at ss (estimate), later than the 2.0 ns that the DOUT input delay assumed.
     - low
     - The DOUT input delay is now 5.0 ns at most (LAT before the CLK fall) and 2.5 ns at least, with the multicycle path kept, and DOUT is sampled only after the idle accesses.
     - flow_slack_slow and flow_slack_fast (run); margin-mode sense delay 1.64 ns at ss (``make margin-record``, run)
   * - M7
     - The output delay's minimum of 0 could never fail, yet the column needs RD and TM to hold until its end step has fallen, two gates after the CLK fall (0.32 ns at ss, estimate).
     - low
     - The outputs have a minimum output delay of -0.3 ns, so the flow holds them 0.3 ns past the clk rise.
     - flow_slack_fast and flow_slack_slow (run); no transistor run changes an input less than 0.5 ns after the fall (datasheet, Timing)

A finding that came from the transistor-level run rather than from the readings is in the note on the margin search biased by the previous read: with one idle access between reads the search reported -5 at four corners, and it now waits eight.

Findings on the drawn core at the slow corners
----------------------------------------------

These findings came from reading the drawn core's waveforms at the corners where it missed, with a mismatch attribution by device group and a current-biased cancel tried in a copy. They changed the plan's phases and budgets. The last column names the row, testbench or run that shows each case in the current design, or says that it is not built; figures are from the CI run of commit 49d6381 (README, Results), or from the note cited.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Row, testbench or run
   * - 24
     - SAE came from PRE_B in parallel with XE. At ss the tail drew 218 uA while XE was still at 0.47 V, the pair pulled its isolated drains into triode, and XE's NMOS halves then decided the read. The cross switches gave 25.9 of 28.3 mV sigma at ss in both modes.
     - fatal
     - Every edge of the access is made from the edge before it: XE one gate after OC, and PRE_B and SAE one gate after XE_B (note on the read sequence).
     - access_order at every corner (0.07 to 0.11 ns), with the planted fault control_sae_from_release.patch, which makes SAE from OC and gives -0.05 to -0.17 ns; offset_sigma (missed at tt, ss and sf, note on offset after a single cancel)
   * - 25
     - PRE_B rose one gate after release and XE three gates after, so the precharge turned off before the loop closed.
     - serious
     - PRE_B rises one gate after XE_B falls.
     - access_order; residual_at_release (missed at tt, ss and sf, note on memory at release)
   * - 26
     - A current-biased cancel settled the diodes but left the ss offset at 28.3 mV, with SAE still racing XE.
     - checked, rejected then
     - The cancel stays self-discharged and the offset is attributed to device groups instead.
     - ``make offset-attribution`` (the offset attribution record, commit 1c78b80): at ss the pair alone gives 5.8 mV with cancellation against 8.3 mV bypassed, and the cross switches 1.6 mV. With the race removed the self-discharged cancel stores little at ss, so the rejection is reopened in the note on offset after a single cancel.
   * - 27
     - A 100 ps step limit moved one ss flip point by 3 to 5 mV.
     - serious
     - The offset testbench's step is shown to move no flip point by more than 0.2 mV.
     - note on the offset testbench's time step: 100 ps moved an ss flip point by 3.6 mV, and the step limit is now 50 ps
   * - 28
     - Blocks of 30 samples of one design differ by up to 50%, and the pair's threshold difference is near 7 mV sigma.
     - serious
     - Design to a 2.2 mV budget with the pair at 1.4 mV.
     - offset_sigma; the attribution record gives the pair's share at tt, ss and sf
   * - 29
     - At ss the injector's plates of bits 2 and 3 settled after the read's split was taken.
     - serious
     - SAE waits in margin mode for a replica of bit 3's plate line, switched by INJE on every margin access.
     - Built first and removed: the replica held SAE to 1.8 ns after the rise at ss and the margin read missed the clock fall. SAE now waits for INJE in margin mode (search_flip_code 0 / 0 / -1 / 0 / 0). The replica, the bank disconnect and inject_accuracy (pending) belong to the injection work.
   * - 30
     - Read energy was 1.32 pJ, with 42 fF of wiring on the read control nets and a cell read taking the losing bitline to VSS.
     - serious
     - A compact core, each net toggling once, a wordline pulse and the losing bitline kept above VDD/2.
     - the wordline pulse is built; energy_read is pending with the energy work; the column testbench prints bitline_min_v (0.23 to 0.53 V, note on the gate floor in column reads)
   * - 31
     - With PRE_B from XE_B and SAE from PRE_B, SAE came five gate levels after release, and a falling DOUT three stages after LAT.
     - fatal
     - PRE_B and SAE in one gate level after XE_B, three levels after release.
     - sense_delay and core_sense_delay (release to SAE 0.38 ns at ss; the delay misses at ss and fs, note on sense delay with the causal read sequence)
   * - 32
     - A cell pulls its bitline at about 5 V/ns, faster than LAT can stop it.
     - serious
     - The read wordline is a pulse timed from its own rise, with LAT as a backstop.
     - gate_floor (met at every corner, the lowest gate node within 0.5 mV of VSS); bitline_min_v printed by the column testbench
   * - 33
     - The core's own gates on the read control nets came to about 52 fF, so a control budget of 45 fF could not hold.
     - serious
     - An energy table rebuilt a net at a time, PMOS-only cross switches, a tail switch above a long device with its gate at VDD.
     - energy_read, pending with the energy work
   * - 34
     - With the bypass opened at the precharge, a written 0 left its gate near 1.3 V, below the settle point, and reads after a write stayed uncancelled.
     - serious
     - The bypass stays closed after a write until the next cancel closes OC, and the testbenches hold BYP high through the first access.
     - the delay testbench reads 30 mV right after a write at every corner (right data, 1.24 to 1.67 ns)
   * - 35
     - A margin read on the 75 fF node cannot reach a gain of ten before the clock falls at ss.
     - serious
     - The banks are disconnected before SAE once the replica plate line has settled.
     - not built here; the disconnect belongs to the injection work (inject_accuracy pending)
   * - 37
     - Reads depended on the access before, because the cancel kept the levels that the last access left.
     - fatal
     - Gates tied to their bitlines at every precharge, cancel ramp from PRE_B.
     - column_rw, offset history_mv
   * - 38
     - Cell reads of mismatch samples failed at ss and sf, because the tail regenerated the pair's own offset before the read wordline rose.
     - fatal
     - Wordline raised from OC_B, one gate after release.
     - column_rw_mismatch, wordline_lead, wordline_overlap

Reading of the causal read sequence
-----------------------------------

Where the control block departs from the plan's Phases table, the change was read by a reviewer given only the specification, the plan and the page of the note on the read sequence, who worked every cycle type by hand and ran no simulation. The note has since been updated with the fixes of R7 and R8 and with the change of margin mode described under finding 29. Figures marked as estimates are the reviewer's. The last column says what was done and which row, testbench or run shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 36

   * - #
     - Case
     - Severity
     - What was done, and what shows it
   * - R1
     - The delay is 1.80 ns at ss and 1.55 ns at fs, and LAT fires at a gain of 26 at ss, about one time constant later than ten needs.
     - serious
     - sense_delay and core_sense_delay, pending with five recorded attempts (note on sense delay with the causal read sequence)
   * - R2
     - A replica that trips at half its swing fires while bit 3's plate has made about half its step (estimate).
     - serious
     - The replica was removed (finding 29 above); SAE waits for INJE in margin mode, so the step lands about a gate after SAE. inject_accuracy (pending) still reads the split 1 ns after the rise; a settled replica and reading the split at the margin read's SAE belong to the injection work.
   * - R3
     - The page has no bank disconnect before SAE, so a margin read regenerates on about 75 fF.
     - serious
     - A departure, now listed in the note on the read sequence; the disconnect belongs to the injection work (inject_accuracy and the margin record).
   * - R4
     - The long tail device's gate on SAE adds about 12 fF to SAE (estimate, 0.038 pJ).
     - serious
     - energy_read, pending with the energy work, which moves that gate to VDD
   * - R5
     - A three-gate wordline pulse removes about 42 fC and takes the losing node near 0.7 V at tt (estimate).
     - serious
     - bitline_min_v from the column testbench (CI run of commit 49d6381): 0.32 V at tt, 0.29 V at ss, 0.38 V at ff, 0.23 V at sf and 0.45 V at fs, below VDD/2 (pending, bitline_swing). gate_floor is met.
   * - R6
     - A 2.52/0.5 device with its gate at the rail does not bound the current near the plan's 40 uA (estimate 200 uA).
     - serious
     - Measured in the delay testbench from SAE to LAT: 119 uA at ss to 149 uA at ff on average, about three times the plan's figure but within 1.25x over the corners. At 40 uA the gain at LAT fell to 3 to 5 with the timer that meets 1.5 ns at ff (note on offset after a single cancel).
   * - R7
     - BYP falling after a bypassed read opens the bypass before the bitline is restored, leaving a gate below its settle point.
     - serious
     - Fixed: BYP also sets the bypass latch, so the bypass opens only once OC closes.
   * - R8
     - In a bypassed read TW rises from the clock one gate before XE_B falls, so the footer can pull the isolated drains down.
     - minor
     - Fixed: the footer stays off in bypassed reads.
   * - R9
     - At the end of a write, PRE_B and WLE fall in the same gate level, so the precharge can turn on while the wordline is still high.
     - minor
     - Not changed; column_rw writes and reads back the checkerboard at every corner with no error.
   * - R10
     - access_order passes at exactly zero.
     - minor
     - The row holds the plan's limit of 0 ns; the measured 0.07 to 0.11 ns are positive.

The reviewer's undecided items were checked against the netlist: LAT and the wordline stop node are restored while CLK is low and held by keepers that the fall frees, WE and INJE are made from PRE_B as before, and the cancel ramp trips before the rise at every corner in the delay testbench.

Reading of the cancel that starts from the same state
-----------------------------------------------------

The change of the note on reads that depended on the access before (bypass switches closed at every precharge until OC closes, the cancel ramp started by PRE_B, a sharper LAT and a stronger set-reset stage) was read by a reviewer given only the specification, the plan and a page describing the change with its development figures, who worked the cases by hand and ran no simulation. Figures marked as estimates are the reviewer's. The last column says what was done and which row, testbench or run shows it; figures named as CI come from the CI run of commit 3490ba8. The output latch's low-threshold inputs and the offset testbench's single transient came after this reading and were not read.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 36

   * - #
     - Case
     - Severity
     - What was done, and what shows it
   * - C1
     - Every read is now the first read after a cancel from VDD, which at ss stores little of the pair's threshold difference, so the offset at ss stays above 4 mV.
     - fatal
     - Not changed by this reading. offset_sigma at ss and sf stays pending (5.36 mV at ss and 3.71 mV at sf on 22 samples each, the other 8 at each giving no figure because a cell read returned the wrong data, CI), with the note on offset after a single cancel.
   * - C2
     - The sense delay misses 1.5 ns at ss and sf, and sf was met before only with the lean of the read before.
     - serious
     - The attempts on the delay are in the note on reads that depended on the access before. After the output latch's inputs were made low-threshold, sense_delay is met at tt, ff, sf and fs (1.38, 1.23, 1.50 and 1.43 ns, CI) and stays pending at ss (1.77 ns, CI).
   * - C3
     - The bypass switching in every access and the larger LAT and control inverters add more energy than the budget's margin (estimate 45 fJ).
     - serious
     - energy_read (1.87 pJ at tt against 1.48 pJ before the change, CI), pending with the energy work.
   * - C4
     - LAT falls through a NAND and an inverter while PRE_B falls through clk_n and one gate, in parallel from CLK, so a rising bitline could pull the output latch over before LAT is low.
     - serious
     - Fixed: the LAT inverter's NMOS is 3.36 um and its NAND's PMOS 1.68 um. In development runs LAT is below 0.45 V 9 ps (ff) to 25 ps (ss) before PRE_B falls below VDD - 0.45 V, against 64 to 90 ps after it without the fix and 360 ps after it at tt before the change. The column testbench checks DOUT before every next LAT at every corner (column_rw, CI).
   * - C5
     - The larger bypass PMOS adds to the gate node, so the pair's stored share falls and its term exceeds 1.4 mV (estimate 1.75 mV).
     - minor
     - The model's gate ratio, the lower of its two reads, is 0.68 at sf to 0.75 at fs (CI). The offset attribution record was not rerun.
   * - C6
     - After a long clock low at 105 C the diodes' current falls to the leakage of the larger bypass and of XE, whose mismatch could then set the stored offset (estimate 14 mV sigma).
     - serious
     - Not run with mismatch. With no mismatch, after a clock low of 1 us both gates stood at their diode level and every read after it was right at every corner (note on reads that depended on the access before), and the long_low testbench's margin reads either side of 10 us latched the right value at every corner (commit 3490ba8, outside CI).
   * - C7
     - Some development figures were taken before the last changes, and none covers margin mode or shows that reads of equal data pass.
     - minor
     - The CI run gives every figure of the changed circuit: column_rw with reads of equal data back to back and straight after writes (0 errors at every corner), inject_accuracy and search_flip_code in margin mode.

Reading of the wordline raised from release
-------------------------------------------

The change of the note on cell reads of mismatch samples (the read wordline raised from OC_B rather than after PRE_B, and WLE made by a NOR2 with a separate end gate) was read by a reviewer given only the specification, the plan and a page describing the change with its development figures, who worked the cases by hand and ran no simulation. Figures marked as estimates are the reviewer's. The last column says what was done and which row, testbench or run shows it; figures named as CI come from the CI run of commit 8402ee0. The stop's wait for PRE_B came from this reading, and it and the LAT timer's longer NMOS, which came after, were not read.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 36

   * - #
     - Case
     - Severity
     - What was done, and what shows it
   * - W1
     - In a normal read the cell's split overcomes the largest measured offset within about 10 ps (estimate), so a wordline late by tens of picoseconds costs little. The edge that loses a read is the wordline falling before the precharge is off, which wordline_lead does not check.
     - none
     - Added the row wordline_overlap (PRE_B rising to the selected wordline falling) beside wordline_lead in the column testbench at every corner (CI: the wordline rises 0.054 to 0.080 ns before PRE_B and falls 0.154 to 0.343 ns after it). column_rw_mismatch reads 16 reads on 10 samples at each corner (CI: 0 wrong in all 50 samples).
   * - W2
     - With BYP high the wordline rises with the clock and its five-gate pulse can end before PRE_B has risen (estimate: the wordline up 0.24 ns before PRE_B at tt against a 0.22 ns pulse), so the bypassed pair would read its own offset.
     - serious
     - Confirmed in a development run with BYP held high (the column_mismatch decks of attempt 5 in the note on cell reads of mismatch samples, rerun with BYP high): at ff the wordline fell 0.30 ns after the rise, before PRE_B passed VDD/2 at 0.33 ns, though the read was still right. Fixed: the stop's pull-down waits for PRE_B, and at ss the bypassed read's wordline now falls 0.32 ns after PRE_B (a deck of attempt 6 rerun the same way). The offset testbench reads a written cell with BYP high before every bypassed measured read and gives no figure if one returns the wrong data (CI: every sample at every corner gave a figure).
   * - W3
     - The offset at ss is near 7.8 mV sigma (estimate from the spread), about twice the limit, and the sense delay at ss stays over 1.5 ns. column_rw_mismatch no longer exercises a 30 mV read, because the cell now gives about 1 V at LAT.
     - serious
     - Not changed by this reading. offset_sigma (9.61 mV at ss, 6.64 mV at sf and 4.12 mV at tt on a new set of samples, CI) and sense_delay (1.76 ns at ss, CI) stay pending. The offset and delay rows are the 30 mV figures, and column_rw_mismatch holds the cell reads.
   * - W4
     - The losing bitline now falls to about 0 V, which costs about 0.18 pJ against the plan's 0.06 pJ line (estimate) and puts the energy budget out of reach.
     - serious
     - energy_read stays pending (1.94 pJ at tt, CI). The precharge and amplifier share hardly moved, 0.30 pJ against 0.29 pJ (CI), because before the change the losing bitline already fell to 0.24 to 0.40 V. bitline_swing stays pending.
   * - W5
     - With the losing bitline at 0 V the losing gate node could fall to about -0.53 V at ff, 105 C and 1.98 V (estimate) and forward-bias a junction.
     - serious
     - The column testbench's gate_min_v includes ff at 105 C and 1.98 V and stays at -0.001 V or above over the reads, within the -0.3 V row (gate_floor, CI). The crossings of the supply and temperature ranges were not rerun for this change.
   * - W6
     - The losing gate sits near 0 V for most of the access, and leakage could leave one side's stored charge changed for the next cancel.
     - minor
     - The bypass switches tie each gate to its bitline at every precharge, so no charge carries into the next cancel. The offset testbench's history_mv, the flip point after reads of 1 less the one after reads of 0, shows it (at most 0.94 mV, at ss, CI). The offset attribution record was not rerun.
   * - W7
     - The wordline is up while the precharge clamps both bitlines at VDD, the static read condition, for 70 to 110 ps.
     - minor
     - The cell was sized for that condition, and the read wordline met it before as well. No read noise margin testbench with cell mismatch was built. column_rw_mismatch reads each row three times after its write with mismatch on the whole column at every corner, where a disturbed cell would read wrong (CI: 0 wrong in all 50 samples), which covers 20 cells a corner.
   * - W8
     - The pair pulls the losing bitline to 0 V while the wordline is up.
     - none
     - That bitline is the cell's low side. column_rw_mismatch (CI: 0 wrong in all 50 samples).
   * - W9
     - If OC fell only in reads, the write's wordline would never rise.
     - minor
     - OC falls at every rise, because it is made from the inverted clock in every access, so the write's wordline rises 0.79 ns after the rise at ss, after WE (a column_mismatch deck of attempt 5 in that note, rerun with the control nets saved). column_rw writes the checkerboard and its inverse at every corner (CI: 0 errors).
   * - W10
     - A margin read with a row selected would add the cell's split to the injected one.
     - none
     - The margin reads of the project's testbenches select no row, as before. inject_accuracy and search_flip_code (CI).
   * - W11
     - The losing bitline and drain are now restored from 0 V in the low phase.
     - none
     - column_rw reads opposite data back to back and each row straight after its write at every corner, and every measured read of the offset testbench follows a cell read (CI).
   * - W12
     - If the stop node started the first access low, a first read would get no wordline, and a failed stop would leave the wordline up until LAT.
     - minor
     - The stop node is restored by a PMOS on CLK while the clock is low, and every testbench starts from power-up with the clock low. A run without the stop's pull-down was not made. LAT ends the wordline as the backstop.
