* Sink branch array

.subckt sink_array avdd vss vref_sink pbias en0 en1 en2 en3 en4 en5 en6 en7
+ en_b0 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 cal_sel cal_sel_b isink cal

* Steering decodes en_b with cal_sel in a NOR per path, so the en inputs are not
* needed here. They stay in the port list for the fixed order.

* output and calibration buses
Cwire_isink isink vss 400f
Cwire_cal cal vss 400f
Cwire_vref vref_sink vss 200f

* bit 7
Xota7 avdd vss vref_sink top7 drive7 pbias ota_sink w_in=100 l_in=10

* select output when en and not cal_sel, calibration when en and cal_sel
XMnor_out_a7 nor_out_mid7 en_b7 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_out_b7 select_out7 cal_sel nor_out_mid7 avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_out_c7 select_out7 en_b7 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMnor_out_d7 select_out7 cal_sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMnor_cal_a7 nor_cal_mid7 en_b7 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_cal_b7 select_cal7 cal_sel_b nor_cal_mid7 avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_cal_c7 select_cal7 en_b7 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMnor_cal_d7 select_cal7 cal_sel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* steering switches, avdd gate keeps 0.5 V overdrive over a 1.3 V pass gate at ss_cold
XMsteer_out7 drive7 select_out7 gate_out7 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XMsteer_cal7 drive7 select_cal7 gate_cal7 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41

* gate clamps
XMclamp_out_a7 gate_out7 en_b7 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMclamp_out_b7 gate_out7 cal_sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMclamp_cal_a7 gate_cal7 en_b7 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMclamp_cal_b7 gate_cal7 cal_sel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* gate padding to the MSB gate capacitance
XCpad_out7 gate_out7 vss sky130_fd_pr__cap_mim_m3_1 w=30.00 l=30.00
XCpad_cal7 gate_cal7 vss sky130_fd_pr__cap_mim_m3_1 w=30.00 l=30.00

* gate straps
Rgate_out7 gate_out7 pass_gate_out7 sky130_fd_pr__res_generic_m1 w=1 l=8
Rgate_cal7 gate_cal7 pass_gate_cal7 sky130_fd_pr__res_generic_m1 w=1 l=8

* pass devices, 2 um per 10 uA so every bit runs at one overdrive
* Each pass device sits in an isolated p-well tied to its source. Impact
* ionization current then returns through the sense resistor and is regulated,
* instead of leaving through the substrate (2.7% compliance error otherwise).
XMpass_out7 isink pass_gate_out7 source7 source7 sky130_fd_pr__nfet_g5v0d10v5 w=256 l=0.5 ad=128 as=128 pd=513 ps=513
XMpass_cal7 cal pass_gate_cal7 source7 source7 sky130_fd_pr__nfet_g5v0d10v5 w=256 l=0.5 ad=128 as=128 pd=513 ps=513

* force strap to the resistor top, Kelvin sense at top7
Rstrap_top7 source7 top7 sky130_fd_pr__res_generic_m1 w=10 l=8
Csource7 source7 vss 30f
Csense7 top7 vss 20f
Cgate_wire_out7 gate_out7 vss 20f
Cgate_wire_cal7 gate_cal7 vss 20f

* sense resistor, 20 kOhm / 128
XRsense7_0 top7 bottom7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense7_1 top7 bottom7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense7_2 top7 bottom7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense7_3 top7 bottom7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense7_4 top7 bottom7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense7_5 top7 bottom7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense7_6 top7 bottom7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense7_7 top7 bottom7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense7_8 top7 bottom7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense7_9 top7 bottom7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense7_10 top7 bottom7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense7_11 top7 bottom7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense7_12 top7 bottom7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense7_13 top7 bottom7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense7_14 top7 bottom7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense7_15 top7 bottom7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58

* return strap, resistance x 2^k equal in every bit
Rstrap_bottom7 bottom7 vss sky130_fd_pr__res_generic_m1 w=10 l=8

