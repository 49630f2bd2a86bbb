# Tests of the specification checker (spec/check.tcl), the unmet list (spec/unmet.tcl) and the
# planted-fault list (spec/faults.tcl), against the rules of the *sled-taps statement of work*
# (CI rules): every gate has a case just past its limit on each side; a single corner or tap
# fails while the rest pass, at each position; a removed or garbled input fails; worst-value
# helpers are run on unequal inputs in both orders; the table's limits are compared with the
# statement's values; a row once met fails CI when missed.
#
# Run from the repository root: tclsh tests/all.tcl -file spec.test
# Inputs are the fixed files in tests/cases/spec/; temporary files (records) are written only
# under the system's temporary directory.

package require tcltest 2
namespace import -force ::tcltest::*

namespace eval ::spec::test {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable cases [file join $here cases spec]
    variable check_script [file join $root spec check.tcl]
    variable unmet_script [file join $root spec unmet.tcl]
}
source $::spec::test::unmet_script

# ---------------------------------------------------------------- helpers

# Path of a fixed case file. Argument: file name. Result: absolute path.
proc ::spec::test::case {name} { variable cases; file join $cases $name }

# The figure set of the passing size-8 files (sign-off and bench parts).
proc ::spec::test::pass_set {} {
    ::spec::check::parse_files [list [case pass_signoff.txt] [case pass_bench.txt]] 8
}

# A figure set with one key set to a value. Arguments: set, figure, item, corner, value.
proc ::spec::test::with_value {set figure item corner value} {
    dict set set [list $figure $item $corner] [dict create value $value file test line 0 run test]
    return $set
}

# The (id item corner) of every FAIL result of a judged set, as a sorted list.
proc ::spec::test::failures {judged} {
    set out {}
    foreach g [dict get $judged gating] {
        foreach r [lindex $g 1] {
            if {[dict get $r verdict] ne "PASS"} {
                lappend out [list [dict get $r id] [dict get $r item] [dict get $r corner]]
            }
        }
    }
    lsort $out
}

# A value just past (dir past) or just inside (dir inside) one side (min or max) of a row's
# limit: one unit for counts, the limit itself for a bool's inside, else 1e-3 of the limit
# (1e-6 absolute for a zero limit). Arguments: row dict, side, dir. Result: a number.
proc ::spec::test::near_limit {row side dir} {
    set lim [dict get $row $side]
    set unit [dict get $row unit]
    if {$unit eq "bool" && $dir eq "inside"} { return $lim }
    if {$unit in {count bool}} {
        set d 1
    } elseif {$lim == 0} {
        set d 1e-6
    } else {
        set d [expr {abs($lim) * 1e-3}]
    }
    set toward_past [expr {$side eq "max" ? 1 : -1}]
    set sign [expr {$dir eq "past" ? $toward_past : -$toward_past}]
    if {$unit in {count bool}} { return [expr {int($lim + $sign * $d)}] }
    return [expr {$lim + $sign * $d}]
}

# Run a script with tclsh. Arguments: script path, arguments. Result: list {exit-status output}
# with stdout and stderr together. No file is changed: run_raw passes the arguments as given.
proc ::spec::test::run_raw {script args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} {
            set status [lindex $ec 2]
            regsub {\n?child process exited abnormally$} $out {} out
        } else {
            set status crash
            set out "$out ($ec)"
        }
    }
    list $status $out
}

# A stand-in for the GDS of a build, made once per test process: a small file of fixed bytes
# in a temporary folder (the checker hashes it; it never reads it as a layout).
# Result: its path.
proc ::spec::test::test_gds {} {
    variable test_gds
    if {![info exists test_gds]} {
        set test_gds [write [file join [tempdir] sledtaps_line8.gds] "stand-in for a GDS: spec.test\n"]
        # made a second before the figures files that name it, so that none is older
        file mtime $test_gds [expr {[clock seconds] - 60}]
    }
    return $test_gds
}

# A copy of a figures file tied to the stand-in GDS: its text with the line
# '# build: gds sha256 <hash> sledtaps_line8.gds' appended at the end (so that line numbers
# in messages are unchanged), in a folder of its own, under the same file name. An empty or
# blank file is copied unchanged. Argument: path. Result: the copy's path.
proc ::spec::test::tied_copy {path} {
    set chan [open $path r]; set text [read $chan]; close $chan
    if {[string trim $text] ne ""} {
        append text "\n# build: [::spec::build::of_gds [test_gds]]\n"
    }
    write [file join [tempdir] [file tail $path]] $text
}

# Run the checker or the unmet list as the main job does: '-gds' with the stand-in GDS, and
# every figures file of tests/cases/spec given replaced by a copy tied to it (tied_copy); a
# record file (after -record) and a name that is no file are passed as given. Arguments:
# script path, arguments. Result: as run_raw.
proc ::spec::test::run {script args} {
    variable cases
    set out {}
    set after_record 0
    foreach a $args {
        if {!$after_record && [file isfile $a] && [file dirname [file normalize $a]] eq $cases} {
            lappend out [tied_copy $a]
        } else {
            lappend out $a
        }
        set after_record [expr {$a eq "-record"}]
    }
    run_raw $script -gds [test_gds] {*}$out
}

# A fresh directory under the system's temporary directory. Result: its path.
proc ::spec::test::tempdir {} {
    close [file tempfile path spec-test]
    file delete $path
    file mkdir $path
    return $path
}

# Write text to a file. Arguments: path, text. Result: the path.
proc ::spec::test::write {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    return $path
}

# Run a script with ::spec::rows replaced by a list of rows, restoring the table afterwards.
# Arguments: rows (each an id followed by option-value pairs, as ::spec::Row takes), script.
# Result: the script's result.
proc ::spec::test::with_rows {rows script} {
    set saved $::spec::rows
    set ::spec::rows {}
    try {
        foreach r $rows { ::spec::Row {*}$r }
        uplevel 1 $script
    } finally {
        set ::spec::rows $saved
    }
}

# Every line of an output that is an entry of the unmet list.
proc ::spec::test::entry_lines {output} {
    lsearch -all -inline -regexp [split $output \n] {^(NOT BUILT|UNMET|FAULT NOT BUILT|FAULT TEST NOT FOUND|FIGURES NOT READ) }
}

namespace eval ::spec::test {
    variable gating_rows {}
    foreach row [::spec::rows] {
        if {[::spec::check::is_gating $row]} { lappend gating_rows $row }
    }
}

