* Layout of the named-net cases: layout_ok.spice with the label vlp moved onto the net of the
* schematic's vref (two resistor ends and XMN2's gate); the schematic's vlp net keeps a
* generated name. The check must fail it, naming vlp.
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
XR1 vss a_9_9# sense res_cell
XC1 vss a_9_9# cap_cell
XR2 vss vlp vdd res_cell
XR3 vss vss vlp res_cell
XMN1 vss m1_2_2# a_9_9# vdd nfet_cell
XMN2 vss m1_2_2# vlp m1_3_3# nfet_cell
X0 m1_2_2# vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
X1 m1_3_3# m1_3_3# vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends
.subckt top in vdd vss
XDUTY in vdd vss duty
.ends
