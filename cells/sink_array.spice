* Sink branch array

.subckt sink_array avdd vss vss_sense vref_sink pbias en0 en1 en2 en3 en4 en5 en6 en7
+ en_b0 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 cal_sel cal_sel_b isink cal hold_vh

* Steering decodes en_b with cal_sel in a NOR per path, so the en inputs are not
* needed here. They stay in the port list for the fixed order.
* Each OTA is placed beside its branch at this level, so the testbenches reach
* its nodes as xotaK.

* sense ground
* The bottom straps meet on the star bar, which is the vss_sense port for the
* reference string's return. The array's current reaches vss through this tie alone.
Rstar vss_sense vss sky130_fd_pr__res_generic_m3 w=4 l=15.6

* dummy units at both ends of the unit row
Xdummy_first vss sink_dummy
Xdummy_last vss sink_dummy

* bit 7
* Bits 5 to 7 use the folded-cascode OTA for offset. Its internal poles sit nearer
* the crossover than the symmetrical OTA's, so their pads are about 40% larger in
* area, which brings their loops down to about 1.9 MHz (45 deg of margin before).
* Bit 7's pad matches bit 5's: its gate slews more slowly into the OTA's recovery at
* the slow crossings with avdd 3.6 V, where code 128 overshot most.
Xota7 avdd vss vref_sink top7 drive7 pbias ota_sink_folded
Xbranch7 avdd vss en_b7 cal_sel cal_sel_b hold_vh drive7
+ gate_out7 pass_gate_out7 gate_cal7 pass_gate_cal7 isink cal top7 bottom7 vss_sense
+ sink_branch w_pass=256 pad=39.10 top_w=10 top_l=8 bottom_w=6 bottom_l=18
* sense resistor, 20 kOhm / 128, 16 units in parallel
Xunit7_0 top7 bottom7 vss sink_unit
Xunit7_1 top7 bottom7 vss sink_unit
Xunit7_2 top7 bottom7 vss sink_unit
Xunit7_3 top7 bottom7 vss sink_unit
Xunit7_4 top7 bottom7 vss sink_unit
Xunit7_5 top7 bottom7 vss sink_unit
Xunit7_6 top7 bottom7 vss sink_unit
Xunit7_7 top7 bottom7 vss sink_unit
Xunit7_8 top7 bottom7 vss sink_unit
Xunit7_9 top7 bottom7 vss sink_unit
Xunit7_10 top7 bottom7 vss sink_unit
Xunit7_11 top7 bottom7 vss sink_unit
Xunit7_12 top7 bottom7 vss sink_unit
Xunit7_13 top7 bottom7 vss sink_unit
Xunit7_14 top7 bottom7 vss sink_unit
Xunit7_15 top7 bottom7 vss sink_unit

* bit 6
Xota6 avdd vss vref_sink top6 drive6 pbias ota_sink_folded
Xbranch6 avdd vss en_b6 cal_sel cal_sel_b hold_vh drive6
+ gate_out6 pass_gate_out6 gate_cal6 pass_gate_cal6 isink cal top6 bottom6 vss_sense
+ sink_branch w_pass=128 pad=38.05 top_w=5 top_l=8 bottom_w=3 bottom_l=18
* sense resistor, 20 kOhm / 64, 8 units in parallel
Xunit6_0 top6 bottom6 vss sink_unit
Xunit6_1 top6 bottom6 vss sink_unit
Xunit6_2 top6 bottom6 vss sink_unit
Xunit6_3 top6 bottom6 vss sink_unit
Xunit6_4 top6 bottom6 vss sink_unit
Xunit6_5 top6 bottom6 vss sink_unit
Xunit6_6 top6 bottom6 vss sink_unit
Xunit6_7 top6 bottom6 vss sink_unit

* bit 5
Xota5 avdd vss vref_sink top5 drive5 pbias ota_sink_folded
Xbranch5 avdd vss en_b5 cal_sel cal_sel_b hold_vh drive5
+ gate_out5 pass_gate_out5 gate_cal5 pass_gate_cal5 isink cal top5 bottom5 vss_sense
+ sink_branch w_pass=64 pad=39.10 top_w=2.5 top_l=8 bottom_w=1.5 bottom_l=18
* sense resistor, 20 kOhm / 32, 4 units in parallel
Xunit5_0 top5 bottom5 vss sink_unit
Xunit5_1 top5 bottom5 vss sink_unit
Xunit5_2 top5 bottom5 vss sink_unit
Xunit5_3 top5 bottom5 vss sink_unit

