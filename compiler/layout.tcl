# sled-taps compiler, run inside Magic: tiles the leaf cells into the line of size N.
# The instances and their order come from the same plan as the schematic netlist
# (::sledtaps::netlist::plan), so layout and schematic name the same instances.
#
# Along the line, left to right: S0 U0 S1 U1 .. S<N> U<N> SLOAD ULOAD BIAS DUTY, each leaf
# abutting the next (signal on metal2 at the frame's signal height, rails on metal1, nwell
# bands merged). The compiler paints the vp and vn (vctrl) metal2 straps from the left edge
# into the duty cell, the signal 'sense' over the bias cell, and the pins. The duty cell is
# taller than the frame: it hangs below the frame's bottom edge (y < 0).

namespace eval ::sledtaps::layout {
    namespace import ::sledtaps::draw::*
}

# Width of a leaf cell (its bounding box, from x = 0).
proc ::sledtaps::layout::CellWidth {cell} {
    load $cell
    set saved [units]; units internal
    select top cell
    lassign [box values] x1 y1 x2 y2
    units {*}$saved
    return [expr {$x2 - $x1}]
}

# Build the top cell of the line of size n from leaf cells already in memory (sledtaps_stage,
# sledtaps_buffer, sledtaps_bias, sledtaps_duty). Returns the top cell's name.
proc ::sledtaps::layout::tile {n} {
    upvar #0 ::sledtaps::cells::Frame F
    set top [::sledtaps::top_cell $n]
    set width [dict create]
    foreach c {sledtaps_stage sledtaps_buffer sledtaps_bias sledtaps_duty} { dict set width $c [CellWidth $c] }
    ::sledtaps::cells::NewCell $top
    set saved [units]; units internal
    set x 0
    set taps [dict create]
    set plan [::sledtaps::netlist::plan $n]
    # the pairs in plan order, then the bias and the duty cell at the right end
    set order {}
    foreach inst $plan { if {[lindex $inst 1] ni {sledtaps_bias sledtaps_duty}} { lappend order $inst } }
    foreach cell {sledtaps_bias sledtaps_duty} {
        set found [lsearch -all -inline -index 1 $plan $cell]
        if {[llength $found] != 1} { error "layout: the plan holds [llength $found] instances of $cell, not one" }
        lappend order [lindex $found 0]
    }
    foreach inst $order {
        lassign $inst name cell nets
        box values $x 0 $x 0
        getcell $cell child 0 0 parent $x 0
        identify [string range $name 1 end]
        if {$cell eq "sledtaps_buffer"} { dict set taps [lindex $nets 1] [list $x [expr {$x + [dict get $width $cell]}]] }
        if {$cell eq "sledtaps_bias"} { set xbias $x }
        if {$cell eq "sledtaps_duty"} { set xduty $x }
        incr x [dict get $width $cell]
    }
    units {*}$saved
    set h [expr {$F(strap) / 2}]
    # vp and vn straps from the left edge into the duty cell (its strap segments start at its
    # left edge); the bias cell's pads sit on them
    rect metal2 0 [expr {$F(vp) - $h}] [expr {$xduty + 100}] [expr {$F(vp) + $h}]
    rect metal2 0 [expr {$F(vn) - $h}] [expr {$xduty + 100}] [expr {$F(vn) + $h}]
    # 'sense', the load buffer's output, over the bias cell (which has no metal2 at the signal
    # height) into the duty cell
    lassign [dict get $taps sense] - xsense
    rect metal2 [expr {$xsense - 100}] [expr {$F(sig) - $h}] [expr {$xduty + 100}] [expr {$F(sig) + $h}]
    # pins, in the order of the schematic's .subckt line
    set idx 0
    pin in metal2 0 [expr {$F(sig) - $h}] 100 [expr {$F(sig) + $h}] $idx input signal
    for {set k 0} {$k <= $n} {incr k} {
        lassign [dict get $taps tap$k] x1 x2
        pin tap$k metal2 [expr {$x2 - 100}] [expr {$F(sig) - $h}] $x2 [expr {$F(sig) + $h}] [incr idx] output signal
    }
    pin vctrl metal2 0 [expr {$F(vn) - $h}] 100 [expr {$F(vn) + $h}] [incr idx] input signal
    pin vdd metal1 0 [expr {$F(height) - $F(vss_top)}] 100 $F(height) [incr idx] inout power
    pin vss metal1 0 0 100 $F(vss_top) [incr idx] inout ground
    return $top
}
