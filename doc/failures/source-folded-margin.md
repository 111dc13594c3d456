# Source loop margin of the folded-cascode bits

## What failed
In the clean-clone CI run of 2026-12-23 the source loops of bits 5 to 7 had 44.0 deg of phase margin at tt and 44.1 deg at ss_cold (row `source_loop_stability`, at least 45 deg), with the folded-cascode OTAs and the VH-domain follower in place. Bits 0 to 4 had 66 deg.

## Cause
As on the sink side, the folded OTA's inner poles sit nearer the crossover than the symmetrical OTA's, and the pads of bits 5 to 7 were those of the first design.

## Fix
The pads of bits 5 to 7 were widened 25% a side (to 33.83, 32.94 and 31.25 um). At tt the least margin rose to 59.7 deg (`signoff sim ... source_loop --corner tt`); a 15% widening gave 54.4 deg. The slower source gates also move the source on edge toward the sink's.
