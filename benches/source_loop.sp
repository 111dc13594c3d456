Source array loop-gain testbench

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

* every branch on
Vcode0 code0 0 {dvdd}
Vcode1 code1 0 {dvdd}
Vcode2 code2 0 {dvdd}
Vcode3 code3 0 {dvdd}
Vcode4 code4 0 {dvdd}
Vcode5 code5 0 {dvdd}
Vcode6 code6 0 {dvdd}
Vcode7 code7 0 {dvdd}

* buffers and shifters to vh
.subckt control_path dvdd vh hold level out out_b
Rsource level drive 50
Xbuf drive 0 0 dvdd dvdd buffered sky130_fd_sc_hd__buf_4
Xshift dvdd vh 0 hold buffered out out_b level_shifter
.ends control_path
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
Xreference avdd vh 0 iref t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 vref_sink vref_source pbias nbias ihalf reference
Xsource vh 0 vref_source nbias en0 en1 en2 en3 en4 en5 en6 en7
+ en_b0 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 cal_sel cal_sel_b isrc_array cal source_array

* electrode model returned to 2.25 V
* The inductor holds Cdl at the return for the operating point, as at the start of a
* pulse, and is open at every analysed frequency.
Vmeas isrc_array isrc 0
Relectrode isrc electrode 400
Cdl electrode return 1u
Rct electrode return 1Meg
Lhold electrode return 1e6
Vreturn return 0 2.25

* loop breaks at every output pass gate (Tian's method)
* The array's gate strap is opened below and a probe source takes its place; the
* current source injects at the pass-gate side.
Vprobe0 xsource.po0 xsource.go0 dc 0 ac 0
Iinject0 0 xsource.po0 dc 0 ac 0
Vprobe1 xsource.po1 xsource.go1 dc 0 ac 0
Iinject1 0 xsource.po1 dc 0 ac 0
Vprobe2 xsource.po2 xsource.go2 dc 0 ac 0
Iinject2 0 xsource.po2 dc 0 ac 0
Vprobe3 xsource.po3 xsource.go3 dc 0 ac 0
Iinject3 0 xsource.po3 dc 0 ac 0
Vprobe4 xsource.po4 xsource.go4 dc 0 ac 0
Iinject4 0 xsource.po4 dc 0 ac 0
Vprobe5 xsource.po5 xsource.go5 dc 0 ac 0
Iinject5 0 xsource.po5 dc 0 ac 0
Vprobe6 xsource.po6 xsource.go6 dc 0 ac 0
Iinject6 0 xsource.po6 dc 0 ac 0
Vprobe7 xsource.po7 xsource.go7 dc 0 ac 0
Iinject7 0 xsource.po7 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
alter @r.xsource.rgo0[resistance] = 1e12
alter @r.xsource.rgo1[resistance] = 1e12
alter @r.xsource.rgo2[resistance] = 1e12
alter @r.xsource.rgo3[resistance] = 1e12
alter @r.xsource.rgo4[resistance] = 1e12
alter @r.xsource.rgo5[resistance] = 1e12
alter @r.xsource.rgo6[resistance] = 1e12
alter @r.xsource.rgo7[resistance] = 1e12

* branch 0
alter vprobe0 ac = 1
ac dec 10 1k 1g
let ratio_v = -v(xsource.go0)/v(xsource.po0)
alter vprobe0 ac = 0
alter iinject0 ac = 1
ac dec 10 1k 1g
let ratio_i = i(vprobe0)/(1 - i(vprobe0))
let tv = ac1.ratio_v
let t0 = (tv*ratio_i - 1)/(2 + tv + ratio_i)
alter iinject0 ac = 0

* branch 1
alter vprobe1 ac = 1
ac dec 10 1k 1g
let ratio_v = -v(xsource.go1)/v(xsource.po1)
alter vprobe1 ac = 0
alter iinject1 ac = 1
ac dec 10 1k 1g
let ratio_i = i(vprobe1)/(1 - i(vprobe1))
let tv = ac3.ratio_v
let t1 = (tv*ratio_i - 1)/(2 + tv + ratio_i)
alter iinject1 ac = 0

* branch 2
alter vprobe2 ac = 1
ac dec 10 1k 1g
let ratio_v = -v(xsource.go2)/v(xsource.po2)
alter vprobe2 ac = 0
alter iinject2 ac = 1
ac dec 10 1k 1g
let ratio_i = i(vprobe2)/(1 - i(vprobe2))
let tv = ac5.ratio_v
let t2 = (tv*ratio_i - 1)/(2 + tv + ratio_i)
alter iinject2 ac = 0

* branch 3
alter vprobe3 ac = 1
ac dec 10 1k 1g
let ratio_v = -v(xsource.go3)/v(xsource.po3)
alter vprobe3 ac = 0
alter iinject3 ac = 1
ac dec 10 1k 1g
let ratio_i = i(vprobe3)/(1 - i(vprobe3))
let tv = ac7.ratio_v
let t3 = (tv*ratio_i - 1)/(2 + tv + ratio_i)
alter iinject3 ac = 0

* branch 4
alter vprobe4 ac = 1
ac dec 10 1k 1g
let ratio_v = -v(xsource.go4)/v(xsource.po4)
alter vprobe4 ac = 0
alter iinject4 ac = 1
ac dec 10 1k 1g
let ratio_i = i(vprobe4)/(1 - i(vprobe4))
let tv = ac9.ratio_v
let t4 = (tv*ratio_i - 1)/(2 + tv + ratio_i)
alter iinject4 ac = 0

* branch 5
alter vprobe5 ac = 1
ac dec 10 1k 1g
let ratio_v = -v(xsource.go5)/v(xsource.po5)
alter vprobe5 ac = 0
alter iinject5 ac = 1
ac dec 10 1k 1g
let ratio_i = i(vprobe5)/(1 - i(vprobe5))
let tv = ac11.ratio_v
let t5 = (tv*ratio_i - 1)/(2 + tv + ratio_i)
alter iinject5 ac = 0

* branch 6
alter vprobe6 ac = 1
ac dec 10 1k 1g
let ratio_v = -v(xsource.go6)/v(xsource.po6)
alter vprobe6 ac = 0
alter iinject6 ac = 1
ac dec 10 1k 1g
let ratio_i = i(vprobe6)/(1 - i(vprobe6))
let tv = ac13.ratio_v
let t6 = (tv*ratio_i - 1)/(2 + tv + ratio_i)
alter iinject6 ac = 0

* branch 7
alter vprobe7 ac = 1
ac dec 10 1k 1g
let ratio_v = -v(xsource.go7)/v(xsource.po7)
alter vprobe7 ac = 0
alter iinject7 ac = 1
ac dec 10 1k 1g
let ratio_i = i(vprobe7)/(1 - i(vprobe7))
let tv = ac15.ratio_v
let t7 = (tv*ratio_i - 1)/(2 + tv + ratio_i)
alter iinject7 ac = 0

setplot ac2
let t1 = ac4.t1
let t2 = ac6.t2
let t3 = ac8.t3
let t4 = ac10.t4
let t5 = ac12.t5
let t6 = ac14.t6
let t7 = ac16.t7
wrdata source_loop_gain.txt t0 t1 t2 t3 t4 t5 t6 t7
.endc

.end
