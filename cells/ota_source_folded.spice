* Source folded-cascode OTA

* Used in bits 5 to 7, the mirror image of ota_sink_folded. The input pair and
* the PMOS current sources set the offset and are large; only the small NMOS
* mirror carries signal at its gate. inp takes vref_source, inn the sense node;
* out falls when inn > inp.
.subckt ota_source_folded vh vss inp inn out nbias
+ w_in=150 l_in=10 w_src=40 w_mirror=2 l_mirror=12

* tail, 10 uA, a 1:1 copy of the reference's nbias diode
XMtail tail nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17

* input pair, 1500 um2 each for 0.3 mV of pair offset
XMin_p fold_l inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w={w_in} l={l_in} ad={0.5*w_in} as={0.5*w_in} pd={2*(w_in+0.5)} ps={2*(w_in+0.5)}
XMin_n fold_r inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w={w_in} l={l_in} ad={0.5*w_in} as={0.5*w_in} pd={2*(w_in+0.5)} ps={2*(w_in+0.5)}

* current sources, about 7 uA; three l=20 devices in series (the kit's longest bin),
* so their gm and offset share stay small
XMsrc_l1 fold_l psrc src_l1 vh sky130_fd_pr__pfet_g5v0d10v5 w={w_src} l=20 ad={0.5*w_src} as={0.5*w_src} pd={2*(w_src+0.5)} ps={2*(w_src+0.5)}
XMsrc_l2 src_l1 psrc src_l2 vh sky130_fd_pr__pfet_g5v0d10v5 w={w_src} l=20 ad={0.5*w_src} as={0.5*w_src} pd={2*(w_src+0.5)} ps={2*(w_src+0.5)}
XMsrc_l3 src_l2 psrc vh vh sky130_fd_pr__pfet_g5v0d10v5 w={w_src} l=20 ad={0.5*w_src} as={0.5*w_src} pd={2*(w_src+0.5)} ps={2*(w_src+0.5)}
XMsrc_r1 fold_r psrc src_r1 vh sky130_fd_pr__pfet_g5v0d10v5 w={w_src} l=20 ad={0.5*w_src} as={0.5*w_src} pd={2*(w_src+0.5)} ps={2*(w_src+0.5)}
XMsrc_r2 src_r1 psrc src_r2 vh sky130_fd_pr__pfet_g5v0d10v5 w={w_src} l=20 ad={0.5*w_src} as={0.5*w_src} pd={2*(w_src+0.5)} ps={2*(w_src+0.5)}
XMsrc_r3 src_r2 psrc vh vh sky130_fd_pr__pfet_g5v0d10v5 w={w_src} l=20 ad={0.5*w_src} as={0.5*w_src} pd={2*(w_src+0.5)} ps={2*(w_src+0.5)}

* fold clamps
* While the branch is off, inn sits at vh and one input takes the whole tail,
* more than its source. A copy of the cascode (det) cuts off once its fold winds
* down, and its sink then turns the clamp on until the fold is back. The copy
* shares vcp, so the release tracks the fold level over corners.
XMdet_l fold_l vcp det_l vh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17
XMdet_r fold_r vcp det_r vh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17

* detector sinks, about 0.12 uA, long for small mismatch
XMsink_l1 det_l nbias sink_l vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.5 as=0.5 pd=3 ps=3
XMsink_l2 sink_l nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.5 as=0.5 pd=3 ps=3
XMsink_r1 det_r nbias sink_r vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.5 as=0.5 pd=3 ps=3
XMsink_r2 sink_r nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=16 ad=0.5 as=0.5 pd=3 ps=3

* clamps, long so they leak below 30 nA at ff_hot, where the fold sits only 0.9 V below vh
XMclamp_l fold_l det_l vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.5 as=0.5 pd=3 ps=3
XMclamp_r fold_r det_r vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.5 as=0.5 pd=3 ps=3

* mirror clamp
* With the left input off, the left cascode pushes the whole source current into
* the mirror; the clamp takes it instead once the mirror gate rises about
* 0.5 V, so the left cascode and its fold stay in saturation.
XMclamp_mirror vss vss mirror vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1 as=1 pd=5 ps=5

* PMOS cascodes
XMcas_l mirror vcp fold_l vh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17
XMcas_r out vcp fold_r vh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=4 as=4 pd=17 ps=17

* NMOS mirror with wide-swing cascodes; small, because its gate is a signal node
XMmir_l mir_l mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w={w_mirror} l={l_mirror} ad={0.5*w_mirror} as={0.5*w_mirror} pd={2*(w_mirror+0.5)} ps={2*(w_mirror+0.5)}
XMmir_r mir_r mirror vss vss sky130_fd_pr__nfet_g5v0d10v5 w={w_mirror} l={l_mirror} ad={0.5*w_mirror} as={0.5*w_mirror} pd={2*(w_mirror+0.5)} ps={2*(w_mirror+0.5)}
XMncas_l mirror vcn mir_l vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
XMncas_r out vcn mir_r vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9

* source bias, 2.2 uA from a stack of the sources' length
XMbias_src psrc nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMdiode_src1 psrc psrc diode_src1 vh sky130_fd_pr__pfet_g5v0d10v5 w={w_src*2/6.5} l=20 ad={w_src/6.5} as={w_src/6.5} pd={2*(w_src*2/6.5+0.5)} ps={2*(w_src*2/6.5+0.5)}
XMdiode_src2 diode_src1 psrc diode_src2 vh sky130_fd_pr__pfet_g5v0d10v5 w={w_src*2/6.5} l=20 ad={w_src/6.5} as={w_src/6.5} pd={2*(w_src*2/6.5+0.5)} ps={2*(w_src*2/6.5+0.5)}
XMdiode_src3 diode_src2 psrc vh vh sky130_fd_pr__pfet_g5v0d10v5 w={w_src*2/6.5} l=20 ad={w_src/6.5} as={w_src/6.5} pd={2*(w_src*2/6.5+0.5)} ps={2*(w_src*2/6.5+0.5)}

* PMOS cascode bias, 1 uA from a long diode; folds sit about 0.8 V below vh
XMbias_vcp vcp nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=4 ad=0.4 as=0.4 pd=2.6 ps=2.6
XMdiode_vcp vcp vcp vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3

* NMOS cascode bias, 1 uA into a long diode, copied off the source bias
XMdiode_vcn vcn vcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=15 ad=0.5 as=0.5 pd=3 ps=3
XMbias_vcn1 vcn psrc bias_vcn1 vh sky130_fd_pr__pfet_g5v0d10v5 w={w_src/6.5} l=20 ad={0.5*w_src/6.5} as={0.5*w_src/6.5} pd={2*(w_src/6.5+0.5)} ps={2*(w_src/6.5+0.5)}
XMbias_vcn2 bias_vcn1 psrc bias_vcn2 vh sky130_fd_pr__pfet_g5v0d10v5 w={w_src/6.5} l=20 ad={0.5*w_src/6.5} as={0.5*w_src/6.5} pd={2*(w_src/6.5+0.5)} ps={2*(w_src/6.5+0.5)}
XMbias_vcn3 bias_vcn2 psrc vh vh sky130_fd_pr__pfet_g5v0d10v5 w={w_src/6.5} l=20 ad={0.5*w_src/6.5} as={0.5*w_src/6.5} pd={2*(w_src/6.5+0.5)} ps={2*(w_src/6.5+0.5)}

.ends ota_source_folded
