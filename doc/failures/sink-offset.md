# Sink OTA offset above its budget in bits 5 to 7

The offset budget asks for a sigma of at most 0.4 mV in bits 5 to 7. The first cut does not reach it. Across five mismatch samples at tt, the MSB sense voltage had a sigma of 1.09 mV (sink_dc, tt, five samples), which includes 0.2 mV from vref_sink.

The symmetrical OTA carries 8 µA, and its diode loads and mirrors are in the signal path. Input devices of 3000 µm² and loads of about 200 µm² bring their offset share down, but their capacitance puts the mirror poles under the loop's unity-gain frequency (see sink-loop-margin.md). With 100 µm by 10 µm inputs and 10 µm by 12 µm loads, the estimate is about 1 mV, which matches the samples.

Bits 5 to 7 now use a folded-cascode OTA (ota_sink_folded). Its input pair is 3000 µm² a device, its current sinks are three l=20 devices in series on a bias node, and only a small mirror of about 2 µA carries signal. Across 20 mismatch samples at tt the MSB sense voltage stood 0.354 mV (sigma) from vref_sink, the MSB error had a sigma of 0.225 LSB, every DNL magnitude stayed within 0.67 LSB and the least DNL was −0.53 LSB (sink_dc, tt, 20 samples). Those samples were taken on the schematic with the unbuffered reference. The loop margin of bits 5 to 7 is in sink-folded-margin.md.