# ---------------------------------------------------------------- the passing input

test spec-pass-1.0 {the passing size-8 files meet every built gating row} -body {
    set judged [::spec::check::judge_set [::spec::test::pass_set] 8]
    list [dict get $judged verdict] [dict get $judged failed] [::spec::test::failures $judged]
} -result {PASS 0 {}}

test spec-pass-1.1 {the table has built gating rows, so the checks below judge something} -body {
    expr {[llength $::spec::test::gating_rows] > 0}
} -result 1

test spec-pass-1.2 {check.tcl on the passing files: exit 0, one PASS line per required figure, no FAIL} -body {
    lassign [::spec::test::run $::spec::test::check_script -size 8 \
        [::spec::test::case pass_signoff.txt] [::spec::test::case pass_bench.txt]] status out
    set required 0
    foreach row $::spec::test::gating_rows { incr required [llength [::spec::check::required $row 8]] }
    set lines [split $out \n]
    list $status [llength [lsearch -all -regexp $lines {^PASS }]] [llength [lsearch -all -regexp $lines {^FAIL }]] \
        [lindex $lines end] [expr {$required > 0}]
} -result [list 0 [apply {{} {
    set n 0
    foreach row $::spec::test::gating_rows { incr n [llength [::spec::check::required $row 8]] }
    return $n
}}] 0 {check: PASS} 1]

test spec-pass-1.3 {a figure at a limit passes (limits are inclusive), for every side of every gating row} -body {
    set bad {}
    foreach row $::spec::test::gating_rows {
        foreach side {min max} {
            if {[dict get $row $side] eq "-"} continue
            if {[::spec::check::judge $row [dict get $row $side]] ne "PASS"} { lappend bad [dict get $row id]/$side }
        }
    }
    set bad
} -result {}

# ---------------------------------------------------------------- each limit, each side, each position

# For every built gating row and every side of its limit: every figure of the row just inside
# passes and every figure just past fails; and for every (item, corner) of the row, that one
# figure just past fails while the rest (from the passing files) pass, and the one failure
# named is that figure; just inside, it passes.
namespace eval ::spec::test {
    variable base [pass_set]
    foreach row $gating_rows {
        set id [dict get $row id]
        set figure [dict get $row figure]
        foreach side {min max} {
            if {[dict get $row $side] eq "-"} continue
            set past [near_limit $row $side past]
            set inside [near_limit $row $side inside]
            set all_inside $base
            set all_past $base
            foreach ic [::spec::check::required $row 8] {
                set all_inside [with_value $all_inside $figure {*}$ic $inside]
                set all_past [with_value $all_past $figure {*}$ic $past]
            }
            test spec-limit-$id-$side-all-inside "$id: every figure just inside the $side limit ($inside) passes" -body {
                dict get [::spec::check::judge_set $all_inside 8] verdict
            } -result PASS
            test spec-limit-$id-$side-all-past "$id: every figure just past the $side limit ($past) fails" -body {
                set judged [::spec::check::judge_set $all_past 8]
                list [dict get $judged verdict] [llength [failures $judged]]
            } -result [list FAIL [llength [::spec::check::required $row 8]]]
            foreach ic [::spec::check::required $row 8] {
                lassign $ic item corner
                set one_past [with_value $base $figure $item $corner $past]
                set one_inside [with_value $base $figure $item $corner $inside]
                test spec-limit-$id-$side-$item-$corner-past \
                    "$id: only $item $corner just past the $side limit ($past) fails, the rest pass" -body {
                    set judged [::spec::check::judge_set $one_past 8]
                    list [dict get $judged verdict] [failures $judged]
                } -result [list FAIL [list [list $id $item $corner]]]
                test spec-limit-$id-$side-$item-$corner-inside \
                    "$id: $item $corner just inside the $side limit ($inside) passes" -body {
                    dict get [::spec::check::judge_set $one_inside 8] verdict
                } -result PASS
            }
        }
    }
}

# For every built gating row and every (item, corner) of it: that one figure removed fails,
# named as missing, while the rest pass.
namespace eval ::spec::test {
    foreach row $gating_rows {
        set id [dict get $row id]
        foreach ic [::spec::check::required $row 8] {
            lassign $ic item corner
            set removed [dict remove $base [list [dict get $row figure] $item $corner]]
            test spec-missing-$id-$item-$corner "$id: the figure of $item $corner missing fails, never passes" -body {
                set judged [::spec::check::judge_set $removed 8]
                set values {}
                foreach g [dict get $judged gating] {
                    foreach r [lindex $g 1] {
                        if {[dict get $r verdict] ne "PASS"} { lappend values [dict get $r value] }
                    }
                }
                list [dict get $judged verdict] [failures $judged] $values
            } -result [list FAIL [list [list $id $item $corner]] missing]
        }
    }
}

test spec-limit-2.0 {check.tcl: one corner of D.line_current just past 250 uA exits 1 with one FAIL line} -body {
    lassign [::spec::test::run $::spec::test::check_script -size 8 \
        [::spec::test::case pass_signoff.txt] [::spec::test::case bench_current_past.txt]] status out
    list $status [lsearch -all -inline -regexp [split $out \n] {^FAIL }] [lindex [split $out \n] end]
} -result {1 {{FAIL D.line_current - ss_125 250.25 <=250}} {check: FAIL}}

test spec-limit-2.1 {a built-no row with a failing figure does not gate check.tcl} -body {
    set set [::spec::test::with_value [::spec::test::pass_set] dll_area_mm2 - - 0.5]
    list [dict get [lindex [::spec::check::judge_row [::spec::row UC1.area] $set 8] 0] verdict] \
        [dict get [::spec::check::judge_set $set 8] verdict]
} -result {FAIL PASS}

test spec-limit-2.2 {a stretch or model row with a failing figure gates nothing; a built binding, derived or sign-off row gates} -body {
    ::spec::test::with_rows {
        {X.binding -kind binding -figure fb -unit ns -max 1 -built yes}
        {X.stretch -kind stretch -figure fs -unit ns -max 1 -built yes}
        {X.model -kind model -figure fm -unit ns -max 1 -built yes}
        {X.derived_no -kind derived -figure fd -unit ns -max 1 -built no}
    } {
        set set {}
        foreach f {fb fs fm fd} { set set [::spec::test::with_value $set $f - - 2] }
        set judged [::spec::check::judge_set $set 8]
        list [dict get $judged verdict] [::spec::test::failures $judged] [llength [dict get $judged printed]] \
            [lmap r [dict get $judged notbuilt] {dict get $r id}]
    }
} -result {FAIL {{X.binding - -}} 2 X.derived_no}

