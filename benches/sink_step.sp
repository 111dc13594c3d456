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
Xreference avdd vh 0 iref 0 0 0 0 0 trim_high trim_high trim_high trim_high trim_high trim_high 0
+ vref_sink vref_source pbias nbias ihalf reference
Vhalf ihalf 0 2.5

* code bits and cal_sel through kit buffers and shifters to avdd
Vhold hold 0 0
Vcode0 code_source0 0 pulse(0 {dvdd*bit0} 1u 1n 1n 5u 20u)
Rcode0 code_source0 code_in0 50
Xbuffer0 code_in0 0 0 dvdd dvdd code0 sky130_fd_sc_hd__buf_4
Xshifter0 dvdd avdd 0 hold code0 en0 en_b0 level_shifter
Vcode1 code_source1 0 pulse(0 {dvdd*bit1} 1u 1n 1n 5u 20u)
Rcode1 code_source1 code_in1 50
Xbuffer1 code_in1 0 0 dvdd dvdd code1 sky130_fd_sc_hd__buf_4
Xshifter1 dvdd avdd 0 hold code1 en1 en_b1 level_shifter
Vcode2 code_source2 0 pulse(0 {dvdd*bit2} 1u 1n 1n 5u 20u)
Rcode2 code_source2 code_in2 50
Xbuffer2 code_in2 0 0 dvdd dvdd code2 sky130_fd_sc_hd__buf_4
Xshifter2 dvdd avdd 0 hold code2 en2 en_b2 level_shifter
Vcode3 code_source3 0 pulse(0 {dvdd*bit3} 1u 1n 1n 5u 20u)
Rcode3 code_source3 code_in3 50
Xbuffer3 code_in3 0 0 dvdd dvdd code3 sky130_fd_sc_hd__buf_4
Xshifter3 dvdd avdd 0 hold code3 en3 en_b3 level_shifter
Vcode4 code_source4 0 pulse(0 {dvdd*bit4} 1u 1n 1n 5u 20u)
Rcode4 code_source4 code_in4 50
Xbuffer4 code_in4 0 0 dvdd dvdd code4 sky130_fd_sc_hd__buf_4
Xshifter4 dvdd avdd 0 hold code4 en4 en_b4 level_shifter
Vcode5 code_source5 0 pulse(0 {dvdd*bit5} 1u 1n 1n 5u 20u)
Rcode5 code_source5 code_in5 50
Xbuffer5 code_in5 0 0 dvdd dvdd code5 sky130_fd_sc_hd__buf_4
Xshifter5 dvdd avdd 0 hold code5 en5 en_b5 level_shifter
Vcode6 code_source6 0 pulse(0 {dvdd*bit6} 1u 1n 1n 5u 20u)
Rcode6 code_source6 code_in6 50
Xbuffer6 code_in6 0 0 dvdd dvdd code6 sky130_fd_sc_hd__buf_4
Xshifter6 dvdd avdd 0 hold code6 en6 en_b6 level_shifter
Vcode7 code_source7 0 pulse(0 {dvdd*bit7} 1u 1n 1n 5u 20u)
Rcode7 code_source7 code_in7 50
Xbuffer7 code_in7 0 0 dvdd dvdd code7 sky130_fd_sc_hd__buf_4
Xshifter7 dvdd avdd 0 hold code7 en7 en_b7 level_shifter
Vcal_sel cal_source 0 dc 0
Rcal_sel cal_source cal_in 50
Xbuffer_cal cal_in 0 0 dvdd dvdd cal_code sky130_fd_sc_hd__buf_4
Xshifter_cal dvdd avdd 0 hold cal_code cal_sel cal_sel_b level_shifter

* array
Xarray avdd 0 vref_sink pbias en0 en1 en2 en3 en4 en5 en6 en7
+ en_b0 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 cal_sel cal_sel_b isink cal sink_array

* calibration node at its bench level through 2.5 kOhm
Rcal cal cal_level 2.5k
Vcal_level cal_level 0 2.5

* electrode model
Velectrode isink electrode dc 0
Rseries electrode double_layer 400
Cdouble_layer double_layer electrode_return 1u
Rcharge_transfer double_layer electrode_return 1meg
Vreturn electrode_return 0 2.25

.save v(timing) i(velectrode) v(isink)
.tran 2n 7.5u

.control
set wr_singlescale
set wr_vecnames
run
let sink_current = -i(velectrode)
let control = v(timing)
wrdata sink_step_wave.txt control sink_current
let peak_ma = vecmax(sink_current)*1e3
print peak_ma
.endc

.end
