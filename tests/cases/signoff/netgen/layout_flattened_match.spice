* Layout of the netgen cases: the second inverter's nfet drawn in 'top' instead of 'pair',
* joined to m through a pin of 'pair'. 'pair' alone does not match the schematic's; netgen
* flattens it into 'top', where every device is connected as in the schematic.
.subckt pair vss vdd a y m
X0 m a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 vss a m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
.subckt top in out vdd vss
XU vss vdd in out U/m pair
X3 out U/m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
