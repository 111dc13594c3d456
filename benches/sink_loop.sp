Sink array branch loops, broken at each pass gate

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
Vcode0 code_source0 0 dc {dvdd}
Rcode0 code_source0 code_in0 50
Xbuffer0 code_in0 0 0 dvdd dvdd code0 sky130_fd_sc_hd__buf_4
Xshifter0 dvdd avdd 0 hold code0 en0 en_b0 level_shifter
Vcode1 code_source1 0 dc {dvdd}
Rcode1 code_source1 code_in1 50
Xbuffer1 code_in1 0 0 dvdd dvdd code1 sky130_fd_sc_hd__buf_4
Xshifter1 dvdd avdd 0 hold code1 en1 en_b1 level_shifter
Vcode2 code_source2 0 dc {dvdd}
Rcode2 code_source2 code_in2 50
Xbuffer2 code_in2 0 0 dvdd dvdd code2 sky130_fd_sc_hd__buf_4
Xshifter2 dvdd avdd 0 hold code2 en2 en_b2 level_shifter
Vcode3 code_source3 0 dc {dvdd}
Rcode3 code_source3 code_in3 50
Xbuffer3 code_in3 0 0 dvdd dvdd code3 sky130_fd_sc_hd__buf_4
Xshifter3 dvdd avdd 0 hold code3 en3 en_b3 level_shifter
Vcode4 code_source4 0 dc {dvdd}
Rcode4 code_source4 code_in4 50
Xbuffer4 code_in4 0 0 dvdd dvdd code4 sky130_fd_sc_hd__buf_4
Xshifter4 dvdd avdd 0 hold code4 en4 en_b4 level_shifter
Vcode5 code_source5 0 dc {dvdd}
Rcode5 code_source5 code_in5 50
Xbuffer5 code_in5 0 0 dvdd dvdd code5 sky130_fd_sc_hd__buf_4
Xshifter5 dvdd avdd 0 hold code5 en5 en_b5 level_shifter
Vcode6 code_source6 0 dc {dvdd}
Rcode6 code_source6 code_in6 50
Xbuffer6 code_in6 0 0 dvdd dvdd code6 sky130_fd_sc_hd__buf_4
Xshifter6 dvdd avdd 0 hold code6 en6 en_b6 level_shifter
Vcode7 code_source7 0 dc {dvdd}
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

* electrode model; the inductor only sets the DC point of a running pulse
Velectrode isink electrode dc 0
Rseries electrode double_layer 400
Cdouble_layer double_layer electrode_return 1u
Rcharge_transfer double_layer electrode_return 1meg
Ldc_point double_layer electrode_return 1k
Vreturn electrode_return 0 2.25

