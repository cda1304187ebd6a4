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

## Status
Not met. Both the pair and the cell must stop. The wordline has to fall well before LAT in a cell read, and the pair's pull must end once the split is large, without slowing a 30 mV read at ss.
