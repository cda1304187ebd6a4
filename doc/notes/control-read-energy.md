# Control energy per read

## Symptom

The control block draws 0.417 pJ from VDD and 0.124 pJ from VDDW per read at tt (a read following a read, from one clock fall to the next). The control share of the read energy budget is 0.17 pJ, and the whole column must stay under 0.4 pJ.

## Cause

The specified loads alone (PRE_B 5 fF, PS_B 2, OC 2, OC_B 2, XE 3, XE_B 3, TW 2, SAE 4, LAT 4) are 27 fF, or about 0.09 pJ at 1.8 V. A read toggles 23 further nets on VDD (clock buffers, the cancel and backup timing, the sense and tail gates, the LAT latch and the gates that end the read), each a few fF of gate and junction, and these make up the rest. A version with every device at minimum size drew about 0.36 pJ, but LAT then fell after PRE_B and TW rose before PS_B. On VDDW, WLE_B's 20 fF costs 0.077 pJ and WLE 0.045 pJ.

## Status

Not met. The largest VDD items are the SAE driver, the stop buffer, LAT, clk_d with the cancel element, XE and PRE_B, each 24 to 29 fJ. A share near 0.15 pJ needs fewer switching nets in a read or smaller specified loads, not smaller devices.

WLE_B was removed later, when the selected row gained a transmission gate to WLE; see the note on the wordline pull-down. The current read energy of each supply group is in the README, Results.

## Runs

The figures in this note come from ngspice runs of the block's own development testbench at the corners named, before commit 232a5bb with the block as it stood then. That testbench is not kept in the repository, so the figures describe that state and are not rerun by CI.
