# sled-taps independent check: the runner's figures (benches/run.tcl: figures.txt, extra.txt,
# mc_samples.txt) held against the independent deck (line8_train.sp, written for this project
# apart from the runner's deck generator, through run.sh, figures by analyse.py) run on the
# same netlist at the same points. One comparison for the main job
# (benches/independent/check.tcl, `make independent`) and for the tests (tests/bench.test).
# Namespace ::sledtaps::independent; sources benches/bench.tcl and compiler/views.tcl.
#
# Deck runs (deck_runs): at every point of the figures file, both range ends (the runner's
# vctrl, train period and settled state there) and the lock point at each frequency (its lock
# vctrl and settled state); at every Monte Carlo point, the samples that bound a reported
# figure (the high fraction farthest from half, the worst step error, the most missing pulses
# when any): the sample's seed, lock vctrl and settled state. Each deck settles 24 periods and
# judges as many periods as the runner judged for that kind of run in the file's form.
#
# Comparisons (compare), one line per item, each with its kind:
#   range_end_delay  rising and falling line delay at each range end, and the gated figure
#                    (the later at the top of the range, the earlier at the bottom)
#   lock_delay       rising and falling line delay at each lock point
#   tap0_delay       rising and falling in -> tap0 at each lock point (the Verilog model's
#                    delays come from these and the lock delays)
#   missing_pulses   per tap and frequency, and the gated figure (the most over frequencies)
#   high_fraction    per tap and frequency the least and the greatest, and the gated figure
#                    (the farthest from half over both frequencies)
#   current          at each frequency, and the gated figure (at the first, 250 MHz)
#   mc_sample        per sample run: the rising line delay at its lock vctrl (the lock: the
#                    runner's is within its search's 0.2 % of the period), every rising step,
#                    the least and greatest high fraction, the most missing pulses; and the
#                    Monte Carlo figure the sample bounds (mc_tap_high_fraction,
#                    mc_step_worst_error_ps, mc_tap_missing_pulses)
# Tolerances (tolerances), against the deck's value: range-end line delays 0.5 %, lock line
# delays and the sample's lock 0.25 %, in -> tap0 15 ps, high fractions 0.004 of T, currents
# 0.5 %, steps 3 ps, counts equal. Seen on the short form of the extracted line of commit
# 36e6145 (benches/README.md, 'Independent check'): range-end delays within 0.23 % (the
# slow end's falling delay, where the runner's state, settled cold in 600 ns, lay 0.5 mV from
# the deck's), lock line delays within 0.07 %, in -> tap0 within 7.5 ps (at 100 MHz,
# where the runner's maximum step is 40 ps and the deck's 25 ps; a deck with a 6 ps step lay
# between them; the runner then wrote its edge times to whole ps, now to far below 0.01 ps),
# high fractions within 0.0011,
# currents within 0.1 %, steps within 1.6 ps. So a factor of 2 fails every kind; a rising
# figure given for a falling one fails where the two differ by more than twice the tolerance
# (at most range ends, by 4 % to 17 %; at a lock point, where the duty loop brings them
# together, by up to 4.2 %; in -> tap0 by up to 120 ps); a least given for a greatest fails where
# they differ by more than 0.008.
# A comparison whose runner figure or deck result is missing, or whose deck failed, is a line
# with verdict 'not compared', which counts as a disagreement: never a pass.

namespace eval ::sledtaps::independent {
    variable dir [file dirname [file normalize [info script]]]
    variable root [file normalize [file join $dir .. ..]]
    # relative (range-end and lock delays, the sample's lock, currents) and absolute (in ->
    # tap0 in ns, high fractions in T, steps in ps) tolerances
    variable tolerances [dict create end_delay 0.005 delay 0.0025 tap0_ns 0.015 high 0.004 current 0.005 step_ps 3.0]
    # periods before the first judged one (run.sh: 24 or more)
    variable settle 24
}
if {![namespace exists ::sledtaps::bench]} { source [file join $::sledtaps::independent::root benches bench.tcl] }
# the lock frequencies of the runner (MHz; its default -freqs_mhz), the first the one of the
# gated current
set ::sledtaps::independent::freqs [dict get [::sledtaps::bench::run_defaults] -freqs_mhz]
if {[info procs ::sledtaps::views::read_figures] eq ""} { source [file join $::sledtaps::independent::root compiler views.tcl] }

