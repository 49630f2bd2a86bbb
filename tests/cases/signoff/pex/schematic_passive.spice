* Schematic of the PEX count cases with no transistor: one resistor and one MiM capacitor.
.subckt top in out vdd vss
XR in out vss sky130_fd_pr__res_xhigh_po_0p35 l=68
XC out vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends
