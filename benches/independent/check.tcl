# The runner's figures against the independent deck (line8_train.sp, written for this project
# apart from the runner's deck generator) at every point of the run:
# the main job's step `make independent` (after `make bench`, before the checker).
#
#   tclsh benches/independent/check.tcl -bench DIR -netlist F -out DIR ?-jobs J?
#
# -bench: the runner's output folder (figures.txt, extra.txt, mc_samples.txt, of one form);
# -netlist: the netlist that run measured (its '# build:' line names the GDS); -out: a folder
# per deck run and the outputs; -jobs: decks side by side (default 2, one ngspice thread each).
# Runs the decks of compare.tcl's deck_runs, compares (compare.tcl, which gives the kinds and
# tolerances) and writes into -out:
#   comparison.md    the decks' CPU time by kind of run, the largest difference per kind and
#                    point, every line that does not agree, 'agree K of M'
#   lines.txt        every comparison line (kind, point, item, runner, deck, difference,
#                    tolerance, verdict)
#   independent.txt  the figures file of row SO.independent: '# run:', the netlist's '# build:'
#                    line, '# form:' of the runner's files, then 'independent_disagreements - -
#                    <count of lines that differ or were not compared>' (the checker judges it)
# Exit status: 0 when the files were written, whatever the count (spec/check.tcl fails a count
# above 0); 1 when they could not be (a runner file missing or garbled, no netlist, no build
# line); 2 on a usage error (an unknown option or one without a value, -bench, -netlist or
# -out missing, -jobs not a whole number of at least 1). A deck that fails is counted, never
# skipped.

source [file join [file dirname [file normalize [info script]]] compare.tcl]

# Print a message (and with status 2 the usage) on stderr and exit with status.
proc stop {status msg} {
    puts stderr "check.tcl: $msg"
    if {$status == 2} { puts stderr "usage: tclsh benches/independent/check.tcl -bench DIR -netlist F -out DIR ?-jobs J?" }
    exit $status
}
set o [dict create -jobs 2]
foreach {a v} $argv {
    if {$a ni {-bench -netlist -out -jobs} || $v eq ""} { stop 2 "bad argument '$a'" }
    dict set o $a $v
}
foreach k {-bench -netlist -out} { if {![dict exists $o $k]} { stop 2 "missing $k" } }
if {![string is integer -strict [dict get $o -jobs]] || [dict get $o -jobs] < 1} {
    stop 2 "-jobs must be a whole number of at least 1, got '[dict get $o -jobs]'"
}
set out [file normalize [dict get $o -out]]
file mkdir $out
foreach f {comparison.md lines.txt independent.txt} { file delete -force [file join $out $f] }

set t0 [clock milliseconds]
if {[catch {
    set bench [::sledtaps::independent::read_bench [dict get $o -bench]]
    set netlist [file normalize [dict get $o -netlist]]
    set build [::spec::build::read_line $netlist *]
    set runs [::sledtaps::independent::deck_runs $bench]
} msg]} { stop 1 "cannot compare: $msg" }
puts "check.tcl: [llength $runs] deck runs, [dict get $o -jobs] at a time"
set decks [::sledtaps::independent::run_decks $runs $netlist [file join $out decks] [dict get $o -jobs]]
set lines [::sledtaps::independent::compare $bench $runs $decks]
set bad [::sledtaps::independent::disagreements $lines]
set wall [expr {([clock milliseconds] - $t0) / 1000.0}]

set cmd "tclsh benches/independent/check.tcl -bench {[::sledtaps::bench::relpath [dict get $o -bench]]} -netlist {[::sledtaps::bench::relpath $netlist]} -out {[::sledtaps::bench::relpath $out]} -jobs [dict get $o -jobs]"
set head [::sledtaps::bench::run_line $cmd $netlist]
set fh [open [file join $out comparison.md] w]
puts $fh [::sledtaps::independent::report $lines "<!-- $head -->\n\n[llength $runs] deck runs, wall [format %.0f $wall] s ([dict get $o -jobs] at a time).\n\n[::sledtaps::independent::cost_table $runs $decks]"]
close $fh
set fh [open [file join $out lines.txt] w]
puts $fh "# kind | point | item | runner | deck | difference | tolerance | verdict"
foreach l $lines {
    puts $fh [join [list [dict get $l kind] [dict get $l point] [dict get $l item] [dict get $l runner] [dict get $l deck] \
                        [::sledtaps::independent::DiffText $l] "[dict get $l rule] [dict get $l tol]" [dict get $l verdict]] " | "]
}
close $fh
set fh [open [file join $out independent.txt] w]
puts $fh "$head\n# form: [dict get $bench form]\nindependent_disagreements - - $bad"
close $fh
puts "check.tcl: [expr {[llength $lines] - $bad}] of [llength $lines] comparison lines agree; [llength $runs] decks in [format %.0f $wall] s; [file join $out comparison.md]"
exit 0