* bit 4
* Bits 0 to 4 have the smaller, faster input pair, so their padding is
* larger to hold the MSB's unity-gain frequency.
Xota4 avdd vss vref_sink top4 drive4 pbias ota_sink w_in=80 l_in=2
Xbranch4 avdd vss en_b4 cal_sel cal_sel_b hold_vh drive4
+ gate_out4 pass_gate_out4 gate_cal4 pass_gate_cal4 isink cal top4 bottom4 vss_sense
+ sink_branch w_pass=32 pad=37.47 top_w=1.25 top_l=8 bottom_w=0.75 bottom_l=18
* sense resistor, 20 kOhm / 16, 2 units in parallel
Xunit4_0 top4 bottom4 vss sink_unit
Xunit4_1 top4 bottom4 vss sink_unit

* bit 3
Xota3 avdd vss vref_sink top3 drive3 pbias ota_sink w_in=80 l_in=2
Xbranch3 avdd vss en_b3 cal_sel cal_sel_b hold_vh drive3
+ gate_out3 pass_gate_out3 gate_cal3 pass_gate_cal3 isink cal top3 bottom3 vss_sense
+ sink_branch w_pass=16 pad=37.71 top_w=1 top_l=8 bottom_w=0.375 bottom_l=18
* sense resistor, 20 kOhm / 8, one unit
Xunit3_0 top3 bottom3 vss sink_unit

* bit 2
Xota2 avdd vss vref_sink top2 drive2 pbias ota_sink w_in=80 l_in=2
Xbranch2 avdd vss en_b2 cal_sel cal_sel_b hold_vh drive2
+ gate_out2 pass_gate_out2 gate_cal2 pass_gate_cal2 isink cal top2 bottom2 vss_sense
+ sink_branch w_pass=8 pad=37.83 top_w=1 top_l=8 bottom_w=0.3 bottom_l=28.8
* sense resistor, 20 kOhm / 4, 2 units in series
Xunit2_0 top2 sense2_1 vss sink_unit
Xunit2_1 sense2_1 bottom2 vss sink_unit

* bit 1
* Bits 0 and 1 have a quarter of the input pair. Their 10 and 20 kOhm sense nodes
* see the pair's gate capacitance, and their offset is a small fraction of an LSB.
Xota1 avdd vss vref_sink top1 drive1 pbias ota_sink w_in=20 l_in=2
Xbranch1 avdd vss en_b1 cal_sel cal_sel_b hold_vh drive1
+ gate_out1 pass_gate_out1 gate_cal1 pass_gate_cal1 isink cal top1 bottom1 vss_sense
+ sink_branch w_pass=4 pad=37.89 top_w=1 top_l=8 bottom_w=0.3 bottom_l=57.6
* sense resistor, 20 kOhm / 2, 4 units in series
Xunit1_0 top1 sense1_1 vss sink_unit
Xunit1_1 sense1_1 sense1_2 vss sink_unit
Xunit1_2 sense1_2 sense1_3 vss sink_unit
Xunit1_3 sense1_3 bottom1 vss sink_unit

* bit 0
Xota0 avdd vss vref_sink top0 drive0 pbias ota_sink w_in=20 l_in=2
Xbranch0 avdd vss en_b0 cal_sel cal_sel_b hold_vh drive0
+ gate_out0 pass_gate_out0 gate_cal0 pass_gate_cal0 isink cal top0 bottom0 vss_sense
+ sink_branch w_pass=2 pad=37.92 top_w=1 top_l=8 bottom_w=0.3 bottom_l=115.2
* sense resistor, 20 kOhm / 1, 8 units in series
Xunit0_0 top0 sense0_1 vss sink_unit
Xunit0_1 sense0_1 sense0_2 vss sink_unit
Xunit0_2 sense0_2 sense0_3 vss sink_unit
Xunit0_3 sense0_3 sense0_4 vss sink_unit
Xunit0_4 sense0_4 sense0_5 vss sink_unit
Xunit0_5 sense0_5 sense0_6 vss sink_unit
Xunit0_6 sense0_6 sense0_7 vss sink_unit
Xunit0_7 sense0_7 bottom0 vss sink_unit

.ends sink_array
