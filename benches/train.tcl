# sled-taps benches: one pulse-train run of the line (train_once): it writes the deck
# (line_deck.tcl, deck.tcl), runs it (ngspice.tcl), reads its results (results.tcl) and analyses
# its edges (edges.tcl). Sourced by benches/bench.tcl (namespace ::sledtaps::bench).

# train_once netlist cell n point rundir period_ns vctrl vlp0 ?options?
#   One ngspice run. The duty loop's state node (vlp_node) starts at vlp0 V (.ic). With -state
#   (the state file an earlier run of the same netlist saved), every other node starts where
#   that run ended (state_ic), so that the run continues it instead of starting from the
#   operating point; vlp0 "" then keeps the state node as saved too. 'in' carries a 50 %
#   square wave of period T from t0 = 1 ns; vctrl is fixed. After -settle S periods, -judge M
#   periods are judged; the run goes on -tail_ns more so that the judged pulses reach tapN, up
#   to the next whole period (tstop a multiple of T: the input is then low and rises 1 ns
#   later, as at the start of the next run), where ngspice saves every node's voltage
#   (wrnodev) for a run that continues this one. Measured: every rising and falling crossing of
#   in and of each tap at vdd/2 (edge_meas_lines; from a period before the judged window on,
#   to far below 0.01 ps) and each signal's final level; the average of v(vlp) over the first
#   and the last judged period (vlp_start, vlp_end) and over the run's last period
#   (vlp_final); the average current of the line's vdd over the M judged periods.
#   Options: -settle (periods, default 20), -judge (default 8), -tail_ns (default 1.5 T),
#     -steps (maximum time steps per period, default 1000), -maxstep ps (default T/steps),
#     -kit, -seed ("" or the Monte Carlo sample's seed), -vlp_node (default: found in the
#     netlist), -state (a saved state file, or ""), -kind and -repeat (what the run is for and
#     its number in a settling loop: recorded in runlog only).
#   Returns the dict of train_analysis plus vctrl, period, vlp0 (the state node's start),
#   vlp_start, vlp_end, vlp_final, drift (vlp_end - vlp_start, V), current_ua, cpu, run (deck
#   path without .sp), state (the saved state file at tstop).
proc ::sledtaps::bench::train_once {netlist cell n point rundir period vctrl vlp0 args} {
    set T $period
    set o [dict merge [dict create -settle 20 -judge 8 -tail_ns [expr {1.5 * $T}] -maxstep "" -steps 1000 \
                           -kit "" -seed "" -vlp_node "" -state "" -kind train -repeat 1] $args]
    set S [dict get $o -settle]; set M [dict get $o -judge]
    foreach {k v} [list -settle $S -judge $M] {
        if {![string is integer -strict $v] || $v < 1} { error "train run: $k must be a whole number of at least 1, got '$v'" }
    }
    set maxstep [dict get $o -maxstep]
    if {$maxstep eq ""} { set maxstep [expr {1000.0 * $T / [dict get $o -steps]}] }
    set node [dict get $o -vlp_node]
    if {$node eq ""} { set node [vlp_node $netlist $cell] }
    set t0 1.0; set edge 0.05
    set a [expr {$t0 + $S * $T - $T / 4.0}]
    set tstop [expr {$T * ceil(($t0 + ($S + $M) * $T + [dict get $o -tail_ns]) / $T - 1e-9)}]
    # edge lists long enough for every period of the run plus two
    set K [expr {int(ceil(($tstop - $t0) / $T)) + 2}]
    set vdd $::spec::vdd; set vh [expr {$vdd / 2.0}]
    set name [next_name [format %s_train_%gns $point $T]]
    set res $name.res
    set seed [dict get $o -seed]
    if {[dict get $o -state] ne ""} {
        set ic [state_ic [read_state [dict get $o -state]] $node $vlp0]
        set vlp0 [dict get $ic $node]
    } elseif {$vlp0 eq ""} {
        error "train run: no start for the state node (vlp0 \"\" needs -state)"
    } else {
        set ic [dict create $node $vlp0]
    }
    # ngspice writes the state file's name in lower case
    set statefile [string tolower $name].state
    set L [deck_head "pulse-train bench: $cell $point T=${T}ns vctrl=$vctrl vlp0=$vlp0[expr {$seed ne "" ? " seed=$seed" : ""}][expr {[dict get $o -state] ne "" ? " from [file tail [dict get $o -state]]" : ""}]" \
               $netlist $cell $n $point $vctrl $ic $seed]
    set pw [expr {$T / 2.0 - $edge}]
    lappend L "Vin in 0 PULSE(0 $vdd [ns $t0] [ns $edge] [ns $edge] [ns $pw] [ns $T])"
    lappend L .control [tran_line $maxstep $tstop] {*}[result_start_lines $res]
    set b [expr {$a + $M * $T}]
    set required {iavg vlp_start vlp_end vlp_final}
    lappend L {*}[meas_lines iavg "avg i(Vdd) from=[ns $a] to=[ns $b]" $res]
    lappend L {*}[meas_lines vlp_start "avg v($node) from=[ns $a] to=[ns [expr {$a + $T}]]" $res]
    lappend L {*}[meas_lines vlp_end "avg v($node) from=[ns [expr {$b - $T}]] to=[ns $b]" $res]
    lappend L {*}[meas_lines vlp_final "avg v($node) from=[ns [expr {$tstop - $T}]] to=[ns $tstop]" $res]
    # crossings from a period before the judged window on are kept to far below 0.01 ps
    # (train_analysis takes times from those; the earlier ones it only counts)
    set fine [expr {$a - $T}]
    set sigs [list in]
    for {set k 0} {$k <= $n} {incr k} { lappend sigs tap$k }
    foreach s $sigs {
        lappend L {*}[meas_lines lv_$s "find v($s) at=[ns [expr {$tstop - 0.001}]]" $res]
        lappend required lv_$s
        for {set j 1} {$j <= $K} {incr j} {
            lappend L {*}[edge_meas_lines cr_${s}_$j $s $vh rise $j $res $fine]
            lappend L {*}[edge_meas_lines cf_${s}_$j $s $vh fall $j $res $fine]
        }
    }
    foreach key $required { lappend L "if $key = $::sledtaps::bench::sentinel" "  quit 3" end }
    lappend L "wrnodev $statefile" "quit 0" .endc .end
    set wall0 [clock milliseconds]
    set run [run_deck $rundir $name $point [dict get $o -kit] $L]
    LogRun [dict create point $point kind [dict get $o -kind] repeat [dict get $o -repeat] \
                period_ns $T vctrl $vctrl seed [expr {$seed eq "" ? "-" : $seed}] settle $S judge $M \
                tstop_ns $tstop cpu_s [dict get $run cpu] \
                wall_s [expr {([clock milliseconds] - $wall0) / 1000.0}] rc [dict get $run rc] deck $name]
    set what "pulse train $point T=${T}ns vctrl=$vctrl[expr {$seed ne "" ? " seed $seed" : ""}]"
    set problem [run_problem $run]
    if {$problem ne ""} { error "$what: $problem (run [file join [dict get $run dir] $name])" }
    set vals [read_results [file join [dict get $run dir] $res]]
    foreach key [concat run $required] {
        if {![dict exists $vals $key]} { error "$what: result $key missing" }
    }
    set edges [dict create]
    foreach s $sigs {
        set ups {}; set downs {}
        for {set j 1} {$j <= $K} {incr j} {
            if {[dict exists $vals cr_${s}_$j]} { lappend ups [expr {1e9 * [dict get $vals cr_${s}_$j]}] }
            if {[dict exists $vals cf_${s}_$j]} { lappend downs [expr {1e9 * [dict get $vals cf_${s}_$j]}] }
        }
        if {[llength $ups] >= $K || [llength $downs] >= $K} {
            error "$what: $s has $K or more edges (list truncated)"
        }
        dict set edges $s [list $ups $downs [dict get $vals lv_$s]]
    }
    if {[catch {train_analysis $edges $n $T $t0 $S $M $vh} r]} { error "$what: $r" }
    set state [file join [dict get $run dir] $statefile]
    if {![file readable $state] || [file size $state] == 0} { error "$what: no saved state $state" }
    return [dict merge $r [dict create vctrl $vctrl period $T vlp0 $vlp0 \
        vlp_start [dict get $vals vlp_start] vlp_end [dict get $vals vlp_end] \
        vlp_final [dict get $vals vlp_final] \
        drift [expr {[dict get $vals vlp_end] - [dict get $vals vlp_start]}] \
        current_ua [expr {-1e6 * [dict get $vals iavg]}] cpu [dict get $run cpu] \
        run [file join [dict get $run dir] $name] point $point state $state]]
}
