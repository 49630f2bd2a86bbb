magic
tech sky130A
magscale 1 2
timestamp 0
use nfet_noring  MNW
timestamp 0
transform 1 0 0 0 1 0
box 0 0 10 10
use pfet_ring  MPW
timestamp 0
transform 1 0 0 0 1 0
box 0 0 10 10
<< end >>
