# sled-taps benches: ngspice decks and control scripts written from Tcl, run with ngspice -b.
# Namespace ::sledtaps::bench. Pure Tcl 8.6 (tclsh or Magic); needs ngspice and timeout on
# PATH and the kit's combined model library under $PDK_ROOT.
#
# Every bench here takes the netlist under test (the compiler's schematic netlist or the one
# Magic extracts), the name of the line's subcircuit, the line size N, a corner_temp such as
# ss_125 (section of the kit's combined library, underscore, temperature in C) and a run
# folder. It writes a deck (and, once per run folder, a .spiceinit and the expanded library
# section saved with .libsave) into that folder and runs ngspice -b there, one thread.
#
# The instance of the line is connected by pin NAME, read from the netlist's .subckt line, so
# an extracted netlist with another pin order or extra pins simulates unchanged: pins in,
# tap0..tapN, vctrl, vdd, vss must be there; a substrate pin (VSUBS, VSUB, SUB) goes to vss;
# any other extra pin (an internal net the extraction made a port) gets a node of its own,
# which is what it is inside the subcircuit.
#
# Test conditions shared by every bench: vdd = the specification's supply, every tap loaded
# by one inverter of the buffer's devices and sizes (read from the buffer's leaf schematic),
# supplied from a separate source so that the line's own vdd current is what is measured;
# edges judged at vdd/2; the input 'in' is driven by an ideal source (the line's conditioning
# pair reshapes it into tap0).
#
# Failure handling: a meas that fails leaves its sentinel (-999), the control script quits
# with code 3, and the Tcl side refuses any result file lacking a key; ngspice's exit status,
# the hang guard (timeout, its expiry is a failure) and the run's stdout/stderr ('Timestep too
# small', 'singular', aborted or unparsed circuits, unknown subcircuits, missing include
# files) are checked after every run. A bench that cannot produce a figure raises an error:
# never a zero. Each run is bounded by its fixed tstop and maximum step (time points).
#
# Sequencing: a bench proc called from plain code runs ngspice synchronously in the run folder
# it is given. Called inside a task of the scheduler at the end of this file (a coroutine),
# with run folder "" it takes a free worker folder, starts ngspice in the background and
# yields until it ends, so that several benches run side by side (benches/run.tcl).

package require Tcl 8.6

namespace eval ::sledtaps::bench {
    variable dir [file dirname [file normalize [info script]]]
    variable root [file dirname $dir]
    # hang guard of one ngspice run, seconds (its expiry is a failure, never a limit on work)
    variable timeout_s 900
    variable seq 0
    # pins of an extracted netlist that are the substrate (compared in lower case)
    variable substrate_pins {vsubs vsub sub}
    # sentinel a failed meas leaves behind
    variable sentinel -999
    # patterns in an ngspice log that make a run a failure, whatever its exit status
    variable fail_patterns {
        {timestep too small} {singular} {simulation(s) aborted} {circuit not parsed}
        {unknown subckt} {could not find include file} {no such file} {fatal}
        {cannot open} {unable to find definition of model}
    }
}
if {![namespace exists ::spec]} {
    source [file join $::sledtaps::bench::root spec spec.tcl]
}
if {![namespace exists ::spec::build]} {
    source [file join $::sledtaps::bench::root spec build.tcl]
}

# ---------------------------------------------------------------------------------------
# Small helpers (each judged value has a test on unequal inputs in both orders)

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

# Pins of the line of size N that a netlist under test must have.
proc ::sledtaps::bench::line_pins {n} {
    set p [list in]
    for {set k 0} {$k <= $n} {incr k} { lappend p tap$k }
    return [concat $p {vctrl vdd vss}]
}

# corner_temp (e.g. ss_125, tt_-40) -> {section temperature}
proc ::sledtaps::bench::corner_parse {ct} {
    if {![regexp {^(tt|ss|ff|sf|fs)_(-?[0-9]+)$} $ct -> sec temp]} {
        error "bad corner_temp '$ct' (want e.g. tt_27, ss_125, ff_-40)"
    }
    return [list $sec $temp]
}

# The kit's combined model library (kit defaults to the specification's).
proc ::sledtaps::bench::lib_file {{kit ""}} {
    if {$kit eq ""} { set kit $::spec::kit }
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set f [file join $::env(PDK_ROOT) $kit libs.tech combined sky130.lib.spice]
    if {![file readable $f]} { error "model library of kit '$kit' not found: $f" }
    return $f
}

# Pin names (as written) of subcircuit 'cell' in a SPICE netlist file; continuation lines
# ('+') are joined, parameters (name=value) dropped. Fails if the file or the subcircuit is
# missing, or the subcircuit is defined twice.
proc ::sledtaps::bench::subckt_pins {netlist cell} {
    if {![file readable $netlist]} { error "netlist not readable: $netlist" }
    set fh [open $netlist r]; set text [read $fh]; close $fh
    set joined {}
    foreach line [split $text \n] {
        set t [string trim $line]
        if {[string index $t 0] eq "+" && [llength $joined] > 0} {
            lset joined end "[lindex $joined end] [string range $t 1 end]"
        } else {
            lappend joined $t
        }
    }
    set found {}
    foreach line $joined {
        if {[catch {set toks [regexp -all -inline {\S+} $line]}]} { continue }
        if {[llength $toks] >= 2 && [string equal -nocase [lindex $toks 0] .subckt] &&
            [string equal -nocase [lindex $toks 1] $cell]} {
            set pins {}
            foreach t [lrange $toks 2 end] {
                if {[string match -nocase params:* $t] || [string first = $t] >= 0} { break }
                lappend pins $t
            }
            lappend found $pins
        }
    }
    if {[llength $found] == 0} { error "netlist $netlist has no .subckt $cell" }
    if {[llength $found] > 1} { error "netlist $netlist defines .subckt $cell [llength $found] times" }
    return [lindex $found 0]
}

