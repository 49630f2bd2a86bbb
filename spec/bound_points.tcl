# The points that bound each met row in a full run, and whether the short form (CI) runs them.
#
#   tclsh spec/bound_points.tcl ?-check views/line8/check.txt? ?-record spec/met.txt?
#
# Reads a checker verdict of the full form (spec/check.tcl's output, committed by 'make publish'
# as views/line<N>/check.txt: lines 'PASS|FAIL <row> <item> <point> <value> <limits>') and the
# record of rows once met. For every met row judged at points, and for each side of it that has
# a limit, the bound: the point(s) whose figure lies closest to that limit (least margin, over
# every item: taps). Where several points tie (every point gives 0 missing pulses, say) the row
# has no single bound point and any one of them judges it as well. Prints each row's bounds and
# the short form's points (::spec::short_points and the Monte Carlo points of the short form);
# exits 1 when a bound is missing from the short form (no point of its tie set in it), 2 on a
# usage error or an unreadable input. tests/spec.test runs the same check on the committed
# verdict, so dropping a met row's bound point from the short form fails CI.

namespace eval ::spec::bounds {
    variable here [file dirname [file normalize [info script]]]
}
if {![namespace exists ::spec] || [info procs ::spec::row] eq ""} {
    source [file join $::spec::bounds::here spec.tcl]
}

# Verdict lines of a checker output: a list of {row item point value}, PASS and FAIL lines with
# a numeric value (NOT BUILT and other lines are skipped). Fails on a missing file, on a
# PASS/FAIL line that does not parse, or when the file has no such line.
proc ::spec::bounds::read_verdicts {path} {
    if {![file readable $path]} { error "checker verdict missing: $path" }
    set fh [open $path r]; set text [read $fh]; close $fh
    set out {}
    foreach line [split $text \n] {
        if {![regexp {^(PASS|FAIL) } $line]} { continue }
        set toks [regexp -all -inline {\S+} $line]
        if {[llength $toks] != 6 || ![string is double -strict [lindex $toks 4]]} {
            error "checker verdict $path: unparsed line '$line'"
        }
        lappend out [lrange $toks 1 4]
    }
    if {![llength $out]} { error "checker verdict $path: no PASS or FAIL line" }
    return $out
}

# The bounds of one row from verdicts: a dict side -> {margin {points}} for each side (min, max)
# where the row has a limit and figures at points; the points are those with the least margin
# (limit to figure, positive inside), in the order they first appear. Arguments: row dict,
# verdicts (read_verdicts). Rows without points give an empty dict.
proc ::spec::bounds::row_bounds {row verdicts} {
    set id [dict get $row id]
    set out [dict create]
    foreach side {min max} {
        set lim [dict get $row $side]
        if {$lim eq "-"} { continue }
        set best ""; set pts {}
        foreach v $verdicts {
            lassign $v r item point value
            if {$r ne $id || $point eq "-"} { continue }
            set m [expr {$side eq "min" ? $value - $lim : $lim - $value}]
            if {$best eq "" || $m < $best} {
                set best $m; set pts [list $point]
            } elseif {$m == $best && $point ni $pts} {
                lappend pts $point
            }
        }
        if {$best ne ""} { dict set out $side [list [format %.6g $best] $pts] }
    }
    return $out
}

# The bounds that a set of points misses: a list of {row side {points}} for every side of every
# met row whose tie set holds no point of 'points'. Arguments: verdicts, met row ids, points
# (the short form's, Monte Carlo point names included).
proc ::spec::bounds::missing {verdicts met points} {
    set out {}
    foreach id $met {
        dict for {side b} [row_bounds [::spec::row $id] $verdicts] {
            set pts [lindex $b 1]
            set hit 0
            foreach p $pts { if {$p in $points} { set hit 1 } }
            if {!$hit} { lappend out [list $id $side $pts] }
        }
    }
    return $out
}

# Row ids of a record of rows once met: spec/unmet.tcl's reader (one id a line, '#' comments;
# an unknown or repeated id fails).
proc ::spec::bounds::read_met {path} {
    if {[info procs ::spec::unmet::read_record] eq ""} {
        variable here
        source [file join $here unmet.tcl]
    }
    ::spec::unmet::read_record $path
}

proc ::spec::bounds::main {argv} {
    variable here
    set root [file dirname $here]
    set o [dict create -check [file join $root views line8 check.txt] -record [file join $here met.txt]]
    foreach {k v} $argv {
        if {![dict exists $o $k]} { puts stderr "bound_points.tcl: unknown option '$k'"; return 2 }
        dict set o $k $v
    }
    if {[catch {
        set verdicts [read_verdicts [dict get $o -check]]
        set met [read_met [dict get $o -record]]
    } msg]} { puts stderr "bound_points.tcl: $msg"; return 2 }
    set short [::spec::form_points short]
    foreach id $met {
        dict for {side b} [row_bounds [::spec::row $id] $verdicts] {
            lassign $b m pts
            puts "$id $side: margin [format %.6g $m] at [join $pts {, }]"
        }
    }
    puts "short form: $short"
    set miss [missing $verdicts $met $short]
    foreach m $miss { puts "MISSING from the short form: [lindex $m 0] [lindex $m 1] bound at [join [lindex $m 2] {, }]" }
    return [expr {[llength $miss] > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [::spec::bounds::main $argv]
}
