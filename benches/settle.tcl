# sled-taps benches: settling the duty loop. Train runs repeated until the loop's state stands
# (settle_loop, settled_train), with the tolerances that say when it does. Sourced by
# benches/bench.tcl (namespace ::sledtaps::bench).

namespace eval ::sledtaps::bench {
    # the duty loop counts as settled when its state vlp moves by at most this rate (V per ns)
    # between the first and the last judged period of a run: 2 mV per 100 ns. vlp low-passes
    # the last tap's copy with a time constant tau of about 1 us, so its rate is (D - vlp/vdd)
    # vdd / tau: the rate bounds how far the high fraction D still is from the state's, here
    # by about 1 % of T (benches/README.md, 'Lengths and settling')
    variable vlp_rate_tolerance 2e-5
    # ... and every tap's high fraction varies by at most this (of T) over the judged periods:
    # the loop has faster states than vlp (the pfet bias vp above all), which ring after a
    # change of vctrl while vlp barely moves (tt 27 C, 100 MHz, 0.8 V: 0.52 to 0.50 over three
    # periods with vlp within 0.2 mV)
    variable high_spread_tolerance 0.004
    # ... or two runs in a row agree: every tap's mean high fraction within this (of T) and the
    # line delays within this (relative), so what is measured no longer moves (runs_agree)
    variable agree_high 0.002
    variable agree_delay 0.001
    # runs of one settled train at most (the first plus repeats from where it ended)
    variable settle_repeats 10
}

# settle_loop run_once vlp0 tolerance repeats ?state0?
#   Settles the duty loop: runs {*}run_once vlp i scale state (a command prefix that makes run
#   number i, from state vlp, settling 'scale' times its usual length, continuing the saved
#   state file 'state' of the run before ("" for none: the first run starts from state0), and
#   returns its dict, as train_once does) from vlp0, at most 'repeats' runs in all, until a
#   run's state moves by at most tolerance (V) between its first and last judged period
#   (|drift|) and no tap's high fraction varies by more than high_spread_tolerance over them.
#   Each run continues the one before (every node where it ended, train_once -state), but for
#   vlp, which starts where the drift would be zero as far as the runs so far tell
#   (next_state): the loop relaxes with a time constant up to its low-pass one (about 1 us),
#   far longer than a run, so merely continuing from where a run ended would take many runs.
#   (A run started from an .ic on vlp alone, the other nodes from the operating point, first
#   gets a kick of a few mV that relaxes with about 120 ns: tt 27 C, 250 MHz,
#   benches/README.md 'Lengths and settling'; a run that continues a saved state does not.)
#   A run that lost a pulse (a tap's missing count above 0) or whose delays do not stand is
#   returned as it is, unsettled, for its caller to judge (a lock step slower than T).
#   Result: the last run's dict plus settle_runs, cpu (all runs), settle_trace {{vlp0 drift}
#   ..}, settled (1, or 0 for such a returned run). Error when 'repeats' runs all drifted.
proc ::sledtaps::bench::settle_loop {run_once vlp0 tolerance repeats {state0 ""}} {
    set trace {}; set cpu 0.0; set vlp $vlp0; set runs {}; set scale 1; set state $state0
    for {set i 1} {$i <= $repeats} {incr i} {
        set r [{*}$run_once $vlp $i $scale $state]
        set state [expr {[dict exists $r state] ? [dict get $r state] : ""}]
        # the state node's start as run (a run that continued a saved state as it was reports it)
        set vlp [expr {[dict exists $r vlp0] ? [dict get $r vlp0] : $vlp}]
        set cpu [expr {$cpu + [dict get $r cpu]}]
        lappend trace [list [format %.6g $vlp] [format %.4g [dict get $r drift]]]
        dict set r settle_runs $i; dict set r cpu $cpu; dict set r settle_trace $trace
        dict set r settled 0
        set lost [expr {[worst_count [dict values [dict get $r missing]]] > 0 || [dict get $r delay_problem] ne ""}]
        if {$lost} { return $r }
        set ringing [expr {[high_spread $r] > $::sledtaps::bench::high_spread_tolerance}]
        if {abs([dict get $r drift]) <= $tolerance && !$ringing} {
            dict set r settled 1; return $r
        }
        # where the loop is at the end of its range (at the top of the control range the pair
        # is fully steered), vlp creeps on with the filter's own 1 us while nothing measured
        # depends on it any more: two runs in a row whose figures agree count as settled
        if {!$ringing && [info exists prev] && [runs_agree $prev $r]} {
            dict set r settled 1; dict set r settled_by agreement; return $r
        }
        set prev $r
        # still ringing: the loop's faster states need longer (tt 27 C, 100 MHz, 0.8 V, runs
        # from vlp alone: ringing after 120 ns, not after 400 ns)
        if {$ringing} { set scale [expr {min(2 * $scale, 8)}] }
        lappend runs [list $vlp [dict get $r drift] [dict get $r vlp_final]]
        set vlp [next_state $runs]
        # no secant step: the next run continues the saved state as it was, the state node too
        # (its value at the run's end, not the last period's average)
        if {$state ne "" && $vlp == [dict get $r vlp_final]} { set vlp "" }
    }
    error "duty loop not settled after $repeats runs (|drift| > [format %.3g [expr {1000.0 * $tolerance}]] mV, or a high fraction varying by more than $::sledtaps::bench::high_spread_tolerance; trace {vlp0 drift}: $trace)"
}

