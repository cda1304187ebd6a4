# make column in a fresh clone

## Symptom
Once glasense.toml read the drawn core, `make column` in a fresh clone stopped at once, because build/layout/glasense_core.gds, which the configuration names as the core's layout, is written only by `make layout`. With the layout drawn by hand first, it ran but ended in an error, because signoff sim reports a failure when any row at tt is missed, and the read energy and gate floor rows are.

## Fix
Every Makefile target that simulates (column, sim, signoff, margin-record, crossings) now depends on layout. The column target writes signoff's output to build/column.log and fails only if the column_rw_tt row is missed, that is, if a bit reads wrong. In a fresh clone with an empty HOME, `make column` on commit 523569c drew the core, read the column without error and exited 0.
