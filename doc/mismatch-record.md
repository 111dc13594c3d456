# Mismatch record at tt

The binding and stretch rows under mismatch run five fixed-seed samples in CI. Longer records of twenty samples run outside CI with `make mismatch-record`. The figures below come from the runs named beside them, all at tt on 2026-12-23.

| Figure | Twenty samples | Run |
|---|---|---|
| Source `dnl_abs_max_lsb` | 0.15 to 0.80 LSB, every sample within 1 LSB | `signoff sim ... source_dc --corner tt --samples 20`, folded OTAs and the vref_source follower |
| Source `msb_error_lsb` | -0.80 to 0.39 LSB, sigma 0.35 LSB | same run |
| Source `dnl_min_lsb` | -0.80 to -0.10 LSB | same run |
| Sink MSB sense voltage from vref_sink | sigma 0.354 mV | `sink_dc` on the schematic, folded OTAs, unbuffered reference |
| Sink `msb_error_lsb` | -0.34 to 0.67 LSB, sigma 0.225 LSB | same run |
| Sink `dnl_abs_max_lsb` | 0.10 to 0.67 LSB | same run |
| vref_sink buffer offset | sigma 0.49 mV (3 sigma 1.48 mV) | `reference_check --samples 20` |
| vref_source follower offset | sigma 0.32 mV | same run |
| Source to sink reference ratio | sigma 0.41% | same run |

The sink record was taken on the schematic before the reference buffer landed, because `sink_dc` on the extracted array takes about ten minutes a sample. A twenty-sample record of the extracted sink array has not been run; the five CI samples are in the README.
