# Tests of the layout sign-off (signoff/signoff.tcl) against the rules of the *sled-taps statement
# of work* (CI rules): CI plants faults in a copy (a spacing cut, a device's W or L just past the
# LVS setup's tolerance, two ports swapped in a subcircuit line, a net opened and two nets
# shorted in the layout, the duty cell's label vlp moved onto another wire, a schematic with one
# transistor more or fewer) and fails unless the sign-off catches them; every gate has a case just
# past its limit and a passing twin just inside; a check that can't run (a missing tool, file
# or report section, an unparsed line) fails, never passes or reads as zero.
#
# Run from the repository root: tclsh tests/all.tcl -file signoff.test
# Each planted fault is a patch in tests/patches/ applied to a copy (of the source tree, or of
# a built line's schematic netlist), or a script of tests/cases/gds_damage/ run on a copy of a
# built line's GDS, in the system's temporary directory; nothing here writes
# into the repository. Lines are built with compiler/compile.tcl and signed off with the
# repository's signoff/signoff.tcl, each as its own process. Parser inputs: reports and small
# netlists written for this project in tests/cases/signoff/ (netgen runs on some of them at
# test time), reports taken from tool runs in tests/fixtures/signoff/ (each folder's README says
# what each file is).

package require tcltest 2
namespace import -force ::tcltest::*
configure {*}$argv

namespace eval ::sledtaps::signoff_test {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable cases [file join $here cases signoff]
    variable fixtures [file join $here fixtures signoff]
    # cached builds and step results, so that each copy is built and each step run once
    variable lines [dict create]
    variable results [dict create]
}
source [file join $::sledtaps::signoff_test::here lib copy.tcl]
source [file join $::sledtaps::signoff_test::root signoff signoff.tcl]

namespace eval ::sledtaps::signoff_test {
    namespace path ::sledtaps::testlib
}

# ---------------------------------------------------------------- helpers

# Path of a case written for this project or of a fixture. Argument: file name.
proc ::sledtaps::signoff_test::case {name} { variable cases; file join $cases $name }
proc ::sledtaps::signoff_test::fixture {name} { variable fixtures; file join $fixtures $name }

# The untouched line of 8 stages, built once from the repository. Result: its folder.
proc ::sledtaps::signoff_test::base {} {
    variable lines
    if {![dict exists $lines base]} {
        dict set lines base [build "" 8 [file join [tempdir sledtaps-base] sledtaps_line8]]
    }
    dict get $lines base
}

# A line of 8 stages built from a copy of the source tree with a planted-fault patch applied.
# Argument: patch name. Result: the built folder. Fails if the patch does not apply.
proc ::sledtaps::signoff_test::patched_tree_line {name} {
    variable lines
    if {![dict exists $lines tree-$name]} {
        set tree [copy_tree]
        apply_patch $name $tree
        dict set lines tree-$name [build $tree 8 [file join [tempdir sledtaps-line] sledtaps_line8]]
    }
    dict get $lines tree-$name
}

# A copy of the untouched line with a planted-fault patch applied to its built schematic
# netlist (the layout as built). Argument: patch name. Result: the copy's folder.
proc ::sledtaps::signoff_test::patched_netlist_line {name} {
    variable lines
    if {![dict exists $lines netlist-$name]} {
        set d [copy_design [base]]
        apply_patch $name $d
        dict set lines netlist-$name $d
    }
    dict get $lines netlist-$name
}

# Run a sign-off step once on a design folder of 8 stages (cached by key and step).
# Result: list {exit-status output}.
proc ::sledtaps::signoff_test::result {key design step} {
    variable results
    if {![dict exists $results $key/$step]} {
        dict set results $key/$step [step "" $step $design 8]
    }
    dict get $results $key/$step
}

# The categories of the items of a KLayout report database, sorted, each once.
proc ::sledtaps::signoff_test::lyrdb_categories {path} {
    set text [slurp $path]
    if {![regexp {<items>(.*)</items>} $text -> items]} { return {} }
    set out {}
    foreach {- c} [regexp -all -inline {<category>'?([^<']*)'?</category>} $items] { lappend out $c }
    lsort -unique $out
}

# Fail unless none of the folders holds an executable of one of the tools: the check that a
# PATH made of those folders really leaves the tools out.
proc ::sledtaps::signoff_test::absent {tools dirs} {
    foreach d $dirs {
        foreach t $tools {
            if {[file executable [file join $d $t]]} { error "$d/$t exists: a PATH with $d does not leave $t out" }
        }
    }
    join $dirs :
}

# The untouched line of 4 stages, built once from the repository. Result: its folder.
proc ::sledtaps::signoff_test::line4 {} {
    variable lines
    if {![dict exists $lines line4]} {
        dict set lines line4 [build "" 4 [file join [tempdir sledtaps-line4] sledtaps_line4]]
    }
    dict get $lines line4
}

# A copy of the untouched line, for damaging. Result: its folder.
proc ::sledtaps::signoff_test::damaged {} { copy_design [base] }

# A copy of the untouched line whose GDS alone is damaged by tests/cases/gds_damage/<name>.py
# (made once). Argument: script name. Result: the copy's folder.
proc ::sledtaps::signoff_test::gds_damaged {name} {
    variable lines
    if {![dict exists $lines gds-$name]} {
        dict set lines gds-$name [damage_gds $name [copy_design [base]] sledtaps_line8]
    }
    dict get $lines gds-$name
}

# A copy of the untouched line whose schematic netlist is changed by a script (its text in
# variable text), made once per key. Arguments: key, script. Result: the copy's folder. Fails
# when the script leaves the netlist unchanged.
proc ::sledtaps::signoff_test::schematic_changed {key script} {
    variable lines
    if {![dict exists $lines sch-$key]} {
        set d [copy_design [base]]
        set path [file join $d sledtaps_line8.spice]
        set text [slurp $path]
        set was $text
        eval $script
        if {$text eq $was} { error "schematic change $key changed nothing" }
        write $path $text
        dict set lines sch-$key $d
    }
    dict get $lines sch-$key
}

