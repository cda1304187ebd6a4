# Read sequence made edge from edge

## Symptom
In the first drawn core SAE was made from PRE_B, in parallel with the cross switches. At ss the tail drew current while XE was still at 0.47 V, the pair pulled its isolated drains into triode, and the threshold difference of XE's NMOS halves set the decision.

## Change
Every edge of an access is now made from the net of the edge before it. The control block's phase nets are these gates (CLK high is the access, `clk_n` its complement, `cancel` is high from the cancel ramp's trip until the precharge turns off):

| Net | Made by | Edge it follows |
|---|---|---|
| OC | inverter of NAND4(clk_n, cancel, BYP_n, XE_B) | falls two gates after the rise, rises once XE_B is high in the cancel |
| XE | AOI221: not (OC, or WR and CLK, or clk_n and cancel) | rises one gate after OC falls (not in a write), falls one gate after `cancel` rises |
| XE_B | inverter of XE | |
| PRE_B | AOI21: not (XE_B and WR_n, or clk_n) | rises one gate after XE_B falls, or from the clock in a write |
| SAE | NOR3(XE_B, LAT, NAND3(CLK, RD, inject_ready)) | rises one gate after XE_B falls, in the same gate level as PRE_B, falls one gate after LAT |
| TW | NAND2(oc_n, NAND4(CLK, RD, LAT_n, BYP_n)) | rises with OC in the cancel, stays on in a read with cancellation until LAT, off at release otherwise |
| WLE | NOR3(wle_n, LAT, stop) with wle_n = NAND3(CLK, PRE_B, RD or WR) | rises after PRE_B; in a read a dynamic stop node trips two gates after WLE rises and ends it |
| inject_ready | NAND2(TM, inject_n) | in margin mode SAE waits for INJE, which is made from PRE_B |
| BYE | BYP, or a set-reset latch set by WR and CLK, by BYP or by PS_B low, and reset by OC high | closed from the rise of a write, while BYP is high, and in every access from the precharge until the offset switches close in the next cancel (note on reads that depended on the access before) |
| cancel | a ramp started by PRE_B falling (long PMOS 0.42/0.9) | trips about 0.6 ns after PRE_B falls at tt, once the bitlines, drains and gates are restored |
| LAT | timer started by SAE (long NMOS 0.42/2.65 with its gate at VDD), a light inverter, then NAND2(that inverter, CLK) and an inverter | falls two gates after the clock, ahead of the precharge |

The tail is now a 0.84/0.15 switch above a 2.52/0.5 device, both on SAE, which bounds the pair's current. The delay testbench prints `access_order_ns`, the least time from XE_B falling through VDD/2 to SAE rising through VDD/2 over its reads, and the own row access_order holds it at 0 or more. It also reads 30 mV right after a write.

## Where it departs from the plan's phases
- In a write, XE stays open, so PRE_B is made from the clock and not from XE_B.
- XE closes in every access that is not a write, idle accesses with TM low included, because the calibrations of the offset and delay testbenches run in idle accesses with TM low and must see the drains on the bitlines.
- The write bypass opens once OC is high, not before the cancel. At fs the written bitline was still at 1.91 V when the cancel began, and a read of 30 mV right after the write gave the wrong data.
- The wordline pulse of a read is three gates wide (WLE, the stop node, its inverter), not one or two.
- LAT comes from the timer alone. No split detector was added.
- The tail's long device has its gate on SAE, not at VDD, and the tail carries 119 to 149 uA on average between SAE and LAT (ss to ff), about three times the plan's 40 uA.
- In margin mode SAE waits for INJE, not for a replica of bit 3's plate line, and the banks stay connected. A replica line built first held SAE back to 1.8 ns after the rise at ss, and the margin read then ended after the clock fell and read +15 as 0. The step still lands about a gate after SAE, and a margin read at ss ends 2.4 ns after release, after the clock falls.

## Figures
From `signoff sim signoff/glasense.toml delay --corner tt,ss,ff,sf,fs` on the working tree of commit 76729b4 with the write bypass held to OC (extracted core), as tt / ss / ff / sf / fs:

| Figure | Value |
|---|---|
| access_order_ns | 0.084 / 0.111 / 0.072 / 0.108 / 0.073 |
| sense_delay_ns | 1.44 / 1.80 / 1.30 / 1.49 / 1.55 |
| gain_at_lat | 20.5 / 26.4 / 13.2 / 25.5 / 17.3 |

With the equalizer at 1.68 um (note on memory at release) the delay is 1.45 / 1.80 / 1.31 / 1.49 / 1.55 ns and the gain at LAT 15.5 / 25.0 / 11.1 / 23.7 / 13.7. The margin search finds flip codes of 0 / 0 / -1 / 0 / 0 with SAE waiting for INJE, and found -2 at ff with SAE not waiting.

The planted slip (SAE from OC, in parallel with XE) gave access_order_ns of -0.05 to -0.17 ns at tt, ss and ff, and a sense delay of 1.52 ns at ss, 0.28 ns faster than the causal sequence. The tail currents, the replica line's figures and the planted slip's figures above come from the delay testbench run by `signoff sim` on the working tree that became commit 1c78b80; those runs were not kept. The planted slip, regenerated on the sources of commit 49d6381, gave -0.088 ns at tt (note on a planted fault whose patch no longer applied), and the CI runs of commits 8d598dd and 3099d68 caught it.
