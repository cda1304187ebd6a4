# Measurements lost with a raw file

## Symptom

The array testbench printed none of its .meas results once it was run as `ngspice -b -r bench.raw bench.sp`.

## Cause

In batch mode ngspice refuses .meas when a raw file is given on the command line. It says so once in the log ("No .measure possible in batch mode (-b) with -r rawfile set!") and otherwise runs normally.

## Fix

Leave out -r and write the raw file from a .control block (`run`, then `write bench.raw`). The .meas lines then run after `run`. Note that they are evaluated a second time at the end of the deck, where a `param` measurement can report failed, so read the first value of each.
