magic
tech sky130A
magscale 1 2
timestamp 0
use sledtaps_stage  S0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 10 10
use sledtaps_stage  S1
timestamp 0
transform 1 0 0 0 1 0
box 0 0 10 10
use sledtaps_stage  S2
timestamp 0
transform 1 0 0 0 1 0
box 0 0 10 10
use sledtaps_stage  S3
timestamp 0
transform 1 0 0 0 1 0
box 0 0 10 10
use sledtaps_buffer  U0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 10 10
<< end >>
