* Comparator preamplifier

.subckt preamp avdd vss inp inn nbias outp outn

* tail, two copies of the 10 uA bias diode
XMt1 tail nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
XMt2 tail nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9

* input pair, 40 um2 each for about 1.5 mV sigma offset
XMin1 casn inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=20 as=20 pd=81 ps=81
XMin2 casp inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=20 as=20 pd=81 ps=81

* cascodes gated at avdd keep the latch kickback off the inputs
XMc1 outn avdd casn vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17
XMc2 outp avdd casp vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=4 as=4 pd=17 ps=17

* resistor loads, about 70 kOhm so the outputs sit 0.7 V below avdd
XRl1 avdd outn vss sky130_fd_pr__res_high_po w=0.35 l=75
XRl2 avdd outp vss sky130_fd_pr__res_high_po w=0.35 l=75

* hold the outputs against the latch kickback, 0.3 pF and 70 kOhm give 20 ns
XCo1 outn vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCo2 outp vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

.ends preamp
