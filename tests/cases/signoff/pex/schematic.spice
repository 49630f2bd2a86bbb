* Schematic of the PEX count cases (tests/cases/signoff/README.md, section "PEX device
* counts"): cell 'leaf' with one device of each kit model the line uses, instanced twice in
* 'top', which holds one more nfet: 3 nfets, 2 pfets, 2 resistors, 2 MiM capacitors.
.subckt leaf a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XR y m vss sky130_fd_pr__res_xhigh_po_0p35 l=68
XC m vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends
.subckt top in out vdd vss
X1 in mid vdd vss leaf
X2 mid out vdd vss leaf
XNT out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
