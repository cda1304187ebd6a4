# Output budget at the slow corner

## Symptom
With the successive-approximation search, the flow left a derated setup slack of -0.086 ns at the slow corner, on the path from the sign flip-flop to the sign output. The flow's own slack there, without the derate, was -0.010 ns, and repair_timing reported that it could not repair all setup violations.

## Cause
The output delay of 3.5 ns leaves 1.5 ns after the clk rise. The clock tree took 0.49 ns (two clkbuf_16 levels for 25 sinks), clock to Q 0.85 ns and the port buffer that the flow puts on every output another 0.25 ns. Clock buffers of one size smaller (CTS_BUF_LIST = clkbuf_8, with CTS_CLUSTER_SIZE = 30 and CTS_CLUSTER_DIAMETER = 200) kept two levels and gave -0.075 ns before derate.

## Fix
The flow buffers the inputs only (BUFFER_PORTS_ARGS = -inputs), so the outputs leave straight from their flip-flops. The derated slack at the slow corner is now 0.108 ns, on the rd output.

## Runs
The figures come from development runs of the flow with the design of commit f85ead2, with and without the setting.
