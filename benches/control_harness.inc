* Control logic in Icarus through d_cosim

* d_cosim drops an output change when a second input event reaches it within its own
* delay, so the system bench keeps that delay at 0.1 ns, well below the bridges' 1 ns.
* The supply benches set it to 50 ns, because with a shorter delay Icarus was advanced
* past a time step that ngspice then rejected while a supply moved (time reversal). Every
* input that the control itself causes (cmp after cmp_clk) arrives later than that.
.subckt control_harness clk rst_n supply_ok sink_on src_on cmp code7 code6 code5 code4 code3 code2 code1 code0
+ done cmp_clk trim5 trim4 trim3 trim2 trim1 trim0 half_step cal_sel
+ src_en7 src_en6 src_en5 src_en4 src_en3 src_en2 src_en1 src_en0
+ sink_en7 sink_en6 sink_en5 sink_en4 sink_en3 sink_en2 sink_en1 sink_en0 params: cosim_delay=0.1n

* pins to bits, vectors listed MSB first
Atobits [code7 code6 code5 code4 code3 code2 code1 code0 cmp src_on sink_on supply_ok rst_n clk]
+ [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_cmp d_src_on d_sink_on d_supply_ok d_rst_n d_clk] tobits

* control
Acontrol [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_cmp d_src_on d_sink_on d_supply_ok d_rst_n d_clk]
+ [d_done d_cmp_clk d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_half_step d_cal_sel
+ d_src_en7 d_src_en6 d_src_en5 d_src_en4 d_src_en3 d_src_en2 d_src_en1 d_src_en0
+ d_sink_en7 d_sink_en6 d_sink_en5 d_sink_en4 d_sink_en3 d_sink_en2 d_sink_en1 d_sink_en0] control

* bits to dvdd levels
Atoanalog [d_done d_cmp_clk d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_half_step d_cal_sel
+ d_src_en7 d_src_en6 d_src_en5 d_src_en4 d_src_en3 d_src_en2 d_src_en1 d_src_en0
+ d_sink_en7 d_sink_en6 d_sink_en5 d_sink_en4 d_sink_en3 d_sink_en2 d_sink_en1 d_sink_en0]
+ [done cmp_clk trim5 trim4 trim3 trim2 trim1 trim0 half_step cal_sel
+ src_en7 src_en6 src_en5 src_en4 src_en3 src_en2 src_en1 src_en0
+ sink_en7 sink_en6 sink_en5 sink_en4 sink_en3 sink_en2 sink_en1 sink_en0] toanalog

.model tobits adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=1n fall_delay=1n)
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/control.vvp"] delay={cosim_delay}
.model toanalog dac_bridge(out_low=0 out_high={dvdd} t_rise=1n t_fall=1n)
.ends control_harness
