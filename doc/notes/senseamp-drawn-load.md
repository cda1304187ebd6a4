# Gain and delay on the drawn load

## Symptom
The first drawn core (commit e9e757d) failed its own delay testbench at tt: the split stayed near 40 mV until LAT and the first judged read returned the wrong value. With every coupling capacitor of the extraction split into two grounded halves, the read was right but the gain at LAT fell to 2.1 to 2.4 at tt, ss and ff (8.1 at tt on the schematic), and the sense delay was 1.28 ns at tt and 1.79 ns at ss.

## Cause
Two separate effects.

The coupling capacitors were not mirrored. OC coupled 1.24 fF into DL and 0.23 fF into DR, XE 1.12 fF into DR only, and S and LAT each about 0.9 fF more into one side than the other. Their edges after release land as a differential step of 15 to 25 mV, which the stored offset cannot cancel because it comes after the store. That is a layout fault, handled in the note on mirrored halves.

The drawn wiring added about 18 fF to each bitline and 11 fF to each gate node. The amplifier regenerates through the bitlines, so its time constant is roughly the bitline capacitance over the pair's gm times CL/(CL + C_GL), and both terms moved the wrong way. At ss the critical path also had four rising edges (PRE_B, SAE, LAT, DOUT) that waited for a PMOS threshold of about 0.9 V at 1.62 V and -40 C.

## Attempts
Each line is one development run per corner of the delay testbench's deck on the extracted core of commit e9e757d with the couplings grounded (read 1 / read 0). Gain is the split at LAT over the split at SAE, and the delay runs from release to 90% of DOUT.

| Change | tt gain | tt delay (ns) | ss gain | ss delay (ns) | ff gain |
|---|---|---|---|---|---|
| none | 2.4 / 2.0 | 1.28 / 1.32 | 2.3 / 2.0 | 1.79 / 1.84 | 2.1 / 1.6 |
| 1. timer 0.42/3.2 instead of 0.42/2.2 | 3.7 / 3.1 | 1.46 / 1.51 | 3.3 / 3.2 | 2.04 / 2.08 | |
| 2. tail 1.68/0.6 | 2.6 / 2.1 | 1.32 / 1.37 | 2.3 / 2.9 | 1.85 / 1.88 | |
| 3. cross switches 1.68 | 2.8 / 2.4 | 1.27 / 1.31 | 3.1 / 2.8 | 1.75 / 1.80 | |
| 4. pair 2/0.25 a finger, tail 1.68/0.6 | 3.9 / 3.6 | 1.29 / 1.34 | 7.3 / 8.1 | 1.81 / 1.86 | 3.2 / 2.3 |
| 5. as 4 with cross switches 1.68 and CL units 3.7 um | 8.0 / 7.3 | 1.25 / 1.30 | 8.7 / 10.5 | 1.79 / 1.83 | 5.9 / 4.8 |
| 6. as 5 with low-threshold PMOS in PRE_B, SAE and LAT drivers, LAT inverter skewed | 13.1 / 11.6 | 1.20 / 1.24 | 5.8 / 5.3 | 1.51 / 1.56 | 11.8 / 10.2 |
| 7. as 6 with low-threshold PMOS in the NAND latch | | | 5.8 / 5.3 | 1.44 / 1.51 | |
| 8. as 7 with a low-threshold tail 2.52/0.6 and the timer at 0.42/2.0 | 17.9 / 15.7 | 1.17 / 1.21 | 11.5 / 10.5 | 1.41 / 1.47 | 15.6 / 14.4 |

Attempt 8 gave 9.9 / 9.0 at sf (delay 1.19 / 1.22 ns) and 27 / 26 at fs (1.26 / 1.31 ns). A wider pair and tail raised the gain most, because gm grows at the same overdrive; a larger CL alone (2.8 / 2.4 at tt) did little. The low-threshold tail raised the current most where it was lowest (ss, sf), which evened the gain over the corners.

## Fix
Attempt 8 is in the cells: pair fingers 2/0.25, cross switches 1.68/0.15, CL and CR units 3.7 um, tail nfet_01v8_lvt 2.52/0.6, timer 0.42/2.0, low-threshold PMOS on PRE_B, SAE, LAT and the NAND latch's pull-ups. The figures on the mirrored layout are in the README, Results.
