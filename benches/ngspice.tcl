# sled-taps benches: running ngspice. Run folders with their .spiceinit (one thread), the shell
# wrapper (the model section saved once per folder with .libsave, the hang guard, CPU time), a
# run synchronously or inside a scheduler task (sched.tcl), and the judgement of a finished run
# (exit status, hang guard, failure patterns in its log). Every train run is logged for the
# time report (runlog). Generic. Sourced by benches/bench.tcl (namespace ::sledtaps::bench).

namespace eval ::sledtaps::bench {
    # hang guard of one ngspice run, seconds (its expiry is a failure, never a limit on work);
    # BENCH_HANG_GUARD_S in the environment sets another (hang_guard_s), for the tests of its
    # expiry
    variable timeout_s 900
    # one dict per ngspice run of a train (train_once): what it was, how long it simulated and
    # what it cost; benches/run.tcl writes it to runs.txt (benches/reports/time_report.tcl)
    variable runlog {}
    # patterns in an ngspice log that make a run a failure, whatever its exit status
    variable fail_patterns {
        {timestep too small} {singular} {simulation(s) aborted} {circuit not parsed}
        {unknown subckt} {could not find include file} {no such file} {fatal}
        {cannot open} {unable to find definition of model}
    }
}

# Make a run folder ready: the folder and its .spiceinit (one ngspice thread).
proc ::sledtaps::bench::prepare_rundir {rundir} {
    file mkdir $rundir
    set fh [open [file join $rundir .spiceinit] w]
    puts $fh "set ngbehavior=hsa\nset ng_nomodcheck\nset skywaterpdk\nset num_threads=1"
    close $fh
    return $rundir
}

# The hang guard of one ngspice run, seconds: BENCH_HANG_GUARD_S from the environment when it
# is set, else timeout_s. Fails when the variable is not a whole number of at least 1.
proc ::sledtaps::bench::hang_guard_s {} {
    variable timeout_s
    if {![info exists ::env(BENCH_HANG_GUARD_S)]} { return $timeout_s }
    set v $::env(BENCH_HANG_GUARD_S)
    if {![regexp {^[0-9]+$} $v] || [scan $v %d] < 1} {
        error "BENCH_HANG_GUARD_S must be a whole number of seconds of at least 1, got '$v'"
    }
    return [scan $v %d]
}

# The shell script that runs one deck in a run folder: saves the library section once per
# folder (.libsave, kept as lib_<section>.lib), then ngspice -b under the hang guard, then
# the CPU time of the children. Arguments: folder section deckname library timeout. Exits
# 124 when the guard expires on either run (the .libsave run too), 90 when the folder is not
# reachable, 91 when .libsave wrote no library; else ngspice's status.
proc ::sledtaps::bench::shell_script {} {
    return {
cd "$1" || exit 90
sec="$2"; deck="$3"; lib="$4"; to="$5"
if [ ! -s "lib_$sec.lib" ]; then
  printf '* libsave of section %s\n.libsave %s %s\n' "$sec" "$lib" "$sec" > "libsave_$sec.sp"
  rm -f lib_out1.lib
  timeout "$to" ngspice -b "libsave_$sec.sp" > "libsave_$sec.log" 2>&1
  [ $? -ne 124 ] || exit 124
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
        foreach ext {res log err times state} { file delete [file join $rundir $name.$ext] }
        set args [list [file normalize $rundir] $sec $name $lib [hang_guard_s]]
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
