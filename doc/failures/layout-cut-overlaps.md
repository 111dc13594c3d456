# Layout: overlapping cut arrays

## What failed
The first two DRC runs of sink_branch7 (`signoff run /tmp/layout/branch.toml --only drc,lvs`) failed licon.1, ct.1, ct.2, mcon.1 and mcon.2 at every corner of the tap rings, and via2.1a_b (via2 longer than 0.2 µm) at the tops of the gate straps.

## Cause
Each side of a ring filled its own full length with licon and mcon, so the corner cuts of two sides overlapped with an offset and merged into shapes that are not squares. At the gate straps, the riser drawing added a second met2-to-met3 stack over a stack that was already there, with a different outline, so the via2 arrays overlapped.

## Fix
The side rows of a ring stop their cuts 0.2 µm past the top and bottom rows. Every riser terminal now says whether it still needs its via2, and only bar terminals get one. Both rules were clean in the next run.
