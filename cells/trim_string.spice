* Trimmed source reference string, written by scripts/gen_trim_string.py

.subckt trim_string vh vss tail trim0 trim1 trim2 trim3 trim4 trim5
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 vref_source

* The reference sinks 10 uA from tail, so every 50 ohm step is 0.5 mV (0.25% of 200 mV).
* Tap n sits 18.4 kohm + n x 50 ohm below vh. Seven 2.5 kohm units, the sense resistors'
* own unit, make most of the fixed part, so the source reference tracks the sense resistors.

* fixed part, 17.5 kohm of units
XRunit0 vh unit1 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRunit1 unit1 unit2 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRunit2 unit2 unit3 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRunit3 unit3 unit4 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRunit4 unit4 unit5 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRunit5 unit5 unit6 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRunit6 unit6 fine0 vss sky130_fd_pr__res_high_po w=2.85 l=20.58

* fixed part, 900 ohm of steps
* Each step is two 5.73 um wide segments of the kit's minimum length, 0.50 um, in
* parallel, about 101 ohm each and 50.6 ohm a step at tt. A 50 ohm segment of this
* poly would be shorter than the kit allows. Each step is mostly head resistance, about
* 58% in the kit's model, whose temperature coefficient has the opposite sign to the
* body's. The model gives the heads none, so simulation shows the body's drift alone.
XRfine0a fine0 fine1 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine0b fine0 fine1 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine1a fine1 fine2 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine1b fine1 fine2 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine2a fine2 fine3 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine2b fine2 fine3 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine3a fine3 fine4 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine3b fine3 fine4 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine4a fine4 fine5 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine4b fine4 fine5 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine5a fine5 fine6 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine5b fine5 fine6 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine6a fine6 fine7 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine6b fine6 fine7 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine7a fine7 fine8 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine7b fine7 fine8 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine8a fine8 fine9 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine8b fine8 fine9 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine9a fine9 fine10 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine9b fine9 fine10 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine10a fine10 fine11 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine10b fine10 fine11 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine11a fine11 fine12 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine11b fine11 fine12 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine12a fine12 fine13 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine12b fine12 fine13 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine13a fine13 fine14 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine13b fine13 fine14 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine14a fine14 fine15 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine14b fine14 fine15 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine15a fine15 fine16 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine15b fine15 fine16 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine16a fine16 fine17 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine16b fine16 fine17 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine17a fine17 tap0 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRfine17b fine17 tap0 vss sky130_fd_pr__res_high_po w=5.73 l=0.50

