InitBalanceDAC supply ramp orders
.include ../cells/initbalancedac.spice
.include control_harness.inc
.include supply_setup.inc

* six ramp orders of 40 us each, every supply off between them
Vavdd avdd 0 pwl(0 0 1u 0 9u {vdd} 31u {vdd} 35u 0 41u 0
+ 49u {vdd} 71u {vdd} 75u 0 90u 0 98u {vdd} 111u {vdd}
+ 115u 0 139u 0 147u {vdd} 151u {vdd} 155u 0 170u 0
+ 178u {vdd} 191u {vdd} 195u 0 219u 0 227u {vdd} 231u {vdd} 235u 0)
Vdvdd dvdd 0 pwl(0 0 10u 0 18u {dvdd} 31u {dvdd} 35u 0 59u 0
+ 67u {dvdd} 71u {dvdd} 75u 0 81u 0 89u {dvdd} 111u {dvdd}
+ 115u 0 121u 0 129u {dvdd} 151u {dvdd} 155u 0 179u 0
+ 187u {dvdd} 191u {dvdd} 195u 0 210u 0 218u {dvdd} 231u {dvdd} 235u 0)
Vvh vh 0 pwl(0 0 19u 0 27u {vh} 31u {vh} 35u 0 50u 0
+ 58u {vh} 71u {vh} 75u 0 99u 0 107u {vh} 111u {vh}
+ 115u 0 130u 0 138u {vh} 151u {vh} 155u 0 161u 0
+ 169u {vh} 191u {vh} 195u 0 201u 0 209u {vh} 231u {vh} 235u 0)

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
tran 5n 236u 0 100n

* no calibration may finish before every supply is valid
meas tran dvdd_level max v(dvdd)
let vmid = dvdd_level/2
meas tran done_in_orders max v(done) from=0 to=236u
let early_done = done_in_orders gt vmid
print early_done

let source_current = i(vprobe_src)
let sink_current = i(vprobe_sink)
wrdata powerup.txt v(avdd) v(dvdd) v(vh) source_current sink_current
.endc
.end
