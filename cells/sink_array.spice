* Sink branch array

.subckt sink_array avdd vss vss_sense vref_sink pbias en0 en1 en2 en3 en4 en5 en6 en7
+ en_b0 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 cal_sel cal_sel_b isink cal hold_vh

* Steering decodes en_b with cal_sel in a NOR per path, so the en inputs are not
* needed here. They stay in the port list for the fixed order.
* Each OTA is placed beside its branch at this level, so the testbenches reach
* its nodes as xotaK.

* sense ground
* Every unit that ends a branch returns through a lane of its own to the star
* bar, which is the vss_sense port for the reference string's return. Each lane
* is 0.92 Ohm, and a series chain's lane carries the share of all its units less
* its links, so the metal holds R x 2^k equal (57 mOhm at the MSB). The first
* row's lanes rise in met3, the middle row's fall in met1, the top row's fall in
* met4, each as wide as its length needs at the kit's electrical width. The array's current reaches vss through
* this tie alone.
Rstar vss_sense vss sky130_fd_pr__res_generic_m3 w=4 l=15.6

* Kelvin sense of bits 4 to 7
* Their units sit in two rows on force tracks and spines that drop up to 1.3 mV
* between units. Each unit's top (headK) feeds topK, the OTA's input, through an
* equal res_high_po of about 1 kOhm. No current leaves topK, so it settles at the
* mean of the unit tops, and the branch current is n x topK / R whatever the force
* wiring drops. In parallel they put at most 0.5 kOhm (bit 4) before the OTA's gate.

* dummy units at both ends of the unit row
Xdummy_first vss sink_dummy
Xdummy_last vss sink_dummy

