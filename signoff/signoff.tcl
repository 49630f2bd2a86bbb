# sled-taps sign-off: DRC (Magic and the kit's KLayout deck), LVS (Magic extraction, netgen),
# parasitic extraction (Magic, C only). Command line:
#   tclsh signoff/signoff.tcl -design build/line8 -size 8 -step drc|klayout|lvs|pex|guard
# Each step writes its report into <design>/signoff/ and its figures into
# <design>/signoff/<step>.fig (the figures-file form spec/check.tcl reads), and exits 1 when its
# check fails or cannot run (a missing tool, file or report section, or an unparsed report is a
# failure, never a pass). Magic, netgen and KLayout exit 0 whatever they find: their outputs
# are parsed here.

namespace eval ::sledtaps::signoff {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
source [file join $::sledtaps::signoff::root compiler sledtaps.tcl]

# Path of a tool on PATH, or an error naming it.
proc ::sledtaps::signoff::tool {name} {
    set p [auto_execok $name]
    if {$p eq ""} { error "sign-off: $name is not on PATH" }
    return $p
}

# Read a whole file; fails if it is missing or empty.
proc ::sledtaps::signoff::slurp {path} {
    if {![file isfile $path]} { error "sign-off: missing file $path" }
    set fh [open $path r]; set text [read $fh]; close $fh
    if {[string trim $text] eq ""} { error "sign-off: empty file $path" }
    return $text
}

# Run one step of signoff/magic_steps.tcl in Magic. Returns nothing; fails unless the step's
# .done marker was written.
proc ::sledtaps::signoff::magic_step {step top magdir work} {
    set rc [::sledtaps::validate_kit $::spec::kit]
    set magic [tool magic]
    file delete -force [file join $work $step.done]
    set ::env(SLEDTAPS_TOP) $top
    set ::env(SLEDTAPS_MAG) [file normalize $magdir]
    set ::env(SLEDTAPS_WORK) [file normalize $work]
    set ::env(SLEDTAPS_STEP) $step
    variable root
    # extraction files of an earlier run must not stand in for cells that are gone
    foreach f [glob -nocomplain -directory $magdir *.ext] { file delete $f }
    set log [file join $work magic_$step.txt]
    catch {exec {*}$magic -dnull -noconsole -rcfile $rc [file join $root signoff magic_steps.tcl] \
               < /dev/null > $log 2>@1}
    if {![file exists [file join $work $step.done]]} {
        error "sign-off: Magic step $step did not finish:\n[string range [slurp $log] end-1500 end]"
    }
    foreach line [split [slurp $log] \n] {
        if {[regexp -nocase {unavailable|could not be found|couldn't|not found|failed} $line]} {
            error "sign-off: Magic step $step: $line"
        }
    }
}

# Parse drc_magic.txt: returns a dict with count (error tiles), bbox {x1 y1 x2 y2} in um and
# rules (the rule texts). Fails on a missing or garbled report.
proc ::sledtaps::signoff::parse_magic_drc {path} {
    set text [slurp $path]
    set lines [split [string trim $text] \n]
    if {![regexp {^error_tiles (\d+)$} [lindex $lines 0] -> count]} {
        error "sign-off: $path: first line is not 'error_tiles N'"
    }
    if {![regexp {^bbox_um (\S+) (\S+) (\S+) (\S+)$} [lindex $lines 1] -> a b c d]
        || ![string is double -strict $a] || ![string is double -strict $b]
        || ![string is double -strict $c] || ![string is double -strict $d]} {
        error "sign-off: $path: second line is not 'bbox_um x1 y1 x2 y2'"
    }
    set rules {}
    foreach l [lrange $lines 2 end] {
        if {![regexp {^rule \{(.*)\} boxes \{.*\}$} $l -> why]} { error "sign-off: $path: unparsed line '$l'" }
        lappend rules $why
    }
    if {($count == 0) != ([llength $rules] == 0)} {
        error "sign-off: $path: count $count disagrees with [llength $rules] rules listed"
    }
    return [dict create count $count bbox [list $a $b $c $d] rules $rules]
}

# Parse a KLayout report database (.lyrdb): returns the number of items. Fails unless the file
# is a complete report database (its <report-database>, <items> and closing tags present).
proc ::sledtaps::signoff::parse_lyrdb {path} {
    set text [slurp $path]
    foreach tag {<report-database> </report-database>} {
        if {[string first $tag $text] < 0} { error "sign-off: $path: not a complete KLayout report ($tag missing)" }
    }
    if {[regexp {<items\s*/>} $text]} { return 0 }
    if {![regexp {<items>(.*)</items>} $text -> items]} { error "sign-off: $path: no <items> section" }
    return [regexp -all {<item>} $items]
}

# Parse a netgen LVS report: returns a dict with clean (1 only for a clean unique match with no
# property or pin errors) and final (the text after the last 'Final result:'). Fails when the
# report has no final result.
proc ::sledtaps::signoff::parse_lvs {path} {
    set text [slurp $path]
    set at [string last "Final result:" $text]
    if {$at < 0} { error "sign-off: $path: no 'Final result:' in the netgen report" }
    set final [string trim [string range $text [expr {$at + 13}] end]]
    set clean [expr {[string match "Circuits match uniquely.*" $final] ? 1 : 0}]
    foreach bad {{failed} {do not match} {port errors} {symmetries}} {
        if {[string first $bad $final] >= 0} { set clean 0 }
    }
    # A subcircuit's property errors (a device's W or L past the tolerance) are reported as
    # 'Netlists match uniquely with property errors.' and 'The following cells had property
    # errors:' while the final result of the top cell still reads 'Circuits match uniquely.'.
    # Only the last run counts when a report holds several: search from the previous final
    # result on.
    set from 0
    set prev [string last "Final result:" $text [expr {$at - 1}]]
    if {$prev >= 0} {
        # the earlier run's final block ends at the first blank line after it
        set from [string first "\n\n" $text $prev]
        if {$from < 0 || $from > $at} { set from [expr {$prev + 13}] }
    }
    set last_run [string tolower [string range $text $from end]]
    foreach bad {{property errors} {Netlists do not match} {failed pin matching}} {
        if {[string first [string tolower $bad] $last_run] >= 0} { set clean 0 }
    }
    return [dict create clean $clean final [lindex [split $final \n] 0]]
}

# Guard rings (statement of work, use case 3): for one device cell's .mag, 1 when tap contacts
# (psubdiffcont for an nfet, nsubdiffcont for a pfet) stand on all four sides of its
# diffusion, else 0. Fails on a file that has no diffusion.
proc ::sledtaps::signoff::device_has_ring {path} {
    set layers [::sledtaps::signoff::ReadMagRects $path]
    if {[dict exists $layers ndiff]} {
        set diff [dict get $layers ndiff]; set tap psubdiffcont
    } elseif {[dict exists $layers pdiff]} {
        set diff [dict get $layers pdiff]; set tap nsubdiffcont
    } else {
        error "sign-off: $path: no diffusion found"
    }
    lassign [lindex $diff 0] x1 y1 x2 y2
    foreach r $diff {
        lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    set sides [dict create left 0 right 0 below 0 above 0]
    if {[dict exists $layers $tap]} {
        foreach r [dict get $layers $tap] {
            lassign $r a b c d
            if {$c <= $x1 && $b < $y2 && $d > $y1} { dict set sides left 1 }
            if {$a >= $x2 && $b < $y2 && $d > $y1} { dict set sides right 1 }
            if {$d <= $y1 && $a < $x2 && $c > $x1} { dict set sides below 1 }
            if {$b >= $y2 && $a < $x2 && $c > $x1} { dict set sides above 1 }
        }
    }
    return [expr {[tcl::mathop::+ {*}[dict values $sides]] == 4}]
}

# Rectangles of a .mag file: dict layer -> list of {x1 y1 x2 y2}.
proc ::sledtaps::signoff::ReadMagRects {path} {
    set layers [dict create]; set layer ""
    foreach line [split [slurp $path] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} { dict lappend layers $layer [list $a $b $c $d] }
    }
    return $layers
}

# Subcells used by a .mag file, as a list of {cell instance}.
proc ::sledtaps::signoff::uses {path} {
    set out {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^use (\S+)\s+(\S+)} $line -> cell inst]} { lappend out [list $cell $inst] }
    }
    return $out
}

