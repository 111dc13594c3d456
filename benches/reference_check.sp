Reference check: buffered references, ratio, half-step current and supply current

* supplies
Vavdd avdd 0 {vdd}
Vvh vh 0 {vh}

* sense the reference's own supply current
Vsense_avdd avdd reference_avdd 0
Vsense_vh vh reference_vh 0

* reference current with 100 MOhm source impedance
Iref 0 iref dc 10u
Rref_source iref 0 100meg

* reference at trim 32; ihalf returns to the 2.5 V calibration level
Vtrim_high trim_high 0 {vh}
Xreference reference_avdd reference_vh 0 vss_sense iref 0 0 0 0 0 trim_high trim_high trim_high trim_high trim_high trim_high 0
+ vref_sink vref_source pbias nbias ihalf reference
Vhalf ihalf 0 2.5

* sink array at code 0, controls at their avdd levels
Vsink_off sink_off 0 0
Vsink_off_b sink_off_b 0 {vdd}
Xsink avdd 0 vss_sense vref_sink pbias sink_off sink_off sink_off sink_off sink_off sink_off sink_off sink_off
+ sink_off_b sink_off_b sink_off_b sink_off_b sink_off_b sink_off_b sink_off_b sink_off_b sink_off sink_off_b
+ isink cal 0 sink_array

* source array at code 0, controls at their vh levels
Vsource_off source_off 0 0
Vsource_off_b source_off_b 0 {vh}
Xsource vh 0 vref_source nbias source_off source_off source_off source_off source_off source_off source_off source_off
+ source_off_b source_off_b source_off_b source_off_b source_off_b source_off_b source_off_b source_off_b source_off source_off_b
+ isrc cal source_array

* outputs held at mid-window; calibration node at its bench level through 2.5 kOhm
Vsink_output isink 0 2.5
Vsource_output isrc 0 2.5
Rcal cal cal_level 2.5k
Vcal_level cal_level 0 2.5

.save v(vref_sink) v(vref_source) v(vh) v(xreference.string_top) v(xreference.trim_tap)
+ i(vsense_avdd) i(vsense_vh) i(vhalf)

* Figures are averaged over the end of a short transient, so a failed operating point
* cannot pass for a settled one.
.tran 50n 30u

.control
run

* average the last 10 us
let trim_drop = v(vh) - v(xreference.trim_tap)
let vref_source_drop = v(vh) - v(vref_source)
meas tran string_top_v avg v(xreference.string_top) from=20u to=30u
meas tran vref_sink_v avg v(vref_sink) from=20u to=30u
meas tran trim_drop_v avg trim_drop from=20u to=30u
meas tran vref_source_drop_v avg vref_source_drop from=20u to=30u
meas tran avdd_a avg i(vsense_avdd) from=20u to=30u
meas tran vh_a avg i(vsense_vh) from=20u to=30u
meas tran half_a avg i(vhalf) from=20u to=30u

* references and offsets
let vref_sink_mv = vref_sink_v*1e3
let buffer_offset_mv = (vref_sink_v - string_top_v)*1e3
let vref_source_mv = vref_source_drop_v*1e3
let follower_offset_mv = (trim_drop_v - vref_source_drop_v)*1e3
let ratio_error_pct = 100*(vref_source_mv/vref_sink_mv - 1)
print vref_sink_mv buffer_offset_mv vref_source_mv follower_offset_mv ratio_error_pct

* half-step current and the reference's supply current
let ihalf_ua = -half_a*1e6
let iq_avdd_ua = avdd_a*1e6
let iq_vh_ua = vh_a*1e6
let iq_ua = iq_avdd_ua + iq_vh_ua
print ihalf_ua iq_avdd_ua iq_vh_ua iq_ua
.endc

.end
