# Layout: return lanes sized at their drawn width

## What failed
The first sizing of the return lanes used sheet resistance times length over drawn width, as tests/test_layout.py did. The kit's resistor models narrow every metal resistor by its m*_dw (0.039 µm for met1, 0.025 µm for met3 and met4), and the kit's combined models, which the benches load, give 0.124 and 0.046 Ω/sq. A one-resistor ngspice deck (w=0.2 l=10 at 30 °C) read 7.78 Ω for met1 and 2.66 Ω for met4, not 6.25 Ω and 2.35 Ω. Bit 0's chain lane, drawn 0.19 µm wide, was therefore about 26% above its share in simulation while the test saw it equal, and the bits with the narrowest lanes came out light against the rest.

## Cause
The drawn width is not the electrical width, and the error grows as a lane narrows. Only the chain lanes of bits 0 to 2 are narrow enough for it to matter. The per-bit met3 straps before this change had the same error: those of bits 0 to 3 were 0.3 to 0.375 µm wide and simulated 7 to 9% high, so bits 0 to 3 read 0.006 to 0.008% light against bit 7.

## Fix
The script holds the kit's narrowing per metal (NARROW) and sizes each lane at its electrical width. The test computes every metal resistor at its electrical width, with m1_dw to m5_dw read from the kit's model file, and checks that the script's NARROW matches them. Bit 0's chain lane is now 0.23 µm wide. The two sheet values in the kit (0.125 against 0.124 Ω/sq for met1, 0.047 against 0.046 for met3 and met4) differ by 1.3% in their ratio, which moves R × 2^k between the met1 bits and the others by well under 0.001% of a branch.

With the metal equal in simulation, sink_dc at tt on the extracted array reads bits 0 to 4 heavy by 0.005 to 0.016% and bits 5 to 7 within 0.001%. The difference from the figures with the per-bit straps (bits 0 to 4 at 0.000 to 0.010%) matches, bit by bit, what the narrow straps had taken off, so the rest of that error lies outside the metal, in the branches and their OTAs.
