* Layout of the netgen cases: the schematic's circuit with other instance names and another pin
* order. netgen must find every cell clean (the passing twin).
.subckt pair vss vdd a y
X0 m a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 vss a m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 y m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt top in out vdd vss
XU vss vdd in out pair
.ends