* bit 6
Xota6 avdd vss vref_sink top6 drive6 pbias ota_sink w_in=100 l_in=10

* select output when en and not cal_sel, calibration when en and cal_sel
XMnor_out_a6 nor_out_mid6 en_b6 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_out_b6 select_out6 cal_sel nor_out_mid6 avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_out_c6 select_out6 en_b6 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMnor_out_d6 select_out6 cal_sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMnor_cal_a6 nor_cal_mid6 en_b6 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_cal_b6 select_cal6 cal_sel_b nor_cal_mid6 avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_cal_c6 select_cal6 en_b6 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMnor_cal_d6 select_cal6 cal_sel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* steering switches, avdd gate keeps 0.5 V overdrive over a 1.3 V pass gate at ss_cold
XMsteer_out6 drive6 select_out6 gate_out6 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XMsteer_cal6 drive6 select_cal6 gate_cal6 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41

* gate clamps
XMclamp_out_a6 gate_out6 en_b6 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMclamp_out_b6 gate_out6 cal_sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMclamp_cal_a6 gate_cal6 en_b6 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMclamp_cal_b6 gate_cal6 cal_sel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* gate padding to the MSB gate capacitance
XCpad_out6 gate_out6 vss sky130_fd_pr__cap_mim_m3_1 w=31.82 l=31.82
XCpad_cal6 gate_cal6 vss sky130_fd_pr__cap_mim_m3_1 w=31.82 l=31.82

* gate straps
Rgate_out6 gate_out6 pass_gate_out6 sky130_fd_pr__res_generic_m1 w=1 l=8
Rgate_cal6 gate_cal6 pass_gate_cal6 sky130_fd_pr__res_generic_m1 w=1 l=8

* pass devices, 2 um per 10 uA so every bit runs at one overdrive
XMpass_out6 isink pass_gate_out6 source6 source6 sky130_fd_pr__nfet_g5v0d10v5 w=128 l=0.5 ad=64 as=64 pd=257 ps=257
XMpass_cal6 cal pass_gate_cal6 source6 source6 sky130_fd_pr__nfet_g5v0d10v5 w=128 l=0.5 ad=64 as=64 pd=257 ps=257

* force strap to the resistor top, Kelvin sense at top6
Rstrap_top6 source6 top6 sky130_fd_pr__res_generic_m1 w=5 l=8
Csource6 source6 vss 30f
Csense6 top6 vss 20f
Cgate_wire_out6 gate_out6 vss 20f
Cgate_wire_cal6 gate_cal6 vss 20f

* sense resistor, 20 kOhm / 64
XRsense6_0 top6 bottom6 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense6_1 top6 bottom6 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense6_2 top6 bottom6 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense6_3 top6 bottom6 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense6_4 top6 bottom6 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense6_5 top6 bottom6 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense6_6 top6 bottom6 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense6_7 top6 bottom6 vss sky130_fd_pr__res_high_po w=2.85 l=20.58

* return strap, resistance x 2^k equal in every bit
Rstrap_bottom6 bottom6 vss sky130_fd_pr__res_generic_m1 w=5 l=8

* bit 5
Xota5 avdd vss vref_sink top5 drive5 pbias ota_sink w_in=100 l_in=10

* select output when en and not cal_sel, calibration when en and cal_sel
XMnor_out_a5 nor_out_mid5 en_b5 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_out_b5 select_out5 cal_sel nor_out_mid5 avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_out_c5 select_out5 en_b5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMnor_out_d5 select_out5 cal_sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMnor_cal_a5 nor_cal_mid5 en_b5 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_cal_b5 select_cal5 cal_sel_b nor_cal_mid5 avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_cal_c5 select_cal5 en_b5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMnor_cal_d5 select_cal5 cal_sel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* steering switches, avdd gate keeps 0.5 V overdrive over a 1.3 V pass gate at ss_cold
XMsteer_out5 drive5 select_out5 gate_out5 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XMsteer_cal5 drive5 select_cal5 gate_cal5 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41

