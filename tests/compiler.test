# Tests of the compiler's command line (compiler/compile.tcl) against the *sled-taps statement of
# work*: the line is built for N = 4, 8 and 16 with every view (use case 3: for N = 4 and 16 the
# output must be DRC- and LVS-clean); a size or kit the compiler does not build is refused with
# a message and leaves no output folder; the schematic's pins follow the layout's port order and
# the LEF lists exactly those pins. A test of a wrong kit name passes the made-up name nokit.
#
# Run from the repository root: tclsh tests/all.tcl -file compiler.test
# Every build goes into a folder under the system's temporary directory, removed at the end;
# the compiler and the sign-off steps run as their own processes. The same source gives the
# same bytes: a second build and the main job's GDS (build/line8) are compared with one build.

package require tcltest 2
namespace import -force ::tcltest::*
configure {*}$argv

namespace eval ::sledtaps::compiler_test {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable lines [dict create]
    variable results [dict create]
}
source [file join $::sledtaps::compiler_test::here lib copy.tcl]

namespace eval ::sledtaps::compiler_test {
    namespace path ::sledtaps::testlib
}

# ---------------------------------------------------------------- helpers

# The line of size n built once from the repository into a temporary folder. Result: its folder.
proc ::sledtaps::compiler_test::line {n} {
    variable lines
    if {![dict exists $lines $n]} {
        dict set lines $n [build "" $n [file join [tempdir sledtaps-line$n] sledtaps_line$n]]
    }
    dict get $lines $n
}

# A sign-off step on the line of size n, run once. Result: list {exit-status output}.
proc ::sledtaps::compiler_test::signed {n step} {
    variable results
    if {![dict exists $results $n/$step]} { dict set results $n/$step [step "" $step [line $n] $n] }
    dict get $results $n/$step
}

# Run the compiler with arguments, output asked into <fresh folder>/out. Result: list
# {exit-status output contents}, contents being what the fresh folder holds afterwards (sorted
# names, hidden ones included), which must be empty for a refused run.
proc ::sledtaps::compiler_test::refused {args} {
    set dir [tempdir sledtaps-refused]
    lassign [compile "" {*}$args -out [file join $dir out]] status out
    set left [lsort [glob -nocomplain -tails -directory $dir * .*]]
    set left [lsearch -all -inline -not -regexp $left {^\.\.?$}]
    list $status $out $left
}

# The pin names expected for a line of size n, in order: in tap0 .. tapN vctrl vdd vss (the
# order the statement of work's line is specified with; written out here, not taken from the
# compiler).
proc ::sledtaps::compiler_test::expected_pins {n} {
    set p in
    for {set k 0} {$k <= $n} {incr k} { lappend p tap$k }
    lappend p vctrl vdd vss
}

# The pins of the '.subckt <top>' line of a schematic netlist, in order.
proc ::sledtaps::compiler_test::subckt_pins {path top} {
    foreach l [split [slurp $path] \n] {
        if {[regexp "^\\.subckt\\s+$top\\s+(.*)\$" $l -> pins]} { return [regexp -all -inline {\S+} $pins] }
    }
    error "$path: no .subckt $top line"
}

# The ports of a .mag file, ordered by port index: each flabel line followed by a 'port N' line.
proc ::sledtaps::compiler_test::mag_ports {path} {
    set ports {}
    set name ""
    foreach l [split [slurp $path] \n] {
        if {[regexp {^flabel \S+ (?:-?\d+ ){4}\S+ \S+ (?:-?\d+ ){4}(\S+)$} $l -> name]} continue
        if {[regexp {^port (\d+) } $l -> idx] && $name ne ""} { lappend ports [list $idx $name]; set name "" }
    }
    lmap p [lsort -integer -index 0 $ports] { lindex $p 1 }
}

# The PIN names of a LEF file, in file order.
proc ::sledtaps::compiler_test::lef_pins {path} {
    set out {}
    foreach {- p} [regexp -all -inline -line {^\s*PIN\s+(\S+)\s*$} [slurp $path]] { lappend out $p }
    return $out
}

