# Inputs of tests/guard.test

`nfet_ring.mag` and `pfet_ring.mag` are device cells written by the kit's Magic generator in a
build of this project (`tclsh compiler/compile.tcl -size 8`): an nfet W = 1, L = 0.15 and a pfet
W = 2, L = 0.15, each with its guard ring. The others were made from them for the test:
`nfet_noring.mag` is `nfet_ring.mag` with its `psubdiffcont` section removed (no tap contacts
at all), `pfet_open_right.mag` is `pfet_ring.mag` without the right side of its ring's
`nsubdiffcont`. The `sledtaps_stage*.mag` and `top_*.mag` files hold only `use` lines (what
the guard-ring check reads), naming those device cells and stage cells.
