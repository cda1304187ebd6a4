# Sense delay with the causal read sequence

## Symptom
With every edge of the access made from the one before it, the delay testbench on the extracted core gave 1.45 ns at tt, 1.80 ns at ss, 1.31 ns at ff, 1.49 ns at sf and 1.55 ns at fs, against 1.5 ns (`signoff sim signoff/glasense.toml delay` at the five corners on the working tree of commit 76729b4 with the equalizer at 1.68 um).

## Cause
The intervals of the first read at ss, from release (OC falling through VDD/2):

| Interval | ss (ns) |
|---|---|
| OC to XE rising | 0.14 |
| XE to XE_B falling | 0.13 |
| XE_B to SAE rising | 0.11 |
| SAE to LAT (timer) | 0.81 |
| LAT to DOUT, rising / falling | 0.45 / 0.60 |

The three gate levels to the tail are within the plan's budget (0.38 against 0.48 ns). The LAT timer is set so that the gain at LAT is at least 10 at ff, where it is 11.1, and at ss the same timer gives a gain of 24.6. The regeneration is faster at -40 C than at 105 C for the same tail current, while the timer's long NMOS is not, so at ss LAT comes about 0.2 ns later than a gain of ten needs. LAT itself rises 0.29 ns after the timer node passes VDD/2 at ss, because that node falls slowly into an inverter that drives the latch's foot and about 15 fF of wiring. The falling DOUT comes three stages after LAT.

## Attempts
Delay testbench at the five corners on the extracted core (tt / ss / ff / sf / fs), each change applied to the netlists of `signoff sim` and rerun, on 2026-12-25.

| Attempt | Change | Sense delay (ns) | Least gain at LAT |
|---|---|---|---|
| 1 | causal sequence with the first-drawn tail (2.52/0.6 low threshold) and timer (2.0 um) | 1.32 / 1.67 / 1.19 / 1.38 / 1.44 | 9.8 at ff |
| 2 | 1 with the tail bounded by a 0.84/0.15 switch above 2.52/0.5 and the timer at 2.6 um | 1.44 / 1.80 / 1.30 / 1.49 / 1.55 | 13.2 at ff |
| 3 | 2 with SAE's NMOS at 2.52 um, which cuts the tail sooner at LAT | 1.49 / 1.86 / 1.34 / 1.54 / 1.60 | 12.8 at ff |
| 4 | 2 with the long tail device's gate at VDD and the timer at 2.5 um | 1.39 / 1.72 / 1.26 / 1.43 / 1.49 | 9.7 at ff |
| 5 | 2 with the equalizer at 1.68 um (note on memory at release) | 1.45 / 1.80 / 1.31 / 1.49 / 1.55 | 11.1 at ff |

Attempt 1 misses the gain at LAT at ff and shares the first tail's offset (note on offset after a single cancel). Attempt 5 is kept.

## Status
Not met at ss and fs. A LAT timer whose delay falls with temperature as the regeneration time does, a sharper LAT edge, a two-stage output path and the lighter bitline of a compact core are the next steps.