# The stage instances of the top cell whose devices do not all carry a guard ring: returns a
# dict with stages (how many stage instances) and missing (the instances lacking a ring).
proc ::sledtaps::signoff::guard_rings {magdir top} {
    set stages 0; set missing {}
    foreach u [uses [file join $magdir $top.mag]] {
        lassign $u cell inst
        if {![string match sledtaps_stage* $cell]} continue
        incr stages
        set devices [uses [file join $magdir $cell.mag]]
        if {[llength $devices] == 0} { lappend missing $inst; continue }
        foreach d $devices {
            if {![device_has_ring [file join $magdir [lindex $d 0].mag]]} { lappend missing $inst; break }
        }
    }
    if {$stages == 0} { error "sign-off: $top.mag holds no stage instance" }
    return [dict create stages $stages missing $missing]
}

# Transistors of a subcircuit of a hierarchical SPICE netlist, counting through its
# subcircuit instances. Fails on a missing subcircuit.
proc ::sledtaps::signoff::schematic_devices {path cell} {
    set body [dict create]; set cur ""
    foreach l [split [slurp $path] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> cur]} { dict set body $cur {}; continue }
        if {[regexp -nocase {^\.ends} $l]} { set cur ""; continue }
        if {$cur ne "" && [regexp -nocase {^X} $l]} { dict lappend body $cur $l }
    }
    return [CountIn $body $cell 0]
}
proc ::sledtaps::signoff::CountIn {body cell depth} {
    if {![dict exists $body $cell]} { error "sign-off: no subcircuit $cell in the schematic" }
    if {$depth > 20} { error "sign-off: subcircuits nest too deep at $cell" }
    set n 0
    foreach l [dict get $body $cell] {
        set words [regexp -all -inline {\S+} [lindex [split $l =] 0]]
        if {[regexp -nocase {sky130_fd_pr__[np]fet_01v8} $l]} { incr n; continue }
        incr n [CountIn $body [lindex $words end] [expr {$depth + 1}]]
    }
    return $n
}