test spec-limit-2.3 {a sign-off row with built no does not gate; with built yes it does} -body {
    ::spec::test::with_rows {
        {X.so_no -kind signoff -figure fa -unit count -max 0 -built no}
        {X.so_yes -kind signoff -figure fb -unit count -max 0 -built yes}
    } {
        set set [::spec::test::with_value {} fa - - 3]
        set set [::spec::test::with_value $set fb - - 3]
        ::spec::test::failures [::spec::check::judge_set $set 8]
    }
} -result {{X.so_yes - -}}

test spec-limit-2.4 {a gating row without a figure or without a limit cannot be judged: an error, not a pass} -body {
    list [catch {::spec::test::with_rows {{X.a -kind binding -unit ns -max 1 -built yes}} {
        ::spec::check::judge_set {} 8 }} m1] $m1 \
        [catch {::spec::test::with_rows {{X.b -kind binding -figure fb -unit ns -built yes}} {
        ::spec::check::judge_set {} 8 }} m2] $m2
} -result {1 {spec row X.a: gating row without a figure} 1 {spec row X.b: gating row without a limit}}

test spec-limit-2.5 {judge: inclusive limits on both sides, on a two-sided row} -body {
    set row [::spec::row D.tap_high_time]
    lmap v {0.2497 0.25 0.5 0.75 0.7508} { ::spec::check::judge $row $v }
} -result {FAIL PASS PASS PASS FAIL}

test spec-limit-2.6 {judge refuses a value that is not a finite number, rather than reading it as zero} -body {
    set row [::spec::row SO.drc_magic]
    lmap v {nan Inf {} abc 0x0 1e400} { catch {::spec::check::judge $row $v} }
} -result {1 1 1 1 1 1}

# ---------------------------------------------------------------- sizes

test spec-size-1.0 {required taps follow the size: tap0..tap4, tap0..tap8, tap0..tap16} -body {
    set row [::spec::row D.tap_pulses]
    lmap n {4 8 16} { ::spec::check::items_of $row $n }
} -result {{tap0 tap1 tap2 tap3 tap4} {tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8} {tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16}}

test spec-size-1.1 {size-8 files checked at size 16 fail: taps 9 to 16 are missing at each of the 4 sign-off corners} -body {
    lassign [::spec::test::run $::spec::test::check_script -size 16 \
        [::spec::test::case pass_signoff.txt] [::spec::test::case pass_bench.txt]] status out
    list $status [llength [lsearch -all -regexp [split $out \n] {^FAIL D.tap_pulses tap(9|1[0-6]) \S+ missing }]]
} -result {1 32}

test spec-size-1.2 {size-8 files checked at size 4 cannot be read: tap5 is not an item at size 4} -body {
    lassign [::spec::test::run $::spec::test::check_script -size 4 \
        [::spec::test::case pass_signoff.txt] [::spec::test::case pass_bench.txt]] status out
    list $status [string match "*item 'tap5' is not one of*" $out]
} -result {2 1}

test spec-size-1.3 {a size the specification does not name cannot run} -body {
    lassign [::spec::test::run $::spec::test::check_script -size 7 [::spec::test::case pass_signoff.txt]] status out
    list $status [string match "*size '7' is not one of the specification's sizes*" $out]
} -result {2 1}

# ---------------------------------------------------------------- damaged and missing inputs

# Each damaged input: file, exit status of check.tcl, a pattern its output must match.
namespace eval ::spec::test {
    variable damaged {
        bench_line_removed.txt   1 "*FAIL D.tap_pulses tap4 ff_125 missing <=0*check: FAIL"
        bench_missing_corner.txt 1 "*FAIL D.tap_high_time tap0 ss_125 missing*FAIL D.tap_high_time tap8 ss_125 missing*check: FAIL"
        bench_garbled_number.txt 2 "*bench_garbled_number.txt:5: value '3,8' is not a finite decimal number*"
        bench_duplicated_line.txt 2 "*bench_duplicated_line.txt:66: figure key 'line_supply_current_ua - ss_125' given twice (first at *bench_duplicated_line.txt:65)*"
        bench_no_run_line.txt    2 "*bench_no_run_line.txt: no '# run:' line*"
        bench_two_run_lines.txt  2 "*bench_two_run_lines.txt:7: second '# run:' line*"
        bench_nan.txt            2 "*bench_nan.txt:7: value 'nan' is not a finite decimal number*"
        bench_inf.txt            2 "*bench_inf.txt:66: value 'Inf' is not a finite decimal number*"
        bench_overflow.txt       2 "*bench_overflow.txt:66: value '1e400' is not a finite decimal number*"
        bench_hex.txt            2 "*bench_hex.txt:16: value '0x0' is not a finite decimal number*"
        bench_five_fields.txt    2 "*bench_five_fields.txt:67: expected '<figure> <item> <corner_temp> <value>', got 5 fields*"
        bench_three_fields.txt   2 "*bench_three_fields.txt:67: expected '<figure> <item> <corner_temp> <value>', got 3 fields*"
        bench_unknown_figure.txt 2 "*bench_unknown_figure.txt:68: figure 'line_delay_typo_ns' is named by no row*"
        bench_unknown_corner.txt 2 "*bench_unknown_corner.txt:68: corner 'sf_27' is not one of*"
        bench_unknown_item.txt   2 "*bench_unknown_item.txt:68: item 'tap9' is not one of*"
        empty.txt                2 "*empty.txt: empty file*"
        blank.txt                2 "*blank.txt: empty file*"
        no_figures.txt           2 "*no_figures.txt: holds no figures*"
        does-not-exist.txt       2 "*does-not-exist.txt: no such file*"
    }
    foreach {name status pattern} $damaged {
        test spec-input-check-$name "check.tcl on $name exits $status, never 0" -body {
            lassign [run $check_script -size 8 [case pass_signoff.txt] [case $name]] got out
            list $got [string match $pattern $out]
        } -result [list $status 1]
        test spec-input-unmet-$name "unmet.tcl on $name does not print a list that passes" -body {
            lassign [run $unmet_script -size 8 -record [case met_empty.txt] [case pass_signoff.txt] [case $name]] got out
            # A parse error stops the list (2); a missing figure lists its row as unmet (0).
            if {$status == 2} {
                list $got [string match $pattern $out]
            } else {
                list $got [string match "*\nUNMET D.tap_*" $out]
            }
        } -result [list [expr {$status == 2 ? 2 : 0}] 1]
    }
}

