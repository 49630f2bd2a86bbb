# sled-taps benches: the campaign over the points and the Monte Carlo, and the figures files.
# Sourced by benches/bench.tcl (namespace ::sledtaps::bench); benches/run.tcl is its command line.

namespace eval ::sledtaps::bench {
    # times the slow range end's train period may be doubled when the line loses its pulses
    # (campaign.tcl, EndRun): 40 ns up to 320 ns. fs -40 C at 0.7 V passes no train below
    # 320 ns (rise 93.6 ns, fall 136 ns over the line with the duty loop at its end;
    # exploratory runs on the extracted line of 46082d3, 2026-12-17, benches/README.md)
    variable slow_doublings 3
}

# Figures of the specification's derived rows measured per point: figure key -> row.
proc ::sledtaps::bench::figure_rows {} {
    return [Rows {
        line_delay_at_vctrl_max_ns D.delay_fast_end
        line_delay_at_vctrl_min_ns D.delay_slow_end
        tap_missing_pulses D.tap_pulses
        tap_high_fraction D.tap_high_time
        line_supply_current_ua D.line_current
    }]
}

# Figures of the Monte Carlo rows, one per Monte Carlo point: figure key -> row.
proc ::sledtaps::bench::mc_figure_rows {} {
    return [Rows {
        mc_tap_high_fraction D.mc_tap_high_time
        mc_tap_missing_pulses D.mc_tap_pulses
        mc_samples_measured D.mc_samples
    }]
}

# The dict figure -> row, after checking that each row of the specification carries that
# figure. Fails on a missing row or another figure.
proc ::sledtaps::bench::Rows {want} {
    dict for {fig id} $want {
        if {[dict get [::spec::row $id] figure] ne $fig} {
            error "spec row $id does not carry figure $fig"
        }
    }
    return $want
}

# A variable of the specification (namespace ::spec); fails when the specification lacks it.
proc ::sledtaps::bench::spec_value {name} {
    if {![info exists ::spec::$name]} { error "the specification lacks ::spec::$name" }
    return [set ::spec::$name]
}

# Options of a run, with their defaults. Points and Monte Carlo "" take the specification's
# for the form (-short 0: full, 1: short).
proc ::sledtaps::bench::run_defaults {} {
    return [dict create -netlist "" -cell "" -size $::spec::default_size -out "" -jobs 2 \
                -points "" -mc_points "" -mc_samples "" -mc_first_seed "" -short 0 -kit "" \
                -freqs_mhz {250 100} -hints none -steps ""]
}

# Lengths of the runs of a form (full or short): cold_ns, the settling of a point's first run
# (the slow range end, from vdd/2); fast_settle, the periods of settling of the fast range end
# (from the slow end's state); first_ns, the settling of a lock search's first run (its state
# comes from a range end); settle_ns, the settling of a run started near its vctrl's state, per
# frequency (MHz); judge, the judged periods per frequency; end_judge, those at each range end
# (at the fast end enough for the settling tolerance to stand above the state's period-to-period
# wobble: with 2 periods, 0.08 mV, the runs there wandered);
# fast_period and slow_period (ns), the range ends' trains; lock_rate (V/ns), the rate of the
# duty loop's state that a lock run must reach (lock_search -lock_rate: 0.2 mV per 100 ns, a
# tenth of the settling rule of the search's steps), lock_settle_ns the settling of the run
# that reaches it (it continues the step's run); steps, the maximum time steps per period of
# every run (maximum step T/steps) but those at the slow range end, which take slow_steps. Why
# these: benches/README.md, 'Lengths and settling'.
proc ::sledtaps::bench::form_lengths {form} {
    switch -- $form {
        full  { return [dict create cold_ns 600 fast_settle 16 first_ns 400 settle_ns {250 120 100 300} judge {250 8 100 5} end_judge {fast 8 slow 3} fast_period 4.0 slow_period 40.0 lock_rate 2e-6 lock_settle_ns 300 steps 250 slow_steps 1000] }
        short { return [dict create cold_ns 600 fast_settle 16 first_ns 400 settle_ns {250 120 100 300} judge {250 4 100 3} end_judge {fast 6 slow 2} fast_period 4.0 slow_period 40.0 lock_rate 2e-6 lock_settle_ns 300 steps 250 slow_steps 1000] }
    }
    error "form must be full or short, not '$form'"
}

