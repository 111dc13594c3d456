* Bench control path: pin, kit buffer and level shifter

* Drive each control through 50 Ohm and a kit buffer on dvdd, then shift it to vhigh.
.subckt control_path dvdd vhigh hold level out out_b
Rsource level drive 50
Xbuf drive 0 0 dvdd dvdd buffered sky130_fd_sc_hd__buf_4
Xshift dvdd vhigh 0 hold buffered out out_b level_shifter
.ends control_path
