Level shifter delay and hold
Vdvdd dvdd 0 {dvdd}
Vavdd avdd 0 {vdd}
Vhigh vhigh 0 {vh}
Vhold hold_src 0 pwl(0 0 7.3u 0 7.31u {vh} 8u {vh} 8.01u 0)
Rhold hold_src hold 1k
Vhold_avdd hold_avdd_src 0 pwl(0 0 7.3u 0 7.31u {vdd} 8u {vdd} 8.01u 0)
Rhold_avdd hold_avdd_src hold_avdd 1k
Vin src 0 pulse(0 {dvdd} 1u 1n 1n 2u 6u)
Rin src in_drv 50
Xbuf in_drv 0 0 dvdd dvdd in sky130_fd_sc_hd__buf_4

* one shifter to vh and one to avdd, each with the load of a clamp and a steering switch
Xto_vh dvdd vhigh 0 hold in out out_b level_shifter
Cout out 0 200f
Coutb out_b 0 200f
Xto_avdd dvdd avdd 0 hold_avdd in out_avdd out_avdd_b level_shifter
Cout_avdd out_avdd 0 200f
Cout_avdd_b out_avdd_b 0 200f

.control
tran 0.1n 9.5u
meas tran rise_s trig v(in) val=0.9 rise=1 targ v(out) val=2.5 rise=1
meas tran fall_s trig v(in) val=0.9 fall=1 targ v(out) val=2.5 fall=1
meas tran rise_avdd_s trig v(in) val=0.9 rise=1 targ v(out_avdd) val=1.5 rise=1
meas tran fall_avdd_s trig v(in) val=0.9 fall=1 targ v(out_avdd) val=1.5 fall=1
meas tran held_vh_v find v(out) at=7.8u
meas tran held_avdd_v find v(out_avdd) at=7.8u
meas tran released_v find v(out) at=8.8u
meas tran released_avdd_v find v(out_avdd) at=8.8u
let rise_ns = 1e9*rise_s
let fall_ns = 1e9*fall_s
let rise_avdd_ns = 1e9*rise_avdd_s
let fall_avdd_ns = 1e9*fall_avdd_s
let delay_ns = max(max(rise_ns, fall_ns), max(rise_avdd_ns, fall_avdd_ns))
let held_v = max(held_vh_v, held_avdd_v)
print rise_ns fall_ns rise_avdd_ns fall_avdd_ns delay_ns held_v
.endc
.end