* Voltage and current injection at every pass gate strap (Middlebrook's
* double injection), so the loop keeps its own loading on both sides.
Vinject0 xarray.pass_gate_out0 xarray.gate_out0 dc 0 ac 0
Iinject0 0 xarray.gate_out0 dc 0 ac 0
Vinject1 xarray.pass_gate_out1 xarray.gate_out1 dc 0 ac 0
Iinject1 0 xarray.gate_out1 dc 0 ac 0
Vinject2 xarray.pass_gate_out2 xarray.gate_out2 dc 0 ac 0
Iinject2 0 xarray.gate_out2 dc 0 ac 0
Vinject3 xarray.pass_gate_out3 xarray.gate_out3 dc 0 ac 0
Iinject3 0 xarray.gate_out3 dc 0 ac 0
Vinject4 xarray.pass_gate_out4 xarray.gate_out4 dc 0 ac 0
Iinject4 0 xarray.gate_out4 dc 0 ac 0
Vinject5 xarray.pass_gate_out5 xarray.gate_out5 dc 0 ac 0
Iinject5 0 xarray.gate_out5 dc 0 ac 0
Vinject6 xarray.pass_gate_out6 xarray.gate_out6 dc 0 ac 0
Iinject6 0 xarray.gate_out6 dc 0 ac 0
Vinject7 xarray.pass_gate_out7 xarray.gate_out7 dc 0 ac 0
Iinject7 0 xarray.gate_out7 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* two injections per branch, one at a time
alter @vinject0[acmag] = 1
ac dec 20 1k 1g
alter @vinject0[acmag] = 0
let voltage_gain = -v(xarray.gate_out0)/v(xarray.pass_gate_out0)
alter @iinject0[acmag] = 1
ac dec 20 1k 1g
alter @iinject0[acmag] = 0
let forward = -i(vinject0)
let current_gain = (1 - forward)/forward
let loop0 = (ac1.voltage_gain*current_gain - 1)/(ac1.voltage_gain + current_gain + 2)
alter @vinject1[acmag] = 1
ac dec 20 1k 1g
alter @vinject1[acmag] = 0
let voltage_gain = -v(xarray.gate_out1)/v(xarray.pass_gate_out1)
alter @iinject1[acmag] = 1
ac dec 20 1k 1g
alter @iinject1[acmag] = 0
let forward = -i(vinject1)
let current_gain = (1 - forward)/forward
let loop1 = (ac3.voltage_gain*current_gain - 1)/(ac3.voltage_gain + current_gain + 2)
alter @vinject2[acmag] = 1
ac dec 20 1k 1g
alter @vinject2[acmag] = 0
let voltage_gain = -v(xarray.gate_out2)/v(xarray.pass_gate_out2)
alter @iinject2[acmag] = 1
ac dec 20 1k 1g
alter @iinject2[acmag] = 0
let forward = -i(vinject2)
let current_gain = (1 - forward)/forward
let loop2 = (ac5.voltage_gain*current_gain - 1)/(ac5.voltage_gain + current_gain + 2)
alter @vinject3[acmag] = 1
ac dec 20 1k 1g
alter @vinject3[acmag] = 0
let voltage_gain = -v(xarray.gate_out3)/v(xarray.pass_gate_out3)
alter @iinject3[acmag] = 1
ac dec 20 1k 1g
alter @iinject3[acmag] = 0
let forward = -i(vinject3)
let current_gain = (1 - forward)/forward
let loop3 = (ac7.voltage_gain*current_gain - 1)/(ac7.voltage_gain + current_gain + 2)
alter @vinject4[acmag] = 1
ac dec 20 1k 1g
alter @vinject4[acmag] = 0
let voltage_gain = -v(xarray.gate_out4)/v(xarray.pass_gate_out4)
alter @iinject4[acmag] = 1
ac dec 20 1k 1g
alter @iinject4[acmag] = 0
let forward = -i(vinject4)
let current_gain = (1 - forward)/forward
let loop4 = (ac9.voltage_gain*current_gain - 1)/(ac9.voltage_gain + current_gain + 2)
alter @vinject5[acmag] = 1
ac dec 20 1k 1g
alter @vinject5[acmag] = 0
let voltage_gain = -v(xarray.gate_out5)/v(xarray.pass_gate_out5)
alter @iinject5[acmag] = 1
ac dec 20 1k 1g
alter @iinject5[acmag] = 0
let forward = -i(vinject5)
let current_gain = (1 - forward)/forward
let loop5 = (ac11.voltage_gain*current_gain - 1)/(ac11.voltage_gain + current_gain + 2)
alter @vinject6[acmag] = 1
ac dec 20 1k 1g
alter @vinject6[acmag] = 0
let voltage_gain = -v(xarray.gate_out6)/v(xarray.pass_gate_out6)
alter @iinject6[acmag] = 1
ac dec 20 1k 1g
alter @iinject6[acmag] = 0
let forward = -i(vinject6)
let current_gain = (1 - forward)/forward
let loop6 = (ac13.voltage_gain*current_gain - 1)/(ac13.voltage_gain + current_gain + 2)
alter @vinject7[acmag] = 1
ac dec 20 1k 1g
alter @vinject7[acmag] = 0
let voltage_gain = -v(xarray.gate_out7)/v(xarray.pass_gate_out7)
alter @iinject7[acmag] = 1
ac dec 20 1k 1g
alter @iinject7[acmag] = 0
let forward = -i(vinject7)
let current_gain = (1 - forward)/forward
let loop7 = (ac15.voltage_gain*current_gain - 1)/(ac15.voltage_gain + current_gain + 2)

* gather the loop gains in the last plot and write them for the margin script
let loop0 = ac2.loop0
let loop0_re = real(loop0)
let loop0_im = imag(loop0)
let loop1 = ac4.loop1
let loop1_re = real(loop1)
let loop1_im = imag(loop1)
let loop2 = ac6.loop2
let loop2_re = real(loop2)
let loop2_im = imag(loop2)
let loop3 = ac8.loop3
let loop3_re = real(loop3)
let loop3_im = imag(loop3)
let loop4 = ac10.loop4
let loop4_re = real(loop4)
let loop4_im = imag(loop4)
let loop5 = ac12.loop5
let loop5_re = real(loop5)
let loop5_im = imag(loop5)
let loop6 = ac14.loop6
let loop6_re = real(loop6)
let loop6_im = imag(loop6)
let loop7_re = real(loop7)
let loop7_im = imag(loop7)
wrdata sink_loop_gain.txt loop0_re loop0_im loop1_re loop1_im loop2_re loop2_im loop3_re loop3_im loop4_re loop4_im loop5_re loop5_im loop6_re loop6_im loop7_re loop7_im
.endc

.end