* gate clamps
XMclamp_out_a5 gate_out5 en_b5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMclamp_out_b5 gate_out5 cal_sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMclamp_cal_a5 gate_cal5 en_b5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMclamp_cal_b5 gate_cal5 cal_sel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* gate padding to the MSB gate capacitance
XCpad_out5 gate_out5 vss sky130_fd_pr__cap_mim_m3_1 w=32.69 l=32.69
XCpad_cal5 gate_cal5 vss sky130_fd_pr__cap_mim_m3_1 w=32.69 l=32.69

* gate straps
Rgate_out5 gate_out5 pass_gate_out5 sky130_fd_pr__res_generic_m1 w=1 l=8
Rgate_cal5 gate_cal5 pass_gate_cal5 sky130_fd_pr__res_generic_m1 w=1 l=8

* pass devices, 2 um per 10 uA so every bit runs at one overdrive
XMpass_out5 isink pass_gate_out5 source5 source5 sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=32 as=32 pd=129 ps=129
XMpass_cal5 cal pass_gate_cal5 source5 source5 sky130_fd_pr__nfet_g5v0d10v5 w=64 l=0.5 ad=32 as=32 pd=129 ps=129

* force strap to the resistor top, Kelvin sense at top5
Rstrap_top5 source5 top5 sky130_fd_pr__res_generic_m1 w=5 l=16
Csource5 source5 vss 30f
Csense5 top5 vss 20f
Cgate_wire_out5 gate_out5 vss 20f
Cgate_wire_cal5 gate_cal5 vss 20f

* sense resistor, 20 kOhm / 32
XRsense5_0 top5 bottom5 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense5_1 top5 bottom5 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense5_2 top5 bottom5 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense5_3 top5 bottom5 vss sky130_fd_pr__res_high_po w=2.85 l=20.58

* return strap, resistance x 2^k equal in every bit
Rstrap_bottom5 bottom5 vss sky130_fd_pr__res_generic_m1 w=5 l=16

* bit 4
Xota4 avdd vss vref_sink top4 drive4 pbias ota_sink w_in=80 l_in=2

* select output when en and not cal_sel, calibration when en and cal_sel
XMnor_out_a4 nor_out_mid4 en_b4 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_out_b4 select_out4 cal_sel nor_out_mid4 avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_out_c4 select_out4 en_b4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMnor_out_d4 select_out4 cal_sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMnor_cal_a4 nor_cal_mid4 en_b4 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_cal_b4 select_cal4 cal_sel_b nor_cal_mid4 avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_cal_c4 select_cal4 en_b4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMnor_cal_d4 select_cal4 cal_sel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* steering switches, avdd gate keeps 0.5 V overdrive over a 1.3 V pass gate at ss_cold
XMsteer_out4 drive4 select_out4 gate_out4 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XMsteer_cal4 drive4 select_cal4 gate_cal4 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41

* gate clamps
XMclamp_out_a4 gate_out4 en_b4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMclamp_out_b4 gate_out4 cal_sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMclamp_cal_a4 gate_cal4 en_b4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMclamp_cal_b4 gate_cal4 cal_sel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* Bits 0 to 4 have the smaller, faster input pair, so their padding is
* 28% larger to hold the MSB's unity-gain frequency.
* gate padding to the MSB gate capacitance
XCpad_out4 gate_out4 vss sky130_fd_pr__cap_mim_m3_1 w=37.47 l=37.47
XCpad_cal4 gate_cal4 vss sky130_fd_pr__cap_mim_m3_1 w=37.47 l=37.47

* gate straps
Rgate_out4 gate_out4 pass_gate_out4 sky130_fd_pr__res_generic_m1 w=1 l=8
Rgate_cal4 gate_cal4 pass_gate_cal4 sky130_fd_pr__res_generic_m1 w=1 l=8

