# Trim string steps below the kit's minimum length

The trim string's 50 ohm steps were two res_high_po segments of w=5.73 l=0.48 in parallel, and 0.48 µm is below the kit's 0.50 µm minimum length, so the steps could not be drawn as the kit's device. The generator, scripts/gen_trim_string.py, now writes l=0.50, and cells/trim_string.spice was regenerated from it.

An operating-point run of the kit's model (kept outside the repository) gives 50.6 ohm a step at 37 °C, against 50.1 ohm for l=0.48. About 58% of each step is head resistance, which the kit's model carries without a temperature coefficient. Across the 50 steps between the fixed units and the tap at trim 32 the longer steps add about 28 ohm, so vref_source rises by about 0.14%.

reference_check moved as expected. ratio_error_pct went from 0.089% to 0.227% at tt, from 0.225% to 0.365% at ss_cold and from 0.024% to 0.161% at ff_hot, against the ±2% row. ihalf_ua stayed at 3.1916, 3.1719 and 3.2128 µA. The earlier run also had the earlier output stages of reference-amplifier-margin.md, which moved the buffer and follower offsets by at most 0.011 mV, so the shift comes from the steps.
