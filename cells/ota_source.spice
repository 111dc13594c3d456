* Source branch OTA

.subckt ota_source vh vss inp inn out nbias params: win=150 lin=10

* tail
* 10 uA, a 1:1 copy of the reference's nbias diode (w=8 l=4)
XMtail tail nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17

* input pair
* inp takes vref_source, inn the sense node; weak inversion for the loop gain
XMin1 d1 inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w={win} l={lin} ad={0.5*win} as={0.5*win} pd={2*(win+0.5)} ps={2*(win+0.5)}
XMin2 d2 inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w={win} l={lin} ad={0.5*win} as={0.5*win} pd={2*(win+0.5)} ps={2*(win+0.5)}

* diode loads
* square and strong-ish, so their mismatch reaches the input divided by about four
XMload1 d1 d1 vh vh sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=3 as=3 pd=13 ps=13
XMload2 d2 d2 vh vh sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=3 as=3 pd=13 ps=13

* direct leg
XMup out d1 vh vh sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=3 as=3 pd=13 ps=13

* mirrored leg
XMturn turn d2 vh vh sky130_fd_pr__pfet_g5v0d10v5 w=6 l=6 ad=3 as=3 pd=13 ps=13

* lift, so turn sits near d2 and the output at tt
XMlift turn cas cas vh sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 ad=3 as=3 pd=13 ps=13

* level shift for the cascode gates, about 90 kOhm at 5 uA in the kit's 0.35 um model
XRshift cas fold vss sky130_fd_pr__res_high_po_0p35 l=80

* NMOS mirror with cascodes, so both mirror devices see one drain voltage
XMfold fold_d fold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=9 ad=1.5 as=1.5 pd=7 ps=7
XMdown down fold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=9 ad=1.5 as=1.5 pd=7 ps=7
XMcas_d fold cas fold_d vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=1.5 as=1.5 pd=7 ps=7
XMcas_u out cas down vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=1.5 as=1.5 pd=7 ps=7

.ends ota_source
