* Layout of the netgen cases: as layout_clean.spice, but the internal net m is a pin of 'pair'
* (as Magic extracts a labelled internal net when it takes the label for a port), joined to a
* net of its own in 'top'. netgen reports 'pair' matching with port errors and does not
* flatten it; the top cell matches.
.subckt pair vss vdd a y m
X0 m a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X1 vss a m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 y m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt top in out vdd vss
XU vss vdd in out U/m pair
.ends
