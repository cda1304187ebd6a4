# Testbench node names that differ only in case

## Symptom

In a read with no bench pull-down enabled, BLB still fell to VSS once SAE rose, and the write stand-in behaved as if it were always connected.

## Cause

SPICE node names are not case sensitive. The bench named the inner nodes of its pull-downs wr and dw, which are the same nodes as the WR input and the DW enable, so BLB was pulled through an SAE-gated device into the WR source.

## Fix

Inner bench nodes carry a prefix (n_wl, n_wr, n_dw). When you add a bench device, check that no node name matches a port or source name in another case.
