* sledtaps_stage: current-starved inverter (leaf schematic, the LVS reference).
* W and L in um, no suffix. MPS/MNS are the starving devices (gates on the bias
* rails vp and vn), MPW/MNW the switching pair. as/ad/ps/pd are for simulation
* only (netgen's kit setup ignores them); they assume 0.29 um source/drain strips.
.subckt sledtaps_stage in out vp vn vdd vss
XMPS sp vp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMPW out in sp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNW out in sn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNS sn vn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 as=0.725 ad=0.725 ps=5.58 pd=5.58
.ends sledtaps_stage