# Nets to connect, in the subcircuit's pin order, for a line of size N: each required pin to
# the net of its own name (lower case), substrate pins to vss, other pins to a node of their
# own. Fails on a missing required pin or a repeated pin.
proc ::sledtaps::bench::instance_nets {pins n} {
    variable substrate_pins
    set want [line_pins $n]
    set nets {}; set seen {}
    foreach p $pins {
        set l [string tolower $p]
        if {$l in $seen} { error "subcircuit pin '$p' appears twice" }
        lappend seen $l
        if {$l in $want} {
            lappend nets $l
        } elseif {$l in $substrate_pins} {
            lappend nets vss
        } else {
            lappend nets nc_$l
        }
    }
    set missing {}
    foreach w $want { if {$w ni $seen} { lappend missing $w } }
    if {[llength $missing]} { error "subcircuit lacks pin(s): $missing" }
    return $nets
}

# Devices of the buffer leaf (the tap load copies them): a list of {model params} for the
# pfet then the nfet, read from cells/buffer.spice.
proc ::sledtaps::bench::buffer_devices {} {
    variable root
    set f [file join $root cells buffer.spice]
    set fh [open $f r]; set text [read $fh]; close $fh
    set dev [dict create]
    foreach line [split $text \n] {
        set toks [regexp -all -inline {\S+} $line]
        if {[llength $toks] < 6 || ![string match -nocase X* [lindex $toks 0]]} { continue }
        set model [lindex $toks 5]
        foreach kind {pfet nfet} {
            if {[string match *__${kind}_* $model]} {
                dict set dev $kind [list $model [join [lrange $toks 6 end] { }]]
            }
        }
    }
    if {![dict exists $dev pfet] || ![dict exists $dev nfet]} {
        error "cannot read the buffer's pfet and nfet from $f"
    }
    return [list [dict get $dev pfet] [dict get $dev nfet]]
}

# ngspice number in seconds from a value in ns ('n' suffix)
proc ::sledtaps::bench::ns {v} { return "[format %.9g $v]n" }

# The tran line for a nominal maximum step (ps): the step used is the nominal one times
# 0.9731, so that source breakpoints do not fall on a whole number of steps (a pulse-train
# run with a 4 ps step and an input edge at 33 ns aborted with 'Timestep too small'; with
# 3.9 ps it ran).
proc ::sledtaps::bench::tran_line {maxstep_ps tstop_ns} {
    set ms [format %.5gp [expr {0.9731 * $maxstep_ps}]]
    return "tran $ms [ns $tstop_ns] 0 $ms"
}

# Deck lines common to every bench: title, models, netlist, temperature, supplies, the line
# and the tap loads. vctrl in V.
proc ::sledtaps::bench::deck_head {title netlist cell n corner vctrl} {
    lassign [corner_parse $corner] sec temp
    set nets [instance_nets [subckt_pins $netlist $cell] $n]
    lassign [buffer_devices] pdev ndev
    set vdd $::spec::vdd
    set L [list "* $title" "* written by benches/bench.tcl" \
        ".include lib_$sec.lib" ".include [file normalize $netlist]" ".temp $temp" \
        "Vdd vdd 0 $vdd" "Vddl vddl 0 $vdd" "Vss vss 0 0" "Vctrl vctrl 0 [format %.6g $vctrl]" \
        "Xdut [join $nets { }] $cell" \
        "* each tap loaded by one inverter of the buffer's devices, supplied by Vddl"]
    for {set k 0} {$k <= $n} {incr k} {
        lappend L "XLP$k ld$k tap$k vddl vddl [lindex $pdev 0] [lindex $pdev 1]"
        lappend L "XLN$k ld$k tap$k vss vss [lindex $ndev 0] [lindex $ndev 1]"
    }
    return $L
}

# ---------------------------------------------------------------------------------------
# Running ngspice

# Make a run folder ready: the folder and its .spiceinit (one ngspice thread).
proc ::sledtaps::bench::prepare_rundir {rundir} {
    file mkdir $rundir
    set fh [open [file join $rundir .spiceinit] w]
    puts $fh "set ngbehavior=hsa\nset ng_nomodcheck\nset skywaterpdk\nset num_threads=1"
    close $fh
    return $rundir
}

# The shell script that runs one deck in a run folder: saves the library section once per
# folder (.libsave, kept as lib_<section>.lib), then ngspice -b under the hang guard, then
# the CPU time of the children. Arguments: folder section deckname library timeout.
proc ::sledtaps::bench::shell_script {} {
    return {
cd "$1" || exit 90
sec="$2"; deck="$3"; lib="$4"; to="$5"
if [ ! -s "lib_$sec.lib" ]; then
  printf '* libsave of section %s\n.libsave %s %s\n' "$sec" "$lib" "$sec" > "libsave_$sec.sp"
  rm -f lib_out1.lib
  timeout "$to" ngspice -b "libsave_$sec.sp" > "libsave_$sec.log" 2>&1
  [ -s lib_out1.lib ] || exit 91
  mv lib_out1.lib "lib_$sec.lib"
fi
timeout "$to" ngspice -b "$deck.sp" > "$deck.log" 2> "$deck.err"
rc=$?
times > "$deck.times"
exit $rc
}
}

# Check tools once.
proc ::sledtaps::bench::check_tools {} {
    foreach t {ngspice timeout sh} {
        if {[auto_execok $t] eq ""} { error "tool '$t' not found on PATH" }
    }
}

