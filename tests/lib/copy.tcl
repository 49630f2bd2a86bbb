# Helpers shared by the flow tests (tests/signoff.test, tests/compiler.test, tests/delivered.test):
# temporary folders, copies of the source tree, planted-fault patches, GDS damage scripts, and
# running the compiler and the sign-off steps as separate processes. Source it from a test file.
#
# Nothing here writes into the repository: every copy, build and report goes under a fresh
# folder in the system's temporary directory, which the caller removes with 'cleanup'.
# Any failure (a copy, a patch that does not apply, a build that does not finish) raises an
# error, so the test that called it fails; nothing here skips.

namespace eval ::sledtaps::testlib {
    variable here [file dirname [file normalize [info script]]]
    variable root [file normalize [file join $here .. ..]]
    variable patches [file normalize [file join $here .. patches]]
    # the folders of the source tree a copy holds (everything the compiler and sign-off read)
    variable tree_dirs {compiler cells spec signoff}
    # temporary folders made by 'tempdir', removed by 'cleanup'
    variable temps {}
}

# A fresh empty folder under the system's temporary directory. Argument: a name prefix.
# Result: its absolute path.
proc ::sledtaps::testlib::tempdir {{prefix sledtaps-test}} {
    variable temps
    close [file tempfile path $prefix]
    file delete $path
    file mkdir $path
    lappend temps $path
    return $path
}

# Remove every folder made by 'tempdir'.
proc ::sledtaps::testlib::cleanup {} {
    variable temps
    foreach t $temps { file delete -force $t }
    set temps {}
}

# Copy the source tree (compiler/ cells/ spec/ signoff/) into a new temporary folder.
# Result: the copy's root.
proc ::sledtaps::testlib::copy_tree {} {
    variable root
    variable tree_dirs
    set dest [tempdir sledtaps-tree]
    foreach d $tree_dirs {
        if {![file isdirectory [file join $root $d]]} { error "copy_tree: no folder $d in the source tree" }
        file copy [file join $root $d] [file join $dest $d]
    }
    return $dest
}

# Path of a planted-fault patch by name (without .patch); fails if it is missing.
proc ::sledtaps::testlib::patch_file {name} {
    variable patches
    set p [file join $patches $name.patch]
    if {![file isfile $p]} { error "patch $name: no file $p" }
    return $p
}

# Files a patch changes: the paths of its '+++ ' lines with the first component removed (-p1).
proc ::sledtaps::testlib::patched_paths {patchfile} {
    set fh [open $patchfile r]; set text [read $fh]; close $fh
    set out {}
    foreach {- p} [regexp -all -inline -line {^\+\+\+ (\S+)} $text] {
        lappend out [join [lrange [file split $p] 1 end] /]
    }
    if {[llength $out] == 0} { error "patch [file tail $patchfile]: no '+++' line" }
    return $out
}

# Apply a planted-fault patch by name to the folder dir with 'patch -p1', no fuzz, forward
# only, no backup files. Fails (an error, never a skip) if patch exits non-zero or applies a
# hunk at an offset, or if a file the patch names is missing before or unchanged after.
# Result: patch's output.
proc ::sledtaps::testlib::apply_patch {name dir} {
    set pf [patch_file $name]
    set before [dict create]
    foreach p [patched_paths $pf] {
        set f [file join $dir $p]
        if {![file isfile $f]} { error "patch $name: $f does not exist" }
        set fh [open $f r]; dict set before $p [read $fh]; close $fh
    }
    if {[catch {exec patch -p1 --no-backup-if-mismatch --forward --fuzz=0 -d $dir -i $pf < /dev/null 2>@1} out]} {
        error "patch $name did not apply to $dir: $out"
    }
    # a hunk that lands away from its line numbers has drifted from the file it was made for
    if {[regexp -nocase {offset|fuzz} $out]} { error "patch $name applied only at an offset (regenerate it): $out" }
    dict for {p text} $before {
        set fh [open [file join $dir $p] r]; set now [read $fh]; close $fh
        if {$now eq $text} { error "patch $name: $p unchanged after patch ($out)" }
    }
    return $out
}