test spec-input-1.0 {the same file given twice is a repeated key: cannot run} -body {
    lassign [::spec::test::run $::spec::test::check_script -size 8 \
        [::spec::test::case pass_signoff.txt] [::spec::test::case pass_signoff.txt]] status out
    list $status [string match "*figure key 'drc_magic_errors - -' given twice*" $out]
} -result {2 1}

test spec-input-1.1 {no figures file at all cannot run} -body {
    lassign [::spec::test::run $::spec::test::check_script -size 8] status out
    list $status [string match "*no figures file given*" $out]
} -result {2 1}

test spec-input-1.2 {only the bench part: every sign-off row fails as missing} -body {
    lassign [::spec::test::run $::spec::test::check_script -size 8 [::spec::test::case pass_bench.txt]] status out
    list $status [lsearch -all -inline -regexp [split $out \n] {^FAIL }]
} -result {1 {{FAIL UC3.guard_ring_check - - missing <=0} {FAIL SO.drc_magic - - missing <=0} {FAIL SO.drc_klayout - - missing <=0} {FAIL SO.lvs - - missing >=1} {FAIL SO.pex - - missing <=0} {FAIL SO.joined - - missing <=0}}}

test spec-input-1.3 {an unknown option cannot run} -body {
    lassign [::spec::test::run $::spec::test::check_script -sise 8 [::spec::test::case pass_bench.txt]] status out
    list $status [string match "*unknown option '-sise'*" $out]
} -result {2 1}

test spec-input-1.4 {parse_file raises errorcode SPEC INPUT on a garbled file} -body {
    catch {::spec::check::parse_file [::spec::test::case bench_garbled_number.txt] 8} msg opts
    dict get $opts -errorcode
} -result {SPEC INPUT}

test spec-input-1.5 {parse_file returns the run text and one entry a figure line} -body {
    set p [::spec::check::parse_file [::spec::test::case pass_signoff.txt] 8]
    list [dict get $p run] [llength [dict get $p figures]] [dict get [lindex [dict get $p figures] 2] figure] \
        [dict get [lindex [dict get $p figures] 2] value] [dict get [lindex [dict get $p figures] 2] line]
} -result {{fixed test input, sign-off part (no tool run)} 6 lvs_clean 1 6}

# ---------------------------------------------------------------- the build a figures file judged

# Issue "Sign-off holes": the checker and the unmet list refuse figures that were not measured
# on the GDS being signed off (another build, or older than the GDS), so figures that a failed
# step left behind never count. Each case: a copy of the passing sign-off file changed one way.
namespace eval ::spec::test {
    # A copy of pass_signoff.txt with the given build text (or none when text is empty), written
    # into a fresh folder. Result: its path.
    proc with_build {text} {
        set chan [open [case pass_signoff.txt] r]; set body [read $chan]; close $chan
        if {$text ne ""} { append body "# build: $text\n" }
        write [file join [tempdir] pass_signoff.txt] $body
    }
    variable other_hash [string repeat 0 64]
}

namespace eval ::spec::test {

test spec-build-1.0 {check.tcl: both passing files tied to the GDS: exit 0 (the twin of the refusals below)} -body {
    lindex [::spec::test::run_raw $::spec::test::check_script -size 8 -gds [::spec::test::test_gds] \
        [::spec::test::with_build [::spec::build::of_gds [::spec::test::test_gds]]] \
        [::spec::test::tied_copy [::spec::test::case pass_bench.txt]]] 0
} -result 0

test spec-build-1.1 {check.tcl without -gds cannot run} -body {
    lassign [::spec::test::run_raw $::spec::test::check_script -size 8 \
        [::spec::test::tied_copy [::spec::test::case pass_signoff.txt]] [::spec::test::tied_copy [::spec::test::case pass_bench.txt]]] status out
    list $status [string match "*no -gds given*" $out]
} -result {2 1}

test spec-build-1.2 {check.tcl with -gds naming a missing file cannot run} -body {
    lassign [::spec::test::run_raw $::spec::test::check_script -size 8 -gds [file join [::spec::test::tempdir] none.gds] \
        [::spec::test::tied_copy [::spec::test::case pass_signoff.txt]] [::spec::test::tied_copy [::spec::test::case pass_bench.txt]]] status out
    list $status [string match "*no file*none.gds*" $out]
} -result {2 1}

# file variants: build text given to with_build, the message expected
variable build_cases {
    no-line     {}                                               "*no '# build:' line naming the GDS*"
    other-build {gds sha256 OTHER sledtaps_line8.gds}            "*made from another build*"
    garbled     {gds sha256 12345 sledtaps_line8.gds}            "*is not 'gds sha256 <64 hex digits> <file>'*"
    no-file     {gds sha256 SAME}                                "*is not 'gds sha256 <64 hex digits> <file>'*"
}
foreach {label text pattern} $build_cases {
    test spec-build-check-$label "check.tcl on a sign-off file with build line '$label': cannot run (2)" -body {
        set t [string map [list OTHER $other_hash SAME [::spec::build::sha256 [test_gds]]] $text]
        lassign [run_raw $check_script -size 8 -gds [test_gds] [with_build $t] [tied_copy [case pass_bench.txt]]] status out
        list $status [string match $pattern $out]
    } -result {2 1}
    test spec-build-unmet-$label "unmet.tcl on a sign-off file with build line '$label': FIGURES NOT READ, the list printed, exit 2" -body {
        set t [string map [list OTHER $other_hash SAME [::spec::build::sha256 [test_gds]]] $text]
        lassign [run_raw $unmet_script -size 8 -gds [test_gds] -record [case met_empty.txt] [with_build $t] [tied_copy [case pass_bench.txt]]] status out
        list $status [llength [lsearch -all -regexp [split $out \n] {^FIGURES NOT READ .*pass_signoff.txt}]] \
            [regexp -line {^unmet: \d+$} $out] [string match "*UNMET SO.lvs *no figure in the given files*" $out]
    } -result {2 1 1 1}
}

test spec-build-1.3 {check.tcl on a sign-off file with two build lines: cannot run} -body {
    set p [with_build [::spec::build::of_gds [test_gds]]]
    set chan [open $p a]; puts $chan "# build: [::spec::build::of_gds [test_gds]]"; close $chan
    lassign [run_raw $check_script -size 8 -gds [test_gds] $p [tied_copy [case pass_bench.txt]]] status out
    list $status [string match "*second '# build:' line*" $out]
} -result {2 1}

test spec-build-1.4 {a figures file older than the GDS (the GDS rewritten after it): check.tcl cannot run, unmet.tcl lists it as not read} -body {
    set gds [write [file join [tempdir] sledtaps_line8.gds] "stand-in for a GDS: spec-build-1.4\n"]
    set p [with_build [::spec::build::of_gds $gds]]
    file mtime $p [expr {[file mtime $gds] - 10}]
    lassign [run_raw $check_script -size 8 -gds $gds $p] s1 o1
    lassign [run_raw $unmet_script -size 8 -gds $gds -record [case met_empty.txt] $p] s2 o2
    list $s1 [string match "*older than*" $o1] $s2 [string match "*FIGURES NOT READ *pass_signoff.txt*older than*" $o2]
} -result {2 1 2 1}

test spec-build-1.5 {the same file one second newer than the GDS passes the build check (the twin of 1.4)} -body {
    set gds [write [file join [tempdir] sledtaps_line8.gds] "stand-in for a GDS: spec-build-1.5\n"]
    set p [with_build [::spec::build::of_gds $gds]]
    file mtime $gds [expr {[clock seconds] - 10}]
    file mtime $p [expr {[file mtime $gds] + 1}]
    ::spec::check::check_build [::spec::check::parse_file $p 8] $gds [::spec::build::sha256 $gds]
} -result {}

test spec-build-1.6 {unmet.tcl with -gds naming a missing file: every figures file listed as not read, the list printed, exit 2} -body {
    lassign [run_raw $unmet_script -size 8 -gds [file join [tempdir] none.gds] -record [case met_empty.txt] \
        [tied_copy [case pass_signoff.txt]] [tied_copy [case pass_bench.txt]]] status out
    list $status [llength [lsearch -all -regexp [split $out \n] {^FIGURES NOT READ }]] [regexp -line {^unmet: \d+$} $out]
} -result {2 2 1}

test spec-build-1.7 {unmet.tcl without -gds cannot make the list} -body {
    lassign [run_raw $unmet_script -size 8 -record [case met_empty.txt] \
        [tied_copy [case pass_signoff.txt]] [tied_copy [case pass_bench.txt]]] status out
    list $status [string match "*no -gds given*" $out]
} -result {2 1}

}