# ---------------------------------------------------------------- the runner's files

# The runner's output in folder dir: a dict figures, extra (read_figures dicts), samples (a
# list of dicts by the samples file's column names), form. Fails on a missing or garbled file,
# a samples line with another count of columns than its head, or figures and extra of
# different forms.
proc ::sledtaps::independent::read_bench {dir} {
    set figs [::sledtaps::views::read_figures [file join $dir figures.txt]]
    set extra [::sledtaps::views::read_figures [file join $dir extra.txt]]
    set form [dict get $figs form]
    if {$form ni {full short}} { error "[file join $dir figures.txt]: no '# form: full|short' line" }
    if {[dict get $extra form] ne $form} { error "[file join $dir extra.txt]: form '[dict get $extra form]', figures '$form'" }
    return [dict create figures $figs extra $extra samples [read_samples [file join $dir mc_samples.txt]] form $form]
}

# The samples file: a list of dicts, one per sample line, keyed by the column line's names
# (the comment line that starts '# point freq_mhz seed'). Fails on a missing file, no column
# line, a column the comparison reads missing from it, or a line with another number of
# columns.
proc ::sledtaps::independent::read_samples {path} {
    if {![file readable $path]} { error "samples file not readable: $path" }
    set fh [open $path]; set lines [split [string trimright [read $fh]] \n]; close $fh
    set cols {}; set out {}; set no 0
    foreach line $lines {
        incr no
        if {[string match "# point freq_mhz seed *" $line]} { set cols [lrange $line 1 end]; continue }
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} { continue }
        if {$cols eq ""} { error "$path line $no: a sample before the column line" }
        if {[llength $line] != [llength $cols]} { error "$path line $no: [llength $line] columns, the head names [llength $cols]" }
        set d [dict create]
        foreach c $cols v $line { dict set d $c $v }
        lappend out $d
    }
    if {$cols eq ""} { error "$path: no column line ('# point freq_mhz seed ...')" }
    foreach c {lock_vctrl_v least_high_fraction greatest_high_fraction missing_pulses vlp_settled_v line_rise_ns} {
        if {$c ni $cols} { error "$path: no column $c (a samples file of an older runner)" }
    }
    return $out
}

# A value of a read_figures dict, or "" when absent.
proc ::sledtaps::independent::Get {figs fig item point} {
    if {[dict exists $figs data $fig $item $point]} { return [dict get $figs data $fig $item $point] }
    return ""
}

# The nominal points of the figures file (every point that a figure of the line's derived
# rows, or a '# missing:' line of one, names) and its Monte Carlo points ({point freq}, from
# the samples), in the runner's order.
proc ::sledtaps::independent::points_of {bench} {
    set figs [dict get $bench figures]
    set pts {}
    dict for {fig id} [::sledtaps::bench::figure_rows] {
        if {![dict exists $figs data $fig]} { continue }
        dict for {item byp} [dict get $figs data $fig] {
            foreach p [dict keys $byp] { if {$p ni $pts} { lappend pts $p } }
        }
    }
    foreach m [dict get $figs missing] {
        set p [lindex $m 2]
        if {![string match *_mm_* $p] && $p ni $pts} { lappend pts $p }
    }
    set mc {}
    foreach s [dict get $bench samples] {
        set m [list [dict get $s point] [dict get $s freq_mhz]]
        if {$m ni $mc} { lappend mc $m }
    }
    return [list $pts $mc]
}

# ---------------------------------------------------------------- the deck runs

