# Reference amplifier phase margin

The first loop bench of the two reference amplifiers (reference_loop, both arrays at code 255, sink array from its extracted layout) gave the follower 44.8 deg at tt, 49.4 deg at ss_cold and 42.6 deg at ff_hot, with a crossover of 3.2 to 3.4 MHz. The buffer had 47.9, 54.6 and 45.3 deg, with a crossover of about 2 MHz. The follower missed the 45 deg row at tt and ff_hot, and the buffer met it at ff_hot by 0.3 deg.

An operating-point run of the same deck at tt (kept outside the repository) showed why. Each amplifier's output node carries the eight OTA input gates and its own feedback device, which is 3.4 pF in the buffer and 3.9 pF in the follower. The output stages ran at 40 and 50 µA with a transconductance of about 0.5 mS, so the output pole sat within a factor of two of the crossover. A shorter degeneration of the follower's mirror loads, which moves the mirror pole up, gained only 1.5 deg at tt.

Both output stages now carry 80 µA, with the output device widened in step (follower w=200 l=1, buffer w=100 l=2) so that it keeps its current density and stays saturated with 0.2 V across it. The Miller capacitors and nulling resistors are unchanged. The least margins are now 59.2 deg for the buffer and 60.8 deg for the follower at tt, 64.8 and 64.5 deg at ss_cold, and 57.0 and 58.1 deg at ff_hot (reference_loop at each corner). The reference draws 70 µA more, and reference_check at tt prints iq_ua = 216.8.

At a code-255 on edge, vref_sink still peaks 19.8 mV about 30 ns after the edge, against 17.8 mV before, because the loop cannot act that fast. It then recovers sooner: after 200 ns it stays within 4.5 mV instead of 8.0 mV, and the sink overshoot at code 255 fell from 1.23% to 0.93% (sink_step at tt).

On the source side at tt, vref_kick_mv at code 255 fell from 4.57 to 2.18 mV. The source overshoot at code 128 rose from 0.96% to 1.36%, and at code 255 it fell from 0.31% to 0.10% (source_step at tt).