test spec-input-1.6 {is_number: finite decimals only} -body {
    list [lmap v {3.21 1e-3 0 -2 +4 .5 7. 1E3} {::spec::check::is_number $v}] \
         [lmap v {nan NaN inf -Inf 0x10 1e400 {} 1.2.3 3,8 1e 0b1} {::spec::check::is_number $v}]
} -result {{1 1 1 1 1 1 1 1} {0 0 0 0 0 0 0 0 0 0 0}}

# ---------------------------------------------------------------- worst, least and greatest values

test spec-worst-1.0 {greatest and least on unequal inputs, both orders} -body {
    list [::spec::check::greatest {3.1 3.9}] [::spec::check::greatest {3.9 3.1}] \
         [::spec::check::least {3.1 3.9}] [::spec::check::least {3.9 3.1}] \
         [::spec::check::greatest {-2 5 1}] [::spec::check::least {1 5 -2}]
} -result {3.9 3.9 3.1 3.1 5 -2}

test spec-worst-1.1 {later_of and earlier_of a rising and a falling delay, both orders} -body {
    list [::spec::check::later_of 2.0 2.5] [::spec::check::later_of 2.5 2.0] \
         [::spec::check::earlier_of 2.0 2.5] [::spec::check::earlier_of 2.5 2.0]
} -result {2.5 2.5 2.0 2.0}

test spec-worst-1.2 {worst_for a max-limit row is the greatest, both orders} -body {
    set row [::spec::row D.delay_fast_end]
    list [::spec::check::worst_for $row {3.1 3.9}] [::spec::check::worst_for $row {3.9 3.1}]
} -result {3.9 3.9}

test spec-worst-1.3 {worst_for a min-limit row is the least, both orders} -body {
    set row [::spec::row D.delay_slow_end]
    list [::spec::check::worst_for $row {10.5 12}] [::spec::check::worst_for $row {12 10.5}]
} -result {10.5 10.5}

test spec-worst-1.4 {worst_for a two-sided row is the value nearest or past either limit, both orders} -body {
    set row [::spec::row D.tap_high_time]
    list [::spec::check::worst_for $row {0.3 0.5}] [::spec::check::worst_for $row {0.5 0.3}] \
         [::spec::check::worst_for $row {0.7 0.5}] [::spec::check::worst_for $row {0.5 0.7}] \
         [::spec::check::worst_for $row {0.28 0.74}] [::spec::check::worst_for $row {0.74 0.28}]
} -result {0.3 0.3 0.7 0.7 0.74 0.74}

test spec-worst-1.5 {best_for is the opposite choice, both orders} -body {
    list [::spec::check::best_for [::spec::row D.delay_fast_end] {3.1 3.9}] \
         [::spec::check::best_for [::spec::row D.delay_fast_end] {3.9 3.1}] \
         [::spec::check::best_for [::spec::row D.delay_slow_end] {10.5 12}] \
         [::spec::check::best_for [::spec::row D.delay_slow_end] {12 10.5}] \
         [::spec::check::best_for [::spec::row D.tap_high_time] {0.3 0.5}] \
         [::spec::check::best_for [::spec::row D.tap_high_time] {0.5 0.3}]
} -result {3.1 3.1 12 12 0.5 0.5}

test spec-worst-1.6 {margin: positive inside, negative past, per side} -body {
    list [::spec::check::margin [::spec::row D.line_current] 200] \
         [::spec::check::margin [::spec::row D.line_current] 260] \
         [::spec::check::margin [::spec::row D.delay_slow_end] 12] \
         [::spec::check::margin [::spec::row D.delay_slow_end] 9]
} -result {50.0 -10.0 2.0 -1.0}

test spec-worst-1.7 {the worst line of a row names the corner holding the worst value, whichever corner it is} -body {
    set row [::spec::row D.delay_slow_end]
    set out {}
    foreach {tt ss ff} {11 12 13 13 11 12 12 13 11} {
        set set {}
        foreach c {tt_27 ss_125 ff_125} v [list $tt $ss $ff] {
            set set [::spec::test::with_value $set line_delay_at_vctrl_min_ns - $c $v]
        }
        set w [dict get [::spec::check::row_summary $row [::spec::check::judge_row $row $set 8]] worst]
        lappend out [dict get $w corner]
    }
    set out
} -result {tt_27 ss_125 ff_125}

