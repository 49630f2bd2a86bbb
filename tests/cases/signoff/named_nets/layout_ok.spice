* Layout of the named-net cases, in the form of Magic's extraction (each device in a cell of
* its own, with ports in another order, other internal names): the label vlp on the net of
* the schematic's vlp. The check must pass it.
.subckt res_cell sub a b
X0 a b sub sky130_fd_pr__res_xhigh_po_0p35 l=67.99
.ends
.subckt cap_cell bot top
X0 top bot sky130_fd_pr__cap_mim_m3_1 l=22 w=22
.ends
.subckt nfet_cell b s g d
X0 d g s b sky130_fd_pr__nfet_01v8 w=20 l=0.5
.ends
.subckt duty sense vdd vss
XR1 vss vlp sense res_cell
XC1 vss vlp cap_cell
XR2 vss a_1_1# vdd res_cell
XR3 vss vss a_1_1# res_cell
XMN1 vss m1_2_2# vlp vdd nfet_cell
XMN2 vss m1_2_2# a_1_1# m1_3_3# nfet_cell
X0 m1_2_2# vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
X1 m1_3_3# m1_3_3# vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends
.subckt top in vdd vss
XDUTY in vdd vss duty
.ends
