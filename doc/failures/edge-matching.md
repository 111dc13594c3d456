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
