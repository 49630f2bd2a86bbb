* Post-layout netlist of the PEX count cases with no transistor: the devices of
* schematic_passive.spice. Its counts match, and the step must still fail it.
.subckt top in out vdd vss
X0 in out vss sky130_fd_pr__res_xhigh_po_0p35 l=67.99
X1 out vss sky130_fd_pr__cap_mim_m3_1 l=22 w=22
C0 out vss 0.2f
.ends
