# Offset switch open at ss

## Symptom
At ss (1.62 V, -40 C) the offset sigma with cancellation on was 12.1 mV over 30 samples, worse than the 9.5 mV of the bypassed amplifier. In the cycle after a read, a gate node ended the cancel 0.17 V above its drain.

## Cause
The gate and drain settle near 1.2 V. The NMOS of the offset switch has its gate at VDD, so it is off there, and the minimum PMOS has little more than a threshold of gate drive. The diode connection was open for most of the cancel and the stored voltage depended on the previous read.

## Fix
Low-threshold switches closed the gap to 0.02 V and brought ss to 6.4 mV, but at ff and 105 C they leaked enough to move the gate difference by about 20 mV in 2 ns, which spoiled the idle-cycle calibration. The switches are now standard devices with the PMOS made 3x (1.26/0.15), which gave 6.5 mV at ss with a stable calibration at ff. The ss figure still misses 4 mV. The runs were 30-sample offset testbenches at each corner.

## Runs
The figures in this note come from runs of the offset testbench before commit 3f7080c.
