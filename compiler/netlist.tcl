# sled-taps compiler: the schematic netlist of a whole line, assembled from the leaf
# schematics in cells/ (never extracted). Pure Tcl: runs in tclsh and inside Magic.
#
# The line of size N, cell sledtaps_line<N>, pins: in tap0 .. tap<N> vctrl vdd vss
#   - an input-conditioning pair (stage + buffer) turns the reference 'in' into tap0, so the
#     first line stage sees an edge shaped like every other;
#   - N line pairs (stage + buffer) give tap1 .. tap<N>;
#   - a load stage after tap<N> gives the last buffer the load every other buffer has, and a
#     load buffer after it gives the load stage the load every other stage has; the load
#     buffer's output 'sense' is a rail-to-rail copy of the last tap, one pair later;
#   - the bias cell derives the pfet starving gate vp from vctrl; vctrl drives the nfet
#     starving gates directly;
#   - the duty cell (the duty-cycle loop) low-passes 'sense' and moves vp so that the taps'
#     high time stays near half a period (cells/duty.spice).

namespace eval ::sledtaps::netlist {
    namespace export line_subckt write_line leaf_files pins
    variable cells_dir [file normalize [file join [file dirname [info script]] .. cells]]
}

# Leaf schematic files, in the order the line netlist includes them.
proc ::sledtaps::netlist::leaf_files {} {
    variable cells_dir
    return [list [file join $cells_dir stage.spice] [file join $cells_dir buffer.spice] \
                 [file join $cells_dir bias.spice] \
                 [file join $cells_dir duty.spice]]
}

# Pin names of the line of size N, in subcircuit order.
proc ::sledtaps::netlist::pins {n} {
    set p [list in]
    for {set k 0} {$k <= $n} {incr k} { lappend p tap$k }
    return [concat $p {vctrl vdd vss}]
}

# Instance plan of the line of size N: a list of {instance cell nets} in netlist order. The
# layout tiler places the same instances, so schematic and layout share one plan.
proc ::sledtaps::netlist::plan {n} {
    set plan [list [list XBIAS sledtaps_bias {vctrl vp vdd vss}]]
    # input-conditioning pair: stage S0 and buffer U0 make tap0 from in
    lappend plan [list XS0 sledtaps_stage {in s0 vp vctrl vdd vss}]
    lappend plan [list XU0 sledtaps_buffer {s0 tap0 vdd vss}]
    for {set k 1} {$k <= $n} {incr k} {
        set prev tap[expr {$k - 1}]
        lappend plan [list XS$k sledtaps_stage [list $prev s$k vp vctrl vdd vss]]
        lappend plan [list XU$k sledtaps_buffer [list s$k tap$k vdd vss]]
    }
    # load stage and load buffer; the buffer's output 'sense' feeds the duty cell
    lappend plan [list XSLOAD sledtaps_stage [list tap$n sload vp vctrl vdd vss]]
    lappend plan [list XULOAD sledtaps_buffer {sload sense vdd vss}]
    lappend plan [list XDUTY sledtaps_duty {sense vctrl vp vdd vss}]
    return $plan
}

# The .subckt text of the line of size N (no leaf definitions).
proc ::sledtaps::netlist::line_subckt {n} {
    set lines [list "* sledtaps_line$n: $n-stage current-starved delay line (schematic, assembled by the compiler)"]
    lappend lines ".subckt sledtaps_line$n [join [pins $n] { }]"
    foreach inst [plan $n] {
        lassign $inst name cell nets
        lappend lines "$name [join $nets { }] $cell"
    }
    lappend lines ".ends sledtaps_line$n"
    return [join $lines \n]\n
}

# Write the full schematic netlist of the line of size N (leaf subcircuits copied in, then the
# line) to path. Returns path.
proc ::sledtaps::netlist::write_line {n path} {
    set out [list "* sled-taps schematic netlist of sledtaps_line$n, written by the compiler from cells/*.spice"]
    foreach f [leaf_files] {
        set fh [open $f r]; set text [read $fh]; close $fh
        lappend out [string trimright $text]
    }
    lappend out [line_subckt $n]
    set fh [open $path w]
    puts -nonewline $fh [join $out \n\n]
    close $fh
    return $path
}
