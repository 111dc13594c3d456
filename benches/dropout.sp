InitBalanceDAC supply dropouts during pulses
.include ../cells/initbalancedac.spice
.include control_harness.inc

* avdd lost in a cathodic phase, then dvdd dipped to 1.05 V in an anodic phase; 1.05 V
* lies below the monitor's window and above the logic's input threshold
Vavdd avdd 0 pwl(0 0 1u {vdd} 70u {vdd} 70.5u 0 80u 0 88u {vdd})
Vdvdd dvdd 0 pwl(0 0 1u {dvdd} 165u {dvdd} 165.5u 1.05 175u 1.05 175.5u {dvdd})
Vvh vh 0 {vh}

* bench levels
Iiref 0 iref 10u
Riref iref 0 100meg
Vvcal vcal_level 0 2.5
Rvcal vcal_level vcal 10

* electrode model; vh stays up throughout, so the return is a fixed 2.25 V
Vprobe_sink electrode isink 0
Vprobe_src isrc electrode 0
Rseries electrode cdl 400
Cdl cdl return 1u
Rct cdl return 1meg
Vreturn return 0 2.25

* Take the 1 MHz clock from a sine generator, squared by the pin buffer, because a
* pulse source's corners cost about 40% of the run's time points.
Vclk clk_src 0 sin({dvdd/2} {dvdd/2} 1meg 0 0 180)

* Release reset from a bench level that does not follow dvdd, so only supply_ok
* can reset the control. Code 255, a cathodic phase at 55 us and an anodic one at 150 us.
Vrst rst_src 0 pwl(0 0 2u 0 2.002u {dvdd})
Vsink_on sink_on_src 0 pwl(0 0 55u 0 55.002u {dvdd} 115u {dvdd} 115.002u 0)
Vsrc_on src_on_src 0 pwl(0 0 150u 0 150.002u {dvdd} 210u {dvdd} 210.002u 0)
Vhigh high 0 {dvdd}
Rclk clk_src clk_in 50
Rrst rst_src rst_n 50
Rsink_on sink_on_src sink_on 50
Rsrc_on src_on_src src_on 50
Xbuf_clk clk_in 0 0 dvdd dvdd clk sky130_fd_sc_hd__buf_4
Xcontrol clk rst_n supply_ok sink_on src_on cmp high high high high high high high high
+ done cmp_clk trim5 trim4 trim3 trim2 trim1 trim0 half_step cal_sel
+ src_en7 src_en6 src_en5 src_en4 src_en3 src_en2 src_en1 src_en0
+ sink_en7 sink_en6 sink_en5 sink_en4 sink_en3 sink_en2 sink_en1 sink_en0 control_harness cosim_delay=3n

Xdut avdd dvdd vh 0 iref vcal isink isrc
+ sink_en0 sink_en1 sink_en2 sink_en3 sink_en4 sink_en5 sink_en6 sink_en7
+ src_en0 src_en1 src_en2 src_en3 src_en4 src_en5 src_en6 src_en7
+ cal_sel half_step trim0 trim1 trim2 trim3 trim4 trim5 cmp_clk cmp supply_ok initbalancedac

.control
set wr_singlescale
set wr_vecnames
save v(avdd) v(dvdd) v(vh) i(vprobe_src) i(vprobe_sink) v(done) v(sink_en7) v(src_en7)
tran 5n 240u 0 100n

* each dropout restarts the calibration, which had finished before it
meas tran dvdd_level find v(dvdd) at=10u
let vmid = dvdd_level/2
meas tran done_before_avdd find v(done) at=69u
meas tran done_after_avdd find v(done) at=89u
meas tran done_again_avdd find v(done) at=148u
meas tran done_before_dvdd find v(done) at=164u
meas tran done_after_dvdd find v(done) at=176u
meas tran done_again_dvdd find v(done) at=238u
let recalibrated = (done_before_avdd gt vmid)*(done_after_avdd lt vmid)*(done_again_avdd gt vmid)
let recalibrated = recalibrated + (done_before_dvdd gt vmid)*(done_after_dvdd lt vmid)*(done_again_dvdd gt vmid)
print recalibrated

* Count control outputs that did not follow their pins and supply_ok: in each phase,
* during each dropout and during each recalibration, which drives every enable.
compose checks values 60u 75u 100u 145u 155u 170u 205u 239u
compose sink_expected values 1 0 1 0 0 0 1 0
compose source_expected values 0 0 1 0 1 0 1 0
let harness_errors = 0
let index = 0
while index < length(checks)
  let moment = checks[index]
  meas tran out_sink find v(sink_en7) at=$&moment
  meas tran out_source find v(src_en7) at=$&moment
  let harness_errors = harness_errors + ((out_sink gt vmid) ne sink_expected[index])
  let harness_errors = harness_errors + ((out_source gt vmid) ne source_expected[index])
  let index = index + 1
end
print harness_errors

let source_current = i(vprobe_src)
let sink_current = i(vprobe_sink)
wrdata dropout.txt v(avdd) v(dvdd) v(vh) source_current sink_current
.endc
.end
