# LAT from a timer that tracks the bounded tail

## Symptom
With the bounded tail, a LAT detector on the bitlines fired too late. The CMOS detector (a NAND of BL and BLB with read gating in series) tripped only when the falling bitline reached about 0.6 V in transient at tt, LAT came 1.2 to 1.4 ns after release and DOUT 1.7 to 2.0 ns after release.

## Cause
A dc sweep of the detector alone put its trip at 0.90 V at tt, 0.74 V at ss and 1.08 V at ff, and a version with low-threshold PMOS inputs and long NMOS at 1.13 V at tt. The bitlines regenerating at a bounded current fall at about 0.8 V/ns, so even the higher trip needs most of a nanosecond. The larger detector inputs also coupled LAT's edge back into the bitlines unequally, because the series NMOS pair is not symmetrical.

## Fix
LAT now comes from a timer. A node precharged while PRE_B is low discharges after SAE rises through a minimum switch and a long NMOS (0.42/2.2) whose gate is tied to VDD, so its current is as flat over the corners as the tail's. An inverter turns the node into LAT, and an NMOS keeper gated by LAT pulls the node down, which sharpens the edge and holds LAT after SAE falls until the precharge restores the node.

The long device must sit above the switch. With the long device at the foot, the inverted channel under its gate (about 14 fF at 0.42/4) took the timed node's charge as soon as the switch closed, and the delay did not grow with length. With the switch at the foot, a deck of the element alone gave 0.37 ns at tt, 0.41 ns at ss, 0.37 ns at ff, 0.31 ns at sf and 0.47 ns at fs for a length of 4 um.

## Status
At 2.2 um the delay testbench gave a gain at LAT of 6.4 at tt, 11.1 at ss, 4.4 at ff and 6.3 at fs (development runs with `signoff sim`), because the regeneration is slower at the hot corners than the timer allows. A longer timer costs sense delay at ss, where the delay is 1.37 ns, so the own row gain_at_lat stays open.
