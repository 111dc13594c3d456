# Layout: vss star point left apart from the rest of vss

## What failed
`signoff run /tmp/layout/branch.toml --only drc,lvs` reported 26 nets in the layout against 25 in the schematic. The MIM bottom plates, the bodies of 14 nfets and the sources of 12 were on a net that Magic called untied_substrate, not on the vss port.

## Cause
The vss pin is the far end of the bottom strap (the star point). The vss track in the channel reached only the risers of the cells that tie to it, and stopped short of the star point. Nothing else joined the two.

## Fix
The vss track is now extended to the star point and joined to it with a via2 array. LVS matched uniquely in the next run.
