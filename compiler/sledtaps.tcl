# sled-taps compiler: argument checks shared by the command line (tclsh) and the Magic build.
# Pure Tcl. Sizes and the kit come from the specification table (spec/spec.tcl).

namespace eval ::sledtaps {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
source [file join $::sledtaps::root spec spec.tcl]
source [file join $::sledtaps::root compiler netlist.tcl]

# Check a requested line size; returns it as an integer or fails with a message that names the
# accepted sizes. Accepts exactly the sizes of the statement of work (4, 8, 16).
proc ::sledtaps::validate_size {n} {
    set ok $::spec::sizes
    if {$n eq ""} { error "sled-taps: no size given; give -size with one of: [join $ok {, }]" }
    if {![string is integer -strict $n] || [scan $n %d] ni $ok} {
        error "sled-taps: size '$n' is not supported; the line is built with N = [join $ok {, }] stages"
    }
    return [scan $n %d]
}

# Check the process kit: it must be the one the leaf cells are drawn for and must be installed
# under PDK_ROOT. Returns the Magic rc file of the kit.
proc ::sledtaps::validate_kit {kit} {
    if {$kit ne $::spec::kit} {
        error "sled-taps: kit '$kit' is not supported; the leaf cells are drawn for $::spec::kit only"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "sled-taps: PDK_ROOT is not set; it must name the folder that holds $kit"
    }
    set rc [file join $::env(PDK_ROOT) $kit libs.tech magic $kit.magicrc]
    if {![file readable $rc]} { error "sled-taps: kit $kit not found: no $rc" }
    return $rc
}

# Name of the top cell of a line of size n.
proc ::sledtaps::top_cell {n} { return sledtaps_line$n }

# Parse -option value pairs into a dict with defaults; fails on an unknown option or a
# missing value.
proc ::sledtaps::parse_args {argv defaults} {
    set opts $defaults
    if {[llength $argv] % 2} { error "sled-taps: options come in pairs: [join [lmap k [dict keys $defaults] {string cat -$k { } [string toupper $k]}] { }]" }
    foreach {k v} $argv {
        set key [string trimleft $k -]
        if {![dict exists $defaults $key] || ![string match -* $k]} { error "sled-taps: unknown option '$k'" }
        dict set opts $key $v
    }
    return $opts
}
