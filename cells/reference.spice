* Bias reference

.subckt reference avdd vh vss iref trim0 trim1 trim2 trim3 trim4 trim5
+ trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 vref_sink vref_source pbias nbias ihalf

* Iref itself flows through the string, so vref_sink follows Iref and the unit
* and nothing else. The input diode stands on the string top.
XMinput iref iref vref_sink vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17

* fixed string, eight sense units
XRstring0 vref_sink string1 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRstring1 string1 string2 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRstring2 string2 string3 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRstring3 string3 string4 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRstring4 string4 string5 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRstring5 string5 string6 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRstring6 string6 string7 vss sky130_fd_pr__res_high_po w=2.85 l=20.58
XRstring7 string7 vss vss sky130_fd_pr__res_high_po w=2.85 l=20.58

* copy of Iref on a matched string, source degenerated like the input diode
XMcopy pbias iref copy_top vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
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

* NMOS bias with a stacked cascode diode, so every NMOS copy sees the diode's Vds.
* The cascodes are short and wide to leave the PMOS copy in saturation at ss_cold.
XMpcopy cascode pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
XMcascode_diode cascode cascode nbias vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=8 as=8 pd=33 ps=33
XMnbias_diode nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17

* half-step current, 3.2 uA (0.32 of Iref)
XMhalf_cascode ihalf cascode half_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=5.12 l=1 ad=2.56 as=2.56 pd=11.24 ps=11.24
XMhalf half_mid nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.56 l=4 ad=1.28 as=1.28 pd=6.12 ps=6.12

* 1:1 copy of Iref sunk from the trimmed string
XMtail_cascode tail cascode tail_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=8 as=8 pd=33 ps=33
XMtail tail_mid nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17

* trimmed string from vh
Xtrim vh vss tail trim0 trim1 trim2 trim3 trim4 trim5 trim_b0 trim_b1 trim_b2 trim_b3 trim_b4 trim_b5 vref_source trim_string

* decoupling
XCvref vref_sink vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XCpbias pbias avdd sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCnbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCcascode cascode vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

.ends reference
