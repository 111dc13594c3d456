* Sink folded-cascode OTA

* Used in bits 5 to 7. The matched devices that set the offset (input pair and
* current sinks) are large, and the sinks' gates sit on a bias node, so their
* capacitance stays out of the loop. Only the small PMOS mirror carries signal
* at its gate. inp takes vref_sink, inn the sensed resistor top; out rises when
* inn < inp. The input well goes to avdd as in ota_sink.
.subckt ota_sink_folded avdd vss inp inn out pbias
+ w_tail=8 w_in=200 l_in=15 w_sink=40 w_mirror=6.75 l_mirror=7

* tail, 10 uA from pbias
XMtail tail pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w={w_tail} l=4 ad={0.5*w_tail} as={0.5*w_tail} pd={2*(w_tail+0.5)} ps={2*(w_tail+0.5)}

* input pair, 3000 um2 each for 0.3 mV of pair offset
XMin_p left inp tail avdd sky130_fd_pr__pfet_g5v0d10v5 w={w_in} l={l_in} ad={0.5*w_in} as={0.5*w_in} pd={2*(w_in+0.5)} ps={2*(w_in+0.5)}
XMin_n right inn tail avdd sky130_fd_pr__pfet_g5v0d10v5 w={w_in} l={l_in} ad={0.5*w_in} as={0.5*w_in} pd={2*(w_in+0.5)} ps={2*(w_in+0.5)}

* current sinks, about 10.6 uA; three l=20 devices in series (the kit's longest bin),
* so their gm and offset share stay small
* Each sink carries more than the whole tail current. An input that takes the
* whole tail at the on edge then never cuts its cascode off, so the fold holds its
* level instead of winding up towards the tail.
XMsink_l1 left nsink sink_l1 vss sky130_fd_pr__nfet_g5v0d10v5 w={w_sink} l=20 ad={0.5*w_sink} as={0.5*w_sink} pd={2*(w_sink+0.5)} ps={2*(w_sink+0.5)}
XMsink_l2 sink_l1 nsink sink_l2 vss sky130_fd_pr__nfet_g5v0d10v5 w={w_sink} l=20 ad={0.5*w_sink} as={0.5*w_sink} pd={2*(w_sink+0.5)} ps={2*(w_sink+0.5)}
XMsink_l3 sink_l2 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w={w_sink} l=20 ad={0.5*w_sink} as={0.5*w_sink} pd={2*(w_sink+0.5)} ps={2*(w_sink+0.5)}
XMsink_r1 right nsink sink_r1 vss sky130_fd_pr__nfet_g5v0d10v5 w={w_sink} l=20 ad={0.5*w_sink} as={0.5*w_sink} pd={2*(w_sink+0.5)} ps={2*(w_sink+0.5)}
XMsink_r2 sink_r1 nsink sink_r2 vss sky130_fd_pr__nfet_g5v0d10v5 w={w_sink} l=20 ad={0.5*w_sink} as={0.5*w_sink} pd={2*(w_sink+0.5)} ps={2*(w_sink+0.5)}
XMsink_r3 sink_r2 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w={w_sink} l=20 ad={0.5*w_sink} as={0.5*w_sink} pd={2*(w_sink+0.5)} ps={2*(w_sink+0.5)}

* fold clamps
* While the branch is off, inn sits at 0 V and one input takes the whole tail. The
* sinks carry more, so the fold holds its level; the clamps only limit a fold whose
* sink has fallen below the tail. They are long and narrow, because at ff_hot a
* w=2 l=1 clamp conducted at the normal fold level and cost the loop its gain (1.7%
* compliance error).
XMclamp_l vss vss left left sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XMclamp_r vss vss right right sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3

* NMOS cascodes, about 5.6 uA each at balance
XMcas_l mirror vcn left vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
XMcas_r out vcn right vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9

* PMOS mirror with wide-swing cascodes, about 5.6 uA; its gate is a signal node and
* its swing sets the overshoot, so the area stays small, and l=7 keeps its
* source-gate voltage low: when the left input turns off, the mirror carries the
* whole sink current and its gate falls by about 0.25 V, which still leaves the left
* cascode saturated at ss_cold and ff_hot with avdd 3.0 V without a clamp.
XMmir_l mir_l mirror avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w={w_mirror} l={l_mirror} ad={0.5*w_mirror} as={0.5*w_mirror} pd={2*(w_mirror+0.5)} ps={2*(w_mirror+0.5)}
XMmir_r mir_r mirror avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w={w_mirror} l={l_mirror} ad={0.5*w_mirror} as={0.5*w_mirror} pd={2*(w_mirror+0.5)} ps={2*(w_mirror+0.5)}
XMpcas_l mirror vcp mir_l avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
XMpcas_r out vcp mir_r avdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9

* sink bias, 3.25 uA into a stack of the sinks' length
XMbias_sink nsink pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2.6 l=4 ad=1.3 as=1.3 pd=6.2 ps=6.2
XMdiode_sink1 nsink nsink diode_sink1 vss sky130_fd_pr__nfet_g5v0d10v5 w={w_sink*2/6.5} l=20 ad={w_sink/6.5} as={w_sink/6.5} pd={2*(w_sink*2/6.5+0.5)} ps={2*(w_sink*2/6.5+0.5)}
XMdiode_sink2 diode_sink1 nsink diode_sink2 vss sky130_fd_pr__nfet_g5v0d10v5 w={w_sink*2/6.5} l=20 ad={w_sink/6.5} as={w_sink/6.5} pd={2*(w_sink*2/6.5+0.5)} ps={2*(w_sink*2/6.5+0.5)}
XMdiode_sink3 diode_sink2 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w={w_sink*2/6.5} l=20 ad={w_sink/6.5} as={w_sink/6.5} pd={2*(w_sink*2/6.5+0.5)} ps={2*(w_sink*2/6.5+0.5)}

* NMOS cascode bias, 1 uA into a long diode; folds sit about 0.8 V up
XMbias_vcn vcn pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.8 l=4 ad=0.4 as=0.4 pd=2.6 ps=2.6
XMdiode_vcn1 vcn vcn diode_vcn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3
XMdiode_vcn2 diode_vcn vcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 ad=0.5 as=0.5 pd=3 ps=3

* PMOS cascode bias, 1.6 uA from a long diode, copied off the sink bias
XMdiode_vcp vcp vcp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=15 ad=0.5 as=0.5 pd=3 ps=3
XMbias_vcp1 vcp nsink bias_vcp1 vss sky130_fd_pr__nfet_g5v0d10v5 w={w_sink/6.5} l=20 ad={0.5*w_sink/6.5} as={0.5*w_sink/6.5} pd={2*(w_sink/6.5+0.5)} ps={2*(w_sink/6.5+0.5)}
XMbias_vcp2 bias_vcp1 nsink bias_vcp2 vss sky130_fd_pr__nfet_g5v0d10v5 w={w_sink/6.5} l=20 ad={0.5*w_sink/6.5} as={0.5*w_sink/6.5} pd={2*(w_sink/6.5+0.5)} ps={2*(w_sink/6.5+0.5)}
XMbias_vcp3 bias_vcp2 nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w={w_sink/6.5} l=20 ad={0.5*w_sink/6.5} as={0.5*w_sink/6.5} pd={2*(w_sink/6.5+0.5)} ps={2*(w_sink/6.5+0.5)}

.ends ota_sink_folded
