# Layout: force wiring between the Kelvin taps and the units

## What failed
The units of bits 4 to 7 sit in the two outer rows. Each bit's force current came up its top spine beside the ring, fed the first row's top track on the way, went on up to the top row's track, and ran along each track to the units' top heads. The Kelvin line left from the far left end of the first row's track. An estimate from the script's geometry (0.125 Ω/sq for met2, 0.047 Ω/sq for met3, 80 µA a unit) put the top row's units 0.6 to 1.3 mV below the tap, through the spine between the rows, and every unit a further 0.1 to 0.4 mV away along its track. Bits 4 to 7 came out 0.16%, 0.26%, 0.25% and 0.25% light. None of this was in the extracted netlist, because the tracks and spines are unmarked. The design review's figure (0.07% heavy for bits 6 and 7) counted the tracks but not the spine.

## Cause
A force path shared by several units has no point at the mean of their top voltages, and a spine or track that carries current to several units along its length cannot be one marked resistor.

## Fix
Each unit of bits 4 to 7 now feeds its bit's Kelvin net through a res_high_po of its own (0.69 × 1 µm, about 1 kΩ), drawn above its top head, with a Kelvin track of its own in each band. No current leaves the Kelvin net, so it settles at the mean of the unit tops. The branch current is then n times that voltage over the unit resistance, whatever the force wiring drops, and the OTA regulates it. The resistors of a bit in parallel put at most 0.5 kΩ (bit 4) in series with the OTA's input. Bits 0 to 3 have one top head each and keep their tap at it. tests/test_layout.py checks that every bit with several units has one Kelvin resistor a unit, all alike.

A hand deck of bit 7's estimated wiring (16 units of 2.5 kΩ with their 0.915 Ω lanes, the tracks and the spine between the rows, an ideal regulator on the Kelvin net) gave 0.239% less than the ideal current with the old tap and 0.0002% less with the averaged one. The deck was not committed.

The force wiring itself is still unmarked. It now lies outside the loop's accuracy, so the extracted netlist, in which the unit tops of a bit are one node, gives the same branch current as the drawn wiring to first order.
