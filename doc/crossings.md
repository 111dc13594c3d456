# Corner crossings

The typical, slow-cold and fast-hot corners move process, supplies, temperature and passives together. Each block's shortest bench was also run once at the crossings that the ranges allow, on 2026-12-23, with `make crossings` (configuration `crossings/initbalancedac_crossings.toml`). The step benches ran on the final arrays, with the sink array extracted. The shifter, monitor, reference and comparator checks ran earlier the same day, before the folded OTAs, the drawn sink array and the reference's Iref clamp were merged, so their loads were the first arrays; the monitor's two slow crossings were run again after its fix.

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
| monitor_avdd_threshold (2.4 to 2.95 V) | 2.616 | 2.649 | 2.628 | 2.642 |
| monitor_vh_threshold (3.8 to 4.45 V) | 4.020 | 4.096 | 4.053 | 4.054 |
| monitor_dropout_hold (at most 0.3 us) | 0.157 | 0.142 | 0.142 | 0.157 |
| monitor_false_ok (at most 0.5 V) | 0.002 | 0.155 | 0.002 | 0.168 |
| half_step_current (3.104 to 3.296 uA) | 3.172 | 3.213 | 3.169 | 3.211 |
| reference_ratio (within 2%) | 0.29 | 0.005 | 0.46 | -0.13 |
| comparator_decisions (0) | 0 | 0 | 0 | 0 |
| sink_settle_on (at most 1.5 us) | 0.72 | 0.92 | 0.82 | 0.61 |
| sink_settle_off (at most 0.5 us) | 0.003 | 0.003 | 0.003 | 0.003 |
| sink_overshoot (at most 5%) | 21.8 (missed) | 12.0 (missed) | 17.9 (missed) | 9.6 (missed) |
| source_settle_on (at most 1.5 us) | 0.46 | 0.43 | 0.54 | 0.37 |
| source_settle_off (at most 0.5 us) | 0.004 | 0.006 | 0.004 | 0.005 |
| source_overshoot (at most 5%) | 13.2 (missed) | 0.17 | 18.9 (missed) | 0.27 |

## Findings

The supply monitor's `supply_ok` floated to 0.58 V while dvdd ramped at the slow crossings. It was mended with a pull-down on `supply_ok` (see supply_monitor-floating-ok.md), the row `monitor_false_ok` keeps the case at every corner, and both slow crossings were run again after the fix (the figures above).

The overshoot rows miss at the slow crossings by more than at ss_cold, at code 128 on both arrays, where the folded OTAs' clamps turn on late in the cold. Every binding settling row holds at every crossing. Both overshoot rows are listed as open (sink-overshoot.md, source-overshoot-cold.md).