# The seeds of the samples at Monte Carlo point m ({point freq}) that bound a reported figure:
# a dict role -> seed, roles high (the least or greatest high fraction farthest from half),
# step (the greatest |step - T/N|, N the number of step columns) and, when a sample misses a
# pulse, missing (the most). The first sample of equals.
proc ::sledtaps::independent::bounding_samples {samples m} {
    lassign $m p f
    set T [expr {1000.0 / $f}]
    set best [dict create]
    foreach s $samples {
        if {[dict get $s point] ne $p || [dict get $s freq_mhz] != $f} { continue }
        set steps [dict filter $s key step_tap*]
        set n [dict size $steps]
        set h [::sledtaps::bench::farthest_from_half [list [dict get $s least_high_fraction] [dict get $s greatest_high_fraction]]]
        set e -1
        dict for {k v} $steps { if {$v ne "-" && abs($v - 1000.0 * $T / $n) > $e} { set e [expr {abs($v - 1000.0 * $T / $n)}] } }
        foreach {role val} [list high [expr {abs($h - 0.5)}] step $e missing [dict get $s missing_pulses]] {
            if {![dict exists $best $role] || $val > [lindex [dict get $best $role] 1]} {
                dict set best $role [list [dict get $s seed] $val]
            }
        }
    }
    set out [dict create]
    dict for {role sv} $best {
        if {$role eq "missing" && [lindex $sv 1] == 0} { continue }
        dict set out $role [lindex $sv 0]
    }
    return $out
}

# The deck runs for the runner's output (read_bench): a list of dicts with id (a folder name),
# point, what (fast, slow, lock<f>, or mc<f>), vctrl, period (ns), vlp0, judge, seed ("" but
# for a sample), roles (for a sample: the figures it bounds). A run whose runner figures are
# missing is left out (its comparisons are 'not compared').
proc ::sledtaps::independent::deck_runs {bench} {
    variable freqs
    set x [dict get $bench extra]
    set len [::sledtaps::bench::form_lengths [dict get $bench form]]
    lassign [points_of $bench] pts mc
    set runs {}
    foreach p $pts {
        foreach {what tag} {fast vctrl_max slow vctrl_min} {
            set v [Get $x vctrl_v_at_$tag - $p]; set T [Get $x train_period_at_${tag}_ns - $p]
            set vlp0 [Get $x vlp_settled_at_${tag}_v - $p]
            if {$v eq "" || $T eq "" || $vlp0 eq ""} { continue }
            lappend runs [dict create id ${p}_$what point $p what $what vctrl $v period $T vlp0 $vlp0 \
                              judge [dict get $len end_judge $what] seed "" roles {}]
        }
        foreach f $freqs {
            set v [Get $x lock_vctrl_v f${f}mhz $p]; set vlp0 [Get $x vlp_settled_v f${f}mhz $p]
            if {$v eq "" || $vlp0 eq ""} { continue }
            lappend runs [dict create id ${p}_lock$f point $p what lock$f vctrl $v period [expr {1000.0 / $f}] \
                              vlp0 $vlp0 judge [dict get $len judge $f] seed "" roles {}]
        }
    }
    foreach m $mc {
        lassign $m p f
        set roles [bounding_samples [dict get $bench samples] $m]
        set seeds [dict create]
        dict for {role s} $roles { dict lappend seeds $s $role }
        dict for {s rs} $seeds {
            foreach smp [dict get $bench samples] {
                if {[dict get $smp point] eq $p && [dict get $smp seed] == $s} { set sample $smp }
            }
            lappend runs [dict create id ${p}_seed$s point $p what mc$f vctrl [dict get $sample lock_vctrl_v] \
                              period [expr {1000.0 / $f}] vlp0 [dict get $sample vlp_settled_v] \
                              judge [dict get $len judge $f] seed $s roles $rs]
        }
    }
    return $runs
}

# Run the decks of runs (deck_runs) on netlist (the cell sledtaps_line8), jobs at a time, each
# in outdir/<id>. Returns a dict id -> {ok <results dict>} or {failed <message>}.
proc ::sledtaps::independent::run_decks {runs netlist outdir jobs} {
    variable dir; variable settle
    if {![string is integer -strict $jobs] || $jobs < 1} { error "jobs must be a whole number of at least 1, got '$jobs'" }
    set node [::sledtaps::bench::vlp_node $netlist sledtaps_line8]
    file mkdir $outdir
    variable Done [dict create]
    variable Open 0
    set queue $runs
    while {[llength $queue] || $Open} {
        while {[llength $queue] && $Open < $jobs} {
            set r [lindex $queue 0]; set queue [lrange $queue 1 end]
            set args [list $netlist sledtaps_line8 [file join $outdir [dict get $r id]] [dict get $r point] $node \
                          [dict get $r vctrl] [dict get $r period] [dict get $r vlp0] $settle [dict get $r judge]]
            if {[dict get $r seed] ne ""} { lappend args [dict get $r seed] }
            set chan [open [list | sh [file join $dir run.sh] {*}$args 2>@1] r]
            fconfigure $chan -blocking 0
            fileevent $chan readable [list ::sledtaps::independent::Collect $chan [dict get $r id] [file join $outdir [dict get $r id]] ""]
            incr Open
        }
        vwait ::sledtaps::independent::Open
    }
    return $Done
}

