# Source overshoot at the passive-low crossing

## What failed
The own row `source_overshoot` holds the source current's peak within 5% of its final value. At the crossing ss_passive_low (ss devices, -20 C, resistors and capacitors low, vh 4.5 V) code 128 overshot 8.95%, and at ss_cold_high 4.65% (`signoff sim crossings/initbalancedac_crossings.toml source_step --corner ss_passive_low --samples 0 -j 1`, and the same at ss_cold_high). At ss_cold, which has high capacitors, the same code gave 1.3%.

## Cause
Bit 7's OTA and gate were followed through the on edge in a scratch copy of the ss_passive_low deck, code 128. While the gate slews down, the sense node stays at vh, so the inn device takes the whole tail. The right fold winds down to 2.92 V (3.86 V in operation) and the left cascode pushes the whole fold current into the NMOS mirror, whose gate rises to 1.84 V against 1.34 V in operation. When the sense node reaches vref_source, the fold comes back within about 20 ns, but the mirror gate needs about 40 ns to come down by 0.5 V. The gate slews at about 2.8 V/us meanwhile and runs 37 mV past its final level, which is the 9% current peak.

Bit 7 had the smallest pad of the folded bits (31.25 um a side, against 33.83 and 32.94 um). Low capacitors shrink it further and raise the slew rate, so the same recovery time leaves a larger error.

## What was tried
| Attempt | Run | Code 128 at ss_passive_low |
|---|---|---|
| none | scratch copy of source_step | 8.95% |
| mirror clamp w=8 instead of w=2 | scratch copy of source_step | 8.03% |
| bit 7 pads 35 um a side | scratch copy of source_step | 1.13% |

The mirror clamp's body sits on vh, so its threshold is high and a wider device lowers the clamp level only a little.

## Fix
Bit 7's output and calibration pads are 35 um a side. The gate slews more slowly into the same recovery, and the loop crosses lower.
