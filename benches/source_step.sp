Source array step testbench

.param code=255

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvh vh 0 {vh}
Vhold hold 0 0

* reference current with a finite source impedance
Iiref avdd iref 10u
Riref avdd iref 100Meg

* trim at mid-range (32), output path selected
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Vtrim5 trim5 0 {dvdd}
Vcalsel calsel 0 0
Vcal cal 0 2.5

* code bits pulse together: on at 1 us, off at 4 us
.param bit0 = {floor(code/1) - 2*floor(code/2)}
Vcode0 code0 0 pulse(0 {dvdd*bit0} 1u 1n 1n 3u 10u)
.param bit1 = {floor(code/2) - 2*floor(code/4)}
Vcode1 code1 0 pulse(0 {dvdd*bit1} 1u 1n 1n 3u 10u)
.param bit2 = {floor(code/4) - 2*floor(code/8)}
Vcode2 code2 0 pulse(0 {dvdd*bit2} 1u 1n 1n 3u 10u)
.param bit3 = {floor(code/8) - 2*floor(code/16)}
Vcode3 code3 0 pulse(0 {dvdd*bit3} 1u 1n 1n 3u 10u)
.param bit4 = {floor(code/16) - 2*floor(code/32)}
Vcode4 code4 0 pulse(0 {dvdd*bit4} 1u 1n 1n 3u 10u)
.param bit5 = {floor(code/32) - 2*floor(code/64)}
Vcode5 code5 0 pulse(0 {dvdd*bit5} 1u 1n 1n 3u 10u)
.param bit6 = {floor(code/64) - 2*floor(code/128)}
Vcode6 code6 0 pulse(0 {dvdd*bit6} 1u 1n 1n 3u 10u)
.param bit7 = {floor(code/128) - 2*floor(code/256)}
Vcode7 code7 0 pulse(0 {dvdd*bit7} 1u 1n 1n 3u 10u)

* timing reference with the same edges as the buffer inputs
Vstep step 0 pulse(0 {dvdd} 1u 1n 1n 3u 10u)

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
+ en_b0 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 cal_sel cal_sel_b isrc_array cal source_array

* electrode model returned to 2.25 V
Vmeas isrc_array isrc 0
Relectrode isrc electrode 400
Cdl electrode return 1u
Rct electrode return 1Meg
Vreturn return 0 2.25

.save v(step) i(vmeas) v(isrc) v(vh) v(vref_source)
.tran 2n 5u

.control
set wr_singlescale
set wr_vecnames
run
meas tran isrc_peak_v max v(isrc)
meas tran supply_vh find v(vh) at=4u
let isrc_headroom_v = supply_vh - isrc_peak_v
print isrc_headroom_v
let control = v(step)
let current = i(vmeas)
let vref = v(vh) - v(vref_source)
wrdata source_step_wave.txt control current vref
.endc

.end
