# Layout: planted narrow strap stopped the extraction before the sense-path test

## What failed
With tests/test_layout.py reading the metal resistors from build/extracted/sink_array.spice, the planted fault msb_strap_narrow_layout (the MSB bottom strap drawn 0.68 µm wide in the layout script only) made `signoff extract signoff/sink_array.toml` exit with "Xbranch7/Rstrap_bottom is res_generic_m3 W=6 L=18 in the schematic and W=0.68 L=18 in the layout". No netlist was written, so the test failed on the extraction and never printed OVER.

## Cause
The match compares resistor sizes, so a strap drawn differently from its schematic line is already a mismatch. The sense-path test can only judge a strap that the schematic agrees with.

## Fix
The planted fault now narrows the strap in the layout script and in cells/sink_array.spice alike. LVS matches, Magic extracts a 1.24 Ω strap, and the test reports the MSB's sense path OVER its 0.15 Ω budget. The test still fails, with the extraction's message, when the extraction writes no netlist.