namespace eval ::sledtaps::compiler_test {

# ---------------------------------------------------------------- refused sizes and kits

# Each refused size: argument list, the message pattern. Accepted sizes are named "4, 8, 16".
variable bad_sizes {
    0      {-size 0}      "*size '0' is not supported*N = 4, 8, 16*"
    3      {-size 3}      "*size '3' is not supported*N = 4, 8, 16*"
    17     {-size 17}     "*size '17' is not supported*N = 4, 8, 16*"
    abc    {-size abc}    "*size 'abc' is not supported*N = 4, 8, 16*"
    8.0    {-size 8.0}    "*size '8.0' is not supported*N = 4, 8, 16*"
    empty  {-size {}}     "*no size given*4, 8, 16*"
    none   {}             "*no size given*4, 8, 16*"
}
foreach {label args pattern} $bad_sizes {
    test compiler-size-refused-$label "size $label refused: exit 1, a message naming 4, 8, 16, no output folder left" -body {
        lassign [refused {*}$args] status out left
        list $status [string match $pattern $out] $left
    } -result {1 1 {}}
}

test compiler-kit-nokit {-kit nokit refused: exit 1, a message naming nokit, no output folder left} -body {
    lassign [refused -size 8 -kit nokit] status out left
    list $status [string match "*kit 'nokit' is not supported*" $out] $left
} -result {1 1 {}}

test compiler-option-unknown {an unknown option refused: exit 1, no output folder left} -body {
    lassign [refused -size 8 -sise 8] status out left
    list $status [string match "*unknown option '-sise'*" $out] $left
} -result {1 1 {}}

test compiler-no-magic {magic not on PATH (PATH an empty folder): exit 1 naming magic, and no partial folder left} -body {
    set empty [tempdir sledtaps-emptypath]
    set dir [tempdir sledtaps-refused]
    lassign [run -env [dict create PATH $empty] [file join $::sledtaps::testlib::root compiler compile.tcl] \
        -size 4 -out [file join $dir out]] status out
    list $status [string match "*magic is not on PATH*" $out] [glob -nocomplain -tails -directory $dir *]
} -result {1 1 {}}

# ---------------------------------------------------------------- N = 4, 8, 16: every view

foreach n {4 8 16} {
    test compiler-build-$n-views "N = $n builds: top, leaf .mag files, GDS, LEF and schematic netlist present and not empty" -body {
        set d [line $n]
        set missing {}
        foreach f [list mag/sledtaps_line$n.mag mag/sledtaps_stage.mag mag/sledtaps_buffer.mag \
                       mag/sledtaps_bias.mag mag/sledtaps_duty.mag sledtaps_line$n.gds sledtaps_line$n.lef sledtaps_line$n.spice] {
            if {![file isfile [file join $d $f]] || [file size [file join $d $f]] == 0} { lappend missing $f }
        }
        set missing
    } -result {}

    test compiler-build-$n-no-partial "N = $n: no partial build folder left beside the output" -body {
        glob -nocomplain -tails -directory [file dirname [line $n]] *.partial*
    } -result {}

    test compiler-build-$n-gds-top "N = $n: the GDS holds a structure named sledtaps_line$n" -body {
        set fh [open [file join [line $n] sledtaps_line$n.gds] rb]; set bin [read $fh]; close $fh
        expr {[string first sledtaps_line$n $bin] >= 0}
    } -result 1

    test compiler-build-$n-stages "N = $n: the top cell places N + 2 stages (input pair, N line stages, load), N + 2 buffers (the last one the load buffer), one bias cell and one duty cell" -body {
        set uses [regexp -all -inline -line {^use (\S+) } [slurp [file join [line $n] mag sledtaps_line$n.mag]]]
        set count [dict create]
        foreach {- c} $uses { dict incr count $c }
        list [dict get $count sledtaps_stage] [dict get $count sledtaps_buffer] [dict get $count sledtaps_bias] [dict get $count sledtaps_duty]
    } -result [list [expr {$n + 2}] [expr {$n + 2}] 1 1]

    test compiler-pins-$n-subckt "N = $n: the schematic's .subckt pins are in tap0..tap$n vctrl vdd vss, in that order" -body {
        expr {[subckt_pins [file join [line $n] sledtaps_line$n.spice] sledtaps_line$n] eq [expected_pins $n]}
    } -result 1

    test compiler-pins-$n-layout "N = $n: the top layout's ports, by port index, are the .subckt pins in the same order" -body {
        set d [line $n]
        list [expr {[mag_ports [file join $d mag sledtaps_line$n.mag]] eq [subckt_pins [file join $d sledtaps_line$n.spice] sledtaps_line$n]}] \
            [llength [mag_ports [file join $d mag sledtaps_line$n.mag]]]
    } -result [list 1 [expr {$n + 5}]]

    test compiler-pins-$n-lef "N = $n: the LEF lists exactly the pins in tap0..tap$n vctrl vdd vss, each once" -body {
        set pins [lef_pins [file join [line $n] sledtaps_line$n.lef]]
        list [expr {[lsort $pins] eq [lsort [expected_pins $n]]}] [expr {[llength $pins] == [llength [lsort -unique $pins]]}]
    } -result {1 1}
}

# ---------------------------------------------------------------- same source, same bytes

source [file join $::sledtaps::testlib::root compiler gds_dates.tcl]

# The dates of every BGNLIB and BGNSTR record of a GDS file, as text 'Y-M-D h:m:s/Y-M-D h:m:s'
# (creation/modification), with duplicates removed. Argument: path.
proc ::sledtaps::compiler_test::gds_dates {path} {
    set fh [open $path rb]; set bytes [read $fh]; close $fh
    set dates {}
    foreach rec [::sledtaps::gds::records $bytes] {
        lassign $rec at len type
        if {$type != 0x0102 && $type != 0x0502} { continue }
        binary scan $bytes @[expr {$at + 4}]S12 f
        lappend dates [format {%d-%d-%d %d:%d:%d/%d-%d-%d %d:%d:%d} {*}$f]
    }
    lsort -unique $dates
}

# A small GDSII stream written here: HEADER, BGNLIB with the given dates, BGNSTR with the
# given dates, ENDSTR, ENDLIB. Arguments: creation and modification dates, six integers each.
# Result: the bytes.
proc ::sledtaps::compiler_test::tiny_gds {created modified} {
    set dates [binary format S12 [concat $created $modified]]
    string cat [binary format SuSuS 6 0x0002 600] \
        [binary format SuSu 28 0x0102] $dates \
        [binary format SuSu 28 0x0502] $dates \
        [binary format SuSu 4 0x0700] [binary format SuSu 4 0x0400]
}

test compiler-gds-same-bytes "N = 8 built twice from this source (into two temporary folders): the two GDS files have the same bytes" -body {
    set again [build "" 8 [file join [tempdir sledtaps-again] sledtaps_line8]]
    expr {[slurp_bytes [file join [line 8] sledtaps_line8.gds]] eq [slurp_bytes [file join $again sledtaps_line8.gds]]}
} -result 1

test compiler-gds-same-as-delivered "the GDS the main job delivered (build/line8) has the bytes of a build of this source: one figures file names one layout" -body {
    set delivered [file join $::sledtaps::testlib::root build line8 sledtaps_line8.gds]
    if {![file isfile $delivered]} { error "no $delivered: run the main job first" }
    expr {[slurp_bytes $delivered] eq [slurp_bytes [file join [line 8] sledtaps_line8.gds]]}
} -result 1

test compiler-gds-one-date "N = 8: every library and structure header carries one fixed date as creation and as modification date (year field 70: 1970-01-01 00:00:00, what Magic writes for 'gds datestamp 0')" -body {
    gds_dates [file join [line 8] sledtaps_line8.gds]
} -result {{70-1-1 0:0:0/70-1-1 0:0:0}}

test compiler-gds-fix-dates-rewrites "fix_dates on a stream written here whose modification dates differ from the creation dates: both headers rewritten, the creation date kept" -body {
    set f [file join [tempdir sledtaps-gds] tiny.gds]
    set fh [open $f wb]; puts -nonewline $fh [tiny_gds {70 1 1 0 0 0} {126 12 18 13 5 59}]; close $fh
    list [::sledtaps::gds::fix_dates $f] [gds_dates $f]
} -result {2 {{70-1-1 0:0:0/70-1-1 0:0:0}}}

foreach {label cut message} {
    truncated 10 {*has length 28 in a stream of*}
    no-endlib 4 {*no ENDLIB*}
} {
    test compiler-gds-fix-dates-$label "fix_dates refuses a garbled stream ($label: the last $cut bytes cut off) with a message, leaving the file as it was" -body {
        set f [file join [tempdir sledtaps-gds] tiny.gds]
        set bytes [string range [tiny_gds {70 1 1 0 0 0} {126 12 18 13 5 59}] 0 end-$cut]
        set fh [open $f wb]; puts -nonewline $fh $bytes; close $fh
        list [catch {::sledtaps::gds::fix_dates $f} msg] [string match $message $msg] [expr {[slurp_bytes $f] eq $bytes}]
    } -result {1 1 1}
}

test compiler-gds-fix-dates-short-header "fix_dates refuses a BGNSTR record that holds one date instead of two" -body {
    set f [file join [tempdir sledtaps-gds] tiny.gds]
    set bytes [string cat [binary format SuSuS 6 0x0002 600] [binary format SuSu 16 0x0502] \
                   [binary format S6 {70 1 1 0 0 0}] [binary format SuSu 4 0x0400]]
    set fh [open $f wb]; puts -nonewline $fh $bytes; close $fh
    list [catch {::sledtaps::gds::fix_dates $f} msg] [string match {*BGNSTR*length 16, not 28*} $msg]
} -result {1 1}

# ---------------------------------------------------------------- use case 3: N = 4 and 16 signed off

# Use case 3 (other sizes): for N = 4 and N = 16 the compiler output must be DRC- and LVS-clean,
# and a layout check fails any stage that lacks its guard ring. Run here on the delivered GDS:
# Magic drc(full) on a flattened copy, the kit's KLayout deck, netgen LVS, the guard check and
# the joined-by-conductors check; also the parasitic extraction's count of kit devices by
# model. The datasheet-against-ngspice part of use case 3 is not tested here.
foreach n {4 16} {
    test compiler-uc3-$n-drc "use case 3, N = $n: Magic drc(full) passes (exit 0)" -body {
        lassign [signed $n drc] status out
        list $status [string match "*: 0 error tiles;*" $out]
    } -result {0 1}

    test compiler-uc3-$n-klayout "use case 3, N = $n: the kit's KLayout deck passes (exit 0, 0 items)" -body {
        lassign [signed $n klayout] status out
        list $status [string match "*: 0 items*" $out]
    } -result {0 1}

    test compiler-uc3-$n-lvs "use case 3, N = $n: netgen LVS is clean (exit 0)" -body {
        lassign [signed $n lvs] status out
        list $status [string match "*Circuits match uniquely. -> clean*" $out]
    } -result {0 1}

    # transistors: 4 per stage, 2 per buffer, 2 in the bias cell, 5 in the duty cell
    test compiler-uc3-$n-guard "use case 3, N = $n: every transistor ([expr {4 * ($n + 2) + 2 * ($n + 2) + 2 + 5}]) in a closed guard ring tied to its rail (exit 0)" -body {
        lassign [signed $n guard] status out
        list $status [regexp -inline {\d+ transistors, \d+ without} $out]
    } -result [list 0 [list "[expr {4 * ($n + 2) + 2 * ($n + 2) + 2 + 5}] transistors, 0 without"]]

    test compiler-uc3-$n-pex "N = $n: the post-layout netlist holds the schematic's kit devices, counted by model (exit 0, 0 off)" -body {
        lassign [signed $n pex] status out
        list $status [regexp -inline {post-layout [^;]*; schematic [^;]*; \d+ off} $out]
    } -result [list 0 [list "post-layout cap_mim_m3_1 1, nfet_01v8 [expr {2 * ($n + 2) + ($n + 2) + 1 + 3}], pfet_01v8 [expr {2 * ($n + 2) + ($n + 2) + 1 + 2}], res_xhigh_po_0p35 4; schematic cap_mim_m3_1 1, nfet_01v8 [expr {2 * ($n + 2) + ($n + 2) + 1 + 3}], pfet_01v8 [expr {2 * ($n + 2) + ($n + 2) + 1 + 2}], res_xhigh_po_0p35 4; 0 off"]]

    test compiler-uc3-$n-joined "use case 3, N = $n: no net joined only through a well or the substrate (exit 0)" -body {
        lassign [signed $n joined] status out
        list $status [string match "*; 0 nets joined only through nwell or substrate, 0 pin names on more than one conductor net*" $out]
    } -result {0 1}
}

}

::sledtaps::testlib::cleanup
cleanupTests
