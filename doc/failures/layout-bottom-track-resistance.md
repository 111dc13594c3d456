# Layout: array tracks outside the Kelvin point

## What failed
With the bottom tracks drawn like every other track of the sense array (met2, 0.6 µm per unit head, at least 0.5 µm) and each bottom spine as wide as its strap, a hand estimate from the script's geometry gave 0.82 Ω of track and spine ahead of the bit 6 strap and 6.3 Ω ahead of the bit 4 strap. Scaled by 2^(k-7) that is 0.41 Ω and 0.79 Ω at the MSB's scale, against 0.15 Ω for the MSB, and far from equal across bits.

## Cause
The bottom tracks and spines sit between the sense resistors and the straps, outside the Kelvin point, so their resistance adds to each bit's sense resistance. Interleaving spreads every bit across the whole row, so the tracks are long, and they cannot be stacked in met3 because the spines of other nets cross them.

## Fix
Bottom tracks now get 1.2 µm per unit head (at least two heads' worth), the MSB's tracks are 8 µm of met2 and met3 with via2 along their length (no other spine crosses them), and every bottom spine is twice as wide as its strap. The same estimate then gave 0.10 Ω for the MSB and 0.09 to 0.45 Ω at the MSB's scale for the other bits. This resistance is not in the extracted netlist, which carries capacitance only.