# The plan of a run from its options: form, points (nominal points of the Monte Carlo added
# when missing: a sample starts from its nominal point's lock), mc (list of {point freq}),
# mc_seeds, lengths. Fails on a bad point, a Monte Carlo frequency not among -freqs_mhz or a
# missing specification variable.
proc ::sledtaps::bench::run_plan {o} {
    set short [dict get $o -short]
    set form [expr {$short ? "short" : "full"}]
    set points [dict get $o -points]
    if {$points eq ""} { set points [spec_value [expr {$short ? "short_points" : "signoff_corners"}]] }
    set mc [dict get $o -mc_points]
    if {$mc eq ""} { set mc [spec_value [expr {$short ? "mc_short_points" : "mc_points"}]] }
    if {$mc eq "none"} { set mc {} }
    set count [dict get $o -mc_samples]
    if {$count eq ""} {
        set count [expr {[llength $mc] ? [spec_value [expr {$short ? "mc_short_samples" : "mc_samples"}]] : 0}]
    }
    set first [dict get $o -mc_first_seed]
    if {$first eq "" && [llength $mc]} { set first [spec_value mc_first_seed] }
    foreach {k v} [list -mc_samples $count] {
        if {![string is integer -strict $v] || $v < 0} { error "$k must be a whole number, got '$v'" }
    }
    foreach p $points { if {[string match *_mm_* $p]} { error "point $p: a Monte Carlo point belongs in the Monte Carlo points" }; point_parse $p }
    set seeds {}
    if {[llength $mc]} {
        if {![string is integer -strict $first]} { error "first seed must be a whole number, got '$first'" }
        for {set s $first} {$s < $first + $count} {incr s} { lappend seeds $s }
    }
    set all $points
    foreach m $mc {
        lassign $m p f
        if {[llength $m] != 2 || ![string match *_mm_* $p]} { error "Monte Carlo point '$m': want {<corner>_mm_<temp> freq_mhz}" }
        point_parse $p
        if {$f ni [dict get $o -freqs_mhz]} { error "Monte Carlo point '$m': $f MHz is not among the frequencies [dict get $o -freqs_mhz]" }
        set nom [nominal_point $p]
        if {$nom ni $all} { lappend all $nom }
    }
    return [dict create form $form points $all asked $points mc $mc mc_seeds $seeds \
                lengths [form_lengths $form]]
}

# The number of worker folders for a run. Arguments: the -jobs value asked for (a whole number
# of at least 1, any size: `make JOBS=$(nproc)` passes the core count), the number of ngspice
# runs that can ever run side by side. Result: the smaller of the two, so no idle folder is
# made. Fails on anything but a whole number of at least 1.
proc ::sledtaps::bench::worker_count {jobs side_by_side} {
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs must be a whole number of at least 1, got '$jobs'"
    }
    return [expr {max(1, min($jobs, $side_by_side))}]
}

