# Runs every bench of benches/bench.tcl over the sign-off corners and writes the figures.
#
#   tclsh benches/run.tcl -netlist F -cell sledtaps_line8 -size 8 -out DIR ?-jobs J? \
#         ?-corners {tt_27 ss_125 ff_125}? ?-short? ?-kit NAME?
#
# -jobs: ngspice runs side by side (default 2; more than two per corner are not used), one
# thread each, one worker folder each (DIR/work/w<i>, which keeps decks, logs, result files and the saved model sections).
# -short: the short form for CI (3 periods counted at 250 MHz, 2 at 100 MHz, instead of 8 and 5).
# Deletes DIR/figures.txt and DIR/extra.txt first, then writes DIR/figures.txt (first line
# '# run: ...', the netlist's '# build: ...' line, then '<figure> <item> <corner_temp> <value>'
# for the specification's derived rows) and DIR/extra.txt (informative figures). Exits 1 if
# any run failed or any figure is missing, 2 on a usage error.

set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]

proc usage {msg} {
    puts stderr "run.tcl: $msg"
    puts stderr "usage: tclsh benches/run.tcl -netlist F -cell CELL -size N -out DIR ?-jobs J? ?-corners LIST? ?-short? ?-kit NAME?"
    exit 2
}

set opts [dict create]
set args $argv
while {[llength $args]} {
    set a [lindex $args 0]; set args [lrange $args 1 end]
    switch -- $a {
        -short { dict set opts -short 1 }
        -netlist - -cell - -size - -out - -jobs - -corners - -kit {
            if {![llength $args]} { usage "$a needs a value" }
            dict set opts $a [lindex $args 0]; set args [lrange $args 1 end]
        }
        default { usage "unknown argument '$a'" }
    }
}
foreach k {-netlist -cell -out} { if {![dict exists $opts $k]} { usage "missing $k" } }
set o [dict merge [::sledtaps::bench::run_defaults] $opts]
# figures of an earlier run never stand in for this one's: removed before anything runs
foreach f {figures.txt extra.txt} { file delete -force [file join [dict get $o -out] $f] }

set t0 [clock milliseconds]
if {[catch {::sledtaps::bench::run_all $o} r]} {
    puts stderr "run.tcl: FAILED before running: $r"
    exit 1
}
set cmd "tclsh benches/run.tcl -netlist {[::sledtaps::bench::relpath [dict get $o -netlist]]} -out {[::sledtaps::bench::relpath [dict get $o -out]]} -cell [dict get $o -cell] -size [dict get $o -size] -jobs [dict get $o -jobs] -corners {[dict get $o -corners]}[expr {[dict get $o -short] ? { -short} : {}}]"
set runline [::sledtaps::bench::run_line $cmd [dict get $o -netlist]]
set status 0
if {[catch {::sledtaps::bench::write_figures [dict get $o -out] $runline [dict get $r results] \
                [dict get $o -corners] [dict get $o -size]} missing]} {
    puts stderr "run.tcl: FAILED writing figures: $missing"
    set status 1
    set missing {}
}
foreach p [::sledtaps::bench::check_figures_file [file join [dict get $o -out] figures.txt] \
               [dict get $o -corners] [dict get $o -size]] {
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
set cpu 0
foreach c [dict get $o -corners] {
    if {[dict exists $r results $c]} {
        foreach x [::sledtaps::bench::corner_extras [dict get $r results $c] [dict get $o -size]] {
            if {[lindex $x 0] eq "cpu_s"} {
                puts "run.tcl: $c: [format %.1f [lindex $x 2]] s of ngspice CPU"
            }
        }
    }
}
puts "run.tcl: wall [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s; figures in [file join [dict get $o -out] figures.txt]"
puts [expr {$status ? "run.tcl: FAILED" : "run.tcl: all benches ran"}]
exit $status
