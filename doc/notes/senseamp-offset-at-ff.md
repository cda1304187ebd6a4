# Offset at ff close to the bypassed figure

## Symptom
Over 30 samples the offset sigma with cancellation on was 14.4 mV at ff (1.98 V, 105 C), against 12.0 mV with cancellation bypassed, while tt gave 3.8 mV against 10.4 mV.

## Cause
A trace of one sample at ff with INJ at zero shows S falling from 0.77 V to 0.07 V within 0.3 ns of SAE, because the weak tail is strong at this corner and the delayed strong tail follows within about 0.15 ns. The pair therefore decides at high overdrive, where the mismatch of the current factor and of the XE switches dominates, as it did at tt before the tail was split. The INJE edge also lands 0.1 ns before SAE at ff, and the split still rings by several millivolts while the pair decides. Turning TW off at release in reads, so that the footer cannot start the regeneration early, left the ff figure unchanged (14.4 mV), so the footer is not the cause.

## Status
Not fixed. A strong tail that waits for a minimum split rather than a fixed delay, and an SAE that follows the settled injector step, are the next changes to try.
