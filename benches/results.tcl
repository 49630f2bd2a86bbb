# sled-taps benches: reading what a run measured (its 'key value' result file). Generic.
# Sourced by benches/bench.tcl (namespace ::sledtaps::bench).

# Read a result file of 'key value' lines. Returns a dict of numbers; a key whose value is
# the sentinel or not a number is left out.
proc ::sledtaps::bench::read_results {f} {
    variable sentinel
    if {![file readable $f]} { error "result file missing: $f" }
    set fh [open $f r]; set text [read $fh]; close $fh
    set d [dict create]
    foreach line [split $text \n] {
        set toks [regexp -all -inline {\S+} $line]
        if {[llength $toks] != 2} { continue }
        lassign $toks k v
        if {![string is double -strict $v] || $v == $sentinel} { continue }
        dict set d $k [expr {double($v)}]
    }
    return $d
}
