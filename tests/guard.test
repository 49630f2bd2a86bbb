# Tests of the guard-ring check (statement of work, use case 3: a layout check fails any stage
# that lacks its guard ring): signoff/signoff.tcl -step guard and its procs.
#   tclsh tests/all.tcl -file guard.test
package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root signoff signoff.tcl]
set cases [file join $root tests cases guard]

namespace eval ::guardtest {
    variable root $::root
}

# Run a command; returns {exit-status output}.
proc ::guardtest::run {args} {
    set status 0
    if {[catch {exec {*}$args 2>@1} out opts]} {
        set status [lindex [dict get $opts -errorcode] end]
        if {![string is integer -strict $status]} { set status 99 }
    }
    return [list $status $out]
}

# Copy the source folders into a fresh temp folder, apply a patch there (fails the test if it
# does not apply) and return the folder.
proc ::guardtest::patched_copy {patch} {
    variable root
    set dir [exec mktemp -d]
    foreach d {compiler cells spec signoff} { file copy [file join $root $d] $dir }
    exec patch -d $dir -p1 --no-backup-if-mismatch -i [file join $root tests patches $patch]
    return $dir
}

# ---- device_has_ring on single device cells ----
test guard-1.1 {a generated nfet with its ring has one} -body {
    ::sledtaps::signoff::device_has_ring [file join $cases nfet_ring.mag]
} -result 1
test guard-1.2 {a generated pfet with its ring has one} -body {
    ::sledtaps::signoff::device_has_ring [file join $cases pfet_ring.mag]
} -result 1
test guard-1.3 {an nfet with no tap contacts has none} -body {
    ::sledtaps::signoff::device_has_ring [file join $cases nfet_noring.mag]
} -result 0
test guard-1.4 {a pfet whose ring lacks its right side has none} -body {
    ::sledtaps::signoff::device_has_ring [file join $cases pfet_open_right.mag]
} -result 0
test guard-1.5 {a cell with no diffusion cannot be judged: error} -body {
    ::sledtaps::signoff::device_has_ring [file join $cases top_no_stage.mag]
} -returnCodes error -match glob -result {*no diffusion found*}
test guard-1.6 {a missing device cell is an error, not a pass} -body {
    ::sledtaps::signoff::device_has_ring [file join $cases no_such_cell.mag]
} -returnCodes error -match glob -result {*missing file*}

# ---- guard_rings over the stage instances of a top cell: one bad stage among good ones ----
test guard-2.1 {every stage has its rings: none missing} -body {
    ::sledtaps::signoff::guard_rings $cases top_all_good
} -result {stages 4 missing {}}
test guard-2.2 {the first stage alone lacks its ring: only it is named} -body {
    ::sledtaps::signoff::guard_rings $cases top_first_noring
} -result {stages 4 missing S0}
test guard-2.3 {a middle stage alone lacks its ring: only it is named} -body {
    ::sledtaps::signoff::guard_rings $cases top_middle_noring
} -result {stages 4 missing S2}
test guard-2.4 {the last stage alone has a ring open on one side: only it is named} -body {
    ::sledtaps::signoff::guard_rings $cases top_last_open
} -result {stages 4 missing S3}
test guard-2.5 {a stage cell with no devices counts as lacking its ring} -body {
    ::sledtaps::signoff::guard_rings $cases top_empty_stage
} -result {stages 2 missing S1}
test guard-2.6 {a top cell with no stage cannot be judged: error} -body {
    ::sledtaps::signoff::guard_rings $cases top_no_stage
} -returnCodes error -match glob -result {*no stage instance*}
test guard-2.7 {a stage cell file that is missing is an error} -body {
    set dir [makeDirectory guard_missing]
    file copy -force [file join $cases top_all_good.mag] $dir
    ::sledtaps::signoff::guard_rings $dir top_all_good
} -cleanup { removeDirectory guard_missing } -returnCodes error -match glob -result {*missing file*}

# ---- the step on real builds ----
test guard-3.1 {the built 8-stage line (a copy of build/line8's layout) passes the guard step} -body {
    # a copy, so that the main job's own guard.fig is left as its run wrote it
    set dir [exec mktemp -d]
    foreach f {mag sledtaps_line8.spice} { file copy [file join $root build line8 $f] $dir }
    lassign [::guardtest::run [info nameofexecutable] [file join $root signoff signoff.tcl] \
                 -design $dir -size 8 -step guard] status out
    file delete -force $dir
    list $status [regexp {10 stage instances, 0 without} $out]
} -result {0 1}
test guard-3.2 {planted fault guard_ring_missing.patch: the guard step fails every stage} -body {
    set dir [::guardtest::patched_copy guard_ring_missing.patch]
    set design [file join $dir build line8]
    lassign [::guardtest::run [info nameofexecutable] [file join $dir compiler compile.tcl] -size 8 -out $design] cs cout
    lassign [::guardtest::run [info nameofexecutable] [file join $dir signoff signoff.tcl] -design $design -step guard] status out
    set fh [open [file join $design signoff guard.fig]]; set fig [read $fh]; close $fh
    file delete -force $dir
    list $cs $status [regexp {stages_without_guard_ring - - 10} $fig]
} -result {0 1 1}
test guard-3.3 {the step on a design folder with no layout fails} -body {
    set dir [exec mktemp -d]
    lassign [::guardtest::run [info nameofexecutable] [file join $root signoff signoff.tcl] -design $dir -step guard] status out
    file delete -force $dir
    list $status [regexp {no layout} $out]
} -result {1 1}

cleanupTests
