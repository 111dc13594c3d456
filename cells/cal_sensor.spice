* Calibration sensor

.subckt cal_sensor avdd dvdd vss cal vcal clk_cmp half_step ihalf cmp pbias

* calibration resistor, same 2.5 kOhm unit as the sense strings
XRcal cal vcal vss sky130_fd_pr__res_high_po w=2.85 l=20.58

* filter, 2 x 5 pF
XCf1 cal vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCf2 cal vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* half-step steering
* Both legs are cascodes with their gates at avdd when on, so the ihalf drain
* stays near 1.7 V in either state and the mirror never leaves saturation.
XMhi1 half_step_b half_step vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMhi2 half_step_b half_step avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMhs1 cal half_step ihalf vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
XMhs2 avdd half_step_b ihalf vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9

* clock to avdd
Xclk dvdd avdd vss vss clk_cmp clk clk_b level_shifter

* bias, copies the 10 uA pbias diode (pfet_g5v0d10v5 w=8 l=4)
XMb1 nbias pbias avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4 as=4 pd=17 ps=17
XMb2 nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9

* preamp and latch
Xpre avdd vss cal vcal nbias pre_p pre_n preamp
Xsa avdd vss clk pre_p pre_n dp dn strongarm

* buffer the latch outputs so both see the same load
XMd1 set dp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMd2 set dp avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMd3 reset dn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMd4 reset dn avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* hold the decision while the latch precharges
XMs1 q reset vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMs2 q q_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMs3 s1 reset avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMs4 q q_b s1 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMs5 q_b set vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMs6 q_b q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMs7 s2 set avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMs8 q_b q s2 avdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* output to dvdd
* The first inverter runs from dvdd with thick-oxide gates, because q swings to avdd.
XMo1 cmp_b q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMo2 cmp_b q dvdd dvdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
Xout cmp_b vss vss dvdd dvdd cmp sky130_fd_sc_hd__inv_2

.ends cal_sensor