proc ::sledtaps::independent::Collect {chan id out text} {
    variable Done; variable Open
    append text [read $chan]
    if {![eof $chan]} {
        fileevent $chan readable [list ::sledtaps::independent::Collect $chan $id $out $text]
        return
    }
    fconfigure $chan -blocking 1
    if {[catch {close $chan} msg]} {
        dict set Done $id [list failed [string trim [lindex [split [string trim $text] \n] end]]]
    } elseif {[catch {::sledtaps::bench::read_results [file join $out independent.res]} res]} {
        dict set Done $id [list failed $res]
    } else {
        dict set Done $id [list ok $res]
    }
    incr Open -1
}

# The deck results of an earlier run_decks in outdir, for runs: the same dict, read from each
# run's independent.res (a run without one is failed).
proc ::sledtaps::independent::read_decks {runs outdir} {
    set done [dict create]
    foreach r $runs {
        set f [file join $outdir [dict get $r id] independent.res]
        if {[catch {::sledtaps::bench::read_results $f} res]} {
            dict set done [dict get $r id] [list failed $res]
        } else {
            dict set done [dict get $r id] [list ok $res]
        }
    }
    return $done
}

# ---------------------------------------------------------------- the comparison

# One comparison line: a dict kind point item runner deck diff tol verdict (agree, differ,
# not compared). rule: rel (|r - d| <= tol |d|, diff in %), abs (|r - d| <= tol), eq (equal).
proc ::sledtaps::independent::Line {kind point item r d rule tol} {
    set l [dict create kind $kind point $point item $item runner $r deck $d tol $tol rule $rule diff ""]
    if {$r eq "" || $d eq "" || ![string is double -strict $r] || ![string is double -strict $d]} {
        dict set l verdict "not compared"
        return $l
    }
    switch -- $rule {
        rel { set diff [expr {$d == 0 ? ($r == 0 ? 0.0 : 1e9) : abs($r - $d) / abs($d)}] }
        abs { set diff [expr {abs($r - $d)}] }
        eq  { set diff [expr {abs($r - $d)}]; set tol 0 }
        default { error "unknown rule $rule" }
    }
    dict set l diff $diff
    dict set l verdict [expr {$diff <= $tol ? "agree" : "differ"}]
    return $l
}

# A deck result value or "" (deck failed or key absent).
proc ::sledtaps::independent::D {decks id key} {
    if {![dict exists $decks $id] || [lindex [dict get $decks $id] 0] ne "ok"} { return "" }
    set res [lindex [dict get $decks $id] 1]
    return [expr {[dict exists $res $key] ? [dict get $res $key] : ""}]
}

