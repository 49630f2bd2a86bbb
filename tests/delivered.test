# Tests of the sign-off of the delivered GDS (issue "Sign-off holes"): the planted faults that
# a random draw of layout damage found passing every gate, each applied to a copy, each of
# which the named check must fail while the untouched line passes every step:
#   - vdd rail cut at the left edge of the buffer leaf (every instance) and of one buffer
#     instance only: the joined-by-conductors check (step joined);
#   - a stage nfet's guard-ring tie to vss not drawn: the guard check (and the joined check);
#   - a buffer device's guard ring opened on one side (every buffer) and one device's ring in
#     one instance only: the guard check;
#   - the stage nfet switch drawn without a guard ring: the guard check (statement of work,
#     use case 3);
#   - a via deleted in the GDS only (the .mag files untouched): LVS;
#   - nwell removed under the bias pfet: Magic DRC, and the guard check (a pfet out of its well);
#   - a pin label moved onto another net: LVS;
#   - a step that fails after a good run (stale figures): the specification checker.
# Source faults are patches in tests/patches/ applied with tests/lib/copy.tcl (no fuzz) to a
# copy of the source tree, then built; GDS-only faults are KLayout scripts in
# tests/cases/gds_damage/ run on a copy of the built GDS. Every build, copy and report goes
# under the system's temporary directory; nothing here writes into the repository.
#
#   tclsh tests/all.tcl -file delivered.test

package require tcltest 2
namespace import -force ::tcltest::*
configure {*}$argv

namespace eval ::sledtaps::delivered_test {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable damage [file join $here cases gds_damage]
    variable lines [dict create]
    variable results [dict create]
}
source [file join $::sledtaps::delivered_test::here lib copy.tcl]
source [file join $::sledtaps::delivered_test::root signoff signoff.tcl]

namespace eval ::sledtaps::delivered_test {
    namespace path ::sledtaps::testlib
}

# ---------------------------------------------------------------- helpers

# The untouched line of 8 stages, built once from the repository. Result: its folder.
proc ::sledtaps::delivered_test::base {} {
    variable lines
    if {![dict exists $lines base]} {
        dict set lines base [build "" 8 [file join [tempdir sledtaps-base] sledtaps_line8]]
    }
    dict get $lines base
}

# A line of 8 built from a copy of the source tree with a planted-fault patch applied.
# Argument: patch name. Result: the built folder.
proc ::sledtaps::delivered_test::patched {name} {
    variable lines
    if {![dict exists $lines patch-$name]} {
        set tree [copy_tree]
        apply_patch $name $tree
        dict set lines patch-$name [build $tree 8 [file join [tempdir sledtaps-line] sledtaps_line8]]
    }
    dict get $lines patch-$name
}

# A copy of the untouched line whose GDS alone is damaged by tests/cases/gds_damage/<name>.py
# (its .mag files untouched). Argument: script name. Result: the copy's folder. Fails when the
# script exits non-zero or leaves the GDS unchanged.
proc ::sledtaps::delivered_test::gds_damaged {name} {
    variable lines
    if {![dict exists $lines gds-$name]} {
        dict set lines gds-$name [damage_gds $name [copy_design [base]] sledtaps_line8]
    }
    dict get $lines gds-$name
}

# Run a sign-off step once on a design folder of 8 stages (cached). Result: list
# {exit-status output figure-value}, the value of the step's one gating figure ('none' when
# the step wrote no figures file).
proc ::sledtaps::delivered_test::result {key design step} {
    variable results
    if {![dict exists $results $key/$step]} {
        lassign [step "" $step $design 8] status out
        set value none
        set fig [file join $design signoff $step.fig]
        if {[file exists $fig]} {
            set want [dict get {drc drc_magic_errors klayout drc_klayout_items lvs lvs_clean pex pex_device_mismatch
                                guard devices_without_guard_ring joined nets_joined_through_well} $step]
            regexp -line "^$want - - (\\S+)\$" [slurp $fig] -> value
        }
        dict set results $key/$step [list $status $out $value]
    }
    dict get $results $key/$step
}

