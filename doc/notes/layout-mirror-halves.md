# Mirrored halves of the drawn core

layout/core.py draws the left half of every row (BL, GL, DL and the devices that serve them) and produces the right half as its mirror image about the core's centre line, with every net renamed (BL to BLB, GL to GR, DL to DR, QB to Q, DOUT to DATA_B, SN1 to RN1, sign_n to SIGN, left to right). Devices that cannot be mirrored sit on the centre line: the ABBA pair, the equalizer between the PMOS cross switches, the foot and tail, and the mode and sign inverters. Channel tracks and met3 trunks are allocated in mirrored pairs, and a net shared by both halves takes the centre column or a mirrored pair of columns.

## Symptom
The extracted core of commit 62de6e1 passed DRC and LVS but did not read. The edges of the switching nets after the offset was stored landed on the two halves unequally and gave a differential kick of 15 to 25 mV against the 30 mV read signal, and `signoff sim signoff/core.toml core_delay --corner tt` ended in a measure error. The gain at LAT fell from 8 on the schematic to about 2.

| Coupling (fF) | Left | Right |
|---|---|---|
| DL, DR to OC | 1.24 | 0.23 |
| DL, DR to XE | 0.22 | 1.12 |
| S to BL, BLB | 0.99 | 0.08 |
| S to GL, GR | 1.15 | 0.34 |
| LAT to BL, BLB | 0.17 | 0.99 |
| sign_n to BL, BLB | 0.06 | 0.57 |

## Cause
Every trunk went to the free column nearest its own pins and every channel was packed net by net, so a shared net such as S, LAT or XE ran beside one bitline or gate node and not the other. The rows were mirrored by their device lists only, so the pins, and with them the tracks, did not fall at mirrored places. The CL and CR quad lay over the amplifier rows, so every track of those channels passed under the bitline plates, and the gate-node trunks stood in the columns next to S and DL.

## Fix
- A row is planned as its left half, an optional group on the centre line and the mirrored half, and neighbours that face each other with one net are joined in li with a single riser.
- A net and its mirror share one track when each keeps to its own side. Pairs that must cross the centre line (Q and QB, DOUT and DATA_B, the quad's diagonals, the injector's bit 3 plates) take a track each, stacked as a group that reads the same from either end with the names swapped, in the middle of the channel.
- The ABBA pair joins its gate pads in li (GR at pad height, GL 0.9 um higher) and its facing DR drains in li. The outer DL drains meet on a met2 track of their own, and the DR drains rise to a track of the same extent, so both drains carry the same met2. The cross switches sit on the side of their bitline and reach the other drain through the pair.
- The equalizer sits between the PMOS cross switches, its ends joined in li to theirs, so the bitlines rise beside it at mirrored places.
- The quad is now on top of the core, as two rows of units about a channel of their own, with the columns 4 um apart. Their exits stand in the order GL, BL, BLB, GR, so the gate nodes' risers never stand side by side.
- BL, BLB, GL and GR take their trunks first, keep the trunk columns beside them empty, keep their first trunk off other nets' risers, and take the lowest tracks of each channel with an empty track next to any other signal.

## Results
You can reproduce the figures with `signoff extract signoff/core.toml glasense_core` followed by `.venv/bin/python layout/parasitics.py`, which now meets all of its targets. The checker also compares DOUT with DATA_B, SN1 with RN1 and sign_n with SIGN as mirrored pairs. The worst difference between a net's coupling to the two halves is 0.09 fF (S to GL and GR), against 0.92 fF before.

| Figure (fF) | Before | After | Limit |
|---|---|---|---|
| DL, DR to OC | 1.24, 0.23 | 0.56, 0.55 | |
| DL, DR to XE | 0.22, 1.12 | 0.19, 0.17 | |
| S to BL, BLB | 0.99, 0.08 | 0.21, 0.21 | |
| S to GL, GR | 1.15, 0.34 | 0.50, 0.41 | |
| LAT to BL, BLB | 0.17, 0.99 | 0.55, 0.54 | |
| sign_n to BL, SIGN to BLB | 0.06, 0.10 | 0.28, 0.28 | |
| C(GL, GR) | 1.91 | 0.45 | 0.5 |
| C(BL, GR), C(BLB, GL) | 0.60, 0.72 | 0.15, 0.14 | 0.5 |
| C(GL, DL), C(GR, DR) | 1.58, 1.89 | 0.64, 0.64 | 0.8 |
| BL, BLB wiring without C(BL, GL) | 18.30, 17.14 | 14.89, 14.95 | 15 |
| GL, GR wiring without C(BL, GL) | 10.75, 9.95 | 6.88, 6.61 | 8 |

The extracted core now reads both codes. `signoff sim signoff/core.toml core_delay --corner tt` gives a sense delay of 1.543 ns with a gain at LAT of 2.49, and the reads of either sign develop 29.2 mV and 26.7 mV in the first 0.1 ns after the split, so about 1.3 mV of offset toward BL is left. `signoff run signoff/core.toml` passes DRC, LVS, extraction and the layout fault, and gives 1.33 ns (ff) to 2.14 ns (ss) for the sense delay.

## Status
The sense delay misses its 1.5 ns limit at tt, ss and sf, because the regeneration is still far slower than on the schematic (gain 2.5 against 8). Two loads of the loop grew and are not judged by the checker. C(DL, DR) is 2.85 fF, mostly the two drain join tracks and the crossing drain tracks, and keeping DL and DR off neighbouring tracks took it only to 2.3 fF while BLB went over its limit. The tail node S carries 20.9 fF, of which 1.5 fF goes to DOUT. The core grew from 1154 um2 to 2059 um2, because the quad no longer lies over the amplifier rows and the quiet tracks and columns take room. The entry for core_sense_delay in signoff/pending still gives the figures of the old layout.

## Runs
The figures before come from commit 62de6e1, those after from commit 6f8094d, with `signoff extract signoff/core.toml glasense_core`, `.venv/bin/python layout/parasitics.py`, `signoff sim signoff/core.toml core_delay --corner tt --out run/cd_tt` and `signoff run signoff/core.toml`.
