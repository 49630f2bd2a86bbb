# sled-taps compiler, the part run inside Magic (started by compiler/compile.tcl, not meant to
# be run on its own):
#   magic -dnull -noconsole -rcfile <kit magicrc> compiler/magic_build.tcl
# Reads SLEDTAPS_SIZE and SLEDTAPS_OUT from the environment; draws the leaf cells, tiles the
# line and writes into SLEDTAPS_OUT: every .mag (leaves, kit device cells, top), the GDS and the
# LEF of the top cell. Writes SLEDTAPS_OUT/magic_build.done only when all of it succeeded.

set here [file dirname [file normalize [info script]]]
if {[catch {
    source [file join $here sledtaps.tcl]
    source [file join $::sledtaps::root cells draw.tcl]
    source [file join $::sledtaps::root cells leaves.tcl]
    source [file join $here layout.tcl]
    set n [::sledtaps::validate_size $::env(SLEDTAPS_SIZE)]
    set out $::env(SLEDTAPS_OUT)
    file mkdir [file join $out mag]
    cd [file join $out mag]
    set frame [::sledtaps::cells::frame_setup]
    set widths {}
    foreach leaf {stage buffer bias duty} {
        lappend widths $leaf [::sledtaps::cells::draw_$leaf]
        save sledtaps_$leaf
    }
    set top [::sledtaps::layout::tile $n]
    save $top
    load $top
    select top cell
    expand
    # a fixed creation date (1970-01-01) in the library header and every structure;
    # compiler/gds_dates.tcl copies it over the modification date, which Magic takes from
    # the clock, so the same source gives the same bytes
    gds datestamp 0
    gds write [file join $out $top.gds]
    lef write [file join $out $top.lef]
    set fh [open [file join $out magic_build.done] w]
    puts $fh "top $top size $n leaf widths (internal units) $widths frame $frame"
    close $fh
} err]} {
    puts stderr "sled-taps: Magic build failed: $err"
    puts stderr $::errorInfo
}
quit -noprompt