* bit 7
* Bits 5 to 7 use the folded-cascode OTA for offset. Its internal poles sit nearer
* the crossover than the symmetrical OTA's, so their pads are larger than the other
* bits'. They are also sized so the sink's on edge, which these bits set, stays
* near the source's at every corner.
Xota7 avdd vss vref_sink top7 drive7 pbias ota_sink_folded
Xbranch7 avdd vss en_b7 cal_sel cal_sel_b hold_vh drive7
+ gate_out7 pass_gate_out7 gate_cal7 pass_gate_cal7 isink cal head7
+ sink_branch w_pass=256 pad=44.60 top_w=10 top_l=8
* sense resistor, 20 kOhm / 128, 16 units in parallel
Xunit7_0 head7 bottom7_0 vss sink_unit
XRkelvin7_0 head7 top7 vss sky130_fd_pr__res_high_po w=0.69 l=1
Rreturn7_0 bottom7_0 vss_sense sky130_fd_pr__res_generic_m3 w=2.4 l=46.24
Xunit7_1 head7 bottom7_1 vss sink_unit
XRkelvin7_1 head7 top7 vss sky130_fd_pr__res_high_po w=0.69 l=1
Rreturn7_1 bottom7_1 vss_sense sky130_fd_pr__res_generic_m3 w=2.4 l=46.24
Xunit7_2 head7 bottom7_2 vss sink_unit
XRkelvin7_2 head7 top7 vss sky130_fd_pr__res_high_po w=0.69 l=1
Rreturn7_2 bottom7_2 vss_sense sky130_fd_pr__res_generic_m3 w=2.4 l=46.24
Xunit7_3 head7 bottom7_3 vss sink_unit
XRkelvin7_3 head7 top7 vss sky130_fd_pr__res_high_po w=0.69 l=1
Rreturn7_3 bottom7_3 vss_sense sky130_fd_pr__res_generic_m3 w=2.4 l=46.24
Xunit7_4 head7 bottom7_4 vss sink_unit
XRkelvin7_4 head7 top7 vss sky130_fd_pr__res_high_po w=0.69 l=1
Rreturn7_4 bottom7_4 vss_sense sky130_fd_pr__res_generic_m3 w=2.4 l=46.24
Xunit7_5 head7 bottom7_5 vss sink_unit
XRkelvin7_5 head7 top7 vss sky130_fd_pr__res_high_po w=0.69 l=1
Rreturn7_5 bottom7_5 vss_sense sky130_fd_pr__res_generic_m3 w=2.4 l=46.24
Xunit7_6 head7 bottom7_6 vss sink_unit
XRkelvin7_6 head7 top7 vss sky130_fd_pr__res_high_po w=0.69 l=1
Rreturn7_6 bottom7_6 vss_sense sky130_fd_pr__res_generic_m3 w=2.4 l=46.24
Xunit7_7 head7 bottom7_7 vss sink_unit
XRkelvin7_7 head7 top7 vss sky130_fd_pr__res_high_po w=0.69 l=1
Rreturn7_7 bottom7_7 vss_sense sky130_fd_pr__res_generic_m3 w=2.4 l=46.24
Xunit7_8 head7 bottom7_8 vss sink_unit
XRkelvin7_8 head7 top7 vss sky130_fd_pr__res_high_po w=0.69 l=1
Rreturn7_8 bottom7_8 vss_sense sky130_fd_pr__res_generic_m4 w=2.08 l=39.94
Xunit7_9 head7 bottom7_9 vss sink_unit
XRkelvin7_9 head7 top7 vss sky130_fd_pr__res_high_po w=0.69 l=1
Rreturn7_9 bottom7_9 vss_sense sky130_fd_pr__res_generic_m4 w=2.08 l=39.94
Xunit7_10 head7 bottom7_10 vss sink_unit
XRkelvin7_10 head7 top7 vss sky130_fd_pr__res_high_po w=0.69 l=1
Rreturn7_10 bottom7_10 vss_sense sky130_fd_pr__res_generic_m4 w=2.08 l=39.94
Xunit7_11 head7 bottom7_11 vss sink_unit
XRkelvin7_11 head7 top7 vss sky130_fd_pr__res_high_po w=0.69 l=1
Rreturn7_11 bottom7_11 vss_sense sky130_fd_pr__res_generic_m4 w=2.08 l=39.94
Xunit7_12 head7 bottom7_12 vss sink_unit
XRkelvin7_12 head7 top7 vss sky130_fd_pr__res_high_po w=0.69 l=1
Rreturn7_12 bottom7_12 vss_sense sky130_fd_pr__res_generic_m4 w=2.08 l=39.94
Xunit7_13 head7 bottom7_13 vss sink_unit
XRkelvin7_13 head7 top7 vss sky130_fd_pr__res_high_po w=0.69 l=1
Rreturn7_13 bottom7_13 vss_sense sky130_fd_pr__res_generic_m4 w=2.08 l=39.94
Xunit7_14 head7 bottom7_14 vss sink_unit
XRkelvin7_14 head7 top7 vss sky130_fd_pr__res_high_po w=0.69 l=1
Rreturn7_14 bottom7_14 vss_sense sky130_fd_pr__res_generic_m4 w=2.08 l=39.94
Xunit7_15 head7 bottom7_15 vss sink_unit
XRkelvin7_15 head7 top7 vss sky130_fd_pr__res_high_po w=0.69 l=1
Rreturn7_15 bottom7_15 vss_sense sky130_fd_pr__res_generic_m4 w=2.08 l=39.94

