# Footer in idle cycles and the wordline at the fall

## Symptom
Two faults of the control block showed on the column testbench at tt after the LAT timer replaced the split detector. The footer enable was the preset's complement, so TW stayed high through idle and write accesses, and the pair regenerated slowly on a calibration or injection split while the cross switches were closed. And at the clock fall LAT dropped before the precharge had turned on, so WLE, which is held low by LAT after the latch, rose again for a moment: the selected wordline reached 0.33 V after the access.

## Fix
TW has a gate of its own (an AOI22 of the inverted clock with cancel_n, and of the clock with the read's own term), so the footer is on from the cancel to the end of a read only. The LAT timer is restored by the clock, and the SAE and WLE enables are NAND3 gates that include CLK, so both stay low once the clock has fallen, whatever LAT does. The wordline row (wordline_released, at most 0.1 V) then read 0.026 V at tt on the schematic.

## Runs
The figures come from the column testbench at tt (signoff sim column --corner tt) on commit 62de6e1, which made the change, on the schematic core.
