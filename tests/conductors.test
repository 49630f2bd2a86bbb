# Tests of the conductor check: signoff/conductors.py (run in KLayout) and its Tcl side
# signoff/conductors.tcl (run_report, parse_report). The check finds nets joined only through an
# nwell or the substrate (which Magic's extraction, and so LVS, takes for conductors) and judges
# every transistor's guard ring (closed tap loop of its kind, tied by metal to its rail) and
# well, the kinds of devices and taps read from their implants (nsdm, psdm) and nwell.
#
# Run from the repository root: tclsh tests/all.tcl -file conductors.test
# No GDS is committed: the synthetic cases are made at test time by
# tests/cases/conductors/make_cases.py (its first lines say what each case is), the real line is
# built by compiler/compile.tcl, and the two damaged copies of it are made by the KLayout
# snippets below. Everything goes under fresh folders in the system's temporary directory,
# removed at the end; nothing is written into the repository. Each KLayout run takes about 3 s
# (mostly KLayout's start); each report is made once and cached.

package require tcltest 2
namespace import -force ::tcltest::*
configure {*}$argv

namespace eval ::sledtaps::conductors_test {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable maker [file join $here cases conductors make_cases.py]
    variable script [file join $root signoff conductors.py]
    # cached: the cases folder, the built line, reports by key
    variable cases ""
    variable line ""
    variable reports [dict create]
}
source [file join $::sledtaps::conductors_test::here lib copy.tcl]
source [file join $::sledtaps::conductors_test::root signoff conductors.tcl]

namespace eval ::sledtaps::conductors_test {
    namespace path ::sledtaps::testlib
}

# ---------------------------------------------------------------- helpers