# Whether two runs of one train (the second started where the first ended) measured the same:
# every tap's mean high fraction within agree_high of T, and the rising and falling line delays
# (where both runs have them) within agree_delay of each other (relative).
proc ::sledtaps::bench::runs_agree {a b} {
    variable agree_high; variable agree_delay
    dict for {tap h} [dict get $b high] {
        if {![dict exists $a high $tap]} { return 0 }
        set ha [dict get $a high $tap]
        set ma [expr {[tcl::mathop::+ {*}$ha] / double([llength $ha])}]
        set mb [expr {[tcl::mathop::+ {*}$h] / double([llength $h])}]
        if {abs($ma - $mb) > $agree_high} { return 0 }
    }
    foreach k {line_rise line_fall} {
        if {[dict exists $a $k] != [dict exists $b $k]} { return 0 }
        if {[dict exists $a $k] && abs([dict get $a $k] - [dict get $b $k]) > $agree_delay * abs([dict get $b $k])} {
            return 0
        }
    }
    return 1
}

# The largest spread (greatest less least) of any tap's high fractions over a run's judged
# periods.
proc ::sledtaps::bench::high_spread {run} {
    set worst 0.0
    dict for {tap h} [dict get $run high] {
        set sp [expr {[tcl::mathfunc::max {*}$h] - [tcl::mathfunc::min {*}$h]}]
        if {$sp > $worst} { set worst $sp }
    }
    return $worst
}

# The state the next settling run starts from. Argument: the runs so far, each {start drift
# final} (V). The last run's final state; but when the last two runs drifted the same way and
# the second by more than half as much as the first (a slow, monotone relaxation), the secant
# step on their drifts to where the drift is zero, at most 3 times the last run's own move
# beyond its final state and within the supply range (with 10 times, a lock step at sf -40 C,
# 250 MHz jumped 110 mV past its state and took 5 runs). Where the loop rings (drifts of either
# sign, or shrinking fast) the secant would overshoot, so the runs simply continue.
proc ::sledtaps::bench::next_state {runs} {
    lassign [lindex $runs end] v1 g1 f1
    if {[llength $runs] < 2} { return $f1 }
    lassign [lindex $runs end-1] v0 g0
    if {$g0 * $g1 <= 0 || abs($g1) <= 0.5 * abs($g0) || abs($g1 - $g0) < 1e-7 || abs($v1 - $v0) < 1e-7} {
        return $f1
    }
    set v [expr {$v1 - $g1 * ($v1 - $v0) / ($g1 - $g0)}]
    set reach [expr {3.0 * abs($f1 - $v1)}]
    set v [expr {min(max($v, $f1 - $reach), $f1 + $reach)}]
    return [expr {min(max($v, 0.0), $::spec::vdd)}]
}

# settled_train netlist cell n point rundir period vctrl vlp0 ?options?
#   A train run (train_once, same options; at least 2 judged periods) repeated by settle_loop
#   until the duty loop's state moves by at most rate x (M - 1) T between the first and the
#   last judged period. Options beyond train_once's: -rate V/ns (default: the namespace's
#   vlp_rate_tolerance), -repeats (default settle_repeats), -settle_first (periods of settling
#   of the first run, when it starts from a state far from this vctrl's; default -settle);
#   -state is the saved state the first run continues (each later run continues the one
#   before it).
#   A repeat after a run whose high fractions still rang settles twice as long (settle_loop,
#   TrainFrom). Result: settle_loop's.
proc ::sledtaps::bench::settled_train {netlist cell n point rundir period vctrl vlp0 args} {
    variable vlp_rate_tolerance; variable settle_repeats
    set o [dict merge [dict create -rate $vlp_rate_tolerance -repeats $settle_repeats -judge 8 -settle 20] $args]
    set M [dict get $o -judge]
    if {![string is integer -strict $M] || $M < 2} { error "settled train: -judge must be at least 2, got '$M'" }
    set tol [expr {[dict get $o -rate] * ($M - 1) * $period}]
    set rep [dict get $o -repeats]
    set first [expr {[dict exists $o -settle_first] ? [dict get $o -settle_first] : ""}]
    set state0 [expr {[dict exists $o -state] ? [dict get $o -state] : ""}]
    set o [dict remove $o -rate -repeats -settle_first -state]
    if {![dict exists $o -vlp_node] || [dict get $o -vlp_node] eq ""} {
        dict set o -vlp_node [vlp_node $netlist $cell]
    }
    set once [list ::sledtaps::bench::TrainFrom [list $netlist $cell $n $point $rundir $period $vctrl] $o $first]
    if {[catch {settle_loop $once $vlp0 $tol $rep $state0} r opts]} {
        # a run's own error names its run; the loop's says where it did not settle
        if {[string match "duty loop not settled*" $r]} { error "pulse train $point T=${period}ns vctrl=$vctrl: $r" }
        return -options $opts $r
    }
    return $r
}

# Run number i of settled_train: train_once from state vlp, continuing the saved state file
# 'state' when it is not "", settling -settle periods times scale (settle_loop doubles it after
# a run whose high fractions still rang); the first run settles settle_first periods instead
# when that is not "".
proc ::sledtaps::bench::TrainFrom {fixed opts settle_first vlp i scale {state ""}} {
    lassign $fixed netlist cell n point rundir period vctrl
    if {$i == 1 && $settle_first ne ""} {
        dict set opts -settle $settle_first
    } else {
        dict set opts -settle [expr {int($scale * [dict get $opts -settle])}]
    }
    dict set opts -repeat $i
    if {$state ne ""} { dict set opts -state $state }
    return [train_once $netlist $cell $n $point $rundir $period $vctrl $vlp {*}$opts]
}
