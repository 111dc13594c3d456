* Level shifter, dvdd to a high domain

.subckt level_shifter dvdd vhigh vss hold in out out_b

* input inverter on dvdd
XMi1 in_b in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMi2 in_b in dvdd dvdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* hold inverted in the high domain
XMh1 hold_b hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.42 as=0.42 pd=2.68 ps=2.68
XMh2 hold_b hold vhigh vhigh sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.84 as=0.84 pd=4.36 ps=4.36

* pull-downs, cut by hold so the latch can be forced
XMn1 set_b in mid1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMn1h mid1 hold_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMn2 set in_b mid2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMn2h mid2 hold_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* hold forces set low
XMn3 set hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

* cross-coupled loads, long so the pull-downs win at the lowest dvdd
XMp1 set_b set vhigh vhigh sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.42 as=0.42 pd=2.68 ps=2.68
XMp2 set set_b vhigh vhigh sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.42 as=0.42 pd=2.68 ps=2.68

* output drivers
XMo1 out set_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMo2 out set_b vhigh vhigh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
XMo3 out_b set vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMo4 out_b set vhigh vhigh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9

.ends level_shifter