# Run KLayout in batch mode with a script and -rd settings. Arguments: script, then name value
# pairs. Result: list {exit-status output}.
proc ::sledtaps::conductors_test::klayout {script args} {
    set cmd [list klayout -b -r $script]
    foreach {k v} $args { lappend cmd -rd $k=$v }
    set status 0
    if {[catch {exec {*}$cmd < /dev/null 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        set status [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "crash"}]
    }
    list $status $out
}

# The folder of synthetic cases, made once by make_cases.py. Result: its path.
proc ::sledtaps::conductors_test::cases {} {
    variable cases
    variable maker
    if {$cases eq ""} {
        set dir [tempdir sledtaps-conductor-cases]
        lassign [klayout $maker outdir $dir] status out
        if {$status != 0 || ![file isfile [file join $dir good.gds]]} { error "make_cases.py failed ($status): $out" }
        set cases $dir
    }
    return $cases
}

# Path of a synthetic case's GDS. Argument: case name.
proc ::sledtaps::conductors_test::case {name} { file join [cases] $name.gds }

# The 8-stage line built once from the repository into a temporary folder. Result: its folder.
proc ::sledtaps::conductors_test::line {} {
    variable line
    if {$line eq ""} { set line [build "" 8 [file join [tempdir sledtaps-conductor-line] sledtaps_line8]] }
    return $line
}

# Run the check once (cached by key) on a GDS and parse its report.
# Arguments: key, gds, top cell. Result: dict {report PATH parsed DICT}.
proc ::sledtaps::conductors_test::report {key gds top} {
    variable reports
    if {![dict exists $reports $key]} {
        set path [::sledtaps::conductors::run_report $gds $top [file join [tempdir sledtaps-conductor-report] $key.txt]]
        dict set reports $key [dict create report $path parsed [::sledtaps::conductors::parse_report $path]]
    }
    dict get $reports $key
}

# The parsed report of a synthetic case. Argument: case name.
proc ::sledtaps::conductors_test::parsed {name} { dict get [report case-$name [case $name] case_top] parsed }

# Lines of a case's report starting with a record name. Arguments: case name, record name.
proc ::sledtaps::conductors_test::lines {name kind} {
    set path [dict get [report case-$name [case $name] case_top] report]
    set out {}
    foreach l [split [slurp $path] \n] { if {[lindex [split $l] 0] eq $kind} { lappend out $l } }
    return $out
}

# The summary line of a case's report.
proc ::sledtaps::conductors_test::summary {name} { lindex [lines $name summary] 0 }

# Run the script directly on an input with a stale report in place. Arguments: gds, top.
# Result: list {exit-status-is-nonzero report-still-exists}.
proc ::sledtaps::conductors_test::refused {gds top} {
    variable script
    set report [file join [tempdir sledtaps-conductor-refused] report.txt]
    write $report "conductors-report 2\nstale\nend\n"
    lassign [klayout $script input $gds top_cell $top report $report] status out
    list [expr {$status ne "0"}] [file exists $report]
}

# Transistors of a subcircuit of a hierarchical SPICE netlist, counted through its subcircuit
# instances (X lines naming sky130_fd_pr__nfet_01v8 or _pfet_01v8, or a subcircuit).
# Arguments: netlist path, subcircuit. Result: the count.
proc ::sledtaps::conductors_test::schematic_fets {path cell} {
    set body [dict create]
    set cur ""
    foreach l [split [slurp $path] \n] {
        set f [regexp -all -inline {\S+} $l]
        if {[string tolower [lindex $f 0]] eq ".subckt"} { set cur [lindex $f 1]; dict set body $cur {}; continue }
        if {[string tolower [lindex $f 0]] eq ".ends"} { set cur ""; continue }
        if {$cur ne "" && [string match -nocase x* [lindex $f 0]]} {
            set model ""
            foreach t $f { if {[string first = $t] < 0} { set model $t } }
            dict lappend body $cur $model
        }
    }
    CountFets $body $cell 0
}
proc ::sledtaps::conductors_test::CountFets {body cell depth} {
    if {![dict exists $body $cell]} { error "no subcircuit $cell" }
    if {$depth > 20} { error "subcircuits nest too deep at $cell" }
    set n 0
    foreach m [dict get $body $cell] {
        if {[regexp {^sky130_fd_pr__[np]fet_01v8$} $m]} { incr n } elseif {[dict exists $body $m]} { incr n [CountFets $body $m [expr {$depth + 1}]] }
    }
    return $n
}

# Write a KLayout snippet to a temporary file and run it with src and dst; fails unless it
# writes dst. Arguments: snippet text, source GDS. Result: the damaged GDS.
proc ::sledtaps::conductors_test::damage {text src} {
    set dir [tempdir sledtaps-conductor-damage]
    set snippet [write [file join $dir damage.py] $text]
    set dst [file join $dir sledtaps_line8.gds]
    lassign [klayout $snippet src $src dst $dst] status out
    if {$status != 0 || ![file isfile $dst]} { error "damage snippet failed ($status): $out" }
    return $dst
}

# A copy of the good case's report with a change made by a script (its text in variable text).
# Arguments: script. Result: the new path.
proc ::sledtaps::conductors_test::variant {script} {
    set text [slurp [dict get [report case-good [case good] case_top] report]]
    eval $script
    write [file join [tempdir sledtaps-conductor-variant] report.txt] $text
}

namespace eval ::sledtaps::conductors_test {

# ---------------------------------------------------------------- synthetic cases

test conductors-1.1 {good: nfet and pfet each in a closed ring tied to its rail; nothing joined} -body {
    list [summary good] {*}[lines good device] [lindex [lines good label] 0] [lindex [lines good label] 1]
} -result [list {summary joined 0 split_pins 0 unlabelled 0 devices 2 bad_devices 0} \
    {device 1 nfet 2.000 2.500 inst case_leaf[0] cell nfet_closed_0 well substrate ring closed tie tied net n1 loop ptap} \
    {device 2 pfet 5.000 7.000 inst case_leaf[0] cell pfet_tie_top well nwell ring closed tie tied net n2 loop ntap} \
    {label vdd 68/5 0.250 9.750 net n2} {label vss 68/5 0.250 0.250 net n1}]

test conductors-1.2 {nfet ring without its right side: open (still tied), the pfet passes} -body {
    list [summary nfet_open] {*}[lines nfet_open device] [llength [lines nfet_open joined]]
} -result [list {summary joined 0 split_pins 0 unlabelled 0 devices 2 bad_devices 1} \
    {device 1 nfet 2.000 2.500 inst case_leaf[0] cell nfet_open_right_0 well substrate ring open tie tied net n1 loop -} \
    {device 2 pfet 5.000 7.000 inst case_leaf[0] cell pfet_tie_top well nwell ring closed tie tied net n2 loop ntap} 0]

test conductors-1.3 {nfet ring's metal tie removed: untied, and its ring is joined to vss through the substrate} -body {
    list [summary nfet_untied] [lindex [lines nfet_untied device] 0] {*}[lines nfet_untied joined]
} -result [list {summary joined 1 split_pins 0 unlabelled 0 devices 2 bad_devices 1} \
    {device 1 nfet 2.000 2.500 inst case_leaf[0] cell nfet_untied_0 well substrate ring closed tie untied net n3 loop ptap} \
    {joined g1 pieces 2 pins vss at 6.000,0.250;2.000,1.385 nets n1,n3}]

test conductors-1.4 {pfet ring tied to vss instead of vdd: untied, and vdd and vss joined through the nwell} -body {
    list [summary pfet_wrong_rail] {*}[lines pfet_wrong_rail device] {*}[lines pfet_wrong_rail joined]
} -result [list {summary joined 1 split_pins 0 unlabelled 0 devices 2 bad_devices 1} \
    {device 1 nfet 2.000 2.500 inst case_leaf[0] cell nfet_closed_0 well substrate ring closed tie tied net n1 loop ptap} \
    {device 2 pfet 5.000 7.000 inst case_leaf[0] cell pfet_tie_bottom well nwell ring closed tie untied net n1 loop ntap} \
    {joined g1 pieces 2 pins vdd,vss at 6.000,0.250;6.000,9.750 nets n1,n2}]

test conductors-1.5 {an nfet with no ring: ring none, tie -} -body {
    list [summary nfet_noring] [lindex [lines nfet_noring device] 0]
} -result [list {summary joined 0 split_pins 0 unlabelled 0 devices 2 bad_devices 1} \
    {device 1 nfet 2.000 2.500 inst case_leaf[0] cell nfet_none_0 well substrate ring none tie - net - loop -}]

test conductors-1.6 {vdd rail cut in two, both pieces tapping the nwell: one joined group of 2 pieces, pins vdd} -body {
    list [summary vdd_cut] {*}[lines vdd_cut joined]
} -result [list {summary joined 1 split_pins 0 unlabelled 0 devices 2 bad_devices 0} \
    {joined g1 pieces 2 pins vdd at 5.000,8.740;9.100,9.750 nets n2,n9}]

test conductors-1.7 {two nfets, the second's ring without its top side: only the second fails} -body {
    list [summary two_nfets] {*}[lines two_nfets device]
} -result [list {summary joined 0 split_pins 0 unlabelled 0 devices 2 bad_devices 1} \
    {device 1 nfet 2.000 2.500 inst case_leaf[0] cell nfet_closed_0 well substrate ring closed tie tied net n1 loop ptap} \
    {device 2 nfet 5.000 2.500 inst case_leaf[0] cell nfet_open_top_1 well substrate ring open tie tied net n1 loop -}]

test conductors-1.8 {a second vdd text on the vss rail and a text over no conductor: split pin, unlabelled label} -body {
    list [summary labels_bad] {*}[lines labels_bad label] {*}[lines labels_bad pin]
} -result [list {summary joined 0 split_pins 2 unlabelled 1 devices 2 bad_devices 0} \
    {label stray 68/5 11.750 5.000 net none} {label vdd 68/5 0.250 9.750 net n2} \
    {label vdd 68/5 11.750 0.250 net n1} {label vss 68/5 0.250 0.250 net n1} \
    {pin stray nets 0} {pin vdd nets 2} {pin vss nets 1}]

test conductors-1.9 {a poly resistor and a MiM capacitor between the rails join nothing: vdd and vss on two nets} -body {
    set p [parsed passives]
    set nets {}
    foreach l [dict get $p labels] { dict set nets [dict get $l name] [dict get $l net] }
    list [summary passives] [dict get $p nets] [expr {[dict get $nets vdd] ne [dict get $nets vss]}]
} -result {{summary joined 0 split_pins 0 unlabelled 0 devices 2 bad_devices 0} 8 1}

test conductors-1.10 {the good layout with no text: no report, klayout exits non-zero} -body {
    refused [case no_labels] case_top
} -result {1 0}

test conductors-1.11 {rails and labels with no transistor: no report, klayout exits non-zero} -body {
    refused [case no_devices] case_top
} -result {1 0}

test conductors-1.12 {run_report on a case with no transistor is an error} -body {
    ::sledtaps::conductors::run_report [case no_devices] case_top [file join [tempdir sledtaps-conductor-err] r.txt]
} -returnCodes error -match glob -result {*no transistor*}

# Kinds by implant (the kit's deck: an nfet's gate under nsdm, a pfet's under psdm; a p-tap under
# psdm outside nwell, an n-tap under nsdm inside nwell). The passing twin of each is the good
# case (conductors-1.1), the same layout with the implants and wells of their kinds.
test conductors-1.13 {the nfet's ring under nsdm instead of psdm: ring wrong (loop nsdm_substrate), a bad device, though closed and tied} -body {
    list [summary nfet_ring_nsdm] {*}[lines nfet_ring_nsdm device]
} -result [list {summary joined 0 split_pins 0 unlabelled 0 devices 2 bad_devices 1} \
    {device 1 nfet 2.000 2.500 inst case_leaf[0] cell nfet_closed_0 well substrate ring wrong tie tied net n1 loop nsdm_substrate} \
    {device 2 pfet 5.000 7.000 inst case_leaf[0] cell pfet_tie_top well nwell ring closed tie tied net n2 loop ntap}]

test conductors-1.14 {the pfet without nwell: reported as a pfet (psdm) in the substrate, its ring wrong (loop nsdm_substrate)} -body {
    list [summary pfet_no_nwell] [lindex [lines pfet_no_nwell device] 1]
} -result [list {summary joined 0 split_pins 0 unlabelled 0 devices 2 bad_devices 1} \
    {device 2 pfet 5.000 7.000 inst case_leaf[0] cell pfet_tie_top well substrate ring wrong tie tied net n2 loop nsdm_substrate}]

test conductors-1.15 {an nwell over the nfet and its ring: the nfet in nwell, its ring wrong (loop psdm_nwell)} -body {
    list [summary nfet_in_nwell] [lindex [lines nfet_in_nwell device] 0]
} -result [list {summary joined 0 split_pins 0 unlabelled 0 devices 2 bad_devices 1} \
    {device 1 nfet 2.000 2.500 inst case_leaf[0] cell nfet_closed_0 well nwell ring wrong tie tied net n1 loop psdm_nwell}]

test conductors-1.16 {a gate under neither nsdm nor psdm: run_report is an error naming the gate, and the stale report is gone} -body {
    set r [write [file join [tempdir sledtaps-conductor-err] r.txt] "conductors-report 2\nstale\nend\n"]
    list [catch {::sledtaps::conductors::run_report [case nfet_no_implant] case_top $r} msg] \
        [string match {*gate at 2.000,2.500 lies under no nsdm or psdm*} $msg] [file exists $r]
} -result {1 1 0}

# ---------------------------------------------------------------- inputs the check cannot judge

test conductors-2.1 {a missing GDS: no report (the stale one deleted), exit non-zero} -body {
    refused [file join [tempdir sledtaps-conductor-missing] none.gds] case_top
} -result {1 0}

test conductors-2.2 {an empty GDS file: no report, exit non-zero} -body {
    set f [write [file join [tempdir sledtaps-conductor-empty] empty.gds] ""]
    refused $f case_top
} -result {1 0}

test conductors-2.3 {a garbled GDS (random bytes): no report, exit non-zero} -body {
    set f [file join [tempdir sledtaps-conductor-garbled] garbled.gds]
    set fh [open $f wb]
    expr {srand(7)}
    for {set i 0} {$i < 20000} {incr i} { puts -nonewline $fh [binary format c [expr {int(rand() * 256) - 128}]] }
    close $fh
    refused $f case_top
} -result {1 0}

test conductors-2.4 {a GDS cut short in the middle: no report, exit non-zero} -body {
    set fh [open [case good] rb]; set data [read $fh]; close $fh
    set f [file join [tempdir sledtaps-conductor-cut] cut.gds]
    set fh [open $f wb]; puts -nonewline $fh [string range $data 0 [expr {[string length $data] / 2}]]; close $fh
    refused $f case_top
} -result {1 0}

test conductors-2.5 {a wrong top cell name: no report, exit non-zero} -body {
    refused [case good] no_such_top
} -result {1 0}

test conductors-2.6 {run_report with a wrong top cell is an error naming the cell} -body {
    ::sledtaps::conductors::run_report [case good] no_such_top [file join [tempdir sledtaps-conductor-err] r.txt]
} -returnCodes error -match glob -result {*no cell no_such_top*}

test conductors-2.7 {the script without -rd top_cell: no report, exit non-zero} -body {
    variable script
    set report [file join [tempdir sledtaps-conductor-rd] report.txt]
    write $report "stale\n"
    lassign [klayout $script input [case good] report $report] status out
    list [expr {$status ne "0"}] [file exists $report] [string match {*missing -rd top_cell*} $out]
} -result {1 0 1}

test conductors-2.8 {run_report with klayout not on PATH is an error, not a pass} -body {
    set saved $::env(PATH)
    set dir [tempdir sledtaps-conductor-nopath]
    try {
        set ::env(PATH) $dir
        unset -nocomplain ::auto_execs(klayout)
        ::sledtaps::conductors::run_report [case good] case_top [file join $dir r.txt]
    } finally {
        set ::env(PATH) $saved
        unset -nocomplain ::auto_execs(klayout)
    }
} -returnCodes error -result {sign-off: klayout is not on PATH}

test conductors-2.9 {the positive rail named as a label that is not there: no report} -body {
    set r [file join [tempdir sledtaps-conductor-rail] r.txt]
    list [catch {::sledtaps::conductors::run_report [case good] case_top $r vdd_missing} msg] \
        [string match {*no top-level label vdd_missing*} $msg] [file exists $r]
} -result {1 1 0}

# ---------------------------------------------------------------- parse_report on damaged reports

test conductors-3.1 {parse_report of the good case: every key, with the records} -body {
    set p [parsed good]
    list [lsort [dict keys $p]] [dict get $p top] [dict get $p nets] [llength [dict get $p labels]] \
        [dict get $p pins] [dict get $p joined] [dict get [lindex [dict get $p devices] 1] ring] [dict get $p summary]
} -result {{devices input joined labels nets pins summary top} case_top 8 2 {vdd 1 vss 1} {} closed {joined 0 split_pins 0 unlabelled 0 devices 2 bad_devices 0}}

test conductors-3.2 {parse_report: the end line removed is an error} -body {
    ::sledtaps::conductors::parse_report [variant { regsub {end\n$} $text {} text }]
} -returnCodes error -match glob -result {*line 11: no 'end' line*}

test conductors-3.3 {parse_report: a garbled line is an error naming the line} -body {
    ::sledtaps::conductors::parse_report [variant { regsub {device 2 pfet 5.000} $text {device 2 pfet 5.0x0} text }]
} -returnCodes error -match glob -result {*report.txt line 10: expected 'device*}

test conductors-3.4 {parse_report: a summary count changed is an error} -body {
    ::sledtaps::conductors::parse_report [variant { regsub {bad_devices 0} $text {bad_devices 1} text }]
} -returnCodes error -match glob -result {*line 11: summary says bad_devices 1, the records give 0*}

test conductors-3.5 {parse_report: the joined count changed is an error} -body {
    ::sledtaps::conductors::parse_report [variant { regsub {summary joined 0} $text {summary joined 1} text }]
} -returnCodes error -match glob -result {*summary says joined 1, the records give 0*}

test conductors-3.6 {parse_report: no device record (summary made to agree) is an error} -body {
    ::sledtaps::conductors::parse_report [variant {
        regsub -all -line {^device .*\n} $text {} text
        regsub {devices 2 bad_devices 0} $text {devices 0 bad_devices 0} text
    }]
} -returnCodes error -match glob -result {*no device record*}

test conductors-3.7 {parse_report: no label record (pins removed too) is an error} -body {
    ::sledtaps::conductors::parse_report [variant { regsub -all -line {^(label|pin) .*\n} $text {} text }]
} -returnCodes error -match glob -result {*no label record*}

test conductors-3.8 {parse_report: a missing header is an error} -body {
    ::sledtaps::conductors::parse_report [variant { regsub {^conductors-report 2\n} $text {} text }]
} -returnCodes error -match glob -result {*line 1: no header*}

test conductors-3.9 {parse_report: a missing file and an empty file are errors} -body {
    set a [catch {::sledtaps::conductors::parse_report [file join [tempdir sledtaps-conductor-none] none.txt]} ma]
    set b [catch {::sledtaps::conductors::parse_report [write [file join [tempdir sledtaps-conductor-none] empty.txt] ""]} mb]
    list $a [string match {*missing file*} $ma] $b [string match {*empty file*} $mb]
} -result {1 1 1 1}

test conductors-3.10 {parse_report: a pin count that disagrees with its labels is an error} -body {
    ::sledtaps::conductors::parse_report [variant { regsub {pin vdd nets 1} $text {pin vdd nets 2} text }]
} -returnCodes error -match glob -result {*pin vdd says 2 nets, its labels land on 1*}

test conductors-3.11 {parse_report: the pfet's well alone changed to substrate (ring closed, tied) makes it a bad device: the summary's 0 disagrees} -body {
    ::sledtaps::conductors::parse_report [variant { regsub {pfet_tie_top well nwell} $text {pfet_tie_top well substrate} text }]
} -returnCodes error -match glob -result {*summary says bad_devices 0, the records give 1*}

test conductors-3.12 {parse_report: the nfet's well alone changed to nwell makes it a bad device: the summary's 0 disagrees} -body {
    ::sledtaps::conductors::parse_report [variant { regsub {nfet_closed_0 well substrate} $text {nfet_closed_0 well nwell} text }]
} -returnCodes error -match glob -result {*summary says bad_devices 0, the records give 1*}

test conductors-3.13 {parse_report: a well that is neither nwell nor substrate is an error naming the line} -body {
    ::sledtaps::conductors::parse_report [variant { regsub {pfet_tie_top well nwell} $text {pfet_tie_top well pwell} text }]
} -returnCodes error -match glob -result {*report.txt line 10: expected 'device*}

test conductors-3.14 {bad_device: each of ring, tie and well alone makes a device bad; the device as reported is good} -body {
    set d [lindex [dict get [parsed good] devices] 1]
    list [::sledtaps::conductors::bad_device $d] \
        [::sledtaps::conductors::bad_device [dict replace $d ring wrong]] \
        [::sledtaps::conductors::bad_device [dict replace $d tie untied]] \
        [::sledtaps::conductors::bad_device [dict replace $d well substrate]] \
        [::sledtaps::conductors::bad_device [dict replace $d kind nfet]]
} -result {0 1 1 1 1}

# ---------------------------------------------------------------- the real line of 8 stages

test conductors-4.1 {the built 8-stage line: nothing joined, no split pin, every device closed and tied, as many as the schematic's} -body {
    set dir [line]
    set p [dict get [report line8 [file join $dir sledtaps_line8.gds] sledtaps_line8] parsed]
    set fets [schematic_fets [file join $dir sledtaps_line8.spice] sledtaps_line8]
    set bad {}
    foreach d [dict get $p devices] {
        if {[dict get $d ring] ne "closed" || [dict get $d tie] ne "tied" || [dict get $d inst] eq "-"} { lappend bad $d }
    }
    set pins [lsort [dict keys [dict get $p pins]]]
    list $fets [dict get $p summary] $bad $pins
} -result {67 {joined 0 split_pins 0 unlabelled 0 devices 67 bad_devices 0} {} {in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl vdd vss}}

test conductors-4.2 {the line with the buffer's vdd rail cut at its left edge (10 buffer instances): one joined group of 11 pieces, pins vdd} -body {
    set gds [damage {# DELIBERATE TEST BUG: cut the vdd metal1 rail of sledtaps_buffer at its left edge (0.3 um wide, full rail height).
# Run: klayout -b -r THIS -rd src=GOOD.gds -rd dst=DAMAGED.gds
import klayout.db as db
ly = db.Layout()
ly.read(src)
c = ly.cell("sledtaps_buffer")
li = ly.layer(68, 20)
bb = c.bbox()
# the rail: the metal1 shape along the cell's top edge, from its left edge
rail = [s.bbox() for s in c.shapes(li).each() if s.bbox().top == bb.top and s.bbox().left == bb.left]
assert len(rail) == 1, rail
cut = db.Box(bb.left, rail[0].bottom, bb.left + int(round(0.3 / ly.dbu)), rail[0].top)
keep = db.Region(c.shapes(li)) - db.Region(cut)
c.shapes(li).clear()
c.shapes(li).insert(keep)
ly.write(dst)
} [file join [line] sledtaps_line8.gds]]
    set p [dict get [report railcut $gds sledtaps_line8] parsed]
    set g [lindex [dict get $p joined] 0]
    list [llength [dict get $p joined]] [dict get $g pieces] [dict get $g pins] [dict get $p summary]
} -result {1 11 vdd {joined 1 split_pins 0 unlabelled 0 devices 67 bad_devices 31}}

test conductors-4.3 {the line with one stage nfet's ring tie to vss erased: that device untied, a joined group with vss} -body {
    set gds [damage {# DELIBERATE TEST BUG: erase the metal1 tie from the guard ring of the fourth stage's switching nfet to the vss rail.
# Run: klayout -b -r THIS -rd src=GOOD.gds -rd dst=DAMAGED.gds
# The fourth stage instance gets a copy of the stage cell, sledtaps_stage_cut, so that only it is damaged.
import klayout.db as db
ly = db.Layout()
ly.read(src)
top = ly.cell("sledtaps_line8")
stage = ly.cell("sledtaps_stage")
li = ly.layer(68, 20)
cut = ly.create_cell("sledtaps_stage_cut")
cut.copy_shapes(stage)
for inst in stage.each_inst():
    cut.insert(inst.cell_inst)
insts = sorted([i for i in top.each_inst() if i.cell.name == "sledtaps_stage"], key=lambda i: i.bbox().left)
insts[3].cell_index = cut.cell_index()
# the vss rail: the metal1 shape along the bottom edge; the nfet whose ring lies above it
bb = cut.bbox()
rail = [s.bbox() for s in cut.shapes(li).each() if s.bbox().bottom == bb.bottom and s.bbox().left == bb.left][0]
nfets = [i.bbox() for i in cut.each_inst() if i.cell.name.startswith("sky130_fd_pr__nfet") and i.bbox().bottom > rail.top]
assert len(nfets) == 1, nfets
d = nfets[0]
gap = db.Region(db.Box(d.left, rail.top, d.right, d.bottom))
before = db.Region(cut.shapes(li))
assert not (before & gap).is_empty()
cut.shapes(li).clear()
cut.shapes(li).insert(before - gap)
ly.write(dst)
} [file join [line] sledtaps_line8.gds]]
    set p [dict get [report tiecut $gds sledtaps_line8] parsed]
    set bad {}
    foreach d [dict get $p devices] {
        if {[dict get $d tie] ne "tied" || [dict get $d ring] ne "closed"} {
            lappend bad [list [dict get $d kind] [dict get $d inst] [dict get $d cell] [dict get $d ring] [dict get $d tie]]
        }
    }
    set g [lindex [dict get $p joined] 0]
    list $bad [dict get $g pieces] [dict get $g pins] [dict get $p summary]
} -result {{{nfet {sledtaps_stage_cut[0]} sky130_fd_pr__nfet_01v8_BHXW6Z closed untied}} 2 vss {joined 1 split_pins 0 unlabelled 0 devices 67 bad_devices 1}}


test conductors-4.4 {the built line with the duty cell's text vlp copied to its top level: vlp (the MiM's top plate, whose bottom plate is vss, XR1B's end, XMN1's gate) is one conductor net, apart from vdd and vss, which XR2 and XR3 in series join: resistor bodies and MiM plates join nothing} -body {
    set gds [damage {# DELIBERATE TEST BUG: copy the duty cell's text vlp (an internal net's name) to the top cell, where the check reads texts.
# Run: klayout -b -r THIS -rd src=GOOD.gds -rd dst=LABELLED.gds
import klayout.db as db
ly = db.Layout()
ly.read(src)
top = ly.cell("sledtaps_line8")
duty = ly.cell("sledtaps_duty")
insts = [i for i in top.each_inst() if i.cell.name == "sledtaps_duty"]
assert len(insts) == 1, insts
n = 0
for li in ly.layer_indices():
    for s in duty.shapes(li).each(db.Shapes.STexts):
        if s.text_string == "vlp":
            top.shapes(li).insert(s.text.transformed(insts[0].trans))
            n += 1
assert n == 1, n
ly.write(dst)
} [file join [line] sledtaps_line8.gds]]
    set p [dict get [report vlp $gds sledtaps_line8] parsed]
    set nets [dict create]
    foreach l [dict get $p labels] { dict set nets [dict get $l name] [dict get $l net] }
    list [dict get $p pins vlp] [llength [lsort -unique [list [dict get $nets vlp] [dict get $nets vdd] [dict get $nets vss]]]] \
        [dict get $p summary]
} -result {1 3 {joined 0 split_pins 0 unlabelled 0 devices 67 bad_devices 0}}
}

::sledtaps::testlib::cleanup
cleanupTests
