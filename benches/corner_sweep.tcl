# Pre-layout corner sweep: the benches of benches/bench.tcl (edge delay, tap0 -> tapN) on the
# compiler's SCHEMATIC line at tt/ss/ff x -40/27/125 C, at the bottom and top of the control
# range, plus the drain current of one starving nfet (the stage's W/L, from the stage's leaf
# schematic) at both control voltages, which shows why a corner bounds the range. Writes a
# markdown report.
#
#   tclsh benches/corner_sweep.tcl ?-size 8? ?-jobs 4? ?-out benches/reports/prelayout_corners.md?
#                                  ?-work DIR? ?-pulses 1|0?
#
# -work: folder for the run folders (default: a fresh temporary folder, removed afterwards).
# -pulses 1 (default): also benches (b) and (c) in their short form at every corner (lock
# point, pulse trains at 250 and 100 MHz: missing pulses, high fraction, supply current), to
# see which corners bound those rows too.
# Exits 1 if any run failed (the report is then not written).

set here [file dirname [file normalize [info script]]]
source [file join $here bench.tcl]
namespace eval ::sledtaps {}
source [file join $here .. compiler netlist.tcl]

set opts [dict create -size 8 -jobs 4 -out [file join $here reports prelayout_corners.md] -work "" -pulses 1]
foreach {k v} $argv {
    if {![dict exists $opts $k]} { puts stderr "corner_sweep.tcl: unknown option '$k'"; exit 2 }
    dict set opts $k $v
}
set n [dict get $opts -size]
set corners {}
foreach p {tt ss ff} { foreach t {-40 27 125} { lappend corners ${p}_$t } }

# the starving nfet of the stage leaf: its model and parameters
proc starving_nfet {} {
    set f [file join $::here .. cells stage.spice]
    set fh [open $f r]; set text [read $fh]; close $fh
    foreach line [split $text \n] {
        set toks [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $toks 0] XMNS]} {
            return [list [lindex $toks 5] [join [lrange $toks 6 end] { }]]
        }
    }
    error "no XMNS in $f"
}

# drain current (uA) of the starving nfet at Vds = vdd/2 and Vgs = vctrl_min, vctrl_max
proc device_current {corner} {
    lassign [::sledtaps::bench::corner_parse $corner] sec temp
    lassign [starving_nfet] model params
    set name [::sledtaps::bench::next_name ${corner}_nfet]
    set res $name.res
    set L [list "* starving nfet drain current, $corner" ".include lib_$sec.lib" ".temp $temp" \
        "Vd d 0 [expr {$::spec::vdd / 2.0}]" "Vg g 0 $::spec::vctrl_min" \
        "XM d g 0 0 $model $params" .control "echo \"run 1\" > $res"]
    foreach {key v} [list id_min $::spec::vctrl_min id_max $::spec::vctrl_max] {
        lappend L "alter Vg dc = $v" op "let $key = -1e6 * i(Vd)" "echo \"$key \$&$key\" >> $res"
    }
    lappend L "quit 0" .endc .end
    set run [::sledtaps::bench::run_deck "" $name $corner "" $L]
    set p [::sledtaps::bench::run_problem $run]
    if {$p ne ""} { error "device current $corner: $p" }
    set v [::sledtaps::bench::read_results [file join [dict get $run dir] $res]]
    foreach k {id_min id_max} { if {![dict exists $v $k]} { error "device current $corner: no $k" } }
    return $v
}

