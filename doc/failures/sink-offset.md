# Sink OTA offset above its budget in bits 5 to 7

The offset budget asks for a sigma of at most 0.4 mV in bits 5 to 7. The first cut does not reach it. Across five mismatch samples at tt, the MSB sense voltage had a sigma of 1.09 mV (sink_dc, tt, five samples), which includes 0.2 mV from vref_sink.

The symmetrical OTA carries 8 µA, and its diode loads and mirrors are in the signal path. Input devices of 3000 µm² and loads of about 200 µm² bring their offset share down, but their capacitance puts the mirror poles under the loop's unity-gain frequency (see sink-loop-margin.md). With 100 µm by 10 µm inputs and 10 µm by 12 µm loads, the estimate is about 1 mV, which matches the samples.

This is not fixed yet. Two ways remain open. Bits 5 to 7 can get more of the 160 µA, because mirror poles rise with current at a fixed offset share. Or the OTA can become a folded cascode, where the large matched devices are current sources outside the signal path.
