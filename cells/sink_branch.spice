* Sink branch

* Steering, clamps, padded gates, pass devices and force strap of one binary
* branch. The OTA drives drive; top is the Kelvin-sensed resistor top. The gate
* nodes are ports so that the loop testbench can break each loop at its gate strap.
.subckt sink_branch avdd vss en_b cal_sel cal_sel_b hold_vh drive
+ gate_out pass_gate_out gate_cal pass_gate_cal isink cal top
+ w_pass=256 pad=30 top_w=10 top_l=8

* select output when en and not cal_sel, calibration when en and cal_sel
XMnor_out_a nor_out_mid en_b avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_out_b select_out cal_sel nor_out_mid avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_out_c select_out en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMnor_out_d select_out cal_sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMnor_cal_a nor_cal_mid en_b avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_cal_b select_cal cal_sel_b nor_cal_mid avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_cal_c select_cal en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMnor_cal_d select_cal cal_sel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* steering switches, avdd gate keeps 0.5 V overdrive over a 1.3 V pass gate at ss_cold
XMsteer_out drive select_out gate_out vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XMsteer_cal drive select_cal gate_cal vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41

* gate clamps
XMclamp_out_a gate_out en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMclamp_out_b gate_out cal_sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMclamp_cal_a gate_cal en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMclamp_cal_b gate_cal cal_sel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* gate clamps from the vh-domain hold
* The pass devices conduct without avdd, and the clamps above lose their drive
* with it, so hold_vh pulls both gates to vss while any supply is low.
XMclamp_out_hold gate_out hold_vh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMclamp_cal_hold gate_cal hold_vh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* gate padding to the MSB gate capacitance
XCpad_out gate_out vss sky130_fd_pr__cap_mim_m3_1 w={pad} l={pad}
XCpad_cal gate_cal vss sky130_fd_pr__cap_mim_m3_1 w={pad} l={pad}

* gate straps
Rgate_out gate_out pass_gate_out sky130_fd_pr__res_generic_m1 w=1 l=8
Rgate_cal gate_cal pass_gate_cal sky130_fd_pr__res_generic_m1 w=1 l=8

* pass devices, 2 um per 10 uA so every bit runs at one overdrive
* Each pass device sits in an isolated p-well tied to its source. Impact
* ionization current then returns through the sense resistor and is regulated,
* instead of leaving through the substrate (2.7% compliance error otherwise).
XMpass_out isink pass_gate_out source source sky130_fd_pr__nfet_g5v0d10v5 w={w_pass} l=0.5 ad={0.5*w_pass} as={0.5*w_pass} pd={2*(w_pass+0.5)} ps={2*(w_pass+0.5)}
XMpass_cal cal pass_gate_cal source source sky130_fd_pr__nfet_g5v0d10v5 w={w_pass} l=0.5 ad={0.5*w_pass} as={0.5*w_pass} pd={2*(w_pass+0.5)} ps={2*(w_pass+0.5)}

* force strap to the resistor top, Kelvin sense at top
Rstrap_top source top sky130_fd_pr__res_generic_m1 w={top_w} l={top_l}

.ends sink_branch
