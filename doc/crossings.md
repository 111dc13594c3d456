# Corner crossings

The typical, slow-cold and fast-hot corners move process, supplies, temperature and passives together. Each block's shortest bench was also run at the crossings that the specification's ranges allow, with `make crossings` (configuration `crossings/initbalancedac_crossings.toml`), on 2026-12-23 from 23:13 UTC at commit 00e58e2. The step benches ran with the sink array extracted. Six runs that started after 23:20 (cal_sensor_check and reference_check at ss_passive_low, and cal_sensor_check, reference_check, sink_step and source_step at ff_passive_high) simulated the working tree that became commit 7f52294, whose only circuit change moves the reference buffer's 1 Ohm strap from its feedback gate to its output.

| Crossing | Process | avdd, dvdd, vh | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_high | ss | 3.6, 1.98, 5.5 V | -20 C | high |
| ff_hot_low | ff | 3.0, 1.62, 4.5 V | 85 C | low |
| ss_passive_low | ss | 3.0, 1.62, 4.5 V | -20 C | low |
| ff_passive_high | ff | 3.6, 1.98, 5.5 V | 85 C | high |

## Results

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
| sink_settle_on, codes 1/128/255 (at most 1.5 us) | 0.54/0.50/0.49 | 0.43/1.05/1.05 | 0.48/0.60/0.61 | 0.48/0.47/0.47 |
| sink_settle_off (at most 0.5 us) | 0.003 | 0.004 | 0.003 | 0.004 |
| sink_overshoot, codes 1/128/255 (at most 5%) | 1.8/3.3/1.2 | 2.4/0.01/0.02 | 3.2/0.9/0.1 | 1.4/0.9/0.06 |
| sink current at code 255 after 5 us (2.4225 to 2.6775 mA) | 2.541 | 2.173 (missed) | 2.539 | 2.542 |
| source_settle_on, codes 1/128/255 (at most 1.5 us) | 0.31/0.61/0.60 | 0.45/0.57/0.57 | 0.49/0.56/0.56 | 0.30/0.59/0.58 |
| source_settle_off (at most 0.5 us) | 0.006 | 0.008 | 0.006 | 0.008 |
| source_overshoot, codes 1/128/255 (at most 5%) | 1.6/0.8/0.3 | 0.2/0.02/0.002 | 0.6/1.1/0.6 | 0.5/0.03/0.003 |

The step benches also ran the main configuration's own crossing rows at each crossing, with their supplies: the sink's code-128 overshoot with avdd 3.6 V read 3.30% at ss_cold_high, 1.40% at ff_hot_low, 0.91% at ff_passive_high and 5.60% at ss_passive_low (missed), and the sink current at code 255 with avdd 3.0 V read 2.537 to 2.539 mA at the slow crossings and 2.261 mA at ff_passive_high (missed).

## Findings

At the slow crossings the MSB's folded OTA winds up while its gate slews, and the code-128 overshoot grew with avdd on the sink (6.53%) and with low capacitors on the source (8.95%). Both MSB gate pads were enlarged (see sink-overshoot-high-avdd.md and source-overshoot-passive-low.md), which gave the figures above. The sink case with low capacitors and the highest supplies still reads 5.60%. It is kept as the row `sink_overshoot_passive_low_high_supplies` in `signoff/crossings.toml` and is listed in `signoff/pending`. The source case is kept as the row `source_overshoot_passive_low` there, and the sink case with high capacitors as `sink_overshoot_cold_high` in the main configuration.

At the fast-hot crossing with the low supplies the sink delivers 2.173 mA at code 255 and 1.067 mA at code 128, about 15% low. The folded OTAs' mirror clamp sits at the mirror's operating level there, so it conducts in operation and starves bit 7's OTA, whose sense node settles near 0.144 V against 0.176 V of vref_sink. The settling figure of 1.05 us at that crossing is measured against this wrong final value. The case is kept as the row `sink_full_scale_hot_low` in the main configuration and is listed in `signoff/pending`; it needs a clamp level that follows avdd.

Every other row holds at every crossing.
