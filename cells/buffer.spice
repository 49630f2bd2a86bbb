* sledtaps_buffer: slope-restoring inverter between stages (leaf schematic, the LVS
* reference). W and L in um, no suffix; as/ad/ps/pd for simulation only (netgen's kit setup
* ignores them). L = 0.3 rather than 0.15: the buffer's trip point then varies less between
* devices (pre-layout feasibility study on this machine, 'Sizes that worked').
.subckt sledtaps_buffer in out vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.3 as=0.32 ad=0.32 ps=2.78 pd=2.78
.ends sledtaps_buffer
