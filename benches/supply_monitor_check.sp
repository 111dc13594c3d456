Supply monitor thresholds, ramp orders and dvdd dropout

* supplies through 1 Ohm
* 0 to 300 us: the six ramp orders (dvdd avdd vh, dvdd vh avdd, avdd dvdd vh,
* avdd vh dvdd, vh dvdd avdd, vh avdd dvdd), 10 us a ramp, 50 us a window
* 310 to 930 us: slow ramps of vh, avdd and dvdd for the thresholds
* 950 us: 20 us dvdd dropout
Vavdd avdd_src 0 pwl(0u 0 10u 0 20u {vdd} 40u {vdd} 45u 0 50u 0 70u 0 80u {vdd} 90u {vdd} 
+ 95u 0 100u 0 100.001u 0 110u {vdd} 140u {vdd} 145u 0 150u 0 150.001u 0 160u {vdd} 
+ 190u {vdd} 195u 0 200u 0 220u 0 230u {vdd} 240u {vdd} 245u 0 250u 0 260u 0 270u {vdd} 
+ 290u {vdd} 295u 0 300u 0 305u {vdd} 520u {vdd} 620u 2.2 720u {vdd})
Vdvdd dvdd_src 0 pwl(0u 0 0.001u 0 10u {dvdd} 40u {dvdd} 45u 0 50u 0 50.001u 0 60u {dvdd} 
+ 90u {dvdd} 95u 0 100u 0 110u 0 120u {dvdd} 140u {dvdd} 145u 0 150u 0 170u 0 180u {dvdd} 
+ 190u {dvdd} 195u 0 200u 0 210u 0 220u {dvdd} 240u {dvdd} 245u 0 250u 0 270u 0 
+ 280u {dvdd} 290u {dvdd} 295u 0 300u 0 305u {dvdd} 730u {dvdd} 830u 0.9 930u {dvdd} 
+ 950u {dvdd} 951u 0 971u 0 972u {dvdd})
Vvh vh_src 0 pwl(0u 0 20u 0 30u {vh} 40u {vh} 45u 0 50u 0 60u 0 70u {vh} 90u {vh} 95u 0 
+ 100u 0 120u 0 130u {vh} 140u {vh} 145u 0 150u 0 160u 0 170u {vh} 190u {vh} 195u 0 200u 0 
+ 200.001u 0 210u {vh} 240u {vh} 245u 0 250u 0 250.001u 0 260u {vh} 290u {vh} 295u 0 
+ 300u 0 305u {vh} 310u {vh} 410u 3.5 510u {vh})
Ravdd avdd_src avdd 1
Rdvdd dvdd_src dvdd 1
Rvh vh_src vh 1

* next stages: ten shifters on hold_avdd, fifteen on hold_vh, the control reset pin on supply_ok
Xdut avdd vh dvdd 0 hold_avdd hold_vh supply_ok supply_monitor
Xload_avdd0 dvdd avdd 0 hold_avdd 0 avdd_out0 avdd_out_b0 level_shifter
Xload_avdd1 dvdd avdd 0 hold_avdd 0 avdd_out1 avdd_out_b1 level_shifter
Xload_avdd2 dvdd avdd 0 hold_avdd 0 avdd_out2 avdd_out_b2 level_shifter
Xload_avdd3 dvdd avdd 0 hold_avdd 0 avdd_out3 avdd_out_b3 level_shifter
Xload_avdd4 dvdd avdd 0 hold_avdd 0 avdd_out4 avdd_out_b4 level_shifter
Xload_avdd5 dvdd avdd 0 hold_avdd 0 avdd_out5 avdd_out_b5 level_shifter
Xload_avdd6 dvdd avdd 0 hold_avdd 0 avdd_out6 avdd_out_b6 level_shifter
Xload_avdd7 dvdd avdd 0 hold_avdd 0 avdd_out7 avdd_out_b7 level_shifter
Xload_avdd8 dvdd avdd 0 hold_avdd 0 avdd_out8 avdd_out_b8 level_shifter
Xload_avdd9 dvdd avdd 0 hold_avdd 0 avdd_out9 avdd_out_b9 level_shifter
Xload_vh0 dvdd vh 0 hold_vh 0 vh_out0 vh_out_b0 level_shifter
Xload_vh1 dvdd vh 0 hold_vh 0 vh_out1 vh_out_b1 level_shifter
Xload_vh2 dvdd vh 0 hold_vh 0 vh_out2 vh_out_b2 level_shifter
Xload_vh3 dvdd vh 0 hold_vh 0 vh_out3 vh_out_b3 level_shifter
Xload_vh4 dvdd vh 0 hold_vh 0 vh_out4 vh_out_b4 level_shifter
Xload_vh5 dvdd vh 0 hold_vh 0 vh_out5 vh_out_b5 level_shifter
Xload_vh6 dvdd vh 0 hold_vh 0 vh_out6 vh_out_b6 level_shifter
Xload_vh7 dvdd vh 0 hold_vh 0 vh_out7 vh_out_b7 level_shifter
Xload_vh8 dvdd vh 0 hold_vh 0 vh_out8 vh_out_b8 level_shifter
Xload_vh9 dvdd vh 0 hold_vh 0 vh_out9 vh_out_b9 level_shifter
Xload_vh10 dvdd vh 0 hold_vh 0 vh_out10 vh_out_b10 level_shifter
Xload_vh11 dvdd vh 0 hold_vh 0 vh_out11 vh_out_b11 level_shifter
Xload_vh12 dvdd vh 0 hold_vh 0 vh_out12 vh_out_b12 level_shifter
Xload_vh13 dvdd vh 0 hold_vh 0 vh_out13 vh_out_b13 level_shifter
Xload_vh14 dvdd vh 0 hold_vh 0 vh_out14 vh_out_b14 level_shifter
Xload_ok supply_ok 0 0 dvdd dvdd ok_buffered sky130_fd_sc_hd__buf_2
Cwire_hold_avdd hold_avdd 0 50f
Cwire_hold_vh hold_vh 0 80f

