# Layout: series links and top tracks inside the Kelvin loop

## What failed
After the bottom returns were drawn as marked lanes, an estimate from the script's own geometry (track and spine lengths and widths at 0.125 Ω/sq for met2 and 0.047 Ω/sq for met3, 80 µA per unit) showed two kinds of current-carrying metal that still lie inside the Kelvin loop and in no netlist.

| part | estimate | effect |
| --- | --- | --- |
| series links of bit 0 (7 links) | 157 Ω | 0.79% light, 1.23 Ω at the MSB's scale |
| series links of bit 1 (3 links) | 80 Ω | 0.80% light, 1.25 Ω at the MSB's scale |
| series links of bit 2 (1 link) | 25 Ω | 0.49% light, 0.77 Ω at the MSB's scale |
| top tracks of bit 7 | Kelvin tap 134 µV below the units' mean | 0.067% heavy |
| top tracks of bit 6 | 147 µV | 0.073% heavy |
| top tracks of bit 4 | 127 µV | 0.064% heavy |
| top tracks of bit 5 | 51 µV | 0.026% heavy |

These are estimates, not extracted figures. Via resistance is left out of them.

## Cause
A link of a series chain joins one unit's bottom head to the next unit's top head through a 0.6 µm met2 track in each band and a 0.5 µm met3 spine beside the ring. Common-centroid placement puts a chain's units in different rows and far apart, so each link is 60 to 150 µm long. The top tracks join all units of a bit in a row. The force enters each track at its right end, and the Kelvin line leaves from the far left end of one track, so units nearer the spine see a higher top voltage than the tap.

## Fix
Not done yet. A link cannot be marked as it is, because its 20 to 25 Ω is some 20 times the 1.09 Ω share that a unit may carry, and marking it would break R × 2^k. The links need a new plan, such as chains placed in adjacent columns of adjacent rows and joined by short met3 or met4 lanes. The top side needs the same treatment as the bottom: a lane of its own from each unit's top head to a node of its bit, where the force line arrives and the Kelvin line leaves.
