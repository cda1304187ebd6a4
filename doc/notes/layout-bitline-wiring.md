# Bitline wiring of the drawn core

## Symptom
The extracted core carries 27.9 fF of wiring on BL and 27.1 fF on BLB, where the schematic core has estimated 2 fF a bitline (CWL and CWR, for 20 um of metal 2).

## Cause
Each bitline reaches the precharge, the amplifier switches, the CL and CR plates, the latch inputs and the injector's mode switches, which sit in five rows spread over about 30 um of the core, and it is tapped in six channels. About 5 fF of each total goes to the supplies. The largest single share, 7.3 fF from BL to GL (7.4 fF from BLB to GR), lies in parallel with CL and CR because the gate-node tracks run beside their bitlines. The rest is coupling to other nets in the channels and to neighbouring trunks, 1.7 fF of it between BL and BLB.

## Status
Open. The delay and offset testbenches still see the 2 fF estimate, so the sense delay and offset rows must be rerun on the extracted core before the layout counts as done. Moving the injector's mode switches next to the latch took about 4 fF off each bitline. An empty trunk column beside each bitline trunk took only 0.4 fF more off each bitline and cost 53 um2, so it was not kept.

## Runs
`signoff extract signoff/core.toml glasense_core`, summed by net from build/extracted/glasense_core.spice, on the layout of the commit that adds this note. The 4 fF and 0.4 fF figures come from the same command on layouts drawn between commits f9846eb and 3b2266e.
