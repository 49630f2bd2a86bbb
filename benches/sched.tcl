# sled-taps benches: the scheduler of parallel ngspice runs. Generic. Sourced by
# benches/bench.tcl.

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
