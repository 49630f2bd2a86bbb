* Post-layout netlist of the PEX count cases with exactly one transistor: the devices of
* schematic_one_fet.spice.
.subckt top in out vdd vss
X0 in out vss sky130_fd_pr__res_xhigh_po_0p35 l=67.99
X1 out vss sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X2 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 out vss 0.2f
.ends