* bit 6
Xota6 avdd vss vref_sink top6 drive6 pbias ota_sink_folded
Xbranch6 avdd vss en_b6 cal_sel cal_sel_b hold_vh drive6
+ gate_out6 pass_gate_out6 gate_cal6 pass_gate_cal6 isink cal head6
+ sink_branch w_pass=128 pad=43.40 top_w=5 top_l=8
* sense resistor, 20 kOhm / 64, 8 units in parallel
Xunit6_0 head6 bottom6_0 vss sink_unit
XRkelvin6_0 head6 top6 vss sky130_fd_pr__res_high_po w=0.69 l=1
Rreturn6_0 bottom6_0 vss_sense sky130_fd_pr__res_generic_m3 w=2.4 l=46.24
Xunit6_1 head6 bottom6_1 vss sink_unit
XRkelvin6_1 head6 top6 vss sky130_fd_pr__res_high_po w=0.69 l=1
Rreturn6_1 bottom6_1 vss_sense sky130_fd_pr__res_generic_m3 w=2.4 l=46.24
Xunit6_2 head6 bottom6_2 vss sink_unit
XRkelvin6_2 head6 top6 vss sky130_fd_pr__res_high_po w=0.69 l=1
Rreturn6_2 bottom6_2 vss_sense sky130_fd_pr__res_generic_m3 w=2.4 l=46.24
Xunit6_3 head6 bottom6_3 vss sink_unit
XRkelvin6_3 head6 top6 vss sky130_fd_pr__res_high_po w=0.69 l=1
Rreturn6_3 bottom6_3 vss_sense sky130_fd_pr__res_generic_m3 w=2.4 l=46.24
Xunit6_4 head6 bottom6_4 vss sink_unit
XRkelvin6_4 head6 top6 vss sky130_fd_pr__res_high_po w=0.69 l=1
Rreturn6_4 bottom6_4 vss_sense sky130_fd_pr__res_generic_m4 w=2.08 l=39.94
Xunit6_5 head6 bottom6_5 vss sink_unit
XRkelvin6_5 head6 top6 vss sky130_fd_pr__res_high_po w=0.69 l=1
Rreturn6_5 bottom6_5 vss_sense sky130_fd_pr__res_generic_m4 w=2.08 l=39.94
Xunit6_6 head6 bottom6_6 vss sink_unit
XRkelvin6_6 head6 top6 vss sky130_fd_pr__res_high_po w=0.69 l=1
Rreturn6_6 bottom6_6 vss_sense sky130_fd_pr__res_generic_m4 w=2.08 l=39.94
Xunit6_7 head6 bottom6_7 vss sink_unit
XRkelvin6_7 head6 top6 vss sky130_fd_pr__res_high_po w=0.69 l=1
Rreturn6_7 bottom6_7 vss_sense sky130_fd_pr__res_generic_m4 w=2.08 l=39.94

* bit 5
Xota5 avdd vss vref_sink top5 drive5 pbias ota_sink_folded
Xbranch5 avdd vss en_b5 cal_sel cal_sel_b hold_vh drive5
+ gate_out5 pass_gate_out5 gate_cal5 pass_gate_cal5 isink cal head5
+ sink_branch w_pass=64 pad=44.60 top_w=2.5 top_l=8
* sense resistor, 20 kOhm / 32, 4 units in parallel
Xunit5_0 head5 bottom5_0 vss sink_unit
XRkelvin5_0 head5 top5 vss sky130_fd_pr__res_high_po w=0.69 l=1
Rreturn5_0 bottom5_0 vss_sense sky130_fd_pr__res_generic_m3 w=2.4 l=46.24
Xunit5_1 head5 bottom5_1 vss sink_unit
XRkelvin5_1 head5 top5 vss sky130_fd_pr__res_high_po w=0.69 l=1
Rreturn5_1 bottom5_1 vss_sense sky130_fd_pr__res_generic_m3 w=2.4 l=46.24
Xunit5_2 head5 bottom5_2 vss sink_unit
XRkelvin5_2 head5 top5 vss sky130_fd_pr__res_high_po w=0.69 l=1
Rreturn5_2 bottom5_2 vss_sense sky130_fd_pr__res_generic_m4 w=2.08 l=39.94
Xunit5_3 head5 bottom5_3 vss sink_unit
XRkelvin5_3 head5 top5 vss sky130_fd_pr__res_high_po w=0.69 l=1
Rreturn5_3 bottom5_3 vss_sense sky130_fd_pr__res_generic_m4 w=2.08 l=39.94

* bit 4
* Bits 0 to 4 have the smaller, faster input pair, so their padding is
* larger to hold the MSB's unity-gain frequency.
Xota4 avdd vss vref_sink top4 drive4 pbias ota_sink w_in=80 l_in=2
Xbranch4 avdd vss en_b4 cal_sel cal_sel_b hold_vh drive4
+ gate_out4 pass_gate_out4 gate_cal4 pass_gate_cal4 isink cal head4
+ sink_branch w_pass=32 pad=37.47 top_w=1.25 top_l=8
* sense resistor, 20 kOhm / 16, 2 units in parallel
Xunit4_0 head4 bottom4_0 vss sink_unit
XRkelvin4_0 head4 top4 vss sky130_fd_pr__res_high_po w=0.69 l=1
Rreturn4_0 bottom4_0 vss_sense sky130_fd_pr__res_generic_m3 w=2.4 l=46.24
Xunit4_1 head4 bottom4_1 vss sink_unit
XRkelvin4_1 head4 top4 vss sky130_fd_pr__res_high_po w=0.69 l=1
Rreturn4_1 bottom4_1 vss_sense sky130_fd_pr__res_generic_m4 w=2.08 l=39.94

