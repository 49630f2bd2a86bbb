* Schematic of the named-net cases with a second net, other, wired as vlp is (a resistor's end,
* a MiM's c0, an nfet's gate): a net of the name vlp could not be told from it, so the check
* cannot judge (an error).
.subckt duty sense vdd vss
XR1 sense vlp vss sky130_fd_pr__res_xhigh_po_0p35 l=68
XC1 vlp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMN1 vdd vlp vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5
XR4 sense other vss sky130_fd_pr__res_xhigh_po_0p35 l=68
XC2 other vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMN3 vdd other vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5
.ends
.subckt top in vdd vss
XDUTY in vdd vss duty
.ends
