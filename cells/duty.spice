* sledtaps_duty: the duty-cycle loop of the line (leaf schematic, the LVS reference). It holds
* the high time of the line's taps near half a period at every corner by moving the pfet
* starving bias vp. W and L in um, no suffix; as/ad/ps/pd are for simulation only (netgen's kit
* setup ignores them); they assume 0.29 um source/drain strips.
*   - XR1A, XR1B (in series, about 1 Mohm) and XC1 (about 1 pF) low-pass the sense signal (a
*     rail-to-rail copy of the last tap, from the load buffer) into vlp = D * vdd, D its high
*     fraction; the pole is near 160 kHz, far below 100 MHz, so vlp carries little ripple.
*   - XR2, XR3 (equal) make vref = vdd / 2.
*   - XMN1, XMN2: a differential pair comparing vlp with vref; its tail XMNT has its gate on
*     vctrl, so the pair's current scales with the line's own current at every control voltage.
*   - XMN2's share of the tail is mirrored by XMPQ (diode) and XMPI into vp: while the taps are
*     high for less than half a period (vlp < vref), more current goes into vp, the bias cell's
*     diode carries less, vp rises and every stage's pfet starving current falls, so each
*     stage's falling output edge (the stage output's rising ramp) comes later and the high
*     time grows; the reverse while the taps are high for more than half a period.
* All resistors are one unit (res_xhigh_po_0p35, L = 68 um, about 0.5 Mohm), so the divider's
* ratio rests on matched units. The resistor bodies' third terminal (the substrate under them)
* is vss.
.subckt sledtaps_duty sense vctrl vp vdd vss
XR1A sense r1m vss sky130_fd_pr__res_xhigh_po_0p35 l=68
XR1B r1m vlp vss sky130_fd_pr__res_xhigh_po_0p35 l=68
XC1 vlp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XR2 vdd vref vss sky130_fd_pr__res_xhigh_po_0p35 l=68
XR3 vref vss vss sky130_fd_pr__res_xhigh_po_0p35 l=68
XMNT tail vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.94 l=2 as=0.2726 ad=0.2726 ps=2.46 pd=2.46
XMN1 vdd vlp tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMN2 q vref tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMPQ q q vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=1 as=0.3625 ad=0.3625 ps=3.08 pd=3.08
XMPI vp q vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=1 as=0.3625 ad=0.3625 ps=3.08 pd=3.08
.ends sledtaps_duty
