* Test input written for the bench tests: a flattened line with two nets whose names end in
* vlp (a/vlp and b/vlp). Only the state node finder reads it.
.subckt sledtaps_line8 in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl vdd vss
X1 a/vlp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
X2 b/vlp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends
