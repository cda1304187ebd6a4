Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below came with a failing case worked by hand, and each was fixed in the architecture before design started. A second set of cases was raised later against the same plan; those are in the second table. The last column names the testbench, row or run that shows the case in the current design. Figures of the sign-off rows come from the CI run of commit 76a9f94 on 2026-12-25 (README, Results), and those of the second table from the runs described in the notes it names.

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
