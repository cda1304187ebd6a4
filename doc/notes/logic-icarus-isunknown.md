# Unknown-value test in Icarus

## Symptom
The behavioural column counted every access as one with unknown inputs, read nothing and left DOUT unknown, so no search finished.

## Cause
In Icarus Verilog 13, $isunknown of a concatenation of two known single bits, such as $isunknown({rd, tm}) with both 0, returns 1. A 4-bit vector or a single bit gives the right answer.

## Fix
The column model and the reset test test for x and z with a reduction instead, (^value) === 1'bx, which is x whenever any bit is x or z.