# Run every bench at every point of the plan and the Monte Carlo with J workers. Per point:
# the two range ends (from vdd/2), then one lock search per frequency (from the range end's
# settled state); per Monte Carlo sample, a lock search at the sample's frequency from its
# nominal point's lock vctrl and settled state. Returns a dict:
#   plan:    run_plan's
#   results: point -> {fast <run> slow <run> lock<f> <run> ..} (what finished)
#   mc:      Monte Carlo point -> seed -> lock run (what finished)
#   errors:  list of {task message}
proc ::sledtaps::bench::run_all {opts} {
    set o [dict merge [run_defaults] $opts]
    foreach k {-netlist -cell -out} {
        if {[dict get $o $k] eq ""} { error "missing option $k" }
    }
    set n [dict get $o -size]
    if {![string is integer -strict $n] || $n < 1} { error "bad -size '$n'" }
    set plan [run_plan $o]
    # the maximum steps per period of every run and of the slow range end's runs: the form's,
    # unless the run names its own for both
    set asked [dict get $o -steps]
    if {$asked ne "" && (![string is integer -strict $asked] || $asked < 10)} {
        error "-steps must be a whole number of at least 10, got '$asked'"
    }
    dict set o -steps [expr {$asked eq "" ? [dict get $plan lengths steps] : $asked}]
    dict set o -slow_steps [expr {$asked eq "" ? [dict get $plan lengths slow_steps] : $asked}]
    set side [expr {2 * [llength [dict get $plan points]] + [llength [dict get $plan mc_seeds]] * [llength [dict get $plan mc]]}]
    set jobs [worker_count [dict get $o -jobs] $side]
    check_tools
    # a hang guard set through the environment that is not a whole number fails here, before
    # any run
    hang_guard_s
    lib_file [dict get $o -kit]
    # the netlist must hold the subcircuit with every pin and one duty-loop state net
    instance_nets [subckt_pins [dict get $o -netlist] [dict get $o -cell]] $n
    dict set o -vlp_node [vlp_node [dict get $o -netlist] [dict get $o -cell]]
    dict set o -hint_figures [read_hints [dict get $o -hints]]
    figure_rows
    if {[llength [dict get $plan mc]]} { mc_figure_rows }
    set out [file normalize [dict get $o -out]]
    file mkdir $out
    sched::init [file join $out work] $jobs
    variable R; variable MC
    array unset R; array set R {}
    array unset MC; array set MC {}
    set common [list [file normalize [dict get $o -netlist]] [dict get $o -cell] $n]
    foreach p [dict get $plan points] {
        foreach which {fast slow} {
            sched::spawn "$p range end ($which)" [list ::sledtaps::bench::EndTask $p $which $common $o $plan]
        }
        foreach f [dict get $o -freqs_mhz] {
            sched::spawn "$p lock at $f MHz" [list ::sledtaps::bench::LockTask $p $f $common $o $plan]
        }
    }
    foreach m [dict get $plan mc] {
        lassign $m p f
        foreach s [dict get $plan mc_seeds] {
            sched::spawn "$p sample seed $s at $f MHz" [list ::sledtaps::bench::SampleTask $p $f $s $common $o $plan]
        }
    }
    set errors [sched::wait_all]
    set res [dict create]
    foreach key [array names R] {
        lassign [split $key ,] p what
        dict set res $p $what $R($key)
    }
    set mcres [dict create]
    foreach m [dict get $plan mc] { dict set mcres [lindex $m 0] {} }
    foreach key [array names MC] {
        lassign [split $key ,] p s
        dict set mcres $p $s $MC($key)
    }
    return [dict create plan $plan results $res mc $mcres errors $errors]
}

# Start hints: an earlier run's informative figures file (extra.txt; the committed one of the
# last full run is views/line<N>/sledtaps_line<N>_extra.txt), or "none". Hints only choose
# where a run starts (the lock search's first step, the state node's first value); what counts
# as settled and as locked is the same with or without them. Read by the figures files' own
# reader (::sledtaps::views::read_figures: a missing file, a first line other than '# run:',
# an unparsed or repeated line fail; never a silent cold start). Returns its data dict,
# {figure {item {point value}}}, empty for none.
proc ::sledtaps::bench::read_hints {path} {
    if {$path eq "none" || $path eq ""} { return [dict create] }
    if {[info procs ::sledtaps::views::read_figures] eq ""} {
        variable root
        source [file join $root compiler views.tcl]
    }
    return [dict get [::sledtaps::views::read_figures $path] data]
}

# The hint for figure, item and point in a run's options (read_hints), or dflt when there is
# none.
proc ::sledtaps::bench::Hint {o figure item point dflt} {
    if {[dict exists $o -hint_figures] && [dict exists [dict get $o -hint_figures] $figure $item $point]} {
        return [dict get [dict get $o -hint_figures] $figure $item $point]
    }
    return $dflt
}

# Options of train runs shared by every task of a run.
proc ::sledtaps::bench::TrainOptions {o} {
    return [list -kit [dict get $o -kit] -vlp_node [dict get $o -vlp_node] -steps [dict get $o -steps]]
}

# Settling options of a lock search at f MHz from the form's lengths: -settle from settle_ns,
# -lock_rate, and with far 1 -settle_first from first_ns (periods, rounded up).
proc ::sledtaps::bench::SettleOptions {len f far} {
    set T [expr {1000.0 / $f}]
    set o [list -settle [expr {int(ceil([dict get $len settle_ns $f] / $T))}] -lock_rate [dict get $len lock_rate] \
               -lock_settle_ns [dict get $len lock_settle_ns]]
    if {$far} { lappend o -settle_first [expr {int(ceil([dict get $len first_ns] / $T))}] }
    return $o
}

# A range end of point p. 'slow': vctrl_min with the slow period, started from vlp = vdd/2
# (the first run at the point, settling cold_ns); 'fast': vctrl_max with the fast period,
# started from the slow end's settled state (fast_settle periods). Both settled.
proc ::sledtaps::bench::EndTask {p which common o plan} {
    variable R
    # the whole task runs inside its future, so that a failed dependency fails this future too
    # (a task waiting on it then fails instead of waiting for ever)
    set R($p,$which) [sched::future_run $p/$which [list ::sledtaps::bench::EndRun $p $which $common $o $plan]]
}

proc ::sledtaps::bench::EndRun {p which common o plan} {
    variable slow_doublings
    set len [dict get $plan lengths]
    set T [dict get $len ${which}_period]
    if {$which eq "fast"} {
        # from the slow end's saved state, the state node at its hint (the last full run's
        # settled value there) when there is one
        set slow [sched::future_get $p/slow]
        set vlp0 [Hint $o vlp_settled_at_vctrl_max_v - $p ""]
        return [RangeEnd {*}$common $p $T $::spec::vctrl_max $vlp0 -state [dict get $slow state] \
                    -settle [dict get $len fast_settle] \
                    -judge [dict get $len end_judge fast] -tail_ns [expr {2.0 * $T}] -kind fast_end {*}[TrainOptions $o]]
    }
    # the slow end only needs the line's delay at vctrl_min: where the line is so slow there
    # that it loses pulses of the slow period (cold points: a stage's starved ramp near T/2),
    # the period is doubled, at most slow_doublings times, settling the same time
    for {set d 0} {1} {incr d} {
        set settle [expr {int(ceil([dict get $len cold_ns] / $T))}]
        set c [catch {RangeEnd {*}$common $p $T $::spec::vctrl_min [expr {$::spec::vdd / 2.0}] \
                          -settle $settle -judge [dict get $len end_judge slow] -tail_ns [expr {2.0 * $T}] -kind slow_end \
                          {*}[TrainOptions $o] -steps [dict get $o -slow_steps]} r opts]
        if {!$c} { dict set r slow_period $T; return $r }
        if {$d >= $slow_doublings || ![string match "line delay (*) not measured*" $r]} { return -options $opts $r }
        set T [expr {2.0 * $T}]
    }
}

# A settled train at a range end whose rising and falling line delays both stand (else an
# error: the range-end figures need both).
proc ::sledtaps::bench::RangeEnd {netlist cell n p T v vlp0 args} {
    set r [settled_train $netlist $cell $n $p "" $T $v $vlp0 {*}$args]
    line_delay $r later
    return $r
}

# The lock search of point p at f MHz, continuing the saved state of the range end nearer in
# period (fast for 200 MHz and up). With a hint (the last full run's lock point and settled
# state node at p and f: read_hints) the first step is there, from the state node's hint,
# settling settle_ns (the nodes other than the state node settle within a few ns of a change
# of vctrl); without one, from the range end's state node, settling first_ns.
proc ::sledtaps::bench::LockTask {p f common o plan} {
    variable R
    set R($p,lock$f) [sched::future_run $p/lock$f [list ::sledtaps::bench::LockRun $p $f $common $o $plan]]
}

proc ::sledtaps::bench::LockRun {p f common o plan} {
    set len [dict get $plan lengths]
    set fast [sched::future_get $p/fast]
    set slow [sched::future_get $p/slow]
    set from [expr {$f >= 200 ? $fast : $slow}]
    set start [Hint $o lock_vctrl_v f${f}mhz $p ""]
    set vlp0 [Hint $o vlp_settled_v f${f}mhz $p ""]
    set hinted [expr {$start ne "" && $vlp0 ne ""}]
    if {!$hinted} { set start ""; set vlp0 "" }
    return [lock_search {*}$common $p "" [expr {1000.0 / $f}] $fast $slow $vlp0 -start $start \
                -slope [Hint $o lock_slope_per_ns_v f${f}mhz $p ""] \
                -state [dict get $from state] {*}[SettleOptions $len $f [expr {!$hinted}]] \
                -judge [dict get $len judge $f] -kind lock$f {*}[TrainOptions $o]]
}