* tap steps, tap63 is tail
XRstep0a tap0 tap1 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep0b tap0 tap1 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep1a tap1 tap2 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep1b tap1 tap2 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep2a tap2 tap3 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep2b tap2 tap3 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep3a tap3 tap4 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep3b tap3 tap4 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep4a tap4 tap5 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep4b tap4 tap5 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep5a tap5 tap6 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep5b tap5 tap6 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep6a tap6 tap7 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep6b tap6 tap7 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep7a tap7 tap8 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep7b tap7 tap8 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep8a tap8 tap9 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep8b tap8 tap9 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep9a tap9 tap10 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep9b tap9 tap10 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep10a tap10 tap11 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep10b tap10 tap11 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep11a tap11 tap12 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep11b tap11 tap12 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep12a tap12 tap13 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep12b tap12 tap13 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep13a tap13 tap14 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep13b tap13 tap14 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep14a tap14 tap15 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep14b tap14 tap15 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep15a tap15 tap16 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep15b tap15 tap16 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep16a tap16 tap17 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep16b tap16 tap17 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep17a tap17 tap18 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep17b tap17 tap18 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep18a tap18 tap19 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep18b tap18 tap19 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep19a tap19 tap20 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep19b tap19 tap20 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep20a tap20 tap21 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep20b tap20 tap21 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep21a tap21 tap22 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep21b tap21 tap22 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep22a tap22 tap23 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep22b tap22 tap23 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep23a tap23 tap24 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep23b tap23 tap24 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep24a tap24 tap25 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep24b tap24 tap25 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep25a tap25 tap26 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep25b tap25 tap26 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep26a tap26 tap27 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep26b tap26 tap27 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep27a tap27 tap28 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep27b tap27 tap28 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep28a tap28 tap29 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep28b tap28 tap29 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep29a tap29 tap30 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep29b tap29 tap30 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep30a tap30 tap31 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep30b tap30 tap31 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep31a tap31 tap32 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep31b tap31 tap32 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep32a tap32 tap33 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep32b tap32 tap33 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep33a tap33 tap34 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep33b tap33 tap34 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep34a tap34 tap35 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep34b tap34 tap35 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep35a tap35 tap36 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep35b tap35 tap36 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep36a tap36 tap37 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep36b tap36 tap37 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep37a tap37 tap38 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep37b tap37 tap38 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep38a tap38 tap39 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep38b tap38 tap39 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep39a tap39 tap40 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep39b tap39 tap40 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep40a tap40 tap41 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep40b tap40 tap41 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep41a tap41 tap42 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep41b tap41 tap42 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep42a tap42 tap43 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep42b tap42 tap43 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep43a tap43 tap44 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep43b tap43 tap44 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep44a tap44 tap45 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep44b tap44 tap45 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep45a tap45 tap46 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep45b tap45 tap46 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep46a tap46 tap47 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep46b tap46 tap47 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep47a tap47 tap48 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep47b tap47 tap48 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep48a tap48 tap49 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep48b tap48 tap49 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep49a tap49 tap50 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep49b tap49 tap50 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep50a tap50 tap51 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep50b tap50 tap51 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep51a tap51 tap52 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep51b tap51 tap52 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep52a tap52 tap53 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep52b tap52 tap53 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep53a tap53 tap54 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep53b tap53 tap54 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep54a tap54 tap55 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep54b tap54 tap55 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep55a tap55 tap56 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep55b tap55 tap56 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep56a tap56 tap57 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep56b tap56 tap57 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep57a tap57 tap58 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep57b tap57 tap58 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep58a tap58 tap59 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep58b tap58 tap59 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep59a tap59 tap60 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep59b tap59 tap60 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep60a tap60 tap61 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep60b tap60 tap61 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep61a tap61 tap62 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep61b tap61 tap62 vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep62a tap62 tail vss sky130_fd_pr__res_high_po w=5.73 l=0.50
XRstep62b tap62 tail vss sky130_fd_pr__res_high_po w=5.73 l=0.50

* tap tree, one level per trim bit, bit 0 nearest the string
* PMOS with the gate at 0 V and the channel above 4 V, so every level has over 2 V of drive

