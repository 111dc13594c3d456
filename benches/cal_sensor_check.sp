Calibration sensor decision and timing check

* supplies
Vavdd avdd 0 {vdd}
Vavdd_sensor avdd_sensor 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvh vh 0 {vh}
Vvcal vcal_src 0 2.5
Rvcal vcal_src vcal 50

* reference at trim 32 for pbias and ihalf, with 100 MOhm on Iref
Iref 0 iref dc 10u
Rref_source iref 0 100meg
Vtrim_high trim_high 0 {vh}
Xreference avdd vh 0 vss_sense iref 0 0 0 0 0 trim_high trim_high trim_high trim_high trim_high trim_high 0
+ vref_sink vref_source pbias nbias ihalf reference

* Both arrays hang on the calibration node with the calibration path selected and
* every branch off, so the node carries their drains and leakage.
Vsink_off sink_off 0 {vdd}
Vsource_off source_off 0 {vh}
Xsink avdd 0 vss_sense vref_sink pbias 0 0 0 0 0 0 0 0
+ sink_off sink_off sink_off sink_off sink_off sink_off sink_off sink_off sink_off 0 isink cal 0 sink_array
Xsource vh 0 vref_source nbias 0 0 0 0 0 0 0 0
+ source_off source_off source_off source_off source_off source_off source_off source_off source_off 0 isrc cal source_array
Vsink_output isink 0 2.25
Vsource_output isrc 0 2.25

* clk_cmp, high 1 us every 2 us, rising at 1, 3, 5 ... us
Vclk clk_src 0 pulse(0 {dvdd} 1u 1n 1n 1u 2u)
Rclk clk_src clk_drv 50
Xbclk clk_drv 0 0 dvdd dvdd clk_cmp sky130_fd_sc_hd__buf_4

* half_step, dvdd logic shifted to avdd, high for the 4th and 5th decisions
Vhs hs_src 0 pwl(0 0 6.4u 0 6.401u {dvdd} 10.4u {dvdd} 10.401u 0)
Rhs hs_src hs_drv 50
Xbhs hs_drv 0 0 dvdd dvdd hs_logic sky130_fd_sc_hd__buf_4
Xlhs dvdd avdd 0 0 hs_logic half_step half_step_b level_shifter

* net source current into cal, in units of the 4 mV current
* pattern: +1 -1 +1 +1 -1 -1 +1 -1, expected decisions 1 0 1 1 0 0 1 0
Vpat pat 0 pwl(0 1 2.4u 1 2.41u -1 4.4u -1 4.41u 1 8.4u 1 8.41u -1
+ 12.4u -1 12.41u 1 14.4u 1 14.41u -1)
Gin 0 cal pat 0 1.6u

* 3.2 uA back into cal while the half-step current is drawn
Vcomp comp 0 pwl(0 0 6.4u 0 6.41u 1 10.4u 1 10.41u 0)
Gcomp 0 cal comp 0 3.2u
Rin cal 0 100meg

* replica of the Rcal unit, sets the 4 mV current at this corner
Vrep rep_top 0 2.5
XRrep rep_top rep 0 sky130_fd_pr__res_high_po w=2.85 l=20.58
Irep rep 0 1u

* sensor
Xdut avdd_sensor dvdd 0 cal vcal clk_cmp half_step ihalf cmp pbias cal_sensor
Ccmp cmp 0 20f

.save v(rep) v(cal) v(vcal) v(clk_cmp) v(cmp) v(dvdd) i(Vavdd_sensor)
.options method=gear

.control
* scale the injected current to 4 mV across Rcal at this corner
op
let rcal = (2.5 - v(rep)) / 1e-6
let gain = 4e-3 / rcal
echo "rcal_replica_ohm = $&rcal"
alter Gin gain = $&gain
tran 2n 16u

let half = v(dvdd)[0] / 2
let diff = v(cal) - v(vcal)
let expect = vector(8)
let expect[0] = 1
let expect[1] = 0
let expect[2] = 1
let expect[3] = 1
let expect[4] = 0
let expect[5] = 0
let expect[6] = 1
let expect[7] = 0
let errors = 0
let settle_max = 0
let kick_max = 0
let input_min = 1
let k = 0
while k < 8
  let t0 = 1e-6 + 2e-6 * k
  let t1 = t0 + 1.95e-6
  let high = v(cmp) gt half
  let wrong = (high ne expect[k]) * (time ge t0) * (time le t1)
  let last_wrong = vecmax(wrong * time)
  let settle = 0
  if last_wrong > 0
    let settle = last_wrong - t0
  end
  if settle > settle_max
    let settle_max = settle
  end
  if last_wrong ge t1 - 1e-8
    let errors = errors + 1
  end
  let t2 = t0 + 200e-9
  let settled = (time ge t0 - 50e-9) * (time le t0)
  let before = mean(diff * settled) / mean(settled)
  let window = (time ge t0) * (time le t2)
  let dev = vecmax(abs((diff - before) * window))
  if abs(before) < input_min
    let input_min = abs(before)
  end
  if dev > kick_max
    let kick_max = dev
  end
  let before_mv = before * 1e3
  let expect_k = expect[k]
  let settle_ns_k = settle * 1e9
  echo "decision $&k: input $&before_mv mV, expected $&expect_k, settled after $&settle_ns_k ns"
  let k = k + 1
end
let settle_ns = settle_max * 1e9
let kick_mv = kick_max * 1e3
meas tran iavdd avg i(Vavdd_sensor) from=0.5u to=16u
let iavdd_ua = -iavdd * 1e6
let input_mv = input_min * 1e3
echo "input_mv = $&input_mv"
echo "decision_errors = $&errors"
echo "cmp_valid_ns = $&settle_ns"
echo "kickback_mv = $&kick_mv"
echo "iavdd_ua = $&iavdd_ua"
.endc
.end
