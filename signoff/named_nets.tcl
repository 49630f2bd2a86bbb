# sled-taps sign-off: the nets the benches find by their name (benches/line_deck.tcl,
# named_nets and named_node), judged in an extracted netlist against the schematic. Pure Tcl;
# reads the netlists with the benches' own reader and lookup (benches/deck.tcl,
# benches/line_deck.tcl), so the net judged is the one the benches would use. Source it, then:
#   ::sledtaps::named_nets::check layout schematic top
#
# Why: netgen matches nets by their connections alone; the name of an internal net (the label
# vlp in the duty cell) takes no part in it. A label moved onto another wire passes LVS, and the
# benches, which set and read the duty loop's state by that name, would then use another node.
# Each named net of the extracted netlist must connect to the kit-device terminals that the
# schematic's net of that name connects to: both netlists are flattened through their
# subcircuits, each net's terminals are written as a device model and terminal, and the two
# lists, sorted, must be equal. Source and drain count as one terminal, and so do a resistor's
# two ends (the kit's netgen setup permutes them). No other net of the schematic may have the
# same list, or the comparison could not tell the two apart: then the check cannot judge (an
# error).

namespace eval ::sledtaps::named_nets {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # terminals of each kit device model, in the order of its SPICE line (the kit's subcircuit
    # pins: d g s b; r0 r1 b; c0 c1); a|b names a pair netgen's setup permutes
    variable terminals {
        sky130_fd_pr__nfet_01v8         {d|s g d|s b}
        sky130_fd_pr__pfet_01v8         {d|s g d|s b}
        sky130_fd_pr__res_xhigh_po_0p35 {r0|r1 r0|r1 b}
        sky130_fd_pr__cap_mim_m3_1      {c0 c1}
    }
}
if {[info commands ::sledtaps::bench::named_node] eq ""} {
    source [file join $::sledtaps::named_nets::root benches deck.tcl]
    source [file join $::sledtaps::named_nets::root benches line_deck.tcl]
}

# Judge every net of the benches' named_nets. Arguments: the extracted (layout) netlist, the
# schematic netlist, the top cell (the same name in both). Result: a list of dicts, one per
# name: name, what (its role), layout (the layout's net, flattened name, or "" when the benches
# would find none or several), schematic (the schematic's net), layout_terminals,
# schematic_terminals (sorted lists of "model terminal"), ok (1 when the terminals are equal),
# why (a sentence). Fails (cannot judge) on a netlist it cannot flatten, a schematic without
# such a net, or a schematic net whose terminals another net has too.
proc ::sledtaps::named_nets::check {layout schematic top} {
    set sch_terms [Terminals $schematic $top]
    set lay_terms [Terminals $layout $top]
    set out {}
    dict for {name what} $::sledtaps::bench::named_nets {
        set sn [Node [::sledtaps::bench::named_node $schematic $top $name]]
        if {![dict exists $sch_terms $sn]} {
            error "sign-off: the schematic's net $sn ($what) connects to no kit device: nothing to compare"
        }
        set want [dict get $sch_terms $sn]
        set twins [lmap {n t} $sch_terms {if {$t ne $want || $n eq $sn} continue; set n}]
        if {[llength $twins]} {
            error "sign-off: the schematic's net $sn ($what) connects to the same device terminals as [join $twins {, }]: a net of that name cannot be told from them"
        }
        set r [dict create name $name what $what schematic $sn schematic_terminals $want]
        # the benches' own lookup in the layout: none or several is a failure of the layout
        if {[catch {::sledtaps::bench::named_node $layout $top $name} found]} {
            dict set r layout ""
            dict set r layout_terminals {}
            dict set r ok 0
            dict set r why "the benches would find no single net: $found"
        } else {
            set ln [Node $found]
            set got [expr {[dict exists $lay_terms $ln] ? [dict get $lay_terms $ln] : {}}]
            dict set r layout $ln
            dict set r layout_terminals $got
            dict set r ok [expr {$got eq $want}]
            if {$got eq $want} {
                dict set r why "$ln connects to [Text $want], as the schematic's $sn"
            } else {
                dict set r why "$ln connects to [Text $got]; the schematic's $sn connects to [Text $want]: the name $name is on another net"
            }
        }
        lappend out $r
    }
    return $out
}