# Write deck text as <name>.sp in the run folder and run it. rundir "" inside a scheduler task
# takes a worker folder. Returns dict {dir rc cpu name}.
proc ::sledtaps::bench::run_deck {rundir name corner kit decklines} {
    variable timeout_s
    check_tools
    lassign [corner_parse $corner] sec temp
    set lib [lib_file $kit]
    set sched [expr {$rundir eq "" && [info coroutine] ne ""}]
    if {$rundir eq "" && !$sched} { error "run_deck: no run folder given outside a scheduler task" }
    if {$sched} {
        set slot [sched::acquire]
        set rundir [lindex $sched::slots $slot]
    }
    try {
        if {![file exists [file join $rundir .spiceinit]]} { prepare_rundir $rundir }
        set fh [open [file join $rundir $name.sp] w]
        puts $fh [join $decklines \n]
        close $fh
        foreach ext {res log err times} { file delete [file join $rundir $name.$ext] }
        set args [list [file normalize $rundir] $sec $name $lib $timeout_s]
        if {$sched} {
            set rc [sched::launch [shell_script] $args]
        } else {
            set rc 0
            if {[catch {exec sh -c [shell_script] sh {*}$args} msg opts]} {
                set ec [dict get $opts -errorcode]
                if {[lindex $ec 0] eq "CHILDSTATUS"} { set rc [lindex $ec 2] } else { set rc 99 }
            }
        }
    } finally {
        if {$sched} { sched::release $slot }
    }
    return [dict create dir $rundir rc $rc cpu [read_cpu [file join $rundir $name.times]] name $name]
}

# Children's CPU seconds (user + sys) from the shell's 'times' output; 0 if absent.
proc ::sledtaps::bench::read_cpu {f} {
    if {![file readable $f]} { return 0 }
    set fh [open $f r]; set lines [split [string trim [read $fh]] \n]; close $fh
    set cpu 0
    foreach tok [regexp -all -inline {\S+} [lindex $lines end]] {
        if {[regexp {^([0-9]+)m([0-9.]+)s$} $tok -> m s]} { set cpu [expr {$cpu + 60*$m + $s}] }
    }
    return $cpu
}

# Judge a finished run: exit status, hang guard, log patterns. Returns "" or a message.
# With allow3 set, exit 3 (a required measurement missing) is left for the caller to judge
# from the result file.
proc ::sledtaps::bench::run_problem {run {allow3 0}} {
    variable fail_patterns
    set d [dict get $run dir]; set name [dict get $run name]; set rc [dict get $run rc]
    set msgs {}
    if {$allow3 && $rc == 3} { set rc 0 }
    switch -- $rc {
        0 {}
        3 { lappend msgs "a required measurement failed (exit 3)" }
        90 { lappend msgs "run folder not reachable" }
        91 { lappend msgs ".libsave of the model section produced no file" }
        124 { lappend msgs "hang guard expired (timeout)" }
        default { lappend msgs "ngspice exit status $rc" }
    }
    foreach ext {err log} {
        set f [file join $d $name.$ext]
        if {![file readable $f]} { if {$rc == 0} { lappend msgs "no $name.$ext" }; continue }
        set fh [open $f r]; set text [string tolower [read $fh]]; close $fh
        foreach p $fail_patterns {
            if {[string first $p $text] >= 0} { lappend msgs "'$p' in $name.$ext" }
        }
    }
    if {[llength $msgs]} {
        return "run [file join $d $name]: [join [lsort -unique $msgs] {; }]"
    }
    return ""
}

# Read a result file of 'key value' lines. Returns a dict of numbers; a key whose value is
# the sentinel or not a number is left out.
proc ::sledtaps::bench::read_results {f} {
    variable sentinel
    if {![file readable $f]} { error "result file missing: $f" }
    set fh [open $f r]; set text [read $fh]; close $fh
    set d [dict create]
    foreach line [split $text \n] {
        set toks [regexp -all -inline {\S+} $line]
        if {[llength $toks] != 2} { continue }
        lassign $toks k v
        if {![string is double -strict $v] || $v == $sentinel} { continue }
        dict set d $k [expr {double($v)}]
    }
    return $d
}

# Lines that set a sentinel, measure and append 'key value' to the result file.
proc ::sledtaps::bench::meas_lines {key meas resfile} {
    variable sentinel
    return [list "let $key = $sentinel" "meas tran $key $meas" "echo \"$key \$&$key\" >> $resfile"]
}

proc ::sledtaps::bench::next_name {tag} {
    variable seq
    return [format %s_%03d $tag [incr seq]]
}

# ---------------------------------------------------------------------------------------
# Bench (a): edge delay.
#
# edge_delay netlist cell n corner rundir vctrl ?options?
#   One rising input edge at 0.2 ns and one falling edge a window later, vctrl fixed; tstop
#   one more window. Measures in -> tapK rising and falling delays (ns) for K = 0..N at vdd/2.
#   Options:
#     -window ns    spacing of the two edges (default 20); must exceed in -> tapN
#     -maxstep ps   maximum time step (default: window/5000, at least 4)
#     -strict 0|1   1 (default): every tap must be measured, else error (one retry with a
#                   window 3 times as long when only late taps are missing); 0: missing taps
#                   are left out (used by the lock search: 'slower than the window')
#     -kit name     kit (default the specification's)
#   Returns a dict: vctrl, window, rise {tapK ns ..}, fall {tapK ns ..}, line_rise and
#   line_fall (tap0 -> tapN, absent if not measured), cpu, runs.
proc ::sledtaps::bench::edge_delay {netlist cell n corner rundir vctrl args} {
    set o [dict merge [dict create -window 20 -maxstep "" -strict 1 -kit "" -retries 1] $args]
    set window [dict get $o -window]
    set cpu 0; set runs 0
    for {set attempt 0} {1} {incr attempt} {
        set r [EdgeOnce $netlist $cell $n $corner $rundir $vctrl $window $o]
        set cpu [expr {$cpu + [dict get $r cpu]}]; incr runs
        dict set r cpu $cpu; dict set r runs $runs
        if {![dict get $o -strict] || [dict get $r complete]} { break }
        set msg "edge delay $corner vctrl=$vctrl window=${window}ns: not measured: [dict get $r missing] (run [dict get $r run])"
        if {$attempt >= [dict get $o -retries] || ![dict get $r late_only]} { error $msg }
        set window [expr {3.0 * $window}]
    }
    return $r
}

