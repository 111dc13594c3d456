InitBalanceDAC whole circuit from reset release
.include ../cells/initbalancedac.spice
.include control_harness.inc

* supplies and bench levels
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvh vh 0 {vh}
Iiref 0 iref 10u
Riref iref 0 100meg
Vvcal vcal_level 0 2.5
Rvcal vcal_level vcal 10

* electrode model, cathodic first
Vprobe_sink electrode isink 0
Vprobe_src isrc electrode 0
Rseries electrode cdl 400
Cdl cdl return 1u
Rct cdl return 1meg
Vreturn return 0 2.25

* bench pins: idle window at code 0, a full-scale pair with a 10 us gap, then a
* code-128 pair with no gap, whose anodic edge meets the cathodic one
* The clock stops after 57 cycles, once calibration is done, because after done the
* control gates the pulses without a register. Its edges would otherwise cost half of
* the run's time points.
Vclk clk_src 0 pulse(0 {dvdd} 0.5u 2n 2n 0.498u 1u 57)
Vrst rst_src 0 pwl(0 0 1u 0 1.002u {dvdd})
Vsink_on sink_on_src 0 pwl(0 0 52u 0 52.002u {dvdd} 56u {dvdd} 56.002u 0
+ 58.37u 0 58.372u {dvdd} 118.37u {dvdd} 118.372u 0
+ 191.37u 0 191.372u {dvdd} 251.37u {dvdd} 251.372u 0)
Vsrc_on src_on_src 0 pwl(0 0 52u 0 52.002u {dvdd} 56u {dvdd} 56.002u 0
+ 128.37u 0 128.372u {dvdd} 188.37u {dvdd} 188.372u 0
+ 251.37u 0 251.372u {dvdd} 311.37u {dvdd} 311.372u 0)
Vcode_msb code_msb_src 0 pwl(0 0 57u 0 57.002u {dvdd})
Vcode_low code_low_src 0 pwl(0 0 57u 0 57.002u {dvdd} 190u {dvdd} 190.002u 0)
Rclk clk_src clk_in 50
Rrst rst_src rst_in 50
Rsink_on sink_on_src sink_on_in 50
Rsrc_on src_on_src src_on_in 50
Rcode_msb code_msb_src code_msb_in 50
Rcode_low code_low_src code_low_in 50
Xbuf_clk clk_in 0 0 dvdd dvdd clk sky130_fd_sc_hd__buf_4
Xbuf_rst rst_in 0 0 dvdd dvdd rst_n sky130_fd_sc_hd__buf_4
Xbuf_sink_on sink_on_in 0 0 dvdd dvdd sink_on sky130_fd_sc_hd__buf_4
Xbuf_src_on src_on_in 0 0 dvdd dvdd src_on sky130_fd_sc_hd__buf_4
Xbuf_code_msb code_msb_in 0 0 dvdd dvdd code_msb sky130_fd_sc_hd__buf_4
Xbuf_code_low code_low_in 0 0 dvdd dvdd code_low sky130_fd_sc_hd__buf_4

* Gear integration at the looser step control below
.option method=gear

* control logic
Xcontrol clk rst_n supply_ok sink_on src_on cmp code_msb code_low code_low code_low code_low code_low code_low code_low
+ done cmp_clk trim5 trim4 trim3 trim2 trim1 trim0 half_step cal_sel
+ src_en7 src_en6 src_en5 src_en4 src_en3 src_en2 src_en1 src_en0
+ sink_en7 sink_en6 sink_en5 sink_en4 sink_en3 sink_en2 sink_en1 sink_en0 control_harness

Xdut avdd dvdd vh 0 iref vcal isink isrc
+ sink_en0 sink_en1 sink_en2 sink_en3 sink_en4 sink_en5 sink_en6 sink_en7
+ src_en0 src_en1 src_en2 src_en3 src_en4 src_en5 src_en6 src_en7
+ cal_sel half_step trim0 trim1 trim2 trim3 trim4 trim5 cmp_clk cmp supply_ok initbalancedac

.control
save v(dvdd) i(vprobe_sink) i(vprobe_src) i(vvcal) i(vavdd) i(vvh) v(done) v(half_step) v(rst_n) v(sink_on) v(src_on)
+ v(code_msb) v(code_low) v(sink_en7) v(sink_en0) v(src_en7) v(src_en0)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(cdl) v(return) v(electrode) v(xdut.cal) v(vcal)
set xtrtol=7
tran 5n 314u 0 100n

* logic threshold
meas tran dvdd_level find v(dvdd) at=0.5u
let vmid = dvdd_level/2

* calibration timing
meas tran t_release when v(rst_n)=$&vmid rise=1
meas tran t_done when v(done)=$&vmid rise=1
let done_us = (t_done - t_release)*1e6
print done_us

* sink full scale of this run, settled into the electrode
meas tran isink_fs avg i(vprobe_sink) from=100u to=118u
let isink_fs_ma = 1e3*isink_fs
print isink_fs_ma

* mismatch before trim, at the end of the start phase
meas tran t_half_on when v(half_step)=$&vmid rise=1
let untrimmed_from = t_half_on - 2u
meas tran ical_untrimmed avg i(vvcal) from=$&untrimmed_from to=$&t_half_on
let mismatch_untrimmed_signed_pct = 100*ical_untrimmed/isink_fs
let mismatch_untrimmed_pct = abs(mismatch_untrimmed_signed_pct)
print mismatch_untrimmed_pct mismatch_untrimmed_signed_pct

