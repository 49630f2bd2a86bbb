# sled-taps benches: reading what a run measured (its 'key value' result file). Generic.
# Sourced by benches/bench.tcl (namespace ::sledtaps::bench).

# Read a result file of 'key value' lines. Returns a dict of numbers; a key whose value is
# the sentinel is left out (a measurement that failed: its caller refuses a required one).
# Blank lines are skipped; any other line that is not a key and a number fails (an unparsed
# line is never a pass), as does a missing file.
proc ::sledtaps::bench::read_results {f} {
    variable sentinel
    if {![file readable $f]} { error "result file missing: $f" }
    set fh [open $f r]; set text [read $fh]; close $fh
    set d [dict create]
    foreach line [split $text \n] {
        set toks [regexp -all -inline {\S+} $line]
        if {[llength $toks] == 0} { continue }
        lassign $toks k v
        if {[llength $toks] != 2 || ![string is double -strict $v]} {
            error "result file $f: unparsed line '[string trim $line]'"
        }
        if {$v == $sentinel} { continue }
        dict set d $k [expr {double($v)}]
    }
    return $d
}

# Read a state file written by ngspice's wrnodev at the end of a run ('.ic v(NODE) = VALUE'
# lines after '*' comment lines). Returns a dict node -> V (node names as ngspice wrote them),
# in the file's order. Fails when the file is missing or empty, or on any other line.
proc ::sledtaps::bench::read_state {f} {
    if {![file readable $f] || [file size $f] == 0} { error "state file missing or empty: $f" }
    set fh [open $f r]; set text [read $fh]; close $fh
    set d [dict create]
    foreach line [split $text \n] {
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "*"} { continue }
        if {![regexp {^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)$} $t -> node v] || ![string is double -strict $v]} {
            error "state file $f: unparsed line '$t'"
        }
        dict set d $node [expr {double($v)}]
    }
    if {[dict size $d] == 0} { error "state file $f holds no node" }
    return $d
}
