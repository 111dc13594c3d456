# Layout: series links of bits 0 to 2 inside the Kelvin loop

## What failed
After the bottom returns were drawn as marked lanes, an estimate from the script's own geometry (0.125 Ω/sq for met2, 0.047 Ω/sq for met3) put 157 Ω, 80 Ω and 25 Ω of unmarked link metal into the sense paths of bits 0, 1 and 2. That makes them 0.79%, 0.80% and 0.49% light, or 1.2, 1.2 and 0.8 Ω at the MSB's scale against its 0.15 Ω budget. None of it was in the extracted netlist.

## Cause
A link of a series chain joined one unit's bottom head to the next unit's top head through a 0.6 µm met2 track in each band and a 0.5 µm met3 spine beside the ring. The common-centroid placement put a chain's units in different rows and far apart, so each link was 60 to 150 µm long. Marking the links as they were would not have helped, because each was some 20 times the share of metal that a unit may carry.

## Fix
The middle row now holds the three chains as serpentines of adjacent units around bit 3's unit, and the outer rows hold bits 4 to 7 alone. A chain enters its first unit at the bottom head and turns at every unit, so neighbours join head to head across the 0.25 µm gap between them. Bit 0's two groups are joined by one marked met3 link of 0.08 Ω over bit 3's top head, and its return lane is narrowed by as much. Each chain ends on a bottom head, so its lane falls to the star bar like the other middle-row lanes. The head-to-head joins are not marked. Each is 0.25 µm of met1 about 2 µm wide, about 16 mΩ, and sits within the units' contact heads.
