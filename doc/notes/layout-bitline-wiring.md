# Bitline wiring of the drawn core

## Symptom
The extracted core carries 23.4 fF of wiring on BL and 22.5 fF on BLB, and 15.8 fF on GL and 15.3 fF on GR. Before the redesigned amplifier and latch were drawn, the figures were 27.9 fF and 27.1 fF on the bitlines and 17.3 fF and 17.9 fF on the gate nodes. The schematic core carries no wiring estimate, so every testbench that reads cells/glasense_core.spice sees none of it.

| Net | Wiring (fF) | Of which to the supplies (fF) |
|---|---|---|
| BL | 23.39 | 5.72 |
| BLB | 22.53 | 5.48 |
| GL | 15.84 | 2.54 |
| GR | 15.33 | 2.37 |
| DL | 9.11 | 1.03 |
| DR | 9.09 | 0.88 |

## Cause
Each bitline reaches the precharge, the amplifier switches, the CL and CR plates, the latch inputs and the injector's mode switches, which sit in five rows spread over about 30 um of the core. The largest single share, 5.1 fF from BL to GL (5.4 fF from BLB to GR), lies in parallel with CL and CR, so it adds to the stored capacitance rather than to the gate node's load. The gate-node tracks run beside their bitlines for about 13 um in the channels of the quad, which at Magic's met2 sidewall coefficient accounts for only about 0.5 fF, so the bulk is estimated to be the fringe of each MIM unit's top plate over its wider met3 bottom plate. That split was not extracted separately. Without that share, GL carries about 10.8 fF against the 30 fF of CL. Of this, 1.9 fF goes to GR, 1.6 fF to DL and 1.2 fF to S. The met3 trunks of DL and S stand in the columns next to the GL trunk, and the gate fingers of GL and GR are neighbours in the ABBA pair.

## Changes
Each NMOS cross switch is placed on the side of the bitline it connects (XXENR on the left, XXENL on the right), so in the channel above the pair the drains cross the row instead of the bitlines. This took 2.2 fF off BL and 1.8 fF off BLB, and it added 0.5 fF to each drain. The latch NMOS row is now placed with the foot XNF on the core's centre line rather than the row's middle. As a result, the mirrored BL and BLB tracks above it shrank from 9.9 um to 7.8 um and share one track, which took another 0.8 fF off BL, 1.2 fF off BLB and 9 um2 off the core.

Before the redesign, the injector's mode switches were moved next to the latch, which took about 4 fF off each bitline.

Two changes were tried and not kept:

- An empty trunk column beside each bitline trunk took only 0.4 fF more off each bitline and cost 53 um2.
- Empty columns on both sides of the GL and GR trunks took 1 fF of non-bitline wiring off GL. They also moved the trunks closer to the bitline trunks, which added 0.7 fF to each bitline.

## Status
Open. The delay and offset testbenches still read the schematic core without wiring, so the sense delay and offset rows must be rerun on the extracted core before the layout counts as done. Two further steps were not tried. Moving the footer and tail into the pair row would remove the S trunk beside GL. Spacing GL and GR one track apart in the two channels of the quad would cut their coupling, at about 18 um2.

## Runs
The figures come from `signoff extract signoff/core.toml glasense_core`, summed by net from build/extracted/glasense_core.spice. The current figures are for the layout of commit a26c047, where `signoff run signoff/core.toml --only drc,lvs,pex` passes with glasense_core.area_um2 at 1154.3 and glasense_core.wiring_fF at 346.2. The figures for the redesigned circuit before the two changes (26.4 fF on BL, 25.5 fF on BLB, 16.3 fF on GL and 15.8 fF on GR) are for commit 87cdff3. The trial of the empty columns beside the gate-node trunks was the same command on a layout drawn on commit 87cdff3. The figures from before the redesign come from commit ddce49d, and the 4 fF and 0.4 fF results from layouts drawn between commits f9846eb and 3b2266e.
