* Sink dummy unit

* A sense unit with both heads on vss, placed at each end of a unit row so that
* every active unit sees the same neighbours.
.subckt sink_dummy vss
XR vss vss vss sky130_fd_pr__res_high_po w=2.85 l=20.58
.ends sink_dummy
