Sink array DC: full scale, output compliance and all 256 codes

.param hold=5u

* resistance in the array's vss lead
.param r_vss_lead=1u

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

* code bits in Gray order, one code per hold interval
* Every code is read at the end of a transient hold instead of from an operating point,
* because every operating point of the extracted array needs gmin stepping from its
* junction defaults (about 2 s a code).
.include gray_codes.inc

* code bits and cal_sel through kit buffers and shifters to avdd
.include control_path.inc
Vhold hold 0 0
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

* array, its vss through the lead resistance and its sense ground to the reference's
Xarray avdd array_vss vss_sense vref_sink pbias en0 en1 en2 en3 en4 en5 en6 en7
+ en_b0 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 cal_sel cal_sel_b isink cal hold sink_array
Rvss_lead array_vss 0 {r_vss_lead}

* output at 2.5 V through the codes, then five levels from 0.8 to 4.5 V at full scale
* Each level is held for four holds. They were lengthened when an ff_hot run drifted by
* 0.023 LSB over the last quarter of a second hold, a drift later traced to device bypass.
Voutput isink 0 pwl(0 2.5 {258*hold} 2.5 {258*hold+1u} 0.8 {262*hold} 0.8 {262*hold+1u} 1.5
+ {266*hold} 1.5 {266*hold+1u} 2.5 {270*hold} 2.5 {270*hold+1u} 3.5 {274*hold} 3.5
+ {274*hold+1u} 4.5)

* calibration node at its bench level through 2.5 kOhm
Rcal cal cal_level 2.5k
Vcal_level cal_level 0 2.5

.save i(voutput) i(vavdd) v(avdd) v(vref_sink) v(xarray.gate_out7) v(xarray.top7) v(xarray.top0)
+ v(xarray.xota0.tail) v(xarray.xota0.right) v(xarray.xota7.tail) v(xarray.xota7.right)

* Use gear, because trapezoidal integration rings at the largest step on settled codes.
* Device bypass stays off: on this array it left 0.02 LSB of step-to-step jitter at
* full scale, as large as the settling check.
.option method=gear itl4=20 trtol=15
.tran 100n {278*hold} 0 {hold/10}

.control
set wr_singlescale
set wr_vecnames

* Deselect the transient operating point, so a start that Newton, gmin and source
* stepping cannot solve fails the run instead of returning an unsettled state.
optran 1 1 1 0 10u 0

run
linearize i(voutput) i(vavdd) v(avdd) v(vref_sink) v(xarray.gate_out7) v(xarray.top7) v(xarray.top0) v(xarray.xota0.tail) v(xarray.xota0.right) v(xarray.xota7.tail) v(xarray.xota7.right)
set sweep = $curplot

* results kept across plots
setplot const
let currents = vector(256)
let drift = vector(256)
setplot $sweep
let output = -i(voutput)
let per = floor((length(time) - 1)/278)

* quiescent current and reference at code 0
let last = per - 1
let iq_avdd_ua = -1e6*i(vavdd)[last]
let vref_sink_mv = 1e3*v(vref_sink)[last]
print iq_avdd_ua vref_sink_mv

* read every code at the end of its hold, and its drift over the last quarter
let index = 0
while index < 256
  let target = 0
  let weight = 1
  while weight < 256
    let target = target + weight*abs(floor(index/weight) - 2*floor(index/(2*weight)) - floor(index/(2*weight)) + 2*floor(index/(4*weight)))
    let weight = 2*weight
  end
  let last = (index + 1)*per - 1
  let const.currents[target] = output[last]
  let const.drift[target] = output[last] - output[last - floor(per/4)]
  let index = index + 1
end

* full scale at 2.5 V, with the steering headroom and the input pairs' source-drain voltage
let last = 258*per - 1
let fs_ma = 1e3*output[last]
let gate_v = v(xarray.gate_out7)[last]
let steer_margin_v = v(avdd)[last] - gate_v
let vref_mv = 1e3*v(vref_sink)[last]
let sense7_mv = 1e3*v(xarray.top7)[last]
let sense0_mv = 1e3*v(xarray.top0)[last]
let pair_vsd0_v = v(xarray.xota0.tail)[last] - v(xarray.xota0.right)[last]
let pair_vsd7_v = v(xarray.xota7.tail)[last] - v(xarray.xota7.right)[last]
print gate_v steer_margin_v vref_mv sense7_mv sense0_mv pair_vsd0_v pair_vsd7_v

* compliance over five output levels from 0.8 to 4.5 V
let ends = vector(6)
let levels = vector(5)
let ends[0] = output[last] - output[last - floor(per/4)]
let step = 0
while step < 5
  let last = (262 + 4*step)*per - 1
  let levels[step] = output[last]
  let ends[step + 1] = output[last] - output[last - floor(per/4)]
  let step = step + 1
end
let compliance_pct = 100*(vecmax(levels) - vecmin(levels))/vecmin(levels)

* Fail on any hold that was still moving, so an unsettled code never reaches the data.
let lsb = (const.currents[255] - const.currents[0])/255
let settle_drift_lsb = vecmax(abs(const.drift))/lsb
let output_drift_lsb = vecmax(abs(ends))/lsb
print settle_drift_lsb output_drift_lsb
if settle_drift_lsb > 0.02 | output_drift_lsb > 0.02
  echo "Error: a hold ended before the output current settled"
else
  print fs_ma compliance_pct

  * write codes for the DNL script
  setplot new
  let code = vector(256)
  let current = const.currents
  setscale code
  wrdata sink_dc_codes.txt current
end
.endc

.end
