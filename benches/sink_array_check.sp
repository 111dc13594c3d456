Sink array alone: full scale from a bench reference

* supplies
Vavdd avdd 0 {vdd}

* Take the 200 mV from 10 uA in eight sense units, so it tracks the sheet resistance
* as the reference does, returned to the array's sense ground; pbias from a 10 uA diode
Istring 0 reference_level 10u
XRstring0 reference_level string1 0 sky130_fd_pr__res_high_po w=2.85 l=20.58
XRstring1 string1 string2 0 sky130_fd_pr__res_high_po w=2.85 l=20.58
XRstring2 string2 string3 0 sky130_fd_pr__res_high_po w=2.85 l=20.58
XRstring3 string3 string4 0 sky130_fd_pr__res_high_po w=2.85 l=20.58
XRstring4 string4 string5 0 sky130_fd_pr__res_high_po w=2.85 l=20.58
XRstring5 string5 string6 0 sky130_fd_pr__res_high_po w=2.85 l=20.58
XRstring6 string6 string7 0 sky130_fd_pr__res_high_po w=2.85 l=20.58
XRstring7 string7 vss_sense 0 sky130_fd_pr__res_high_po w=2.85 l=20.58
Rreference reference_level vref_sink 1k
Cdecouple vref_sink vss_sense 10p
Ibias pbias 0 10u
XMbias pbias pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17

* every branch on and the output selected, controls at their avdd levels through 1 kOhm
Von on_level 0 {vdd}
Roff off_level 0 1k
Ron on_level on 1k
Xarray avdd 0 vss_sense vref_sink pbias on on on on on on on on
+ off_level off_level off_level off_level off_level off_level off_level off_level off_level on
+ isink cal 0 sink_array

* output at mid-window; calibration node at its bench level through 2.5 kOhm
Voutput isink 0 2.5
Rcal cal cal_level 2.5k
Vcal_level cal_level 0 2.5

.save i(voutput) i(vavdd)

* Read the figures at the end of a transient, so a failed operating point cannot
* pass for a settled one.
.tran 20n 20u

.control
run
meas tran fs_a avg i(voutput) from=18u to=20u
meas tran supply_a avg i(vavdd) from=18u to=20u
let fs_ma = -fs_a*1e3
let iavdd_ma = -supply_a*1e3
print fs_ma iavdd_ma
.endc
.end
