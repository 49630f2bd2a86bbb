# sled-taps benches: ngspice decks and control scripts written from Tcl, run with ngspice -b.
# Namespace ::sledtaps::bench. Pure Tcl 8.6 (tclsh or Magic); needs ngspice and timeout on
# PATH and the kit's combined model library under $PDK_ROOT. This file: helpers, the netlist
# reader, the pulse-train bench with the duty loop settled, the lock search, the scheduler;
# campaign.tcl (the points, figures files) and mc.tcl (Monte Carlo reductions) are sourced
# at its end.
#
# Every bench takes the netlist under test (the compiler's schematic netlist or the one Magic
# extracts), the name of the line's subcircuit, the line size N, a point such as ss_125 or
# sf_mm_-40 (section of the kit's combined library, underscore, temperature in C) and a run
# folder. It writes a deck (and, once per run folder, a .spiceinit and the expanded library
# section saved with .libsave) into that folder and runs ngspice -b there, one thread.
#
# The instance of the line is connected by pin NAME, read from the netlist's .subckt line, so
# an extracted netlist with another pin order or extra pins simulates unchanged: pins in,
# tap0..tapN, vctrl, vdd, vss must be there; a substrate pin (VSUBS, VSUB, SUB) goes to vss;
# any other extra pin (an internal net the extraction made a port) gets a node of its own,
# which is what it is inside the subcircuit.
#
# The line holds a duty-cycle loop whose state is the voltage of one node, vlp (a low-passed
# copy of the last tap, time constant about 1 us). Every deck sets it with .ic (vlp_node finds
# it in the netlist), and a measurement counts only once the loop has settled: a run is
# repeated from the state it ended at until vlp moves by at most vlp_rate_tolerance per ns
# over the judged periods (settle_loop). Each run returns its final vlp, where the next run at the same
# point starts.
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
# it is given. Called inside a task of the scheduler (a coroutine), with run folder "" it
# takes a free worker folder, starts ngspice in the background and yields until it ends, so
# that several benches run side by side (benches/run.tcl).

package require Tcl 8.6

