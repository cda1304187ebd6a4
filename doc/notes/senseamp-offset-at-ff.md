# Offset at ff close to the bypassed figure

## Symptom
In the CI run of commit 3abc927 on 2026-12-25, over 30 samples the offset sigma with cancellation on was 14.4 mV at ff (1.98 V, 105 C), against 12.0 mV with cancellation bypassed, while tt gave 3.8 mV against 10.4 mV.

## Cause
A trace of one sample at ff with INJ at zero shows S falling from 0.77 V to 0.07 V within 0.3 ns of SAE, because the weak tail is strong at this corner and the delayed strong tail follows within about 0.15 ns. The pair then works at an overdrive of 0.6 to 1 V, where the mismatch of the current factor dominates. In margin mode the pair regenerates slowly, because each drain reaches its 75 fF bitline through an XE switch that drops 0.3 to 0.45 V at this current. In the delay testbench at ff the 30 mV split has grown only to 68 mV when the backup delay fires LAT, and neither bitline has reached the detector. At the normal 25 fF load the same eight samples gave 6.2 mV instead of 15.3 mV (note on offset at the normal bitline load).

## Changes tried
Each change was made in copies of the decks of samples 1 to 8 at ff from the CI run of commit 3abc927 on 2026-12-25 and run in margin mode, with the searches as in the offset testbench. The sigma of those samples as built is 15.3 mV.

| Change | sigma (mV) |
|---|---|
| TW turned off at release in reads, so that the footer cannot start the regeneration early | 14.4 (30 samples) |
| SAE delayed by about 0.2 ns through an RC on its WLE input, so that the INJE step has settled | 15.2 |
| injector banks of ideal capacitors, without MIM mismatch | 17.8 |
| injector connection switches three times wider | 25.1 |
| XE switches twice as wide | 15.7 |
| injector hold devices removed | 15.4 |

None of these is the cause, so all were left out of the design.

## Status
Not fixed. The decision must be taken at a low overdrive at every corner, so the next change to try is a weak tail whose current does not grow at ff (a long device or one biased from a replica), with the strong tail opened by a minimum split rather than a fixed delay.
