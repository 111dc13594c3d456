# CI run time above 150 CPU minutes

## What failed
A clean-clone `.ci/run` must stay under 150 CPU minutes, so that a 2-core machine finishes within CI's 120 minutes. The clean-clone runs of b8c4c05 and 95941be took 232 and 250 CPU minutes. In the run of b8c4c05 the simulations alone took 224 minutes: `system` 46.6 (eight runs), the three supply benches 66.0 (nine), `sink_dc` 39.3 (eight), the four loop benches 33.2 (fourteen), `source_dc` 14.2 (eight), and the rest 25.

## Cause
Each bench is bound by a different thing, and none by the deck's length alone.
- The whole-circuit benches cost about 50 ms a time point, 90% of it in device evaluation (a `perf` profile of a 30 us slice of `system` at tt). Their time points follow the clock, comparator and pin edges, not the step limit.
- `sink_dc` spends 32 of its 56 time points a code (58%) in the 20 ns after each code edge, where the kit's buffers and the level shifters switch (a 40-code slice at tt, run with ngspice directly).
- The loop benches solve one operating point of the extracted array for every ac analysis, 33 a run, and each needs gmin stepping.
- Every run of a bench that holds the extracted array parses it again; with the kit's `ngbehavior=hsa`, which signoff sets, that is about 6 s a run.

## What was tried
| Attempt | Run | Result |
|---|---|---|
| `xtrtol=7` in the supply benches, trapezoidal rule, d_cosim delay 50 ns | clean-clone CI of 7f52294 | half the time, but `dropout` at ss_cold rang by 2.5 uA from step to step; taken back (supply-bench-step-tolerance.md) |
| the eight loops of a kind excited at once, 5 operating points a run instead of 33 | `sink_loop` at tt, commit 045e00c | bit 0's margin moved from 65.4 to 66.4 deg and its crossover from 1.39 to 1.32 MHz, because the in-phase currents add up in the shared output and sense ground; taken back |
| step limit 250 ns instead of 100 ns in `system` | `system` at tt, no samples, commit 045e00c, both runs side by side | 363 against 372 CPU seconds, while the balance moved from 0.237 to 0.281% and the calibrated mismatch from 0.034 to 0.044%; in `powerup` it took longer (568 against 541 s); taken back |
| `xtrtol=7` and Gear integration in the supply benches, d_cosim delay 50 ns | `dropout` at tt, commit 6c595ba, both runs side by side | 373 against 567 CPU seconds, leakage 0.025 against 0.029 uA; with a 10 ns delay `powerup` stopped on a time reversal in the Icarus shim |

## Fix
The supply benches keep the last attempt: Gear integration removes the step-to-step ringing that the trapezoidal rule left at the looser step control, and with a d_cosim delay of 50 ns every input that the control itself causes (cmp after cmp_clk) still reaches it more than one delay after the event that caused it. All nine runs of the supply benches (tt, ss_cold and ff_hot, commit 6c595ba with this change, four runs at a time) met their rows in 296 to 359 CPU seconds each, and `dropout` at ss_cold read 0.023 uA of leakage with no ringing. The other benches are unchanged, and CI stays above 150 CPU minutes; the figure is on the pending list.
