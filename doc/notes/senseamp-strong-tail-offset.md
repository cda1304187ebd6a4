# Sense amplifier offset set by the strong tail

## Symptom
With the tail as a single 2/0.15 device, the flip point of eight fixed-seed mismatch samples had a sigma of about 3.5 mV at the bitlines, although the stored gate difference tracked the pair's threshold difference to within 0.6 mV. The samples were run at the typical corner on a bench of the precharge, amplifier and output latch with 20 fF bitlines.

## Cause
SAE took S from the footer level to VSS in about 50 ps, so the pair regenerated at an overdrive near 0.9 V. At that overdrive the mismatch of the current factor and of the XE switch resistance sets the decision, and the stored threshold no longer dominates. Halving the XE switches doubled the sigma, which pointed at the high-current phase.

## Fix
The tail now opens in two steps: a weak 0.42/0.3 device on SAE, then the 2/0.15 device about 0.3 ns later through two local inverters. The same eight samples gave a sigma near 2 mV, and the time from SAE to a bitline at VDD/2 with a 30 mV split rose from 0.49 ns to 0.59 ns. A weak tail alone gave 1.7 mV but took 0.86 ns.

## Runs
The figures in this note come from ngspice runs of the block's own development testbench at the corners named, before commit 232a5bb with the block as it stood then. That testbench is not kept in the repository, so the figures describe that state and are not rerun by CI.
