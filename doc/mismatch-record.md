# Mismatch record at tt

The binding and stretch rows under mismatch run five fixed-seed samples in CI. Longer records of twenty samples run outside CI with `make mismatch-record` (add `JOBS=3` to limit the cores). The figures below come from that target, run at tt on 2026-12-23, for `sink_dc` on commit 283e758 and for `source_dc` and `reference_check` on commit 874bec9. The sink array is its extracted layout.

This record predates the cascoded mirror of the symmetrical OTAs, the reference buffer's and follower's larger output stages, the sense ground and the larger MSB pads (commits a8069d3 to 7f52294), and it was not run again after them. The five-sample rows of the CI run in the README are the figures under mismatch for the present circuit.

| Figure | Twenty samples | Bench |
|---|---|---|
| Sink `dnl_abs_max_lsb` | 0.14 to 0.68 LSB, every sample within 1 LSB | `sink_dc` |
| Sink `msb_error_lsb` | -0.68 to 0.52 LSB, sigma 0.33 LSB | `sink_dc` |
| Sink `dnl_min_lsb` | -0.68 to -0.07 LSB | `sink_dc` |
| Sink full scale | 2.532 to 2.553 mA, sigma 6.0 uA | `sink_dc` |
| Source `dnl_abs_max_lsb` | 0.09 to 1.04 LSB, one sample (the twentieth) above 1 LSB | `source_dc` |
| Source `msb_error_lsb` | -1.04 to 0.22 LSB, sigma 0.35 LSB | `source_dc` |
| Source `dnl_min_lsb` | -1.04 to -0.09 LSB | `source_dc` |
| vref_sink buffer offset | -1.34 to 0.73 mV, sigma 0.50 mV (3 sigma 1.49 mV) | `reference_check` |
| vref_source follower offset | -0.53 to 1.02 mV, sigma 0.44 mV | `reference_check` |
| Source to sink reference ratio | -0.64 to 1.16%, sigma 0.45% | `reference_check` |
| Half-step current | 3.18 to 3.20 uA | `reference_check` |

The source's largest DNL magnitude under mismatch is set by its MSB transition (code 127 to 128). With a mean of -0.29 LSB at this corner and a sigma of 0.35 LSB, about 2% of parts are expected above 1 LSB there, and one of these twenty samples is. The stretch row `source_dnl_mc` gates nothing, and the binding row (DNL above -0.9 LSB at each corner) is judged without mismatch.

An earlier run of the sink record, with device bypass on in `sink_dc`, failed one sample (the tenth) on the bench's settling check, because bypass left 0.02 LSB of step-to-step jitter on full scale. The bench now runs without bypass, and the record above has a largest drift of 0.0002 LSB.

The reference cells are unchanged since the previous record, yet their figures moved (follower offset sigma 0.32 mV then, 0.44 mV now). The source array in the same bench has gained devices since, which probably moves every later draw, so the samples of this record should not be compared one by one with earlier records.
