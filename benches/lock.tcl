# sled-taps benches: the lock point, the control voltage at which the line's rising delay
# spans one period (lock_search). Sourced by benches/bench.tcl (namespace ::sledtaps::bench).

# lock_search netlist cell n point rundir period_ns fast slow vlp0 ?options?
#   The vctrl at which the rising line delay tap0 -> tapN (the edge a phase detector compares)
#   equals period_ns. fast, slow: settled train results at the top and the bottom of the
#   control range; their rising line delays must bracket T (else error: no lock point in the
#   range). Regula falsi with the Illinois rule on g(v) = 1/d(v) - 1/T; each step a settled
#   train run at T (settled_train), continuing the run the previous step ended with (every
#   node where it ended; the first step from vlp0 and the saved state -state, or from vlp0
#   alone); a step without a rising line delay (a pulse lost) counts as slower than T.
#   Stops at the first settled run with |d - T| <= tol T, which is the result (its figures are
#   the frequency's); more than -maxruns steps is an error.
#   -lock_rate V/ns (default "": none): such a run whose duty-loop state still moves faster
#   than this is run on at the same vctrl from where it ended (continuing it), settling
#   -lock_settle_ns (default 500) and settled with the rate lock_rate (settled_train -rate; two
#   such long runs that agree also count, as where the loop is at the end of its range); that
#   run is the one judged (within tol: the result; else the search goes on from it). The
#   falling delay and the high fractions follow the loop's state: runs from an .ic on vlp alone
#   (before runs continued their saved states) reached a fixed point of their own and agreed
#   with each other while the state was still mV from where it settles (tt 27 C, 250 MHz: vlp
#   3.4 mV low and the falling line delay 1.2 % long after the search's runs of 143 ns).
#   -slope S (1/(ns V), default "": none): d(1/d)/dvctrl near the lock point (lock_slope of a
#   nearby search); when the first step misses, the second is a Newton step from it with this
#   slope (kept inside the bracket), and regula falsi goes on from there.
#   Options: -start V (the first step there instead of the secant), -tol (0.002), -maxruns
#   (10), -settle_first (periods of settling of the first step's first run: the state comes
#   from another vctrl), -lock_rate, -lock_settle_ns, -state, -kind (for the run log), and
#   settled_train's (-settle -judge -kit -seed -maxstep -vlp_node -rate -repeats).
#   Returns the lock run's dict plus runs (steps), search_cpu, trace {{vctrl d_rise} ..}.
proc ::sledtaps::bench::lock_search {netlist cell n point rundir period fast slow vlp0 args} {
    set o [dict merge [dict create -start "" -tol 0.002 -maxruns 10 -settle_first "" -lock_rate "" -lock_settle_ns 500 -kind lock -state "" -slope ""] $args]
    set kind [dict get $o -kind]
    set tol [dict get $o -tol]; set maxruns [dict get $o -maxruns]; set start [dict get $o -start]
    set lock_rate [dict get $o -lock_rate]
    set lock_settle [expr {int(ceil([dict get $o -lock_settle_ns] / double($period)))}]
    set first_opt [expr {[dict get $o -settle_first] eq "" ? {} : [list -settle_first [dict get $o -settle_first]]}]
    set topts [dict remove $o -start -tol -maxruns -settle_first -lock_rate -lock_settle_ns -kind -state -slope]
    set slope [dict get $o -slope]
    if {$slope ne "" && (![string is double -strict $slope] || $slope <= 0)} {
        error "lock search: -slope must be a positive number, got '$slope'"
    }
    set M [expr {[dict exists $topts -judge] ? [dict get $topts -judge] : 8}]
    set vlo [dict get $slow vctrl]; set vhi [dict get $fast vctrl]
    foreach {r end} [list $slow bottom $fast top] {
        if {![dict exists $r line_rise]} { error "lock search T=${period}ns at $point: no rising line delay at the $end of the range" }
    }
    set dlo [dict get $slow line_rise]; set dhi [dict get $fast line_rise]
    if {!($dhi < $period && $dlo > $period)} {
        error "no lock point for T=${period}ns in vctrl $vlo..$vhi at $point: rising line delay $dlo ns at $vlo V, $dhi ns at $vhi V"
    }
    set glo [expr {1.0/$dlo - 1.0/$period}]; set ghi [expr {1.0/$dhi - 1.0/$period}]
    set side 0; set trace {}; set cpu 0.0; set vlp $vlp0; set state [dict get $o -state]
    for {set i 1} {$i <= $maxruns} {incr i} {
        if {$i == 1 && $start ne ""} {
            set v $start
        } elseif {$i == 2 && $slope ne "" && [lindex $trace 0 1] ne "inf"} {
            # Newton from the first step with the slope given
            lassign [lindex $trace 0] v1 d1
            set v [expr {$v1 - (1.0/$d1 - 1.0/$period) / $slope}]
        } else {
            set v [expr {($vlo * $ghi - $vhi * $glo) / ($ghi - $glo)}]
        }
        # keep the step inside the bracket (never on an end)
        set span [expr {$vhi - $vlo}]
        set v [expr {min(max($v, $vlo + 0.01 * $span), $vhi - 0.01 * $span)}]
        set v [expr {round($v * 1e6) / 1e6}]
        set r [settled_train $netlist $cell $n $point $rundir $period $v $vlp {*}$topts -kind "$kind step $i" \
                   -state $state {*}[expr {$i == 1 ? $first_opt : {}}]]
        set cpu [expr {$cpu + [dict get $r cpu]}]
        # later steps continue this run's saved state as it was (the state node too)
        set vlp ""; set state [dict get $r state]
        if {$lock_rate ne "" && [dict exists $r line_rise] && [dict get $r settled]
            && abs([dict get $r line_rise] - $period) <= $tol * $period
            && abs([dict get $r drift]) > $lock_rate * ($M - 1) * $period} {
            set r [settled_train $netlist $cell $n $point $rundir $period $v $vlp \
                       {*}[dict merge $topts [list -rate $lock_rate -settle $lock_settle -kind "$kind long $i" -state $state]]]
            set cpu [expr {$cpu + [dict get $r cpu]}]
            set state [dict get $r state]
        }
        if {[dict exists $r line_rise] && [dict get $r settled]} {
            set d [dict get $r line_rise]
            set g [expr {1.0/$d - 1.0/$period}]
        } else {
            set d inf
            set g [expr {-1.0/$period}]
        }
        lappend trace [list $v $d]
        if {$d ne "inf" && abs($d - $period) <= $tol * $period} {
            dict set r runs $i; dict set r search_cpu $cpu; dict set r trace $trace
            return $r
        }
        if {$g < 0} {
            set vlo $v; set glo $g
            if {$side == -1} { set ghi [expr {$ghi / 2.0}] }
            set side -1
        } else {
            set vhi $v; set ghi $g
            if {$side == 1} { set glo [expr {$glo / 2.0}] }
            set side 1
        }
    }
    error "lock search T=${period}ns at $point: no run within [expr {100*$tol}] % after $maxruns runs (trace {vctrl rising delay}: $trace)"
}

# The slope d(1/d)/dvctrl (1/(ns V)) near a lock point from a lock search's trace ({{vctrl
# d_rise} ..}, d 'inf' for a step that lost a pulse): from the two finite steps nearest the
# last step's vctrl, or "" when the trace has fewer than two finite steps at distinct vctrl.
proc ::sledtaps::bench::lock_slope {trace} {
    set pts {}
    foreach t $trace { if {[lindex $t 1] ne "inf"} { lappend pts $t } }
    if {[llength $pts] < 2} { return "" }
    set vl [lindex $trace end 0]
    set near {}
    foreach t $pts { lappend near [list [expr {abs([lindex $t 0] - $vl)}] {*}$t] }
    set near [lsort -real -index 0 $near]
    lassign [lindex $near 0] - va da; lassign [lindex $near 1] - vb db
    if {abs($va - $vb) < 1e-9} { return "" }
    set s [expr {(1.0/$da - 1.0/$db) / ($va - $vb)}]
    return [expr {$s > 0 ? $s : ""}]
}