test spec-worst-1.8 {the worst line of a max-limit row names the greatest, whichever corner it is} -body {
    set row [::spec::row D.line_current]
    set out {}
    foreach {tt ss ff} {240 200 210 200 240 210 210 200 240} {
        set set {}
        foreach c {tt_27 ss_125 ff_125} v [list $tt $ss $ff] {
            set set [::spec::test::with_value $set line_supply_current_ua - $c $v]
        }
        set w [dict get [::spec::check::row_summary $row [::spec::check::judge_row $row $set 8]] worst]
        lappend out [dict get $w corner]
    }
    set out
} -result {tt_27 ss_125 ff_125}

# ---------------------------------------------------------------- the table against the statement

test spec-sow-1.0 {supply, frequencies, corners, temperatures and sizes are the statement's} -body {
    # "The supply is 1.8 V, using nfet_01v8 and pfet_01v8."
    # "locks for every reference from 100 MHz to 250 MHz at tt, ss and ff and from -40 to 125 C;"
    # "It tiles hand-drawn leaf cells into DLLs of 4, 8 and 16 stages"
    # "Use case 1, needed first: a locked 8-stage DLL at 1.8 V."
    list [expr {$::spec::vdd == 1.8}] [expr {$::spec::freq_min_hz == 100e6}] [expr {$::spec::freq_max_hz == 250e6}] \
        $::spec::process_corners [expr {$::spec::temp_min == -40}] [expr {$::spec::temp_max == 125}] \
        $::spec::sizes [expr {$::spec::default_size == 8}] $::spec::kit
} -result {1 1 1 {tt ss ff} 1 1 {4 8 16} 1 sky130A}

# Binding rows of use case 1: id, figure unit, side, limit typed from the statement.
test spec-sow-1.1 {the limits of use case 1 are the statement's} -body {
    # "locks for every reference from 100 MHz to 250 MHz at tt, ss and ff and from -40 to 125 C;"
    # "after trim, the largest error of any adjacent phase step from T/8 is at most 15 ps at
    #  250 MHz, across 40 fixed-seed Monte Carlo samples;"
    # "accumulated thermal jitter at the last tap is at most 3 ps rms at 250 MHz;"
    # "total supply current is at most 500 uA at 250 MHz at every corner;"
    # "lock from reset takes at most 2 us;"
    # "the layout covers at most 0.02 mm2."
    set out {}
    foreach {id unit side limit} {
        UC1.lock bool min 1
        UC1.phase_step ps max 15
        UC1.jitter ps max 3
        UC1.current uA max 500
        UC1.lock_time us max 2
        UC1.area mm2 max 0.02
    } {
        set row [::spec::row $id]
        set other [expr {$side eq "min" ? "max" : "min"}]
        lappend out [list $id [dict get $row kind] [dict get $row unit] \
            [expr {[dict get $row $side] == $limit}] [dict get $row $other]]
    }
    set out
} -result {{UC1.lock binding bool 1 -} {UC1.phase_step binding ps 1 -} {UC1.jitter binding ps 1 -} {UC1.current binding uA 1 -} {UC1.lock_time binding us 1 -} {UC1.area binding mm2 1 -}}

test spec-sow-1.2 {lock and current are judged at tt, ss and ff and at -40 and 125 C} -body {
    # "locks for every reference from 100 MHz to 250 MHz at tt, ss and ff and from -40 to 125 C;"
    # "total supply current is at most 500 uA at 250 MHz at every corner;"
    lmap id {UC1.lock UC1.current} { lsort [::spec::corner_pairs $id] }
} -result {{ff_-40 ff_125 ss_-40 ss_125 tt_-40 tt_125} {ff_-40 ff_125 ss_-40 ss_125 tt_-40 tt_125}}

test spec-sow-1.3 {the phase-step rows hold 15 ps over 40 Monte Carlo samples} -body {
    # "after trim, the largest error of any adjacent phase step from T/8 is at most 15 ps at
    #  250 MHz, across 40 fixed-seed Monte Carlo samples;"
    # "Acceptance: all Monte Carlo samples meet the phase-step row after trim."
    # The table has no separate sample-count field; the count is read from the row's text.
    list [regexp {across (\d+) fixed-seed Monte Carlo samples} [dict get [::spec::row UC1.phase_step] text] -> n] $n \
        [expr {[dict get [::spec::row UC2.phase_step_all] max] == 15}]
} -result {1 40 1}

test spec-sow-1.4 {derived limits follow from the statement's frequencies and binding limits} -body {
    # "locks for every reference from 100 MHz to 250 MHz": one period of 250 MHz is 4 ns, of
    # 100 MHz 10 ns. "total supply current is at most 500 uA": the line's budget is half.
    # "the layout covers at most 0.02 mm2": the line's budget is 30 %.
    set close {{a b} { expr {abs($a - $b) <= 1e-9 * abs($b)} }}
    list [apply $close [dict get [::spec::row D.delay_fast_end] max] [expr {1e9 / 250e6}]] \
         [apply $close [dict get [::spec::row D.delay_slow_end] min] [expr {1e9 / 100e6}]] \
         [apply $close [dict get [::spec::row D.line_current] max] [expr {500 / 2.0}]] \
         [apply $close [dict get [::spec::row D.line_area] max] [expr {0.3 * 0.02}]] \
         [dict get [::spec::row D.tap_high_time] min] [dict get [::spec::row D.tap_high_time] max] \
         [dict get [::spec::row D.tap_pulses] max]
} -result {1 1 1 1 0.25 0.75 0}

test spec-sow-1.5 {bench rows are judged at typical and at least two extreme corners} -body {
    # "a script holds each measured figure against the specification table at typical and at
    #  least two extreme corners"
    set out {}
    foreach row $::spec::test::gating_rows {
        set pairs [::spec::corner_pairs [dict get $row id]]
        if {![llength $pairs]} continue
        set typical [llength [lsearch -all -glob $pairs tt_*]]
        set extreme [llength [lsearch -all -regexp $pairs {^(ss|ff)_}]]
        if {$typical < 1 || $extreme < 2} { lappend out [dict get $row id] }
    }
    list $out $::spec::signoff_corners
} -result {{} {tt_27 ss_125 ff_125 ff_-40}}

