# Sink overshoot above 5% on the extracted array

## What failed
The own row `sink_overshoot` holds the sink current's peak within 5% of its final value at codes 1, 128 and 255. On the extracted array the final design overshoots 11.3, 7.6 and 3.7% at codes 1, 128 and 255 at tt, and up to 20% at code 128 at ss_cold (`signoff sim signoff/initbalancedac.toml sink_step`, 2026-12-23).

## What was tried
| Attempt | Run | Codes 1 / 128 / 255 |
|---|---|---|
| none, unbuffered vref_sink | sink_step, schematic, tt | 4.1 / 10.2 / 14.5% |
| vref_sink buffer | sink_step, schematic, tt | 3.7 / 7.4 / 2.9% |
| folded OTAs with fold and mirror clamps in bits 5 to 7 | sink_step, schematic, tt | 3.6 / 4.1 / 1.7% |
| the same on the extracted array | sink_step, extracted, tt | 11.2 / 8.3 / 5.1% |
| pads of bits 5 to 7 enlarged about 40% in area | sink_step, extracted, tt | 11.3 / 4.4 / 1.4% |
| fold clamps made long and narrow for the ff_hot compliance | sink_step, extracted, tt | 11.3 / 7.6 / 3.7% |
| the same | sink_step, extracted, ss_cold | 9.9 / 20.0 / 11.3% |

## Cause
Code 1 runs bit 0 alone. Its 20 kOhm sense resistor carries 400 to 650 fF of extracted Kelvin and force wiring against the 20 fF of the schematic estimate, so its sense-node pole falls to about 15 MHz and the loop's margin drops from 62 to 54 deg. The peak is 1.1 uA above a 10 uA final value and lasts about 0.3 us, so its charge is small against a pulse.

At codes 128 and 255 in the cold the folded OTAs of bits 5 to 7 wind up while their branch is off. The fold clamps that held this down had to be made long and narrow, because at ff_hot they conducted in normal operation and cost the loop its gain (sink compliance 1.7%), so they now act later.

## Status
Open. Shorter Kelvin lines for the high-ohmic bits, and a windup clamp that tracks the fold's own level over temperature, are the next steps. The row stands in the pending list.
