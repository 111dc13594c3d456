# Source overshoot at ss_cold

## What failed
The own row `source_overshoot` holds the source current's peak within 5% of its final value. With the first pads, code 128 overshot 11.6% at ss_cold and code 255 about 6% (`signoff sim signoff/initbalancedac.toml source_step --corner ss_cold`, 2026-12-23); tt gives 4.2% at most.

## What was tried
| Attempt | Run | Worst |
|---|---|---|
| folded OTAs in bits 5 to 7 with fold clamps, vref_source from an ideal source | scratch step deck, ss_cold | 11.7% at code 128 |
| VH-domain follower driving the source OTAs | source_step, ss_cold | 11.6% at code 128 |
| pads of bits 5 to 7 widened 25% a side for loop margin | source_step, ss_cold | 5.3% at code 128 |
| fold clamps released by a cascode copy, 0.3 uA detector sink, clamp w=1 l=2 | scratch copy of source_step, ss_cold | 1.8% at code 128, on edge 21 ns later |
| the same with a 0.16 uA sink and a clamp of l=8 | scratch copy of source_step, ss_cold | 1.4% at code 128, on edge 8 ns later |
| the same with the sink split into two long devices | source_step, ss_cold, tt and ff_hot | 1.0% (code 1 at ff_hot, bit 0 alone) |

## Cause
While a branch is off, the folded OTA's folds wind up, and they wind again during the slew after the on edge, because the sense node stays at vh until the pass gate reaches its threshold. The diode clamps from vh caught the fold about 0.7 V below its level at ss_cold (3.18 V against 3.86 V at vh = 4.5 V), so the right cascode stayed off for about 100 ns after the sense node reached vref_source and the mirror kept slewing bit 7's gate.

## Fix
Each fold now has a copy of its cascode (det), on the cascode bias, that passes a sink current of about 0.12 uA while the fold sits at its level. When the fold winds down, det cuts off, the sink pulls the clamp's gate low and the clamp feeds the fold until the fold is back near its level. Because the copy shares vcp, the release point tracks the fold at every corner. While a branch is off the fold sits 0.11, 0.13 and 0.15 V below its level at ss_cold, tt and ff_hot (scratch copy of source_step, code 128).

The clamp is w=1, l=8, so it passes under 30 nA in operation at ff_hot, against 0.40 to 0.49 uA for the diode clamps it replaces. It is weak in the cold, and its gate is pulled down by the small sink only, so during the slew after the on edge the fold still drops to 2.89 V at ss_cold (3.54 V at tt). The clamp then stays on until the fold is back at the release point, and that ends the recovery in about 50 ns (2.95 to 3.83 V at ss_cold). A stronger clamp (l=2) held the fold through most of the slew, but gave 1.8% and leaked 0.15 uA at ff_hot.

The final cell gave these figures in `signoff sim signoff/initbalancedac.toml source_step` at each corner:

| Corner | Overshoot, codes 1/128/255 | Settling on, codes 1/128/255 | Half of final current after the edge, codes 128/255 |
|---|---|---|---|
| tt | 0.89/0.96/0.31% | 0.34/0.46/0.49 us | 362/360 ns (362/360 ns before) |
| ss_cold | 0.71/0.96/0.18% | 0.47/0.58/0.62 us | 482/483 ns (474/476 ns before) |
| ff_hot | 1.01/0.25/0.38% | 0.25/0.38/0.40 us | 270/264 ns (283/275 ns before) |

The half-current times were read from the benches' wave files, and settling off stays at 4 to 6 ns. `source_loop` gave a least margin of 58.6, 57.7 and 58.9 deg at tt, ss_cold and ff_hot. At ff_hot this is 5.4 deg less than with the diode clamps (64.3 deg on a scratch copy of the same bench), because those clamps conducted about 0.45 uA there, loaded the folds and lowered the crossover to 2.4 MHz (2.7 MHz now).

`source_dc` kept its rows at the three corners:

| Corner | Least DNL | Compliance | Largest DNL under mismatch, 5 samples |
|---|---|---|---|
| tt | -0.29 LSB (-0.28 before) | 0.16% (0.16% before) | 0.65 LSB |
| ss_cold | -0.17 LSB | 0.18% | 0.50 LSB |
| ff_hot | -0.46 LSB (-0.25 before) | 0.21% (0.29% before) | 0.86 LSB (1.20 LSB before) |

The "before" figures come from a scratch copy of the same deck with the diode clamps, and the ff_hot mismatch figure from a `source_dc` run on the previous cell. At ff_hot the diode clamps leaked 0.49 and 0.40 uA on the two folds, and that difference gave bits 5 to 7 a systematic offset of 1.7 mV (0.55 mV now, read at bit 7 in the step deck). Bits 5 to 7 now give 0.65% less current at ff_hot than before, which moves the least DNL at code 192 from -0.25 to -0.46 LSB. The quiescent current from vh at code 0 rises by 0.8 uA at tt (`vh_code0_ua`, 230.2 to 231.0 uA).

## Status
Met at the three corners on the schematic, and the row has left the pending list.
