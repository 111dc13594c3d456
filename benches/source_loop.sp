Source array branch loops, broken at each output and calibration pass gate
.include loop_setup.inc

* Voltage and current injection at every pass-gate strap (double injection), so each
* loop keeps its own loading on both sides. The voltage source shorts the strap.
Vinject_out0 xsource.po0 xsource.go0 dc 0 ac 0
Iinject_out0 0 xsource.go0 dc 0 ac 0
Vinject_out1 xsource.po1 xsource.go1 dc 0 ac 0
Iinject_out1 0 xsource.go1 dc 0 ac 0
Vinject_out2 xsource.po2 xsource.go2 dc 0 ac 0
Iinject_out2 0 xsource.go2 dc 0 ac 0
Vinject_out3 xsource.po3 xsource.go3 dc 0 ac 0
Iinject_out3 0 xsource.go3 dc 0 ac 0
Vinject_out4 xsource.po4 xsource.go4 dc 0 ac 0
Iinject_out4 0 xsource.go4 dc 0 ac 0
Vinject_out5 xsource.po5 xsource.go5 dc 0 ac 0
Iinject_out5 0 xsource.go5 dc 0 ac 0
Vinject_out6 xsource.po6 xsource.go6 dc 0 ac 0
Iinject_out6 0 xsource.go6 dc 0 ac 0
Vinject_out7 xsource.po7 xsource.go7 dc 0 ac 0
Iinject_out7 0 xsource.go7 dc 0 ac 0
Vinject_cal0 xsource.pc0 xsource.gc0 dc 0 ac 0
Iinject_cal0 0 xsource.gc0 dc 0 ac 0
Vinject_cal1 xsource.pc1 xsource.gc1 dc 0 ac 0
Iinject_cal1 0 xsource.gc1 dc 0 ac 0
Vinject_cal2 xsource.pc2 xsource.gc2 dc 0 ac 0
Iinject_cal2 0 xsource.gc2 dc 0 ac 0
Vinject_cal3 xsource.pc3 xsource.gc3 dc 0 ac 0
Iinject_cal3 0 xsource.gc3 dc 0 ac 0
Vinject_cal4 xsource.pc4 xsource.gc4 dc 0 ac 0
Iinject_cal4 0 xsource.gc4 dc 0 ac 0
Vinject_cal5 xsource.pc5 xsource.gc5 dc 0 ac 0
Iinject_cal5 0 xsource.gc5 dc 0 ac 0
Vinject_cal6 xsource.pc6 xsource.gc6 dc 0 ac 0
Iinject_cal6 0 xsource.gc6 dc 0 ac 0
Vinject_cal7 xsource.pc7 xsource.gc7 dc 0 ac 0
Iinject_cal7 0 xsource.gc7 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* Save only what the gains need, because every ac analysis otherwise keeps every node
* of the extracted array, and eight runs at once ran out of memory.
save v(dvdd) v(isrc) v(xsource.go0) v(xsource.po0) i(vinject_out0) v(xsource.go1) v(xsource.po1)
save i(vinject_out1) v(xsource.go2) v(xsource.po2) i(vinject_out2) v(xsource.go3) v(xsource.po3)
save i(vinject_out3) v(xsource.go4) v(xsource.po4) i(vinject_out4) v(xsource.go5) v(xsource.po5)
save i(vinject_out5) v(xsource.go6) v(xsource.po6) i(vinject_out6) v(xsource.go7) v(xsource.po7)
save i(vinject_out7) v(xsource.gc0) v(xsource.pc0) i(vinject_cal0) v(xsource.gc1) v(xsource.pc1)
save i(vinject_cal1) v(xsource.gc2) v(xsource.pc2) i(vinject_cal2) v(xsource.gc3) v(xsource.pc3)
save i(vinject_cal3) v(xsource.gc4) v(xsource.pc4) i(vinject_cal4) v(xsource.gc5) v(xsource.pc5)
save i(vinject_cal5) v(xsource.gc6) v(xsource.pc6) i(vinject_cal6) v(xsource.gc7) v(xsource.pc7)
save i(vinject_cal7)

* Deselect the transient operating point, so a start that gmin and source stepping
* cannot solve fails the run instead of returning an unsettled state. Each ac analysis
* solves its operating point from the start again, and every one of them needs gmin
* stepping, so the plain Newton try is skipped.
optran 0 1 1 0 10u 0

* operating point and logic level
op
setplot const
let level = op1.v(dvdd)
let gain_re = vector(1)
let gain_im = vector(1)
foreach k 0 1 2 3 4 5 6 7
  let re_out$k = vector(1)
  let im_out$k = vector(1)
  let re_cal$k = vector(1)
  let im_cal$k = vector(1)
end
setplot op1

* output loops, sink array off
alter vsink_code dc = 0
foreach k 0 1 2 3 4 5 6 7
  alter vinject_out$k ac = 1
  ac dec 10 1k 1g
  let voltage_gain = -v(xsource.go$k)/v(xsource.po$k)
  let const.gain_re = real(voltage_gain)
  let const.gain_im = imag(voltage_gain)
  alter vinject_out$k ac = 0
  alter iinject_out$k ac = 1
  ac dec 10 1k 1g
  let forward = -i(vinject_out$k)
  let current_gain = (1 - forward)/forward
  let gain = const.gain_re + j(const.gain_im)
  let loop = (gain*current_gain - 1)/(gain + current_gain + 2)
  let const.re_out$k = real(loop)
  let const.im_out$k = imag(loop)
  alter iinject_out$k ac = 0
end

* calibration loops, both arrays at full scale into the calibration node
let level = const.level
alter vsink_code dc = $&level
alter vsink_cal dc = $&level
alter vsource_cal dc = $&level
foreach k 0 1 2 3 4 5 6 7
  alter vinject_cal$k ac = 1
  ac dec 10 1k 1g
  let voltage_gain = -v(xsource.gc$k)/v(xsource.pc$k)
  let const.gain_re = real(voltage_gain)
  let const.gain_im = imag(voltage_gain)
  alter vinject_cal$k ac = 0
  alter iinject_cal$k ac = 1
  ac dec 10 1k 1g
  let forward = -i(vinject_cal$k)
  let current_gain = (1 - forward)/forward
  let gain = const.gain_re + j(const.gain_im)
  let loop = (gain*current_gain - 1)/(gain + current_gain + 2)
  let const.re_cal$k = real(loop)
  let const.im_cal$k = imag(loop)
  alter iinject_cal$k ac = 0
end

* gather the loop gains with the last frequency scale for the margin script
* Add a zero from this plot, so every column takes its frequency scale.
let zero = v(isrc)*0
foreach k 0 1 2 3 4 5 6 7
  let real_out$k = real(zero + const.re_out$k)
  let imag_out$k = real(zero + const.im_out$k)
  let real_cal$k = real(zero + const.re_cal$k)
  let imag_cal$k = real(zero + const.im_cal$k)
end
wrdata source_loop_gain.txt real_out0 imag_out0 real_out1 imag_out1 real_out2 imag_out2 real_out3 imag_out3 real_out4 imag_out4 real_out5 imag_out5 real_out6 imag_out6 real_out7 imag_out7 real_cal0 imag_cal0 real_cal1 imag_cal1 real_cal2 imag_cal2 real_cal3 imag_cal3 real_cal4 imag_cal4 real_cal5 imag_cal5 real_cal6 imag_cal6 real_cal7 imag_cal7
.endc

.end
