* Post-layout netlist of the PEX count cases, in the form the PEX step writes (flat, X lines
* naming kit models, C lines for the parasitics): the devices of schematic.spice, counted
* alike by model. The tests make each extra and missing device by copying or removing one line.
.subckt top in out vdd vss
X0 mid in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 mid in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X2 mid a_1_2# vss sky130_fd_pr__res_xhigh_po_0p35 l=67.99
X3 a_1_2# vss sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X4 out mid vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X5 out mid vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X6 out a_5_6# vss sky130_fd_pr__res_xhigh_po_0p35 l=67.99
X7 a_5_6# vss sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X8 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 mid vss 0.52f
C1 out vdd 0.31f
.ends
