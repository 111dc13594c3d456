* Sink sense unit

* One res_high_po unit, 2.5 kOhm; every sense resistor and the reference string
* are built of it.
.subckt sink_unit top bottom vss
XR top bottom vss sky130_fd_pr__res_high_po w=2.85 l=20.58
.ends sink_unit
