# Margin search biased by the previous read

## Symptom
The search testbench runs the margin search through d_cosim on the column, with INJ at 91.5 mV and no mismatch. It reported a flip code of -5 at tt, ss, sf and fs and 0 at ff, against the row's limit of one code either side of zero. Every search bisected with 7 reads. After the end checks (+15 reads 1, -15 reads 0), each read at tt, ss, sf and fs gave the opposite of the read before it: code 0 read 1, -8 read 0, -4 read 1, -6 read 0 and -5 read 1.

| Corner | Flip code | Setup of the inputs (ns) | Run time (CPU s) |
|---|---|---|---|
| tt | -5 | 1.037 | 32 |
| ss | -5 | 1.047 | 29 |
| ff | 0 | 1.011 | 27 |
| sf | -5 | 1.037 | 22 |
| fs | -5 | 1.023 | 30 |

## Cause
The pair stores the previous read, as in the note on memory at release, and in margin mode the stored part is larger than the injected split of several codes. The testbench prints GL - GR at release for every read. In the first read, which follows only idle cycles, it is under 0.7 mV at every corner. In the reads that follow a read of 1 it is -13 mV at tt, -47 to -61 mV at ss and -4 to -18 mV at sf and fs, and in those that follow a read of 0 it is +16 to +28 mV at tt and +79 to +94 mV at ss. Each sign favours the opposite data. At ff it stays within 2.6 mV and the search lands on 0.

Separate probe runs at tt, with plain bench sources and the same INJ, show that the column itself misreads and that the d_cosim set-up and the 1.0 ns setup of the inputs are not the cause:

| Sequence | Read result |
|---|---|
| idle cycles only, then code 0 and code +1 | 0 and 1, a flip code of +1 |
| a read at -15 (DOUT 0), one idle cycle, then code 0 | 1, GL - GR +14 mV at release |
| a read at -15, one idle cycle, then code -10 (-20 mV) | 1 |
| a read at +15 (DOUT 1), one idle cycle, then code +3 (+6 mV) | 0 |
| a read at -15, two idle cycles, then code 0 | 1, GL - GR +1.9 mV |
| a read at -15, four idle cycles, then code 0 | 0, GL - GR 0.0 mV |
| the search with its inputs settled 2.0 ns ahead of the rise | -5, as with 1.0 ns |

At the end of the read at -15 the bitlines were 159 mV apart when CLK fell, against 38 mV after an idle access at the same code. The search's protocol puts one idle cycle between reads, which is too short for the cancel to forget a read in margin mode.

## Fix
The search now waits a number of idle cycles with TM high after each read (the parameter IDLE_CYCLES), which gives the cancel time to wash out the stored read.

1. One idle cycle, the first protocol: -5 at tt, ss, sf and fs, as above.
2. Four idle cycles: 0 at tt with GL - GR under 0.25 mV at every release, but -4 at ss, where GL - GR still reached 12.6 mV (`signoff sim signoff/glasense.toml search` at tt and ss on the working tree of commit 81e3515 with IDLE_CYCLES at 4).
3. Eight idle cycles: +1 at tt and 0 at ss, ff, sf and fs, with GL - GR within 2.1 mV at ss (the same command at each corner with IDLE_CYCLES at 8, as committed in 81e3515).

A search now takes 64 cycles (320 ns) instead of 15, which costs a tester nothing that matters. The analog cause stays, and the residual_at_release row still misses for it.

## Runs
The table and the gate splits come from `signoff sim signoff/glasense.toml search --corner CORNER` at commit 140548e, run two corners at a time. The 2.0 ns case is the same command on a copy of the search deck whose d_cosim output delay is 0.3 ns instead of 1.3 ns. The other probe runs used decks that are not kept (the column with fixed codes from bench sources, on the circuits of commit 98b383d). The offset testbench in margin mode gave 2.9 mV at tt with no mismatch on the same circuits.
