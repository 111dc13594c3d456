# Layout: OTA input pair too far from its well taps

## What failed
The second DRC run of sink_branch7 failed LU.3 in Magic ("P-diff distance to N-tap must be < 15.0um") at nine places along the OTA input pair.

## Cause
The pair was first drawn as one row of eight fingers 25 µm wide, with the n-well tap row along one edge only. The far ends of the fingers were more than 15 µm from the tap.

## Fix
The pair was split into two rows of eight fingers 12.5 µm wide (ABBA ABBA over BAAB BAAB, a two-dimensional common centroid), each row with its own tap row. Every p+ diffusion is then within 14 µm of a tap, and LU.3 passed in the next run.
