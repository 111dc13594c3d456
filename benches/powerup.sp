InitBalanceDAC supply orders and dvdd dropout
.include ../cells/initbalancedac.spice

* six ramp orders of 40 us, then avdd and dvdd with vh late, and a dvdd dropout in an anodic phase
Vavdd avdd 0 pwl(0 0 1u 0 9u {vdd} 31u {vdd} 35u 0 41u 0
+ 49u {vdd} 71u {vdd} 75u 0 90u 0 98u {vdd} 111u {vdd}
+ 115u 0 139u 0 147u {vdd} 151u {vdd} 155u 0 170u 0
+ 178u {vdd} 191u {vdd} 195u 0 219u 0 227u {vdd} 231u {vdd}
+ 235u 0 240u 0 248u {vdd})
Vdvdd dvdd 0 pwl(0 0 10u 0 18u {dvdd} 31u {dvdd} 35u 0 59u 0
+ 67u {dvdd} 71u {dvdd} 75u 0 81u 0 89u {dvdd} 111u {dvdd}
+ 115u 0 121u 0 129u {dvdd} 151u {dvdd} 155u 0 179u 0
+ 187u {dvdd} 191u {dvdd} 195u 0 210u 0 218u {dvdd} 231u {dvdd}
+ 235u 0 249u 0 257u {dvdd} 410u {dvdd} 411u 0 431u 0
+ 432u {dvdd})
Vvh vh 0 pwl(0 0 19u 0 27u {vh} 31u {vh} 35u 0 50u 0
+ 58u {vh} 71u {vh} 75u 0 99u 0 107u {vh} 111u {vh}
+ 115u 0 130u 0 138u {vh} 151u {vh} 155u 0 161u 0
+ 169u {vh} 191u {vh} 195u 0 201u 0 209u {vh} 231u {vh}
+ 235u 0 330u 0 338u {vh})

* bench levels
Iiref 0 iref 10u
Riref iref 0 100meg
Vvcal vcal_level 0 2.5
Rvcal vcal_level vcal 10

* electrode returned with vh, because the source drains meet the vh well
Vprobe_sink electrode isink 0
Vprobe_src isrc electrode 0
Rseries electrode cdl 400
Cdl cdl return 1u
Rct cdl return 1meg
Ereturn return 0 vh 0 {2.25/vh}

* bench pins: reset released from the start, code 255, both phases asked for in the ramp orders
Vclk clk_src 0 pulse(0 {dvdd} 0.5u 2n 2n 0.498u 1u)
Vhigh high_src 0 {dvdd}
Vsink_on sink_on_src 0 pwl(0 {dvdd} 236u {dvdd} 236.002u 0)
Vsrc_on src_on_src 0 pwl(0 {dvdd} 236u {dvdd} 236.002u 0 392.37u 0 392.372u {dvdd} 452.37u {dvdd} 452.372u 0)
Rclk clk_src clk_in 50
Rhigh high_src high_in 50
Rsink_on sink_on_src sink_on_in 50
Rsrc_on src_on_src src_on_in 50
Xbuf_clk clk_in 0 0 dvdd dvdd clk sky130_fd_sc_hd__buf_4
Xbuf_high high_in 0 0 dvdd dvdd high sky130_fd_sc_hd__buf_4
Xbuf_sink_on sink_on_in 0 0 dvdd dvdd sink_on sky130_fd_sc_hd__buf_4
Xbuf_src_on src_on_in 0 0 dvdd dvdd src_on sky130_fd_sc_hd__buf_4

* control logic in Icarus; vectors are listed MSB first
Atobits [high high high high high high high high cmp src_on sink_on supply_ok high clk]
+ [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_cmp d_src_on d_sink_on d_supply_ok d_rst_n d_clk] tobits
Acontrol [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_cmp d_src_on d_sink_on d_supply_ok d_rst_n d_clk]
+ [d_done d_cmp_clk d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_half_step d_cal_sel
+ d_src_en7 d_src_en6 d_src_en5 d_src_en4 d_src_en3 d_src_en2 d_src_en1 d_src_en0
+ d_sink_en7 d_sink_en6 d_sink_en5 d_sink_en4 d_sink_en3 d_sink_en2 d_sink_en1 d_sink_en0] control
Atoanalog [d_done d_cmp_clk d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_half_step d_cal_sel
+ d_src_en7 d_src_en6 d_src_en5 d_src_en4 d_src_en3 d_src_en2 d_src_en1 d_src_en0
+ d_sink_en7 d_sink_en6 d_sink_en5 d_sink_en4 d_sink_en3 d_sink_en2 d_sink_en1 d_sink_en0]
+ [done cmp_clk trim5 trim4 trim3 trim2 trim1 trim0 half_step cal_sel
+ src_en7 src_en6 src_en5 src_en4 src_en3 src_en2 src_en1 src_en0
+ sink_en7 sink_en6 sink_en5 sink_en4 sink_en3 sink_en2 sink_en1 sink_en0] toanalog
.model tobits adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=1n fall_delay=1n)
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/control.vvp"] delay=1n
.model toanalog dac_bridge(out_low=0 out_high={dvdd} t_rise=1n t_fall=1n)

Xdut avdd dvdd vh 0 iref vcal isink isrc
+ sink_en0 sink_en1 sink_en2 sink_en3 sink_en4 sink_en5 sink_en6 sink_en7
+ src_en0 src_en1 src_en2 src_en3 src_en4 src_en5 src_en6 src_en7
+ cal_sel half_step trim0 trim1 trim2 trim3 trim4 trim5 cmp_clk cmp supply_ok initbalancedac

.control
set wr_singlescale
set wr_vecnames
save v(avdd) v(dvdd) v(vh) i(vprobe_src) i(vprobe_sink) v(done) v(supply_ok)
tran 5n 495u 0 100n

* logic threshold
meas tran dvdd_level max v(dvdd)
let vmid = dvdd_level/2

* no calibration may finish before every supply is valid
meas tran done_in_orders max v(done) from=0 to=236u
meas tran done_before_vh max v(done) from=236u to=338u
let early_done = (done_in_orders gt vmid) + (done_before_vh gt vmid)
print early_done

* a dvdd dropout restarts the calibration
meas tran done_after_dropout find v(done) at=433u
meas tran done_at_end find v(done) at=494u
let recalibrated = (done_after_dropout lt vmid) * (done_at_end gt vmid)
print recalibrated

wrdata powerup.txt v(avdd) v(dvdd) v(vh) i(vprobe_src) i(vprobe_sink)
.endc
.end