# The value of a step's one figure in its figures file, or 'none' without the file. Arguments:
# design folder, step, figure name.
proc ::sledtaps::signoff_test::figure {design step name} {
    set fig [file join $design signoff $step.fig]
    if {![file exists $fig]} { return none }
    if {![regexp -line "^$name - - (\\S+)\$" [slurp $fig] -> value]} { return garbled }
    return $value
}

# netgen's LVS (the step's own run_netgen, with the kit's setup) on a layout of the netgen cases
# (tests/cases/signoff/netgen/layout_<name>.spice) against their schematic, cell top; run once.
# Result: the report's path.
proc ::sledtaps::signoff_test::netgen_case {name} {
    variable netgen_reports
    if {![info exists netgen_reports($name)]} {
        set dir [tempdir sledtaps-netgen]
        set report [file join $dir lvs.out]
        ::sledtaps::signoff::run_netgen [case netgen/layout_$name.spice] top \
            [case netgen/schematic.spice] top $report [file join $dir netgen.txt]
        set netgen_reports($name) $report
    }
    set netgen_reports($name)
}

# Write a copy of a file with a change made by a script (the file's text in variable text) into
# a temporary folder. Arguments: source path, script. Result: the new path.
proc ::sledtaps::signoff_test::variant {path script} {
    set text [slurp $path]
    eval $script
    write [file join [tempdir sledtaps-variant] [file tail $path]] $text
}

