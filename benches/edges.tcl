# sled-taps benches: the figures of a pulse train from its crossing times (missing pulses,
# high fractions, delays along the chain, steps) and the judgements of judged values (later,
# earlier, farthest from half, worst count), each with a test on unequal inputs in both orders in
# tests/bench.test. Pure Tcl, no ngspice. Sourced by benches/bench.tcl (namespace
# ::sledtaps::bench).

# The later of a rising and a falling delay (the larger).
proc ::sledtaps::bench::later {a b} { expr {$a >= $b ? $a : $b} }

# The earlier of a rising and a falling delay (the smaller).
proc ::sledtaps::bench::earlier {a b} { expr {$a <= $b ? $a : $b} }

# The value of a non-empty list that lies farthest from 0.5 (the first of equals).
proc ::sledtaps::bench::farthest_from_half {values} {
    if {[llength $values] == 0} { error "farthest_from_half: no values" }
    set best [lindex $values 0]
    foreach v $values {
        if {abs($v - 0.5) > abs($best - 0.5)} { set best $v }
    }
    return $best
}

# The largest of a non-empty list (worst missing-pulse count over frequencies).
proc ::sledtaps::bench::worst_count {values} {
    if {[llength $values] == 0} { error "worst_count: no values" }
    return [tcl::mathfunc::max {*}$values]
}

# train_analysis edges n T t0 S M vh
#   The figures of one pulse-train run from its crossings. edges: a dict signal (in, tap0 ..
#   tapN) -> {ups downs final}: rising and falling crossing times (ns, ascending) and the final
#   level (V). The judged input pulses are numbers S+1 .. S+M (the (S+1)-th rising edge of
#   'in' at t0 + S T).
#   - 'in': its rising edges in [a, a + M T), a = t0 + S T - T/4, must be M.
#   - Per tap, a window of M periods from a plus the tap's phase (its first rising edge at
#     or after the (S+1)-th input edge, less that edge, modulo T; 0 if it has none), so that
#     every edge of a periodic tap lies a quarter period inside its period-long piece:
#     missing = M - rising edges in the window (more than M is an error); high fraction of
#     each piece = time above vh / T.
#   - Delays along the chain: for each judged input edge (rising, then falling), the first
#     edge of tap0 after it, the first edge of tap1 after that one, and so on to tapN; the
#     delays in -> tapK are averaged over the judged edges. They stand only when every step
#     of every chain is below T/2 (a stage-buffer pair is far faster than that: a step of a
#     period or more is a pulse lost on the way), else 'delay_problem' says why. A pulse
#     lost while the run settled does not disturb them.
#   Result: a dict of in_edges, missing {tapK n}, high {tapK {f ..}}, and when they stand
#   rise {tapK ns}, fall {tapK ns}, line_rise, line_fall (tap0 -> tapN, ns), steps_ps
#   {tapK ps} (rising, tap(k-1) -> tapK, k = 1..N).
proc ::sledtaps::bench::train_analysis {edges n T t0 S M vh} {
    foreach s [concat in [lseq_taps $n]] {
        if {![dict exists $edges $s]} { error "no crossings of $s" }
    }
    set a [expr {$t0 + $S * $T - $T / 4.0}]
    set b [expr {$a + $M * $T}]
    lassign [dict get $edges in] in_ups in_downs
    set count 0
    foreach t $in_ups { if {$t >= $a && $t < $b} { incr count } }
    if {$count != $M} { error "$count input edges in the judged window, expected $M" }
    set tin [lindex $in_ups $S]
    set out [dict create in_edges $count missing {} high {} rise {} fall {} delay_problem {}]
    foreach s [lseq_taps $n] {
        lassign [dict get $edges $s] ups downs final
        set phase 0.0
        foreach t $ups { if {$t >= $tin} { set phase [expr {fmod($t - $tin, $T)}]; break } }
        set wa [expr {$a + $phase}]
        set c 0
        foreach t $ups { if {$t >= $wa && $t < $wa + $M * $T} { incr c } }
        if {$c > $M} { error "$s has $c rising edges in a window holding $M of the input" }
        set highs {}
        for {set j 0} {$j < $M} {incr j} {
            set h [high_time $ups $downs $final $vh [expr {$wa + $j * $T}] [expr {$wa + ($j + 1) * $T}]]
            lappend highs [expr {$h / $T}]
        }
        dict set out missing $s [expr {$M - $c}]
        dict set out high $s $highs
    }
    # delays along the chain: for each judged input edge, the first edge of tap0 after it,
    # the first edge of tap1 after that, and so on; rising (index 0 of a signal's lists),
    # then falling
    foreach dir {rise fall} idx {0 1} {
        set in_list [lindex [dict get $edges in] $idx]
        set ok 1; set delay [dict create]; set steps [dict create]
        for {set j $S} {$j < $S + $M && $ok} {incr j} {
            set tin [lindex $in_list $j]
            set prev $tin
            foreach s [lseq_taps $n] {
                set next ""
                foreach t [lindex [dict get $edges $s] $idx] { if {$t > $prev} { set next $t; break } }
                if {$next eq ""} {
                    dict lappend out delay_problem "$dir edge [expr {$j + 1}] of in: no edge of $s after [format %.4g $prev] ns"
                    set ok 0; break
                }
                set step [expr {$next - $prev}]
                if {$step >= $T / 2.0} {
                    dict lappend out delay_problem "$dir edge [expr {$j + 1}] of in: step to $s of [format %.4g $step] ns is not below T/2 (a pulse lost)"
                    set ok 0; break
                }
                dict set delay $s [expr {([dict exists $delay $s] ? [dict get $delay $s] : 0.0) + $next - $tin}]
                dict set steps $s [expr {([dict exists $steps $s] ? [dict get $steps $s] : 0.0) + $step}]
                set prev $next
            }
        }
        if {!$ok} { continue }
        dict for {s v} $delay { dict set out $dir $s [expr {$v / $M}] }
        dict set out line_$dir [expr {[dict get $out $dir tap$n] - [dict get $out $dir tap0]}]
        if {$dir eq "rise"} {
            dict for {s v} [dict remove $steps tap0] { dict set out steps_ps $s [expr {1000.0 * $v / $M}] }
        }
    }
    return $out
}

