* Supply bench set-up: bench levels, clock, control and the whole circuit

* bench levels
Iiref 0 iref 10u
Riref iref 0 100meg
Vvcal vcal_level 0 2.5
Rvcal vcal_level vcal 10

* Take the 1 MHz clock from a sine generator, squared by the pin buffer, because a
* pulse source's corners cost about 40% of the run's time points.
Vclk clk_src 0 sin({dvdd/2} {dvdd/2} 1meg 0 0 180)
Rclk clk_src clk_in 50
Xbuf_clk clk_in 0 0 dvdd dvdd clk sky130_fd_sc_hd__buf_4

* Gear integration, because the decks loosen ngspice's step control for XSPICE devices
* (xtrtol), and at that step control the trapezoidal rule rang from step to step
.option method=gear

* control at code 255; the deck drives sink_on, src_on, rst_n and high
Xcontrol clk rst_n supply_ok sink_on src_on cmp high high high high high high high high
+ done cmp_clk trim5 trim4 trim3 trim2 trim1 trim0 half_step cal_sel
+ src_en7 src_en6 src_en5 src_en4 src_en3 src_en2 src_en1 src_en0
+ sink_en7 sink_en6 sink_en5 sink_en4 sink_en3 sink_en2 sink_en1 sink_en0 control_harness cosim_delay=50n

Xdut avdd dvdd vh 0 iref vcal isink isrc
+ sink_en0 sink_en1 sink_en2 sink_en3 sink_en4 sink_en5 sink_en6 sink_en7
+ src_en0 src_en1 src_en2 src_en3 src_en4 src_en5 src_en6 src_en7
+ cal_sel half_step trim0 trim1 trim2 trim3 trim4 trim5 cmp_clk cmp supply_ok initbalancedac
