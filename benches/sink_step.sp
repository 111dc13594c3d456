Sink array step into the electrode model

.param code=255
.param bit0 = {floor(code/1) - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit5 = {floor(code/32) - 2*floor(code/64)}
.param bit6 = {floor(code/64) - 2*floor(code/128)}
.param bit7 = {floor(code/128) - 2*floor(code/256)}

* common timing of the code buffer inputs, for the settling script
Vtiming timing 0 pulse(0 {dvdd} 1u 1n 1n 5u 20u)
Rtiming timing 0 1meg

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvh vh 0 {vh}

* reference current with 100 MOhm source impedance
Iref 0 iref dc 10u
Rref_source iref 0 100meg

* reference at trim 32; ihalf returns to the 2.5 V calibration level
Vtrim_high trim_high 0 {vh}
Xreference avdd vh 0 vss_sense iref 0 0 0 0 0 trim_high trim_high trim_high trim_high trim_high trim_high 0
+ vref_sink vref_source pbias nbias ihalf reference
Vhalf ihalf 0 2.5

* code bits and cal_sel through kit buffers and shifters to avdd
.include control_path.inc
Vhold hold 0 0
Vcode0 code0 0 pulse(0 {dvdd*bit0} 1u 1n 1n 5u 20u)
Vcode1 code1 0 pulse(0 {dvdd*bit1} 1u 1n 1n 5u 20u)
Vcode2 code2 0 pulse(0 {dvdd*bit2} 1u 1n 1n 5u 20u)
Vcode3 code3 0 pulse(0 {dvdd*bit3} 1u 1n 1n 5u 20u)
Vcode4 code4 0 pulse(0 {dvdd*bit4} 1u 1n 1n 5u 20u)
Vcode5 code5 0 pulse(0 {dvdd*bit5} 1u 1n 1n 5u 20u)
Vcode6 code6 0 pulse(0 {dvdd*bit6} 1u 1n 1n 5u 20u)
Vcode7 code7 0 pulse(0 {dvdd*bit7} 1u 1n 1n 5u 20u)
Xpath0 dvdd avdd hold code0 en0 en_b0 control_path
Xpath1 dvdd avdd hold code1 en1 en_b1 control_path
Xpath2 dvdd avdd hold code2 en2 en_b2 control_path
Xpath3 dvdd avdd hold code3 en3 en_b3 control_path
Xpath4 dvdd avdd hold code4 en4 en_b4 control_path
Xpath5 dvdd avdd hold code5 en5 en_b5 control_path
Xpath6 dvdd avdd hold code6 en6 en_b6 control_path
Xpath7 dvdd avdd hold code7 en7 en_b7 control_path
Vcal_sel cal_code 0 dc 0
Xpath_cal dvdd avdd hold cal_code cal_sel cal_sel_b control_path

* array
Xarray avdd 0 vss_sense vref_sink pbias en0 en1 en2 en3 en4 en5 en6 en7
+ en_b0 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 cal_sel cal_sel_b isink cal hold sink_array

* calibration node at its bench level through 2.5 kOhm
Rcal cal cal_level 2.5k
Vcal_level cal_level 0 2.5

* electrode model
Velectrode isink electrode dc 0
Rseries electrode double_layer 400
Cdouble_layer double_layer electrode_return 1u
Rcharge_transfer double_layer electrode_return 1meg
Vreturn electrode_return 0 2.25

.save v(timing) i(velectrode) v(isink) v(vref_sink)
.tran 2n 7.5u

.control
set wr_singlescale
set wr_vecnames
run
let sink_current = -i(velectrode)
let control = v(timing)
let current = sink_current
let vref = v(vref_sink)
wrdata sink_step_wave.txt control current vref
let peak_ma = vecmax(sink_current)*1e3
print peak_ma
.endc

.end
