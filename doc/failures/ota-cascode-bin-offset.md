# Branch OTAs: cascode length bin and the source turn level

## What failed
The first cascoded pull-up mirror of ota_sink used PMOS cascodes of w=12 l=2. In the OTA offset bench (output held at 1.0 to 1.6 V, input swept for zero output current) it read +0.05 mV at tt but +3.4 mV at ff_hot, three times the offset of the uncascoded OTA, and its gain fell to about 200.

The first cascoded NMOS mirror of ota_source, with a w=4 l=4 PMOS lift in the turn leg, brought bits 0 to 4 from +0.75 to +0.82% down to -0.06 to -0.11% in source_dc at tt. Bits 0 and 1 were still just outside 0.1%.

## Cause
Only the l=2 cascode misbehaved. The same cascode at l=1 and at l=4 read +0.15 mV at ff_hot, so the fault follows the kit's model bin at that length and not the circuit.

In the source OTA, the turn device's drain is set from vss (mirror gate level, shift resistor and lift diode), while its reference sits one Vsg below vh. The source gates sit further from vh than the level the lift had been sized for, so the residual offset had the opposite sign to the original one.

## Fix
The sink cascodes use l=1 and a comment beside them keeps l off 2 um. The source lift became w=6 l=1, which lowers the turn node by about 0.3 V and moves the source OTA's offset by about -0.2 mV in the offset bench.