proc ::sledtaps::bench::EdgeOnce {netlist cell n corner rundir vctrl window o} {
    set strict [dict get $o -strict]
    set maxstep [dict get $o -maxstep]
    if {$maxstep eq ""} { set maxstep [expr {max(4.0, 1000.0 * $window / 5000.0)}] }
    set tr 0.2; set edge 0.1
    set tf [expr {$tr + $window}]
    set tstop [expr {$tf + $window}]
    set vdd $::spec::vdd; set vh [expr {$vdd / 2.0}]
    set name [next_name ${corner}_edge]
    set res $name.res
    set L [deck_head "edge-delay bench: $cell $corner vctrl=$vctrl window=${window}ns" \
               $netlist $cell $n $corner $vctrl]
    lappend L "Vin in 0 PWL(0 0 [ns $tr] 0 [ns [expr {$tr+$edge}]] $vdd [ns $tf] $vdd [ns [expr {$tf+$edge}]] 0)"
    lappend L .control [tran_line $maxstep $tstop] "echo \"run 1\" > $res"
    set keys {}
    for {set k 0} {$k <= $n} {incr k} {
        foreach dir {rise fall} {
            set key ${dir}_tap$k
            lappend keys $key
            lappend L {*}[meas_lines $key "trig v(in) val=$vh $dir=1 targ v(tap$k) val=$vh $dir=1" $res]
        }
    }
    set need [expr {$strict ? $keys : {rise_tap0 fall_tap0}}]
    foreach key $need { lappend L "if $key = $::sledtaps::bench::sentinel" "  quit 3" end }
    lappend L "quit 0" .endc .end
    set run [run_deck $rundir $name $corner [dict get $o -kit] $L]
    # a run problem other than a missed measurement (exit 3, judged below) is an error
    set problem [run_problem $run 1]
    if {$problem ne ""} { error "edge delay $corner vctrl=$vctrl: $problem" }
    set vals [read_results [file join [dict get $run dir] $res]]
    if {![dict exists $vals run]} { error "edge delay $corner vctrl=$vctrl: empty result file" }
    set r [dict create vctrl $vctrl window $window rise {} fall {} cpu [dict get $run cpu] \
               run [file join [dict get $run dir] $name] rc [dict get $run rc]]
    set missing {}
    for {set k 0} {$k <= $n} {incr k} {
        foreach dir {rise fall} {
            if {[dict exists $vals ${dir}_tap$k]} {
                dict set r $dir tap$k [expr {1e9 * [dict get $vals ${dir}_tap$k]}]
            } else {
                lappend missing ${dir}_tap$k
            }
        }
    }
    foreach dir {rise fall} {
        if {[dict exists $r $dir tap0] && [dict exists $r $dir tap$n]} {
            dict set r line_$dir [expr {[dict get $r $dir tap$n] - [dict get $r $dir tap0]}]
        }
    }
    # 'late only': the missing taps are a tail (the edge had not reached them yet)
    set late_only [expr {[llength $missing] > 0}]
    foreach dir {rise fall} {
        set gap 0
        for {set k 0} {$k <= $n} {incr k} {
            if {![dict exists $r $dir tap$k]} { set gap 1 } elseif {$gap} { set late_only 0 }
        }
    }
    dict set r missing $missing
    dict set r late_only $late_only
    dict set r complete [expr {[llength $missing] == 0}]
    return $r
}

# Line delay of an edge-delay result for a judgement: 'later' or 'earlier' of rise and fall.
proc ::sledtaps::bench::line_delay {r which} {
    foreach dir {rise fall} {
        if {![dict exists $r line_$dir]} { error "line delay ($dir) not measured at vctrl=[dict get $r vctrl]" }
    }
    return [$which [dict get $r line_rise] [dict get $r line_fall]]
}

