# Supply benches: a looser step control, tried and taken back

## What failed
The supply benches (powerup, powerup_late, dropout) took 9 to 13 minutes a run at tt on the loaded host, because ngspice lowers its truncation-error factor trtol from 7 to 1 once XSPICE devices (the bridges and d_cosim) are in a deck. With `set xtrtol=7` the first 80 us of powerup took 2 891 time points at the old factor and 1 285 at 7 (225 s against 125 s of CPU on a copy of the tt run folder). Two things failed on the way:
- powerup at tt with the d_cosim delay at 10 ns stopped with `Error: time reversal (0.00019173791->0.0001917377169) in Icarus Shim VPI!`, so the run was void.
- The system bench at ss_cold with the same factor calibrated to trim 29 instead of 30, and its balance moved from 0.021% to 0.284% (signoff sim, ss_cold, no samples, both runs at commit 2e3e963 with its earlier sink array drawing). Its tt run gave the same trim and the same figures within 0.001% and 1.2 ns.

## Cause
With the longer steps ngspice rejects steps that reach further back than 10 ns, and Icarus, which had been advanced to the rejected time, cannot go back. In the system bench the comparator decides the last trim bits on a residual of a few millivolts, and a step control seven times looser moves that residual enough to flip a decision.

## First fix, taken back
The three supply benches set `xtrtol=7` in their control block and ran d_cosim with a 50 ns delay, on the grounds that they judge levels and events rather than charge. All nine runs (three benches at tt, ss_cold and ff_hot, on the working tree of bb3df6c with the bench change that 601558b commits; the later runs of each corner already simulated the redrawn array of d5fac06) passed with no time reversal, in 4.7 to 6.4 minutes each on the loaded host. In the clean-clone run of 7f52294, after the MSB pads had grown, `dropout` at ss_cold then failed `dropout_leakage` with 2.51 uA: from 165.53 us, with dvdd held at 1.05 V and every branch off, both output currents alternated between about +2.5 and -2.5 uA from one time point to the next for the whole 10 us of the dip. That sign change at every step is trapezoidal ringing of the integration, which the looser step control no longer damps, not a current in the circuit.

## Fix
The supply benches are back at ngspice's lowered factor and the 10 ns d_cosim delay of before, and the bench run time is left for another lever. The system bench never took the change, because its figures are charge and a trim decision.
