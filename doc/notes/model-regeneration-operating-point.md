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

Once every cancel started from VDD (note on reads that depended on the access before), attempt 3 missed at sf by 37% (model testbench in `signoff sim` on the tree of commit 4618cbd before the change below). At the tail edge at sf the bitlines stood at 1.599 V and the gates at 1.553 V with VDD at 1.62 V, G was 106 uS against 23 uS at tt, and the loop gain was 4.2, so the model's rate was half the real one, which grows as the bitlines fall.

4. The fit of attempt 3 at three points of each read's regeneration, its start, halfway to LAT and at LAT, each with the common mode of the bitlines and of the gates at that instant and the split of the start, and the mean rate taken by Simpson's rule. Errors 4.2, 15.1, 7.2, 11.4 and 8.7%. The model was fast at ss, where SAE rises slowly and the tail's full current, which the small-signal runs assume, comes only near the top of its edge.
5. Attempt 4 with the regeneration started at SAE's 90% point rather than its 50% point. Errors 0.5, 9.9, 1.4, 6.0 and 0.6%.

## Fix
Attempt 5 is the model. The three small-signal runs a read cost a few seconds each. The residual offset and the noise estimate are still taken at the start of the regeneration. `make model-record` on commit 7fa4f64 (45 points of process, supply and temperature) found attempt 3 within 13.5% of the extracted core everywhere. It has not been rerun with attempt 5.