* pass devices, 2 um per 10 uA so every bit runs at one overdrive
XMpass_out4 isink pass_gate_out4 source4 source4 sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.5 ad=16 as=16 pd=65 ps=65
XMpass_cal4 cal pass_gate_cal4 source4 source4 sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.5 ad=16 as=16 pd=65 ps=65

* force strap to the resistor top, Kelvin sense at top4
Rstrap_top4 source4 top4 sky130_fd_pr__res_generic_m1 w=2.5 l=16
Csource4 source4 vss 30f
Csense4 top4 vss 20f
Cgate_wire_out4 gate_out4 vss 20f
Cgate_wire_cal4 gate_cal4 vss 20f

* sense resistor, 20 kOhm / 16
XRsense4_0 top4 bottom4 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense4_1 top4 bottom4 vss sky130_fd_pr__res_high_po w=2.85 l=20.58

* return strap, resistance x 2^k equal in every bit
Rstrap_bottom4 bottom4 vss sky130_fd_pr__res_generic_m1 w=2.5 l=16

* bit 3
Xota3 avdd vss vref_sink top3 drive3 pbias ota_sink w_in=80 l_in=2

* select output when en and not cal_sel, calibration when en and cal_sel
XMnor_out_a3 nor_out_mid3 en_b3 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_out_b3 select_out3 cal_sel nor_out_mid3 avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_out_c3 select_out3 en_b3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMnor_out_d3 select_out3 cal_sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMnor_cal_a3 nor_cal_mid3 en_b3 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_cal_b3 select_cal3 cal_sel_b nor_cal_mid3 avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_cal_c3 select_cal3 en_b3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMnor_cal_d3 select_cal3 cal_sel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* steering switches, avdd gate keeps 0.5 V overdrive over a 1.3 V pass gate at ss_cold
XMsteer_out3 drive3 select_out3 gate_out3 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XMsteer_cal3 drive3 select_cal3 gate_cal3 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41

* gate clamps
XMclamp_out_a3 gate_out3 en_b3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMclamp_out_b3 gate_out3 cal_sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMclamp_cal_a3 gate_cal3 en_b3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMclamp_cal_b3 gate_cal3 cal_sel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* gate padding to the MSB gate capacitance
XCpad_out3 gate_out3 vss sky130_fd_pr__cap_mim_m3_1 w=37.71 l=37.71
XCpad_cal3 gate_cal3 vss sky130_fd_pr__cap_mim_m3_1 w=37.71 l=37.71

* gate straps
Rgate_out3 gate_out3 pass_gate_out3 sky130_fd_pr__res_generic_m1 w=1 l=8
Rgate_cal3 gate_cal3 pass_gate_cal3 sky130_fd_pr__res_generic_m1 w=1 l=8

* pass devices, 2 um per 10 uA so every bit runs at one overdrive
XMpass_out3 isink pass_gate_out3 source3 source3 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=8 as=8 pd=33 ps=33
XMpass_cal3 cal pass_gate_cal3 source3 source3 sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=8 as=8 pd=33 ps=33

* force strap to the resistor top, Kelvin sense at top3
Rstrap_top3 source3 top3 sky130_fd_pr__res_generic_m1 w=2.5 l=32
Csource3 source3 vss 30f
Csense3 top3 vss 20f
Cgate_wire_out3 gate_out3 vss 20f
Cgate_wire_cal3 gate_cal3 vss 20f

* sense resistor, 20 kOhm / 8
XRsense3_0 top3 bottom3 vss sky130_fd_pr__res_high_po w=2.85 l=20.58

* return strap, resistance x 2^k equal in every bit
Rstrap_bottom3 bottom3 vss sky130_fd_pr__res_generic_m1 w=2.5 l=32

* bit 2
Xota2 avdd vss vref_sink top2 drive2 pbias ota_sink w_in=80 l_in=2

