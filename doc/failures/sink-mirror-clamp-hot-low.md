# Sink full scale at the fast-hot crossing with avdd 3.0 V

## What failed
The row `sink_full_scale_hot_low` (ff devices, 85 C, avdd 3.0 V, code 255) read 2.172 mA on the extracted array against 2.4225 mA, and the crossings record showed the sink's code-128 overshoot at 5.60% with ss devices, -20 C, low resistors and capacitors and avdd 3.6 V, against its own 5% row.

## Cause
The folded OTA of bits 5 to 7 had a mirror clamp, an NMOS follower from vcn (about 2.0 V at ff_hot) into the PMOS mirror's gate. Its level is fixed above vss, while the mirror's gate sits a source-gate voltage below avdd. The mirror (w=6.75, l=14) needed 1.9 V of source-gate voltage at 5.6 uA and 85 C, so with avdd 3.0 V its gate sat at the clamp's level (1.19 V in `sink_step --schematic` at ff_hot). The clamp then fed the left cascode in place of the mirror, the OTA's output current was starved, and bits 5 to 7 regulated 33 mV below vref_sink. At avdd 3.6 V the same fixed level let the mirror gate wind 0.37 V away during the on slew, which set the overshoot.

## Fix
The mirror is l=7 (half its gate area, twice its W/L), so its gate sits about 0.25 V higher. When the left input turns off, the gate now falls by about 0.25 V and the left cascode stays saturated (mirror 1.08 V against a fold at 0.60 V at ss_cold, avdd 3.0 V, 50 ns before the on edge), so the clamp is removed. Schematic and layout script changed together. The fold clamps stay.

## Figures
`sink_step`, extracted, 5.5 us after the on edge, commit of this change:

| Case | Before | After |
|---|---|---|
| ff_hot, avdd 3.0 V, code 255, final current | 2.172 mA | 2.545 mA |
| ss_passive_low, avdd 3.6 V, code 128, overshoot | 5.60% | 0.04% |
| ss_cold_high, code 128, overshoot | 3.30% | 0.005% |

At tt the largest branch error of `sink_dc` fell from 0.020% to 0.010%. `sink_loop` gave least margins of 57.0, 57.8 and 56.3 deg at tt, ss_cold and ff_hot, and `sink_loop_range` 55.5 deg (ff_hot, 4.5 V). `signoff run signoff/sink_array.toml` ends SIGNOFF PASS.

## Cost found later
The shorter mirror doubles its share of the folded OTA's offset. In the mismatch record at 8865ddf two of twenty samples read more than 1 LSB at the MSB step, and on the schematic with the same twenty draws the l = 7 um mirror gave 1.69 LSB at most against 0.97 LSB at l = 14 um (doc/mismatch-record.md). The stretch row `sink_dnl_mc` is missed and listed. A mirror of the same W/L at four times the area (w = 13.5 um, l = 14 um) should keep the headroom and the old offset; it has not been run.
