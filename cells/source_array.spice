* Source array, eight binary branches below vh

.subckt source_array vh vss vref_source nbias en0 en1 en2 en3 en4 en5 en6 en7
+ en_b0 en_b1 en_b2 en_b3 en_b4 en_b5 en_b6 en_b7 cal_sel cal_sel_b isrc cal

* Every branch holds its sense resistor at vref_source below vh with an OTA, and
* steers the OTA to the output pass gate (go) or the calibration pass gate (gc).
* The enable switch sits next to the OTA and the select switches next to the gates,
* so the node between them always reaches a gate and never floats.
* Straps are estimates: top and bottom 0.1 ohm x 2^(7-k), so every branch drops the
* same fraction of its 200 mV. Each pass gate goes through a short gate strap (Rgo, Rgc),
* which the loop-gain testbench opens with alter to break the loop at the pass gate.
* Pads to vh bring every gate node of bits 0 to 4 to about 1.56 pF, the MSB's gate plus
* its pad, so those loops share one bandwidth. Bits 5 to 7 carry the folded-cascode OTA,
* whose inner poles sit nearer the crossover, so their pads are 25% wider a side and
* their loops cross lower (44 deg of margin at tt before, 60 deg after).
* Bit 7's pads are widened further to 35 um. With ss devices and low capacitors its
* gate slewed fast enough that the wound-up mirror of its OTA carried it 9% past
* the final current before the loop took over.

* shared wiring
Cwire_isrc isrc vss 0.5p
Cwire_cal cal vss 0.5p
Cwire_ref vref_source vss 0.2p

* bit 0: 20 kohm, eight units in series
* Bits 0 and 1 use l=1: below w=8 the l=0.5 PMOS bin gives tens of percent of
* impact-ionisation drain current at 4 V, which bypasses the sense resistor.
Rtop0 vh top0 sky130_fd_pr__res_generic_m1 w=2 l=204.8
XR0a top0 r0a vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR0b r0a r0b vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR0c r0b r0c vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR0d r0c r0d vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR0e r0d r0e vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR0f r0e r0f vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR0g r0f r0g vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR0h r0g sense0 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
Rbot0 sense0 src0 sky130_fd_pr__res_generic_m1 w=2 l=204.8
Cwire_sense0 sense0 vss 20f
Xota0 vh vss vref_source sense0 amp0 nbias ota_source win=30 lin=2
XMen0 steer0 en_b0 amp0 vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMselo0 go0 cal_sel steer0 vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMselc0 gc0 cal_sel_b steer0 vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMco0 go0 en0 vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMcoc0 go0 cal_sel_b vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMcc0 gc0 en0 vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMccc0 gc0 cal_sel vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XCpo0 go0 vh sky130_fd_pr__cap_mim_m3_1 w=27.75 l=27.75
XCpc0 gc0 vh sky130_fd_pr__cap_mim_m3_1 w=27.75 l=27.75
Rgo0 go0 po0 sky130_fd_pr__res_generic_m1 w=1 l=1
Rgc0 gc0 pc0 sky130_fd_pr__res_generic_m1 w=1 l=1
XMpo0 isrc po0 src0 vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
XMpc0 cal pc0 src0 vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9

* bit 1: 10 kohm, four units in series
Rtop1 vh top1 sky130_fd_pr__res_generic_m1 w=2 l=102.4
XR1a top1 r1a vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR1b r1a r1b vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR1c r1b r1c vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR1d r1c sense1 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
Rbot1 sense1 src1 sky130_fd_pr__res_generic_m1 w=2 l=102.4
Cwire_sense1 sense1 vss 20f
Xota1 vh vss vref_source sense1 amp1 nbias ota_source win=30 lin=2
XMen1 steer1 en_b1 amp1 vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMselo1 go1 cal_sel steer1 vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMselc1 gc1 cal_sel_b steer1 vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMco1 go1 en1 vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMcoc1 go1 cal_sel_b vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMcc1 gc1 en1 vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMccc1 gc1 cal_sel vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XCpo1 go1 vh sky130_fd_pr__cap_mim_m3_1 w=27.72 l=27.72
XCpc1 gc1 vh sky130_fd_pr__cap_mim_m3_1 w=27.72 l=27.72
Rgo1 go1 po1 sky130_fd_pr__res_generic_m1 w=1 l=1
Rgc1 gc1 pc1 sky130_fd_pr__res_generic_m1 w=1 l=1
XMpo1 isrc po1 src1 vh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17
XMpc1 cal pc1 src1 vh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17

