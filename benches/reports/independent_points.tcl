# The main job's lock figures at every point it measured, held against the hand-written
# independent deck (benches/independent/line8_settled.sp, through its run.sh), at 250 and
# 100 MHz. CI's tests/bench.test makes the same comparison at the short form's three points;
# this script covers the full form's points (benches/reports/independent_points.md).
#
#   tclsh benches/reports/independent_points.tcl BENCHDIR NETLIST OUTDIR ?JOBS?
#
# BENCHDIR: the runner's output folder (its extra.txt gives each point's lock vctrl and
# figures); NETLIST: the post-layout netlist that run measured; OUTDIR: one folder per deck
# run; JOBS: decks run side by side (default 2, one ngspice thread each).
# For each point and frequency, the deck runs at the runner's lock vctrl and these must hold
# (the tolerances of tests/bench.test): rising and falling line delays within 0.2 %, the line's
# supply current within 1 %, tap 8's high fraction within the runner's own band (its least and
# greatest over the judged periods) widened by 0.012 (the runner's settling bound); and, so
# that a doubled or swapped figure is caught, the runner's rising delay is not within 0.2 % of
# the deck's falling one where the two differ by more than that, and twice the runner's
# figure is not within the same tolerance of the deck's. A second column holds the same with
# the delays within 1 %.
# Prints a markdown table, one row per point and frequency, then 'agree K of M'. A deck that
# fails (run.sh's own checks, e.g. its loop state moving more than 1 mV over 8 periods) is a row
# 'not compared', never a pass. Exits 1 when any row does not agree or was not compared, or
# when a figure the table needs is missing.

lassign $argv benchdir netlist outdir jobs
if {$outdir eq ""} { puts stderr "usage: tclsh independent_points.tcl BENCHDIR NETLIST OUTDIR ?JOBS?"; exit 2 }
if {$jobs eq ""} { set jobs 2 }
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root benches bench.tcl]
set netlist [file normalize $netlist]
file mkdir $outdir
set outdir [file normalize $outdir]

# extra.txt as a dict: {figure item point} -> value
set x [dict create]
set fh [open [file join $benchdir extra.txt]]
foreach line [split [read $fh] \n] {
    if {[string match "#*" $line] || [string trim $line] eq ""} continue
    if {[llength $line] != 4} { puts stderr "unparsed line in extra.txt: $line"; exit 1 }
    lassign $line f i p v
    dict set x [list $f $i $p] $v
}
close $fh
proc fig {f i p} {
    global x
    if {![dict exists $x [list $f $i $p]]} { puts stderr "missing figure: $f $i $p"; exit 1 }
    return [dict get $x [list $f $i $p]]
}

# points: every point with a 250 MHz lock vctrl, in the file's order
set points {}
dict for {k v} $x {
    lassign $k f i p
    if {$f eq "lock_vctrl_v" && $i eq "f250mhz"} { lappend points $p }
}
set node [::sledtaps::bench::vlp_node $netlist sledtaps_line8]

# the deck runs: {point f} pairs, JOBS at a time
set runs {}
foreach p $points { foreach f {250 100} { lappend runs [list $p $f] } }
set results [dict create]
set failed [dict create]
for {set k 0} {$k < [llength $runs]} {incr k $jobs} {
    set pipes {}
    foreach r [lrange $runs $k [expr {$k + $jobs - 1}]] {
        lassign $r p f
        set vlock [fig lock_vctrl_v f${f}mhz $p]
        set vlp0 [fig vlp_settled_v f${f}mhz $p]
        lappend pipes $r [open [list | sh [file join $root benches independent run.sh] $netlist sledtaps_line8 \
            [file join $outdir ${p}_$f] $p $node $vlock [expr {1000.0 / $f}] $vlp0 2>@1] r]
    }
    foreach {r chan} $pipes {
        set log [read $chan]
        lassign $r p f
        if {[catch {close $chan} msg]} {
            dict set failed $r [string trim [lindex [split [string trim $log] \n] end]]
            continue
        }
        dict set results $r [::sledtaps::bench::read_results [file join $outdir ${p}_$f independent.res]]
    }
}

proc close_rel {a b tol} { expr {abs($a - $b) <= $tol * abs($b)} }
# The verdict at delay tolerance td and current tolerance ti: both delays within td, the
# current within ti, tap 8's high fraction within the band; not swapped (where the deck's rise
# and fall differ by more than td), not doubled (delay and current).
proc agrees {rr rf ir if_ ri ii hi hmid band td ti} {
    expr {[close_rel $rr $ir $td] && [close_rel $rf $if_ $td]
          && ([close_rel $ir $if_ $td] || ![close_rel $rr $if_ $td])
          && ![close_rel [expr {2 * $rr}] $ir $td]
          && [close_rel $ri $ii $ti] && ![close_rel [expr {2 * $ri}] $ii $ti]
          && abs($hi - $hmid) <= $band && abs(2 * $hmid - $hi) > $band}
}
puts "| point | MHz | vctrl (V) | rise: runner / deck (ns) | fall: runner / deck (ns) | current: runner / deck (uA) | tap 8 high: runner band / deck | within 0.2 % | within 1 % |"
puts "|---|---|---|---|---|---|---|---|---|"
set agree 0; set coarse 0
foreach r $runs {
    lassign $r p f
    if {[dict exists $failed $r]} {
        puts "| $p | $f | [fig lock_vctrl_v f${f}mhz $p] | not compared: the deck failed ([dict get $failed $r]) | | | | no | no |"
        continue
    }
    set ind [dict get $results $r]
    set rr [fig lock_line_delay_rise_ns f${f}mhz $p]; set rf [fig lock_line_delay_fall_ns f${f}mhz $p]
    set ir [expr {1e9 * [dict get $ind line_rise]}]; set if_ [expr {1e9 * [dict get $ind line_fall]}]
    set ri [fig line_supply_current_f${f}mhz_ua - $p]; set ii [dict get $ind i_ua]
    set hmin [fig tap_high_fraction_min_f${f}mhz tap8 $p]; set hmax [fig tap_high_fraction_max_f${f}mhz tap8 $p]
    set hi [dict get $ind high8]
    set band [expr {0.012 + ($hmax - $hmin) / 2.0}]; set hmid [expr {($hmin + $hmax) / 2.0}]
    set ok [agrees $rr $rf $ir $if_ $ri $ii $hi $hmid $band 0.002 0.01]
    set ok1 [agrees $rr $rf $ir $if_ $ri $ii $hi $hmid $band 0.01 0.01]
    if {$ok} { incr agree }
    if {$ok1} { incr coarse }
    puts [format "| %s | %d | %s | %.4f / %.4f | %.4f / %.4f | %.1f / %.1f | %.4f .. %.4f / %.4f | %s | %s |" \
              $p $f [fig lock_vctrl_v f${f}mhz $p] $rr $ir $rf $if_ $ri $ii $hmin $hmax $hi \
              [expr {$ok ? "yes" : "no"}] [expr {$ok1 ? "yes" : "no"}]]
}
puts "within 0.2 %: $agree of [llength $runs]; within 1 %: $coarse of [llength $runs]"
exit [expr {$agree == [llength $runs] ? 0 : 1}]
