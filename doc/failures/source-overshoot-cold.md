# Source overshoot at ss_cold

## What failed
The own row `source_overshoot` holds the source current's peak within 5% of its final value. With the first pads, code 128 overshot 11.6% at ss_cold and code 255 about 6% (`signoff sim signoff/initbalancedac.toml source_step --corner ss_cold`, 2026-12-23); tt gives 4.2% at most.

## What was tried
| Attempt | Run | Worst |
|---|---|---|
| folded OTAs in bits 5 to 7 with fold clamps, vref_source from an ideal source | scratch step deck, ss_cold | 11.7% at code 128 |
| VH-domain follower driving the source OTAs | source_step, ss_cold | 11.6% at code 128 |
| pads of bits 5 to 7 widened 25% a side for loop margin | source_step, ss_cold | 5.3% at code 128 |

## Cause
While a branch is off, the folded OTA's folds wind up. At -20 C the fold clamps turn on late, so bit 7 starts with its gate overdriven.

## Status
Open, with three attempts recorded; the last leaves it 0.3% above the limit. The row stands in the pending list.