# Run a Tcl script with this tclsh: run ?-env DICT? script ?arg ...?; DICT holds environment
# settings for the child only (e.g. PATH). Result: list {exit-status output}, stdout and stderr
# together; the status is 'crash' when the process did not exit normally.
proc ::sledtaps::testlib::run {args} {
    set env {}
    if {[lindex $args 0] eq "-env"} {
        set env [lindex $args 1]
        set args [lrange $args 2 end]
    }
    set args [lassign $args script]
    # set and restore only the variables named (unsetting the whole env array would cut Tcl's
    # link between it and the environment children inherit)
    set saved [dict create]
    dict for {k v} $env {
        if {[info exists ::env($k)]} { dict set saved $k [list 1 $::env($k)] } else { dict set saved $k {0 {}} }
        set ::env($k) $v
    }
    set status 0
    try {
        if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} out opts]} {
            set ec [dict get $opts -errorcode]
            if {[lindex $ec 0] eq "CHILDSTATUS"} {
                set status [lindex $ec 2]
                regsub {\n?child process exited abnormally$} $out {} out
            } else {
                set status crash
                set out "$out ($ec)"
            }
        }
    } finally {
        dict for {k was} $saved {
            lassign $was existed v
            if {$existed} { set ::env($k) $v } else { unset -nocomplain ::env($k) }
        }
    }
    list $status $out
}

# Run the compiler of the source tree at tree (empty: the repository) with arguments.
# Result: list {exit-status output}.
proc ::sledtaps::testlib::compile {tree args} {
    if {$tree eq ""} { set tree $::sledtaps::testlib::root }
    run [file join $tree compiler compile.tcl] {*}$args
}

# Build the line of size n with the tree at tree (empty: the repository) into out; fails unless the compiler exits 0.
# Result: out.
proc ::sledtaps::testlib::build {tree n out} {
    lassign [compile $tree -size $n -out $out] status text
    if {$status != 0} { error "build of size $n from [expr {$tree eq {} ? {the repository} : $tree}] failed ($status): $text" }
    return $out
}

# Run one sign-off step of the tree at tree (empty: the repository) on a design folder.
# Extra arguments (-env DICT) go to 'run'. Result: list {exit-status output}.
proc ::sledtaps::testlib::step {tree step design n args} {
    if {$tree eq ""} { set tree $::sledtaps::testlib::root }
    run {*}$args [file join $tree signoff signoff.tcl] -design $design -size $n -step $step
}

# Copy a built design folder to a new temporary folder (without its signoff/ reports and the
# .ext files a previous extraction left in mag/). Result: the copy's path.
proc ::sledtaps::testlib::copy_design {design} {
    set dest [file join [tempdir sledtaps-design] [file tail $design]]
    file copy $design $dest
    file delete -force [file join $dest signoff]
    foreach f [glob -nocomplain -directory [file join $dest mag] *.ext] { file delete $f }
    return $dest
}

# Damage the GDS of a design folder (a copy) with tests/cases/gds_damage/<name>.py, run in
# KLayout; the .mag files are left alone. Arguments: script name, design folder, top cell.
# Result: the folder. Fails when klayout is missing, the script exits non-zero, writes nothing
# or leaves the GDS unchanged.
proc ::sledtaps::testlib::damage_gds {name design top} {
    variable root
    set script [file join $root tests cases gds_damage $name.py]
    if {![file isfile $script]} { error "no damage script $script" }
    set gds [file join $design $top.gds]
    set out [file join [tempdir sledtaps-gds] damaged.gds]
    set klayout [auto_execok klayout]
    if {$klayout eq ""} { error "klayout is not on PATH" }
    if {[catch {exec {*}$klayout -b -r $script -rd input=$gds -rd output=$out < /dev/null 2>@1} msg]} {
        error "damage script $name failed: $msg"
    }
    if {![file isfile $out]} { error "damage script $name wrote no $out: $msg" }
    set fh [open $out rb]; set new [read $fh]; close $fh
    set fh [open $gds rb]; set old [read $fh]; close $fh
    if {$new eq $old} { error "damage script $name left the GDS unchanged" }
    file copy -force $out $gds
    return $design
}

# Read a whole file. Result: its text.
proc ::sledtaps::testlib::slurp {path} {
    set fh [open $path r]; set text [read $fh]; close $fh
    return $text
}

# Read a whole file as bytes. Result: its bytes.
proc ::sledtaps::testlib::slurp_bytes {path} {
    set fh [open $path rb]; set bytes [read $fh]; close $fh
    return $bytes
}

# Write text to a file. Result: the path.
proc ::sledtaps::testlib::write {path text} {
    set fh [open $path w]; puts -nonewline $fh $text; close $fh
    return $path
}