# tap0 .. tapN as a list
proc ::sledtaps::bench::lseq_taps {n} {
    set l {}
    for {set k 0} {$k <= $n} {incr k} { lappend l tap$k }
    return $l
}

# Time (ns) a signal spends above threshold within [ta, tb), from its lists of rising and
# falling crossing times (ns, ascending) and its final level (V).
proc ::sledtaps::bench::high_time {ups downs final vh ta tb} {
    set ev {}
    foreach t $ups { lappend ev [list $t 1] }
    foreach t $downs { lappend ev [list $t 0] }
    set ev [lsort -real -index 0 $ev]
    # level before the first crossing: the opposite of the first crossing's new level, or
    # the final level when there is no crossing
    if {[llength $ev]} {
        set level [expr {1 - [lindex $ev 0 1]}]
    } else {
        set level [expr {$final > $vh}]
    }
    set t $ta; set high 0.0
    foreach e $ev {
        lassign $e te new
        if {$te <= $ta} { set level $new; continue }
        if {$te >= $tb} { break }
        if {$level} { set high [expr {$high + $te - $t}] }
        set t $te; set level $new
    }
    if {$level} { set high [expr {$high + $tb - $t}] }
    return $high
}

# Line delay of a train result for a judgement: 'later' or 'earlier' of rise and fall. Fails
# when either does not stand (a pulse lost).
proc ::sledtaps::bench::line_delay {r which} {
    foreach dir {rise fall} {
        if {![dict exists $r line_$dir]} {
            error "line delay ($dir) not measured at vctrl=[dict get $r vctrl] T=[dict get $r period]ns: [dict get $r delay_problem]"
        }
    }
    return [$which [dict get $r line_rise] [dict get $r line_fall]]
}
