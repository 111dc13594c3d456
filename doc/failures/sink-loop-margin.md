# Sink loop margin with large input pairs

The first sink loops had 10 to 14 degrees of phase margin in bits 5 to 7 and 48 degrees in bits 0 to 4 (sink_loop, tt). Bits 5 to 7 used 300 µm by 10 µm input devices for offset, and the unity-gain frequency was 3.3 MHz.

The drain and gate capacitance of the large input pair, together with the 8 µA OTA current, put the OTA's mirror poles close to the loop's unity-gain frequency. A longer device of the same area (150 µm by 20 µm) was worse.

The input pair of bits 5 to 7 was cut to 100 µm by 10 µm, and every gate was padded further, which brought the loops to about 1.9 MHz. Bits 0 to 4 get 28% more padding because their smaller pair has more transconductance. The least margin is now 58 to 60 degrees at every corner (sink_loop). The price is offset: bits 5 to 7 no longer reach the 0.4 mV offset target, as described in sink-offset.md.
