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
.include control_path.inc
Vhold hold 0 0
Vcode0 code0 0 dc 0
Vcode1 code1 0 dc 0
Vcode2 code2 0 dc 0
Vcode3 code3 0 dc 0
Vcode4 code4 0 dc 0
Vcode5 code5 0 dc 0
Vcode6 code6 0 dc 0
Vcode7 code7 0 dc 0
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
Xarray avdd 0 vref_sink pbias en0 en1 en2 en3 en4 en5 en6 en7
+ en_b0 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 cal_sel cal_sel_b isink cal hold sink_array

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

* Deselect the transient operating point, so a start that Newton, gmin and source
* stepping cannot solve fails the run instead of returning an unsettled state.
optran 1 1 1 0 10u 0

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

* compliance over five output levels from 0.8 to 4.5 V
setplot const
compose outputs values 0.8 1.5 2.5 3.5 4.5
let low = 1
let high = 0
let step = 0
while const.step < 5
  let output_v = const.outputs[const.step]
  alter voutput dc = $&output_v
  op
  let current = -i(voutput)
  echo "compliance point at $&output_v V: $&current A"
  if current < const.low
    let const.low = current
  end
  if current > const.high
    let const.high = current
  end
  let const.step = const.step + 1
  destroy $curplot
end
let compliance_pct = (const.high - const.low)/const.low*100
print compliance_pct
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
