# Unequal wiring on the differential nets

## Symptom
The first extraction of the compacted core gave these wiring capacitances, each the sum of every capacitor that Magic extracts on the net:

| Net pair | Left (fF) | Right (fF) |
|---|---|---|
| BL, BLB | 27.97 | 30.15 |
| GL, GR | 16.84 | 15.93 |
| DL, DR | 10.61 | 8.94 |
| BL to GL, BLB to GR | 4.16 | 2.86 |
| BLB to GL, BL to GR | 0.38 | 0.62 |

A difference in the gate-node capacitance turns a common-mode step of the bitlines into a differential one at the gates, and the cross terms (BLB to GL, BL to GR) inject the opposite bitline straight into a gate.

## Cause
Every trunk was placed at the free column nearest the centroid of its own pins, and every track was packed on its own, so the two halves of a pair met different neighbours and ran different lengths. The ABBA pair also gives DL two outer terminals against one inner one for DR.

## Fix
The trunks of BL and BLB, GL and GR, DL and DR, top_left and top_right, Q and QB, and XQ and XQB are placed as mirror images about the core's centre line, and their tracks in every channel are given mirrored extents. Wherever BL, BLB, GL and GR all meet, they take four tracks of their own in the order BL, GL, GR, BLB, so each gate node has its own bitline on one side and the other gate node on the other. The mode switches moved from the switch row to the two upper injector rows, which took about 4 fF off each bitline. The latest extraction gives:

| Net pair | Left (fF) | Right (fF) |
|---|---|---|
| BL, BLB | 27.99 | 27.27 |
| GL, GR | 17.27 | 17.74 |
| DL, DR | 9.67 | 9.15 |
| BL to GL, BLB to GR | 7.22 | 7.35 |
| BLB to GL, BL to GR | 0.89 | 0.75 |
| INJ to top_left, INJ to top_right | 0.13 | 0.13 |

## Status
The remaining differences (0.5 fF on the gate nodes, 0.14 fF on the cross terms) have not been simulated yet. They must be checked with the offset testbench on the extracted core, against the 0.8 mV budget for layout asymmetry.

## Runs
`signoff extract signoff/core.toml glasense_core`, summed by net from build/extracted/glasense_core.spice, on the layout as drawn between commits f9846eb and 3b2266e (first table) and on the layout of the commit that adds this note (second table).
