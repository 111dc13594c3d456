# Supply benches: longer time steps, an Icarus time reversal and a moved trim

## What failed
The supply benches (powerup, powerup_late, dropout) took 9 to 13 minutes a run at tt on the loaded host, because ngspice lowers its truncation-error factor trtol from 7 to 1 once XSPICE devices (the bridges and d_cosim) are in a deck. With `set xtrtol=7` the first 80 us of powerup took 2 891 time points at the old factor and 1 285 at 7 (225 s against 125 s of CPU on a copy of the tt run folder). Two things failed on the way:
- powerup at tt with the d_cosim delay at 10 ns stopped with `Error: time reversal (0.00019173791->0.0001917377169) in Icarus Shim VPI!`, so the run was void.
- The system bench at ss_cold with the same factor calibrated to trim 29 instead of 30, and its balance moved from 0.021% to 0.284% (signoff sim, ss_cold, no samples, both runs at commit 2e3e963 with its earlier sink array drawing). Its tt run gave the same trim and the same figures within 0.001% and 1.2 ns.

## Cause
With the longer steps ngspice rejects steps that reach further back than 10 ns, and Icarus, which had been advanced to the rejected time, cannot go back. In the system bench the comparator decides the last trim bits on a residual of a few millivolts, and a step control seven times looser moves that residual enough to flip a decision.

## Fix
The three supply benches set `xtrtol=7` in their control block and run d_cosim with a 50 ns delay. They judge levels and events (leakage above 1 uA, recalibrations, enables against their pins), not charge, and their pin edges lie tens of microseconds apart. All nine runs (three benches at tt, ss_cold and ff_hot, on the working tree of bb3df6c with the bench change that 601558b commits; the later runs of each corner already simulated the redrawn array of d5fac06) passed with no time reversal, in 4.7 to 6.4 minutes each on the loaded host. At tt powerup's leakage read 0.422 uA and dropout's 0.022 uA. The system bench keeps ngspice's lowered factor, because its figures are charge and a trim decision.
