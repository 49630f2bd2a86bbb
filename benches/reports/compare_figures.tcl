# The gated figures of two runs side by side, each held to a stated tolerance: a Markdown table
# for a report that a change of the benches left the figures where they were.
#
#   tclsh benches/reports/compare_figures.tcl BEFORE AFTER
#
# BEFORE, AFTER: checker verdicts (spec/check.tcl's output, e.g. views/line8/check.txt of two
# full runs): lines 'PASS|FAIL <row> <item> <point> <value> <limits>'. Every figure of the
# before file must be in the after file and the other way round. Tolerances by row (the
# tolerance of each figure kind, far below the row's margin in the full run of commit cc15c5f;
# why these: benches/reports/ci_time.md, 'Figures before and after'):
#   D.delay_fast_end, D.delay_slow_end   1 % of the before value  (margins 17 % and 80 %)
#   D.line_current                       0.5 %                    (margin 17 %)
#   D.tap_high_time, D.mc_tap_high_time  0.01 of T                (margins 0.16 and 0.18 of T)
#   counts (pulses, samples, sign-off)   equal
# Prints the table (the figures outside their tolerance first, then a summary line per row)
# and 'within K of M'; exits 1 when a figure is outside its tolerance or in one file only, 2 on
# a usage error or an unreadable file.

namespace eval ::cmpfig {
    variable rel {D.delay_fast_end 0.01 D.delay_slow_end 0.01 D.line_current 0.005}
    variable abs {D.tap_high_time 0.01 D.mc_tap_high_time 0.01}
}

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] spec bound_points.tcl]

# {row item point} -> value of a verdict file, read by spec/bound_points.tcl's reader (a
# missing file, an unparsed PASS/FAIL line or none at all fail).
proc ::cmpfig::read {path} {
    set d [dict create]
    foreach v [::spec::bounds::read_verdicts $path] { dict set d [lrange $v 0 2] [lindex $v 3] }
    return $d
}

# The tolerance of a row: {rel x}, {abs x} or {abs 0} (equal).
proc ::cmpfig::tolerance {row} {
    variable rel; variable abs
    if {[dict exists $rel $row]} { return [list rel [dict get $rel $row]] }
    if {[dict exists $abs $row]} { return [list abs [dict get $abs $row]] }
    return {abs 0}
}

# Whether after is within tol of before.
proc ::cmpfig::within {tol before after} {
    lassign $tol kind x
    if {$kind eq "rel"} { return [expr {abs($after - $before) <= $x * abs($before)}] }
    return [expr {abs($after - $before) <= $x}]
}

proc ::cmpfig::main {before after} {
    set a [read $before]; set b [read $after]
    set out {}; set bad {}; set n 0; set ok 0
    set worst [dict create]
    foreach key [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
        lassign $key row item point
        if {![dict exists $a $key] || ![dict exists $b $key]} {
            lappend bad "| $row | $item | $point | [expr {[dict exists $a $key] ? [dict get $a $key] : {-}}] | [expr {[dict exists $b $key] ? [dict get $b $key] : {-}}] | in one file only |"
            incr n; continue
        }
        set va [dict get $a $key]; set vb [dict get $b $key]
        set tol [tolerance $row]
        incr n
        set diff [expr {$vb - $va}]
        set rd [expr {[lindex $tol 0] eq "rel" && $va != 0 ? abs($diff / $va) : abs($diff)}]
        if {![dict exists $worst $row] || $rd > [lindex [dict get $worst $row] 0]} {
            dict set worst $row [list $rd $item $point $va $vb]
        }
        if {[within $tol $va $vb]} { incr ok; continue }
        lappend bad "| $row | $item | $point | $va | $vb | outside [lindex $tol 0] [lindex $tol 1] |"
    }
    lappend out "| row | item | point | before | after | |" "|---|---|---|---|---|---|"
    lappend out {*}$bad
    lappend out "" "| row | tolerance | largest difference (item, point: before, after) |" "|---|---|---|"
    dict for {row w} $worst {
        lassign $w rd item point va vb
        lassign [tolerance $row] kind x
        set shown [expr {$kind eq "rel" ? "[format %.3f [expr {100 * $rd}]] %" : [format %.4g $rd]}]
        set tshown [expr {$kind eq "rel" ? "[expr {100 * $x}] %" : ($x == 0 ? "equal" : "$x")}]
        lappend out "| $row | $tshown | $shown ($item, $point: $va, $vb) |"
    }
    lappend out "" "within $ok of $n"
    puts [join $out \n]
    return [expr {$ok == $n ? 0 : 1}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} { puts stderr "usage: tclsh benches/reports/compare_figures.tcl BEFORE AFTER"; exit 2 }
    if {[catch {::cmpfig::main {*}$argv} rc]} { puts stderr "compare_figures.tcl: $rc"; exit 2 }
    exit $rc
}
