* Layout of the netgen cases: as layout_flattened_match.spice, but the nfet drawn in 'top' has
* its gate on 'in' instead of m. 'pair' alone does not match; netgen flattens it into 'top',
* which does not match either.
.subckt pair vss vdd a y m
X0 m a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 vss a m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
.subckt top in out vdd vss
XU vss vdd in out U/m pair
X3 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
