InitBalanceDAC late avdd and late vh
.include ../cells/initbalancedac.spice
.include control_harness.inc
.include supply_setup.inc

* avdd 62 us after dvdd and vh, then every supply off, then vh 62 us after the others
Vavdd avdd 0 pwl(0 0 70u 0 78u {vdd} 135u {vdd} 139u 0 140u 0 148u {vdd})
Vdvdd dvdd 0 pwl(0 0 0.1u 0 8u {dvdd} 135u {dvdd} 139u 0 140u 0 148u {dvdd})
Vvh vh 0 pwl(0 0 0.1u 0 8u {vh} 135u {vh} 139u 0 210u 0 218u {vh})

* electrode returned with vh, because the source drains meet the vh well
Vprobe_sink electrode isink 0
Vprobe_src isrc electrode 0
Rseries electrode cdl 400
Cdl cdl return 1u
Rct cdl return 1meg
Ereturn return 0 vh 0 {2.25/vh}

* Release reset from a bench level that does not follow dvdd, so only supply_ok
* can hold the control in reset. Both phases are asked for at code 255 throughout.
Vrst rst_src 0 {dvdd}
Rrst rst_src rst_n 50
Vhigh high 0 {dvdd}
Rsink_on high sink_on 50
Rsrc_on high src_on 50

.control
set wr_singlescale
set wr_vecnames
save v(avdd) v(dvdd) v(vh) i(vprobe_src) i(vprobe_sink) v(done)
* Loosen the step control that ngspice tightens for XSPICE devices; the bench judges
* levels and events, not charge
set xtrtol=7
tran 5n 275u 0 100n

* no calibration may finish before every supply is valid, and each must finish after
meas tran dvdd_level max v(dvdd)
let vmid = dvdd_level/2
meas tran done_avdd_late max v(done) from=0 to=78u
meas tran done_vh_late max v(done) from=139u to=218u
let early_done = (done_avdd_late gt vmid) + (done_vh_late gt vmid)
meas tran done_after_avdd find v(done) at=134u
meas tran done_after_vh find v(done) at=274u
let missed_calibrations = (done_after_avdd lt vmid) + (done_after_vh lt vmid)
print early_done missed_calibrations

let source_current = i(vprobe_src)
let sink_current = i(vprobe_sink)
wrdata powerup_late.txt v(avdd) v(dvdd) v(vh) source_current sink_current
.endc
.end