* bit 2: 5 kohm, two units in series
Rtop2 vh top2 sky130_fd_pr__res_generic_m1 w=2 l=51.2
XR2a top2 r2a vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR2b r2a sense2 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
Rbot2 sense2 src2 sky130_fd_pr__res_generic_m1 w=2 l=51.2
Cwire_sense2 sense2 vss 20f
Xota2 vh vss vref_source sense2 amp2 nbias ota_source win=30 lin=2
XMen2 steer2 en_b2 amp2 vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMselo2 go2 cal_sel steer2 vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMselc2 gc2 cal_sel_b steer2 vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMco2 go2 en2 vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMcoc2 go2 cal_sel_b vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMcc2 gc2 en2 vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMccc2 gc2 cal_sel vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XCpo2 go2 vh sky130_fd_pr__cap_mim_m3_1 w=27.68 l=27.68
XCpc2 gc2 vh sky130_fd_pr__cap_mim_m3_1 w=27.68 l=27.68
Rgo2 go2 po2 sky130_fd_pr__res_generic_m1 w=1 l=1
Rgc2 gc2 pc2 sky130_fd_pr__res_generic_m1 w=1 l=1
XMpo2 isrc po2 src2 vh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
XMpc2 cal pc2 src2 vh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17

* bit 3: 2.5 kohm, one unit
Rtop3 vh top3 sky130_fd_pr__res_generic_m1 w=2 l=25.6
XR3a top3 sense3 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
Rbot3 sense3 src3 sky130_fd_pr__res_generic_m1 w=2 l=25.6
Cwire_sense3 sense3 vss 20f
Xota3 vh vss vref_source sense3 amp3 nbias ota_source win=30 lin=2
XMen3 steer3 en_b3 amp3 vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMselo3 go3 cal_sel steer3 vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMselc3 gc3 cal_sel_b steer3 vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMco3 go3 en3 vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMcoc3 go3 cal_sel_b vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMcc3 gc3 en3 vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMccc3 gc3 cal_sel vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XCpo3 go3 vh sky130_fd_pr__cap_mim_m3_1 w=27.59 l=27.59
XCpc3 gc3 vh sky130_fd_pr__cap_mim_m3_1 w=27.59 l=27.59
Rgo3 go3 po3 sky130_fd_pr__res_generic_m1 w=1 l=1
Rgc3 gc3 pc3 sky130_fd_pr__res_generic_m1 w=1 l=1
XMpo3 isrc po3 src3 vh sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=8 as=8 pd=33 ps=33
XMpc3 cal pc3 src3 vh sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=8 as=8 pd=33 ps=33

* bit 4: 1.25 kohm, two units in parallel
Rtop4 vh top4 sky130_fd_pr__res_generic_m1 w=2 l=12.8
XR4a top4 sense4 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR4b top4 sense4 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
Rbot4 sense4 src4 sky130_fd_pr__res_generic_m1 w=2 l=12.8
Cwire_sense4 sense4 vss 30f
Xota4 vh vss vref_source sense4 amp4 nbias ota_source win=30 lin=2
XMen4 steer4 en_b4 amp4 vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMselo4 go4 cal_sel steer4 vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMselc4 gc4 cal_sel_b steer4 vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMco4 go4 en4 vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMcoc4 go4 cal_sel_b vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMcc4 gc4 en4 vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMccc4 gc4 cal_sel vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XCpo4 go4 vh sky130_fd_pr__cap_mim_m3_1 w=27.41 l=27.41
XCpc4 gc4 vh sky130_fd_pr__cap_mim_m3_1 w=27.41 l=27.41
Rgo4 go4 po4 sky130_fd_pr__res_generic_m1 w=1 l=1
Rgc4 gc4 pc4 sky130_fd_pr__res_generic_m1 w=1 l=1
XMpo4 isrc po4 src4 vh sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 ad=16 as=16 pd=65 ps=65
XMpc4 cal pc4 src4 vh sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 ad=16 as=16 pd=65 ps=65