# The comparison lines of the runner's output (read_bench) against the deck results
# (run_decks or read_decks, for deck_runs' runs); the N of the line is 8. A deck that failed
# adds a line 'deck failed' of its kind, not compared.
proc ::sledtaps::independent::compare {bench runs decks} {
    variable tolerances; variable freqs
    set td [dict get $tolerances delay]; set te [dict get $tolerances end_delay]
    set t0 [dict get $tolerances tap0_ns]; set th [dict get $tolerances high]
    set ti [dict get $tolerances current]; set ts [dict get $tolerances step_ps]
    set figs [dict get $bench figures]; set x [dict get $bench extra]
    set n 8
    set L {}
    foreach r $runs {
        set id [dict get $r id]
        if {[lindex [dict get $decks $id] 0] ne "ok"} {
            set kind [expr {[string match mc* [dict get $r what]] ? "mc_sample" : [string match lock* [dict get $r what]] ? "lock_delay" : "range_end_delay"}]
            lappend L [dict merge [Line $kind [dict get $r point] "[dict get $r what]: deck failed" "" "" eq 0] \
                           [dict create note [lindex [dict get $decks $id] 1]]]
        }
    }
    lassign [points_of $bench] pts mc
    foreach p $pts {
        # range ends: rising, falling, and the gated figure (later at the top, earlier at the bottom)
        foreach {what tag fig pick} {fast vctrl_max line_delay_at_vctrl_max_ns later slow vctrl_min line_delay_at_vctrl_min_ns earlier} {
            set dr [D $decks ${p}_$what line_rise_ns]; set df [D $decks ${p}_$what line_fall_ns]
            lappend L [Line range_end_delay $p "$what rise" [Get $x line_delay_rise_at_${tag}_ns - $p] $dr rel $te]
            lappend L [Line range_end_delay $p "$what fall" [Get $x line_delay_fall_at_${tag}_ns - $p] $df rel $te]
            set dg [expr {$dr eq "" || $df eq "" ? "" : [::sledtaps::bench::$pick $dr $df]}]
            lappend L [Line range_end_delay $p "$what $pick ($fig)" [Get $figs $fig - $p] $dg rel $te]
        }
        # lock points: line delays, in -> tap0, current, per tap missing pulses and high fractions
        set all_miss [dict create]; set all_high [dict create]
        foreach f $freqs {
            set id ${p}_lock$f
            foreach dir {rise fall} {
                lappend L [Line lock_delay $p "f$f $dir" [Get $x lock_line_delay_${dir}_ns f${f}mhz $p] [D $decks $id line_${dir}_ns] rel $td]
                lappend L [Line tap0_delay $p "f$f in->tap0 $dir" [Get $x lock${f}_in_to_tap_${dir}_ns tap0 $p] [D $decks $id ${dir}_tap0_ns] abs $t0]
            }
            lappend L [Line current $p "f$f" [Get $x line_supply_current_f${f}mhz_ua - $p] [D $decks $id i_ua] rel $ti]
            for {set k 0} {$k <= $n} {incr k} {
                set dm [D $decks $id missing_tap$k]
                lappend L [Line missing_pulses $p "f$f tap$k" [Get $x tap_missing_pulses_f${f}mhz tap$k $p] $dm eq 0]
                set lo [D $decks $id high_min_tap$k]; set hi [D $decks $id high_max_tap$k]
                lappend L [Line high_fraction $p "f$f tap$k least" [Get $x tap_high_fraction_min_f${f}mhz tap$k $p] $lo abs $th]
                lappend L [Line high_fraction $p "f$f tap$k greatest" [Get $x tap_high_fraction_max_f${f}mhz tap$k $p] $hi abs $th]
                dict lappend all_miss $k $dm
                dict lappend all_high $k $lo $hi
            }
        }
        set f1 [lindex $freqs 0]
        lappend L [Line current $p "f$f1 (line_supply_current_ua)" [Get $figs line_supply_current_ua - $p] [D $decks ${p}_lock$f1 i_ua] rel $ti]
        for {set k 0} {$k <= $n} {incr k} {
            set dm [dict get $all_miss $k]; set dh [dict get $all_high $k]
            set wm [expr {"" in $dm ? "" : [::sledtaps::bench::worst_count $dm]}]
            set fh [expr {"" in $dh ? "" : [::sledtaps::bench::farthest_from_half $dh]}]
            lappend L [Line missing_pulses $p "tap$k most (tap_missing_pulses)" [Get $figs tap_missing_pulses tap$k $p] $wm eq 0]
            lappend L [Line high_fraction $p "tap$k farthest from half (tap_high_fraction)" [Get $figs tap_high_fraction tap$k $p] $fh abs $th]
        }
    }
    # Monte Carlo samples
    foreach r $runs {
        if {![string match mc* [dict get $r what]]} { continue }
        set p [dict get $r point]; set s [dict get $r seed]; set id [dict get $r id]
        set T [dict get $r period]
        foreach smp [dict get $bench samples] {
            if {[dict get $smp point] eq $p && [dict get $smp seed] == $s} { set sample $smp }
        }
        lappend L [Line mc_sample $p "seed $s lock: rising line delay" [dict get $sample line_rise_ns] [D $decks $id line_rise_ns] rel $td]
        set highs {}; set miss {}; set worst ""
        for {set k 0} {$k <= $n} {incr k} {
            lappend highs [D $decks $id high_min_tap$k] [D $decks $id high_max_tap$k]
            lappend miss [D $decks $id missing_tap$k]
        }
        for {set k 1} {$k <= $n} {incr k} {
            set ds [D $decks $id rise_step_tap${k}_ps]
            set rs [dict get $sample step_tap[expr {$k - 1}]_tap${k}_ps]
            lappend L [Line mc_sample $p "seed $s step tap[expr {$k - 1}]->tap$k" [expr {$rs eq "-" ? "" : $rs}] $ds abs $ts]
            if {$ds ne "" && ($worst eq "" || abs($ds - 1000.0 * $T / $n) > $worst)} { set worst [expr {abs($ds - 1000.0 * $T / $n)}] }
            if {$ds eq ""} { set worst ""; break }
        }
        set have [expr {"" ni $highs}]
        lappend L [Line mc_sample $p "seed $s least high fraction" [dict get $sample least_high_fraction] \
                       [expr {$have ? [tcl::mathfunc::min {*}$highs] : ""}] abs $th]
        lappend L [Line mc_sample $p "seed $s greatest high fraction" [dict get $sample greatest_high_fraction] \
                       [expr {$have ? [tcl::mathfunc::max {*}$highs] : ""}] abs $th]
        lappend L [Line mc_sample $p "seed $s most missing pulses" [dict get $sample missing_pulses] \
                       [expr {"" in $miss ? "" : [::sledtaps::bench::worst_count $miss]}] eq 0]
        foreach role [dict get $r roles] {
            switch -- $role {
                high { lappend L [Line mc_sample $p "seed $s bounds mc_tap_high_fraction" [Get $figs mc_tap_high_fraction - $p] \
                                      [expr {$have ? [::sledtaps::bench::farthest_from_half $highs] : ""}] abs $th] }
                step { lappend L [Line mc_sample $p "seed $s bounds mc_step_worst_error_ps" [Get $x mc_step_worst_error_ps - $p] $worst abs $ts] }
                missing { lappend L [Line mc_sample $p "seed $s bounds mc_tap_missing_pulses" [Get $figs mc_tap_missing_pulses - $p] \
                                         [expr {"" in $miss ? "" : [::sledtaps::bench::worst_count $miss]}] eq 0] }
            }
        }
    }
    return $L
}

