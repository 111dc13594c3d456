# Sink overshoot at code 128 with avdd 3.6 V

## What failed
The own row `sink_overshoot` holds the sink current's peak within 5% of its final value. At the crossing ss_cold_high (ss devices, -20 C, resistors and capacitors high, avdd 3.6 V) code 128 overshot 6.53% on the extracted array (`signoff sim crossings/initbalancedac_crossings.toml sink_step --corner ss_cold_high --samples 0 -j 1`). At ss_cold, which differs only in avdd 3.0 V, the same code gave 0.26%.

## Cause
Bit 7's OTA, gate and sense node were followed through the on edge in a scratch copy of the extracted ss_cold_high deck, code 128. While the gate slews up, the sense node sits below vref_sink, so the inn device takes the whole tail. The left cascode then asks the PMOS mirror for the whole fold sink current, and the mirror gate falls until the mirror clamp catches it. The clamp is an NMOS follower from vcn, so its level is fixed above vss, while the mirror's own level is avdd less a gate-source voltage. At avdd 3.6 V the mirror gate sits at 1.63 V in operation and falls to 1.26 V during the slew. Once the sense node reaches vref_sink, the mirror gate needs about 150 ns to climb back, and the gate runs 21 mV past its final 1.248 V. At avdd 3.0 V the mirror's level lies near the clamp's, so it barely winds.

## What was tried
| Attempt | Run | Code 1 / 128 / 255 |
|---|---|---|
| none | sink_step, extracted, ss_cold_high | 1.81 / 6.53 / 2.53% |
| bit 7 pads 39.10 um a side, as bit 5 | sink_step, extracted, ss_cold_high | 1.81 / 3.30 / 1.24% |

A clamp that follows avdd would remove the windup at its root, but it changes the OTA and its layout, and the pad change was enough.

## Fix
Bit 7's output and calibration pads grow from 35.90 to 39.10 um a side, in the schematic and in the layout script (`PAD_SIDE`). The gate slews more slowly into the same recovery. The planted strap fault's patch carries the new pad value in its context lines. `signoff run signoff/sink_array.toml` ends SIGNOFF PASS, with the array's area unchanged at 558920 um2.

## Figures after the fix
Every run is `signoff sim` on the extracted array with `--samples 0 -j 1`; the crossings come from `crossings/initbalancedac_crossings.toml` and the sign-off corners from `signoff/initbalancedac.toml`, both through copies under `build/`.

| Corner | Overshoot, codes 1/128/255 | Settling on, codes 1/128/255 |
|---|---|---|
| ss_cold_high | 1.81/3.30/1.24% | 0.54/0.50/0.49 us |
| tt | 2.04/1.62/0.14% | 0.48/0.51/0.50 us |
| ss_cold | 2.49/0.35/0.02% | 0.63/0.72/0.71 us |
| ff_hot | 2.34/1.40/0.16% | 0.41/0.42/0.41 us |
| ff_hot_low | 2.37/0.01/0.02% | 0.43/1.05/1.05 us |

Settling off stays at 3 to 4 ns. `sink_loop` gave a least margin of 56.6, 57.6 and 56.3 deg at tt, ss_cold and ff_hot. Bit 7 has 61.0, 61.3 and 62.2 deg at a crossover of 1.58, 1.71 and 1.45 MHz. `sink_loop_range` at ss_cold with `--at swing=4.5` gave 56.1 deg (bit 7 59.6 deg).

At tt and code 255 the sink reached half of its final current 355 ns after the code edge, and the source 404 ns (`sink_step` and `source_step` with `--at code=255`, read from their wave files). The `system` bench, which holds that difference within 100 ns, was not run.

## The same clamp at avdd 3.0 V, ff_hot_low
The mirror clamp's fixed level also explains the slow settling at the crossing ff_hot_low (ff devices, 85 C, resistors and capacitors low, avdd 3.0 V). There the mirror gate's own level, 1.19 V, lies at the clamp's, which conducts in operation (vcn at 1.99 V). It then feeds the left cascode in place of the mirror, so the OTA's output current is starved and bit 7 regulates with an offset. In a scratch copy of the extracted deck at code 255, bit 7's sense node crept up to only 0.1435 V against a vref_sink of 0.1756 V at 1.2 us after the edge and was still rising. With the clamp removed from bit 7 alone, the sense node reached vref_sink, and the final current rose from 2.173 to 2.385 mA. Bits 5 and 6 carry the same clamp, which accounts for most of the remaining shortfall against 2.55 mA. The settling that `sink_step` reports at this crossing (1.05 us at code 255 with the new pad, 0.97 us before) is therefore measured against a final current that is about 15% low.

The clamp was later removed and the mirror shortened, which mends both cases (sink full scale at the fast-hot crossing with avdd 3.0 V).
