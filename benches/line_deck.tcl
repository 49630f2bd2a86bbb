# sled-taps benches: the delay line under test in a deck. Its pins read from the netlist by
# name, the tap loads copied from the buffer leaf, the deck head (models, supplies, the line, the
# loads, the .ic lines), and the duty loop's state node found in the netlist. Sourced by
# benches/bench.tcl (namespace ::sledtaps::bench).

namespace eval ::sledtaps::bench {
    # pins of an extracted netlist that are the substrate (compared in lower case)
    variable substrate_pins {vsubs vsub sub}
    # nodes every deck of the line drives by a source (deck_head, train_once): a saved state
    # never sets them
    variable driven_nodes {vdd vddl vss vctrl in}
    # the nets the benches find in a netlist by their name, not by a pin: name -> what it is
    # (named_node); signoff/named_nets.tcl checks in the LVS step that each is the net of that
    # name in the schematic
    variable named_nets {vlp {duty loop state}}
}

# Pins of the line of size N that a netlist under test must have.
proc ::sledtaps::bench::line_pins {n} {
    set p [list in]
    for {set k 0} {$k <= $n} {incr k} { lappend p tap$k }
    return [concat $p {vctrl vdd vss}]
}

# Nets to connect, in the subcircuit's pin order, for a line of size N: each required pin to
# the net of its own name (lower case), substrate pins to vss, other pins to a node of their
# own. Fails on a missing required pin or a repeated pin.
proc ::sledtaps::bench::instance_nets {pins n} {
    variable substrate_pins
    set want [line_pins $n]
    set nets {}; set seen {}
    foreach p $pins {
        set l [string tolower $p]
        if {$l in $seen} { error "subcircuit pin '$p' appears twice" }
        lappend seen $l
        if {$l in $want} {
            lappend nets $l
        } elseif {$l in $substrate_pins} {
            lappend nets vss
        } else {
            lappend nets nc_$l
        }
    }
    set missing {}
    foreach w $want { if {$w ni $seen} { lappend missing $w } }
    if {[llength $missing]} { error "subcircuit lacks pin(s): $missing" }
    return $nets
}

# Devices of the buffer leaf (the tap load copies them): a list of {model params} for the
# pfet then the nfet, read from cells/buffer.spice.
proc ::sledtaps::bench::buffer_devices {} {
    variable root
    set f [file join $root cells buffer.spice]
    set fh [open $f r]; set text [read $fh]; close $fh
    set dev [dict create]
    foreach line [split $text \n] {
        set toks [regexp -all -inline {\S+} $line]
        if {[llength $toks] < 6 || ![string match -nocase X* [lindex $toks 0]]} { continue }
        set model [lindex $toks 5]
        foreach kind {pfet nfet} {
            if {[string match *__${kind}_* $model]} {
                dict set dev $kind [list $model [join [lrange $toks 6 end] { }]]
            }
        }
    }
    if {![dict exists $dev pfet] || ![dict exists $dev nfet]} {
        error "cannot read the buffer's pfet and nfet from $f"
    }
    return [list [dict get $dev pfet] [dict get $dev nfet]]
}

# Deck lines common to every bench: title, models, netlist, temperature, supplies, the line,
# the tap loads. Arguments: title, netlist, cell, N, point, vctrl (V), ic (a dict node -> V
# for .ic lines, e.g. the duty loop's state), seed ("" or the .option seed of a Monte Carlo
# sample: the _mm sections draw their mismatch from it).
proc ::sledtaps::bench::deck_head {title netlist cell n point vctrl {ic {}} {seed ""}} {
    lassign [point_parse $point] sec temp
    set nets [instance_nets [subckt_pins $netlist $cell] $n]
    lassign [buffer_devices] pdev ndev
    set vdd $::spec::vdd
    set L [list "* $title" "* written by benches/bench.tcl" \
        ".include lib_$sec.lib" ".include [file normalize $netlist]" ".temp $temp"]
    if {$seed ne ""} {
        if {![string is integer -strict $seed]} { error "seed must be a whole number, got '$seed'" }
        lappend L ".option seed=$seed"
    }
    lappend L "Vdd vdd 0 $vdd" "Vddl vddl 0 $vdd" "Vss vss 0 0" "Vctrl vctrl 0 [format %.6g $vctrl]" \
        "Xdut [join $nets { }] $cell"
    dict for {node v} $ic { lappend L ".ic v($node)=[format %.6g $v]" }
    # with an .ic, ngspice's first direct Newton iteration of the operating point ran off to a
    # spurious solution (the duty cell's node between its two xhigh_po resistors at -1.3e15 V:
    # the body resistance grows with the voltage across it, so a floating node solves it);
    # starting from gmin stepping instead (noopiter) found the right one (tt 27 C, 2026-12-17)
    if {[dict size $ic]} { lappend L ".options noopiter" }
    lappend L "* each tap loaded by one inverter of the buffer's devices, supplied by Vddl"
    for {set k 0} {$k <= $n} {incr k} {
        lappend L "XLP$k ld$k tap$k vddl vddl [lindex $pdev 0] [lindex $pdev 1]"
        lappend L "XLN$k ld$k tap$k vss vss [lindex $ndev 0] [lindex $ndev 1]"
    }
    return $L
}

