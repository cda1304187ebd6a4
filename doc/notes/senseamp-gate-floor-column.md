# Gate floor in column reads

## Symptom
On the extracted core the column testbench at tt gave a lowest gate node of -0.48 V, against the gate floor row's -0.3 V. In a read the losing bitline fell from 1.85 V to 0.28 V in 0.5 ns and to -0.07 V 0.75 ns after the rise, and the gate node on that side followed it through CL to -0.44 V. The delay testbench, whose split is 30 mV, sees the same bitline fall only to about 0.3 V.

## Cause
The LAT timer fires about 0.87 ns after release at tt, which suits the 30 mV split of the delay testbench. A cell read gives a split of more than 100 mV by the time the tail opens, so the pair regenerates to the rail before LAT opens the cross switches. The drawn core's larger pair and tail, sized for the gain at LAT on the drawn load (see the note on gain and delay on the drawn load), make this faster.

## Attempts
Column testbench at tt on the extracted core of commit 92dfd4e, in a development harness (the signoff deck of the column copied with signoff's start-up file, the change applied to it).

1. The core as committed: lowest gate node -0.47 V, no read error, 1.34 pJ a read.
2. A NAND2 on BL and BLB that turns SAE, WLE and the cross switches off once either bitline falls through its trip point: -0.40 V, one read error, 1.36 pJ. The losing bitline still reached 0.05 V, because the detector and its gates take about 0.2 ns, in which the bitline falls about 0.7 V.
3. PMOS cross switches only, which cannot pull a bitline below about one PMOS threshold: -0.37 V, no read error, 1.30 pJ. The pair then stops near 0.9 V, but the cell keeps its wordline until LAT and takes the bitline to 0.17 V by itself. In the core delay testbench this also cut the gain at LAT to 3.6 at ss and 0.8 at sf.

4. The read wordline as a pulse ended from its own rise (a dynamic stop node trips one gate after WLE rises, and WLE falls two gates later), with the tail bounded by a 0.84/0.15 switch above a 2.52/0.5 device and the read sequence made edge from edge (note on the read sequence): no read error at any corner, and the lowest gate node was within 0.5 mV of VSS at every corner (`signoff sim signoff/glasense.toml column` at the five corners on the working tree of commit 76729b4). The lowest bitline in a cell read, which the column testbench now prints as bitline_min_v, was 0.40 V at tt, 0.28 V at ss, 0.48 V at ff, 0.23 V at sf and 0.53 V at fs, because SAE falls 0.19 ns after LAT and the bounded pair keeps pulling until then. A 3x NMOS in SAE's gate raised it to 0.33 to 0.60 V but slowed every read by 0.05 ns, through the extra load on XE_B and LAT, and was not kept.

## Status
The gate floor is met with attempt 4. The losing bitline is not yet held at VDD/2 in a cell read.
