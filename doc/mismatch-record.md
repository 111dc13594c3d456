# Mismatch record at tt

The binding and stretch rows under mismatch run five fixed-seed samples in CI. Longer records of twenty samples run outside CI with `make mismatch-record` (add `JOBS=3` to limit the cores, and `MISMATCH_BENCHES` to pick benches). The figures below come from that target, run at tt on 2026-12-24: `sink_dc` on commit 8865ddf (build/mismatch_sink.log, three runs at a time), and `source_dc` and `reference_check` on commit 6c595ba, whose source array and reference cells are the same as at 8865ddf. The sink array is its extracted layout.

| Figure | Twenty samples | Bench |
|---|---|---|
| Sink `dnl_abs_max_lsb` | 0.21 to 2.47 LSB, two samples (the first and the eighteenth) above 1 LSB | `sink_dc` |
| Sink `msb_error_lsb` | -1.01 to 2.47 LSB, sigma 0.83 LSB | `sink_dc` |
| Sink `dnl_min_lsb` | -1.01 to -0.05 LSB | `sink_dc` |
| Sink `inl_max_lsb` | 0.20 to 1.24 LSB | `sink_dc` |
| Sink branch error, sigma per bit 0 to 7 | 1.34, 1.37, 0.68, 0.66, 0.95, 0.60, 0.38, 0.33% | `sink_dc` |
| Sink full scale | 2.525 to 2.562 mA, sigma 9.7 uA | `sink_dc` |
| Source `dnl_abs_max_lsb` | 0.11 to 0.80 LSB, every sample within 1 LSB | `source_dc` |
| Source `msb_error_lsb` | -0.46 to 0.80 LSB, sigma 0.32 LSB | `source_dc` |
| Source `dnl_min_lsb` | -0.46 to -0.05 LSB | `source_dc` |
| Source full scale | 2.537 to 2.577 mA, sigma 9.3 uA | `source_dc` |
| vref_sink buffer offset | -1.34 to 0.74 mV, sigma 0.50 mV | `reference_check` |
| vref_source follower offset | -0.53 to 1.02 mV, sigma 0.44 mV | `reference_check` |
| Source to sink reference ratio | -0.51 to 1.30%, sigma 0.45% | `reference_check` |
| Half-step current | 3.18 to 3.20 uA | `reference_check` |

## Findings

The sink's linearity under mismatch is worse than in the previous record (commits 283e758 and 874bec9), where its largest DNL magnitude was 0.68 LSB and the sigma of its MSB step 0.33 LSB. Now two of twenty samples exceed 1 LSB at the MSB step (2.47 and 1.01 LSB), and the eighteenth reads -1.01 LSB there, below the -0.9 LSB that the binding DNL row holds without mismatch. The stretch row `sink_dnl_mc` (DNL within 1 LSB under mismatch) is therefore missed on this record. The sink circuit changed in many ways between the two records (the cascoded symmetrical OTA, the sense ground, the folded OTA's shorter mirror without its clamp, the per-unit return lanes and Kelvin resistors, larger pads), and this record alone does not say which of them widened the spread.

A check on the schematic points at the folded OTA's mirror. `signoff sim signoff/initbalancedac.toml sink_dc --corner tt --schematic --samples 20` was run once with the mirror at l = 7 um (commit b659d6a) and once with it at l = 14 um, the only difference, so both runs drew the same twenty samples. With l = 7 um the largest DNL magnitude was 1.69 LSB and the MSB step's sigma 0.78 LSB; with l = 14 um they were 0.97 and 0.51 LSB. The sigmas of bits 5, 6 and 7 fell from 0.65, 0.42 and 0.31% to 0.43, 0.29 and 0.20%, while bits 0 to 4 (the symmetrical OTA) stayed within 0.08%. The shorter mirror doubles its share of the OTA's offset, because its gm rises by about the square root of 2 while its area halves. A mirror of the same W/L at four times the area (w = 13.5 um, l = 14 um) keeps the headroom that mended the fast-hot crossing and the offset of the l = 14 um mirror; it was not run. Adding devices also reorders every later mismatch draw, so samples cannot be compared one by one between records.

The source array is unchanged since the previous record and now stays within 1 LSB in every sample (one sample of twenty read 1.04 LSB then), which is within the spread of twenty draws.
