* sledtaps_bias: derives the pfet starving gate vp from the control voltage
* vctrl (leaf schematic, the LVS reference). MN replicates the stage's nfet
* starving device, MP the pfet starving device as a diode, so each stage's
* pfet current mirrors its nfet current. W and L in um, no suffix.
.subckt sledtaps_bias vctrl vp vdd vss
XMN vp vctrl vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 as=0.725 ad=0.725 ps=5.58 pd=5.58
XMP vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
.ends sledtaps_bias
