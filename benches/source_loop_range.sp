Source array output loops at the ends of the output range
.include loop_bias.inc
.include loop_source.inc

* calibration node and half-step current at the calibration level
Vcal_level cal_level 0 2.5
Rcal cal cal_level 2.5k
Vhalf ihalf 0 2.5

* reference string returned to ground, with no sink array here
Vsense_ground vss_sense 0 0

* output held at its level for the operating point
* The inductor is open at every analysed frequency, so the loops see the electrode model.
.param swing=0.8
Lsource_level isrc source_level 1e6
Vsource_level source_level 0 {vh - swing}

* Voltage and current injection at every output pass-gate strap, as in source_loop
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

.control
set wr_singlescale
set wr_vecnames

* Save only what the gains need, because every ac analysis otherwise keeps every node
* of the extracted array, and eight runs at once ran out of memory.
save v(isrc) v(xsource.go0) v(xsource.po0) i(vinject_out0) v(xsource.go1) v(xsource.po1) i(vinject_out1)
save v(xsource.go2) v(xsource.po2) i(vinject_out2) v(xsource.go3) v(xsource.po3) i(vinject_out3)
save v(xsource.go4) v(xsource.po4) i(vinject_out4) v(xsource.go5) v(xsource.po5) i(vinject_out5)
save v(xsource.go6) v(xsource.po6) i(vinject_out6) v(xsource.go7) v(xsource.po7) i(vinject_out7)

* Deselect the transient operating point, so an unsolved start fails the run
optran 0 1 1 0 10u 0

* loop gains gather in the constants plot
setplot const
let gain_re = vector(1)
let gain_im = vector(1)
foreach k 0 1 2 3 4 5 6 7
  let re_out$k = vector(1)
  let im_out$k = vector(1)
end

* output loops
foreach k 0 1 2 3 4 5 6 7
  alter vinject_out$k ac = 1
  ac dec 10 10k 100meg
  let voltage_gain = -v(xsource.go$k)/v(xsource.po$k)
  let const.gain_re = real(voltage_gain)
  let const.gain_im = imag(voltage_gain)
  alter vinject_out$k ac = 0
  alter iinject_out$k ac = 1
  ac dec 10 10k 100meg
  let forward = -i(vinject_out$k)
  let current_gain = (1 - forward)/forward
  let gain = const.gain_re + j(const.gain_im)
  let loop = (gain*current_gain - 1)/(gain + current_gain + 2)
  let const.re_out$k = real(loop)
  let const.im_out$k = imag(loop)
  alter iinject_out$k ac = 0
end

* gather the loop gains for the margin script
let zero = v(isrc)*0
foreach k 0 1 2 3 4 5 6 7
  let real_out$k = real(zero + const.re_out$k)
  let imag_out$k = real(zero + const.im_out$k)
end
wrdata source_loop_range_gain.txt real_out0 imag_out0 real_out1 imag_out1 real_out2 imag_out2 real_out3 imag_out3 real_out4 imag_out4 real_out5 imag_out5 real_out6 imag_out6 real_out7 imag_out7
.endc

.end