# One Monte Carlo sample: point p (a _mm point) with seed s at f MHz: a lock search started at
# its nominal point's lock vctrl, continuing the nominal lock run's saved state, its second
# step a Newton step with the slope near the nominal lock point, bracketed by the nominal
# range ends.
proc ::sledtaps::bench::SampleTask {p f s common o plan} {
    variable MC
    set len [dict get $plan lengths]
    set nom [nominal_point $p]
    set fast [sched::future_get $nom/fast]
    set slow [sched::future_get $nom/slow]
    set L [sched::future_get $nom/lock$f]
    # the slope near the lock point: from the nominal search's own steps, else the hint's
    set slope [lock_slope [dict get $L trace]]
    if {$slope eq ""} { set slope [Hint $o lock_slope_per_ns_v f${f}mhz $nom ""] }
    set MC($p,$s) [lock_search {*}$common $p "" [expr {1000.0 / $f}] $fast $slow "" \
        -start [dict get $L vctrl] -state [dict get $L state] -seed $s -slope $slope -kind mc$f \
        {*}[SettleOptions $len $f 0] -judge [dict get $len judge $f] {*}[TrainOptions $o]]
}

# Figures of one point from run_all's results: {figs missing}, figs a list of {figure item
# value}, missing a list of {figure item} that did not finish. freqs: the lock frequencies
# (MHz), the first the one the supply current is taken at.
proc ::sledtaps::bench::point_figures {pres n {freqs {250 100}}} {
    set figs {}; set missing {}
    foreach {what fig judge} {fast line_delay_at_vctrl_max_ns later slow line_delay_at_vctrl_min_ns earlier} {
        if {[dict exists $pres $what] && ![catch {line_delay [dict get $pres $what] $judge} d]} {
            lappend figs [list $fig - $d]
        } else { lappend missing [list $fig -] }
    }
    set have 1
    foreach f $freqs { if {![dict exists $pres lock$f]} { set have 0 } }
    foreach tap [lseq_taps $n] {
        if {!$have} {
            lappend missing [list tap_missing_pulses $tap] [list tap_high_fraction $tap]
            continue
        }
        set miss {}; set highs {}
        foreach f $freqs {
            set p [dict get $pres lock$f]
            if {![dict exists $p missing $tap] || ![dict exists $p high $tap]} {
                error "lock run at $f MHz has no result for $tap"
            }
            lappend miss [dict get $p missing $tap]
            lappend highs {*}[dict get $p high $tap]
        }
        lappend figs [list tap_missing_pulses $tap [worst_count $miss]]
        lappend figs [list tap_high_fraction $tap [farthest_from_half $highs]]
    }
    set f1 [lindex $freqs 0]
    if {[dict exists $pres lock$f1]} {
        lappend figs [list line_supply_current_ua - [dict get $pres lock$f1 current_ua]]
    } else { lappend missing {line_supply_current_ua -} }
    return [list $figs $missing]
}