namespace eval ::sledtaps::signoff_test {

# ---------------------------------------------------------------- the untouched line

test signoff-clean-line8-drc {the untouched line of 8: Magic drc(full) passes with 0 error tiles} -body {
    lassign [result base [base] drc] status out
    list $status [dict get [::sledtaps::signoff::parse_magic_drc [file join [base] signoff drc_magic.txt]] count]
} -result {0 0}

test signoff-clean-line8-klayout {the untouched line of 8: the kit's KLayout deck passes with 0 items} -body {
    lassign [result base [base] klayout] status out
    list $status [::sledtaps::signoff::parse_lyrdb [file join [base] signoff drc_klayout.lyrdb]]
} -result {0 0}

test signoff-clean-line8-lvs {the untouched line of 8: netgen LVS is clean} -body {
    lassign [result base [base] lvs] status out
    list $status [dict get [::sledtaps::signoff::parse_lvs [file join [base] signoff lvs.out]] clean]
} -result {0 1}

test signoff-clean-line8-lvs-vlp {the untouched line of 8: the LVS step finds the net vlp as the benches do, on the schematic's vlp (the passing twin of signoff-fault-vlp_label_moved-lvs)} -body {
    lassign [result base [base] lvs] status out
    regexp -line -inline {^  net vlp .*$} $out
} -result {{  net vlp (duty loop state), found by name as the benches find it: xduty.vlp connects to cap_mim_m3_1 c0, nfet_01v8 g, res_xhigh_po_0p35 r0|r1, as the schematic's xduty.vlp: passes}}

# ---------------------------------------------------------------- planted DRC fault: metal1 spacing

# drc_met1_spacing_013: a floating metal1 rectangle 0.13 um below the vdd rail (the kit's
# metal1 spacing is 0.14 um). Both DRCs must fail the copy, each on metal1 spacing alone.
test signoff-fault-drc_met1_spacing_013-magic {metal1 0.13 um from the vdd rail: Magic drc(full) fails, on met1.2 only} -body {
    set d [patched_tree_line drc_met1_spacing_013]
    lassign [result 013 $d drc] status out
    list $status [dict get [::sledtaps::signoff::parse_magic_drc [file join $d signoff drc_magic.txt]] rules]
} -result {1 {{Metal1 spacing < 0.14 (met1.2)}}}

test signoff-fault-drc_met1_spacing_013-klayout {metal1 0.13 um from the vdd rail: the KLayout deck fails, on m1.2 only} -body {
    set d [patched_tree_line drc_met1_spacing_013]
    lassign [result 013 $d klayout] status out
    list $status [lyrdb_categories [file join $d signoff drc_klayout.lyrdb]]
} -result {1 m1.2}

# The passing twin drc_met1_spacing_014: the same rectangle 0.14 um below the rail passes both.
test signoff-twin-drc_met1_spacing_014-magic {metal1 0.14 um from the vdd rail (the rule itself): Magic drc(full) passes} -body {
    set d [patched_tree_line drc_met1_spacing_014]
    lassign [result 014 $d drc] status out
    list $status [dict get [::sledtaps::signoff::parse_magic_drc [file join $d signoff drc_magic.txt]] count]
} -result {0 0}

test signoff-twin-drc_met1_spacing_014-klayout {metal1 0.14 um from the vdd rail (the rule itself): the KLayout deck passes} -body {
    set d [patched_tree_line drc_met1_spacing_014]
    lassign [result 014 $d klayout] status out
    list $status [::sledtaps::signoff::parse_lyrdb [file join $d signoff drc_klayout.lyrdb]]
} -result {0 0}

# ---------------------------------------------------------------- planted LVS faults in the schematic netlist

# Each patch changes only the built schematic netlist of a copy; the layout is the untouched
# one, so LVS alone must fail: the copy's Magic DRC still passes. The kit's netgen setup allows
# a relative difference 2|a-b|/(a+b) of 0.01 in W and L: x1.011 and x0.989 are just past it on
# each side, x1.009 and x0.991 just inside. The same tolerance holds for the MiM capacitor's W
# and L and a poly resistor's L (the lvs_mim_* and lvs_res_* patches show that the kit's setup
# compares them); the resistor patched is XR2, which no series merge joins to another resistor
# (netgen adds the lengths of XR1A and XR1B, in series through r1m, and compares the sum).
# Fields: patch, what it plants, whether LVS must fail (1) or pass (0, a passing twin).
variable netlist_faults {
    lvs_w_1011              {XMPS w 5 -> 5.055 (x1.011, just past the 1% tolerance)}       1
    lvs_w_1009              {XMPS w 5 -> 5.045 (x1.009, just inside the 1% tolerance)}     0
    lvs_l_1011              {XMNS l 2 -> 2.022 (x1.011, just past the 1% tolerance)}       1
    lvs_l_1009              {XMNS l 2 -> 2.018 (x1.009, just inside the 1% tolerance)}     0
    lvs_w_0989              {XMPS w 5 -> 4.945 (x0.989, just past the 1% tolerance below)} 1
    lvs_w_0991              {XMPS w 5 -> 4.955 (x0.991, just inside the 1% tolerance below)} 0
    lvs_l_0989              {XMNS l 2 -> 1.978 (x0.989, just past the 1% tolerance below)} 1
    lvs_l_0991              {XMNS l 2 -> 1.982 (x0.991, just inside the 1% tolerance below)} 0
    lvs_stage_ports_swapped {vp and vn swapped in the .subckt sledtaps_stage line}         1
    lvs_mim_w_1011          {duty XC1 w 22 -> 22.242 (x1.011, just past the 1% tolerance)} 1
    lvs_mim_w_1009          {duty XC1 w 22 -> 22.198 (x1.009, just inside the 1% tolerance)} 0
    lvs_res_l_1011          {duty XR2 l 68 -> 68.748 (x1.011 of the schematic, 1.1% from the layout's 67.99)} 1
    lvs_res_l_1009          {duty XR2 l 68 -> 68.612 (x1.009 of the schematic, 0.9% from the layout's 67.99)} 0
}
foreach {name what fails} $netlist_faults {
    set kind [expr {$fails ? "fault" : "twin"}]
    test signoff-$kind-$name-lvs "$what: LVS [expr {$fails ? {fails (exit 1, NOT clean)} : {passes (exit 0, clean)}}]" -body {
        set d [patched_netlist_line $name]
        lassign [result $name $d lvs] status out
        list $status [string match "*-> NOT clean*" $out] [string match "*-> clean*" $out]
    } -result [expr {$fails ? {1 1 0} : {0 0 1}}]
    if {$fails} {
        test signoff-fault-$name-drc "$what: the layout is untouched, so Magic drc(full) of the copy passes" -body {
            set d [patched_netlist_line $name]
            lassign [result $name $d drc] status out
            list $status [dict get [::sledtaps::signoff::parse_magic_drc [file join $d signoff drc_magic.txt]] count]
        } -result {0 0}
    }
}

# ---------------------------------------------------------------- planted LVS faults in the layout

test signoff-fault-lvs_net_open-lvs {the metal1 jog of the starved node sp removed from the stage: LVS fails} -body {
    set d [patched_tree_line lvs_net_open]
    lassign [result open $d lvs] status out
    list $status [string match "*-> NOT clean*" $out]
} -result {1 1}

test signoff-fault-lvs_nets_shorted-lvs {a metal2 rectangle joining tap1 and the vp strap: LVS fails} -body {
    set d [patched_tree_line lvs_nets_shorted]
    lassign [result short $d lvs] status out
    list $status [string match "*-> NOT clean*" $out]
} -result {1 1}

# The duty cell's label vlp moved, in the GDS only, onto the vref track
# (tests/cases/gds_damage/vlp_label_moved.py): netgen still matches every cell; the step's
# named-net check must fail it, naming vlp, with lvs_clean 0.
test signoff-fault-vlp_label_moved-lvs {the label vlp moved onto the vref track: netgen matches, the LVS step fails (exit 1, lvs_clean 0), naming vlp and the terminals of both nets} -body {
    set d [gds_damaged vlp_label_moved]
    lassign [result vlp_moved $d lvs] status out
    list $status [figure $d lvs lvs_clean] [string match "*: Circuits match uniquely. -> NOT clean*" $out] \
        [regexp -line -inline {^  net vlp .*$} $out]
} -result {1 0 1 {{  net vlp (duty loop state), found by name as the benches find it: xduty.vlp connects to nfet_01v8 g, res_xhigh_po_0p35 r0|r1, res_xhigh_po_0p35 r0|r1; the schematic's xduty.vlp connects to cap_mim_m3_1 c0, nfet_01v8 g, res_xhigh_po_0p35 r0|r1: the name vlp is on another net: fails}}}

# ---------------------------------------------------------------- planted guard fault in the layout

# The buffer nfet's guard ring drawn under nsdm instead of psdm, in the GDS only
# (tests/cases/gds_damage/ring_implant_swapped.py): still closed and tied to vss by metal, but
# no p-tap. The guard step must say so itself for each of the 10 buffer nfets. The untouched
# line is the passing twin (signoff-input-no-mag-guard).
test signoff-fault-ring_implant_swapped-guard {the buffer nfet's ring under nsdm: the guard step fails (exit 1, 10 devices), each line naming the wrong ring's kind} -body {
    set d [gds_damaged ring_implant_swapped]
    lassign [result ring_implant $d guard] status out
    set lines [regexp -all -line -inline {^  \S+ at .*$} $out]
    set other [lsearch -all -inline -not -glob $lines {  nfet at * in sledtaps_buffer\[*\] (*): well substrate, ring wrong (loop nsdm_substrate), tie tied}]
    list $status [figure $d guard devices_without_guard_ring] [llength $lines] $other
} -result {1 10 10 {}}

# ---------------------------------------------------------------- the patches themselves

variable own_patches {drc_met1_spacing_013 drc_met1_spacing_014 lvs_w_1011 lvs_w_1009 lvs_l_1011
    lvs_l_1009 lvs_w_0989 lvs_w_0991 lvs_l_0989 lvs_l_0991 lvs_stage_ports_swapped lvs_net_open
    lvs_nets_shorted lvs_mim_w_1011 lvs_mim_w_1009 lvs_res_l_1011 lvs_res_l_1009}

test signoff-patch-1.0 {every planted-fault patch says first that it is a deliberate test bug, before its diff} -body {
    set bad {}
    foreach p $own_patches {
        set text [slurp [patch_file $p]]
        set head [string range $text 0 [string first "\n--- " $text]]
        if {![string match "DELIBERATE TEST BUG*" $text] || [string first "\n--- " $text] < 0
            || [string first "deliberate test bug" [string tolower $head]] < 0} { lappend bad $p }
    }
    set bad
} -result {}

test signoff-patch-1.1 {a patch whose file is missing raises an error (the test that uses it fails, never skips)} -body {
    list [catch {apply_patch lvs_w_1011 [tempdir]} msg] [string match "*does not exist*" $msg]
} -result {1 1}

test signoff-patch-1.2 {a patch applied twice raises an error the second time} -body {
    set d [copy_design [base]]
    apply_patch lvs_w_1011 $d
    list [catch {apply_patch lvs_w_1011 $d} msg] [string match "*did not apply*" $msg]
} -result {1 1}

test signoff-patch-1.3 {a patch whose context does not match raises an error (no fuzz): lvs_w_1011 after lvs_w_1009} -body {
    set d [copy_design [base]]
    apply_patch lvs_w_1009 $d
    list [catch {apply_patch lvs_w_1011 $d} msg] [string match "*did not apply*" $msg]
} -result {1 1}

test signoff-patch-1.4 {the built schematic netlist is the same from build to build (the netlist patches' context is stable)} -body {
    set again [build "" 8 [file join [tempdir sledtaps-again] sledtaps_line8]]
    expr {[slurp [file join [base] sledtaps_line8.spice]] eq [slurp [file join $again sledtaps_line8.spice]]}
} -result 1

# ---------------------------------------------------------------- damaged or missing inputs of the steps

# Every step judges the delivered GDS (issue "Sign-off holes"): the .mag files are the
# compiler's intermediates. All .mag files removed: every step still runs on the GDS and passes.
variable all_steps {drc klayout lvs pex guard joined}
foreach s $all_steps {
    test signoff-input-no-mag-$s "every .mag file removed: step $s judges the GDS and passes (exit 0)" -body {
        set d [damaged]
        file delete -force [file join $d mag]
        lindex [step "" $s $d 8] 0
    } -result 0
}

# The GDS removed, empty, cut in half, or not holding the top cell: every step exits 1 and
# leaves no figures file (never a pass, a zero or a figure of an earlier run).
foreach s $all_steps {
    test signoff-input-no-gds-$s "the GDS removed: step $s exits 1, naming it, and leaves no $s.fig" -body {
        set d [damaged]
        file delete [file join $d sledtaps_line8.gds]
        lassign [step "" $s $d 8] status out
        list $status [string match "*missing GDS*sledtaps_line8.gds*" $out] [file exists [file join $d signoff $s.fig]]
    } -result {1 1 0}

    test signoff-input-empty-gds-$s "an empty GDS: step $s exits 1, never passes" -body {
        set d [damaged]
        write [file join $d sledtaps_line8.gds] ""
        lassign [step "" $s $d 8] status out
        list $status [file exists [file join $d signoff $s.fig]]
    } -result {1 0}

    test signoff-input-half-gds-$s "the GDS cut at half its length: step $s exits 1, never passes" -body {
        set d [damaged]
        set g [file join $d sledtaps_line8.gds]
        set fh [open $g rb]; set bin [read $fh]; close $fh
        set fh [open $g wb]; puts -nonewline $fh [string range $bin 0 [expr {[string length $bin] / 2}]]; close $fh
        lassign [step "" $s $d 8] status out
        list $status [file exists [file join $d signoff $s.fig]]
    } -result {1 0}

    test signoff-input-other-top-$s "a GDS of another size (the line of 4 under the name of the line of 8): step $s exits 1" -body {
        set d [damaged]
        file copy -force [file join [line4] sledtaps_line4.gds] [file join $d sledtaps_line8.gds]
        lindex [step "" $s $d 8] 0
    } -result 1
}

# A step that fails after a good run leaves no figures file behind: its figures are deleted
# before it runs.
foreach s $all_steps {
    test signoff-stale-$s "step $s passes, then the GDS is cut in half and step $s runs again: exit 1 and no $s.fig left" -body {
        set d [damaged]
        lassign [step "" $s $d 8] first
        set had [file exists [file join $d signoff $s.fig]]
        set g [file join $d sledtaps_line8.gds]
        set fh [open $g rb]; set bin [read $fh]; close $fh
        set fh [open $g wb]; puts -nonewline $fh [string range $bin 0 [expr {[string length $bin] / 2}]]; close $fh
        lassign [step "" $s $d 8] status out
        list $first $had $status [file exists [file join $d signoff $s.fig]]
    } -result {0 1 1 0}
}

test signoff-input-empty-netlist {an empty schematic netlist: the LVS step exits 1, naming the empty file} -body {
    set d [damaged]
    write [file join $d sledtaps_line8.spice] ""
    lassign [step "" lvs $d 8] status out
    list $status [string match "*empty file*sledtaps_line8.spice*" $out]
} -result {1 1}

test signoff-input-no-netlist {the schematic netlist removed: the LVS step exits 1, naming the missing file} -body {
    set d [damaged]
    file delete [file join $d sledtaps_line8.spice]
    lassign [step "" lvs $d 8] status out
    list $status [string match "*missing file*sledtaps_line8.spice*" $out]
} -result {1 1}

# The PEX and guard steps compare with the schematic: without it they exit 1, naming it, before
# Magic or KLayout runs, and leave no figures file.
foreach s {pex guard} {
    test signoff-input-no-netlist-$s "the schematic netlist removed: step $s exits 1, naming the missing file, no $s.fig" -body {
        set d [damaged]
        file delete [file join $d sledtaps_line8.spice]
        lassign [step "" $s $d 8] status out
        list $status [string match "*missing file*sledtaps_line8.spice*" $out] [file exists [file join $d signoff $s.fig]]
    } -result {1 1 0}
}

# The device counts against the schematic: a schematic with one nfet more (XMNT of the duty cell
# copied as XMNTX) or one fewer (XMNT removed) than the untouched layout. The PEX step fails with
# pex_device_mismatch 1; the guard step refuses to judge (exit 1, no figures), naming both
# counts. The untouched line is the passing twin (signoff-input-no-mag-pex, -guard).
variable count_changes {
    one_more  {regsub -line {^XMNT( .*)$} $text "XMNT\\1\nXMNTX\\1" text} 68
    one_fewer {regsub -line {^XMNT .*\n} $text {} text} 66
}
foreach {key change fets} $count_changes {
    test signoff-pex-count-$key "the schematic with $fets transistors, the layout 67: the PEX step fails, pex_device_mismatch 1" -body {
        set d [schematic_changed $key $change]
        lassign [result sch-$key $d pex] status out
        list $status [figure $d pex pex_device_mismatch] [string match "*67 transistors in*the schematic has $fets;*" $out]
    } -result {1 1 1}

    test signoff-guard-count-$key "the schematic with $fets transistors, the layout 67: the guard step refuses (exit 1, no guard.fig), naming both counts" -body {
        set d [schematic_changed $key $change]
        lassign [result sch-$key $d guard] status out
        list $status [file exists [file join $d signoff guard.fig]] \
            [string match "*found 67 transistors in sledtaps_line8.gds, the schematic has $fets*" $out]
    } -result {1 0 1}
}

test signoff-input-netlist-without-top {a schematic netlist without the line's subcircuit: the LVS step exits 1} -body {
    set d [damaged]
    set text [slurp [file join $d sledtaps_line8.spice]]
    set at [string first ".subckt sledtaps_line8 " $text]
    write [file join $d sledtaps_line8.spice] [string range $text 0 [expr {$at - 1}]]
    lindex [step "" lvs $d 8] 0
} -result 1

# Missing tools. magic and netgen: PATH=/usr/bin:/bin, after checking that those folders hold
# neither. KLayout: PATH is a folder holding only a link to sha256sum (which every step uses to
# name the build it judges), since a klayout may be installed in /usr/bin (one is on the
# machine where these tests were first run), and then /usr/bin:/bin would not leave it out.
foreach s {drc lvs pex} {
    test signoff-input-no-magic-$s "magic not on PATH (PATH=/usr/bin:/bin): step $s exits 1, naming magic" -body {
        set path [absent {magic netgen} {/usr/bin /bin}]
        lassign [step "" $s [damaged] 8 -env [dict create PATH $path]] status out
        list $status [string match "*magic is not on PATH*" $out]
    } -result {1 1}
}

# A folder holding only a link to sha256sum, for a PATH without klayout. Result: the PATH.
proc ::sledtaps::signoff_test::sha_only_path {} {
    set bin [tempdir sledtaps-bin]
    set sha [auto_execok sha256sum]
    if {$sha eq ""} { error "sha256sum is not on this PATH: cannot make the folder" }
    file link -symbolic [file join $bin sha256sum] [lindex $sha 0]
    absent klayout [list $bin]
}

# Without the tool each step must exit 1 (never pass), and its message should name the tool
# rather than only a report the tool never wrote.
foreach s {klayout guard joined} {
    test signoff-input-no-klayout-$s "klayout not on PATH (PATH a folder with sha256sum only): step $s exits 1, naming klayout, no $s.fig" -body {
        set d [damaged]
        lassign [step "" $s $d 8 -env [dict create PATH [sha_only_path]]] status out
        list $status [string match "*klayout is not on PATH*" $out] [file exists [file join $d signoff $s.fig]]
    } -result {1 1 0}
}

test signoff-input-no-sha256sum {sha256sum not on PATH (an empty folder): a step cannot name the build it judges and exits 1} -body {
    set path [absent sha256sum [list [tempdir sledtaps-emptypath]]]
    lassign [step "" lvs [damaged] 8 -env [dict create PATH $path]] status out
    list $status [string match "*sha256sum is not on PATH*" $out]
} -result {1 1}

# A folder holding only a link to magic, for a PATH without netgen. Result: the PATH.
proc ::sledtaps::signoff_test::magic_only_path {} {
    set bin [tempdir sledtaps-bin]
    set magic [auto_execok magic]
    if {$magic eq ""} { error "magic is not on this PATH: cannot make the folder" }
    file link -symbolic [file join $bin magic] [lindex $magic 0]
    absent netgen [list $bin /usr/bin /bin]
}

test signoff-input-no-netgen {netgen not on PATH (only magic linked into a folder, then /usr/bin:/bin): the LVS step exits 1} -body {
    lassign [step "" lvs [damaged] 8 -env [dict create PATH [magic_only_path]]] status out
    list $status [string match "*-> clean*" $out]
} -result {1 0}

test signoff-input-no-netgen-named {netgen not on PATH (only magic linked into a folder, then /usr/bin:/bin): the LVS step's message names netgen} -body {
    lassign [step "" lvs [damaged] 8 -env [dict create PATH [magic_only_path]]] status out
    list $status [string match "*netgen is not on PATH*" $out]
} -result {1 1}

test signoff-input-unknown-step {an unknown step exits 1} -body {
    lassign [step "" lvss [damaged] 8] status out
    list $status [string match "*unknown step 'lvss'*" $out]
} -result {1 1}

test signoff-input-unknown-option {an unknown option (-sise) exits 1 naming it, never goes on with size 8} -body {
    lassign [run [file join $::sledtaps::testlib::root signoff signoff.tcl] -design [damaged] -sise 4 -step drc] status out
    list $status [string match "*unknown option '-sise'*" $out]
} -result {1 1}

# ---------------------------------------------------------------- LVS report parser

# Reports written for this project: file, clean verdict expected.
variable lvs_cases {
    lvs_clean.txt                       1
    lvs_match_then_property_errors.txt  0
    lvs_do_not_match.txt                0
    lvs_port_errors.txt                 0
    lvs_pin_matching_failed.txt         0
    lvs_symmetries.txt                  0
    lvs_two_finals_last_fails.txt       0
    lvs_two_finals_last_clean.txt       1
}
foreach {name clean} $lvs_cases {
    test signoff-parse-lvs-$name "parse_lvs on the written case $name: clean $clean" -body {
        dict get [::sledtaps::signoff::parse_lvs [case $name]] clean
    } -result $clean
}

test signoff-parse-lvs-last-final {parse_lvs reports the text of the last Final result, in both orders} -body {
    list [dict get [::sledtaps::signoff::parse_lvs [case lvs_two_finals_last_fails.txt]] final] \
         [dict get [::sledtaps::signoff::parse_lvs [case lvs_two_finals_last_clean.txt]] final]
} -result {{Netlists do not match.} {Circuits match uniquely.}}

foreach name {lvs_no_final.txt lvs_empty.txt} {
    test signoff-parse-lvs-$name "parse_lvs on $name raises an error, never a verdict" -body {
        catch {::sledtaps::signoff::parse_lvs [case $name]}
    } -result 1
}

test signoff-parse-lvs-missing {parse_lvs on a missing report raises an error} -body {
    catch {::sledtaps::signoff::parse_lvs [file join [tempdir] lvs.out]}
} -result 1

# Real netgen reports (tests/fixtures/signoff): file, clean verdict expected, final line.
variable lvs_fixtures {
    lvs_clean_line4.out          1 {Circuits match uniquely.}
    lvs_w_past_line4.out         0 {Circuits match uniquely.}
    lvs_ports_swapped_line4.out  0 {Top level cell failed pin matching.}
    lvs_net_open_line4.out       0 {Netlists do not match.}
}
foreach {name clean final} $lvs_fixtures {
    test signoff-parse-lvs-fixture-$name "parse_lvs on the netgen report $name: clean $clean, final '$final'" -body {
        set r [::sledtaps::signoff::parse_lvs [fixture $name]]
        list [dict get $r clean] [dict get $r final]
    } -result [list $clean $final]
}

test signoff-parse-lvs-fixture-truncated {the clean netgen report cut just before 'Final result': parse_lvs raises an error} -body {
    set p [variant [fixture lvs_clean_line4.out] {
        set text [string range $text 0 [expr {[string last "Final result:" $text] - 1}]]
    }]
    catch {::sledtaps::signoff::parse_lvs $p}
} -result 1

# One rule for every comparison in a netgen report (parse_lvs): a comparison that is not clean
# (port errors, pins altered to match, not matching) fails the report unless netgen flattened
# that cell and the flattened comparison matches; the notes say why. netgen runs here (about
# 0.1 s each) on the small netlists of tests/cases/signoff/netgen/ against their schematic.
# Fields: case, clean verdict expected, notes expected.
variable lvs_rule_cases {
    clean              1 {}
    port_error         0 {{pair: 'Netlists match uniquely with port errors.', 'Cell pin lists for pair and pair altered to match.'; not flattened: fails}}
    flattened_match    1 {{pair: 'Netlists do not match.', no 'Cell pin lists' line; netgen flattened it into the cells that instance it and the flattened comparison matches (final result 'Circuits match uniquely.'): passes}}
    flattened_mismatch 0 {{pair: 'Netlists do not match.', no 'Cell pin lists' line; netgen flattened it into the cells that instance it and the flattened comparison does not match: fails} {top, the top cell: 'Netlists do not match.', 'Cell pin lists for top and top altered to match.'; not flattened: fails} {final result 'Top level cell failed pin matching.': fails}}
}
foreach {name clean notes} $lvs_rule_cases {
    test signoff-lvs-rule-$name "netgen on the case $name: parse_lvs gives clean $clean, its notes saying why" -body {
        set r [::sledtaps::signoff::parse_lvs [netgen_case $name]]
        list [dict get $r clean] [dict get $r notes]
    } -result [list $clean $notes]
}

test signoff-lvs-rule-final {the port error case: netgen's final result is 'Circuits match uniquely.' (the line the step scored clean before the rule)} -body {
    dict get [::sledtaps::signoff::parse_lvs [netgen_case port_error]] final
} -result {Circuits match uniquely.}

test signoff-lvs-rule-flatten-line-removed {the flattened-match report without its 'Flattening non-matched subcircuits' line: the cell that did not match fails the report} -body {
    set p [variant [netgen_case flattened_match] {
        regsub -line {^\s*Flattening non-matched subcircuits .*\n} $text {} text
    }]
    dict get [::sledtaps::signoff::parse_lvs $p] clean
} -result 0

test signoff-lvs-rule-unread-section {a comparison whose cells cannot be read (its 'Circuit 1:' line garbled): an error, never a verdict} -body {
    set p [variant [netgen_case clean] {
        regsub -line {^Circuit 1: pair .*$} $text {Circuit one: pair} text
    }]
    catch {::sledtaps::signoff::parse_lvs $p}
} -result 1

test signoff-lvs-rule-no-section {a report with a final result but no comparison in its last run: an error} -body {
    set p [variant [netgen_case clean] {
        set text [string range $text [string last "Final result:" $text] end]
    }]
    list [catch {::sledtaps::signoff::parse_lvs $p} msg] [string match "*no comparison*" $msg]
} -result {1 1}

# ---------------------------------------------------------------- nets the benches find by name

# signoff/named_nets.tcl on the small netlists of tests/cases/signoff/named_nets/ (pure Tcl).
# Fields: layout, schematic, ok expected, the reason's text expected (glob).
variable named_cases {
    layout_ok    schematic 1 {xduty.vlp connects to cap_mim_m3_1 c0, nfet_01v8 g, res_xhigh_po_0p35 r0|r1, as the schematic's xduty.vlp}
    layout_moved schematic 0 {xduty.vlp connects to nfet_01v8 g, res_xhigh_po_0p35 r0|r1, res_xhigh_po_0p35 r0|r1; the schematic's xduty.vlp connects to cap_mim_m3_1 c0, nfet_01v8 g, res_xhigh_po_0p35 r0|r1: the name vlp is on another net}
    layout_none  schematic 0 {the benches would find no single net: duty loop state: no net whose name ends in 'vlp' in top of *}
    layout_two   schematic 0 {the benches would find no single net: duty loop state: 2 nets whose names end in 'vlp' in top of * (xdut.xduty.vlp, xdut.xduty.vref_vlp); want one}
}
foreach {lay sch ok why} $named_cases {
    test signoff-named-$lay "the named-net check on $lay against $sch: ok $ok, naming vlp" -body {
        set r [::sledtaps::named_nets::check [case named_nets/$lay.spice] [case named_nets/$sch.spice] top]
        list [llength $r] [dict get [lindex $r 0] name] [dict get [lindex $r 0] ok] [string match $why [dict get [lindex $r 0] why]]
    } -result [list 1 vlp $ok 1]
}

test signoff-named-twins {a schematic where another net has vlp's device terminals: the check cannot judge (an error naming both)} -body {
    list [catch {::sledtaps::named_nets::check [case named_nets/layout_ok.spice] [case named_nets/schematic_twins.spice] top} msg] \
        [string match "*xduty.vlp*same device terminals as xduty.other*" $msg]
} -result {1 1}

test signoff-named-no-schematic-net {the schematic with its net vlp renamed: the check cannot judge (an error), never a pass} -body {
    set p [variant [case named_nets/schematic.spice] { regsub -all {vlp} $text {vlq} text }]
    catch {::sledtaps::named_nets::check [case named_nets/layout_ok.spice] $p top}
} -result 1

test signoff-named-unknown-element {a layout with a resistor line (R) the check cannot read as a kit device: an error naming it} -body {
    set p [variant [case named_nets/layout_ok.spice] { regsub {XMN1 } $text "R9 vlp vss 100\nXMN1 " text }]
    list [catch {::sledtaps::named_nets::check $p [case named_nets/schematic.spice] top} msg] [string match "*R9*" $msg]
} -result {1 1}

test signoff-named-unknown-model {a layout device of a model without a terminal table: an error naming it} -body {
    set p [variant [case named_nets/layout_ok.spice] { regsub {sky130_fd_pr__pfet_01v8 } $text {sky130_fd_pr__pfet_01v8_lvt } text }]
    list [catch {::sledtaps::named_nets::check $p [case named_nets/schematic.spice] top} msg] [string match "*pfet_01v8_lvt*" $msg]
} -result {1 1}

test signoff-named-one-list {the benches and the check read one list of names: each name the check judges is a key of the benches' named_nets, and vlp_node finds the net of named_node vlp} -body {
    set sch [case named_nets/schematic.spice]
    list $::sledtaps::bench::named_nets \
        [lmap m [::sledtaps::named_nets::check [case named_nets/layout_ok.spice] $sch top] {dict get $m name}] \
        [::sledtaps::bench::vlp_node $sch top] [::sledtaps::bench::named_node $sch top vlp]
} -result {{vlp {duty loop state}} vlp xdut.xduty.vlp xdut.xduty.vlp}

# ---------------------------------------------------------------- PEX device counts

# pex_verdict on the small netlists of tests/cases/signoff/pex/: the post-layout netlist with
# one device of a model more or fewer than the schematic (a line of that model copied or
# removed) fails with 1 off; the untouched one passes. Models: the four the line uses.
proc ::sledtaps::signoff_test::pex_case {post schematic} {
    set lay [::sledtaps::signoff::count_devices $post]
    set want [::sledtaps::signoff::schematic_devices $schematic top]
    ::sledtaps::signoff::pex_verdict $lay $want
}

test signoff-pex-verdict-match {the post-layout netlist with the schematic's devices: 0 off, passes} -body {
    pex_case [case pex/post_layout.spice] [case pex/schematic.spice]
} -result {off 0 ok 1}

foreach model {nfet_01v8 pfet_01v8 res_xhigh_po_0p35 cap_mim_m3_1} {
    test signoff-pex-verdict-extra-$model "one $model more in the post-layout netlist: 1 off, fails" -body {
        set p [variant [case pex/post_layout.spice] [string map [list @M@ $model] {
            regexp -line {^X\S+( .*sky130_fd_pr__@M@ .*)$} $text -> rest
            set text [string map [list .ends "XEXTRA$rest\n.ends"] $text]
        }]]
        pex_case $p [case pex/schematic.spice]
    } -result {off 1 ok 0}

    test signoff-pex-verdict-missing-$model "one $model fewer in the post-layout netlist: 1 off, fails" -body {
        set p [variant [case pex/post_layout.spice] [string map [list @M@ $model] {
            regsub -line {^X\S+ .*sky130_fd_pr__@M@ .*\n} $text {} text
        }]]
        pex_case $p [case pex/schematic.spice]
    } -result {off 1 ok 0}
}

test signoff-pex-verdict-no-transistor {no transistor in either netlist (a resistor and a MiM, counts equal): 0 off, fails on the 'more than zero transistors' term} -body {
    pex_case [case pex/post_layout_passive.spice] [case pex/schematic_passive.spice]
} -result {off 0 ok 0}

test signoff-pex-verdict-one-transistor {exactly one transistor in both (the twin of the no-transistor case): 0 off, passes} -body {
    pex_case [case pex/post_layout_one_fet.spice] [case pex/schematic_one_fet.spice]
} -result {off 0 ok 1}

# ---------------------------------------------------------------- Magic DRC report parser

test signoff-parse-drc-clean {parse_magic_drc on drc_clean.txt: count 0, no rule} -body {
    set r [::sledtaps::signoff::parse_magic_drc [case drc_clean.txt]]
    list [dict get $r count] [dict get $r rules] [dict get $r bbox]
} -result {0 {} {0 0 61.88 10.83}}

test signoff-parse-drc-two-rules {parse_magic_drc on drc_two_rules.txt: count 3, both rules} -body {
    set r [::sledtaps::signoff::parse_magic_drc [case drc_two_rules.txt]]
    list [dict get $r count] [dict get $r rules]
} -result {3 {{Metal1 spacing < 0.14 (met1.2)} {Metal2 spacing < 0.14 (met2.2)}}}

foreach name {drc_first_line_changed.txt drc_zero_count_one_rule.txt drc_count_without_rules.txt
              drc_unparsed_line.txt drc_no_bbox.txt drc_garbled_bbox.txt drc_empty.txt} {
    test signoff-parse-drc-$name "parse_magic_drc on $name raises an error, never a count" -body {
        catch {::sledtaps::signoff::parse_magic_drc [case $name]}
    } -result 1
}

test signoff-parse-drc-fixture {parse_magic_drc on the report of the metal1 spacing fault (size 4): 2 tiles, met1.2} -body {
    set r [::sledtaps::signoff::parse_magic_drc [fixture drc_magic_met1_spacing_line4.txt]]
    list [dict get $r count] [dict get $r rules]
} -result {2 {{Metal1 spacing < 0.14 (met1.2)}}}

test signoff-parse-drc-fixture-first-line {that report with its first line changed: an error} -body {
    set p [variant [fixture drc_magic_met1_spacing_line4.txt] {
        regsub {^error_tiles 2} $text {error_tile 2} text
    }]
    catch {::sledtaps::signoff::parse_magic_drc $p}
} -result 1

test signoff-parse-drc-fixture-count-zero {that report with its count set to 0 while a rule is listed: an error, never 0} -body {
    set p [variant [fixture drc_magic_met1_spacing_line4.txt] {
        regsub {^error_tiles 2} $text {error_tiles 0} text
    }]
    catch {::sledtaps::signoff::parse_magic_drc $p}
} -result 1

test signoff-parse-drc-fixture-rules-removed {that report with its rule lines removed: an error, never a count without rules} -body {
    set p [variant [fixture drc_magic_met1_spacing_line4.txt] {
        set text [join [lrange [split $text \n] 0 1] \n]
    }]
    catch {::sledtaps::signoff::parse_magic_drc $p}
} -result 1

# ---------------------------------------------------------------- KLayout report parser

variable lyrdb_cases {
    lyrdb_clean.lyrdb              0
    lyrdb_self_closing_items.lyrdb 0
    lyrdb_two_items.lyrdb          2
}
foreach {name n} $lyrdb_cases {
    test signoff-parse-lyrdb-$name "parse_lyrdb on $name: $n items" -body {
        ::sledtaps::signoff::parse_lyrdb [case $name]
    } -result $n
}

foreach name {lyrdb_truncated.lyrdb lyrdb_no_items.lyrdb lyrdb_empty.lyrdb} {
    test signoff-parse-lyrdb-$name "parse_lyrdb on $name raises an error, never 0 items" -body {
        catch {::sledtaps::signoff::parse_lyrdb [case $name]}
    } -result 1
}

test signoff-parse-lyrdb-fixture {parse_lyrdb on the KLayout report of the metal1 spacing fault (size 4): 1 item, m1.2} -body {
    list [::sledtaps::signoff::parse_lyrdb [fixture klayout_met1_spacing_line4.lyrdb]] \
        [lyrdb_categories [fixture klayout_met1_spacing_line4.lyrdb]]
} -result {1 m1.2}

test signoff-parse-lyrdb-fixture-half {that report cut at half its length: an error} -body {
    set p [variant [fixture klayout_met1_spacing_line4.lyrdb] {
        set text [string range $text 0 [expr {[string length $text] / 2}]]
    }]
    catch {::sledtaps::signoff::parse_lyrdb $p}
} -result 1

test signoff-parse-lyrdb-fixture-in-items {that report cut inside its item: an error, never 0 items} -body {
    set p [variant [fixture klayout_met1_spacing_line4.lyrdb] {
        set text [string range $text 0 [expr {[string first "<values>" $text] - 1}]]
    }]
    catch {::sledtaps::signoff::parse_lyrdb $p}
} -result 1

test signoff-parse-lyrdb-fixture-no-close {that report with only its closing tag removed: an error} -body {
    set p [variant [fixture klayout_met1_spacing_line4.lyrdb] {
        set text [string map {</report-database> {}} $text]
    }]
    catch {::sledtaps::signoff::parse_lyrdb $p}
} -result 1

}

::sledtaps::testlib::cleanup
cleanupTests
