* Test input written for the bench tests: the line's subcircuit without its last tap pin
* (tap8). The independent deck's runner (benches/independent/run.sh) must refuse it before
* any run.
.subckt sledtaps_line8 in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ vctrl vdd vss
R1 in tap0 1k
.ends
