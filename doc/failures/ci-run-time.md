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
| step limit 250 ns instead of 100 ns in `system` | `system` at tt, no samples, commit 045e00c | 23% fewer time points but 363 CPU seconds against 372 to 377 at 100 ns, because the longer steps take more Newton iterations; the figures stayed (balance 0.281%, calibrated mismatch 0.044%); not kept |
| `xtrtol=7` and Gear integration in the supply benches, d_cosim delay 50 ns | `dropout` at tt, commit 6c595ba, both runs side by side | 373 against 567 CPU seconds, leakage 0.025 against 0.029 uA; with a 10 ns delay `powerup` stopped on a time reversal in the Icarus shim |
| `xtrtol=7` and Gear integration in `system`, d_cosim delay 0.1 ns as before | `system` at tt, ss_cold and ff_hot, no samples, commit 1be5ebc with this change, both forms side by side | 308, 231 and 315 CPU seconds against 377, 310 and 387; trim 30 at every corner in both, balance within 0.002%, calibrated mismatch within 0.0003%, edge delays within 4 ns |

## Fix
The supply benches and `system` keep the last two attempts: Gear integration removes the step-to-step ringing that the trapezoidal rule left at the looser step control, and with a d_cosim delay of 50 ns every input that the control itself causes (cmp after cmp_clk) still reaches it more than one delay after the event that caused it. All nine runs of the supply benches (tt, ss_cold and ff_hot, commit 6c595ba with this change, four runs at a time) met their rows in 296 to 359 CPU seconds each, and `dropout` at ss_cold read 0.023 uA of leakage with no ringing. In `system` the trim decisions and figures stayed at all three corners. The other benches are unchanged, and CI stays above 150 CPU minutes; the figure is on the pending list.
