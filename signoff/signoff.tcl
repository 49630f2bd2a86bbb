# sled-taps sign-off of the GDS the compiler delivers: DRC (Magic and the kit's KLayout deck),
# LVS (Magic extraction, netgen), parasitic extraction (Magic, C only), the guard rings and the
# joins by conductors (KLayout, signoff/conductors.py). Command line:
#   tclsh signoff/signoff.tcl -design build/line8 -size 8 -step drc|klayout|lvs|pex|guard|joined
# Every step judges <design>/sledtaps_line<N>.gds: the Magic steps read it into a fresh Magic
# (gds read, in a folder of their own) and never the .mag files, which are the compiler's
# intermediates; the KLayout steps read the same file. Each step first deletes its figures
# file, then writes its report into <design>/signoff/ and its figures into
# <design>/signoff/<step>.fig (the figures-file form spec/check.tcl reads, with a '# build:'
# line naming the GDS it judged by its SHA-256, spec/build.tcl). It exits 1 when its check fails
# or cannot run (a missing tool, file or report section, or an unparsed report is a failure,
# never a pass; a step that cannot run leaves no figures file). Magic, netgen and KLayout exit 0
# whatever they find: their outputs are parsed here.

namespace eval ::sledtaps::signoff {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # the steps, in the order the main job runs them; step S writes <design>/signoff/S.fig
    variable steps {drc klayout lvs pex guard joined}
    # the line that opens one comparison of a netgen report: a subcircuit's summary, or two cells
    # compared as black boxes
    variable SectionStart {^(?:Subcircuit summary:|Circuit 1 cell \S+ and Circuit 2 cell \S+ are black boxes\.)$}
}
source [file join $::sledtaps::signoff::root compiler sledtaps.tcl]
source [file join $::sledtaps::signoff::root spec build.tcl]
source [file join $::sledtaps::signoff::root signoff conductors.tcl]
source [file join $::sledtaps::signoff::root signoff named_nets.tcl]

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

