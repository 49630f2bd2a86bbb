* Schematic of the named-net cases (tests/cases/signoff/README.md, section "Named nets"): a
* cell 'duty' as the line's duty cell wires its filter and pair, instanced once in 'top'. Its
* net vlp joins a resistor's end, the MiM's first terminal (c0) and XMN1's gate; vref joins two
* resistor ends and XMN2's gate.
.subckt duty sense vdd vss
XR1 sense vlp vss sky130_fd_pr__res_xhigh_po_0p35 l=68
XC1 vlp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XR2 vdd vref vss sky130_fd_pr__res_xhigh_po_0p35 l=68
XR3 vref vss vss sky130_fd_pr__res_xhigh_po_0p35 l=68
XMN1 vdd vlp tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5
XMN2 q vref tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5
XMNT tail vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
XMPQ q q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends
.subckt top in vdd vss
XDUTY in vdd vss duty
.ends
