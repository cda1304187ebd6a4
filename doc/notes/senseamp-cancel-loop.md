# Stability of the offset-cancellation loop

## The loop
During cancel each device of the pair is a diode. M1 draws its current from DL, the offset switch (XOCNL and XOCPL) carries DL back to GL, and GL is held by CL against the precharged BL. The footer holds S for both sides, so the two loops meet at S. The switch resistance separates the drain capacitance from the gate capacitance, which gives the loop a second pole, and the row cancel_loop_stability asks for at least 45 degrees of phase margin at the operating point of the end of cancel.

With the switch closed, M1's gm integrates onto the drain and gate capacitance together (about 49 fF at ss), so the unity-gain frequency is near gm/(2 pi x 49 fF). The switch adds a pole only at 1/(2 pi R Cs), where Cs is the series value of the drain and gate capacitance. That is several GHz even at ss, where the switch is 4.6 kOhm at the end-of-cancel bias. The design review's estimate of about 45 degrees at 50 uS treats the drain capacitance alone as the integrating capacitor with the switch and gate behind it, which is the loop as seen from a break that does not load the drain. It does not hold for this circuit. The ff right loop carries 68 uS and has 102 degrees.

## How the testbench measures it
benches/cancel.sp holds the precharge, the amplifier and the write driver, with 20 fF more on each bitline for the cells, the wire and the other blocks, so a bitline comes to about 25 fF. Every control input comes from a bench source through 1 kOhm with 50 ps edges, timed as the control block times them at ss. ss has the shorter cancel of the two corners that were timed (OC rose 1.48 ns after the clock fall in the delay testbench at ss and 0.88 ns at tt, both run on commit d654e16), so each corner is measured after a cancel of 1.0 ns. The transient starts from power-up, runs a write of a 0 (BL driven to VSS with the bypass switches closed), and ends in the precharge and cancel after it. The operating point is read 2.55 ns after the clock fall, where OC starts to fall.

The ac analysis then closes each loop through a copy of the offset switch with a Tian probe (a series voltage source and a shunt current source) at its drain end, and the loop gain comes from one voltage and one current injection. The amplifier's own switches are open there, which adds about 1 fF to each node. Keep the copy equal to XOCNL and XOCPL if the switch is resized. The diode current at the end of cancel is the tail of a discharge, not a dc equilibrium, so the bench imposes it with a current source at each drain, equal to each device's current in the transient. The bias point reproduces the transient's gate voltages within 9 mV.

The testbench prints phase_margin_deg, unity_gain_mhz and loop_dc_gain_db of the loop with the lower margin, and fails with an error if the loop gain never falls through unity or a measurement fails. The dc gain is read at 100 Hz against the ideal current source, so it is the pair device's own gm times its output resistance.

## Results
These figures come from `signoff sim signoff/glasense.toml cancel --corner C`, run once at each corner on commit 95c712f.

| Corner | Margin (deg) | Unity gain (MHz) | DC loop gain (dB) | Margin at 10x (deg) | Margin, drain held at VDD (deg) |
|---|---|---|---|---|---|
| tt | 92.5 | 28.3 | 41.0 | 104.3 | 96.9 |
| ss | 89.7 | 1.16 | 41.5 | 91.2 | 92.8 |
| ff | 100.5 | 98.8 | 39.8 | not reachable | 103.3 |
| sf | 89.7 | 9.15 | 41.1 | 97.3 | 94.8 |
| fs | 96.4 | 47.0 | 39.7 | not reachable | 100.8 |

The left loop had the lower margin at every corner. After a write of a 0, GL starts the cancel near 1.6 V (coupled up from VSS by BL) and GR near VDD, so the left diode carries the smaller current at the end of cancel.

| Corner | M1 (uA) | M2 (uA) | gm of M1 (uS) | gm of M2 (uS) | GL (V) | GR (V) | S (V) |
|---|---|---|---|---|---|---|---|
| tt | 0.45 | 3.30 | 10.0 | 56.9 | 1.556 | 1.655 | 0.813 |
| ss | 0.011 | 0.77 | 0.37 | 18.6 | 1.445 | 1.594 | 0.763 |
| ff | 2.54 | 4.87 | 40.7 | 68.0 | 1.613 | 1.656 | 0.846 |
| sf | 0.094 | 2.03 | 2.7 | 44.0 | 1.418 | 1.539 | 0.735 |
| fs | 1.07 | 4.39 | 19.0 | 61.6 | 1.690 | 1.778 | 0.900 |

At the higher currents the phase at unity is above -90 degrees, so the margin exceeds 90 degrees.

## Ten times the current
For the 10x figure only the drain of the loop under test gets ten times its current. A loop whose gate would then sit above VDD is left out with a note, because no cancel can bias it there. Only the left loop at tt, ss and sf can carry ten times its current. At ff and fs neither loop can (the left gate would need 2.24 V and 2.09 V), so phase_margin_10x_deg is missing at those corners.

The testbench also holds each drain at VDD through 1 MH, which gives the diode the largest current it can carry, as at the start of the first cancel after a write on the side whose gate was tied to the high bitline. It prints the worse margin as phase_margin_held_deg and that loop's current as held_current_ua (1.06 uA at ss, 15.4 uA at ff). The lowest margin in that case was 92.8 degrees, at ss.

## Second pole
A copy of the ss testbench deck was run once outside CI, with extra elements that the table switches in one at a time, to find what sets the first singularity above unity in the left loop. The loop phase reaches -135 degrees at 81 MHz, 70 times the unity-gain frequency of 1.16 MHz.

| Change | Phase -135 deg at (MHz) | Unity gain (MHz) | Margin (deg) |
|---|---|---|---|
| none | 81 | 1.16 | 89.7 |
| 10 fF on S | 82 | 1.16 | 89.7 |
| switch copy shorted by 10 Ohm | 83 | 1.16 | 89.7 |
| 10 fF on DL | 77 | 0.96 | 89.8 |
| 10 kOhm in series with the switch copy | 76 | 1.16 | 89.6 |

Neither the switch nor S sets it. At 0.37 uS the singularity is consistent with the right-half-plane zero of M1's gate-drain capacitance at gm/(2 pi Cgd). Shorting the switch moved the phase at 1 GHz from -171.5 to -163.5 degrees, which puts the switch pole near 7 GHz. No change to the amplifier is needed for this row.