# Run one step of signoff/magic_steps.tcl in a fresh Magic that reads the GDS. Arguments: step
# (drc, lvs or pex), top cell, path of the GDS, the step's work folder. Result: nothing; fails
# unless the step's .done marker was written and Magic's log names no missing cell or failure.
proc ::sledtaps::signoff::magic_step {step top gds work} {
    set rc [::sledtaps::validate_kit $::spec::kit]
    set magic [tool magic]
    file delete -force [file join $work $step.done]
    # a folder of its own, emptied: no .mag or .ext file of an earlier run can stand in for a
    # cell of the GDS
    set here [file join $work magic_$step]
    file delete -force $here
    file mkdir $here
    set ::env(SLEDTAPS_TOP) $top
    set ::env(SLEDTAPS_GDS) [file normalize $gds]
    set ::env(SLEDTAPS_HERE) [file normalize $here]
    set ::env(SLEDTAPS_WORK) [file normalize $work]
    set ::env(SLEDTAPS_STEP) $step
    variable root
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

# Parse a netgen LVS report (only its last run counts when it holds several). One rule for every
# comparison netgen reports, of a subcircuit or of the top cell: it is clean when netgen reports
# 'Netlists match uniquely.' and 'Cell pin lists are equivalent.' for it (a black box: its pin
# lists equivalent). Any other comparison (port errors, pin lists altered to match or not
# matching, netlists that do not match, symmetries, property errors) fails the report, unless
# netgen then flattened that cell into the cells that instance it ('Flattening non-matched
# subcircuits', right after its comparison) and the flattened comparison matches: its devices
# are compared again there, up to the top cell, whose final result must read 'Circuits match
# uniquely.'. Property errors anywhere fail the report.
# Result: a dict with clean (1 or 0), final (the first line after the last 'Final result:') and
# notes (one text for each comparison that was not clean: the cell, what netgen reported, and
# why it passes or fails). Fails when the report has no final result, no comparison in its last
# run, or a comparison whose cells or verdict cannot be read.
proc ::sledtaps::signoff::parse_lvs {path} {
    variable SectionStart
    set text [slurp $path]
    set at [string last "Final result:" $text]
    if {$at < 0} { error "sign-off: $path: no 'Final result:' in the netgen report" }
    set final [string trim [string range $text [expr {$at + 13}] end]]
    set final_line [lindex [split $final \n] 0]
    set final_clean [expr {$final_line eq "Circuits match uniquely."}]
    foreach bad {{failed} {do not match} {port errors} {symmetries}} {
        if {[string first $bad $final] >= 0} { set final_clean 0 }
    }
    # the last run: from its first comparison after the previous final result (what lies
    # between is the previous run's closing lists and this run's flattening of device cells)
    set from 0
    set prev [string last "Final result:" $text [expr {$at - 1}]]
    if {$prev >= 0} {
        set from $at
        if {[regexp -indices -line -start $prev $SectionStart $text where] && [lindex $where 0] < $at} {
            set from [lindex $where 0]
        }
    }
    set last_run [string range $text $from [expr {$at - 1}]]
    # property errors (a device's W or L past the tolerance) are reported as 'Netlists match
    # uniquely with property errors.' and 'The following cells had property errors:' while the
    # final result of the top cell may read 'Circuits match uniquely.'
    set properties [expr {[string first "property errors" [string tolower "$last_run\n$final"]] >= 0}]
    set clean [expr {$final_clean && !$properties}]
    set notes {}
    if {$properties} { lappend notes "property errors reported: fails" }
    set sections [LvsSections $path $last_run]
    if {[llength $sections] == 0} { error "sign-off: $path: no comparison of a cell in the netgen report's last run" }
    set k 0
    foreach s $sections {
        incr k
        if {[dict get $s ok]} continue
        set said [lmap v [concat [dict get $s results] [dict get $s pins]] {string cat ' $v '}]
        if {![dict get $s box] && [llength [dict get $s results]] == 0} { lappend said "no 'Netlists' verdict" }
        if {[llength [dict get $s pins]] == 0} { lappend said "no 'Cell pin lists' line" }
        set said "[dict get $s cell][expr {$k == [llength $sections] ? {, the top cell} : {}}]: [join $said {, }]"
        if {[dict get $s flattened] && $final_clean} {
            lappend notes "$said; netgen flattened it into the cells that instance it and the flattened comparison matches (final result '$final_line'): passes"
        } elseif {[dict get $s flattened]} {
            lappend notes "$said; netgen flattened it into the cells that instance it and the flattened comparison does not match: fails"
        } else {
            lappend notes "$said; not flattened: fails"
            set clean 0
        }
    }
    if {!$final_clean} { lappend notes "final result '$final_line': fails" }
    return [dict create clean $clean final $final_line notes $notes]
}

# The comparisons of one run of a netgen report: one section from each 'Subcircuit summary:'
# or black-box line ('Circuit 1 cell A and Circuit 2 cell B are black boxes.') to the next.
# Arguments: path (for messages), the run's text. Result: a list of dicts cell (A, or A/B when
# the names differ), results (the 'Netlists ...' lines), pins (the 'Cell pin lists ...' or
# 'Cells have no pins ...' lines), flattened (1 when 'Flattening non-matched subcircuits'
# follows), box (1 for black boxes), ok (1 for exactly one result 'Netlists match uniquely.',
# none for black boxes, and exactly one pin line, an equivalent one).
proc ::sledtaps::signoff::LvsSections {path run} {
    variable SectionStart
    set starts [regexp -all -indices -line -inline $SectionStart $run]
    set out {}
    for {set k 0} {$k < [llength $starts]} {incr k} {
        set a [lindex $starts $k 0]
        set b [expr {$k + 1 < [llength $starts] ? [lindex $starts [expr {$k + 1}] 0] - 1 : [string length $run]}]
        set sec [string range $run $a $b]
        if {[regexp {^Circuit 1 cell (\S+) and Circuit 2 cell (\S+) are black boxes} $sec -> c1 c2]} {
            set box 1
        } elseif {[regexp {^Subcircuit summary:\nCircuit 1: *(\S+) *\|Circuit 2: *(\S+)} $sec -> c1 c2]} {
            set box 0
        } else {
            error "sign-off: $path: a comparison whose cells cannot be read: '[string range $sec 0 200]'"
        }
        set results [lmap l [regexp -all -line -inline {^Netlists .*$} $sec] {string trim $l}]
        set pins [lmap l [regexp -all -line -inline {^(?:Cell pin lists .*|Cells have no pins.*)$} $sec] {string trim $l}]
        set flattened [regexp -line {^\s*Flattening non-matched subcircuits } $sec]
        set good_pins [expr {[llength $pins] == 1 && [lindex $pins 0] in {{Cell pin lists are equivalent.} {Cells have no pins;  pin matching not needed.}}}]
        if {$box} {
            set ok [expr {[llength $results] == 0 && $good_pins}]
        } else {
            set ok [expr {$results eq {{Netlists match uniquely.}} && $good_pins}]
        }
        lappend out [dict create cell [expr {$c1 eq $c2 ? $c1 : "$c1/$c2"}] box $box \
                         results $results pins $pins flattened $flattened ok $ok]
    }
    return $out
}

# Run netgen's LVS (the kit's setup) on two netlists. Arguments: layout netlist, its cell,
# schematic netlist, its cell, report path, log path. Result: nothing; fails when netgen is not
# on PATH, the kit's setup is missing, netgen's log reports an error or it writes no report (or
# an empty one).
proc ::sledtaps::signoff::run_netgen {lay laycell sch schcell report log} {
    set setup [file join $::env(PDK_ROOT) $::spec::kit libs.tech netgen ${::spec::kit}_setup.tcl]
    if {![file isfile $setup]} { error "sign-off: missing netgen setup $setup" }
    file delete -force $report
    set netgen [tool netgen]
    catch {exec $netgen -batch lvs "$lay $laycell" "$sch $schcell" $setup $report -json \
               < /dev/null > $log 2>@1}
    foreach l [split [slurp $log] \n] {
        if {[regexp -nocase {^error|couldn't|no such file|syntax error} $l]} {
            error "sign-off: netgen reported: $l"
        }
    }
    slurp $report
    return
}

# The kit device model (a word sky130_fd_pr__..., lower case) named on a device line, or "".
proc ::sledtaps::signoff::KitModel {line} {
    foreach w [regexp -all -inline {\S+} $line] {
        if {[string first = $w] >= 0} break
        if {[string match -nocase sky130_fd_pr__* $w]} { return [string tolower $w] }
    }
    return ""
}

# Kit devices of a subcircuit of a hierarchical SPICE netlist by model (transistors, poly
# resistors, MiM capacitors, each model a kind), counting through its subcircuit instances.
# Result: a dict model -> count. Fails on a missing subcircuit.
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
    set n [dict create]
    foreach l [dict get $body $cell] {
        set model [KitModel $l]
        if {$model ne ""} { dict incr n $model; continue }
        set words [regexp -all -inline {\S+} [lindex [split $l =] 0]]
        dict for {m k} [CountIn $body [lindex $words end] [expr {$depth + 1}]] { dict incr n $m $k }
    }
    return $n
}

# The transistors (models sky130_fd_pr__nfet_01v8, _pfet_01v8) of a dict model -> count.
proc ::sledtaps::signoff::transistors {counts} {
    set n 0
    dict for {m k} $counts { if {[regexp {^sky130_fd_pr__[np]fet_01v8$} $m]} { incr n $k } }
    return $n
}

# Kit devices (X lines naming a sky130_fd_pr__ model) of a flat SPICE netlist by model.
# Result: a dict model -> count.
proc ::sledtaps::signoff::count_devices {path} {
    set n [dict create]
    foreach l [split [slurp $path] \n] {
        if {![regexp -nocase {^X} $l]} continue
        set model [KitModel $l]
        if {$model ne ""} { dict incr n $model }
    }
    return $n
}

# Devices one dict model -> count has more or fewer than another, summed over every model
# either names.
proc ::sledtaps::signoff::count_mismatch {a b} {
    set off 0
    foreach m [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
        set x [expr {[dict exists $a $m] ? [dict get $a $m] : 0}]
        set y [expr {[dict exists $b $m] ? [dict get $b $m] : 0}]
        incr off [expr {abs($x - $y)}]
    }
    return $off
}

# Counts as text: "model count, ..." with the sky130_fd_pr__ prefix left off.
proc ::sledtaps::signoff::counts_text {counts} {
    join [lmap m [lsort [dict keys $counts]] { string cat [string map {sky130_fd_pr__ {}} $m] " " [dict get $counts $m] }] ", "
}

# Write a figures file: a '# run:' line, a '# build:' line, then one line per figure
# {figure item corner value}. Arguments: path, run text, build text (spec/build.tcl), figures.
proc ::sledtaps::signoff::write_figures {path run build figures} {
    set fh [open $path w]
    puts $fh "# run: $run"
    puts $fh "# build: $build"
    foreach f $figures { puts $fh [join $f " "] }
    close $fh
}

# Text naming this run: command, commit (marked when the work tree differs from it), date.
proc ::sledtaps::signoff::run_text {step design} {
    variable root
    set commit [::spec::build::commit_text $root]
    set date [clock format [clock seconds] -format %Y-%m-%dT%H:%M:%SZ -gmt 1]
    return "tclsh signoff/signoff.tcl -design [file tail $design] -step $step; commit $commit; $date"
}

# Run one sign-off step on a design folder. Arguments: step, design folder, size. Result: 1
# when its check passes, 0 when it fails; an error when it cannot run. Its figures file is
# deleted before anything else, so a step that fails to run leaves none behind.
proc ::sledtaps::signoff::step {step design n} {
    variable steps
    if {$step ni $steps} { error "sign-off: unknown step '$step' ([join $steps {, }])" }
    set top [::sledtaps::top_cell $n]
    set work [file join $design signoff]
    file mkdir $work
    set fig [file join $work $step.fig]
    file delete -force $fig
    set gds [file normalize [file join $design $top.gds]]
    if {![file isfile $gds]} { error "sign-off: no layout: missing GDS $gds (run the compiler first)" }
    set build [::spec::build::of_gds $gds]
    set run [run_text $step $design]
    set ok [Step$step $top $gds $design $work $n $run $build]
    # the GDS must be the one judged from start to end
    if {[::spec::build::of_gds $gds] ne $build} {
        file delete -force $fig
        error "sign-off: $gds changed while step $step ran"
    }
    return $ok
}

proc ::sledtaps::signoff::Stepdrc {top gds design work n run build} {
    magic_step drc $top $gds $work
    set r [parse_magic_drc [file join $work drc_magic.txt]]
    lassign [dict get $r bbox] x1 y1 x2 y2
    set area [format %.6f [expr {($x2 - $x1) * ($y2 - $y1) * 1e-6}]]
    write_figures [file join $work drc.fig] $run $build [list \
        [list drc_magic_errors - - [dict get $r count]] [list line_area_mm2 - - $area]]
    puts "Magic drc(full) on flattened $top read from [file tail $gds]: [dict get $r count] error tiles; area $area mm2 ([format %.3f [expr {$x2 - $x1}]] um x [format %.3f [expr {$y2 - $y1}]] um)"
    foreach why [dict get $r rules] { puts "  $why" }
    return [expr {[dict get $r count] == 0}]
}

# The kit's KLayout deck with feol, beol, offgrid and floating_met (a block: every metal piece
# must reach a via or contact).
proc ::sledtaps::signoff::Stepklayout {top gds design work n run build} {
    set deck [file join $::env(PDK_ROOT) $::spec::kit libs.tech klayout drc ${::spec::kit}_mr.drc]
    if {![file isfile $deck]} { error "sign-off: missing KLayout deck $deck" }
    set report [file normalize [file join $work drc_klayout.lyrdb]]
    file delete -force $report
    set log [file join $work klayout_drc.txt]
    set klayout [tool klayout]
    catch {exec $klayout -b -r $deck -rd input=$gds -rd top_cell=$top -rd report=$report \
               -rd feol=1 -rd beol=1 -rd offgrid=1 -rd floating_met=1 -rd thr=1 < /dev/null > $log 2>@1}
    set items [parse_lyrdb $report]
    write_figures [file join $work klayout.fig] $run $build [list [list drc_klayout_items - - $items]]
    puts "KLayout $::spec::kit deck (feol, beol, offgrid, floating_met) on [file tail $gds]: $items items"
    return [expr {$items == 0}]
}

# LVS: netgen's comparison of Magic's extraction of the GDS with the schematic, scored by
# parse_lvs, and the nets the benches find by name (signoff/named_nets.tcl) each the net of
# that name in the schematic. lvs_clean is 1 only when both hold.
proc ::sledtaps::signoff::Steplvs {top gds design work n run build} {
    set sch [file join $design $top.spice]
    slurp $sch
    magic_step lvs $top $gds $work
    set lay [file join $work ${top}_lvs.spice]
    slurp $lay
    set report [file join $work lvs.out]
    run_netgen $lay $top $sch $top $report [file join $work netgen.txt]
    set r [parse_lvs $report]
    set named [::sledtaps::named_nets::check $lay $sch $top]
    set clean [dict get $r clean]
    foreach m $named { if {![dict get $m ok]} { set clean 0 } }
    write_figures [file join $work lvs.fig] $run $build [list [list lvs_clean - - $clean]]
    puts "netgen LVS $top (layout extracted from [file tail $gds]): [dict get $r final] -> [expr {$clean ? {clean} : {NOT clean}}]"
    foreach note [dict get $r notes] { puts "  $note" }
    foreach m $named {
        puts "  net [dict get $m name] ([dict get $m what]), found by name as the benches find it: [dict get $m why]: [expr {[dict get $m ok] ? {passes} : {fails}}]"
    }
    return $clean
}

# C-only extraction of a flattened copy of the GDS's top cell. The post-layout netlist carries
# the build line in its header ('* build: ...'), which the bench runner copies into its figures.
# Its kit devices are counted by model (transistors, poly resistors, MiM capacitors) against the
# schematic's; the figure pex_device_mismatch is the number of devices of any model that
# the post-layout netlist has more or fewer than the schematic (the row's figure name predates
# the resistors and capacitors).
proc ::sledtaps::signoff::Steppex {top gds design work n run build} {
    # the schematic first: without it nothing can be judged, so Magic does not run
    set want [schematic_devices [file join $design $top.spice] $top]
    set path [file join $work ${top}_pex.spice]
    file delete -force $path
    magic_step pex $top $gds $work
    # the flattened copy is named <top>_pexflat: give the subcircuit the top cell's name
    set text [string map [list "${top}_pexflat" $top] [slurp $path]]
    set fh [open $path w]
    puts $fh "* build: $build"
    puts -nonewline $fh $text
    close $fh
    set lay [count_devices $path]
    set v [pex_verdict $lay $want]
    write_figures [file join $work pex.fig] "$run; Magic C-only extraction (coupling included, no resistance) of a flattened copy; kit devices counted by model" $build \
        [list [list pex_device_mismatch - - [dict get $v off]]]
    puts "Magic C-only parasitic extraction of $top read from [file tail $gds]: [transistors $lay] transistors in $path, the schematic has [transistors $want]; devices by model: post-layout [counts_text $lay]; schematic [counts_text $want]; [dict get $v off] off"
    if {[transistors $lay] == 0} { puts "  no transistor in the post-layout netlist: fails" }
    return [dict get $v ok]
}

# The PEX step's verdict on device counts. Arguments: the post-layout netlist's and the
# schematic's kit devices (dicts model -> count). Result: a dict off (devices of any model the
# post-layout netlist has more or fewer than the schematic) and ok (1 when off is 0 and the
# post-layout netlist holds more than zero transistors).
proc ::sledtaps::signoff::pex_verdict {lay want} {
    set off [count_mismatch $lay $want]
    dict create off $off ok [expr {$off == 0 && [transistors $lay] > 0}]
}

# Guard rings (statement of work, use case 3): every transistor the GDS holds must sit in the
# well of its kind and in a closed tap ring of its kind tied by conductors to its rail (nfet:
# outside nwell, p-tap to vss; pfet: in nwell, n-tap to vdd; kinds by implant,
# signoff/conductors.py). The check cannot run (an error) when it finds another number of
# transistors than the schematic holds.
proc ::sledtaps::signoff::Stepguard {top gds design work n run build} {
    # the schematic first: without it nothing can be judged, so KLayout does not run
    set want [transistors [schematic_devices [file join $design $top.spice] $top]]
    set r [Conductors $top $gds $design $work guard]
    set bad {}
    foreach d [dict get $r devices] {
        if {[::sledtaps::conductors::bad_device $d]} { lappend bad $d }
    }
    set found [llength [dict get $r devices]]
    if {$found != $want} {
        error "sign-off: the guard check found $found transistors in [file tail $gds], the schematic has $want: it cannot judge every device"
    }
    write_figures [file join $work guard.fig] $run $build [list [list devices_without_guard_ring - - [llength $bad]]]
    puts "Guard rings in [file tail $gds]: $found transistors, [llength $bad] without the well of their kind and a closed ring of their kind tied by conductors to their rail"
    foreach d $bad {
        set loop [expr {[dict exists $d extra loop] ? " (loop [dict get $d extra loop])" : ""}]
        puts "  [dict get $d kind] at [dict get $d x] [dict get $d y] in [dict get $d inst] ([dict get $d cell]): well [dict get $d well], ring [dict get $d ring]$loop, tie [dict get $d tie]"
    }
    return [expr {[llength $bad] == 0}]
}

# Joined by conductors, not by a well: the nets that Magic's extraction (and so LVS) joins
# through an nwell or the substrate must also be one piece through diffusion, poly, local
# interconnect, metals, contacts and vias; and each top-level pin name must land on one
# conductor net.
proc ::sledtaps::signoff::Stepjoined {top gds design work n run build} {
    set r [Conductors $top $gds $design $work joined]
    set s [dict get $r summary]
    set count [expr {[dict get $s joined] + [dict get $s split_pins]}]
    write_figures [file join $work joined.fig] $run $build [list [list nets_joined_through_well - - $count]]
    puts "Joins by conductors in [file tail $gds]: [dict get $r nets] conductor nets; [dict get $s joined] nets joined only through nwell or substrate, [dict get $s split_pins] pin names on more than one conductor net"
    foreach j [dict get $r joined] {
        set pins [expr {[llength [dict get $j pins]] ? [join [dict get $j pins] ,] : "no pin"}]
        puts "  a net of $pins joined only through a well or the substrate: [dict get $j pieces] conductor pieces, at [join [lmap p [dict get $j at] {join $p ,}] {; }] um"
    }
    foreach {name nets} [dict get $r pins] {
        if {$nets != 1} { puts "  pin $name lands on $nets conductor nets" }
    }
    return [expr {$count == 0}]
}

# Run signoff/conductors.py on the GDS into <work>/conductors_<step>.txt and parse the report.
proc ::sledtaps::signoff::Conductors {top gds design work step} {
    set report [file normalize [file join $work conductors_$step.txt]]
    ::sledtaps::conductors::run_report $gds $top $report
    ::sledtaps::conductors::parse_report $report
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set opts [::sledtaps::parse_args $argv [dict create design "" size $::spec::default_size step ""]]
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
