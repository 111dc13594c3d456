# Layout: folded bottom straps too close to their own spine

## What failed
The first DRC run of the whole array (`signoff run /tmp/layout/array.toml --only drc,lvs,pex`) failed m3.2 in KLayout (2 markers) and met3.2 in Magic (8 markers), all at the upper ends of the folded bottom straps of bits 0 and 1. LVS and PEX passed in the same run.

## Cause
The straps of bits 0 to 2 need 28.8 to 115.2 µm of 0.3 µm met3, so bits 0 and 1 are folded into 3 and 5 straight segments joined by short unmarked jogs. The segments were 0.45 µm apart, but the spine that feeds the first segment is 0.5 µm wide, so it came within 0.25 µm of the second segment.

## Fix
The segments are now 0.6 µm apart, which leaves 0.4 µm between the spine and the second segment. The next run passed DRC. netgen merges the segments of one strap in series, so each strap still needs a single schematic line.
