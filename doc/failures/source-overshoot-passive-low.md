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

## Figures after the fix
Every run is `signoff sim` on the schematic source array with `--samples 0 -j 1`; the crossings come from `crossings/initbalancedac_crossings.toml` and the sign-off corners from `signoff/initbalancedac.toml`, both through copies under `build/`.

| Corner | Overshoot, codes 1/128/255 | Settling on, codes 1/128/255 |
|---|---|---|
| ss_passive_low | 0.59/1.13/0.59% | 0.49/0.56/0.56 us |
| ss_cold_high | 1.64/0.81/0.31% | 0.31/0.61/0.60 us |
| tt | 1.05/0.55/0.11% | 0.35/0.58/0.58 us |
| ss_cold | 0.84/1.02/0.29% | 0.49/0.74/0.73 us |
| ff_hot | 1.20/0.15/0.03% | 0.26/0.47/0.46 us |

Settling off stays at 3 to 8 ns. `source_loop` gave a least margin of 60.3, 59.5 and 60.5 deg at tt, ss_cold and ff_hot (bits 5 and 6 are the least; bit 7 has 65.4, 64.5 and 65.8 deg at a crossover of 2.35, 2.56 and 2.22 MHz). `source_loop_range` at ss_cold with `--at swing=4.5` gave 57.4 deg.

Settling on at codes 128 and 255 is about 0.12 us longer at tt than before (0.46 and 0.49 us in the note on the source overshoot at ss_cold), because bit 7's gate now slews more slowly. The `system` bench, which holds the sink and source edges within 100 ns of each other, was not run.
