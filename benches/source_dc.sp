Source array DC: full scale, output compliance and all 256 codes

.param hold=5u

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvh vh 0 {vh}
Vhold hold 0 0

* reference current with a finite source impedance
Iiref avdd iref 10u
Riref avdd iref 100Meg

* code bits in Gray order, one code per hold interval
* Every code is read at the end of a transient hold instead of from an operating point,
* because Newton fails to step the array from one code to the next.
.include gray_codes.inc
Vcalsel calsel 0 0

* trim at mid-range (32)
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Vtrim5 trim5 0 {dvdd}

* buffers and shifters to vh
.include control_path.inc
Xpath0 dvdd vh hold code0 en0 en_b0 control_path
Xpath1 dvdd vh hold code1 en1 en_b1 control_path
Xpath2 dvdd vh hold code2 en2 en_b2 control_path
Xpath3 dvdd vh hold code3 en3 en_b3 control_path
Xpath4 dvdd vh hold code4 en4 en_b4 control_path
Xpath5 dvdd vh hold code5 en5 en_b5 control_path
Xpath6 dvdd vh hold code6 en6 en_b6 control_path
Xpath7 dvdd vh hold code7 en7 en_b7 control_path
Xpathcal dvdd vh hold calsel cal_sel cal_sel_b control_path
Xpatht0 dvdd vh hold trim0 t0 tb0 control_path
Xpatht1 dvdd vh hold trim1 t1 tb1 control_path
Xpatht2 dvdd vh hold trim2 t2 tb2 control_path
Xpatht3 dvdd vh hold trim3 t3 tb3 control_path
Xpatht4 dvdd vh hold trim4 t4 tb4 control_path
Xpatht5 dvdd vh hold trim5 t5 tb5 control_path

* reference and array
Xreference avdd vh 0 0 iref t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 vref_sink vref_source pbias nbias ihalf reference
Xsource vh 0 vref_source nbias en0 en1 en2 en3 en4 en5 en6 en7
+ en_b0 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 cal_sel cal_sel_b isrc cal source_array

* output at VH - 2.5 V through the codes, then five levels from VH - 0.8 V to VH - 4.5 V at full scale
Visrc isrc 0 pwl(0 {vh-2.5} {258*hold} {vh-2.5} {258*hold+1u} {vh-0.8} {260*hold} {vh-0.8} {260*hold+1u} {vh-1.5}
+ {262*hold} {vh-1.5} {262*hold+1u} {vh-2.5} {264*hold} {vh-2.5} {264*hold+1u} {vh-3.5} {266*hold} {vh-3.5}
+ {266*hold+1u} {vh-4.5})

* calibration node at the bench level
Vcal cal 0 2.5

.save i(visrc) i(vvh) v(vref_source) v(vh)

* Use gear, because trapezoidal integration rings at the largest step on settled codes.
.option method=gear bypass=1 itl4=20 trtol=15
.tran 100n {268*hold} 0 {hold/10}

.control
set wr_singlescale
set wr_vecnames

* Deselect the transient operating point, so a start that Newton, gmin and source
* stepping cannot solve fails the run instead of returning an unsettled state.
optran 1 1 1 0 10u 0

run
rusage time
linearize i(visrc) i(vvh) v(vref_source) v(vh)
set sweep = $curplot

* results kept across plots
setplot const
let amps = vector(256)
let drift = vector(256)
setplot $sweep
let output = i(visrc)
let supply = i(vvh)
let per = floor((length(time) - 1)/268)

* reference and vh current at code 0
let last = per - 1
let vref_mv = 1e3*(v(vh)[last] - v(vref_source)[last])
let vh_code0_ua = -1e6*supply[last]
print vref_mv vh_code0_ua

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
  let const.amps[target] = output[last]
  let const.drift[target] = output[last] - output[last - floor(per/4)]
  let index = index + 1
end

* full scale at VH - 2.5 V, and compliance over five levels from VH - 0.8 V to VH - 4.5 V
let last = 258*per - 1
let fs_ma = 1e3*output[last]
let ends = vector(6)
let levels = vector(5)
let ends[0] = output[last] - output[last - floor(per/4)]
let step = 0
while step < 5
  let last = (260 + 2*step)*per - 1
  let levels[step] = output[last]
  let ends[step + 1] = output[last] - output[last - floor(per/4)]
  let step = step + 1
end
let near_ma = 1e3*levels[0]
let far_ma = 1e3*levels[4]
let compliance_pct = 100*(vecmax(levels) - vecmin(levels))/vecmin(levels)

* Fail on any hold that was still moving, so an unsettled code never reaches the data.
let lsb = (const.amps[255] - const.amps[0])/255
let settle_drift_lsb = vecmax(abs(const.drift))/lsb
let output_drift_lsb = vecmax(abs(ends))/lsb
print settle_drift_lsb output_drift_lsb
if settle_drift_lsb > 0.02 | output_drift_lsb > 0.02
  echo "Error: a hold ended before the output current settled"
else
  print fs_ma near_ma far_ma
  print compliance_pct

  * write codes for the DNL script
  setplot new
  let code = vector(256)
  let current = const.amps
  setscale code
  wrdata source_dc_codes.txt current
end
.endc

.end