* calibrated mismatch, last 2 us of verify
let verify_from = t_done - 2u
meas tran ical_verify avg i(vvcal) from=$&verify_from to=$&t_done
let mismatch_signed_pct = 100*ical_verify/isink_fs
let mismatch_pct = abs(mismatch_signed_pct)
print mismatch_pct mismatch_signed_pct

* half-step current, the step of the calibration current as half_step rises
let step_from = t_half_on - 0.5u
let step_to = t_half_on + 0.5u
meas tran ical_before avg i(vvcal) from=$&step_from to=$&t_half_on
meas tran ical_after find i(vvcal) at=$&step_to
let half_step_ua = abs(ical_after - ical_before)*1e6

* trim code over the run, and held after done
let trim = (v(trim0) gt vmid) + 2*(v(trim1) gt vmid) + 4*(v(trim2) gt vmid) + 8*(v(trim3) gt vmid) + 16*(v(trim4) gt vmid) + 32*(v(trim5) gt vmid)
meas tran trim_code find trim at=54u
let trim_margin_codes = trim_code
if 63 - trim_code < trim_margin_codes
  let trim_margin_codes = 63 - trim_code
end
print trim_code trim_margin_codes

* electrode state at reset release
meas tran cdl_at_release find v(cdl) at=1u
meas tran return_at_release find v(return) at=1u
let cdl_release_mv = 1000*(cdl_at_release - return_at_release)
print cdl_release_mv

* quiescent current, code 0 with both arrays enabled
meas tran iavdd_idle avg i(vavdd) from=53u to=56u
meas tran ivh_idle avg i(vvh) from=53u to=56u
let iq_ma = -1000*(iavdd_idle + ivh_idle)
print iq_ma

* full-scale biphasic pulse
meas tran q_sink_fs integ i(vprobe_sink) from=57u to=128u
meas tran q_src_fs integ i(vprobe_src) from=127u to=190u
let balance_signed_pct = 100*(q_src_fs - q_sink_fs)/q_sink_fs
let balance_pct = abs(balance_signed_pct)
let q_sink_fs_nc = 1e9*q_sink_fs
let q_src_fs_nc = 1e9*q_src_fs
print balance_pct balance_signed_pct q_sink_fs_nc q_src_fs_nc

* code-128 pair with no interphase gap
meas tran q_sink_mid integ i(vprobe_sink) from=190u to=314u
meas tran q_src_mid integ i(vprobe_src) from=190u to=314u
let mismatch_mid_signed_pct = 100*(q_src_mid - q_sink_mid)/q_sink_mid
let mismatch_mid_pct = abs(mismatch_mid_signed_pct)
print mismatch_mid_pct mismatch_mid_signed_pct

* on-edge delay of each array, pin to half of full scale
let half_fs = isink_fs/2
meas tran t_sink_pin when v(sink_on)=$&vmid rise=2
meas tran t_sink_half when i(vprobe_sink)=$&half_fs rise=1 from=57u
meas tran t_src_pin when v(src_on)=$&vmid rise=2
meas tran t_src_half when i(vprobe_src)=$&half_fs rise=1 from=127u
let sink_on_delay_ns = 1e9*(t_sink_half - t_sink_pin)
let src_on_delay_ns = 1e9*(t_src_half - t_src_pin)
let edge_delay_difference_ns = abs(sink_on_delay_ns - src_on_delay_ns)
print sink_on_delay_ns src_on_delay_ns edge_delay_difference_ns

* Count control outputs that did not follow their pins, 50 ns after every pin edge
* after done and in the middle of every phase, because d_cosim can drop an event silently.
compose checks values 52.05u 54u 56.05u 57.05u 58.42u 88u 118.42u 128.42u 158u 188.42u
+ 190.05u 191.42u 221u 251.42u 281u 311.42u 313u
let harness_errors = 0
let index = 0
while index < length(checks)
  let moment = checks[index]
  meas tran pin_sink find v(sink_on) at=$&moment
  meas tran pin_src find v(src_on) at=$&moment
  meas tran pin_msb find v(code_msb) at=$&moment
  meas tran pin_low find v(code_low) at=$&moment
  meas tran out_sink7 find v(sink_en7) at=$&moment
  meas tran out_sink0 find v(sink_en0) at=$&moment
  meas tran out_src7 find v(src_en7) at=$&moment
  meas tran out_src0 find v(src_en0) at=$&moment
  let harness_errors = harness_errors + ((out_sink7 gt vmid) ne ((pin_sink gt vmid) * (pin_msb gt vmid)))
  let harness_errors = harness_errors + ((out_sink0 gt vmid) ne ((pin_sink gt vmid) * (pin_low gt vmid)))
  let harness_errors = harness_errors + ((out_src7 gt vmid) ne ((pin_src gt vmid) * (pin_msb gt vmid)))
  let harness_errors = harness_errors + ((out_src0 gt vmid) ne ((pin_src gt vmid) * (pin_low gt vmid)))
  let index = index + 1
end
print harness_errors half_step_ua

* source headroom
meas tran isrc_peak_v max v(electrode) from=127u to=190u

* write the calibration trace for the datasheet
set wr_singlescale
set wr_vecnames
let cal = v(xdut.cal)
let vcal_pin = v(vcal)
let done_level = v(done)
wrdata system_calibration.txt cal vcal_pin trim done_level
.endc
.end