* bit 3
Xota3 avdd vss vref_sink top3 drive3 pbias ota_sink w_in=80 l_in=2
Xbranch3 avdd vss en_b3 cal_sel cal_sel_b hold_vh drive3
+ gate_out3 pass_gate_out3 gate_cal3 pass_gate_cal3 isink cal top3
+ sink_branch w_pass=16 pad=37.71 top_w=1 top_l=8
* sense resistor, 20 kOhm / 8, one unit
Xunit3_0 top3 bottom3_0 vss sink_unit
Rreturn3_0 bottom3_0 vss_sense sky130_fd_pr__res_generic_m1 w=1.54 l=11

* bit 2
Xota2 avdd vss vref_sink top2 drive2 pbias ota_sink w_in=80 l_in=2
Xbranch2 avdd vss en_b2 cal_sel cal_sel_b hold_vh drive2
+ gate_out2 pass_gate_out2 gate_cal2 pass_gate_cal2 isink cal top2
+ sink_branch w_pass=8 pad=37.83 top_w=1 top_l=8
* sense resistor, 20 kOhm / 4, 2 units in series
Xunit2_0 top2 sense2_1 vss sink_unit
Xunit2_1 sense2_1 bottom2 vss sink_unit
Rreturn2 bottom2 vss_sense sky130_fd_pr__res_generic_m1 w=0.79 l=11

* bit 1
* Bits 0 and 1 have a quarter of the input pair. Their 10 and 20 kOhm sense nodes
* see the pair's gate capacitance, and their offset is a small fraction of an LSB.
Xota1 avdd vss vref_sink top1 drive1 pbias ota_sink w_in=20 l_in=2
Xbranch1 avdd vss en_b1 cal_sel cal_sel_b hold_vh drive1
+ gate_out1 pass_gate_out1 gate_cal1 pass_gate_cal1 isink cal top1
+ sink_branch w_pass=4 pad=37.89 top_w=1 top_l=8
* sense resistor, 20 kOhm / 2, 4 units in series
Xunit1_0 top1 sense1_1 vss sink_unit
Xunit1_1 sense1_1 sense1_2 vss sink_unit
Xunit1_2 sense1_2 sense1_3 vss sink_unit
Xunit1_3 sense1_3 bottom1 vss sink_unit
Rreturn1 bottom1 vss_sense sky130_fd_pr__res_generic_m1 w=0.41 l=11

* bit 0
Xota0 avdd vss vref_sink top0 drive0 pbias ota_sink w_in=20 l_in=2
Xbranch0 avdd vss en_b0 cal_sel cal_sel_b hold_vh drive0
+ gate_out0 pass_gate_out0 gate_cal0 pass_gate_cal0 isink cal top0
+ sink_branch w_pass=2 pad=37.92 top_w=1 top_l=8
* sense resistor, 20 kOhm / 1, 8 units in series
Xunit0_0 top0 sense0_1 vss sink_unit
Xunit0_1 sense0_1 sense0_2 vss sink_unit
Xunit0_2 sense0_2 sense0_3 vss sink_unit
* the serpentine's two groups meet over bit 3's unit through a met3 link
Rlink0 sense0_3 sense0_3b sky130_fd_pr__res_generic_m3 w=2 l=3.41
Xunit0_3 sense0_3b sense0_4 vss sink_unit
Xunit0_4 sense0_4 sense0_5 vss sink_unit
Xunit0_5 sense0_5 sense0_6 vss sink_unit
Xunit0_6 sense0_6 sense0_7 vss sink_unit
Xunit0_7 sense0_7 bottom0 vss sink_unit
Rreturn0 bottom0 vss_sense sky130_fd_pr__res_generic_m1 w=0.23 l=11

.ends sink_array
