# Sink loop margin of the folded-cascode bits

## What failed
With the folded-cascode OTAs in bits 5 to 7 and the buffered vref_sink, the loop bench that breaks both the output and the calibration pass gates gave bits 5 to 7 only 45.0 deg of phase margin on the schematic at tt (crossover 2.38 MHz), and 42.1 deg on the extracted layout (`signoff sim ... sink_loop --corner tt`, 2026-12-23). The limit is 45 deg. Bits 0 to 4 had 54 to 63 deg.

## Cause
The folded OTA's mirror and cascode nodes put poles closer to the crossover than the symmetrical OTA's, and its pads were sized only 8% above the others. The extracted wiring on those nodes took the last few degrees.

## Fix
The gate pads of bits 5 to 7 were enlarged from 31.2, 33.1 and 34.0 um to 35.9, 38.05 and 39.1 um a side (at most 40 um for a MIM), in the schematic and in the layout script. On the schematic at tt the least margin rose to 54.6 deg. A 10% side increase gave 51.9 deg.
