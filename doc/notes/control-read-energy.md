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

## Control block of gate cells
The control block was rebuilt from a few gate cells (inverter, NAND2, NOR2, NOR3) and a handful of placed devices, with the backup delay, the split detector and the separate TW driver removed. A development deck of the delay testbench's reads gave each gate of the control block its own supply source, and the charge each drew in one read at tt (rise to rise, 2026-12-25) was:

| Gate | Net it drives | Energy (fJ) |
|---|---|---|
| XLAI | LAT (output latch foot and reset, SAE and WLE gates, keeper) | 44 |
| XLTP | LAT timer, restored in the precharge | 37 |
| XPRG | PRE_B | 35 |
| XXEG | XE | 27 |
| XOCG | OC | 25 |
| XSAD | SAE | 21 |
| XCKI | clk_n | 18 |
| XWLG | wle_n | 16 |
| XCDP | cancel ramp | 13 |
| XCRI | cancel_n | 11 |
| XPSG | PS_B and TW | 11 |
| XOCI | OC_B | 10 |
| XSAG | sae_n | 10 |
| XXEI | XE_B | 6 |
| all of VDDC | | 284 |

The whole column then drew 0.60 pJ a read in the column testbench at tt: control 0.29 pJ, output latch 0.11 pJ (its larger input and cross pairs and the symmetric NANDs), precharge and amplifier 0.12 pJ and wordline 0.08 pJ.

## Attempts
1. Control rebuilt from gate cells with one gate a phase: control 0.41 to 0.33 pJ, whole read 0.58 pJ.
2. Backup delay and detector removed, LAT from the timer: control 0.29 pJ, whole read 0.60 pJ, because the output latch grew at the same time.

3. LAT's inverter halved (XLAP and XLAN at half width), on the extracted core of the first drawn layout (commit e9e757d) at tt, in the column testbench: control 0.430 to 0.415 pJ, whole read 0.867 to 0.848 pJ. The slower LAT edge cost more delay at ss than it saved, so the change was reverted.

On the extracted core with the cross switches opening at LAT, the drains preset through the cross switches, a 1.68 um precharge and the faster output latch, the column testbench at tt (signoff sim column --corner tt on commit 92dfd4e) gave 1.36 pJ a read: control 0.76 pJ, output latch 0.27 pJ, precharge and amplifier 0.25 pJ and wordline 0.08 pJ. The bitline falls to VSS in a column read before the LAT timer fires (see the note on the gate floor in column reads), so the bitline, drain and XE energies are at their largest.

## Status
Not met. The largest items left are LAT's own driver and load, the timer node (whose inverter input and long device make it about 10 fF), and PRE_B. The next step is a smaller LAT inverter with the WLE stop moved off LAT, and a timer node that drives a minimum inverter.
