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
Every trunk was placed at the free column nearest the centroid of its own pins, and every track was packed on its own, so the two halves of a pair met different neighbours and ran different lengths. The ABBA pair was also one strip of shared diffusion, which gives DL its two outer drain regions and DR one shared inner region, so DL had 0.58 um2 of drain junction against 0.32 um2 for DR.

## Fix
The trunks of BL and BLB, GL and GR, DL and DR, top_left and top_right, Q and QB, and XQ and XQB are placed as mirror images about the core's centre line, and their tracks in every channel are given mirrored extents. Wherever BL, BLB, GL and GR all meet, they take four tracks of their own in the order BL, GL, GR, BLB, so each gate node has its own bitline on one side and the other gate node on the other. The pair is now drawn as an A-B strip and a B-A strip side by side, so each drain has two end regions of 0.29 um2 and the sources are inside. The mode switches moved from the switch row to the two upper injector rows, which took about 4 fF off each bitline. The latest extraction gives:

| Net pair | Left (fF) | Right (fF) |
|---|---|---|
| BL, BLB | 27.85 | 27.13 |
| GL, GR | 17.34 | 17.92 |
| DL, DR | 9.53 | 9.46 |
| BL to GL, BLB to GR | 7.26 | 7.38 |
| BLB to GL, BL to GR | 0.92 | 0.76 |
| INJ to top_left, INJ to top_right | 0.13 | 0.13 |

## Status
The remaining differences (0.6 fF on the gate nodes, 0.16 fF on the cross terms, 0.7 fF on the bitlines) have not been simulated yet. They must be checked with the offset testbench on the extracted core, against the 0.8 mV budget for layout asymmetry.

## Runs
`signoff extract signoff/core.toml glasense_core`, summed by net from build/extracted/glasense_core.spice, on the layout as drawn between commits f9846eb and 3b2266e (first table) and on the layout of the commit that adds this note (second table).