namespace eval ::sledtaps::bench {
    variable dir [file dirname [file normalize [info script]]]
    variable root [file dirname $dir]
    # hang guard of one ngspice run, seconds (its expiry is a failure, never a limit on work)
    variable timeout_s 900
    variable seq 0
    # one dict per ngspice run of a train (train_once): what it was, how long it simulated and
    # what it cost; benches/run.tcl writes it to runs.txt (benches/reports/time_report.tcl)
    variable runlog {}
    # pins of an extracted netlist that are the substrate (compared in lower case)
    variable substrate_pins {vsubs vsub sub}
    # sentinel a failed meas leaves behind
    variable sentinel -999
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
    # times the slow range end's train period may be doubled when the line loses its pulses
    # (campaign.tcl, EndRun): 40 ns up to 320 ns. fs -40 C at 0.7 V passes no train below
    # 320 ns (rise 93.6 ns, fall 136 ns over the line with the duty loop at its end;
    # exploratory runs on the extracted line of 46082d3, 2026-12-17, benches/README.md)
    variable slow_doublings 3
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

# A point: a process corner of the kit's combined library and a temperature in C, written
# <corner>_<temp> (tt_27, sf_-40), or <corner>_mm_<temp> (sf_mm_-40) for the corner's
# mismatch section (the Monte Carlo). Returns {section temperature}, the section e.g. sf or
# sf_mm. Fails on anything else.
proc ::sledtaps::bench::point_parse {point} {
    if {![regexp {^(tt|ss|ff|sf|fs)(_mm)?_(-?[0-9]+)$} $point -> corner mm temp]} {
        error "bad point '$point' (want e.g. tt_27, sf_-40, sf_mm_-40)"
    }
    return [list $corner$mm $temp]
}

# The point without its mismatch part: sf_mm_-40 -> sf_-40 (the nominal point of a Monte
# Carlo point); a point without one is returned as it is.
proc ::sledtaps::bench::nominal_point {point} {
    point_parse $point
    return [regsub {_mm_} $point _]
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

# Deck lines common to every bench: title, models, netlist, temperature, supplies, the line,
# the tap loads. Arguments: title, netlist, cell, N, point, vctrl (V), ic (a dict node -> V
# for .ic lines, e.g. the duty loop's state), seed ("" or the .option seed of a Monte Carlo
# sample: the _mm sections draw their mismatch from it).
proc ::sledtaps::bench::deck_head {title netlist cell n point vctrl {ic {}} {seed ""}} {
    lassign [point_parse $point] sec temp
    set nets [instance_nets [subckt_pins $netlist $cell] $n]
    lassign [buffer_devices] pdev ndev
    set vdd $::spec::vdd
    set L [list "* $title" "* written by benches/bench.tcl" \
        ".include lib_$sec.lib" ".include [file normalize $netlist]" ".temp $temp"]
    if {$seed ne ""} {
        if {![string is integer -strict $seed]} { error "seed must be a whole number, got '$seed'" }
        lappend L ".option seed=$seed"
    }
    lappend L "Vdd vdd 0 $vdd" "Vddl vddl 0 $vdd" "Vss vss 0 0" "Vctrl vctrl 0 [format %.6g $vctrl]" \
        "Xdut [join $nets { }] $cell"
    dict for {node v} $ic { lappend L ".ic v($node)=[format %.6g $v]" }
    # with an .ic, ngspice's first direct Newton iteration of the operating point ran off to a
    # spurious solution (the duty cell's node between its two xhigh_po resistors at -1.3e15 V:
    # the body resistance grows with the voltage across it, so a floating node solves it);
    # starting from gmin stepping instead (noopiter) found the right one (tt 27 C, 2026-12-17)
    if {[dict size $ic]} { lappend L ".options noopiter" }
    lappend L "* each tap loaded by one inverter of the buffer's devices, supplied by Vddl"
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
proc ::sledtaps::bench::run_deck {rundir name point kit decklines} {
    variable timeout_s
    check_tools
    lassign [point_parse $point] sec temp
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
# The duty loop's state node

# Subcircuits of a SPICE netlist: a dict, lower-case name -> {pins {..} lines {{token ..} ..}};
# continuation lines joined, comment lines and inline comments ('$', ';') dropped. Fails when
# the file is not readable.
proc ::sledtaps::bench::read_subckts {netlist} {
    if {![file readable $netlist]} { error "netlist not readable: $netlist" }
    set fh [open $netlist r]; set text [read $fh]; close $fh
    set joined {}
    foreach line [split $text \n] {
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "*"} { continue }
        regsub {\s[$;].*$} $t "" t
        if {[string index $t 0] eq "+" && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $t 1 end]"
        } else {
            lappend joined $t
        }
    }
    set subs [dict create]; set cur ""
    foreach line $joined {
        set toks [regexp -all -inline {\S+} $line]
        switch -- [string tolower [lindex $toks 0]] {
            .subckt {
                set cur [string tolower [lindex $toks 1]]
                set pins {}
                foreach t [lrange $toks 2 end] {
                    if {[string match -nocase params:* $t] || [string first = $t] >= 0} { break }
                    lappend pins [string tolower $t]
                }
                dict set subs $cur [dict create pins $pins lines {}]
            }
            .ends { set cur "" }
            default {
                if {$cur ne ""} { dict with subs $cur { lappend lines $toks } }
            }
        }
    }
    return $subs
}

# The node, as named from the bench's top level, of the duty loop's state (the low-passed
# copy of the last tap, vlp) in the line under test. Searched in subcircuit 'cell' of the
# netlist and, below it, in every subcircuit it instances that the netlist defines: every net
# whose name ends in 'vlp' (case-insensitive) that is not a pin of the subcircuit it appears
# in. So the compiler's schematic netlist gives xdut.xduty.vlp (net vlp of sledtaps_duty,
# instanced as XDUTY) and a flattened extracted netlist xdut.<its net ending in vlp>. A pin
# of the line itself ending in 'vlp' is its top-level node nc_<pin>. Arguments: netlist,
# cell. Fails when the cell is missing or when no net, or more than one, matches.
proc ::sledtaps::bench::vlp_node {netlist cell} {
    set subs [read_subckts $netlist]
    set c [string tolower $cell]
    if {![dict exists $subs $c]} { error "netlist $netlist has no .subckt $cell" }
    set found {}
    foreach p [dict get $subs $c pins] { if {[string match *vlp $p]} { lappend found nc_$p } }
    lappend found {*}[VlpNets $subs $c xdut. 0]
    if {[llength $found] == 0} {
        error "duty loop state: no net whose name ends in 'vlp' in $cell of $netlist"
    }
    if {[llength $found] > 1} {
        error "duty loop state: [llength $found] nets whose names end in 'vlp' in $cell of $netlist ([join $found {, }]); want one"
    }
    return [lindex $found 0]
}

proc ::sledtaps::bench::VlpNets {subs name prefix depth} {
    if {$depth > 20} { error "duty loop state: subcircuits nested more than 20 deep at $name" }
    set pins [dict get $subs $name pins]
    set nets {}; set out {}
    foreach toks [dict get $subs $name lines] {
        set inst [string tolower [lindex $toks 0]]
        if {[string index $inst 0] eq "."} { continue }
        set nodes {}
        foreach t [lrange $toks 1 end] {
            if {[string match -nocase params:* $t] || [string first = $t] >= 0} { break }
            lappend nodes [string tolower $t]
        }
        if {[string index $inst 0] eq "x" && [dict exists $subs [lindex $nodes end]]} {
            lappend out {*}[VlpNets $subs [lindex $nodes end] $prefix$inst. [expr {$depth + 1}]]
        }
        foreach t $nodes {
            if {[string match *vlp $t] && $t ni $pins && $t ni $nets} { lappend nets $t }
        }
    }
    foreach net $nets { lappend out $prefix$net }
    return $out
}

# ---------------------------------------------------------------------------------------
# The bench: pulse-train runs with the duty loop's state set.
#
# train_once netlist cell n point rundir period_ns vctrl vlp0 ?options?
#   One ngspice run. The duty loop's state node (vlp_node) starts at vlp0 V (.ic); 'in'
#   carries a 50 % square wave of period T from t0 = 1 ns, vctrl is fixed. After -settle S
#   periods, -judge M periods are judged; the run goes on -tail_ns more so that the judged
#   pulses reach tapN. Measured: every rising and falling crossing of in and of each tap at
#   vdd/2 (one 'meas ... when' per crossing) and each signal's final level; the average of
#   v(vlp) over the first and the last judged period (vlp_start, vlp_end) and over the run's
#   last period (vlp_final, where the next run at the point starts); the average current of
#   the line's vdd over the M judged periods.
#   Options: -settle (periods, default 20), -judge (default 8), -tail_ns (default 1.5 T),
#     -maxstep ps (default T/1000 ps), -kit, -seed ("" or the Monte Carlo sample's seed),
#     -vlp_node (default: found in the netlist), -kind and -repeat (what the run is for and
#     its number in a settling loop: recorded in runlog only).
#   Returns the dict of train_analysis plus vctrl, period, vlp0, vlp_start, vlp_end,
#   vlp_final, drift (vlp_end - vlp_start, V), current_ua, cpu, run (deck path without .sp).
proc ::sledtaps::bench::train_once {netlist cell n point rundir period vctrl vlp0 args} {
    set T $period
    set o [dict merge [dict create -settle 20 -judge 8 -tail_ns [expr {1.5 * $T}] -maxstep "" \
                           -kit "" -seed "" -vlp_node "" -kind train -repeat 1] $args]
    set S [dict get $o -settle]; set M [dict get $o -judge]
    foreach {k v} [list -settle $S -judge $M] {
        if {![string is integer -strict $v] || $v < 1} { error "train run: $k must be a whole number of at least 1, got '$v'" }
    }
    set maxstep [dict get $o -maxstep]
    if {$maxstep eq ""} { set maxstep [expr {1000.0 * $T / 1000.0}] }
    set node [dict get $o -vlp_node]
    if {$node eq ""} { set node [vlp_node $netlist $cell] }
    set t0 1.0; set edge 0.05
    set a [expr {$t0 + $S * $T - $T / 4.0}]
    set tstop [expr {$t0 + ($S + $M) * $T + [dict get $o -tail_ns]}]
    # edge lists long enough for every period of the run plus two
    set K [expr {int(ceil(($tstop - $t0) / $T)) + 2}]
    set vdd $::spec::vdd; set vh [expr {$vdd / 2.0}]
    set name [next_name [format %s_train_%gns $point $T]]
    set res $name.res
    set seed [dict get $o -seed]
    set L [deck_head "pulse-train bench: $cell $point T=${T}ns vctrl=$vctrl vlp0=$vlp0[expr {$seed ne "" ? " seed=$seed" : ""}]" \
               $netlist $cell $n $point $vctrl [dict create $node $vlp0] $seed]
    set pw [expr {$T / 2.0 - $edge}]
    lappend L "Vin in 0 PULSE(0 $vdd [ns $t0] [ns $edge] [ns $edge] [ns $pw] [ns $T])"
    lappend L .control [tran_line $maxstep $tstop] "echo \"run 1\" > $res"
    set b [expr {$a + $M * $T}]
    set required {iavg vlp_start vlp_end vlp_final}
    lappend L {*}[meas_lines iavg "avg i(Vdd) from=[ns $a] to=[ns $b]" $res]
    lappend L {*}[meas_lines vlp_start "avg v($node) from=[ns $a] to=[ns [expr {$a + $T}]]" $res]
    lappend L {*}[meas_lines vlp_end "avg v($node) from=[ns [expr {$b - $T}]] to=[ns $b]" $res]
    lappend L {*}[meas_lines vlp_final "avg v($node) from=[ns [expr {$tstop - $T}]] to=[ns $tstop]" $res]
    set sigs [list in]
    for {set k 0} {$k <= $n} {incr k} { lappend sigs tap$k }
    foreach s $sigs {
        lappend L {*}[meas_lines lv_$s "find v($s) at=[ns [expr {$tstop - 0.001}]]" $res]
        lappend required lv_$s
        for {set j 1} {$j <= $K} {incr j} {
            lappend L {*}[meas_lines cr_${s}_$j "when v($s)=$vh rise=$j" $res]
            lappend L {*}[meas_lines cf_${s}_$j "when v($s)=$vh fall=$j" $res]
        }
    }
    foreach key $required { lappend L "if $key = $::sledtaps::bench::sentinel" "  quit 3" end }
    lappend L "quit 0" .endc .end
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
    return [dict merge $r [dict create vctrl $vctrl period $T vlp0 $vlp0 \
        vlp_start [dict get $vals vlp_start] vlp_end [dict get $vals vlp_end] \
        vlp_final [dict get $vals vlp_final] \
        drift [expr {[dict get $vals vlp_end] - [dict get $vals vlp_start]}] \
        current_ua [expr {-1e6 * [dict get $vals iavg]}] cpu [dict get $run cpu] \
        run [file join [dict get $run dir] $name] point $point]]
}

# Record one run in runlog (a dict of point kind repeat period_ns vctrl seed settle judge
# tstop_ns cpu_s wall_s rc deck).
proc ::sledtaps::bench::LogRun {entry} {
    variable runlog
    lappend runlog $entry
}

# The lines of runs.txt: a column line, then one line per logged run, in the order they ended.
proc ::sledtaps::bench::runlog_lines {} {
    variable runlog
    set cols {point kind repeat period_ns vctrl seed settle judge tstop_ns cpu_s wall_s rc deck}
    set out [list "# [join $cols { }]"]
    foreach e $runlog {
        set l {}
        foreach c $cols { lappend l [string map {{ } _} [dict get $e $c]] }
        lappend out [join $l { }]
    }
    return $out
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

# settle_loop run_once vlp0 tolerance repeats
#   Settles the duty loop: runs {*}run_once vlp i scale (a command prefix that makes run
#   number i, from state vlp, settling 'scale' times its usual length, and returns its dict,
#   as train_once does) from vlp0, at most 'repeats' runs in all, until a run's state moves by at most tolerance (V) between its first and last
#   judged period (|drift|) and no tap's high fraction varies by more than
#   high_spread_tolerance over them. The next run starts where the drift would be zero as far as the
#   runs so far tell (next_state): the loop relaxes with a time constant up to its low-pass one
#   (about 1 us), far longer than a run, so merely continuing from where a run ended would take
#   many runs; and a run starting from an .ic on vlp alone first gets a kick of a few mV (the
#   other nodes of the low-pass start from the operating point, not from where a pulse train
#   holds them), which the drift in the judged periods includes.
#   A run that lost a pulse (a tap's missing count above 0) or whose delays do not stand is
#   returned as it is, unsettled, for its caller to judge (a lock step slower than T).
#   Result: the last run's dict plus settle_runs, cpu (all runs), settle_trace {{vlp0 drift}
#   ..}, settled (1, or 0 for such a returned run). Error when 'repeats' runs all drifted.
proc ::sledtaps::bench::settle_loop {run_once vlp0 tolerance repeats} {
    set trace {}; set cpu 0.0; set vlp $vlp0; set runs {}; set scale 1
    for {set i 1} {$i <= $repeats} {incr i} {
        set r [{*}$run_once $vlp $i $scale]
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
        # still ringing: the loop's faster states (they start from the operating point, only
        # vlp is set) need longer; a repeat from the same state with the same settling would
        # give the same run (tt 27 C, 100 MHz, 0.8 V: ringing after 120 ns, not after 400 ns)
        if {$ringing} { set scale [expr {min(2 * $scale, 8)}] }
        lappend runs [list $vlp [dict get $r drift] [dict get $r vlp_final]]
        set vlp [next_state $runs]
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
#   of the first run, when it starts from a state far from this vctrl's; default -settle).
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
    set o [dict remove $o -rate -repeats -settle_first]
    if {![dict exists $o -vlp_node] || [dict get $o -vlp_node] eq ""} {
        dict set o -vlp_node [vlp_node $netlist $cell]
    }
    set once [list ::sledtaps::bench::TrainFrom [list $netlist $cell $n $point $rundir $period $vctrl] $o $first]
    if {[catch {settle_loop $once $vlp0 $tol $rep} r opts]} {
        # a run's own error names its run; the loop's says where it did not settle
        if {[string match "duty loop not settled*" $r]} { error "pulse train $point T=${period}ns vctrl=$vctrl: $r" }
        return -options $opts $r
    }
    return $r
}

# Run number i of settled_train: train_once from state vlp, settling -settle periods times
# scale (settle_loop doubles it after a run whose high fractions still rang); the first run
# settles settle_first periods instead when that is not "".
proc ::sledtaps::bench::TrainFrom {fixed opts settle_first vlp i scale} {
    lassign $fixed netlist cell n point rundir period vctrl
    if {$i == 1 && $settle_first ne ""} {
        dict set opts -settle $settle_first
    } else {
        dict set opts -settle [expr {int($scale * [dict get $opts -settle])}]
    }
    dict set opts -repeat $i
    return [train_once $netlist $cell $n $point $rundir $period $vctrl $vlp {*}$opts]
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

# ---------------------------------------------------------------------------------------
# Lock point.
#
# lock_search netlist cell n point rundir period_ns fast slow vlp0 ?options?
#   The vctrl at which the rising line delay tap0 -> tapN (the edge a phase detector compares)
#   equals period_ns. fast, slow: settled train results at the top and the bottom of the
#   control range; their rising line delays must bracket T (else error: no lock point in the
#   range). Regula falsi with the Illinois rule on g(v) = 1/d(v) - 1/T; each step a settled
#   train run at T (settled_train), started from the vlp the previous step ended at (the first
#   from vlp0); a step without a rising line delay (a pulse lost) counts as slower than T.
#   Stops at the first settled run with |d - T| <= tol T, which is the result (its figures are
#   the frequency's); more than -maxruns steps is an error.
#   -lock_rate V/ns (default "": none): such a run whose duty-loop state still moves faster
#   than this is run again at the same vctrl from where it ended, settling -lock_settle_ns
#   (default 500) and settled with the rate lock_rate (settled_train -rate; two such long runs
#   that agree also count, as where the loop is at the end of its range); that run is the one
#   judged (within tol: the result; else the search goes on from it). The falling delay and the
#   high fractions follow the loop's state, which relaxes with about 120 ns after the kick each
#   run starts with: short runs from an .ic on vlp alone reach a fixed point of their own and
#   agree with each other while the state is still mV from where it settles (tt 27 C, 250 MHz:
#   vlp 3.4 mV low and the falling line delay 1.2 % long after the search's runs of 143 ns).
#   Options: -start V (the first step there instead of the secant), -tol (0.002), -maxruns
#   (10), -settle_first (periods of settling of the first step's first run: the state comes
#   from another vctrl), -lock_rate, -lock_settle_ns, and settled_train's (-settle -judge -kit
#   -seed -maxstep -vlp_node -rate -repeats).
#   Returns the lock run's dict plus runs (steps), search_cpu, trace {{vctrl d_rise} ..}.
proc ::sledtaps::bench::lock_search {netlist cell n point rundir period fast slow vlp0 args} {
    set o [dict merge [dict create -start "" -tol 0.002 -maxruns 10 -settle_first "" -lock_rate "" -lock_settle_ns 500 -kind lock] $args]
    set kind [dict get $o -kind]
    set tol [dict get $o -tol]; set maxruns [dict get $o -maxruns]; set start [dict get $o -start]
    set lock_rate [dict get $o -lock_rate]
    set lock_settle [expr {int(ceil([dict get $o -lock_settle_ns] / double($period)))}]
    set first_opt [expr {[dict get $o -settle_first] eq "" ? {} : [list -settle_first [dict get $o -settle_first]]}]
    set topts [dict remove $o -start -tol -maxruns -settle_first -lock_rate -lock_settle_ns -kind]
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
    set side 0; set trace {}; set cpu 0.0; set vlp $vlp0
    for {set i 1} {$i <= $maxruns} {incr i} {
        if {$i == 1 && $start ne ""} {
            set v $start
        } else {
            set v [expr {($vlo * $ghi - $vhi * $glo) / ($ghi - $glo)}]
        }
        # keep the step inside the bracket (never on an end)
        set span [expr {$vhi - $vlo}]
        set v [expr {min(max($v, $vlo + 0.01 * $span), $vhi - 0.01 * $span)}]
        set v [expr {round($v * 1e6) / 1e6}]
        set r [settled_train $netlist $cell $n $point $rundir $period $v $vlp {*}$topts -kind "$kind step $i" {*}[expr {$i == 1 ? $first_opt : {}}]]
        set cpu [expr {$cpu + [dict get $r cpu]}]
        set vlp [dict get $r vlp_final]
        if {$lock_rate ne "" && [dict exists $r line_rise] && [dict get $r settled]
            && abs([dict get $r line_rise] - $period) <= $tol * $period
            && abs([dict get $r drift]) > $lock_rate * ($M - 1) * $period} {
            set r [settled_train $netlist $cell $n $point $rundir $period $v $vlp \
                       {*}[dict merge $topts [list -rate $lock_rate -settle $lock_settle -kind "$kind long $i"]]]
            set cpu [expr {$cpu + [dict get $r cpu]}]
            set vlp [dict get $r vlp_final]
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

source [file join $::sledtaps::bench::dir campaign.tcl]
source [file join $::sledtaps::bench::dir mc.tcl]
