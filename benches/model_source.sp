Model parameters of the source array, reference and comparator, and the source full scale at three trims

.param hold=5u

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvh vh 0 {vh}
Vhold hold 0 0

* reference current with 100 MOhm source impedance
Iref 0 iref dc 10u
Rref_source iref 0 100meg

* trim code of each hold
* Fit runs: trim 16 and 48 with every bit off (holds 0, 1), bits 0 to 7 alone at trim 16 and
* 2.25 V (2 to 9), bit 7 at 1.25 and 3.25 V (10, 11).
* Compared runs: full scale at 2.5 V and trim 0, 32 and 63 (13 to 15), after a hold to settle (12).
Vtrim0 trim0 0 pwl(0 0 {15*hold} 0 {15*hold+2n} {dvdd})
Vtrim1 trim1 0 pwl(0 0 {15*hold} 0 {15*hold+2n} {dvdd})
Vtrim2 trim2 0 pwl(0 0 {15*hold} 0 {15*hold+2n} {dvdd})
Vtrim3 trim3 0 pwl(0 0 {15*hold} 0 {15*hold+2n} {dvdd})
Vtrim4 trim4 0 pwl(0 {dvdd} {12*hold} {dvdd} {12*hold+2n} 0 {15*hold} 0 {15*hold+2n} {dvdd})
Vtrim5 trim5 0 pwl(0 0 {1*hold} 0 {1*hold+2n} {dvdd} {2*hold} {dvdd} {2*hold+2n} 0
+ {14*hold} 0 {14*hold+2n} {dvdd})

* code bits of each hold
Vcode0 code0 0 pwl(0 0 {2*hold} 0 {2*hold+2n} {dvdd} {3*hold} {dvdd} {3*hold+2n} 0 {12*hold} 0 {12*hold+2n} {dvdd})
Vcode1 code1 0 pwl(0 0 {3*hold} 0 {3*hold+2n} {dvdd} {4*hold} {dvdd} {4*hold+2n} 0 {12*hold} 0 {12*hold+2n} {dvdd})
Vcode2 code2 0 pwl(0 0 {4*hold} 0 {4*hold+2n} {dvdd} {5*hold} {dvdd} {5*hold+2n} 0 {12*hold} 0 {12*hold+2n} {dvdd})
Vcode3 code3 0 pwl(0 0 {5*hold} 0 {5*hold+2n} {dvdd} {6*hold} {dvdd} {6*hold+2n} 0 {12*hold} 0 {12*hold+2n} {dvdd})
Vcode4 code4 0 pwl(0 0 {6*hold} 0 {6*hold+2n} {dvdd} {7*hold} {dvdd} {7*hold+2n} 0 {12*hold} 0 {12*hold+2n} {dvdd})
Vcode5 code5 0 pwl(0 0 {7*hold} 0 {7*hold+2n} {dvdd} {8*hold} {dvdd} {8*hold+2n} 0 {12*hold} 0 {12*hold+2n} {dvdd})
Vcode6 code6 0 pwl(0 0 {8*hold} 0 {8*hold+2n} {dvdd} {9*hold} {dvdd} {9*hold+2n} 0 {12*hold} 0 {12*hold+2n} {dvdd})
Vcode7 code7 0 pwl(0 0 {9*hold} 0 {9*hold+2n} {dvdd})
Vcal_code cal_code 0 0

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
Xpath_cal dvdd vh hold cal_code cal_sel cal_sel_b control_path
Xpath_trim0 dvdd vh hold trim0 t0 tb0 control_path
Xpath_trim1 dvdd vh hold trim1 t1 tb1 control_path
Xpath_trim2 dvdd vh hold trim2 t2 tb2 control_path
Xpath_trim3 dvdd vh hold trim3 t3 tb3 control_path
Xpath_trim4 dvdd vh hold trim4 t4 tb4 control_path
Xpath_trim5 dvdd vh hold trim5 t5 tb5 control_path

* reference and array
Xreference avdd vh 0 0 iref t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 vref_sink vref_source pbias nbias ihalf_out reference
Xsource vh 0 vref_source nbias en0 en1 en2 en3 en4 en5 en6 en7
+ en_b0 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 cal_sel cal_sel_b isrc cal source_array
Vcal cal 0 2.5

* output level of each hold, moved in 100 ns while no bit changes
Voutput isrc 0 pwl(0 2.25 {10*hold-100n} 2.25 {10*hold} 1.25 {11*hold-100n} 1.25 {11*hold} 3.25
+ {12*hold-100n} 3.25 {12*hold} 2.5)

* comparator: a current ramp of -3 to +3 uA (-7.5 to +7.5 mV) into its own calibration node,
* strobed at 1 MHz until 26 us, then +3 uA held for Rcal and the half-step current
Vvcal vcal_source 0 2.5
Rvcal vcal_source vcal 50
Vclk clk_source 0 pulse(0 {dvdd} 0.5u 1n 1n 0.5u 1u 26)
Rclk clk_source clk_drive 50
Xclk_buffer clk_drive 0 0 dvdd dvdd clk_cmp sky130_fd_sc_hd__buf_4
Vramp ramp 0 pwl(0 -3 1u -3 25u 3)
Gramp 0 sense ramp 0 1u
Vihalf ihalf_out ihalf 0
Xsensor avdd dvdd 0 sense vcal clk_cmp 0 ihalf cmp pbias cal_sensor
Ccmp cmp 0 20f

.save i(voutput) v(dvdd) v(vh) v(vref_source) v(vref_sink) v(sense) v(vcal) v(cmp) i(vihalf)
.option method=gear
.tran 100n {16*hold} 0 20n

.control
run
let current = i(voutput)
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

* source reference against the sink reference at trim 16 and 48
let drop = v(vh) - v(vref_source)
meas tran drop_low avg drop from=3.8u to=4.8u
meas tran sink_low avg v(vref_sink) from=3.8u to=4.8u
meas tran drop_high avg drop from=8.8u to=9.8u
meas tran sink_high avg v(vref_sink) from=8.8u to=9.8u
let ratio_low = drop_low/sink_low
let ratio_high = drop_high/sink_high
echo "ratio $&ratio_low $&ratio_high"

* comparator offset from the first strobe that decided high, and Rcal at the ramp end
let input = v(sense) - v(vcal)
let vmid = v(dvdd)[0]/2
let ramp_start = 1u
meas tran flip when v(cmp)=$&vmid rise=1 from=$&ramp_start
let strobe = 0.5u + floor((flip - 0.5u)/1u)*1u
let strobe_before = strobe - 1u
meas tran input_high find input at=$&strobe
meas tran input_low find input at=$&strobe_before
let v_os = -(input_high + input_low)/2
let plateau_from = 15*hold_time
let plateau_to = 16*hold_time - 0.2u
meas tran input_end avg input from=$&plateau_from to=$&plateau_to
let r_cal = input_end/3u
meas tran i_half avg i(vihalf) from=$&plateau_from to=$&plateau_to
echo "sensor $&v_os $&r_cal $&i_half"
.endc
.end