* select output when en and not cal_sel, calibration when en and cal_sel
XMnor_out_a2 nor_out_mid2 en_b2 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_out_b2 select_out2 cal_sel nor_out_mid2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_out_c2 select_out2 en_b2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMnor_out_d2 select_out2 cal_sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMnor_cal_a2 nor_cal_mid2 en_b2 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_cal_b2 select_cal2 cal_sel_b nor_cal_mid2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_cal_c2 select_cal2 en_b2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMnor_cal_d2 select_cal2 cal_sel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* steering switches, avdd gate keeps 0.5 V overdrive over a 1.3 V pass gate at ss_cold
XMsteer_out2 drive2 select_out2 gate_out2 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XMsteer_cal2 drive2 select_cal2 gate_cal2 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41

* gate clamps
XMclamp_out_a2 gate_out2 en_b2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMclamp_out_b2 gate_out2 cal_sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMclamp_cal_a2 gate_cal2 en_b2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMclamp_cal_b2 gate_cal2 cal_sel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* gate padding to the MSB gate capacitance
XCpad_out2 gate_out2 vss sky130_fd_pr__cap_mim_m3_1 w=37.83 l=37.83
XCpad_cal2 gate_cal2 vss sky130_fd_pr__cap_mim_m3_1 w=37.83 l=37.83

* gate straps
Rgate_out2 gate_out2 pass_gate_out2 sky130_fd_pr__res_generic_m1 w=1 l=8
Rgate_cal2 gate_cal2 pass_gate_cal2 sky130_fd_pr__res_generic_m1 w=1 l=8

* pass devices, 2 um per 10 uA so every bit runs at one overdrive
XMpass_out2 isink pass_gate_out2 source2 source2 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
XMpass_cal2 cal pass_gate_cal2 source2 source2 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17

* force strap to the resistor top, Kelvin sense at top2
Rstrap_top2 source2 top2 sky130_fd_pr__res_generic_m1 w=1.25 l=32
Csource2 source2 vss 30f
Csense2 top2 vss 20f
Cgate_wire_out2 gate_out2 vss 20f
Cgate_wire_cal2 gate_cal2 vss 20f

* sense resistor, 20 kOhm / 4
XRsense2_0 top2 sense2_1 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense2_1 sense2_1 bottom2 vss sky130_fd_pr__res_high_po w=2.85 l=20.58

* return strap, resistance x 2^k equal in every bit
Rstrap_bottom2 bottom2 vss sky130_fd_pr__res_generic_m1 w=1.25 l=32

* bit 1
Xota1 avdd vss vref_sink top1 drive1 pbias ota_sink w_in=80 l_in=2

* select output when en and not cal_sel, calibration when en and cal_sel
XMnor_out_a1 nor_out_mid1 en_b1 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_out_b1 select_out1 cal_sel nor_out_mid1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_out_c1 select_out1 en_b1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMnor_out_d1 select_out1 cal_sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMnor_cal_a1 nor_cal_mid1 en_b1 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_cal_b1 select_cal1 cal_sel_b nor_cal_mid1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_cal_c1 select_cal1 en_b1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMnor_cal_d1 select_cal1 cal_sel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* steering switches, avdd gate keeps 0.5 V overdrive over a 1.3 V pass gate at ss_cold
XMsteer_out1 drive1 select_out1 gate_out1 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XMsteer_cal1 drive1 select_cal1 gate_cal1 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41

* gate clamps
XMclamp_out_a1 gate_out1 en_b1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMclamp_out_b1 gate_out1 cal_sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMclamp_cal_a1 gate_cal1 en_b1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMclamp_cal_b1 gate_cal1 cal_sel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* gate padding to the MSB gate capacitance
XCpad_out1 gate_out1 vss sky130_fd_pr__cap_mim_m3_1 w=37.89 l=37.89
XCpad_cal1 gate_cal1 vss sky130_fd_pr__cap_mim_m3_1 w=37.89 l=37.89

* gate straps
Rgate_out1 gate_out1 pass_gate_out1 sky130_fd_pr__res_generic_m1 w=1 l=8
Rgate_cal1 gate_cal1 pass_gate_cal1 sky130_fd_pr__res_generic_m1 w=1 l=8

