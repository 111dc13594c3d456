# Layout: pass pocket ring shorted the two drains

## What failed
`signoff run /tmp/layout/branch.toml --only drc,lvs` on the first sink_branch7 test cell reported "the ports isink and cal are shorted", and KLayout and Magic reported overlapping via1 (via.1a, via.2) along the pass devices' lower bars.

## Cause
The finger primitive stacks its met2 bars in the order in which the nets first appear among the stripes. The pass devices start with a source stripe, so the source bar was drawn next to the diffusion and the drain bar outside it. The p+ ring was tied to what the script took to be the outer (source) bar, so its met2 link crossed both drain bars and joined isink, cal and source7.

## Fix
The primitive takes the bar order as an argument, and the pass pair puts the drain bar next to the diffusion and the source bar outside, next to the ring. The next run showed no short and no via1 marker.
