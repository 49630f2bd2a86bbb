# Where CI's time goes: a Markdown report from one run's bench log and, optionally, its CI log.
#
#   tclsh benches/reports/time_report.tcl -runs build/line8/bench/runs.txt ?-log CI_LOG? ?-title TEXT?
#
# -runs: the runs.txt the bench runner writes (benches/run.tcl): one line per ngspice run of a
# train, with its point, kind, settling repeat, period, settle and judged periods, simulated
# time (tstop), CPU and wall seconds. -log: the output of '.ci/run' (or 'make test'), from which
# the main job's and the tests' wall times ('== time:' lines of the Makefile), the bench runner's
# summary, the independent check's summary (benches/independent/check.tcl) and each test file's
# wall time ('test file wall times (s):' of tests/all.tcl) are read;
# lines may carry a leading epoch time stamp. Prints the report on stdout. Fails on a missing
# file, an unparsed run line, or a log without the lines it needs.

namespace eval ::timereport {}

# Runs of a runs.txt file: a list of dicts with the column names of its '# ' head line.
proc ::timereport::read_runs {path} {
    if {![file readable $path]} { error "runs file missing: $path" }
    set fh [open $path r]; set lines [split [string trim [read $fh]] \n]; close $fh
    set head [lindex $lines 0]
    if {![string match "# point kind *" $head]} { error "runs file $path: no column line" }
    set cols [lrange [regexp -all -inline {\S+} $head] 1 end]
    set runs {}
    foreach line [lrange $lines 1 end] {
        set toks [regexp -all -inline {\S+} $line]
        if {[llength $toks] != [llength $cols]} { error "runs file $path: unparsed line '$line'" }
        set d [dict create]
        foreach c $cols t $toks { dict set d $c $t }
        foreach c {tstop_ns cpu_s wall_s repeat} {
            if {![string is double -strict [dict get $d $c]]} { error "runs file $path: $c not a number in '$line'" }
        }
        lappend runs $d
    }
    return $runs
}

# The group of a run kind: 'lock250_step_3' -> 'lock250 step', 'mc100_long_2' -> 'mc100 long',
# 'slow_end' -> 'slow end'.
proc ::timereport::kind_group {kind} {
    if {[regexp {^(lock|mc)(\d+)_(step|long)_\d+$} $kind -> what f sub]} { return "$what$f $sub" }
    return [string map {_ { }} $kind]
}

# Sum runs by key (a command prefix giving a run's key). Returns a dict key -> {runs repeats
# ns cpu}.
proc ::timereport::sum_by {runs keycmd} {
    set out [dict create]
    foreach r $runs {
        set k [{*}$keycmd $r]
        if {![dict exists $out $k]} { dict set out $k {0 0 0.0 0.0} }
        lassign [dict get $out $k] n rep ns cpu
        dict set out $k [list [incr n] [expr {$rep + ([dict get $r repeat] > 1)}] \
                             [expr {$ns + [dict get $r tstop_ns]}] [expr {$cpu + [dict get $r cpu_s]}]]
    }
    return $out
}

proc ::timereport::point_kind {r} { list [dict get $r point] [kind_group [dict get $r kind]] }
proc ::timereport::kind_only {r} { kind_group [dict get $r kind] }
proc ::timereport::point_only {r} { dict get $r point }

# Stage times from a CI log: a dict with 'main' and 'tests' (s), 'bench' (the runner's summary
# line: {cpu wall}), 'independent' (the independent check's: {decks wall}) and 'files' (a list
# of {file s}). Fails when a needed line is missing.
proc ::timereport::read_log {path} {
    if {![file readable $path]} { error "log missing: $path" }
    set fh [open $path r]; set text [read $fh]; close $fh
    set d [dict create files {}]
    foreach line [split $text \n] {
        regsub {^\d{9,}\s} $line {} line
        if {[regexp {^== time: main job \(short form\) (\d+) s} $line -> s]} { dict set d main $s }
        if {[regexp {^== time: tests (\d+) s} $line -> s]} { dict set d tests $s }
        if {[regexp {^== \.ci/run finished in (\d+) s} $line -> s]} { dict set d ci $s }
        if {[regexp {ngspice CPU ([0-9.]+) s; wall ([0-9.]+) s} $line -> c w]} { dict set d bench [list $c $w] }
        if {[regexp {^check\.tcl: \d+ of \d+ comparison lines agree; (\d+) decks in ([0-9.]+) s} $line -> n w]} { dict set d independent [list $n $w] }
        if {[regexp {^test file wall times \(s\): (.*)$} $line -> list]} {
            foreach item [split $list ,] {
                if {![regexp {^\s*(\S+) ([0-9.]+)\s*$} $item -> f s]} { error "log $path: unparsed test time '$item'" }
                dict lappend d files [list $f $s]
            }
        }
    }
    foreach k {main tests bench independent} {
        if {![dict exists $d $k]} { error "log $path: no line for '$k'" }
    }
    if {[llength [dict get $d files]] == 0} { error "log $path: no test file wall times" }
    return $d
}

