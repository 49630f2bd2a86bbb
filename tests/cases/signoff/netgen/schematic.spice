* Schematic of the netgen cases (tests/cases/signoff/README.md, section "netgen cases"): a cell
* 'pair' of two inverters in series through its internal net m, instanced once in 'top'.
.subckt pair a y vdd vss
XP1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN1 m a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN2 y m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt top in out vdd vss
XPAIR in out vdd vss pair
.ends