.save v(avdd) v(dvdd) v(vh) v(hold_avdd) v(hold_vh) v(supply_ok) i(Vavdd) i(Vdvdd) i(Vvh)
.tran 20n 1000u 0 50n

.control
run
let half_avdd = vecmax(v(avdd)) / 2
let half_vh = vecmax(v(vh)) / 2
let half_dvdd = vecmax(v(dvdd)) / 2

* thresholds, from the slow ramps
meas tran vh_fall_v find v(vh) when v(hold_avdd)=$&half_avdd rise=1 from=310u to=410u
meas tran vh_rise_v find v(vh) when v(hold_avdd)=$&half_avdd fall=1 from=410u to=510u
meas tran avdd_fall_v find v(avdd) when v(hold_vh)=$&half_vh rise=1 from=520u to=620u
meas tran avdd_rise_v find v(avdd) when v(hold_vh)=$&half_vh fall=1 from=620u to=720u
meas tran dvdd_fall_v find v(dvdd) when v(hold_vh)=$&half_vh rise=1 from=730u to=830u
meas tran dvdd_rise_v find v(dvdd) when v(hold_vh)=$&half_vh fall=1 from=830u to=930u

* dropout response
meas tran drop_start when v(dvdd)=1.2 fall=1 from=940u
meas tran drop_hold when v(hold_avdd)=$&half_avdd rise=1 from=940u
meas tran dropout_ok_max_v max v(supply_ok) from=955u to=971u
meas tran restart_start when v(dvdd)=0.9 rise=1 from=971u
meas tran restart_ok when v(supply_ok)=$&half_dvdd rise=1 from=971u

* quiescent current with every supply valid
meas tran iavdd avg i(Vavdd) from=380u to=400u
meas tran idvdd avg i(Vdvdd) from=380u to=400u
meas tran ivh avg i(Vvh) from=380u to=400u

let dropout_hold_us = (drop_hold - drop_start) * 1e6
let restart_us = (restart_ok - restart_start) * 1e6
let iq_ua = -(iavdd + idvdd + ivh) * 1e6
echo "dropout_hold_us = $&dropout_hold_us"
echo "restart_us = $&restart_us"
echo "iq_ua = $&iq_ua"

* worst levels while a supply is below its detection window, over the ramp-up
* part of each order and inside the dropout; the response to a falling supply
* is dropout_hold_us
let window = (time ge 952e-6) * (time le 971e-6)
let k = 0
while k < 6
  let window = window + (time ge 50e-6 * k) * (time le 50e-6 * k + 40e-6)
  let k = k + 1
end
let invalid = (v(dvdd) lt 1.2) + (v(avdd) lt 2.6) + (v(vh) lt 4.0)
let invalid = (invalid gt 0) * window
let up_avdd = v(avdd) ge 1.5
let up_vh = v(vh) ge 1.5
let hold_avdd_drop_v = vecmax(invalid * up_avdd * (v(avdd) - v(hold_avdd)))
let hold_vh_drop_v = vecmax(invalid * up_vh * (v(vh) - v(hold_vh)))
let ok_false_v = vecmax(invalid * v(supply_ok))
echo "hold_avdd_drop_v = $&hold_avdd_drop_v"
echo "hold_vh_drop_v = $&hold_vh_drop_v"
echo "ok_false_v = $&ok_false_v"
let worst = invalid * up_avdd * (v(avdd) - v(hold_avdd))
let tw = vecmax((worst ge hold_avdd_drop_v - 1e-6) * time) * 1e6
echo "worst hold_avdd at $&tw us"
let worst = invalid * up_vh * (v(vh) - v(hold_vh))
let tw = vecmax((worst ge hold_vh_drop_v - 1e-6) * time) * 1e6
echo "worst hold_vh at $&tw us"
let worst = invalid * v(supply_ok)
let tw = vecmax((worst ge ok_false_v - 1e-6) * time) * 1e6
echo "worst supply_ok at $&tw us"

* worst levels at the end of each valid interval
let hold_avdd_on_v = 0
let hold_vh_on_v = 0
let ok_low_v = 10
let k = 0
while k < 9
  let t = 38e-6 + 50e-6 * k
  if k eq 6
    let t = 308e-6
  end
  if k eq 7
    let t = 945e-6
  end
  if k eq 8
    let t = 995e-6
  end
  let near = (time ge t - 0.2e-6) * (time le t)
  let ha = vecmax(near * v(hold_avdd))
  let hv = vecmax(near * v(hold_vh))
  let ok = vecmax(near * v(supply_ok))
  let tus = t * 1e6
  echo "valid at $&tus us: hold_avdd $&ha, hold_vh $&hv, supply_ok $&ok"
  if ha > hold_avdd_on_v
    let hold_avdd_on_v = ha
  end
  if hv > hold_vh_on_v
    let hold_vh_on_v = hv
  end
  if ok < ok_low_v
    let ok_low_v = ok
  end
  let k = k + 1
end
echo "hold_avdd_released_v = $&hold_avdd_on_v"
echo "hold_vh_released_v = $&hold_vh_on_v"
echo "supply_ok_high_v = $&ok_low_v"
.endc
.end