# The .ic dict of a run that continues from a saved state (read_state's dict of an earlier run
# of the same netlist): every node of it except those the deck drives (driven_nodes) and
# internal nodes of devices (names holding '#', which the operating point solves), with the
# duty loop's state node set to vlp (V), or as saved when vlp is "": the run starts where the
# earlier one ended, but for the state node when a settling step moves it (settle_loop,
# next_state). Arguments: state dict, state node, vlp. Fails when the state lacks the state
# node (another netlist's state).
proc ::sledtaps::bench::state_ic {state node vlp} {
    variable driven_nodes
    if {![dict exists $state $node]} { error "saved state has no node $node: not a state of this netlist" }
    set ic [dict create]
    dict for {k v} $state {
        if {$k in $driven_nodes || [string first # $k] >= 0} { continue }
        dict set ic $k $v
    }
    if {$vlp ne ""} { dict set ic $node $vlp }
    return $ic
}

# The node, as named from the bench's top level, of the duty loop's state (the low-passed
# copy of the last tap, vlp) in the line under test: named_node for vlp.
proc ::sledtaps::bench::vlp_node {netlist cell} { named_node $netlist $cell vlp }

# The node, as named from the bench's top level, of a net of named_nets in the line under
# test. Searched in subcircuit 'cell' of the netlist and, below it, in every subcircuit it
# instances that the netlist defines: every net whose name ends in the name (case-insensitive)
# that is not a pin of the subcircuit it appears in. So for vlp the compiler's schematic
# netlist gives xdut.xduty.vlp (net vlp of sledtaps_duty, instanced as XDUTY) and a flattened
# extracted netlist xdut.<its net ending in vlp>. A pin of the line itself ending in the name
# is its top-level node nc_<pin>. Arguments: netlist, cell, name (a key of named_nets). Fails
# when the cell is missing or when no net, or more than one, matches.
proc ::sledtaps::bench::named_node {netlist cell name} {
    variable named_nets
    set what [dict get $named_nets $name]
    set subs [read_subckts $netlist]
    set c [string tolower $cell]
    if {![dict exists $subs $c]} { error "netlist $netlist has no .subckt $cell" }
    set found {}
    foreach p [dict get $subs $c pins] { if {[string match *$name $p]} { lappend found nc_$p } }
    lappend found {*}[NamedNets $subs $c xdut. 0 $name $what]
    if {[llength $found] == 0} {
        error "$what: no net whose name ends in '$name' in $cell of $netlist"
    }
    if {[llength $found] > 1} {
        error "$what: [llength $found] nets whose names end in '$name' in $cell of $netlist ([join $found {, }]); want one"
    }
    return [lindex $found 0]
}

proc ::sledtaps::bench::NamedNets {subs name prefix depth suffix what} {
    if {$depth > 20} { error "$what: subcircuits nested more than 20 deep at $name" }
    set pins [dict get $subs $name pins]
    set nets {}; set out {}
    foreach toks [dict get $subs $name lines] {
        set inst [string tolower [lindex $toks 0]]
        if {[string index $inst 0] eq "."} { continue }
        set nodes {}
        foreach t [lrange $toks 1 end] {
            if {[string match -nocase params:* $t] || [string first = $t] >= 0} { break }
            lappend nodes [string tolower $t]
        }
        if {[string index $inst 0] eq "x" && [dict exists $subs [lindex $nodes end]]} {
            lappend out {*}[NamedNets $subs [lindex $nodes end] $prefix$inst. [expr {$depth + 1}] $suffix $what]
        }
        foreach t $nodes {
            if {[string match *$suffix $t] && $t ni $pins && $t ni $nets} { lappend nets $t }
        }
    }
    foreach net $nets { lappend out $prefix$net }
    return $out
}
