* Bias reference

.subckt reference avdd vh vss vss_sense iref trim0 trim1 trim2 trim3 trim4 trim5
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 vref_sink vref_source pbias nbias ihalf

* input device on the fixed string
* Iref itself flows through the string, so string_top follows Iref and the unit. The gate
* is tied above the cascode, so the input and the source copy see one drain voltage.
XMinput_cascode iref cascode input_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=8 as=8 pd=33 ps=33
* 256 um2 and 200 mV of degeneration: 0.2% copy sigma
XMinput input_drain iref string_top vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=16 ad=8 as=8 pd=33 ps=33

* iref clamp, three diodes in series
* The input cascode takes its gate from avdd, so while avdd is missing nothing sinks Iref
* and the pin ran away until the transient failed. The stack conducts only above about
* 2.4 V, twice the pin's working level.
XMclamp_iref1 iref iref clamp1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XMclamp_iref2 clamp1 clamp1 clamp2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XMclamp_iref3 clamp2 clamp2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3

* fixed string, eight sense units
XRstring0 string_top string1 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRstring1 string1 string2 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRstring2 string2 string3 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRstring3 string3 string4 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRstring4 string4 string5 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRstring5 string5 string6 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRstring6 string6 string7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRstring7 string7 vss_sense vss sky130_fd_pr__res_high_po w=2.85 l=20.58

* source copy of Iref, sunk from the trimmed string
* One degenerated NMOS copy replaces the old NMOS, PMOS and NMOS chain.
XMsource_copy copy_drain iref source_top vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=16 ad=8 as=8 pd=33 ps=33
* Isolated p-well tied to the source: with the body on vss, 4 to 5 V across this device sent
* 0.27 uA of drain-body current past the copy at ff_hot (+2.7%). Now it returns through the copy.
XMsource_cascode tail cascode copy_drain copy_drain sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=8 as=8 pd=33 ps=33
XRsource0 source_top source1 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsource1 source1 source2 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsource2 source2 source3 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsource3 source3 source4 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsource4 source4 source5 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsource5 source5 source6 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsource6 source6 source7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRsource7 source7 vss vss sky130_fd_pr__res_high_po w=2.85 l=20.58

* bias copy of Iref on its own string, same current density as the input
XMcopy pbias iref copy_top vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 ad=4 as=4 pd=17 ps=17
XRcopy0 copy_top copy1 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRcopy1 copy1 copy2 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRcopy2 copy2 copy3 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRcopy3 copy3 copy4 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRcopy4 copy4 copy5 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRcopy5 copy5 copy6 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRcopy6 copy6 copy7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRcopy7 copy7 vss vss sky130_fd_pr__res_high_po w=2.85 l=20.58

* PMOS bias, 10 uA per 8 um at l=4
XMpbias pbias pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17

* NMOS bias with a stacked cascode diode
* The cascode node also biases the precision cascodes, about 0.4 V above their drains' needs.
XMpcopy cascode pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
XMcascode_diode cascode cascode nbias vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=8 as=8 pd=33 ps=33
XMnbias_diode nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17

* half-step current, 3.2 uA, degenerated copy of Iref
* 0.32 of the input device's width on 25 units keeps its current density and its 200 mV,
* so the ratio no longer rests on a narrow device's threshold (2.9 uA before).
* isolated p-well tied to the source, as the source cascode
XMhalf_cascode ihalf cascode half_drain half_drain sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=8 as=8 pd=33 ps=33
XMhalf half_drain iref half_top vss sky130_fd_pr__nfet_g5v0d10v5 w=5.12 l=16 ad=2.56 as=2.56 pd=11.24 ps=11.24
XRhalf0 half_top half1 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRhalf1 half1 half2 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRhalf2 half2 half3 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRhalf3 half3 half4 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRhalf4 half4 half5 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRhalf5 half5 half6 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRhalf6 half6 half7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRhalf7 half7 half8 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRhalf8 half8 half9 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRhalf9 half9 half10 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRhalf10 half10 half11 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRhalf11 half11 half12 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRhalf12 half12 half13 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRhalf13 half13 half14 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRhalf14 half14 half15 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRhalf15 half15 half16 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRhalf16 half16 half17 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRhalf17 half17 half18 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRhalf18 half18 half19 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRhalf19 half19 half20 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRhalf20 half20 half21 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRhalf21 half21 half22 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRhalf22 half22 half23 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRhalf23 half23 half24 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRhalf24 half24 vss vss sky130_fd_pr__res_high_po w=2.85 l=20.58

* trimmed string from vh
Xtrim vh vss tail trim0 trim1 trim2 trim3 trim4 trim5 trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 trim_tap trim_string

* buffers to the branch OTAs
* The OTAs' input pairs kick their reference at every on edge, so neither tap drives them directly.
Xbuffer avdd vss string_top vref_sink pbias vref_buffer
Xfollower vh vss trim_tap vref_source nbias vref_follower

* decoupling
XCstring string_top vss_sense sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCpbias pbias avdd sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCnbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCcascode cascode vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends reference
