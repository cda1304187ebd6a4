# Bounded tail in place of the two-step tail

## Symptom
With a weak tail opened by SAE and a strong tail about 0.2 ns later, the pair decided while S fell to VSS, both bitlines fell together and the split grew slowly. At ff the offset with cancellation was worse than bypassed (note on offset at ff). At the normal load the delay testbench gave 1.63 ns at tt and 2.58 ns at ss.

## Cause
Development runs of the delay testbench's reads (a dev deck with TM low and 1 fF split capacitors, every node saved) on 2026-12-25 showed the bitline at about 47 fF differential, not 28 fF, and a regeneration time constant near 0.25 ns with the pair at 1/0.5 a finger. Once the strong tail opened, S fell to VSS and both gates followed their bitlines down, so the common mode fell at about 2 V/ns while the split grew by only 60 mV in each 0.1 ns.

## Changes tried
Each on the same dev deck at tt unless named.

| Change | Result |
|---|---|
| weak tail 0.42/0.6 alone, no strong tail | split grew with a time constant near 0.21 ns, LAT too late for 1.5 ns |
| strong tail 0.24 ns after SAE, 1/0.15 | S collapsed, both bitlines fell 0.5 V, split at 0.6 ns only 41 mV |
| tail 0.84/0.6 with the pair at 1/0.5 | common mode fell faster than the split grew, split 100 mV after 0.55 ns |
| tail 0.84/0.6 with the pair at 1/0.25 a finger | time constant near 0.14 ns, split 590 mV 0.6 ns after SAE |

## Fix
One tail device (0.84/0.6) with its gate driven to VDD by SAE and no strong tail. A long device with its gate at the rail passed 20 to 31 uA at 0.3 V at the five corners (a single-device deck at 0.42/1), because the hot corners are also the high-supply ones, so no bias circuit is needed. The pair fingers are 1/0.25, which doubles gm at the same current and halves the gate node's load against CL.
