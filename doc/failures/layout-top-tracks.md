# Layout: top tracks ahead of the Kelvin taps

## What failed
The top tracks of bits 5 to 7 carry the force current from the spine at the ring's right edge along each row to the units' top heads. The Kelvin line of each bit leaves from the far left end of one of these tracks. An estimate from the script's geometry (0.125 Ω/sq for met2, 80 µA a unit) put the Kelvin tap 102, 128 and 134 µV below the mean of the units' top voltages for bits 5, 6 and 7. These bits are therefore 0.051%, 0.064% and 0.067% heavy, and the extracted netlist shows none of it, because the tracks are unmarked. Bit 4 has one unit in each outer row, on tracks of the same length, and bits 0 to 3 have one top head each, so their taps see no such error.

## Cause
A track shared by several units along its length has no point at the mean of their top voltages where a Kelvin line could be attached. The same track cannot be drawn as one marked resistor either.

## Fix
Not done yet. The planned fix averages the Kelvin point. A small res_high_po resistor, the same for every unit, joins each unit's top head to a Kelvin track of its bit, and the OTA senses that track. No net current leaves the track, so it settles at the mean of the top voltages, and the branch current then equals n times the Kelvin voltage over the unit resistance, whatever the force tracks drop.
