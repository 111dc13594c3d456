InitBalanceDAC supply dropouts during pulses
.include ../cells/initbalancedac.spice
.include control_harness.inc
.include supply_setup.inc

* avdd lost in a cathodic phase, then dvdd dipped to 1.05 V in an anodic phase; 1.05 V
* lies below the monitor's window and above the logic's input threshold
Vavdd avdd 0 pwl(0 0 1u {vdd} 70u {vdd} 70.5u 0 80u 0 88u {vdd})
Vdvdd dvdd 0 pwl(0 0 1u {dvdd} 165u {dvdd} 165.5u 1.05 175u 1.05 175.5u {dvdd})
Vvh vh 0 {vh}

* electrode model; vh stays up throughout, so the return is a fixed 2.25 V
Vprobe_sink electrode isink 0
Vprobe_src isrc electrode 0
Rseries electrode cdl 400
Cdl cdl return 1u
Rct cdl return 1meg
Vreturn return 0 2.25

* Release reset from a bench level that does not follow dvdd, so only supply_ok
* can reset the control. Code 255, a cathodic phase at 55 us and an anodic one at 150 us.
Vrst rst_src 0 pwl(0 0 2u 0 2.002u {dvdd})
Vsink_on sink_on_src 0 pwl(0 0 55u 0 55.002u {dvdd} 115u {dvdd} 115.002u 0)
Vsrc_on src_on_src 0 pwl(0 0 150u 0 150.002u {dvdd} 210u {dvdd} 210.002u 0)
Vhigh high 0 {dvdd}
Rrst rst_src rst_n 50
Rsink_on sink_on_src sink_on 50
Rsrc_on src_on_src src_on 50

.control
set wr_singlescale
set wr_vecnames
save v(avdd) v(dvdd) v(vh) i(vprobe_src) i(vprobe_sink) v(done) v(sink_en7) v(src_en7)
* Loosen the step control that ngspice tightens for XSPICE devices; the bench judges
* levels and events, not charge
set xtrtol=7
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