test spec-sow-1.6 {every binding row of the statement stays in the table} -body {
    # "every row of this brief's table stays"
    set missing {}
    foreach id {UC1.lock UC1.phase_step UC1.jitter UC1.current UC1.lock_time UC1.area
                UC2.trim_load UC2.controller UC2.phase_step_all UC3.n4 UC3.n16 UC3.guard_ring_check} {
        if {[catch {::spec::row $id} row] || [dict get $row kind] ne "binding"} { lappend missing $id }
    }
    set missing
} -result {}

# ---------------------------------------------------------------- the planted-fault list

test spec-faults-1.0 {one entry per planted fault; built yes for the DRC, LVS, guard-ring, joined-by-conductors, stale-figures and spec-check faults} -body {
    lmap f [::spec::faults::entries] { list [dict get $f id] [dict get $f built] }
} -result {{F.drc_spacing_cut yes} {F.lvs_w_past_tolerance yes} {F.lvs_l_past_tolerance yes} {F.lvs_ports_swapped yes} {F.lvs_net_opened yes} {F.lvs_nets_shorted yes} {F.joined_vdd_cut_leaf yes} {F.joined_vdd_cut_one_buffer yes} {F.guard_tie_erased yes} {F.guard_ring_open_buffer yes} {F.guard_ring_open_one_device yes} {F.gds_via_deleted yes} {F.drc_nwell_removed yes} {F.lvs_pin_label_moved yes} {F.stale_figures yes} {F.spec_check_cases yes} {F.starving_nfet_missized no} {F.pfd_up_down_swapped no} {F.filter_cap_opened no} {F.trim_bits_reversed no} {F.guard_ring_missing yes}}

test spec-faults-1.1 {every fault names an existing row or none} -body {
    set bad {}
    foreach f [::spec::faults::entries] {
        if {[dict get $f row] ne "-" && [catch {::spec::row [dict get $f row]}]} { lappend bad [dict get $f id] }
    }
    set bad
} -result {}

test spec-faults-1.2 {a built fault without a test, or a built field other than yes or no, is refused} -body {
    list [catch {::spec::faults::Fault F.x -built yes} m1] $m1 [catch {::spec::faults::Fault F.y -built maybe} m2] $m2
} -result {1 {fault F.x: built yes without a test} 1 {fault F.y: built must be yes or no}}

# ---------------------------------------------------------------- the unmet list

test spec-unmet-1.0 {a not-built row appears; a met row does not; the last line counts the entries} -body {
    lassign [::spec::test::run $::spec::test::unmet_script -size 8 -record [::spec::test::case met_empty.txt] \
        [::spec::test::case pass_signoff.txt] [::spec::test::case pass_bench.txt]] status out
    set lines [split $out \n]
    set entries [::spec::test::entry_lines $out]
    list $status \
        [llength [lsearch -all -regexp $lines {^NOT BUILT UC1\.lock \[binding\] .* -- not built}]] \
        [llength [lsearch -all -regexp $lines {^(UNMET|NOT BUILT) D\.line_area }]] \
        [llength [lsearch -all -regexp $lines {^UNMET }]] \
        [expr {[lindex $lines end] eq "unmet: [llength $entries]"}]
} -result {0 1 0 0 1}

