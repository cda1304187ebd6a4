# Core delay at ss

## Symptom
After the memory fix of the note on memory at release the core delay row (sense delay of the drawn core alone, at most 1.5 ns) was met at tt and ff but was 1.81 ns at ss and 1.53 ns at sf and fs. From LAT to DOUT took 0.5 to 0.6 ns at ss, because the output latch resolved slowly: Q fell in about 0.3 ns through its NMOS cross pair of 1.68/0.3.

## Attempts
Figures are from the core delay testbench on the extracted core of commit 34f658f in a development harness (as in the note on memory at release), as tt / ss / ff / sf / fs, all on attempt 3 of the memory note.

| Attempt | Change | Sense delay (ns) |
|---|---|---|
| 1 | NAND PMOS of the set-reset stage at 1.68/0.35 low threshold, half the gate load on Q and QB | 1.49 / 1.89 / 1.34 / 1.62 / 1.58 |
| 2 | NAND PMOS at 1.26/0.15 regular threshold | 1.52 / 1.99 / 1.33 / 1.75 / 1.57 |
| 3 | cross pair at 1.68/0.15 | 1.39 / 1.77 / 1.26 / 1.50 / 1.50 |
| 4 | cross pair at 2.52/0.2, the same area as 1.68/0.3 | 1.41 / 1.80 / 1.28 / 1.53 / 1.52 |
| 5 | input and cross pairs at 2.52/0.2 | 1.35 / 1.70 / 1.21 / 1.42 / 1.45 |
| 6 | 5 with the foot at 3.36/0.15 | 1.31 / 1.65 / 1.18 / 1.38 / 1.40 |
| 7 | 5 with the foot at 6.72/0.15 | 1.29 / 1.63 / 1.16 / 1.36 / 1.38 |

Attempts 1 and 2 were slower, because the NAND's PMOS sets DOUT as soon as QB has moved a little. Attempt 3 shortens the cross pair, which raises its mismatch. Attempt 6 is kept: the pairs keep the area, and so the matching, of the 1.68/0.3 devices, and attempt 7 adds LAT load for 20 ps. The signoff run of core.toml on that commit gave 1.316 / 1.657 / 1.175 / 1.397 / 1.412 ns, and 1.67 ns at ss after the injector change of the note on the injector's gate lines, whose rows move the latch.

## Status
Not met at ss. In the second read at ss the split at LAT is 350 mV against 620 mV in the first read, because the memory of the note on memory at release still favours the previous data. The read of the first data takes 1.50 ns there.
