Sink array output loops at the ends of the output range
.include loop_bias.inc
.include loop_sink.inc

* calibration node and half-step current at the calibration level
Vcal_level cal_level 0 2.5
Rcal cal cal_level 2.5k
Vhalf ihalf 0 2.5

* output held at its level for the operating point
* The inductor is open at every analysed frequency, so the loops see the electrode model.
.param swing=0.8
Lsink_level isink sink_level 1e6
Vsink_level sink_level 0 {swing}

* Voltage and current injection at every output pass-gate strap, as in sink_loop
Vinject_out0 xsink.pass_gate_out0 xsink.gate_out0 dc 0 ac 0
Iinject_out0 0 xsink.gate_out0 dc 0 ac 0
Vinject_out1 xsink.pass_gate_out1 xsink.gate_out1 dc 0 ac 0
Iinject_out1 0 xsink.gate_out1 dc 0 ac 0
Vinject_out2 xsink.pass_gate_out2 xsink.gate_out2 dc 0 ac 0
Iinject_out2 0 xsink.gate_out2 dc 0 ac 0
Vinject_out3 xsink.pass_gate_out3 xsink.gate_out3 dc 0 ac 0
Iinject_out3 0 xsink.gate_out3 dc 0 ac 0
Vinject_out4 xsink.pass_gate_out4 xsink.gate_out4 dc 0 ac 0
Iinject_out4 0 xsink.gate_out4 dc 0 ac 0
Vinject_out5 xsink.pass_gate_out5 xsink.gate_out5 dc 0 ac 0
Iinject_out5 0 xsink.gate_out5 dc 0 ac 0
Vinject_out6 xsink.pass_gate_out6 xsink.gate_out6 dc 0 ac 0
Iinject_out6 0 xsink.gate_out6 dc 0 ac 0
Vinject_out7 xsink.pass_gate_out7 xsink.gate_out7 dc 0 ac 0
Iinject_out7 0 xsink.gate_out7 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* Save only what the gains need, because every ac analysis otherwise keeps every node
* of the extracted array, and eight runs at once ran out of memory.
save v(isink) v(xsink.gate_out0) v(xsink.pass_gate_out0) i(vinject_out0) v(xsink.gate_out1)
save v(xsink.pass_gate_out1) i(vinject_out1) v(xsink.gate_out2) v(xsink.pass_gate_out2) i(vinject_out2)
save v(xsink.gate_out3) v(xsink.pass_gate_out3) i(vinject_out3) v(xsink.gate_out4) v(xsink.pass_gate_out4)
save i(vinject_out4) v(xsink.gate_out5) v(xsink.pass_gate_out5) i(vinject_out5) v(xsink.gate_out6)
save v(xsink.pass_gate_out6) i(vinject_out6) v(xsink.gate_out7) v(xsink.pass_gate_out7) i(vinject_out7)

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
  let voltage_gain = -v(xsink.gate_out$k)/v(xsink.pass_gate_out$k)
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
let zero = v(isink)*0
foreach k 0 1 2 3 4 5 6 7
  let real_out$k = real(zero + const.re_out$k)
  let imag_out$k = real(zero + const.im_out$k)
end
wrdata sink_loop_range_gain.txt real_out0 imag_out0 real_out1 imag_out1 real_out2 imag_out2 real_out3 imag_out3 real_out4 imag_out4 real_out5 imag_out5 real_out6 imag_out6 real_out7 imag_out7
.endc

.end