# A node the benches' named_node returns, as the flattened name Terminals gives it: xdut.<path>
# -> <path>, nc_<pin> -> <pin>.
proc ::sledtaps::named_nets::Node {node} {
    if {[string match xdut.* $node]} { return [string range $node 5 end] }
    if {[string match nc_* $node]} { return [string range $node 3 end] }
    error "sign-off: unexpected node name '$node' from the benches' lookup"
}

# A list of terminals as text: "cap_mim_m3_1 c0, nfet_01v8 g, ..." or "no kit device".
proc ::sledtaps::named_nets::Text {terms} {
    if {[llength $terms] == 0} { return "no kit device" }
    join [lmap t $terms {string map {sky130_fd_pr__ {}} $t}] ", "
}

# The kit-device terminals of every net of a cell, flattened through the subcircuits the
# netlist defines. Arguments: netlist, cell. Result: a dict net -> sorted list of
# "model terminal"; a net is named by the lower-case path of instances down to it, joined by
# '.' (xduty.vlp: net vlp of the instance XDUTY), the cell's pins by their own names.
# Capacitor lines (C, the parasitics of a post-layout netlist) are no kit device and are left
# out. Fails on any other element than X and C, an instance of neither a subcircuit of the
# netlist nor a model of the table above, or a wrong number of nodes.
proc ::sledtaps::named_nets::Terminals {netlist cell} {
    set subs [::sledtaps::bench::read_subckts $netlist]
    set c [string tolower $cell]
    if {![dict exists $subs $c]} { error "sign-off: netlist $netlist has no .subckt $cell" }
    set map [dict create]
    foreach p [dict get $subs $c pins] { dict set map $p $p }
    set by [dict create]
    foreach {net term} [Walk $netlist $subs $c "" $map 0] { dict lappend by $net $term }
    dict map {net terms} $by { lsort $terms }
}

# One subcircuit's terminals, recursively. Arguments: netlist (for messages), the subcircuits,
# cell, prefix of its nets, map of its pins to the outer nets, depth. Result: a flat list net
# term net term ...
proc ::sledtaps::named_nets::Walk {netlist subs cell prefix map depth} {
    variable terminals
    if {$depth > 20} { error "sign-off: $netlist: subcircuits nested more than 20 deep at $cell" }
    set out {}
    foreach toks [dict get $subs $cell lines] {
        set inst [string tolower [lindex $toks 0]]
        switch -- [string index $inst 0] {
            . - c { continue }
            x {}
            default { error "sign-off: $netlist: element [lindex $toks 0] in $cell is neither an instance (X) nor a capacitor (C)" }
        }
        set nodes {}
        foreach t [lrange $toks 1 end] {
            if {[string match -nocase params:* $t] || [string first = $t] >= 0} { break }
            lappend nodes [string tolower $t]
        }
        set ref [lindex $nodes end]
        set nets [lmap n [lrange $nodes 0 end-1] {expr {[dict exists $map $n] ? [dict get $map $n] : "$prefix$n"}}]
        if {[dict exists $subs $ref]} {
            set pins [dict get $subs $ref pins]
            if {[llength $pins] != [llength $nets]} {
                error "sign-off: $netlist: $prefix$inst has [llength $nets] nodes, subcircuit $ref [llength $pins] pins"
            }
            set inner [dict create]
            foreach p $pins n $nets { dict set inner $p $n }
            lappend out {*}[Walk $netlist $subs $ref $prefix$inst. $inner [expr {$depth + 1}]]
        } elseif {[dict exists $terminals $ref]} {
            set kinds [dict get $terminals $ref]
            if {[llength $kinds] != [llength $nets]} {
                error "sign-off: $netlist: $prefix$inst has [llength $nets] nodes, model $ref [llength $kinds] terminals"
            }
            foreach n $nets k $kinds { lappend out $n "$ref $k" }
        } else {
            error "sign-off: $netlist: $prefix$inst instances $ref, neither a subcircuit of the netlist nor a kit model with known terminals"
        }
    }
    return $out
}
