* Supply monitor

.subckt supply_monitor avdd vh dvdd vss hold_avdd hold_vh supply_ok

* comparator bias from vh, about 1.8 uA at 5 V
XMpb pb pb vh vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XRpb pb vss vss sky130_fd_pr__res_high_po w=0.35 l=2000

* dvdd divider, trips near 1.35 V
* The hysteresis switch shorts a segment next to the tap, where its source
* sits near 1.3 V and a vh-level gate turns it on hard.
XRad dvdd xtd vss sky130_fd_pr__res_high_po w=0.35 l=40
XRhd xtd xd vss sky130_fd_pr__res_high_po w=0.35 l=30
XMhd xtd okd xd vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* dvdd bandgap core, 0.5 uA a side at the trip point
XR1ad xd ad vss sky130_fd_pr__res_high_po w=0.35 l=1000
XR1bd xd bd vss sky130_fd_pr__res_high_po w=0.35 l=1000
XR2d bd ed vss sky130_fd_pr__res_high_po w=0.35 l=111
XQ1d vss vss ad sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2d1 vss vss ed sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2d2 vss vss ed sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2d3 vss vss ed sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2d4 vss vss ed sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2d5 vss vss ed sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2d6 vss vss ed sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2d7 vss vss ed sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2d8 vss vss ed sky130_fd_pr__pnp_05v5_W0p68L0p68

* dvdd comparator
* The mirror output is 10% weaker, so equal inputs read as a failed supply.
* A failed supply discharges okr at once, but okr charges from a 0.5 uA source
* into 0.5 pF. A valid reading must last a few microseconds, which filters the
* glitch of a fast collapse and keeps ok low while vh itself is still too low to
* bias the comparator.
XMtd td pb vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XMad mad ad td td sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
XMbd outd bd td td sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
XMl1d mad mad vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMl2d outd mad vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.8 l=4 ad=0.9 as=0.9 pd=4.6 ps=4.6
XMgd okrd outd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
XMcd okrd pb vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XCrd okrd vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XMid1 faild okrd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMid2 faild okrd vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMid3 okd faild vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMid4 okd faild vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* avdd divider, trips near 2.7 V
XRaa avdd xta vss sky130_fd_pr__res_high_po w=0.35 l=602
XRha xta xa vss sky130_fd_pr__res_high_po w=0.35 l=22
XMha xta oka xa vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XRba xa vss vss sky130_fd_pr__res_high_po w=0.35 l=625
* Speed up the tap with a capacitor across the upper leg. The poly strips load xa
* with a few hundred femtofarads, which left the tap 30 mV behind a falling avdd.
XCta xa avdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* avdd bandgap core
XR1aa xa aa vss sky130_fd_pr__res_high_po w=0.35 l=1550
XR1ba xa ba vss sky130_fd_pr__res_high_po w=0.35 l=1550
XR2a ba ea vss sky130_fd_pr__res_high_po w=0.35 l=222
XQ1a vss vss aa sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2a1 vss vss ea sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2a2 vss vss ea sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2a3 vss vss ea sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2a4 vss vss ea sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2a5 vss vss ea sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2a6 vss vss ea sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2a7 vss vss ea sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2a8 vss vss ea sky130_fd_pr__pnp_05v5_W0p68L0p68

* avdd comparator
* A supply collapse moves the inputs only about 30 mV/us past the trip point, so
* the tail carries four times the dvdd comparator's current and a gain stage with
* an inverter drives the okr discharge. The dvdd comparator keeps its slower
* output, so a dvdd dropout is still read after dvdd falls through 1.2 V.
XMta ta pb vh vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMaa maa aa ta ta sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
XMba outa ba ta ta sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
XMl1a maa maa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMl2a outa maa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.8 l=4 ad=0.9 as=0.9 pd=4.6 ps=4.6
XMsa ampa outa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
XMpa ampa pb vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XMua drva ampa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMva drva ampa vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMga okra drva vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
XMca okra pb vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XCra okra vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XMia1 faila okra vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMia2 faila okra vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMia3 oka faila vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMia4 oka faila vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* vh divider, trips near 4.2 V
XRah vh xth vss sky130_fd_pr__res_high_po w=0.35 l=1252
XRhh xth xh vss sky130_fd_pr__res_high_po w=0.35 l=25
XMhh xth okh xh vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XRbh xh vss vss sky130_fd_pr__res_high_po w=0.35 l=625
XCth xh vh sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* vh bandgap core
XR1ah xh ah vss sky130_fd_pr__res_high_po w=0.35 l=1380
XR1bh xh bh vss sky130_fd_pr__res_high_po w=0.35 l=1380
XR2h bh eh vss sky130_fd_pr__res_high_po w=0.35 l=222
XQ1h vss vss ah sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2h1 vss vss eh sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2h2 vss vss eh sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2h3 vss vss eh sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2h4 vss vss eh sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2h5 vss vss eh sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2h6 vss vss eh sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2h7 vss vss eh sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2h8 vss vss eh sky130_fd_pr__pnp_05v5_W0p68L0p68

* vh comparator, same as avdd
XMth th pb vh vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9
XMah mah ah th th sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
XMbh outh bh th th sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9
XMl1h mah mah vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5
XMl2h outh mah vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.8 l=4 ad=0.9 as=0.9 pd=4.6 ps=4.6
XMsh amph outh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3
XMph amph pb vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XMuh drvh amph vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMvh drvh amph vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMgh okrh drvh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2 as=2 pd=9 ps=9
XMch okrh pb vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3
XCrh okrh vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XMih1 failh okrh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMih2 failh okrh vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMih3 okh failh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMih4 okh failh vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3

* hold_vh, released only when every supply is valid
XMvp1 hold_vh okd vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMvp2 hold_vh oka vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMvp3 hold_vh okh vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMvn1 hold_vh okd sv1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMvn2 sv1 oka sv2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMvn3 sv2 okh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* hold_avdd, same gate on avdd
* The ok signals swing to vh, so the pull-ups see a gate above their source
* and stay off, and without vh every ok is low and hold_avdd follows avdd.
XMap1 hold_avdd okd avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMap2 hold_avdd oka avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMap3 hold_avdd okh avdd avdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMan1 hold_avdd okd sa1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMan2 sa1 oka sa2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMan3 sa2 okh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5

* supply_ok on dvdd
XMdp1 fail_low okd dvdd dvdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMdp2 fail_low oka dvdd dvdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMdp3 fail_low okh dvdd dvdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMdn1 fail_low okd sd1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMdn2 sd1 oka sd2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMdn3 sd2 okh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=1 as=1 pd=5 ps=5
XMdo1 supply_ok fail_low vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3
XMdo2 supply_ok fail_low dvdd dvdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
* Hold supply_ok low while dvdd ramps. Below about 1 V at ss_cold neither output
* device conducts, and the floating node rose to 0.58 V, two thirds of dvdd.
XRok_low supply_ok vss vss sky130_fd_pr__res_high_po w=0.35 l=400

.ends supply_monitor
