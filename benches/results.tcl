# sled-taps benches: reading what a run measured (its result file of 'key value' lines) and
# the state it ended at. Generic. Sourced by benches/bench.tcl (namespace ::sledtaps::bench).

# Read a result file: one line per key, 'key value' (echo, analyse.py) or 'key = value'
# (ngspice's print). Returns a dict of numbers; a key whose value is the sentinel is left out
# (a measurement that failed: its caller refuses a required one). Every line is read: a line
# that is not a key (a letter or '_', then letters, digits, '_') and a finite decimal number,
# a blank line (but for the newline that ends the file), a key given twice (the first value
# would be a line no one reads), an empty or missing file fail (an unparsed line is never a
# pass).
proc ::sledtaps::bench::read_results {f} {
    variable sentinel
    if {![file readable $f]} { error "result file missing: $f" }
    set fh [open $f r]; set text [read $fh]; close $fh
    set lines [split $text \n]
    if {[lindex $lines end] eq ""} { set lines [lrange $lines 0 end-1] }
    if {[llength $lines] == 0} { error "result file $f is empty" }
    set d [dict create]; set seen [dict create]; set no 0
    foreach line $lines {
        incr no
        set toks [regexp -all -inline {\S+} $line]
        if {[llength $toks] == 3 && [lindex $toks 1] eq "="} { set toks [lreplace $toks 1 1] }
        lassign $toks k v
        if {[llength $toks] != 2 || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $k] || ![IsDecimal $v]} {
            error "result file $f line $no: unparsed line '[string trim $line]'"
        }
        if {[dict exists $seen $k]} { error "result file $f line $no: key $k given twice" }
        dict set seen $k $no
        if {$v == $sentinel} { continue }
        dict set d $k [expr {double($v)}]
    }
    return $d
}

# 1 when v is a decimal number as ngspice and analyse.py write them (sign, digits, point,
# exponent); 0 for anything else (Inf, NaN, hexadecimal, text).
proc ::sledtaps::bench::IsDecimal {v} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v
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