# Count the transistors (X lines naming a kit fet) of a flat SPICE netlist.
proc ::sledtaps::signoff::count_devices {path} {
    set n 0
    foreach l [split [slurp $path] \n] {
        if {[regexp -nocase {^X\S*\s.*\msky130_fd_pr__[np]fet_01v8\M} $l]} { incr n }
    }
    return $n
}

# Write a figures file: a '# run:' line, then one line per figure {figure item corner value}.
proc ::sledtaps::signoff::write_figures {path run figures} {
    set fh [open $path w]
    puts $fh "# run: $run"
    foreach f $figures { puts $fh [join $f " "] }
    close $fh
}

# Text naming this run: command, commit, date.
proc ::sledtaps::signoff::run_text {step design} {
    variable root
    set commit unknown
    catch {set commit [exec git -C $root rev-parse --short HEAD]}
    set date [clock format [clock seconds] -format %Y-%m-%dT%H:%M:%SZ -gmt 1]
    return "tclsh signoff/signoff.tcl -design [file tail $design] -step $step; commit $commit; $date"
}

# Run one sign-off step on a design folder. Returns 1 when its check passes, 0 when it fails.
proc ::sledtaps::signoff::step {step design n} {
    set top [::sledtaps::top_cell $n]
    set work [file join $design signoff]
    file mkdir $work
    set magdir [file join $design mag]
    if {![file isfile [file join $magdir $top.mag]]} { error "sign-off: no layout $magdir/$top.mag (run the compiler first)" }
    set run [run_text $step $design]
    switch -- $step {
        drc {
            magic_step drc $top $magdir $work
            set r [parse_magic_drc [file join $work drc_magic.txt]]
            lassign [dict get $r bbox] x1 y1 x2 y2
            set area [format %.6f [expr {($x2 - $x1) * ($y2 - $y1) * 1e-6}]]
            write_figures [file join $work drc.fig] $run [list \
                [list drc_magic_errors - - [dict get $r count]] [list line_area_mm2 - - $area]]
            puts "Magic drc(full) on flattened $top: [dict get $r count] error tiles; area $area mm2"
            foreach why [dict get $r rules] { puts "  $why" }
            return [expr {[dict get $r count] == 0}]
        }
        klayout {
            set gds [file normalize [file join $design $top.gds]]
            if {![file isfile $gds]} { error "sign-off: missing GDS $gds" }
            set deck [file join $::env(PDK_ROOT) $::spec::kit libs.tech klayout drc ${::spec::kit}_mr.drc]
            if {![file isfile $deck]} { error "sign-off: missing KLayout deck $deck" }
            set report [file normalize [file join $work drc_klayout.lyrdb]]
            file delete -force $report
            set log [file join $work klayout_drc.txt]
            set klayout [tool klayout]
            catch {exec $klayout -b -r $deck -rd input=$gds -rd top_cell=$top -rd report=$report \
                       -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 < /dev/null > $log 2>@1}
            set items [parse_lyrdb $report]
            write_figures [file join $work klayout.fig] $run [list [list drc_klayout_items - - $items]]
            puts "KLayout $::spec::kit deck (feol, beol, offgrid) on $top.gds: $items items"
            return [expr {$items == 0}]
        }
        lvs {
            magic_step lvs $top $magdir $work
            set lay [file join $work ${top}_lvs.spice]
            set sch [file join $design $top.spice]
            slurp $lay; slurp $sch
            set setup [file join $::env(PDK_ROOT) $::spec::kit libs.tech netgen ${::spec::kit}_setup.tcl]
            if {![file isfile $setup]} { error "sign-off: missing netgen setup $setup" }
            set report [file join $work lvs.out]
            file delete -force $report
            set log [file join $work netgen.txt]
            set netgen [tool netgen]
            catch {exec $netgen -batch lvs "$lay $top" "$sch $top" $setup $report -json \
                       < /dev/null > $log 2>@1}
            foreach l [split [slurp $log] \n] {
                if {[regexp -nocase {^error|couldn't|no such file|syntax error} $l]} {
                    error "sign-off: netgen reported: $l"
                }
            }
            set r [parse_lvs $report]
            write_figures [file join $work lvs.fig] $run [list [list lvs_clean - - [dict get $r clean]]]
            puts "netgen LVS $top: [dict get $r final] -> [expr {[dict get $r clean] ? {clean} : {NOT clean}}]"
            return [dict get $r clean]
        }
        pex {
            magic_step pex $top $magdir $work
            set path [file join $work ${top}_pex.spice]
            # the flattened copy is named <top>_pexflat: give the subcircuit the top cell's name
            set text [string map [list "${top}_pexflat" $top] [slurp $path]]
            set fh [open $path w]; puts -nonewline $fh $text; close $fh
            set n [count_devices $path]
            set want [schematic_devices [file join $design $top.spice] $top]
            write_figures [file join $work pex.fig] "$run; Magic C-only extraction (coupling included, no resistance) of a flattened copy" \
                [list [list pex_transistor_mismatch - - [expr {abs($n - $want)}]]]
            puts "Magic C-only parasitic extraction of $top: $n transistors in $path, the schematic has $want"
            return [expr {$n == $want && $n > 0}]
        }
        guard {
            set r [guard_rings $magdir $top]
            set m [dict get $r missing]
            write_figures [file join $work guard.fig] $run [list [list stages_without_guard_ring - - [llength $m]]]
            puts "Guard rings: [dict get $r stages] stage instances, [llength $m] without a full guard ring on every device $m"
            return [expr {[llength $m] == 0}]
        }
        default { error "sign-off: unknown step '$step' (drc, klayout, lvs, pex or guard)" }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set opts [dict create design "" size $::spec::default_size step ""]
    foreach {k v} $argv { dict set opts [string trimleft $k -] $v }
    if {[catch {
        set n [::sledtaps::validate_size [dict get $opts size]]
        set design [dict get $opts design]
        if {$design eq ""} { set design [file join $::sledtaps::signoff::root build line$n] }
        set ok [::sledtaps::signoff::step [dict get $opts step] $design $n]
    } msg]} {
        puts stderr $msg
        exit 1
    }
    exit [expr {$ok ? 0 : 1}]
}
