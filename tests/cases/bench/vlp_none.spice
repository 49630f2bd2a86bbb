* Test input written for the bench tests: a line with no net whose name ends in vlp (the
* duty loop's state left unnamed). Only the state node finder reads it.
.subckt sledtaps_duty sense vctrl vp vdd vss
XC1 lowpass vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends
.subckt sledtaps_line8 in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl vdd vss
XDUTY sense vctrl vp vdd vss sledtaps_duty
.ends
