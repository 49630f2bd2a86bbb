# sled-taps benches: the Monte Carlo reductions and the samples file. Sourced by
# benches/bench.tcl (namespace ::sledtaps::bench). A sample is a lock run (lock_search) of a
# Monte Carlo point (<corner>_mm_<temp>: the corner's mismatch section) with its seed.

# The least and the greatest high fraction of one sample over every tap and judged period:
# {least tap greatest tap} (the first tap of equals).
proc ::sledtaps::bench::mc_sample_extremes {run} {
    set lo ""; set hi ""
    dict for {tap highs} [dict get $run high] {
        foreach h $highs {
            if {$lo eq "" || $h < [lindex $lo 0]} { set lo [list $h $tap] }
            if {$hi eq "" || $h > [lindex $hi 0]} { set hi [list $h $tap] }
        }
    }
    if {$lo eq ""} { error "sample has no high fractions" }
    return [concat $lo $hi]
}

# Figures of one Monte Carlo point. Arguments: samples (a dict seed -> lock run, what
# finished), seeds (every seed asked). Result {figs missing} as point_figures gives:
#   mc_tap_high_fraction: over every sample, tap and judged period, the value farthest from
#     0.5; mc_tap_missing_pulses: the most missing pulses of any tap of any sample;
#   mc_samples_measured: the number of asked samples that finished.
# When a sample asked is missing, the first two are listed missing (a figure over every
# sample cannot stand without it); the count is written either way.
proc ::sledtaps::bench::mc_figures {samples seeds} {
    set figs {}; set missing {}
    set got 0; set highs {}; set miss {}
    foreach s $seeds {
        if {![dict exists $samples $s]} { continue }
        incr got
        set r [dict get $samples $s]
        dict for {tap h} [dict get $r high] { lappend highs {*}$h }
        lappend miss {*}[dict values [dict get $r missing]]
    }
    if {$got == [llength $seeds] && $got > 0} {
        lappend figs [list mc_tap_high_fraction - [farthest_from_half $highs]]
        lappend figs [list mc_tap_missing_pulses - [worst_count $miss]]
    } else {
        lappend missing {mc_tap_high_fraction -} {mc_tap_missing_pulses -}
    }
    lappend figs [list mc_samples_measured - $got]
    return [list $figs $missing]
}

# Informative figures of one Monte Carlo point (extra.txt) over the samples that finished:
# least and greatest lock vctrl and high fraction, the worst |step - T/N| of the rising
# tap-to-tap steps (ps), T in ns, and the samples' CPU time.
proc ::sledtaps::bench::mc_extras {samples n period} {
    set x {}
    if {[dict size $samples] == 0} { return $x }
    set vs {}; set los {}; set his {}; set worst 0.0; set cpu 0.0; set have_steps 1
    dict for {s r} $samples {
        lappend vs [dict get $r vctrl]
        lassign [mc_sample_extremes $r] lo - hi -
        lappend los $lo; lappend his $hi
        set cpu [expr {$cpu + [dict get $r search_cpu]}]
        if {![dict exists $r steps_ps]} { set have_steps 0; continue }
        dict for {tap st} [dict get $r steps_ps] {
            set e [expr {abs($st - 1000.0 * $period / $n)}]
            if {$e > $worst} { set worst $e }
        }
    }
    lappend x [list mc_lock_vctrl_least_v - [tcl::mathfunc::min {*}$vs]]
    lappend x [list mc_lock_vctrl_greatest_v - [tcl::mathfunc::max {*}$vs]]
    lappend x [list mc_tap_high_fraction_least - [tcl::mathfunc::min {*}$los]]
    lappend x [list mc_tap_high_fraction_greatest - [tcl::mathfunc::max {*}$his]]
    if {$have_steps} { lappend x [list mc_step_worst_error_ps - $worst] }
    lappend x [list mc_period_ns - $period]
    lappend x [list mc_cpu_s - $cpu]
    return $x
}

# The column heads of the samples file.
proc ::sledtaps::bench::mc_samples_header {n} {
    set h "# point freq_mhz seed lock_vctrl_v least_high_fraction least_tap greatest_high_fraction greatest_tap missing_pulses search_runs vlp_settled_v line_rise_ns"
    for {set k 1} {$k <= $n} {incr k} { append h " step_tap[expr {$k - 1}]_tap${k}_ps" }
    return $h
}

# One line of the samples file: point, frequency, seed, lock vctrl, least and greatest high
# fraction with their taps, the most missing pulses of any tap, search runs, the duty loop's
# state at the lock run's end (V: where the independent deck starts the sample), the rising
# line delay tap0 -> tapN of the lock run (ns: within the search's tolerance of the period),
# and the N rising steps tap(k-1) -> tapK (ps) of the lock run ('-' where they do not stand).
proc ::sledtaps::bench::mc_sample_line {p f s r n} {
    lassign [mc_sample_extremes $r] lo lotap hi hitap
    set line [format "%s %s %s %.6g %.6g %s %.6g %s %d %d %.6g %.6g" $p $f $s [dict get $r vctrl] $lo $lotap $hi $hitap \
                  [worst_count [dict values [dict get $r missing]]] [dict get $r runs] [dict get $r vlp_end] [dict get $r line_rise]]
    for {set k 1} {$k <= $n} {incr k} {
        if {[dict exists $r steps_ps tap$k]} {
            append line [format " %.2f" [dict get $r steps_ps tap$k]]
        } else {
            append line " -"
        }
    }
    return $line
}
