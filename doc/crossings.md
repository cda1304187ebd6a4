# Crossings of the specification's ranges

The corner rows run at tt, ss, ff, sf and fs. The specification's ranges (1.62 to 1.98 V, -40 to 105 C, and the kit's resistor and capacitor corners) also cross in ways that no corner row covers, so the shortest testbench of each block was run at five crossings with `make crossings`, outside CI. The crossings are defined in signoff/crossings/glasense.toml.

| Crossing | Transistors | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss | ss | 1.62 V | -40 C | typical |
| ss_hot | ss | 1.62 V | 105 C | high |
| ff_hot_low | ff | 1.62 V | 105 C | low |
| ss_passives_low | ss | 1.62 V | -40 C | low |
| ff_passives_high | ff | 1.98 V | 105 C | high |

## Results

The table below comes from `make crossings CORES=8` on commit 252113b, with the extracted core. The injection figures of that run predate the faster gate-line drivers of commit 9452272; the injection testbench was rerun at the crossings on commit 6ce5c3e, whose injector is that of 9452272 (second table).

| Crossing | Sense delay (ns) | Gain at LAT | Residual (mV) | Column errors | Read energy (pJ) | Lowest gate node (V) | Wordline after the access (V) | Cancel phase margin (deg) | Injection worst error (%) |
|---|---|---|---|---|---|---|---|---|---|
| ss | 1.67 | 18.6 | 0.85 | 0 | 1.00 | -0.25 | 0.010 | 92.9 | 136 |
| ss_hot | 2.13 | 29.5 | 2.17 | 0 | 1.12 | -0.39 | 0.019 | 100.3 | 123 |
| ff_hot_low | 1.63 | 10.9 | 0.39 | 0 | 1.22 | -0.12 | 0.026 | 102.5 | 44 |
| ss_passives_low | 1.66 | 18.4 | 0.68 | 0 | 1.00 | -0.23 | 0.010 | 90.8 | 133 |
| ff_passives_high | 1.18 | 18.3 | 2.23 | 0 | 1.85 | -0.59 | 0.034 | 113.6 | 32 |

| Crossing | Injection worst error (%), commit 6ce5c3e |
|---|---|
| ss | 87.9 |
| ss_hot | 124 |
| ff_hot_low | 34.1 |
| ss_passives_low | 89.5 |
| ff_passives_high | 35.3 |

Limits: sense delay at most 1.5 ns, gain at LAT at least 10, residual at most 0.5 mV, no column errors, read energy at most 0.4 pJ (set at tt only), lowest gate node at least -0.3 V, wordline at most 0.1 V, phase margin at least 45 degrees, injection error at most 15%.

## Failures

Every crossing reads and writes the column without error, keeps the wordline released and keeps the cancel loop stable. The misses are those of the corner rows, listed in signoff/pending, and two that only the crossings show:

- The sense delay is 2.13 ns at ss_hot and 1.63 ns at ff_hot_low. At 105 C the LAT timer's long NMOS slows more than the tail's regeneration, so the gain at LAT is high (29.5 at ss_hot) and LAT is late. The same timer gives a gain of only 10.9 at ff_hot_low. The timer does not track the regeneration over temperature as well as over process.
- The lowest gate node is -0.59 V at ff_passives_high (1.98 V, 105 C), where a cell read drives the bitline furthest below VSS (note on the gate floor in column reads).

Both are covered by the sense_delay and gate_floor entries of signoff/pending. No row of the project's own was added for the crossings.