* bit 5: 625 ohm, four units in parallel
Rtop5 vh top5 sky130_fd_pr__res_generic_m1 w=2 l=6.4
XR5a top5 sense5 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR5b top5 sense5 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR5c top5 sense5 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR5d top5 sense5 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
Rbot5 sense5 src5 sky130_fd_pr__res_generic_m1 w=2 l=6.4
Cwire_sense5 sense5 vss 40f
* Bits 5 to 7 use the folded-cascode OTA for offset; the symmetrical OTA with
* 1500 um2 inputs had only 34 deg of phase margin.
Xota5 vh vss vref_source sense5 amp5 nbias ota_source_folded
XMen5 steer5 en_b5 amp5 vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMselo5 go5 cal_sel steer5 vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMselc5 gc5 cal_sel_b steer5 vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMco5 go5 en5 vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMcoc5 go5 cal_sel_b vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMcc5 gc5 en5 vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMccc5 gc5 cal_sel vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XCpo5 go5 vh sky130_fd_pr__cap_mim_m3_1 w=33.83 l=33.83
XCpc5 gc5 vh sky130_fd_pr__cap_mim_m3_1 w=33.83 l=33.83
Rgo5 go5 po5 sky130_fd_pr__res_generic_m1 w=1 l=1
Rgc5 gc5 pc5 sky130_fd_pr__res_generic_m1 w=1 l=1
XMpo5 isrc po5 src5 vh sky130_fd_pr__pfet_g5v0d10v5 w=64 l=0.5 ad=32 as=32 pd=129 ps=129
XMpc5 cal pc5 src5 vh sky130_fd_pr__pfet_g5v0d10v5 w=64 l=0.5 ad=32 as=32 pd=129 ps=129

* bit 6: 312.5 ohm, eight units in parallel
Rtop6 vh top6 sky130_fd_pr__res_generic_m1 w=2 l=3.2
XR6a top6 sense6 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR6b top6 sense6 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR6c top6 sense6 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR6d top6 sense6 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR6e top6 sense6 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR6f top6 sense6 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR6g top6 sense6 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR6h top6 sense6 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
Rbot6 sense6 src6 sky130_fd_pr__res_generic_m1 w=2 l=3.2
Cwire_sense6 sense6 vss 60f
Xota6 vh vss vref_source sense6 amp6 nbias ota_source_folded
XMen6 steer6 en_b6 amp6 vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMselo6 go6 cal_sel steer6 vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMselc6 gc6 cal_sel_b steer6 vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMco6 go6 en6 vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMcoc6 go6 cal_sel_b vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMcc6 gc6 en6 vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMccc6 gc6 cal_sel vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XCpo6 go6 vh sky130_fd_pr__cap_mim_m3_1 w=32.94 l=32.94
XCpc6 gc6 vh sky130_fd_pr__cap_mim_m3_1 w=32.94 l=32.94
Rgo6 go6 po6 sky130_fd_pr__res_generic_m1 w=1 l=1
Rgc6 gc6 pc6 sky130_fd_pr__res_generic_m1 w=1 l=1
XMpo6 isrc po6 src6 vh sky130_fd_pr__pfet_g5v0d10v5 w=128 l=0.5 ad=64 as=64 pd=257 ps=257
XMpc6 cal pc6 src6 vh sky130_fd_pr__pfet_g5v0d10v5 w=128 l=0.5 ad=64 as=64 pd=257 ps=257

* bit 7: 156 ohm, sixteen units in parallel
Rtop7 vh top7 sky130_fd_pr__res_generic_m1 w=2 l=1.6
XR7a top7 sense7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR7b top7 sense7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR7c top7 sense7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR7d top7 sense7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR7e top7 sense7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR7f top7 sense7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR7g top7 sense7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR7h top7 sense7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR7i top7 sense7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR7j top7 sense7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR7k top7 sense7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR7l top7 sense7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR7m top7 sense7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR7n top7 sense7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR7o top7 sense7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XR7p top7 sense7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
Rbot7 sense7 src7 sky130_fd_pr__res_generic_m1 w=2 l=1.6
Cwire_sense7 sense7 vss 100f
Xota7 vh vss vref_source sense7 amp7 nbias ota_source_folded
XMen7 steer7 en_b7 amp7 vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMselo7 go7 cal_sel steer7 vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMselc7 gc7 cal_sel_b steer7 vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMco7 go7 en7 vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMcoc7 go7 cal_sel_b vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMcc7 gc7 en7 vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMccc7 gc7 cal_sel vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XCpo7 go7 vh sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCpc7 gc7 vh sky130_fd_pr__cap_mim_m3_1 w=35 l=35
Rgo7 go7 po7 sky130_fd_pr__res_generic_m1 w=1 l=1
Rgc7 gc7 pc7 sky130_fd_pr__res_generic_m1 w=1 l=1
XMpo7 isrc po7 src7 vh sky130_fd_pr__pfet_g5v0d10v5 w=256 l=0.5 ad=128 as=128 pd=513 ps=513
XMpc7 cal pc7 src7 vh sky130_fd_pr__pfet_g5v0d10v5 w=256 l=0.5 ad=128 as=128 pd=513 ps=513

.ends source_array
