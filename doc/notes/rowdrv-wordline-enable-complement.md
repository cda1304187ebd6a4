# Wordline pull-down moved into the row driver

## Symptom
The first wordline driver needed WLE_B, the complement of WLE, on a pull-down in every row so that the selected wordline fell below a PMOS threshold. At tt the wordline supply group drew 0.144 pJ a read, of which WLE_B into 16 pull-downs and its driver were the larger part.

## Cause
WLE_B switched on every read and loaded all 16 rows, although only the selected row needs the pull-down.

## Fix
The selected row now passes WLE through a transmission gate (the PMOS on RS_B plus an NMOS on RS), so its wordline follows WLE all the way to VSS. WLE_B and its driver were removed from the control block. The wordline group fell to 0.086 pJ a read at tt, and every selected wordline stays below 25 mV from 0.3 ns after the clock fall to the next rise (column testbench, figure wordline_low_max_v).

## Runs
The figures in this note come from runs of the column testbench before commit 36b8eed. The current figure of wordline_low_max_v is in the README, Results.
