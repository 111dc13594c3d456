Sink array DC: full scale, output compliance and all 256 codes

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
Vcode0 code_source0 0 dc 0
Rcode0 code_source0 code_in0 50
Xbuffer0 code_in0 0 0 dvdd dvdd code0 sky130_fd_sc_hd__buf_4
Xshifter0 dvdd avdd 0 hold code0 en0 en_b0 level_shifter
Vcode1 code_source1 0 dc 0
Rcode1 code_source1 code_in1 50
Xbuffer1 code_in1 0 0 dvdd dvdd code1 sky130_fd_sc_hd__buf_4
Xshifter1 dvdd avdd 0 hold code1 en1 en_b1 level_shifter
Vcode2 code_source2 0 dc 0
Rcode2 code_source2 code_in2 50
Xbuffer2 code_in2 0 0 dvdd dvdd code2 sky130_fd_sc_hd__buf_4
Xshifter2 dvdd avdd 0 hold code2 en2 en_b2 level_shifter
Vcode3 code_source3 0 dc 0
Rcode3 code_source3 code_in3 50
Xbuffer3 code_in3 0 0 dvdd dvdd code3 sky130_fd_sc_hd__buf_4
Xshifter3 dvdd avdd 0 hold code3 en3 en_b3 level_shifter
Vcode4 code_source4 0 dc 0
Rcode4 code_source4 code_in4 50
Xbuffer4 code_in4 0 0 dvdd dvdd code4 sky130_fd_sc_hd__buf_4
Xshifter4 dvdd avdd 0 hold code4 en4 en_b4 level_shifter
Vcode5 code_source5 0 dc 0
Rcode5 code_source5 code_in5 50
Xbuffer5 code_in5 0 0 dvdd dvdd code5 sky130_fd_sc_hd__buf_4
Xshifter5 dvdd avdd 0 hold code5 en5 en_b5 level_shifter
Vcode6 code_source6 0 dc 0
Rcode6 code_source6 code_in6 50
Xbuffer6 code_in6 0 0 dvdd dvdd code6 sky130_fd_sc_hd__buf_4
Xshifter6 dvdd avdd 0 hold code6 en6 en_b6 level_shifter
Vcode7 code_source7 0 dc 0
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

* output held by a source; calibration node at its bench level through 2.5 kOhm
Voutput isink 0 dc 2.5
Rcal cal cal_level 2.5k
Vcal_level cal_level 0 2.5

.control
set wr_singlescale
set wr_vecnames

* results kept across operating points
setplot const
let level = 0
let low = 0
let high = 0
let currents = vector(256)
let index = 0

* quiescent current at code 0
op
let iq_avdd_ua = -i(vavdd)*1e6
print iq_avdd_ua
let vref_sink_mv = v(vref_sink)*1e3
print vref_sink_mv
let const.level[0] = v(dvdd)

* full scale at 2.5 V
let level = const.level
alter vcode0 dc = $&level
alter vcode1 dc = $&level
alter vcode2 dc = $&level
alter vcode3 dc = $&level
alter vcode4 dc = $&level
alter vcode5 dc = $&level
alter vcode6 dc = $&level
alter vcode7 dc = $&level
op
let fs_ma = -i(voutput)*1e3
let gate_v = v(xarray.gate_out7)
let steer_margin_v = v(avdd) - v(xarray.gate_out7)
let vref_mv = v(vref_sink)*1e3
let sense7_mv = v(xarray.top7)*1e3
let sense0_mv = v(xarray.top0)*1e3
print fs_ma gate_v steer_margin_v vref_mv sense7_mv sense0_mv

* source-drain voltage of the sensing input device, small and large pairs
let pair_vsd0_v = v(xarray.xota0.tail) - v(xarray.xota0.right)
let pair_vsd7_v = v(xarray.xota7.tail) - v(xarray.xota7.right)
print pair_vsd0_v pair_vsd7_v

* compliance from 0.8 to 4.5 V
alter voutput dc = 0.8
op
let const.low[0] = -i(voutput)
alter voutput dc = 4.5
op
let const.high[0] = -i(voutput)
let compliance_signed_pct = (const.high - const.low)/const.low*100
let compliance_pct = abs(compliance_signed_pct)
print compliance_pct compliance_signed_pct
alter voutput dc = 2.5

* every code, stepped in one session
while const.index < 256
  let bit_level = (floor(const.index/1) - 2*floor(const.index/2))*const.level
  alter vcode0 dc = $&bit_level
  let bit_level = (floor(const.index/2) - 2*floor(const.index/4))*const.level
  alter vcode1 dc = $&bit_level
  let bit_level = (floor(const.index/4) - 2*floor(const.index/8))*const.level
  alter vcode2 dc = $&bit_level
  let bit_level = (floor(const.index/8) - 2*floor(const.index/16))*const.level
  alter vcode3 dc = $&bit_level
  let bit_level = (floor(const.index/16) - 2*floor(const.index/32))*const.level
  alter vcode4 dc = $&bit_level
  let bit_level = (floor(const.index/32) - 2*floor(const.index/64))*const.level
  alter vcode5 dc = $&bit_level
  let bit_level = (floor(const.index/64) - 2*floor(const.index/128))*const.level
  alter vcode6 dc = $&bit_level
  let bit_level = (floor(const.index/128) - 2*floor(const.index/256))*const.level
  alter vcode7 dc = $&bit_level
  op
  let const.currents[const.index] = -i(voutput)
  let const.index = const.index + 1
  destroy $curplot
end

* write codes for the DNL script
setplot new
let code = vector(256)
let current = const.currents
setscale code
wrdata sink_dc_codes.txt current
.endc

.end