# Informative figures of one point (extra.txt): a list of {figure item value}.
proc ::sledtaps::bench::point_extras {pres n {freqs {250 100}}} {
    set x {}
    set cpu 0.0
    foreach {what tag} {fast vctrl_max slow vctrl_min} {
        if {![dict exists $pres $what]} { continue }
        set r [dict get $pres $what]
        set cpu [expr {$cpu + [dict get $r cpu]}]
        lappend x [list vctrl_v_at_$tag - [dict get $r vctrl]]
        lappend x [list train_period_at_${tag}_ns - [dict get $r period]]
        lappend x [list vlp_settled_at_${tag}_v - [dict get $r vlp_end]]
        lappend x [list settle_runs_at_$tag - [dict get $r settle_runs]]
        foreach dir {rise fall} {
            if {![dict exists $r line_$dir]} { continue }
            lappend x [list line_delay_${dir}_at_${tag}_ns - [dict get $r line_$dir]]
            foreach tap [lseq_taps $n] {
                lappend x [list in_to_tap_${dir}_at_${tag}_ns $tap [dict get $r $dir $tap]]
            }
        }
    }
    set all_highs [dict create]
    foreach f $freqs {
        if {![dict exists $pres lock$f]} { continue }
        set L [dict get $pres lock$f]
        set cpu [expr {$cpu + [dict get $L search_cpu]}]
        lappend x [list lock_vctrl_v f${f}mhz [dict get $L vctrl]]
        lappend x [list lock_search_runs f${f}mhz [dict get $L runs]]
        set slope [expr {[dict exists $L trace] ? [lock_slope [dict get $L trace]] : ""}]
        if {$slope ne ""} { lappend x [list lock_slope_per_ns_v f${f}mhz $slope] }
        lappend x [list vlp_settled_v f${f}mhz [dict get $L vlp_end]]
        lappend x [list vlp_drift_mv f${f}mhz [expr {1000.0 * [dict get $L drift]}]]
        foreach dir {rise fall} {
            if {![dict exists $L line_$dir]} { continue }
            lappend x [list lock_line_delay_${dir}_ns f${f}mhz [dict get $L line_$dir]]
            foreach tap [lseq_taps $n] {
                lappend x [list lock${f}_in_to_tap_${dir}_ns $tap [dict get $L $dir $tap]]
            }
        }
        if {[dict exists $L steps_ps]} {
            dict for {tap v} [dict get $L steps_ps] { lappend x [list lock${f}_step_ps $tap $v] }
        }
        lappend x [list line_supply_current_f${f}mhz_ua - [dict get $L current_ua]]
        lappend x [list input_rising_edges_f${f}mhz - [dict get $L in_edges]]
        foreach tap [lseq_taps $n] {
            set h [dict get $L high $tap]
            lappend x [list tap_missing_pulses_f${f}mhz $tap [dict get $L missing $tap]]
            lappend x [list tap_high_fraction_min_f${f}mhz $tap [tcl::mathfunc::min {*}$h]]
            lappend x [list tap_high_fraction_max_f${f}mhz $tap [tcl::mathfunc::max {*}$h]]
            dict lappend all_highs $tap {*}$h
        }
    }
    dict for {tap h} $all_highs {
        lappend x [list tap_high_fraction_least $tap [tcl::mathfunc::min {*}$h]]
        lappend x [list tap_high_fraction_greatest $tap [tcl::mathfunc::max {*}$h]]
    }
    lappend x [list cpu_s - $cpu]
    return $x
}

# The '# run:' line: command, netlist (relative to the repository, or its file name when
# outside it), commit, date.
proc ::sledtaps::bench::relpath {path} {
    variable root
    set p [file normalize $path]
    if {[string first $root/ $p] == 0} { return [string range $p [string length $root/] end] }
    return "(outside the repository) [file tail $p]"
}

# The head of a figures file: the '# run:' line and, when the netlist carries one in its header
# ('* build: ...', written by the sign-off's PEX step), the '# build:' line naming the GDS the
# netlist was extracted from (spec/build.tcl). A netlist without it gives figures that the
# checker refuses to tie to a build. Arguments: command line, netlist. Result: the lines,
# joined by newlines. Any run of white space in the command line (a list option written over
# several lines, as spec.tcl's signoff_corners is) becomes one space, so the '# run:' line is
# one line.
proc ::sledtaps::bench::run_line {cmdline netlist} {
    variable root
    set cmdline [regsub -all {\s+} [string trim $cmdline] " "]
    set rel [relpath $netlist]
    set commit [::spec::build::commit_text $root]
    set date [clock format [clock seconds] -format %Y-%m-%dT%H:%M:%SZ -gmt 1]
    set head "# run: $cmdline; netlist $rel; commit $commit; date $date"
    if {![catch {::spec::build::read_line $netlist *} build]} { append head "\n# build: $build" }
    return $head
}

