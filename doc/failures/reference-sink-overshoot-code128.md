# Sink overshoot at code 128 is set by the MSB loop

With the buffered vref_sink, the sink current at code 128 overshoots 7.43% at tt, 6.95% at ss_cold and 7.73% at ff_hot, against the 5% limit (`signoff sim signoff/initbalancedac.toml sink_step` at each corner). Codes 1 and 255 meet it.

The cause is not in the reference. A copy of the code-128 deck with vref_sink and pbias taken from ideal sources (kept outside the repository) still overshoots about 7.2% at tt, 6.7% at ss_cold and 7.6% at ff_hot. The peak comes from the MSB branch's own loop, while vref_sink stays within 2 mV of its level.

This is open. It must be fixed in the sink branch (OTA and pass-device loop of bit 7), not in the reference.