# ---------------------------------------------------------------------------------------
# Bench (b): lock point.
#
# lock_search netlist cell n corner rundir period_ns lo hi ?options?
#   The vctrl at which the later-edge line delay (tap0 -> tapN) equals period_ns. lo and hi
#   are edge-delay results (bench a) at the bottom and top of the control range; the lock
#   point must lie between them (else error). Regula falsi with the Illinois rule on
#   g(v) = 1/d(v) - 1/T, one edge-delay run per step (window 2.5 T; a run whose edge has not
#   reached tapN within it counts as slower than T). Stops when |d - T| <= tol * T; more than
#   -maxruns runs is an error.
#   Options: -tol (default 0.002), -maxruns (default 10), -kit, -maxstep ps (default T/1000).
#   Returns the dict of the edge-delay run that met the tolerance, plus 'runs' (count),
#   'search_cpu' and 'trace' (list of {vctrl later_delay_ns}).
proc ::sledtaps::bench::lock_search {netlist cell n corner rundir period lo hi args} {
    set o [dict merge [dict create -tol 0.002 -maxruns 10 -kit "" -maxstep ""] $args]
    set tol [dict get $o -tol]
    set maxstep [dict get $o -maxstep]
    if {$maxstep eq ""} { set maxstep [expr {1000.0 * $period / 1000.0}] }
    set vlo [dict get $lo vctrl]; set vhi [dict get $hi vctrl]
    set dlo [line_delay $lo later]; set dhi [line_delay $hi later]
    if {!($dhi < $period && $dlo > $period)} {
        error "no lock point for T=${period}ns in vctrl $vlo..$vhi at $corner: later-edge delay $dlo ns at $vlo V, $dhi ns at $vhi V"
    }
    set glo [expr {1.0/$dlo - 1.0/$period}]; set ghi [expr {1.0/$dhi - 1.0/$period}]
    set side 0; set trace {}; set cpu 0
    for {set i 1} {$i <= [dict get $o -maxruns]} {incr i} {
        set v [expr {($vlo * $ghi - $vhi * $glo) / ($ghi - $glo)}]
        # keep the step inside the bracket (never on an end)
        set span [expr {$vhi - $vlo}]
        set v [expr {min(max($v, $vlo + 0.01 * $span), $vhi - 0.01 * $span)}]
        set v [expr {round($v * 1e6) / 1e6}]
        set r [edge_delay $netlist $cell $n $corner $rundir $v -window [expr {2.5 * $period}] \
                   -maxstep $maxstep -strict 0 -kit [dict get $o -kit]]
        set cpu [expr {$cpu + [dict get $r cpu]}]
        if {[dict exists $r line_rise] && [dict exists $r line_fall]} {
            set d [line_delay $r later]
            set g [expr {1.0/$d - 1.0/$period}]
        } else {
            set d inf
            set g [expr {-1.0/$period}]
        }
        lappend trace [list $v $d]
        if {$d ne "inf" && abs($d - $period) <= $tol * $period && [dict get $r complete]} {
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
    error "lock search T=${period}ns at $corner: no run within [expr {100*$tol}] % after [dict get $o -maxruns] runs (trace: $trace)"
}

# ---------------------------------------------------------------------------------------
# Bench (c): pulse train.
#
# pulse_train netlist cell n corner rundir period_ns vctrl tapdelay ?options?
#   A 50 % square wave of period T on 'in' from 1 ns on, vctrl fixed (the lock point).
#   tapdelay is a dict tapK -> expected rising delay in -> tapK in ns (from the lock run);
#   it places each tap's counting window. After -settle periods, over -cycles periods:
#     - rising edges of 'in' in [a, a + M T), a = 1 ns + settle T - T/4;
#     - rising edges of tapK in the same window shifted by its delay; missing = in - tapK
#       (more edges at a tap than at 'in' is an error: the window is then not one pulse per
#       period);
#     - high fraction of tapK in each period-long piece of its window (time above vdd/2 / T);
#     - average current of the line's vdd over tapN's window (M whole periods), uA, positive.
#   Options: -settle (default 2), -cycles (default 8), -maxstep ps (default T/1000), -kit.
#   Returns a dict: missing {tapK n ..}, high {tapK {f1 f2 ..} ..}, in_edges, current_ua, cpu.
proc ::sledtaps::bench::pulse_train {netlist cell n corner rundir period vctrl tapdelay args} {
    set o [dict merge [dict create -settle 2 -cycles 8 -maxstep "" -kit ""] $args]
    set T $period
    set S [dict get $o -settle]; set M [dict get $o -cycles]
    set maxstep [dict get $o -maxstep]
    if {$maxstep eq ""} { set maxstep [expr {1000.0 * $T / 1000.0}] }
    for {set k 0} {$k <= $n} {incr k} {
        if {![dict exists $tapdelay tap$k]} { error "pulse train: no expected delay for tap$k" }
    }
    set dmax [tcl::mathfunc::max {*}[dict values $tapdelay]]
    set t0 1.0; set edge 0.05
    set a [expr {$t0 + $S * $T - $T / 4.0}]
    set tstop [expr {$a + $dmax + $M * $T + $T / 2.0}]
    # edge lists long enough for every period of the run plus two
    set K [expr {int(ceil(($tstop - $t0) / $T)) + 2}]
    set vdd $::spec::vdd; set vh [expr {$vdd / 2.0}]
    set name [next_name [format %s_pulse_%gns $corner $T]]
    set res $name.res
    set L [deck_head "pulse-train bench: $cell $corner T=${T}ns vctrl=$vctrl" $netlist $cell $n $corner $vctrl]
    set pw [expr {$T / 2.0 - $edge}]
    lappend L "Vin in 0 PULSE(0 $vdd [ns $t0] [ns $edge] [ns $edge] [ns $pw] [ns $T])"
    lappend L .control [tran_line $maxstep $tstop] "echo \"run 1\" > $res"
    set ia [expr {$a + [dict get $tapdelay tap$n]}]
    set ib [expr {$ia + $M * $T}]
    lappend L {*}[meas_lines iavg "avg i(Vdd) from=[ns $ia] to=[ns $ib]" $res]
    lappend L "if iavg = $::sledtaps::bench::sentinel" "  quit 3" end
    set sigs [list in]
    for {set k 0} {$k <= $n} {incr k} { lappend sigs tap$k }
    foreach s $sigs {
        lappend L {*}[meas_lines lv_$s "find v($s) at=[ns [expr {$tstop - 0.001}]]" $res]
        lappend L "if lv_$s = $::sledtaps::bench::sentinel" "  quit 3" end
        for {set j 1} {$j <= $K} {incr j} {
            lappend L {*}[meas_lines cr_${s}_$j "when v($s)=$vh rise=$j" $res]
            lappend L {*}[meas_lines cf_${s}_$j "when v($s)=$vh fall=$j" $res]
        }
    }
    lappend L "quit 0" .endc .end
    set run [run_deck $rundir $name $corner [dict get $o -kit] $L]
    set problem [run_problem $run]
    if {$problem ne ""} { error "pulse train $corner T=${T}ns: $problem" }
    set vals [read_results [file join [dict get $run dir] $res]]
    if {![dict exists $vals iavg]} { error "pulse train $corner T=${T}ns: no supply current" }
    set out [dict create cpu [dict get $run cpu] run [file join [dict get $run dir] $name] \
                 current_ua [expr {-1e6 * [dict get $vals iavg]}] vctrl $vctrl period $T]
    foreach s $sigs {
        set ups {}; set downs {}
        for {set j 1} {$j <= $K} {incr j} {
            if {[dict exists $vals cr_${s}_$j]} { lappend ups [expr {1e9 * [dict get $vals cr_${s}_$j]}] }
            if {[dict exists $vals cf_${s}_$j]} { lappend downs [expr {1e9 * [dict get $vals cf_${s}_$j]}] }
        }
        if {[llength $ups] >= $K || [llength $downs] >= $K} {
            error "pulse train $corner T=${T}ns: $s has $K or more edges (list truncated)"
        }
        if {![dict exists $vals lv_$s]} { error "pulse train $corner T=${T}ns: no final level of $s" }
        set shift [expr {$s eq "in" ? 0.0 : [dict get $tapdelay $s]}]
        set wa [expr {$a + $shift}]
        set count 0
        foreach t $ups { if {$t >= $wa && $t < $wa + $M * $T} { incr count } }
        if {$s eq "in"} {
            if {$count != $M} { error "pulse train $corner T=${T}ns: $count input edges in the window, expected $M" }
            dict set out in_edges $count
            continue
        }
        set highs {}
        for {set j 0} {$j < $M} {incr j} {
            set h [high_time $ups $downs [dict get $vals lv_$s] $vh \
                       [expr {$wa + $j * $T}] [expr {$wa + ($j + 1) * $T}]]
            lappend highs [expr {$h / $T}]
        }
        dict set out edges $s $count
        dict set out missing $s [expr {$M - $count}]
        dict set out high $s $highs
        if {$count > $M} {
            error "pulse train $corner T=${T}ns: $s has $count rising edges in a window holding $M of the input"
        }
    }
    return $out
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

# ---------------------------------------------------------------------------------------
# Scheduler: tasks are coroutines; a bench inside one with run folder "" takes one of the
# worker folders, runs ngspice in the background and yields until it ends. Futures pass
# results between tasks (the lock search waits for the range-end runs).

namespace eval ::sledtaps::bench::sched {
    variable slots {}
    variable free {}
    variable waiting {}
    variable live 0
    variable done 0
    variable errors {}
    variable n 0
    variable fut
    variable fwait
    array set fut {}
    array set fwait {}
}

# Set up J worker folders under base (w0 .. w<J-1>), each with its .spiceinit.
proc ::sledtaps::bench::sched::init {base jobs} {
    variable slots {}; variable free {}; variable waiting {}; variable errors {}
    variable live 0; variable done 0
    variable fut; variable fwait
    array unset fut; array unset fwait
    for {set i 0} {$i < $jobs} {incr i} {
        set d [file join $base w$i]
        ::sledtaps::bench::prepare_rundir $d
        lappend slots $d; lappend free $i
    }
}

# Start a task (a script run at global level in a coroutine). Its error is recorded.
proc ::sledtaps::bench::sched::spawn {label script} {
    variable live; variable n
    incr live
    coroutine ::sledtaps::bench::sched::task[incr n] ::sledtaps::bench::sched::Body $label $script
}

proc ::sledtaps::bench::sched::Body {label script} {
    variable live; variable errors; variable done
    if {[catch {uplevel #0 $script} msg]} {
        lappend errors [list $label $msg]
    }
    incr live -1
    if {$live == 0} { set done 1 }
}

# Run every spawned task to its end. Returns the list of {label message} errors.
proc ::sledtaps::bench::sched::wait_all {} {
    variable live; variable done; variable errors
    if {$live > 0} { vwait ::sledtaps::bench::sched::done }
    return $errors
}

proc ::sledtaps::bench::sched::acquire {} {
    variable free; variable waiting
    if {[llength $free]} {
        set s [lindex $free 0]; set free [lrange $free 1 end]
        return $s
    }
    lappend waiting [info coroutine]
    return [yield]
}

proc ::sledtaps::bench::sched::release {slot} {
    variable free; variable waiting
    if {[llength $waiting]} {
        set co [lindex $waiting 0]; set waiting [lrange $waiting 1 end]
        after 0 [list $co $slot]
    } else {
        lappend free $slot
    }
}

# Run 'sh -c script sh args' in the background; yield until it ends; return its exit status.
proc ::sledtaps::bench::sched::launch {script shargs} {
    set cmd [list | sh -c $script sh {*}$shargs]
    set fh [open $cmd r]
    fconfigure $fh -blocking 0
    fileevent $fh readable [list ::sledtaps::bench::sched::Readable $fh [info coroutine]]
    return [yield]
}

proc ::sledtaps::bench::sched::Readable {fh co} {
    read $fh
    if {![eof $fh]} { return }
    fileevent $fh readable {}
    fconfigure $fh -blocking 1
    set rc 0
    if {[catch {close $fh} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set rc [lindex $ec 2] } else { set rc 99 }
    }
    $co $rc
}

# Futures: future_run key script sets key to the script's result (or its error);
# future_get key waits for it inside a task.
proc ::sledtaps::bench::sched::future_run {key script} {
    if {[catch {uplevel 1 $script} v]} {
        future_set $key error $v
        error $v
    }
    future_set $key ok $v
    return $v
}

proc ::sledtaps::bench::sched::future_set {key state value} {
    variable fut; variable fwait
    set fut($key) [list $state $value]
    if {[info exists fwait($key)]} {
        foreach co $fwait($key) { after 0 [list $co] }
        unset fwait($key)
    }
}

proc ::sledtaps::bench::sched::future_get {key} {
    variable fut; variable fwait
    while {![info exists fut($key)]} {
        lappend fwait($key) [info coroutine]
        yield
    }
    lassign $fut($key) state value
    if {$state ne "ok"} { error "($key failed: $value)" }
    return $value
}

# ---------------------------------------------------------------------------------------
# The whole set of benches over corners, and the figures files (benches/run.tcl is the CLI).

# Figures of the specification's derived rows that these benches measure: figure key -> row.
proc ::sledtaps::bench::figure_rows {} {
    set want {
        line_delay_at_vctrl_max_ns D.delay_fast_end
        line_delay_at_vctrl_min_ns D.delay_slow_end
        tap_missing_pulses D.tap_pulses
        tap_high_fraction D.tap_high_time
        line_supply_current_ua D.line_current
    }
    dict for {fig id} $want {
        if {[dict get [::spec::row $id] figure] ne $fig} {
            error "spec row $id does not carry figure $fig"
        }
    }
    return $want
}

# Options of a full run, with their defaults.
proc ::sledtaps::bench::run_defaults {} {
    return [dict create -netlist "" -cell "" -size $::spec::default_size -out "" -jobs 2 \
                -corners $::spec::signoff_corners -short 0 -kit "" \
                -window_max 20 -window_min 150 -freqs_mhz {250 100}]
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

# Run every bench over the corners with J workers. Returns a dict:
#   results: corner -> {hi <edge> lo <edge> lock<f> <lock> pulse<f> <pulse>} (what finished)
#   errors:  list of {task message}
proc ::sledtaps::bench::run_all {opts} {
    set o [dict merge [run_defaults] $opts]
    foreach k {-netlist -cell -out} {
        if {[dict get $o $k] eq ""} { error "missing option $k" }
    }
    set n [dict get $o -size]
    if {![string is integer -strict $n] || $n < 1} { error "bad -size '$n'" }
    # per corner, the two range-end runs go first, then one lock-and-pulse task per frequency
    set per_corner [expr {max(2, [llength [dict get $o -freqs_mhz]])}]
    set jobs [worker_count [dict get $o -jobs] [expr {$per_corner * [llength [dict get $o -corners]]}]]
    check_tools
    lib_file [dict get $o -kit]
    foreach c [dict get $o -corners] { corner_parse $c }
    # the netlist must hold the subcircuit with every pin before anything runs
    instance_nets [subckt_pins [dict get $o -netlist] [dict get $o -cell]] $n
    figure_rows
    set out [file normalize [dict get $o -out]]
    file mkdir $out
    sched::init [file join $out work] $jobs
    variable R
    array unset R
    array set R {}
    set common [list [file normalize [dict get $o -netlist]] [dict get $o -cell] $n]
    foreach c [dict get $o -corners] {
        set kit [dict get $o -kit]
        sched::spawn "$c edge delay at vctrl_max" [list ::sledtaps::bench::Task hi $c $common $o \
            [list ::sledtaps::bench::edge_delay {*}$common $c "" $::spec::vctrl_max \
                 -window [dict get $o -window_max] -kit $kit]]
        sched::spawn "$c edge delay at vctrl_min" [list ::sledtaps::bench::Task lo $c $common $o \
            [list ::sledtaps::bench::edge_delay {*}$common $c "" $::spec::vctrl_min \
                 -window [dict get $o -window_min] -kit $kit]]
        foreach f [dict get $o -freqs_mhz] {
            sched::spawn "$c lock and pulse train at $f MHz" \
                [list ::sledtaps::bench::FreqTask $c $f $common $o]
        }
    }
    set errors [sched::wait_all]
    set res [dict create]
    foreach key [array names R] {
        lassign [split $key ,] c what
        dict set res $c $what $R($key)
    }
    return [dict create results $res errors $errors]
}

proc ::sledtaps::bench::Task {what c common o script} {
    variable R
    set R($c,$what) [sched::future_run $c/$what $script]
}

proc ::sledtaps::bench::FreqTask {c f common o} {
    variable R
    set T [expr {1000.0 / $f}]
    set lo [sched::future_get $c/lo]
    set hi [sched::future_get $c/hi]
    set kit [dict get $o -kit]
    set L [lock_search {*}$common $c "" $T $lo $hi -kit $kit]
    set R($c,lock$f) $L
    set cycles [expr {[dict get $o -short] ? ($f >= 200 ? 3 : 2) : ($f >= 200 ? 8 : 5)}]
    set R($c,pulse$f) [pulse_train {*}$common $c "" $T [dict get $L vctrl] [dict get $L rise] \
                           -cycles $cycles -kit $kit]
}

# Figures of one corner from the results of run_all: a list of {figure item value}; pieces
# that did not finish are listed in 'missing' (a list of {figure item}). f1 f2: the two
# frequencies (MHz) of the pulse trains, f1 the one the supply current is taken at.
proc ::sledtaps::bench::corner_figures {cres n {freqs {250 100}}} {
    set figs {}; set missing {}
    if {[dict exists $cres hi]} {
        lappend figs [list line_delay_at_vctrl_max_ns - [line_delay [dict get $cres hi] later]]
    } else { lappend missing {line_delay_at_vctrl_max_ns -} }
    if {[dict exists $cres lo]} {
        lappend figs [list line_delay_at_vctrl_min_ns - [line_delay [dict get $cres lo] earlier]]
    } else { lappend missing {line_delay_at_vctrl_min_ns -} }
    set have 1
    foreach f $freqs { if {![dict exists $cres pulse$f]} { set have 0 } }
    for {set k 0} {$k <= $n} {incr k} {
        if {!$have} {
            lappend missing [list tap_missing_pulses tap$k] [list tap_high_fraction tap$k]
            continue
        }
        set miss {}; set highs {}
        foreach f $freqs {
            set p [dict get $cres pulse$f]
            if {![dict exists $p missing tap$k] || ![dict exists $p high tap$k]} {
                error "pulse train at $f MHz has no result for tap$k"
            }
            lappend miss [dict get $p missing tap$k]
            lappend highs {*}[dict get $p high tap$k]
        }
        lappend figs [list tap_missing_pulses tap$k [worst_count $miss]]
        lappend figs [list tap_high_fraction tap$k [farthest_from_half $highs]]
    }
    set f1 [lindex $freqs 0]
    if {[dict exists $cres pulse$f1]} {
        lappend figs [list line_supply_current_ua - [dict get $cres pulse$f1 current_ua]]
    } else { lappend missing {line_supply_current_ua -} }
    return [list $figs $missing]
}

# Informative figures of one corner (extra.txt): a list of {figure item value}.
proc ::sledtaps::bench::corner_extras {cres n {freqs {250 100}}} {
    set x {}
    set cpu 0
    foreach {what tag} {hi vctrl_max lo vctrl_min} {
        if {![dict exists $cres $what]} { continue }
        set r [dict get $cres $what]
        set cpu [expr {$cpu + [dict get $r cpu]}]
        lappend x [list vctrl_v_at_$tag - [dict get $r vctrl]]
        foreach dir {rise fall} {
            lappend x [list line_delay_${dir}_at_${tag}_ns - [dict get $r line_$dir]]
            for {set k 0} {$k <= $n} {incr k} {
                lappend x [list in_to_tap_${dir}_at_${tag}_ns tap$k [dict get $r $dir tap$k]]
            }
        }
    }
    foreach f $freqs {
        if {[dict exists $cres lock$f]} {
            set L [dict get $cres lock$f]
            set cpu [expr {$cpu + [dict get $L search_cpu]}]
            lappend x [list lock_vctrl_v f${f}mhz [dict get $L vctrl]]
            lappend x [list lock_search_runs f${f}mhz [dict get $L runs]]
            foreach dir {rise fall} {
                lappend x [list lock_line_delay_${dir}_ns f${f}mhz [dict get $L line_$dir]]
                for {set k 0} {$k <= $n} {incr k} {
                    lappend x [list lock${f}_in_to_tap_${dir}_ns tap$k [dict get $L $dir tap$k]]
                }
            }
        }
        if {[dict exists $cres pulse$f]} {
            set p [dict get $cres pulse$f]
            set cpu [expr {$cpu + [dict get $p cpu]}]
            lappend x [list line_supply_current_f${f}mhz_ua - [dict get $p current_ua]]
            lappend x [list input_rising_edges_f${f}mhz - [dict get $p in_edges]]
            for {set k 0} {$k <= $n} {incr k} {
                set h [dict get $p high tap$k]
                lappend x [list tap_missing_pulses_f${f}mhz tap$k [dict get $p missing tap$k]]
                lappend x [list tap_high_fraction_min_f${f}mhz tap$k [tcl::mathfunc::min {*}$h]]
                lappend x [list tap_high_fraction_max_f${f}mhz tap$k [tcl::mathfunc::max {*}$h]]
            }
        }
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
# joined by newlines.
proc ::sledtaps::bench::run_line {cmdline netlist} {
    variable root
    set rel [relpath $netlist]
    set commit [::spec::build::commit_text $root]
    set date [clock format [clock seconds] -format %Y-%m-%dT%H:%M:%SZ -gmt 1]
    set head "# run: $cmdline; netlist $rel; commit $commit; date $date"
    if {![catch {::spec::build::read_line $netlist *} build]} { append head "\n# build: $build" }
    return $head
}

# Write figures.txt and extra.txt into dir. Returns the list of missing {figure item corner}.
proc ::sledtaps::bench::write_figures {dir runline results corners n {freqs {250 100}}} {
    set fig [list $runline]; set ext [list $runline]
    set allmissing {}
    foreach c $corners {
        set cres [expr {[dict exists $results $c] ? [dict get $results $c] : {}}]
        lassign [corner_figures $cres $n $freqs] figs missing
        foreach f $figs {
            lassign $f name item value
            lappend fig "$name $item $c [format %.6g $value]"
        }
        foreach m $missing {
            lappend fig "# missing: [lindex $m 0] [lindex $m 1] $c"
            lappend allmissing [list {*}$m $c]
        }
        foreach f [corner_extras $cres $n $freqs] {
            lassign $f name item value
            lappend ext "$name $item $c [format %.6g $value]"
        }
    }
    set fh [open [file join $dir figures.txt] w]; puts $fh [join $fig \n]; close $fh
    set fh [open [file join $dir extra.txt] w]; puts $fh [join $ext \n]; close $fh
    return $allmissing
}

# Check a written figures file against the specification: every figure of figure_rows, for
# every item the row asks (one, or tap0..tapN) and every corner, present once with a number;
# the first line '# run: ...'. Independent of the code that wrote the file. Returns the list
# of problems (empty when complete).
proc ::sledtaps::bench::check_figures_file {path corners n} {
    set problems {}
    if {![file readable $path]} { return [list "figures file missing: $path"] }
    set fh [open $path r]; set lines [split [string trimright [read $fh]] \n]; close $fh
    if {![string match "# run: *" [lindex $lines 0]]} { lappend problems "first line is not '# run: ...'" }
    set have [dict create]
    foreach line [lrange $lines 1 end] {
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} { continue }
        set toks [regexp -all -inline {\S+} $t]
        if {[llength $toks] != 4 || ![string is double -strict [lindex $toks 3]]} {
            lappend problems "unparsed line '$t'"; continue
        }
        set key [lrange $toks 0 2]
        if {[dict exists $have $key]} { lappend problems "given twice: $key" }
        dict set have $key [lindex $toks 3]
    }
    dict for {fig id} [figure_rows] {
        set items [dict get [::spec::row $id] items]
        if {$items eq "taps"} {
            set list {}
            for {set k 0} {$k <= $n} {incr k} { lappend list tap$k }
        } else {
            set list -
        }
        foreach c $corners {
            foreach it $list {
                if {![dict exists $have [list $fig $it $c]]} { lappend problems "missing: $fig $it $c" }
            }
        }
    }
    return $problems
}