* pass devices, 2 um per 10 uA so every bit runs at one overdrive
XMpass_out1 isink pass_gate_out1 source1 source1 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMpass_cal1 cal pass_gate_cal1 source1 source1 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* force strap to the resistor top, Kelvin sense at top1
Rstrap_top1 source1 top1 sky130_fd_pr__res_generic_m1 w=1.25 l=64
Csource1 source1 vss 30f
Csense1 top1 vss 20f
Cgate_wire_out1 gate_out1 vss 20f
Cgate_wire_cal1 gate_cal1 vss 20f

* sense resistor, 20 kOhm / 2
XRsense1_0 top1 sense1_1 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense1_1 sense1_1 sense1_2 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense1_2 sense1_2 sense1_3 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense1_3 sense1_3 bottom1 vss sky130_fd_pr__res_high_po w=2.85 l=20.58

* return strap, resistance x 2^k equal in every bit
Rstrap_bottom1 bottom1 vss sky130_fd_pr__res_generic_m1 w=1.25 l=64

* bit 0
Xota0 avdd vss vref_sink top0 drive0 pbias ota_sink w_in=80 l_in=2

* select output when en and not cal_sel, calibration when en and cal_sel
XMnor_out_a0 nor_out_mid0 en_b0 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_out_b0 select_out0 cal_sel nor_out_mid0 avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_out_c0 select_out0 en_b0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMnor_out_d0 select_out0 cal_sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMnor_cal_a0 nor_cal_mid0 en_b0 avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_cal_b0 select_cal0 cal_sel_b nor_cal_mid0 avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMnor_cal_c0 select_cal0 en_b0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMnor_cal_d0 select_cal0 cal_sel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* steering switches, avdd gate keeps 0.5 V overdrive over a 1.3 V pass gate at ss_cold
XMsteer_out0 drive0 select_out0 gate_out0 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41
XMsteer_cal0 drive0 select_cal0 gate_cal0 vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=10 as=10 pd=41 ps=41

* gate clamps
XMclamp_out_a0 gate_out0 en_b0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMclamp_out_b0 gate_out0 cal_sel vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMclamp_cal_a0 gate_cal0 en_b0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMclamp_cal_b0 gate_cal0 cal_sel_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* gate padding to the MSB gate capacitance
XCpad_out0 gate_out0 vss sky130_fd_pr__cap_mim_m3_1 w=37.92 l=37.92
XCpad_cal0 gate_cal0 vss sky130_fd_pr__cap_mim_m3_1 w=37.92 l=37.92

* gate straps
Rgate_out0 gate_out0 pass_gate_out0 sky130_fd_pr__res_generic_m1 w=1 l=8
Rgate_cal0 gate_cal0 pass_gate_cal0 sky130_fd_pr__res_generic_m1 w=1 l=8

* pass devices, 2 um per 10 uA so every bit runs at one overdrive
XMpass_out0 isink pass_gate_out0 source0 source0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMpass_cal0 cal pass_gate_cal0 source0 source0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* force strap to the resistor top, Kelvin sense at top0
Rstrap_top0 source0 top0 sky130_fd_pr__res_generic_m1 w=1 l=102.4
Csource0 source0 vss 30f
Csense0 top0 vss 20f
Cgate_wire_out0 gate_out0 vss 20f
Cgate_wire_cal0 gate_cal0 vss 20f

* sense resistor, 20 kOhm / 1
XRsense0_0 top0 sense0_1 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense0_1 sense0_1 sense0_2 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense0_2 sense0_2 sense0_3 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense0_3 sense0_3 sense0_4 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense0_4 sense0_4 sense0_5 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense0_5 sense0_5 sense0_6 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense0_6 sense0_6 sense0_7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsense0_7 sense0_7 bottom0 vss sky130_fd_pr__res_high_po w=2.85 l=20.58

* return strap, resistance x 2^k equal in every bit
Rstrap_bottom0 bottom0 vss sky130_fd_pr__res_generic_m1 w=1 l=102.4

.ends sink_array
