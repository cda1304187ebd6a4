# glasense

glasense is an offset-cancelled sense-amplifier column for SRAM on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 105 C). The column holds 16 6T cells with their wordline drivers, a PMOS precharge and equalizer, an NMOS cross-coupled sense amplifier whose threshold mismatch is stored on series cap_mim_m3_1 capacitors, a CVSL output latch with a set-reset stage, a capacitive margin injector for a production tester, an inverter-based write driver, and a control block that makes every phase from the clock. Every block is a hand-written SPICE subcircuit on sky130_fd_pr devices.

```
          RS[15:0]            CLK RD WR BYP TM
             |                       |
     +-------v-------+        +------v------+
     | row drivers   |<-WLE---|   control   |--PRE_B PS_B OC XE TW SAE INJE LAT WE BYE
     +-------+-------+        +------^------+           |
             | WL[15:0]              | BL BLB (detector) |
     +-------v-------+               |                   v
     | 16 6T cells   |====BL/BLB=====+=====> precharge, sense amplifier (CL, CR),
     +---------------+       ^             output latch ---> DOUT
                             |             margin injector <--- SIGN MAG[3:0] INJ
                      write driver <--- D
```

## Results

RESULTS_TABLE

## Set-up

You need the tools that this machine image provides (ngspice, Magic, netgen, Yosys, OpenROAD, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`) and `signoff`, the project's sign-off tool. Only `SIGNOFF PASS`, the last line of `signoff run`, means signed off. `SIGNOFF OPEN` means every failing item is listed in `signoff/pending`.

Two commands do the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make column` | Creates the Python environment, then writes and reads a checkerboard and its inverse at 200 MHz at the typical corner, printing DOUT of every read and the error count |
| `make test` | Runs the tests of the measurement and of the generated netlists |

`make sim BENCH=delay CORNER=ss` runs one testbench at one corner, and `make signoff` runs the whole sign-off. `bash .ci/run` is what CI runs.
