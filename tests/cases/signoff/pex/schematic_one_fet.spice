* Schematic of the PEX count cases with exactly one transistor: schematic_passive.spice and
* one nfet (the passing twin of the no-transistor case).
.subckt top in out vdd vss
XR in out vss sky130_fd_pr__res_xhigh_po_0p35 l=68
XC out vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XN out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
