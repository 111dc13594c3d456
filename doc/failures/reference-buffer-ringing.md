# Sink buffer ringing after the on edge

The first cut of vref_buffer (2 pF Miller capacitor, 2.5 kohm nulling resistor, 30 uA output stage) cut the vref_sink kick, but the sink current still overshot 8.8% at code 128 and 6.5% at code 255 (`signoff sim signoff/initbalancedac.toml sink_step --corner tt`). The saved waveform showed vref_sink rising 4 mV after the edge, then falling 4.7 mV below its level and ringing at about 3 MHz.

An AC deck with the reference, both arrays at code 0 and a test current into vref_sink (kept outside the repository) gave an output impedance that peaked at 13 kohm at 2.2 MHz. The load is about 8.6 pF (the eight OTA input gates and the buffer's own feedback device), so the output pole sat below the unity-gain frequency.

The output stage now carries 50 uA in a w=64 l=2 device, with 4 pF of Miller capacitance and 4 kohm of nulling resistance, and the impedance peak fell to about 2.5 kohm. At code 255 the overshoot is now 2.87% at tt, 0.51% at ss_cold and 3.98% at ff_hot (sink_step at each corner). With an ideal source in place of vref_sink, the same deck overshoots about 2.8% at tt and 3.8% at ff_hot, so the buffer adds little.
