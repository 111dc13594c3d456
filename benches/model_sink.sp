Model parameters of the sink array, and its full scale at three output levels

.param hold=5u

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

* code bits, one hold each
* Fit runs: bits 0 to 7 alone at 2.25 V (holds 0 to 7), bit 7 at 1.25 and 3.25 V (8, 9).
* Compared runs: full scale at 0.8, 2.5 and 4.5 V (10 to 12).
* Step: every bit off (13), on (14) and off again (15) at 2.25 V.
Vcode0 code0 0 pwl(0 0 2n {dvdd} {1*hold} {dvdd} {1*hold+2n} 0
+ {10*hold} 0 {10*hold+2n} {dvdd} {13*hold} {dvdd} {13*hold+2n} 0
+ {14*hold} 0 {14*hold+2n} {dvdd} {15*hold} {dvdd} {15*hold+2n} 0)
Vcode1 code1 0 pwl(0 0 {1*hold} 0 {1*hold+2n} {dvdd} {2*hold} {dvdd} {2*hold+2n} 0
+ {10*hold} 0 {10*hold+2n} {dvdd} {13*hold} {dvdd} {13*hold+2n} 0
+ {14*hold} 0 {14*hold+2n} {dvdd} {15*hold} {dvdd} {15*hold+2n} 0)
Vcode2 code2 0 pwl(0 0 {2*hold} 0 {2*hold+2n} {dvdd} {3*hold} {dvdd} {3*hold+2n} 0
+ {10*hold} 0 {10*hold+2n} {dvdd} {13*hold} {dvdd} {13*hold+2n} 0
+ {14*hold} 0 {14*hold+2n} {dvdd} {15*hold} {dvdd} {15*hold+2n} 0)
Vcode3 code3 0 pwl(0 0 {3*hold} 0 {3*hold+2n} {dvdd} {4*hold} {dvdd} {4*hold+2n} 0
+ {10*hold} 0 {10*hold+2n} {dvdd} {13*hold} {dvdd} {13*hold+2n} 0
+ {14*hold} 0 {14*hold+2n} {dvdd} {15*hold} {dvdd} {15*hold+2n} 0)
Vcode4 code4 0 pwl(0 0 {4*hold} 0 {4*hold+2n} {dvdd} {5*hold} {dvdd} {5*hold+2n} 0
+ {10*hold} 0 {10*hold+2n} {dvdd} {13*hold} {dvdd} {13*hold+2n} 0
+ {14*hold} 0 {14*hold+2n} {dvdd} {15*hold} {dvdd} {15*hold+2n} 0)
Vcode5 code5 0 pwl(0 0 {5*hold} 0 {5*hold+2n} {dvdd} {6*hold} {dvdd} {6*hold+2n} 0
+ {10*hold} 0 {10*hold+2n} {dvdd} {13*hold} {dvdd} {13*hold+2n} 0
+ {14*hold} 0 {14*hold+2n} {dvdd} {15*hold} {dvdd} {15*hold+2n} 0)
Vcode6 code6 0 pwl(0 0 {6*hold} 0 {6*hold+2n} {dvdd} {7*hold} {dvdd} {7*hold+2n} 0
+ {10*hold} 0 {10*hold+2n} {dvdd} {13*hold} {dvdd} {13*hold+2n} 0
+ {14*hold} 0 {14*hold+2n} {dvdd} {15*hold} {dvdd} {15*hold+2n} 0)
Vcode7 code7 0 pwl(0 0 {7*hold} 0 {7*hold+2n} {dvdd} {13*hold} {dvdd} {13*hold+2n} 0
+ {14*hold} 0 {14*hold+2n} {dvdd} {15*hold} {dvdd} {15*hold+2n} 0)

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

* array
Xarray avdd 0 vss_sense vref_sink pbias en0 en1 en2 en3 en4 en5 en6 en7
+ en_b0 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 cal_sel cal_sel_b isink cal hold sink_array

* output level of each hold, moved in 100 ns while no bit changes
Voutput isink 0 pwl(0 2.25 {8*hold-100n} 2.25 {8*hold} 1.25 {9*hold-100n} 1.25 {9*hold} 3.25
+ {10*hold-100n} 3.25 {10*hold} 0.8 {11*hold-100n} 0.8 {11*hold} 2.5 {12*hold-100n} 2.5 {12*hold} 4.5
+ {13*hold-100n} 4.5 {13*hold} 2.25)

* calibration node at its bench level through 2.5 kOhm
Rcal cal cal_level 2.5k
Vcal_level cal_level 0 2.5

.save i(voutput)
.option method=gear
.tran 100n {16*hold} 0 100n

.control
run
let current = -i(voutput)
let hold_time = 5e-6

* Average one microsecond of each hold, ending 200 ns before the next hold, because the
* output level starts to move 100 ns before it.
let index = 0
while index < 16
  let hold_end = (index + 1)*hold_time - 0.2u
  let hold_from = hold_end - 1u
  meas tran hold_current avg current from=$&hold_from to=$&hold_end
  echo "hold $&index $&hold_current"
  let index = index + 1
end

* on and off step at every bit, 10% and 90% points
let on_edge = 14*hold_time
let off_edge = 15*hold_time
let final_from = off_edge - 1.2u
let final_to = off_edge - 0.2u
meas tran step_final avg current from=$&final_from to=$&final_to
let low_level = 0.1*step_final
let high_level = 0.9*step_final
meas tran on_low when current=$&low_level rise=1 from=$&on_edge
meas tran on_high when current=$&high_level rise=1 from=$&on_edge
meas tran off_high when current=$&high_level fall=1 from=$&off_edge
meas tran off_low when current=$&low_level fall=1 from=$&off_edge
echo "step $&on_edge $&off_edge $&on_low $&on_high $&off_high $&off_low"
.endc
.end
