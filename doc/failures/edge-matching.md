# Sink and source on edges apart by more than 100 ns

## What failed
The own row `edge_matching` holds the sink and source on-edge delays (pin to half of full scale) within 100 ns of each other. In the clean-clone CI run of 2026-12-23 the sink trailed by 158 ns at tt, 329 ns at ss_cold and 105 ns at ff_hot.

## What was tried
| Design | Run | Sink / source delay at tt | At ss_cold |
|---|---|---|---|
| symmetrical OTAs, unbuffered references | system, schematic | 278 / 246 ns | 20.7 ns apart |
| folded OTAs in bits 5 to 7, buffered references, extracted sink array | system, tt | 69 ns apart | not run |
| the same with the pads of bits 5 to 7 enlarged for loop margin | system in CI | 408 / 250 ns | 658 / 329 ns |
| source pads of bits 5 to 7 widened for their own loop margin, sink fold clamps long and narrow | system, tt, ss_cold, ff_hot | 332 / 361 ns | 523 / 476 ns |

## Cause
The pads of bits 5 to 7 were enlarged about 40% in area so that their loops keep 45 deg of margin on the extracted array (sink-folded-margin.md). The padded gates now slew for longer before the current flows, and the folded OTAs slew slower in the cold.

## Fix
The source loops of bits 5 to 7 needed wider pads for their own margin (source-folded-margin.md), which slowed the source gates by about as much, and the long, narrow fold clamps of the sink let its folded OTAs slew sooner. With both, the edges are 29 ns apart at tt, 47 ns at ss_cold and 21 ns at ff_hot, and the full-scale balance is 0.067%, 0.14% and 0.053% (`signoff sim signoff/initbalancedac.toml system` at each corner, 2026-12-23). The mismatch samples were not run again after the fix.

## Again after the mirror clamp went
Removing the folded sink OTA's mirror clamp (sink-mirror-clamp-hot-low.md) let the sink's gates slew sooner, and at ss_cold the sink reached half of full scale in 406 ns against the source's 541 ns, 135 ns apart, with 73 ns at tt and 27 ns at ff_hot (`signoff sim signoff/initbalancedac.toml system --samples 0`, commit 1be5ebc). The pads of bits 5 to 7 grew from 39.10, 38.05 and 39.10 um a side to 44.60, 43.40 and 44.60 um, in the schematic and in the layout script. The edges are now 14, 28 and 48 ns apart at tt, ss_cold and ff_hot (the sink trailing at tt and ff_hot), and the full-scale balance is 0.184%, 0.186% and 0.036%. Sink settling on grew from 0.49 to 0.66 us at tt (0.73 us at ss_cold, against 1.5 us), and the array grew from 545 801 to 565 854 um2.