# The count of lines that do not agree (differ or not compared).
proc ::sledtaps::independent::disagreements {lines} {
    set k 0
    foreach l $lines { if {[dict get $l verdict] ne "agree"} { incr k } }
    return $k
}

# ---------------------------------------------------------------- the report

# The difference of a line in its kind's unit: % for rel, the value for abs and eq.
proc ::sledtaps::independent::DiffText {l} {
    if {[dict get $l diff] eq ""} { return "-" }
    switch -- [dict get $l rule] {
        rel { return [format "%.3f %%" [expr {100.0 * [dict get $l diff]}]] }
        eq  { return [format "%g" [dict get $l diff]] }
        default { return [format "%.4g" [dict get $l diff]] }
    }
}

# The largest difference per kind and point: a list of {kind point count disagree line}, the
# line the one with the largest difference relative to its tolerance (the first of equals; a
# line not compared counts as the largest).
proc ::sledtaps::independent::largest {lines} {
    set best [dict create]; set count [dict create]; set bad [dict create]
    foreach l $lines {
        set key [list [dict get $l kind] [dict get $l point]]
        dict incr count $key
        if {[dict get $l verdict] ne "agree"} { dict incr bad $key }
        set w [Weight $l]
        if {![dict exists $best $key] || $w > [Weight [dict get $best $key]]} { dict set best $key $l }
    }
    set out {}
    dict for {key l} $best {
        lappend out [list {*}$key [dict get $count $key] [expr {[dict exists $bad $key] ? [dict get $bad $key] : 0}] $l]
    }
    return $out
}

proc ::sledtaps::independent::Weight {l} {
    if {[dict get $l diff] eq ""} { return 1e30 }
    set tol [dict get $l tol]
    if {[dict get $l rule] eq "eq" || $tol == 0} { return [expr {[dict get $l diff] > 0 ? 1e20 : 0.0}] }
    return [expr {[dict get $l diff] / $tol}]
}

