* Branch loop bench set-up: both arrays, the reference and the calibration node

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvh vh 0 {vh}
Vhold hold 0 0

* reference current with 100 MOhm source impedance
Iref 0 iref dc 10u
Rref_source iref 0 100meg

* controls through kit buffers and shifters; trim at 32
.include control_path.inc
Vtrim_low trim_low 0 0
Vtrim_high trim_high 0 {dvdd}
Xtrim0 dvdd vh hold trim_low t0 tb0 control_path
Xtrim1 dvdd vh hold trim_low t1 tb1 control_path
Xtrim2 dvdd vh hold trim_low t2 tb2 control_path
Xtrim3 dvdd vh hold trim_low t3 tb3 control_path
Xtrim4 dvdd vh hold trim_low t4 tb4 control_path
Xtrim5 dvdd vh hold trim_high t5 tb5 control_path
Vsink_code sink_code 0 {dvdd}
Vsink_cal sink_cal 0 0
Xsink_path0 dvdd avdd hold sink_code sink_en0 sink_en_b0 control_path
Xsink_path1 dvdd avdd hold sink_code sink_en1 sink_en_b1 control_path
Xsink_path2 dvdd avdd hold sink_code sink_en2 sink_en_b2 control_path
Xsink_path3 dvdd avdd hold sink_code sink_en3 sink_en_b3 control_path
Xsink_path4 dvdd avdd hold sink_code sink_en4 sink_en_b4 control_path
Xsink_path5 dvdd avdd hold sink_code sink_en5 sink_en_b5 control_path
Xsink_path6 dvdd avdd hold sink_code sink_en6 sink_en_b6 control_path
Xsink_path7 dvdd avdd hold sink_code sink_en7 sink_en_b7 control_path
Xsink_path_cal dvdd avdd hold sink_cal sink_cal_sel sink_cal_sel_b control_path
Vsource_code source_code 0 {dvdd}
Vsource_cal source_cal 0 0
Xsource_path0 dvdd vh hold source_code source_en0 source_en_b0 control_path
Xsource_path1 dvdd vh hold source_code source_en1 source_en_b1 control_path
Xsource_path2 dvdd vh hold source_code source_en2 source_en_b2 control_path
Xsource_path3 dvdd vh hold source_code source_en3 source_en_b3 control_path
Xsource_path4 dvdd vh hold source_code source_en4 source_en_b4 control_path
Xsource_path5 dvdd vh hold source_code source_en5 source_en_b5 control_path
Xsource_path6 dvdd vh hold source_code source_en6 source_en_b6 control_path
Xsource_path7 dvdd vh hold source_code source_en7 source_en_b7 control_path
Xsource_path_cal dvdd vh hold source_cal source_cal_sel source_cal_sel_b control_path

* reference and arrays
Xreference avdd vh 0 vss_sense iref t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 vref_sink vref_source pbias nbias ihalf reference
Xsink avdd 0 vss_sense vref_sink pbias sink_en0 sink_en1 sink_en2 sink_en3 sink_en4 sink_en5 sink_en6 sink_en7
+ sink_en_b0 sink_en_b1 sink_en_b2 sink_en_b3 sink_en_b4 sink_en_b5 sink_en_b6 sink_en_b7
+ sink_cal_sel sink_cal_sel_b isink cal hold sink_array
Xsource vh 0 vref_source nbias source_en0 source_en1 source_en2 source_en3 source_en4 source_en5 source_en6 source_en7
+ source_en_b0 source_en_b1 source_en_b2 source_en_b3 source_en_b4 source_en_b5 source_en_b6 source_en_b7
+ source_cal_sel source_cal_sel_b isrc cal source_array

* calibration node: Rcal, its filter and the comparator, idle
Vvcal vcal_level 0 2.5
Rvcal vcal_level vcal 10
Vclk_cmp clk_cmp 0 0
Vhalf_step half_step 0 0
Xsensor avdd dvdd 0 cal vcal clk_cmp half_step ihalf cmp pbias cal_sensor

* Electrode model at each output. The inductor holds Cdl at its return for the
* operating point, as at the start of a pulse, and is open at every analysed frequency.
Rsink_series isink sink_double_layer 400
Csink_double_layer sink_double_layer electrode_return 1u
Rsink_charge_transfer sink_double_layer electrode_return 1meg
Lsink_hold sink_double_layer electrode_return 1e6
Rsource_series isrc source_double_layer 400
Csource_double_layer source_double_layer electrode_return 1u
Rsource_charge_transfer source_double_layer electrode_return 1meg
Lsource_hold source_double_layer electrode_return 1e6
Vreturn electrode_return 0 2.25
