* Branch loop bench set-up: both arrays, the reference and the calibration node
.include loop_bias.inc
.include loop_sink.inc
.include loop_source.inc

* calibration node: Rcal, its filter and the comparator, idle
Vvcal vcal_level 0 2.5
Rvcal vcal_level vcal 10
Vclk_cmp clk_cmp 0 0
Vhalf_step half_step 0 0
Xsensor avdd dvdd 0 cal vcal clk_cmp half_step ihalf cmp pbias cal_sensor