# Markdown: the largest difference per point and kind as a share of its tolerance (matrix),
# the table of the largest difference per kind and point with its item, then every line that
# does not agree, then the summary line 'agree K of M'. Differences in the table: % for the
# relative tolerances (delays, currents, the lock), the fraction of T for high fractions, ns
# for in -> tap0, ps for steps, the count for missing pulses.
proc ::sledtaps::independent::report {lines head} {
    set out [list $head "" "Largest difference per point and kind, as a share of its tolerance:" "" [matrix $lines] "" \
                 "| kind | point | lines | not agreeing | largest difference | item | runner | deck | tolerance |" "|---|---|---|---|---|---|---|---|---|"]
    foreach row [largest $lines] {
        lassign $row kind p count bad l
        set tol [expr {[dict get $l rule] eq "rel" ? "[expr {100.0 * [dict get $l tol]}] %" : [dict get $l rule] eq "eq" ? "equal" : [dict get $l tol]}]
        lappend out "| $kind | $p | $count | $bad | [DiffText $l] | [dict get $l item] | [dict get $l runner] | [expr {[dict get $l deck] eq "" ? "-" : [format %.6g [dict get $l deck]]}] | $tol |"
    }
    set bad [disagreements $lines]
    if {$bad} {
        lappend out "" "Lines that do not agree:" ""
        foreach l $lines {
            if {[dict get $l verdict] eq "agree"} { continue }
            lappend out "- [dict get $l kind] [dict get $l point] [dict get $l item]: [dict get $l verdict] (runner [dict get $l runner], deck [dict get $l deck], difference [DiffText $l])[expr {[dict exists $l note] ? ": [dict get $l note]" : ""}]"
        }
    }
    lappend out "" "agree [expr {[llength $lines] - $bad}] of [llength $lines]"
    return [join $out \n]
}

# Markdown: the decks' ngspice CPU seconds by kind of run (fast end, slow end, lock at each
# frequency, Monte Carlo sample), from each result's cpu_s; failed decks counted apart.
proc ::sledtaps::independent::cost_table {runs decks} {
    set n [dict create]; set cpu [dict create]; set failed [dict create]
    foreach r $runs {
        set w [dict get $r what]
        dict incr n $w
        set c [D $decks [dict get $r id] cpu_s]
        if {$c eq ""} { dict incr failed $w; continue }
        dict set cpu $w [expr {([dict exists $cpu $w] ? [dict get $cpu $w] : 0.0) + $c}]
    }
    set out [list "| deck runs | count | without a CPU time (failed) | ngspice CPU s |" "|---|---|---|---|"]
    set total 0.0
    dict for {w k} $n {
        set c [expr {[dict exists $cpu $w] ? [dict get $cpu $w] : 0.0}]
        set total [expr {$total + $c}]
        lappend out [format "| %s | %d | %d | %.0f |" $w $k [expr {[dict exists $failed $w] ? [dict get $failed $w] : 0}] $c]
    }
    lappend out [format "| all | %d | | %.0f |" [llength $runs] $total]
    return [join $out \n]
}

# Markdown: per point (rows) and kind (columns) the largest difference as a share of its
# tolerance (largest's line; for counts, 0 when equal); '-' where a kind has no line at a
# point, 'NOT' where a line there does not agree.
proc ::sledtaps::independent::matrix {lines} {
    set kinds {range_end_delay lock_delay tap0_delay current missing_pulses high_fraction mc_sample}
    set cell [dict create]; set points {}
    foreach row [largest $lines] {
        lassign $row kind p count bad l
        if {$p ni $points} { lappend points $p }
        if {$bad} {
            dict set cell $p $kind "NOT ([DiffText $l])"
        } else {
            dict set cell $p $kind [format %.2f [Weight $l]]
        }
    }
    set out [list "| point | [join $kinds { | }] |" "|---[string repeat {|---} [llength $kinds]]|"]
    foreach p $points {
        set row "| $p |"
        foreach k $kinds { append row " [expr {[dict exists $cell $p $k] ? [dict get $cell $p $k] : "-"}] |" }
        lappend out $row
    }
    return [join $out \n]
}