* level 0
XMt0_0e sel0_0 trim0 tap0 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_0o sel0_0 trim_b0 tap1 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_1e sel0_1 trim0 tap2 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_1o sel0_1 trim_b0 tap3 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_2e sel0_2 trim0 tap4 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_2o sel0_2 trim_b0 tap5 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_3e sel0_3 trim0 tap6 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_3o sel0_3 trim_b0 tap7 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_4e sel0_4 trim0 tap8 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_4o sel0_4 trim_b0 tap9 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_5e sel0_5 trim0 tap10 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_5o sel0_5 trim_b0 tap11 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_6e sel0_6 trim0 tap12 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_6o sel0_6 trim_b0 tap13 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_7e sel0_7 trim0 tap14 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_7o sel0_7 trim_b0 tap15 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_8e sel0_8 trim0 tap16 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_8o sel0_8 trim_b0 tap17 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_9e sel0_9 trim0 tap18 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_9o sel0_9 trim_b0 tap19 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_10e sel0_10 trim0 tap20 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_10o sel0_10 trim_b0 tap21 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_11e sel0_11 trim0 tap22 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_11o sel0_11 trim_b0 tap23 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_12e sel0_12 trim0 tap24 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_12o sel0_12 trim_b0 tap25 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_13e sel0_13 trim0 tap26 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_13o sel0_13 trim_b0 tap27 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_14e sel0_14 trim0 tap28 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_14o sel0_14 trim_b0 tap29 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_15e sel0_15 trim0 tap30 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_15o sel0_15 trim_b0 tap31 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_16e sel0_16 trim0 tap32 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_16o sel0_16 trim_b0 tap33 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_17e sel0_17 trim0 tap34 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_17o sel0_17 trim_b0 tap35 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_18e sel0_18 trim0 tap36 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_18o sel0_18 trim_b0 tap37 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_19e sel0_19 trim0 tap38 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_19o sel0_19 trim_b0 tap39 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_20e sel0_20 trim0 tap40 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_20o sel0_20 trim_b0 tap41 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_21e sel0_21 trim0 tap42 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_21o sel0_21 trim_b0 tap43 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_22e sel0_22 trim0 tap44 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_22o sel0_22 trim_b0 tap45 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_23e sel0_23 trim0 tap46 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_23o sel0_23 trim_b0 tap47 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_24e sel0_24 trim0 tap48 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_24o sel0_24 trim_b0 tap49 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_25e sel0_25 trim0 tap50 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_25o sel0_25 trim_b0 tap51 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_26e sel0_26 trim0 tap52 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_26o sel0_26 trim_b0 tap53 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_27e sel0_27 trim0 tap54 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_27o sel0_27 trim_b0 tap55 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_28e sel0_28 trim0 tap56 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_28o sel0_28 trim_b0 tap57 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_29e sel0_29 trim0 tap58 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_29o sel0_29 trim_b0 tap59 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_30e sel0_30 trim0 tap60 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_30o sel0_30 trim_b0 tap61 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_31e sel0_31 trim0 tap62 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt0_31o sel0_31 trim_b0 tail vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* level 1
XMt1_0e sel1_0 trim1 sel0_0 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt1_0o sel1_0 trim_b1 sel0_1 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt1_1e sel1_1 trim1 sel0_2 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt1_1o sel1_1 trim_b1 sel0_3 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt1_2e sel1_2 trim1 sel0_4 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt1_2o sel1_2 trim_b1 sel0_5 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt1_3e sel1_3 trim1 sel0_6 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt1_3o sel1_3 trim_b1 sel0_7 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt1_4e sel1_4 trim1 sel0_8 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt1_4o sel1_4 trim_b1 sel0_9 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt1_5e sel1_5 trim1 sel0_10 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt1_5o sel1_5 trim_b1 sel0_11 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt1_6e sel1_6 trim1 sel0_12 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt1_6o sel1_6 trim_b1 sel0_13 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt1_7e sel1_7 trim1 sel0_14 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt1_7o sel1_7 trim_b1 sel0_15 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt1_8e sel1_8 trim1 sel0_16 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt1_8o sel1_8 trim_b1 sel0_17 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt1_9e sel1_9 trim1 sel0_18 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt1_9o sel1_9 trim_b1 sel0_19 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt1_10e sel1_10 trim1 sel0_20 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt1_10o sel1_10 trim_b1 sel0_21 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt1_11e sel1_11 trim1 sel0_22 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt1_11o sel1_11 trim_b1 sel0_23 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt1_12e sel1_12 trim1 sel0_24 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt1_12o sel1_12 trim_b1 sel0_25 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt1_13e sel1_13 trim1 sel0_26 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt1_13o sel1_13 trim_b1 sel0_27 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt1_14e sel1_14 trim1 sel0_28 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt1_14o sel1_14 trim_b1 sel0_29 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt1_15e sel1_15 trim1 sel0_30 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt1_15o sel1_15 trim_b1 sel0_31 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* level 2
XMt2_0e sel2_0 trim2 sel1_0 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt2_0o sel2_0 trim_b2 sel1_1 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt2_1e sel2_1 trim2 sel1_2 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt2_1o sel2_1 trim_b2 sel1_3 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt2_2e sel2_2 trim2 sel1_4 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt2_2o sel2_2 trim_b2 sel1_5 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt2_3e sel2_3 trim2 sel1_6 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt2_3o sel2_3 trim_b2 sel1_7 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt2_4e sel2_4 trim2 sel1_8 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt2_4o sel2_4 trim_b2 sel1_9 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt2_5e sel2_5 trim2 sel1_10 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt2_5o sel2_5 trim_b2 sel1_11 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt2_6e sel2_6 trim2 sel1_12 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt2_6o sel2_6 trim_b2 sel1_13 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt2_7e sel2_7 trim2 sel1_14 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt2_7o sel2_7 trim_b2 sel1_15 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* level 3
XMt3_0e sel3_0 trim3 sel2_0 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt3_0o sel3_0 trim_b3 sel2_1 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt3_1e sel3_1 trim3 sel2_2 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt3_1o sel3_1 trim_b3 sel2_3 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt3_2e sel3_2 trim3 sel2_4 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt3_2o sel3_2 trim_b3 sel2_5 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt3_3e sel3_3 trim3 sel2_6 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt3_3o sel3_3 trim_b3 sel2_7 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* level 4
XMt4_0e sel4_0 trim4 sel3_0 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt4_0o sel4_0 trim_b4 sel3_1 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt4_1e sel4_1 trim4 sel3_2 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt4_1o sel4_1 trim_b4 sel3_3 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* level 5
XMt5_0e vref_source trim5 sel4_0 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMt5_0o vref_source trim_b5 sel4_1 vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* decoupling to vh, 20 pF
* Referenced to vh because vref_source must follow vh. With the tap tree's ~10 kohm it
* settles a 16-code trial in well under a microsecond. The follower after it drives the
* source OTAs, so their input kick does not reach this node.
XCdec0 vref_source vh sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCdec1 vref_source vh sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCdec2 vref_source vh sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCdec3 vref_source vh sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends trim_string
