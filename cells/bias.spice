* sledtaps_bias: derives the pfet starving gate vp from the control voltage vctrl (leaf
* schematic, the LVS reference). MN is a replica of the stage's nfet starving device at
* 0.4375 of its width (1.75 x the duty cell's scale 0.25), MP a quarter-width copy of the pfet
* starving device as a diode, so each stage's pfet current is 4 x MP's current: 1.75 x the
* nfet starving current, less 4 x what the duty cell (sledtaps_duty) injects into vp, which
* ranges from none to 0.375 x the nfet starving current (so the stage's pfet current from
* 1.75 to 0.25 x) as the taps' high time goes from above to below half a period. W and L in um, no suffix; as/ad/ps/pd for simulation only.
.subckt sledtaps_bias vctrl vp vdd vss
XMN vp vctrl vss vss sky130_fd_pr__nfet_01v8 w=1.09 l=2 as=0.3161 ad=0.3161 ps=2.76 pd=2.76
XMP vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=1 as=0.3625 ad=0.3625 ps=3.08 pd=3.08
.ends sledtaps_bias