namespace eval ::sledtaps::delivered_test {

# ---------------------------------------------------------------- the untouched line

# Each step on the untouched line: exit 0 and its figure at the passing value.
variable clean {drc 0 klayout 0 lvs 1 pex 0 guard 0 joined 0}
foreach {s v} $clean {
    test delivered-clean-$s "the untouched line of 8: step $s passes (exit 0, figure $v)" -body {
        lassign [result base [base] $s] status out value
        list $status $value
    } -result [list 0 $v]
}

test delivered-clean-guard-count {the untouched line of 8: the guard check judges 67 transistors (10 stages x 4, 10 buffers x 2, bias 2, duty 5), none without its ring} -body {
    lassign [result base [base] guard] status out
    regexp -inline {\d+ transistors, \d+ without} $out
} -result {{67 transistors, 0 without}}

# ---------------------------------------------------------------- planted faults

# kind (patch: a source patch, gds: a GDS-only damage script), name, step that must fail,
# the figure value expected on the damaged copy, what it plants.
variable faults {
    patch vdd_cut_leaf           joined 1  {the buffer leaf's vdd metal1 rail cut 0.3 um at its left edge: vdd joined only through the nwell}
    gds   vdd_cut_one_buffer     joined 1  {the vdd rail of one buffer instance cut at its left edge (one net fails, the rest pass)}
    patch guard_tie_erased       guard  10 {the metal1 tie from the stage nfet switch's guard ring to vss not drawn (one device in each of the 10 stage instances)}
    patch guard_tie_erased       joined 1  {the same copy: the untied ring reaches vss only through the substrate}
    patch guard_ring_open_buffer guard  10 {a buffer device's guard ring opened on one side (one device in each of the 10 buffer instances)}
    gds   ring_open_one_device   guard  1  {one device's guard ring in one instance opened on one side (one device fails, the rest pass)}
    patch guard_ring_missing     guard  10 {the stage's nfet switch drawn without a guard ring (statement of work, use case 3)}
    gds   via_deleted            lvs    0  {a via1 deleted in the GDS only: the extraction of the delivered GDS misses the join}
    patch nwell_removed_bias     drc    -  {nwell removed under the bias pfet}
    patch nwell_removed_bias     guard  1  {nwell removed under the bias pfet: the guard check finds one device out of its well}
    patch pin_label_moved        lvs    0  {a top-level pin label moved onto another net}
}
foreach {kind name s v what} $faults {
    test delivered-fault-$name-$s "$what: step $s exits 1[expr {$v eq {-} ? {} : ", figure $v"}]" -body {
        set d [expr {$kind eq "patch" ? [patched $name] : [gds_damaged $name]}]
        lassign [result $kind-$name $d $s] status out value
        if {$v eq "-"} { return [list $status [expr {$value ne "none" && $value > 0}]] }
        list $status $value
    } -result [expr {$v eq "-" ? {1 1} : [list 1 $v]}]
}

test delivered-fault-nwell_removed_bias-guard-named {nwell removed under the bias pfet: the guard step reports that device as a pfet (its psdm) in the substrate, its n-tap ring of the wrong kind, not as an nfet} -body {
    lassign [result patch-nwell_removed_bias [patched nwell_removed_bias] guard] status out
    regexp -all -line -inline {^  \S+ at .*$} $out
} -match glob -result {{  pfet at * in sledtaps_bias\[0\] (*): well substrate, ring wrong (loop nsdm_substrate), tie tied}}

# The rail cut is the hole the joined check closes: DRC and LVS of the damaged copy pass (so
# no other check would have caught it).
foreach s {drc lvs} {
    test delivered-hole-vdd_cut_leaf-$s "the buffer leaf's vdd rail cut: step $s still passes (only the joined check sees it)" -body {
        lindex [result patch-vdd_cut_leaf [patched vdd_cut_leaf] $s] 0
    } -result 0
}

test delivered-hole-via_deleted-mag {a via deleted in the GDS only: the .mag files of the copy are those of the untouched line} -body {
    set d [gds_damaged via_deleted]
    set same 1
    foreach f [glob -directory [file join [base] mag] *.mag] {
        if {[slurp $f] ne [slurp [file join $d mag [file tail $f]]]} { set same 0 }
    }
    set same
} -result 1

# ---------------------------------------------------------------- stale figures

# A step that fails after a good run leaves no figures, and figures of the earlier GDS are not
# counted: the checker cannot pass.
test delivered-stale-check {every step passes on a copy; then the GDS is cut in half and the KLayout step runs again (exit 1): the checker on the six sign-off figures files exits 2, naming a file made from another build} -body {
    set d [copy_design [base]]
    set first {}
    foreach s {drc klayout lvs pex guard joined} { lappend first [lindex [step "" $s $d 8] 0] }
    set figs [lmap s {drc klayout lvs pex guard joined} { file join $d signoff $s.fig }]
    set gds [file join $d sledtaps_line8.gds]
    lassign [run [file join $::sledtaps::testlib::root spec check.tcl] -size 8 -gds $gds {*}$figs] before out0
    set fh [open $gds rb]; set bin [read $fh]; close $fh
    set fh [open $gds wb]; puts -nonewline $fh [string range $bin 0 [expr {[string length $bin] / 2}]]; close $fh
    lassign [step "" klayout $d 8] again
    lassign [run [file join $::sledtaps::testlib::root spec check.tcl] -size 8 -gds $gds {*}$figs] after out
    # the six steps' rows pass (SO.independent, whose figure comes from the bench's step, is
    # not given here)
    list $first [regexp -line {^FAIL SO\.(drc_magic|drc_klayout|lvs|pex|joined) } $out0] $again [file exists [file join $d signoff klayout.fig]] $after \
        [string match "*made from another build*" $out]
} -result {{0 0 0 0 0 0} 0 1 0 2 1}

test delivered-stale-unmet {the same: the unmet list prints, names the figures files it could not read, and exits 2} -body {
    set d [copy_design [base]]
    foreach s {drc lvs} { step "" $s $d 8 }
    set gds [file join $d sledtaps_line8.gds]
    after 1100
    file copy -force [file join [gds_damaged via_deleted] sledtaps_line8.gds] $gds
    lassign [run [file join $::sledtaps::testlib::root spec unmet.tcl] -size 8 -gds $gds \
                 [file join $d signoff drc.fig] [file join $d signoff lvs.fig]] status out
    list $status [llength [lsearch -all -regexp [split $out \n] {^FIGURES NOT READ .*made from another build}]] \
        [regexp -line {^unmet: \d+$} $out]
} -result {2 2 1}

# ---------------------------------------------------------------- the patches and scripts themselves

variable own {vdd_cut_leaf guard_tie_erased guard_ring_open_buffer guard_ring_missing nwell_removed_bias pin_label_moved}
test delivered-patch-1.0 {every patch of this file says first that it is a deliberate test bug, before its diff} -body {
    set bad {}
    foreach p $own {
        set text [slurp [patch_file $p]]
        set head [string range $text 0 [string first "\n--- " $text]]
        if {![string match "DELIBERATE TEST BUG*" $text] || [string first "\n--- " $text] < 0} { lappend bad $p }
    }
    set bad
} -result {}

test delivered-patch-1.1 {every GDS damage script says first that it is a deliberate test bug} -body {
    set bad {}
    foreach f [lsort [glob -directory $damage *.py]] {
        set first [lindex [split [slurp $f] \n] 0]
        if {![string match "# DELIBERATE TEST BUG*" $first]} { lappend bad [file tail $f] }
    }
    list [llength [glob -directory $damage *.py]] $bad
} -result {5 {}}

test delivered-patch-1.2 {every damage script run on a GDS holding only an empty top cell (nothing it could damage) exits non-zero and writes nothing} -body {
    set in [file join [tempdir sledtaps-gds] empty.gds]
    # a GDS with one empty cell of the top cell's name, written by KLayout
    set py [write [file join [tempdir sledtaps-py] mk.py] "import pya\nly = pya.Layout()\nly.dbu = 0.001\nly.create_cell('sledtaps_line8')\nly.write(out_path)\n"]
    exec [lindex [auto_execok klayout] 0] -b -r $py -rd out_path=$in < /dev/null 2>@1
    set bad {}
    foreach f [lsort [glob -directory $damage *.py]] {
        set out [file join [tempdir sledtaps-gds] out.gds]
        set failed [catch {exec [lindex [auto_execok klayout] 0] -b -r $f -rd input=$in -rd output=$out < /dev/null 2>@1}]
        if {!$failed || [file exists $out]} { lappend bad [file tail $f] }
    }
    set bad
} -result {}

}

::sledtaps::testlib::cleanup
cleanupTests
