InitBalanceDAC whole circuit from reset release
.include ../cells/initbalancedac.spice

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

* bench pins through 50 Ohm into kit buffers
Vclk clk_src 0 pulse(0 {dvdd} 0.5u 2n 2n 0.498u 1u)
Vrst rst_src 0 pwl(0 0 1u 0 1.002u {dvdd})
Vsink_on sink_on_src 0 pwl(0 0 55u 0 55.002u {dvdd} 65u {dvdd} 65.002u 0
+ 67.37u 0 67.372u {dvdd} 127.37u {dvdd} 127.372u 0
+ 202.37u 0 202.372u {dvdd} 262.37u {dvdd} 262.372u 0)
Vsrc_on src_on_src 0 pwl(0 0 55u 0 55.002u {dvdd} 65u {dvdd} 65.002u 0
+ 137.37u 0 137.372u {dvdd} 197.37u {dvdd} 197.372u 0
+ 272.37u 0 272.372u {dvdd} 332.37u {dvdd} 332.372u 0)
Vcode_msb code_msb_src 0 pwl(0 0 66u 0 66.002u {dvdd})
Vcode_low code_low_src 0 pwl(0 0 66u 0 66.002u {dvdd} 200u {dvdd} 200.002u 0)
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

* control logic in Icarus; vectors are listed MSB first
Atobits [code_msb code_low code_low code_low code_low code_low code_low code_low cmp src_on sink_on supply_ok rst_n clk]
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
save v(dvdd) i(vprobe_sink) i(vprobe_src) i(vvcal) i(vavdd) i(vvh) v(done) v(half_step) v(rst_n) v(sink_on) v(src_on)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(cdl) v(return) v(electrode)
tran 5n 337u 0 100n

* logic threshold
meas tran dvdd_level find v(dvdd) at=0.5u
let vmid = dvdd_level/2

* calibration timing
meas tran t_release when v(rst_n)=$&vmid rise=1
meas tran t_done when v(done)=$&vmid rise=1
let done_us = (t_done - t_release)*1e6
print done_us

* mismatch before trim, at the end of the start phase
meas tran t_half_on when v(half_step)=$&vmid rise=1
let untrimmed_from = t_half_on - 2u
meas tran ical_untrimmed avg i(vvcal) from=$&untrimmed_from to=$&t_half_on
let mismatch_untrimmed_signed_pct = 100*ical_untrimmed/2.55m
let mismatch_untrimmed_pct = abs(mismatch_untrimmed_signed_pct)
print mismatch_untrimmed_pct mismatch_untrimmed_signed_pct

* calibrated mismatch, last 2 us of verify
let verify_from = t_done - 2u
meas tran ical_verify avg i(vvcal) from=$&verify_from to=$&t_done
let mismatch_signed_pct = 100*ical_verify/2.55m
let mismatch_pct = abs(mismatch_signed_pct)
print mismatch_pct mismatch_signed_pct

* trim code held after done
meas tran trim_bit0 find v(trim0) at=60u
meas tran trim_bit1 find v(trim1) at=60u
meas tran trim_bit2 find v(trim2) at=60u
meas tran trim_bit3 find v(trim3) at=60u
meas tran trim_bit4 find v(trim4) at=60u
meas tran trim_bit5 find v(trim5) at=60u
let trim_code = (trim_bit0 gt vmid) + 2*(trim_bit1 gt vmid) + 4*(trim_bit2 gt vmid) + 8*(trim_bit3 gt vmid) + 16*(trim_bit4 gt vmid) + 32*(trim_bit5 gt vmid)
print trim_code

* electrode state at reset release
meas tran cdl_at_release find v(cdl) at=1u
meas tran return_at_release find v(return) at=1u
let cdl_release_mv = 1000*(cdl_at_release - return_at_release)
print cdl_release_mv

* quiescent current, code 0 with both arrays enabled
meas tran iavdd_idle avg i(vavdd) from=60u to=65u
meas tran ivh_idle avg i(vvh) from=60u to=65u
let iq_ma = -1000*(iavdd_idle + ivh_idle)
print iq_ma

* full-scale biphasic pulse
meas tran q_sink_fs integ i(vprobe_sink) from=66u to=137u
meas tran q_src_fs integ i(vprobe_src) from=136u to=200u
let balance_signed_pct = 100*(q_src_fs - q_sink_fs)/q_sink_fs
let balance_pct = abs(balance_signed_pct)
let q_sink_fs_nc = 1e9*q_sink_fs
let q_src_fs_nc = 1e9*q_src_fs
print balance_pct balance_signed_pct q_sink_fs_nc q_src_fs_nc

* mid-code biphasic pulse
meas tran q_sink_mid integ i(vprobe_sink) from=201u to=272u
meas tran q_src_mid integ i(vprobe_src) from=271u to=335u
let mismatch_mid_signed_pct = 100*(q_src_mid - q_sink_mid)/q_sink_mid
let mismatch_mid_pct = abs(mismatch_mid_signed_pct)
print mismatch_mid_pct mismatch_mid_signed_pct

* on-edge delay of each array, pin to half of full scale
meas tran t_sink_pin when v(sink_on)=$&vmid rise=2
meas tran t_sink_half when i(vprobe_sink)=1.275m rise=1 from=66u
meas tran t_src_pin when v(src_on)=$&vmid rise=2
meas tran t_src_half when i(vprobe_src)=1.275m rise=1 from=136u
let sink_on_delay_ns = 1e9*(t_sink_half - t_sink_pin)
let src_on_delay_ns = 1e9*(t_src_half - t_src_pin)
print sink_on_delay_ns src_on_delay_ns

* source headroom
meas tran isrc_peak_v max v(electrode) from=136u to=200u
.endc
.end
