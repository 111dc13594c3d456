# Sink overshoot above 5% on the extracted array

## What failed
The own row `sink_overshoot` holds the sink current's peak within 5% of its final value at codes 1, 128 and 255. On the extracted array at tt, code 1 overshoots 11.3% (code 128 4.4%, code 255 1.4%; `signoff sim signoff/initbalancedac.toml sink_step --corner tt`, 2026-12-23).

## What was tried
| Attempt | Run | Codes 1 / 128 / 255 |
|---|---|---|
| none, unbuffered vref_sink | sink_step, schematic, tt | 4.1 / 10.2 / 14.5% |
| vref_sink buffer | sink_step, schematic, tt | 3.7 / 7.4 / 2.9% |
| folded OTAs with fold and mirror clamps in bits 5 to 7 | sink_step, schematic, tt | 3.6 / 4.1 / 1.7% |
| the same on the extracted array | sink_step, extracted, tt | 11.2 / 8.3 / 5.1% |
| pads of bits 5 to 7 enlarged about 40% in area | sink_step, extracted, tt | 11.3 / 4.4 / 1.4% |

## Cause
Code 1 runs bit 0 alone. Its 20 kOhm sense resistor carries 400 to 650 fF of extracted Kelvin and force wiring against the 20 fF of the schematic estimate, so its sense-node pole falls to about 15 MHz and the loop's margin drops from 62 to 54 deg. The peak is 1.1 uA above a 10 uA final value and lasts about 0.3 us, so its charge is small against a pulse.

## Status
Open. Shorter Kelvin lines for the high-ohmic bits, or a larger pad for bit 0, are the next steps. The row stands in the pending list.
