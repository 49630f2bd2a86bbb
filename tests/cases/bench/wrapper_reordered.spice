* Test input written for the bench tests: a line whose subcircuit pins come in another order
* than the schematic's, split over continuation lines, with a substrate pin (VSUBS) and an
* extra port (probe4, an internal net made a port, here tap4 seen through a 0 V source), as a
* netlist extracted by Magic may have. It wraps the schematic line sledtaps_line8, whose
* netlist the test puts in front of this text.
.subckt sledtaps_line8r VSS VSUBS tap8 tap7 tap6
+ tap5 probe4 tap4 tap3 tap2 tap1 tap0 VCTRL
+ in VDD
Xinner in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 VCTRL VDD VSS sledtaps_line8
Vprobe probe4 tap4 0
.ends sledtaps_line8r
