# Reference buffer: a loop broken at the feedback gate read as positive feedback

## What failed
After the sense ground was merged, `reference_loop` at tt stopped at its figure script with "loop gain starts at -167 deg: the loop is positive feedback or the sign is swapped" (clean-clone CI run of fe4e9d1, all three corners). A sweep from 1 Hz gave the buffer's loop gain as -490 at DC, where the same bench had given a positive gain with the string returned to vss.

## Cause
The fixed string now returns to the sink array's sense ground, which sits 0.18 Ohm above vss and carries the array's current. A rise of vref_sink raises every sink current, which lifts the sense ground and the string tap with it, so vref_sink closes a second loop through the buffer's non-inverting input. Its gain is small (about 0.2% of the buffer's), and in operation it only trims the main loop's gain. But with the main loop broken at the feedback gate the buffer runs open loop, the second loop's gain exceeds one, and the return ratio measured at the gate is that of an unstable inner loop.

## Fix
The buffer's strap moved from its feedback gate to its output, between the output stage (with the Miller network on its side) and the `out` port that feeds the feedback gate and the sink OTAs. A break there opens both loops. The buffer then read 59.0 deg at tt (signoff sim, commit after 00e58e2), against 59.2 deg at the feedback gate before the sense ground. The follower's string hangs from vh, which carries no array current, so its break stays at its feedback gate.
