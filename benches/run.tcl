# Runs the benches of benches/bench.tcl at every point and Monte Carlo sample of a form and
# writes the figures.
#
#   tclsh benches/run.tcl -netlist F -cell sledtaps_line8 -size 8 -out DIR ?-jobs J? ?-short?
#         ?-points LIST? ?-mc_points LIST|none? ?-mc_samples K? ?-mc_first_seed S? ?-kit NAME?
#         ?-hints FILE|none? ?-steps K?
#
# -jobs: ngspice runs side by side (default 2), one thread each, one worker folder each
# (DIR/work/w<i>, which keeps decks, logs, result files and the saved model sections).
# -short: the short form for CI (the specification's short points and short Monte Carlo,
# fewer judged periods). -points, -mc_points, -mc_samples, -mc_first_seed: instead of the
# specification's for the form (-mc_points none: no Monte Carlo); -corners is taken as -points.
# -hints: an earlier run's extra.txt (the committed one of the last full run:
# views/line<N>/sledtaps_line<N>_extra.txt), whose lock points and settled states say where the
# runs start (never what counts as settled or locked); none (the default): no hints.
# -steps K: the maximum time steps per period of every run (maximum step T/K) instead of the
# form's (campaign.tcl, form_lengths), for a comparison run.
# Deletes DIR/figures.txt, DIR/extra.txt and DIR/mc_samples.txt first, then writes them: the
# head '# run: ...', the netlist's '# build: ...' line, '# form: full|short'; figures.txt then
# '<figure> <item> <point> <value>' for the specification's rows; extra.txt informative
# figures; mc_samples.txt one line per Monte Carlo sample. Exits 1 if any run failed or any
# figure is missing, 2 on a usage error. Also writes DIR/runs.txt: every ngspice run of a train,
# one line each (benches/reports/time_report.tcl reads it).
# Each ngspice run is under a hang guard of 900 s (benches/ngspice.tcl); BENCH_HANG_GUARD_S in
# the environment sets another, for the tests of its expiry. A guard that expires fails the
# run and the runner.

set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]

proc usage {msg} {
    puts stderr "run.tcl: $msg"
    puts stderr "usage: tclsh benches/run.tcl -netlist F -cell CELL -size N -out DIR ?-jobs J? ?-short? ?-points LIST? ?-mc_points LIST|none? ?-mc_samples K? ?-mc_first_seed S? ?-kit NAME? ?-hints FILE|none? ?-steps K?"
    exit 2
}

set opts [dict create]
set args $argv
while {[llength $args]} {
    set a [lindex $args 0]; set args [lrange $args 1 end]
    switch -- $a {
        -short { dict set opts -short 1 }
        -corners - -points - -netlist - -cell - -size - -out - -jobs - -kit - -mc_points - -mc_samples - -mc_first_seed - -hints - -steps {
            if {![llength $args]} { usage "$a needs a value" }
            if {$a eq "-corners"} { set a -points }
            dict set opts $a [lindex $args 0]; set args [lrange $args 1 end]
        }
        default { usage "unknown argument '$a'" }
    }
}
foreach k {-netlist -cell -out} { if {![dict exists $opts $k]} { usage "missing $k" } }
set o [dict merge [::sledtaps::bench::run_defaults] $opts]
# figures of an earlier run never stand in for this one's: removed before anything runs
foreach f {figures.txt extra.txt mc_samples.txt runs.txt} { file delete -force [file join [dict get $o -out] $f] }

set t0 [clock milliseconds]
if {[catch {::sledtaps::bench::run_all $o} r]} {
    puts stderr "run.tcl: FAILED before running: $r"
    exit 1
}
set plan [dict get $r plan]
# every ngspice run of the benches, for the time report (benches/reports/time_report.tcl)
set fh [open [file join [dict get $o -out] runs.txt] w]
puts $fh [join [::sledtaps::bench::runlog_lines] \n]
close $fh
set cmd "tclsh benches/run.tcl -netlist {[::sledtaps::bench::relpath [dict get $o -netlist]]} -out {[::sledtaps::bench::relpath [dict get $o -out]]} -cell [dict get $o -cell] -size [dict get $o -size] -jobs [dict get $o -jobs] -points {[dict get $plan points]} -mc_points {[expr {[llength [dict get $plan mc]] ? [dict get $plan mc] : "none"}]} -mc_samples [llength [dict get $plan mc_seeds]] -mc_first_seed [expr {[llength [dict get $plan mc_seeds]] ? [lindex [dict get $plan mc_seeds] 0] : "-"}] -hints {[expr {[dict get $o -hints] eq "none" ? "none" : [::sledtaps::bench::relpath [dict get $o -hints]]}]} -steps [expr {[dict get $o -steps] eq "" ? [dict get $plan lengths steps] : [dict get $o -steps]}][expr {[dict get $o -short] ? { -short} : {}}]"
set runline [::sledtaps::bench::run_line $cmd [dict get $o -netlist]]
set status 0
if {[catch {::sledtaps::bench::write_figures [dict get $o -out] $runline $r [dict get $o -size]} missing]} {
    puts stderr "run.tcl: FAILED writing figures: $missing"
    set status 1
    set missing {}
}
foreach p [::sledtaps::bench::check_figures_file [file join [dict get $o -out] figures.txt] \
               [dict get $plan points] [dict get $o -size] [dict get $plan mc] [dict get $plan form]] {
    puts stderr "run.tcl: figures file: $p"
    set status 1
}
foreach e [dict get $r errors] {
    puts stderr "run.tcl: FAILED: [lindex $e 0]: [lindex $e 1]"
    set status 1
}
foreach m $missing {
    puts stderr "run.tcl: missing figure: $m"
    set status 1
}
set total 0.0
foreach p [dict get $plan points] {
    if {![dict exists $r results $p]} { continue }
    foreach x [::sledtaps::bench::point_extras [dict get $r results $p] [dict get $o -size]] {
        if {[lindex $x 0] eq "cpu_s"} {
            puts "run.tcl: $p: [format %.1f [lindex $x 2]] s of ngspice CPU"
            set total [expr {$total + [lindex $x 2]}]
        }
    }
}
foreach m [dict get $plan mc] {
    lassign $m p f
    set cpu 0.0
    dict for {s run} [dict get $r mc $p] { set cpu [expr {$cpu + [dict get $run search_cpu]}] }
    puts "run.tcl: $p at $f MHz: [dict size [dict get $r mc $p]] samples, [format %.1f $cpu] s of ngspice CPU"
    set total [expr {$total + $cpu}]
}
puts "run.tcl: form [dict get $plan form]; ngspice CPU [format %.1f $total] s; wall [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s; figures in [file join [dict get $o -out] figures.txt]"
puts [expr {$status ? "run.tcl: FAILED" : "run.tcl: all benches ran"}]
exit $status