set t0 [clock milliseconds]
set work [dict get $opts -work]
set tmp ""
if {$work eq ""} {
    set fh [file tempfile tmpf corner_sweep]; close $fh; file delete $tmpf
    set tmp $tmpf; set work $tmp
}
file mkdir $work
set netlist [::sledtaps::netlist::write_line $n [file join $work sledtaps_line$n.spice]]
set cell sledtaps_line$n
::sledtaps::bench::sched::init [file join $work runs] [dict get $opts -jobs]
array set R {}
array unset ::sledtaps::bench::R
array set ::sledtaps::bench::R {}
set o [dict merge [::sledtaps::bench::run_defaults] [dict create -short 1]]
set common [list $netlist $cell $n]
foreach c $corners {
    # bench (a) at both ends of the range, as benches/run.tcl runs it
    ::sledtaps::bench::sched::spawn "$c edge at vctrl_max" [list ::sledtaps::bench::Task hi $c $common $o \
        [list ::sledtaps::bench::edge_delay {*}$common $c "" $::spec::vctrl_max -window [dict get $o -window_max]]]
    ::sledtaps::bench::sched::spawn "$c edge at vctrl_min" [list ::sledtaps::bench::Task lo $c $common $o \
        [list ::sledtaps::bench::edge_delay {*}$common $c "" $::spec::vctrl_min -window [dict get $o -window_min]]]
    # benches (b) and (c), short form, at both frequencies
    if {[dict get $opts -pulses]} {
        foreach f [dict get $o -freqs_mhz] {
            ::sledtaps::bench::sched::spawn "$c lock and pulse train at $f MHz" \
                [list ::sledtaps::bench::FreqTask $c $f $common $o]
        }
    }
    ::sledtaps::bench::sched::spawn "$c device current" [list apply {{c} {
        set ::R($c,dev) [device_current $c]
    }} $c]
}
set errors [::sledtaps::bench::sched::wait_all]
foreach e $errors { puts stderr "corner_sweep.tcl: FAILED: [lindex $e 0]: [lindex $e 1]" }
array set ::sledtaps::bench::Rc {}
foreach c $corners { set ::sledtaps::bench::Rc($c) [dict create] }
foreach key [array names ::sledtaps::bench::R] {
    lassign [split $key ,] c what
    set R($c,[expr {[dict exists {hi max lo min} $what] ? [dict get {hi max lo min} $what] : $what}]) $::sledtaps::bench::R($key)
    dict set ::sledtaps::bench::Rc($c) $what $::sledtaps::bench::R($key)
}
set cpu 0.0
foreach key [array names R] {
    set k [expr {[dict exists $R($key) search_cpu] ? "search_cpu" : "cpu"}]
    if {[dict exists $R($key) $k]} { set cpu [expr {$cpu + [dict get $R($key) $k]}] }
}
if {$tmp ne ""} { file delete -force $tmp }
if {[llength $errors]} { exit 1 }