test spec-unmet-1.1 {a built row just past its limit is listed with the figure reached and its run text} -body {
    lassign [::spec::test::run $::spec::test::unmet_script -size 8 -record [::spec::test::case met_empty.txt] \
        [::spec::test::case pass_signoff.txt] [::spec::test::case bench_area_past.txt]] status out
    list $status [lsearch -all -inline -regexp [split $out \n] {^UNMET }]
} -result {0 {{UNMET D.line_area [derived] the line's layout covers at most 0.006 mm2: 30 % of the row, the rest for loop filter MiM, PFD, charge pump, trim loads and controller -- reached 0.006006 mm2 at - - (worst of 1 given; limit <=0.006 mm2; 0 missing), run: fixed test input, damaged bench part (no tool run)}}}

test spec-unmet-1.2 {a row of the record that now misses makes unmet.tcl exit non-zero} -setup {
    set dir [::spec::test::tempdir]
    set record [::spec::test::write [file join $dir met.txt] "# a temporary record\nD.line_area\n"]
} -body {
    lassign [::spec::test::run $::spec::test::unmet_script -size 8 -record $record \
        [::spec::test::case pass_signoff.txt] [::spec::test::case bench_area_past.txt]] status out
    list $status [string match "*UNMET D.line_area *(recorded as met: fails CI)*" $out] \
        [string match "*RECORDED ROW MISSED D.line_area*" $out] \
        [string match "*rows recorded as met are now missed or missing: D.line_area*" $out]
} -cleanup {
    file delete -force $dir
} -result {1 1 1 1}

test spec-unmet-1.3 {a row of the record that the figures lack makes unmet.tcl exit non-zero} -setup {
    set dir [::spec::test::tempdir]
    set record [::spec::test::write [file join $dir met.txt] "SO.lvs\n"]
} -body {
    lassign [::spec::test::run $::spec::test::unmet_script -size 8 -record $record \
        [::spec::test::case pass_bench.txt]] status out
    list $status [string match "*UNMET SO.lvs *no figure in the given files*" $out]
} -cleanup {
    file delete -force $dir
} -result {1 1}

test spec-unmet-1.4 {a row of the record that is met exits 0} -setup {
    set dir [::spec::test::tempdir]
    set record [::spec::test::write [file join $dir met.txt] "D.line_area\nSO.lvs\n"]
} -body {
    lassign [::spec::test::run $::spec::test::unmet_script -size 8 -record $record \
        [::spec::test::case pass_signoff.txt] [::spec::test::case pass_bench.txt]] status out
    list $status [string match "*record: $record (2 rows once met)*" $out]
} -cleanup {
    file delete -force $dir
} -result {0 1}

test spec-unmet-1.5 {a record that is missing, names an unknown row, or a row that gates nothing cannot be read} -setup {
    set dir [::spec::test::tempdir]
    set unknown [::spec::test::write [file join $dir unknown.txt] "D.no_such_row\n"]
    set stretch [::spec::test::write [file join $dir stretch.txt] "NR.ptat_bias\n"]
    set twice [::spec::test::write [file join $dir twice.txt] "SO.lvs\nSO.lvs\n"]
} -body {
    set out {}
    foreach rec [list [file join $dir none.txt] $unknown $stretch $twice] {
        lappend out [lindex [::spec::test::run $::spec::test::unmet_script -size 8 -record $rec \
            [::spec::test::case pass_signoff.txt] [::spec::test::case pass_bench.txt]] 0]
    }
    set out
} -cleanup {
    file delete -force $dir
} -result {2 2 2 2}

test spec-unmet-1.6 {-update-record adds the rows met and no others; a second run adds none} -setup {
    set dir [::spec::test::tempdir]
    set record [::spec::test::write [file join $dir met.txt] "# a temporary record\n"]
} -body {
    set args [list -size 8 -record $record -update-record \
        [::spec::test::case pass_signoff.txt] [::spec::test::case bench_current_past.txt]]
    set s1 [lindex [::spec::test::run $::spec::test::unmet_script {*}$args] 0]
    set first [::spec::unmet::read_record $record]
    set s2 [lindex [::spec::test::run $::spec::test::unmet_script {*}$args] 0]
    set expected {}
    foreach row $::spec::test::gating_rows {
        if {[dict get $row id] ne "D.line_current"} { lappend expected [dict get $row id] }
    }
    list $s1 $s2 [expr {$first eq $expected}] [expr {[::spec::unmet::read_record $record] eq $expected}] \
        [expr {"D.line_current" in $first}]
} -cleanup {
    file delete -force $dir
} -result {0 0 1 1 0}

test spec-unmet-1.7 {the committed record can be read} -body {
    set ids [::spec::unmet::read_record [file join $::spec::test::root spec met.txt]]
    expr {[llength $ids] >= 0}
} -result 1

test spec-unmet-1.8 {N counts the entries: a small table with typed expectations} -body {
    ::spec::test::with_rows {
        {X.a -kind binding -figure fa -unit ns -max 1 -built yes}
        {X.b -kind derived -figure fb -unit ns -max 1 -built no}
        {X.c -kind stretch -built no}
        {X.d -kind signoff -figure fd -unit count -min 1 -built yes}
        {X.e -kind model -figure fe -unit ns -max 1 -built yes}
    } {
        set faults [list \
            [dict create id F.1 plants p1 check c1 built no test - row X.b] \
            [dict create id F.2 plants p2 check c2 built no test - row -] \
            [dict create id F.3 plants p3 check c3 built yes test tests/spec.test row -] \
            [dict create id F.4 plants p4 check c4 built yes test {tests/<file>} row -]]
        set set [::spec::test::with_value {} fa - - 2]
        set set [::spec::test::with_value $set fd - - 1]
        set set [::spec::test::with_value $set fe - - 5]
        set result [::spec::unmet::make_list $set 8 $faults {} $::spec::test::root]
        set lines [dict get $result lines]
        list [dict get $result count] [lindex $lines end] [dict get $result met] [dict get $result missed] \
            [lmap l [::spec::test::entry_lines [join $lines \n]] {
                regexp {^(NOT BUILT|UNMET|FAULT NOT BUILT|FAULT TEST NOT FOUND) ([^ :]+)} $l -> tag id
                list $tag $id
            }] \
            [llength [lsearch -all -regexp $lines {^    planted fault F\.1:}]] \
            [llength [lsearch -all -regexp $lines {^PRINTED X\.e .* 5 }]]
    }
} -result {5 {unmet: 5} X.d {} {{UNMET X.a} {{NOT BUILT} X.b} {{NOT BUILT} X.c} {{FAULT NOT BUILT} F.2} {{FAULT TEST NOT FOUND} F.4}} 1 1}

test spec-unmet-1.9 {the list is empty only when every row is built and met and every fault built with its test} -body {
    ::spec::test::with_rows {
        {X.a -kind binding -figure fa -unit ns -max 1 -built yes}
        {X.s -kind stretch -figure fs -unit ns -max 1 -built yes}
    } {
        set faults [list [dict create id F.3 plants p3 check c3 built yes test tests/spec.test row -]]
        set set [::spec::test::with_value {} fa - - 1]
        set set [::spec::test::with_value $set fs - - 9]
        set result [::spec::unmet::make_list $set 8 $faults {X.a} $::spec::test::root]
        list [dict get $result count] [lindex [dict get $result lines] end] [dict get $result missed]
    }
} -result {0 {unmet: 0} {}}

test spec-unmet-1.10 {a recorded row missed inside make_list is reported as missed} -body {
    ::spec::test::with_rows {
        {X.a -kind binding -figure fa -unit ns -max 1 -built yes}
    } {
        set set [::spec::test::with_value {} fa - - 1.001]
        dict get [::spec::unmet::make_list $set 8 {} {X.a} $::spec::test::root] missed
    }
} -result X.a

test spec-unmet-1.11 {a missing figures file still prints the list, names the file as an entry, lists its rows unmet, and exits 2} -body {
    lassign [::spec::test::run $::spec::test::unmet_script -size 8 -record [::spec::test::case met_empty.txt] \
        [::spec::test::case pass_signoff.txt] [::spec::test::case does-not-exist.txt]] status out
    set lines [split $out \n]
    set entries [::spec::test::entry_lines $out]
    list $status \
        [llength [lsearch -all -regexp $lines {^FIGURES NOT READ .*does-not-exist.txt -- }]] \
        [llength [lsearch -all -regexp $lines {^UNMET D\.line_area .*no figure in the given files}]] \
        [llength [lsearch -all -regexp $lines {^NOT BUILT UC1\.lock }]] \
        [llength [lsearch -all -regexp $lines {^UNMET SO\.}]] \
        [expr {[lsearch -exact $lines "unmet: [llength $entries]"] >= 0}]
} -result {2 1 1 1 0 1}

test spec-unmet-1.12 {a garbled figures file still prints the list and exits 2; a recorded row it carried is shown missed} -setup {
    set dir [::spec::test::tempdir]
    set record [::spec::test::write [file join $dir met.txt] "D.line_area\n"]
} -body {
    lassign [::spec::test::run $::spec::test::unmet_script -size 8 -record $record \
        [::spec::test::case pass_signoff.txt] [::spec::test::case bench_garbled_number.txt]] status out
    set lines [split $out \n]
    list $status \
        [llength [lsearch -all -regexp $lines {^FIGURES NOT READ .*bench_garbled_number.txt}]] \
        [llength [lsearch -all -regexp $lines {^RECORDED ROW MISSED D\.line_area}]]
} -result {2 1 1}

cleanupTests