# Write figures.txt, extra.txt and mc_samples.txt into dir. Arguments: dir, the head lines
# (run_line's), run_all's result (plan, results, mc), N, lock frequencies. The head of every
# file gets '# form: full|short'. Returns the list of missing {figure item point}.
proc ::sledtaps::bench::write_figures {dir head all n {freqs {250 100}}} {
    set plan [dict get $all plan]
    set head "$head\n# form: [dict get $plan form]"
    set fig [list $head]; set ext [list $head]
    set allmissing {}
    set results [dict get $all results]
    foreach p [dict get $plan points] {
        set pres [expr {[dict exists $results $p] ? [dict get $results $p] : {}}]
        lassign [point_figures $pres $n $freqs] figs missing
        foreach f $figs {
            lassign $f name item value
            lappend fig "$name $item $p [format %.6g $value]"
        }
        foreach m $missing {
            lappend fig "# missing: [lindex $m 0] [lindex $m 1] $p"
            lappend allmissing [list {*}$m $p]
        }
        foreach f [point_extras $pres $n $freqs] {
            lassign $f name item value
            lappend ext "$name $item $p [format %.6g $value]"
        }
    }
    set samples [list $head [mc_samples_header $n]]
    foreach m [dict get $plan mc] {
        lassign $m p f
        set got [expr {[dict exists $all mc $p] ? [dict get $all mc $p] : {}}]
        lassign [mc_figures $got [dict get $plan mc_seeds]] figs missing
        foreach x $figs {
            lassign $x name item value
            lappend fig "$name $item $p [format %.6g $value]"
        }
        foreach x $missing {
            lappend fig "# missing: [lindex $x 0] [lindex $x 1] $p"
            lappend allmissing [list {*}$x $p]
        }
        foreach x [mc_extras $got $n [expr {1000.0 / $f}]] {
            lassign $x name item value
            lappend ext "$name $item $p [format %.6g $value]"
        }
        foreach s [dict get $plan mc_seeds] {
            if {[dict exists $got $s]} { lappend samples [mc_sample_line $p $f $s [dict get $got $s] $n] }
        }
    }
    foreach {file lines} [list figures.txt $fig extra.txt $ext mc_samples.txt $samples] {
        set fh [open [file join $dir $file] w]; puts $fh [join $lines \n]; close $fh
    }
    return $allmissing
}

# Check a written figures file: the first line '# run: ...'; a '# form:' line equal to form
# (when form is not ""); every figure of figure_rows for every item the row asks (one, or
# tap0..tapN) at every point, and every Monte Carlo figure at every Monte Carlo point
# (mc_points: a list of {point freq}), each present once with a number. Independent of the
# code that wrote the file. Returns the list of problems (empty when complete).
proc ::sledtaps::bench::check_figures_file {path points n {mc_points {}} {form ""}} {
    set problems {}
    if {![file readable $path]} { return [list "figures file missing: $path"] }
    set fh [open $path r]; set lines [split [string trimright [read $fh]] \n]; close $fh
    if {![string match "# run: *" [lindex $lines 0]]} { lappend problems "first line is not '# run: ...'" }
    set forms {}
    set have [dict create]
    foreach line [lrange $lines 1 end] {
        set t [string trim $line]
        if {[regexp {^# form: (.*)$} $t -> fm]} { lappend forms [string trim $fm]; continue }
        if {$t eq "" || [string index $t 0] eq "#"} { continue }
        set toks [regexp -all -inline {\S+} $t]
        if {[llength $toks] != 4 || ![string is double -strict [lindex $toks 3]]} {
            lappend problems "unparsed line '$t'"; continue
        }
        set key [lrange $toks 0 2]
        if {[dict exists $have $key]} { lappend problems "given twice: $key" }
        dict set have $key [lindex $toks 3]
    }
    if {$form ne ""} {
        if {[llength $forms] == 0} {
            lappend problems "no '# form:' line"
        } elseif {[llength $forms] > 1 || [lindex $forms 0] ne $form} {
            lappend problems "form line says '[join $forms {, }]', want '$form'"
        }
    }
    dict for {fig id} [figure_rows] {
        set items [expr {[dict get [::spec::row $id] items] eq "taps" ? [lseq_taps $n] : "-"}]
        foreach p $points {
            foreach it $items {
                if {![dict exists $have [list $fig $it $p]]} { lappend problems "missing: $fig $it $p" }
            }
        }
    }
    if {[llength $mc_points]} {
        dict for {fig id} [mc_figure_rows] {
            foreach m $mc_points {
                if {![dict exists $have [list $fig - [lindex $m 0]]]} { lappend problems "missing: $fig - [lindex $m 0]" }
            }
        }
    }
    return $problems
}
