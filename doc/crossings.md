# Corner crossings

The typical, slow-cold and fast-hot corners move process, supplies, temperature and passives together. Each block's shortest bench was also run at the crossings that the specification's ranges allow, with `make crossings` (configuration `crossings/initbalancedac_crossings.toml`), on 2026-12-24 from 04:23 UTC at commit 8865ddf, three runs at a time. The step benches ran with the sink array extracted.

| Crossing | Process | avdd, dvdd, vh | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_high | ss | 3.6, 1.98, 5.5 V | -20 C | high |
| ff_hot_low | ff | 3.0, 1.62, 4.5 V | 85 C | low |
| ss_passive_low | ss | 3.0, 1.62, 4.5 V | -20 C | low |
| ff_passive_high | ff | 3.6, 1.98, 5.5 V | 85 C | high |

## Results

Every row held at every crossing (80 rows judged).

| Row | ss_cold_high | ff_hot_low | ss_passive_low | ff_passive_high |
|---|---|---|---|---|
| shifter_delay (at most 50 ns) | 1.42 | 1.75 | 1.76 | 1.50 |
| monitor_dvdd_threshold (1.2 to 1.6 V) | 1.341 | 1.367 | 1.348 | 1.362 |
| monitor_avdd_threshold (2.4 to 2.95 V) | 2.710 | 2.738 | 2.712 | 2.732 |
| monitor_vh_threshold (3.8 to 4.45 V) | 4.134 | 4.230 | 4.174 | 4.181 |
| monitor_dropout_hold (at most 0.3 us) | 0.138 | 0.142 | 0.131 | 0.157 |
| monitor_false_ok (at most 0.5 V) | 0.003 | 0.002 | 0.002 | 0.003 |
| half_step_current (3.104 to 3.296 uA) | 3.172 | 3.213 | 3.169 | 3.211 |
| reference_ratio (within 2%) | 0.40 | 0.12 | 0.57 | 0.007 |
| comparator_decisions (0) | 0 | 0 | 0 | 0 |
| sink_settle_on, codes 1/128/255 (at most 1.5 us) | 0.54/0.72/0.72 | 0.44/0.63/0.64 | 0.48/0.64/0.64 | 0.48/0.69/0.69 |
| sink_settle_off (at most 0.5 us) | 0.003 | 0.004 | 0.004 | 0.004 |
| sink_overshoot, codes 1/128/255 (at most 5%) | 1.6/0.004/0.007 | 2.2/0.003/0.008 | 2.9/0.007/0.02 | 1.2/0.002/0.005 |
| sink current at code 255 after 5 us (2.4225 to 2.6775 mA) | 2.542 | 2.546 | 2.543 | 2.543 |
| source_settle_on, codes 1/128/255 (at most 1.5 us) | 0.31/0.61/0.60 | 0.45/0.57/0.57 | 0.49/0.56/0.56 | 0.30/0.59/0.58 |
| source_settle_off (at most 0.5 us) | 0.006 | 0.008 | 0.006 | 0.008 |
| source_overshoot, codes 1/128/255 (at most 5%) | 1.6/0.8/0.3 | 0.2/0.02/0.002 | 0.6/1.1/0.6 | 0.5/0.03/0.003 |

The step benches also ran the main configuration's own crossing rows at each crossing, with their supplies. The sink's code-128 overshoot with avdd 3.6 V read 0.004% at ss_cold_high, 0.010% at ff_hot_low, 0.007% at ss_passive_low and 0.002% at ff_passive_high, and the sink current at code 255 with avdd 3.0 V read 2.5415 to 2.5461 mA.

## Findings

The first run of this record (commit 00e58e2) found the MSB's folded OTAs winding up while their gates slewed: code 128 overshot 6.53% on the sink at ss_cold_high and 8.95% on the source at ss_passive_low, which larger MSB pads mended (sink-overshoot-high-avdd.md, source-overshoot-passive-low.md). It also found the sink 15% low at ff_hot_low (2.173 mA at code 255) and its code-128 overshoot at 5.60% at ss_passive_low with the highest supplies. Both came from the folded sink OTA's mirror clamp, whose level was fixed above vss while the mirror follows avdd. The mirror is now shorter and the clamp is gone (sink-mirror-clamp-hot-low.md), and the pads of bits 5 to 7 grew so that the sink's on edge keeps pace with the source's (edge-matching.md); this run is on that circuit.

Each case that missed is kept as a row at its crossing: `sink_overshoot_cold_high` and `sink_full_scale_hot_low` in the main configuration (at ss_cold and ff_hot with the crossing's supplies), and `source_overshoot_passive_low` and `sink_overshoot_passive_low_high_supplies` in `signoff/crossings.toml`, whose corner the main configuration cannot reach through parameters.

The supply monitor's hold_avdd shortfall at ss_cold_high read 0.088 V, against 0.001 to 0.002 V at the other crossings and 0.3 V allowed, and was not traced further.
