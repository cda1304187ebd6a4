# Equalizer contacts after a width change

## Symptom
After the equalizer grew from 0.42 to 0.84 um, DRC of signoff/core.toml failed: KLayout reported two mcon cuts not enclosed by met1 (m1.4) and Magic eight met1.4 errors, at the equalizer between the PMOS cross switches.

## Cause
The equalizer's source and drain join their neighbours in li, so layout/core.py drops their mcon cuts and keeps only the gate pad's. It picked the cuts to drop by a fixed height (below 0.5 um), which held for a 0.42 um device only. At 0.84 um the terminal cuts sit higher, stayed in, and had no met1 over them.

## Fix
The cuts are now dropped when they lie within the device's own width, so any size keeps only the gate pad's cut. DRC and LVS of signoff/core.toml pass again (signoff run on the commit that made the amplifier change).
