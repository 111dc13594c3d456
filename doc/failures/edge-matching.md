# Sink and source on edges apart by more than 100 ns

## What failed
The own row `edge_matching` holds the sink and source on-edge delays (pin to half of full scale) within 100 ns of each other. In the clean-clone CI run of 2026-12-23 the sink trailed by 158 ns at tt, 329 ns at ss_cold and 105 ns at ff_hot.

## What was tried
| Design | Run | Sink / source delay at tt | At ss_cold |
|---|---|---|---|
| symmetrical OTAs, unbuffered references | system, schematic | 278 / 246 ns | 20.7 ns apart |
| folded OTAs in bits 5 to 7, buffered references, extracted sink array | system, tt | 69 ns apart | not run |
| the same with the pads of bits 5 to 7 enlarged for loop margin | system in CI | 408 / 250 ns | 658 / 329 ns |

## Cause
The pads of bits 5 to 7 were enlarged about 40% in area so that their loops keep 45 deg of margin on the extracted array (sink-folded-margin.md). The padded gates now slew for longer before the current flows, and the folded OTAs slew slower in the cold.

## Status
Open. The binding margin row takes precedence over this own row. The charge balance of a full-scale pulse still holds (0.25% at tt, 0.60% at ss_cold, 0.66% at ff_hot in the same run), but the edge difference now takes most of the 0.8% balance budget at the slow and fast corners. A faster slew of the folded OTA's output, or a matching delay of the source enable, are the next steps.
