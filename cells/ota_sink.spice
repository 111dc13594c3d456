* Sink branch OTA

* Symmetrical OTA with a PMOS input pair at the 0.2 V sense level. The pair's
* drains sit one NMOS Vgs above vss and must stay below 0.2 V + |Vtp|. The
* pair's well goes to avdd so that body effect raises |Vtp| by about 0.3 V; with
* the well on the tail the pair fell into triode at ff_hot.
* inp takes vref_sink, inn the Kelvin-sensed resistor top; out rises when inn < inp.
.subckt ota_sink avdd vss inp inn out pbias
+ w_tail=6.4 w_in=100 l_in=10 w_load=10 l_load=12 w_mirror=12 l_mirror=8
+ w_cas=12 l_cas=1 l_shift=150

* tail, 8 uA from pbias (10 uA per 8 um at l=4)
XMtail tail pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w={w_tail} l=4 ad={0.5*w_tail} as={0.5*w_tail} pd={2*(w_tail+0.5)} ps={2*(w_tail+0.5)}

* input pair
XMin_p left inp tail avdd sky130_fd_pr__pfet_g5v0d10v5 w={w_in} l={l_in} ad={0.5*w_in} as={0.5*w_in} pd={2*(w_in+0.5)} ps={2*(w_in+0.5)}
XMin_n right inn tail avdd sky130_fd_pr__pfet_g5v0d10v5 w={w_in} l={l_in} ad={0.5*w_in} as={0.5*w_in} pd={2*(w_in+0.5)} ps={2*(w_in+0.5)}

* diode loads, long for matching
XMload_l left left vss vss sky130_fd_pr__nfet_g5v0d10v5 w={w_load} l={l_load} ad={0.5*w_load} as={0.5*w_load} pd={2*(w_load+0.5)} ps={2*(w_load+0.5)}
XMload_r right right vss vss sky130_fd_pr__nfet_g5v0d10v5 w={w_load} l={l_load} ad={0.5*w_load} as={0.5*w_load} pd={2*(w_load+0.5)} ps={2*(w_load+0.5)}

* pull-down leg, 1:1 from the left load
XMdown out left vss vss sky130_fd_pr__nfet_g5v0d10v5 w={w_load} l={l_load} ad={0.5*w_load} as={0.5*w_load} pd={2*(w_load+0.5)} ps={2*(w_load+0.5)}

* pull-up path, right load turned over by a cascoded PMOS mirror
XMturn turn right vss vss sky130_fd_pr__nfet_g5v0d10v5 w={w_load} l={l_load} ad={0.5*w_load} as={0.5*w_load} pd={2*(w_load+0.5)} ps={2*(w_load+0.5)}

* level shift for the cascode gates, about 170 kOhm at 4 uA in the kit's 0.35 um model
* The cascodes hold both mirror devices at one drain voltage. The shift also sets
* turn near 1.3 V, close to the left load and the output, so turn and the
* pull-down leg see their loads' drain voltage too.
* Drawn as six series segments, one line each, so that LVS pairs them with the layout.
XRshift1 mirror shift1 vss sky130_fd_pr__res_high_po_0p35 l={l_shift/6}
XRshift2 shift1 shift2 vss sky130_fd_pr__res_high_po_0p35 l={l_shift/6}
XRshift3 shift2 shift3 vss sky130_fd_pr__res_high_po_0p35 l={l_shift/6}
XRshift4 shift3 shift4 vss sky130_fd_pr__res_high_po_0p35 l={l_shift/6}
XRshift5 shift4 shift5 vss sky130_fd_pr__res_high_po_0p35 l={l_shift/6}
XRshift6 shift5 turn vss sky130_fd_pr__res_high_po_0p35 l={l_shift/6}

* mirror, long for matching
XMup_d mirror_d mirror avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w={w_mirror} l={l_mirror} ad={0.5*w_mirror} as={0.5*w_mirror} pd={2*(w_mirror+0.5)} ps={2*(w_mirror+0.5)}
XMup mirror_u mirror avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w={w_mirror} l={l_mirror} ad={0.5*w_mirror} as={0.5*w_mirror} pd={2*(w_mirror+0.5)} ps={2*(w_mirror+0.5)}

* mirror cascodes
* Keep l off 2 um: at ff_hot that bin raised the offset to 3.4 mV.
XMcas_d mirror turn mirror_d avdd sky130_fd_pr__pfet_g5v0d10v5 w={w_cas} l={l_cas} ad={0.5*w_cas} as={0.5*w_cas} pd={2*(w_cas+0.5)} ps={2*(w_cas+0.5)}
XMcas_u out turn mirror_u avdd sky130_fd_pr__pfet_g5v0d10v5 w={w_cas} l={l_cas} ad={0.5*w_cas} as={0.5*w_cas} pd={2*(w_cas+0.5)} ps={2*(w_cas+0.5)}

.ends ota_sink