proc ::timereport::fmt {x} { format %.0f $x }

# The report as Markdown lines.
proc ::timereport::report {runs log title} {
    set L [list "## $title" ""]
    if {$log ne ""} {
        lappend L "| stage | wall (s) |" "|---|---|"
        if {[dict exists $log ci]} { lappend L "| .ci/run in all | [dict get $log ci] |" }
        lappend L "| main job, short form (make signoff FORM=short: build, sign-off, bench, checker, views) | [dict get $log main] |"
        lassign [dict get $log bench] bc bw
        lappend L "| of which the bench runner (ngspice CPU [fmt $bc] s) | [fmt $bw] |"
        lassign [dict get $log independent] dn dw
        lappend L "| of which the independent decks ($dn decks; their CPU by kind in build/line8/independent/comparison.md) | [fmt $dw] |"
        lappend L "| tests (tclsh tests/all.tcl) | [dict get $log tests] |"
        foreach f [dict get $log files] { lappend L "| - [lindex $f 0] | [fmt [lindex $f 1]] |" }
        lappend L ""
    }
    lappend L "Bench runs by point and kind (ngspice CPU seconds, one thread each; simulated ns is the sum of the runs' tstop; 'repeats' are settling runs after a train's first):" ""
    lappend L "| point | kind | runs | repeats | simulated ns | CPU s |" "|---|---|---|---|---|---|"
    set tot {0 0 0.0 0.0}
    dict for {k v} [sum_by $runs ::timereport::point_kind] {
        lassign $k p kind; lassign $v n rep ns cpu
        lappend L "| $p | $kind | $n | $rep | [fmt $ns] | [fmt $cpu] |"
    }
    lappend L "" "By point:" "" "| point | runs | simulated ns | CPU s |" "|---|---|---|---|"
    dict for {p v} [sum_by $runs ::timereport::point_only] {
        lassign $v n rep ns cpu
        lappend L "| $p | $n | [fmt $ns] | [fmt $cpu] |"
    }
    lappend L "" "By kind:" "" "| kind | runs | repeats | simulated ns | CPU s |" "|---|---|---|---|---|"
    set N 0; set NS 0.0; set CPU 0.0
    dict for {k v} [sum_by $runs ::timereport::kind_only] {
        lassign $v n rep ns cpu
        lappend L "| $k | $n | $rep | [fmt $ns] | [fmt $cpu] |"
        incr N $n; set NS [expr {$NS + $ns}]; set CPU [expr {$CPU + $cpu}]
    }
    lappend L "| all | $N | | [fmt $NS] | [fmt $CPU] |"
    return $L
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set o [dict create -runs "" -log "" -title "Where the time goes"]
    foreach {k v} $argv {
        if {![dict exists $o $k]} { puts stderr "time_report.tcl: unknown option '$k'"; exit 2 }
        dict set o $k $v
    }
    if {[dict get $o -runs] eq ""} { puts stderr "usage: tclsh benches/reports/time_report.tcl -runs RUNS ?-log CI_LOG? ?-title TEXT?"; exit 2 }
    if {[catch {
        set runs [::timereport::read_runs [dict get $o -runs]]
        set log [expr {[dict get $o -log] eq "" ? "" : [::timereport::read_log [dict get $o -log]]}]
        puts [join [::timereport::report $runs $log [dict get $o -title]] \n]
    } msg]} {
        puts stderr "time_report.tcl: $msg"
        exit 1
    }
}
