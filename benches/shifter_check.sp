Level shifter delay and hold
Vdvdd dvdd 0 {dvdd}
Vhigh vhigh 0 {vh}
Vhold hold_src 0 pwl(0 0 7.3u 0 7.31u {vh} 8u {vh} 8.01u 0)
Rhold hold_src hold 1k
Vin src 0 pulse(0 {dvdd} 1u 1n 1n 2u 6u)
Rin src in_drv 50
Xbuf in_drv 0 0 dvdd dvdd in sky130_fd_sc_hd__buf_4
Xdut dvdd vhigh 0 hold in out out_b level_shifter

* load of a pass-gate clamp and steering switch pair
Cout out 0 200f
Coutb out_b 0 200f

.control
tran 0.1n 9.5u
meas tran rise_s trig v(in) val=0.9 rise=1 targ v(out) val=2.5 rise=1
meas tran fall_s trig v(in) val=0.9 fall=1 targ v(out) val=2.5 fall=1
meas tran held_v find v(out) at=7.8u
meas tran released_v find v(out) at=8.8u
let rise_ns = 1e9*rise_s
let fall_ns = 1e9*fall_s
let delay_ns = max(rise_ns, fall_ns)
print rise_ns fall_ns delay_ns
.endc
.end
