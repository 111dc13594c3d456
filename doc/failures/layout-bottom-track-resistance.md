# Layout: array tracks outside the Kelvin point

## What failed
With the bottom tracks drawn like every other track of the sense array (met2, 0.6 µm per unit head, at least 0.5 µm) and each bottom spine as wide as its strap, a hand estimate from the script's geometry gave 0.82 Ω of track and spine ahead of the bit 6 strap and 6.3 Ω ahead of the bit 4 strap. Scaled by 2^(k-7) that is 0.41 Ω and 0.79 Ω at the MSB's scale, against 0.15 Ω for the MSB, and far from equal across bits.

Widening the tracks (1.2 µm per unit head, the MSB's tracks 8 µm of met2 and met3) brought the estimate to 0.09 to 0.45 Ω at the MSB's scale. That metal still carried the branch current, and it was in no netlist, because the extraction gives resistance only under a metal-resistor marker.

## Cause
The bottom tracks and spines sit between the sense resistors and the straps, outside the Kelvin point, so their resistance adds to each bit's sense resistance. Interleaving spreads every bit across the whole row, so the tracks are long and shared by several units, and a track shared along its length cannot be one marked resistor.

## Fix
The bottom tracks, spines and per-bit straps are gone. Each unit that ends a branch (the 31 units of bits 4 to 7 and bit 3, and the last unit of each series chain) returns through a lane of its own, one marked metal resistor from its bottom head to a star bar that lies between the first and the second row. The first row's lanes rise in met3 over their own units, the middle row's fall in met1, and the top row's fall in met4 over the middle row. Every lane is 0.92 Ω, its width set by its length at the kit's electrical width, and a chain's lane carries the share of all its units less its links, so R × 2^k is equal by construction. The MSB's path is 57 mΩ against its 0.15 Ω budget. The schematic lists each lane, and tests/test_layout.py checks from the extracted netlist that each unit has a lane of its own and that every bit's whole path holds R × 2^k and its budget. The array became 46.8 µm narrower (545,801 µm² against 558,919 µm²).
