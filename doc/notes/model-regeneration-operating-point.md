# Model regeneration rate and its operating point

## Symptom
The model's sense delay is release to tail, plus t = tau ln(G)/(A - 1), plus LAT to DOUT. The first version took tau and A from the admittance of half the latch at 20 MHz, with both bitlines at their common mode and both gates at their mean at the tail edge. It missed the extracted core by 5.7% at tt, 38% at ss, 10% at ff, 12.7% at sf and 31% at fs (model_delay_agreement allows 15%).

## Cause
The capacitance read from the admittance at 20 MHz was 125 fF a side at tt and 202 fF at ss, against the 63 fF that the delay testbench's own calibration gives for a bitline. The cross switches' resistance against the drain node puts a pole in the loop, and a pole read on the jw axis looks like extra capacitance (gm k tau_p, about 60 fF at tt). The switches' PMOS carries the current near VDD, so the error grew where the PMOS is slow (ss and fs). The split also grows from each gate's own level: the two gates stood 130 to 150 mV apart at the tail edge with no mismatch, because each read leaves part of itself stored (note on memory at release).

## Attempts
All runs are development runs of the model testbench through its command, with the kit header and cells that `signoff sim` writes, on the tree that became commit c322d9a.

1. Operating point later in the tail-to-LAT window (a fifth, a quarter, two fifths and half of it). The error at ss grew to 35 to 46%, because the apparent capacitance grew as the bitlines fell.
2. The admittance swept from 10 MHz to 3 GHz and fitted to Y = G - gm k/(1 + jw tau_p) + jwC, with G from a second run with the gates held, and the growth rate taken as the positive root of (1 + rate tau)(1 + rate tau_p) = A. C came back to 58 to 65 fF. Errors 3.3, 14.5, 5.7, 15.2 and 5.9% (tt, ss, ff, sf, fs), so sf still missed.
3. The fit of attempt 2, biased at each read's own bitline and gate levels at its tail edge rather than at their means, one small-signal run a read. Errors 7.5, 13.5, 4.8, 7.3 and 3.8%.

## Fix
Attempt 3 is the model. `make model-record` on commit 7fa4f64 (45 points of process, supply and temperature) found the model within 13.5% of the extracted core everywhere.
