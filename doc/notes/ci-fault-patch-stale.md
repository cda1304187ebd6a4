# A planted fault whose patch no longer applied

## Symptom
The CI run of commit 49d6381 ended signoff/glasense.toml in SIGNOFF FAIL: the faults check reported that the patch of control_sae_from_release failed to apply (1 out of 1 hunk failed), so the fault that access_order must catch was never planted.

## Cause
The patch was written against the control block before SAE's enable became a NAND3 that also waits for INJE in margin mode. Its context lines named the older NAND2, so patch rejected it. The LAT timer's and the search's patches still applied, but 2 and 22 lines away from where they were written. The tests never applied the patches, so nothing caught this before CI.

## Fix
The three patches were regenerated from the current sources with their first lines kept. tests/test_fault_patches.py dry-runs every patch under tests/faults with patch -p1 and fails if one does not apply exactly (no offset, no fuzz) or does not begin with "Deliberate test bug". The regenerated SAE patch gave access_order -0.088 ns at tt (`signoff sim signoff/glasense.toml delay --corner tt` on a copy of commit 49d6381 with the patch applied), against the row's 0 ns.
