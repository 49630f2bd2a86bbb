* Test input written for the bench tests: a flattened line as an extraction may write it, the
* duty loop's state net named with its instance's prefix (sledtaps_duty_0/vlp), a device line
* continued on a '+' line, and a net 'vlpx' that does not end in vlp. Not a circuit to
* simulate: only the state node finder reads it.
.subckt sledtaps_line8 in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl vdd vss VSUBS
X0 sledtaps_duty_0/r1m sledtaps_duty_0/vlp vss sky130_fd_pr__res_xhigh_po_0p35 l=68
X1 sledtaps_duty_0/vlp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
X2 vdd sledtaps_duty_0/vlp sledtaps_duty_0/tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5
+ as=5.8 ad=5.8
C3 vlpx vss 1f
.ends
