# Output latch stuck between rails on a small split

## Symptom
In margin-mode reads with a split of about 30 mV, DOUT rose to only 0.6 V a full nanosecond after LAT, so the offset search read it as 0 and reported a flip point near 29 mV at nominal matching. Column reads with a selected cell were correct, because the cell had already pulled one bitline far down when LAT fired.

## Cause
The plain CVSL stage has NMOS inputs straight on BL and BLB. When LAT fires both bitlines sit near 1.2 V, so both inputs conduct hard and the minimum PMOS cross pair cannot hold the winning output high. Both outputs sagged together and the set-reset stage saw two low inputs.

## Fix
An NMOS cross pair now sits between the inputs and the outputs, with PMOS reset devices on the inner nodes as well. The stage regenerates like a sense latch, so the losing output reaches VSS and the winner returns to VDD whatever the input common mode. With the change the same read reaches full DOUT swing about 0.35 ns after LAT at tt.

## Runs
The figures in this note come from runs of the project's testbenches before commit 36b8eed, with the output latch as it stood then.