# ---- the report
set cmd "tclsh benches/corner_sweep.tcl -size $n -jobs [dict get $opts -jobs] -pulses [dict get $opts -pulses]"
set runline [::sledtaps::bench::run_line $cmd [file join $::sledtaps::bench::root compiler netlist.tcl]]
regexp {commit ([^;]*);} $runline -> commit
regexp {date ([^;]*)$} $runline -> date
set f2 {%.3f}
set rows {}
set slow ""; set fast ""
foreach c $corners {
    set hi $R($c,max); set lo $R($c,min)
    set dhi [::sledtaps::bench::line_delay $hi later]
    set dlo [::sledtaps::bench::line_delay $lo earlier]
    if {$slow eq "" || $dhi > [lindex $slow 1]} { set slow [list $c $dhi] }
    if {$fast eq "" || $dlo < [lindex $fast 1]} { set fast [list $c $dlo] }
    lassign [split $c _] p t
    lappend rows [format "| %s | %s | $f2 | $f2 | **$f2** | $f2 | $f2 | **$f2** | %.2f | %.1f |" $p $t \
        [dict get $hi line_rise] [dict get $hi line_fall] $dhi \
        [dict get $lo line_rise] [dict get $lo line_fall] $dlo \
        [dict get $R($c,dev) id_min] [dict get $R($c,dev) id_max]]
}
# ranking within each process corner over temperature, to say which way heat moves the delay
proc trend {p tag which} {
    set out {}
    foreach t {-40 27 125} {
        lappend out [format %.3f [::sledtaps::bench::line_delay $::R(${p}_$t,$tag) $which]]
    }
    return [join $out " / "]
}
proc idtrend {p key} {
    set out {}
    foreach t {-40 27 125} { lappend out [format %.2f [dict get $::R(${p}_$t,dev) $key]] }
    return [join $out " / "]
}
lassign [split [lindex $slow 0] _] sp st
lassign [split [lindex $fast 0] _] fp ft
set signoff $::spec::signoff_corners
set verdict {}
foreach {c what} [list [lindex $slow 0] "longest delay at vctrl_max" [lindex $fast 0] "shortest delay at vctrl_min"] {
    if {$c in $signoff} {
        lappend verdict "- $what: $c, which is among the sign-off corners of the specification table ($signoff)."
    } else {
        lappend verdict "- $what: $c, which is **not** among the sign-off corners of the specification table ($signoff)."
    }
}
set L {}
lappend L "# Pre-layout bounding corners of the $n-stage line" ""
lappend L "What was run: \`$cmd\` (bench (a), edge delay, [expr {[dict get $opts -pulses] ? "and benches (b) lock point and (c) pulse train in their short form, " : ""}]of benches/bench.tcl on the compiler's schematic netlist of sledtaps_line$n), commit $commit, $date. ngspice-45 with the kit's combined models (sections tt, ss, ff), one thread per run; [llength $corners] corners, [format %.0f $cpu] s of ngspice CPU in all." ""
lappend L "Conditions: vdd $::spec::vdd V; every tap loaded by one inverter of the buffer's devices; one rising and one falling input edge (100 ps) a window apart (20 ns at vctrl_max, 150 ns at vctrl_min); delays tap0 -> tap$n at vdd/2. Id: drain current of one starving nfet of the stage leaf at Vds = vdd/2 (dc operating point)." ""
lappend L "| process | T (C) | rise @ $::spec::vctrl_max V (ns) | fall @ $::spec::vctrl_max V | later @ $::spec::vctrl_max V | rise @ $::spec::vctrl_min V (ns) | fall @ $::spec::vctrl_min V | earlier @ $::spec::vctrl_min V | Id @ $::spec::vctrl_min V (uA) | Id @ $::spec::vctrl_max V (uA) |"
lappend L "|---|---|---|---|---|---|---|---|---|---|"
lappend L {*}$rows ""
lappend L "## Bounding corners" ""
lappend L "- Longest line delay at vctrl_max ($::spec::vctrl_max V, the later of rise and fall; the specification's fast-end row judges it): **[lindex $slow 0]**, [format %.3f [lindex $slow 1]] ns."
lappend L "- Shortest line delay at vctrl_min ($::spec::vctrl_min V, the earlier of rise and fall; the slow-end row judges it): **[lindex $fast 0]**, [format %.3f [lindex $fast 1]] ns." ""
lappend L {*}$verdict ""
lappend L "## Why" ""
lappend L "Over -40 / 27 / 125 C the later delay at $::spec::vctrl_max V runs $sp: [trend $sp max later] ns, and the starving nfet's current at $::spec::vctrl_max V runs [idtrend $sp id_max] uA: at this gate voltage the device is far above threshold, where the mobility loss with heat outweighs the drop in threshold voltage, so the [expr {[dict get $R(${sp}_125,dev) id_max] < [dict get $R(${sp}_-40,dev) id_max] ? {current falls and the delay grows with heat} : {current does not fall with heat}}]."
lappend L "At $::spec::vctrl_min V the earlier delay runs $fp: [trend $fp min earlier] ns, and the nfet's current at $::spec::vctrl_min V runs [idtrend $fp id_min] uA: near threshold the threshold drop with heat dominates, so the [expr {[dict get $R(${fp}_125,dev) id_min] > [dict get $R(${fp}_-40,dev) id_min] ? {current rises and the delay shrinks with heat} : {current does not rise with heat}}]."
set ordered 1
foreach t {-40 27 125} {
    foreach key {id_min id_max} {
        set s [dict get $R(ss_$t,dev) $key]; set tt [dict get $R(tt_$t,dev) $key]; set f [dict get $R(ff_$t,dev) $key]
        if {!($s < $tt && $tt < $f)} { set ordered 0 }
    }
}
if {$ordered} {
    lappend L "The process corner sets the rest: at every temperature and at both gate voltages the nfet's current is least at ss and most at ff (table), so the slow end of the range is an ss corner and the fast end an ff corner; temperature picks the hot or the cold one as above." ""
} else {
    lappend L "The nfet's current is not ordered ss < tt < ff at every temperature and gate voltage in this run (table): the process corner alone does not explain the bounding corners." ""
}
if {[dict get $opts -pulses]} {
    lappend L "## Lock point, pulse trains and current (benches (b) and (c), short form)" ""
    lappend L "Same run. Lock point: vctrl where the later-edge line delay is one period (within 0.2 %). Pulse trains: 2 periods of settling, then 3 periods counted at 250 MHz and 2 at 100 MHz. High fraction: per tap the value farthest from 0.5 over both frequencies and every counted period; the table gives the worst tap. Current: the line's vdd at 250 MHz." ""
    lappend L "| process | T (C) | lock vctrl 250 MHz (V) | lock vctrl 100 MHz (V) | most missing pulses (any tap) | high fraction farthest from 0.5 (tap) | line current 250 MHz (uA) |"
    lappend L "|---|---|---|---|---|---|---|"
    set worst [dict create]
    foreach c $corners {
        lassign [split $c _] p t
        lassign [::sledtaps::bench::corner_figures $::sledtaps::bench::Rc($c) $n] figs missing
        set mp 0; set hf 0.5; set hftap -; set cur ""
        foreach f $figs {
            lassign $f name item value
            switch -- $name {
                tap_missing_pulses { if {$value > $mp} { set mp $value } }
                tap_high_fraction { if {abs($value - 0.5) > abs($hf - 0.5)} { set hf $value; set hftap $item } }
                line_supply_current_ua { set cur $value }
            }
        }
        lappend L [format "| %s | %s | %.4f | %.4f | %d | %.3f (%s) | %.1f |" $p $t \
            [dict get $R($c,lock250) vctrl] [dict get $R($c,lock100) vctrl] $mp $hf $hftap $cur]
        foreach {key v better} [list missing $mp max duty [expr {abs($hf - 0.5)}] max current $cur max] {
            if {![dict exists $worst $key] || $v > [lindex [dict get $worst $key] 1]} {
                dict set worst $key [list $c $v]
            }
        }
        dict set hfval $c $hf
    }
    lappend L ""
    lappend L "Bounding corners of these rows in this run (short form):" ""
    set wc [lindex [dict get $worst duty] 0]
    lappend L "- High fraction farthest from 0.5 (row D.tap_high_time): **$wc**, [format %.3f [dict get $hfval $wc]][expr {$wc in $signoff ? "; among the sign-off corners" : "; **not** among the sign-off corners ($signoff)"}]."
    set wc [lindex [dict get $worst current] 0]
    lappend L "- Highest line current at 250 MHz (row D.line_current): **$wc**, [format %.1f [lindex [dict get $worst current] 1]] uA[expr {$wc in $signoff ? "; among the sign-off corners" : "; **not** among the sign-off corners ($signoff)"}]."
    set wm [dict get $worst missing]
    if {[lindex $wm 1] > 0} {
        lappend L "- Missing pulses (row D.tap_pulses): the most at **[lindex $wm 0]**, [lindex $wm 1][expr {[lindex $wm 0] in $signoff ? "; among the sign-off corners" : "; **not** among the sign-off corners ($signoff)"}]."
    } else {
        lappend L "- Missing pulses (row D.tap_pulses): none at any corner."
    }
    lappend L ""
}
lappend L "Not run here: sf/fs corners, supply variation, mismatch, layout parasitics (this is the schematic line)."
set fh [open [dict get $opts -out] w]; puts $fh [join $L \n]; close $fh
puts "corner_sweep.tcl: wrote [dict get $opts -out]; ngspice CPU [format %.0f $cpu] s; wall [format %.0f [expr {([clock milliseconds] - $t0) / 1000.0}]] s"
