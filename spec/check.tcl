# The specification checker of sled-taps: holds every measured figure against the
# specification table (spec.tcl) and fails on a miss, as the CI rules of the *sled-taps
# statement of work* ask ("a script holds each measured figure against the specification
# table").
#
#   tclsh spec/check.tcl ?-size N? ?-form full|short? -gds GDS FIGFILE ?FIGFILE ...?
#
# A figures file holds one figure a line, '<figure> <item> <point> <value>' (point: a
# corner_temp name such as sf_-40, a Monte Carlo point such as sf_mm_-40, or '-'), comments
# starting with '#', exactly one line '# run: <text>' naming the run that made it and exactly
# one line '# build: gds sha256 <hex> <file>' naming the GDS it was measured on (spec/build.tcl).
# -gds names the delivered GDS of the build being checked: a figures file made from another
# GDS, or older than it, is refused (the check cannot run: exit 2), so figures left by an
# earlier run never count.
# -form (default full) names the form judged (spec.tcl, 'Points and forms'): the full form
# needs a figure at every point of every row and the full Monte Carlo sample count; the short
# form (CI) needs the short form's points and sample count, and says which points it left to
# the main job. A file holding a figure at a point must carry one line '# form: full' or
# '# form: short' equal to -form; one without that line, with another form, or with the line
# twice is refused (exit 2). A file of figures without points (the sign-off steps' files) may
# omit the line; when it has one, it must be the form judged.
# Output: a FORM line naming the points judged, one line 'PASS|FAIL id item point value
# limit' per required figure of a gating row, NOT BUILT lines for rows with built no, MAIN JOB
# ONLY lines for rows with no point in the short form, PRINTED lines for figures of stretch and
# model rows (they gate nothing), one WORST line per gating row, then a summary.
# Exit status: 0 when every gating row passes, 1 when a gating figure fails or is missing,
# 2 when the check cannot run (bad arguments, no -gds, a file missing, unreadable, empty,
# without its run or build line, of another build or older than the GDS, with an unparsed line
# or a repeated figure key).
#
# Sourcing this file (e.g. from tests) defines namespace ::spec::check and runs nothing.

source [file join [file dirname [file normalize [info script]]] spec.tcl]
source [file join [file dirname [file normalize [info script]]] build.tcl]

namespace eval ::spec::check {
    # Kinds of row that gate when built; stretch and model rows are printed only.
    variable gating_kinds {binding derived signoff}
    variable printed_kinds {stretch model}
    # Units whose figures are whole numbers: 'just past' a limit is one unit there.
    variable count_units {count bool}
}

# Raise an input error that makes the check unable to run.
# Arguments: where (e.g. 'file:line' or a file name), message. Never returns.
proc ::spec::check::InputError {where message} {
    return -code error -errorcode {SPEC INPUT} "$where: $message"
}

# ---------------------------------------------------------------- the table, as the check reads it

# Whether a row gates CI. Argument: row dict. Result: 1 for a built binding, derived or
# sign-off row, else 0.
proc ::spec::check::is_gating {row} {
    variable gating_kinds
    expr {[dict get $row kind] in $gating_kinds && [dict get $row built] eq "yes"}
}

# Whether a row is only printed (stretch or model). Argument: row dict. Result: 1 or 0.
proc ::spec::check::is_printed_only {row} {
    variable printed_kinds
    expr {[dict get $row kind] in $printed_kinds}
}

# Items a row is taken per at a size. Arguments: row dict, size. Result: list of item names:
# {-} for a row without items, tap0..tap<size> for 'taps'. Fails on any other items field.
proc ::spec::check::items_of {row size} {
    set items [dict get $row items]
    switch -- $items {
        - { return [list -] }
        taps {
            set out {}
            for {set i 0} {$i <= $size} {incr i} { lappend out tap$i }
            return $out
        }
        default { error "spec row [dict get $row id]: unknown items '$items'" }
    }
}

# Corner-temperature names (points) a row is judged at. Argument: row dict (as the table
# holds it, or as ::spec::row_in_form cut it to a form). Result: the row's points
# (::spec::pairs_of), or {-} for a row without corners.
proc ::spec::check::corners_of {row} {
    set pairs [::spec::pairs_of $row]
    if {[llength $pairs] == 0} { return [list -] }
    return $pairs
}

# Every (item, corner) a row needs a figure for. Arguments: row dict, size.
# Result: list of {item corner} pairs, items outer, corners inner.
proc ::spec::check::required {row size} {
    set out {}
    foreach item [items_of $row $size] {
        foreach corner [corners_of $row] { lappend out [list $item $corner] }
    }
    return $out
}

# Check that a gating row can be judged: a figure name and at least one numeric limit.
# Argument: row dict. Result: nothing; fails naming the row otherwise.
proc ::spec::check::CheckRow {row} {
    set id [dict get $row id]
    if {[dict get $row figure] eq "-"} { error "spec row $id: gating row without a figure" }
    set limits 0
    foreach side {min max} {
        set v [dict get $row $side]
        if {$v eq "-"} continue
        if {![is_number $v]} { error "spec row $id: $side '$v' is not a number" }
        incr limits
    }
    if {$limits == 0} { error "spec row $id: gating row without a limit" }
}

# The limit of a row as one word for printing. Argument: row dict.
# Result: e.g. '<=4.0', '>=10.0', '>=0.25,<=0.75', or 'none'.
proc ::spec::check::limit_text {row} {
    set parts {}
    if {[dict get $row min] ne "-"} { lappend parts ">=[dict get $row min]" }
    if {[dict get $row max] ne "-"} { lappend parts "<=[dict get $row max]" }
    if {[llength $parts] == 0} { return none }
    return [join $parts ,]
}

# Figure names, items and corners that a figures file may hold at a size: those some row of
# the table names. Argument: size. Result: dict figure -> {items LIST corners LIST}.
proc ::spec::check::known_keys {size} {
    set known [dict create]
    foreach row [::spec::rows] {
        set figure [dict get $row figure]
        if {$figure eq "-"} continue
        set items [items_of $row $size]
        set corners [corners_of $row]
        if {[dict exists $known $figure]} {
            set items [lsort -unique [concat [dict get $known $figure items] $items]]
            set corners [lsort -unique [concat [dict get $known $figure corners] $corners]]
        }
        dict set known $figure [dict create items $items corners $corners]
    }
    return $known
}

# Check a size argument. Argument: size. Result: the size; fails unless it is one of the
# table's sizes (::spec::sizes).
proc ::spec::check::check_size {size} {
    if {$size ni $::spec::sizes} {
        InputError -size "size '$size' is not one of the specification's sizes ($::spec::sizes)"
    }
    return $size
}

# What a row's note says, or 'not built' for a row with built no and no note.
# Argument: row dict. Result: text.
proc ::spec::check::note_of {row} {
    set note [dict get $row note]
    if {$note eq "-"} { return [expr {[dict get $row built] eq "yes" ? "" : "not built"}] }
    return $note
}

# ---------------------------------------------------------------- numbers and worst values

# Whether a string is a finite decimal number (no nan, inf, hex, or empty string).
# Argument: string. Result: 1 or 0.
proc ::spec::check::is_number {s} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $s]} { return 0 }
    set x [expr {double($s)}]
    expr {abs($x) <= 1.7976931348623157e308}
}

# Greatest of a list of numbers. Argument: non-empty list. Result: the greatest value.
proc ::spec::check::greatest {values} {
    if {[llength $values] == 0} { error "greatest: no values" }
    set best [lindex $values 0]
    foreach v $values { if {$v > $best} { set best $v } }
    return $best
}

# Least of a list of numbers. Argument: non-empty list. Result: the least value.
proc ::spec::check::least {values} {
    if {[llength $values] == 0} { error "least: no values" }
    set best [lindex $values 0]
    foreach v $values { if {$v < $best} { set best $v } }
    return $best
}

# The later of a rising and a falling delay (the greater). Arguments: two delays.
proc ::spec::check::later_of {rise fall} { greatest [list $rise $fall] }

# The earlier of a rising and a falling delay (the lesser). Arguments: two delays.
proc ::spec::check::earlier_of {rise fall} { least [list $rise $fall] }

# Margin of a value inside a row's limits: positive inside, zero on a limit, negative past it;
# for a row with both limits, the smaller of the two margins.
# Arguments: row dict, value. Result: a number in the row's unit.
proc ::spec::check::margin {row value} {
    set margins {}
    if {[dict get $row min] ne "-"} { lappend margins [expr {double($value) - [dict get $row min]}] }
    if {[dict get $row max] ne "-"} { lappend margins [expr {[dict get $row max] - double($value)}] }
    if {[llength $margins] == 0} { error "spec row [dict get $row id]: no limit to take a margin from" }
    least $margins
}

# Worst of several values of one row: the greatest for a max-only row, the least for a
# min-only row, the one with the least margin for a row with both limits (the first of equals).
# Arguments: row dict, non-empty list of values. Result: one of the values.
proc ::spec::check::worst_for {row values} { Pick $row $values worst }

# Best of several values of one row: the opposite choice to worst_for.
# Arguments: row dict, non-empty list of values. Result: one of the values.
proc ::spec::check::best_for {row values} { Pick $row $values best }

# The worst or the best (sense) of several values of one row, as worst_for says.
proc ::spec::check::Pick {row values sense} {
    if {[llength $values] == 0} { error "${sense}_for: no values" }
    set hasmin [expr {[dict get $row min] ne "-"}]
    set hasmax [expr {[dict get $row max] ne "-"}]
    set worst [expr {$sense eq "worst"}]
    if {$hasmax && !$hasmin} { return [expr {$worst ? [greatest $values] : [least $values]}] }
    if {$hasmin && !$hasmax} { return [expr {$worst ? [least $values] : [greatest $values]}] }
    set pick [lindex $values 0]
    foreach v $values {
        set m [margin $row $v]; set p [margin $row $pick]
        if {$worst ? $m < $p : $m > $p} { set pick $v }
    }
    return $pick
}

# The figure of a row over the samples of a Monte Carlo: the worst value (worst_for) over the
# values of every sample. Arguments: row dict, list of samples, each a non-empty list of
# values (e.g. every tap's high fraction in every counted period of that sample). Result: one
# of the values. Fails on no samples, a sample without values (a sample is never dropped) or a
# value that is not a finite decimal number.
proc ::spec::check::reduce_samples {row samples} {
    if {[llength $samples] == 0} { error "reduce_samples: no samples" }
    set values {}
    set i 0
    foreach sample $samples {
        if {[llength $sample] == 0} { error "reduce_samples: sample $i has no values" }
        foreach v $sample {
            if {![is_number $v]} { error "reduce_samples: sample $i: '$v' is not a finite decimal number" }
            lappend values $v
        }
        incr i
    }
    worst_for $row $values
}

# ---------------------------------------------------------------- figures files

# Parse one figures file. Arguments: path, size.
# Result: dict with keys 'file', 'run' (the run text), 'build' (the text of its '# build:'
# line, empty when it has none), 'form' (full or short from its '# form:' line, empty when it
# has none) and 'figures' (a list of dicts with figure item corner value line). Fails
# (errorcode SPEC INPUT, message naming file and line) on a missing, unreadable or
# empty file, a missing or repeated run line, a repeated build or form line, a form line
# naming no form of the specification, a line with the
# wrong field count, a value that is not a finite decimal number, or a figure, item or
# corner that no row of the table names at this size.
proc ::spec::check::parse_file {path size} {
    check_size $size
    if {![file exists $path]} { InputError $path "no such file" }
    if {![file isfile $path]} { InputError $path "not a regular file" }
    if {[catch {open $path r} chan]} { InputError $path "cannot read: $chan" }
    if {[catch {read $chan} text]} {
        close $chan
        InputError $path "cannot read: $text"
    }
    close $chan
    if {[string trim $text] eq ""} { InputError $path "empty file" }

    set known [known_keys $size]
    set run ""
    set runline 0
    set build ""
    set buildline 0
    set form ""
    set formline 0
    set figures {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set where $path:$lineno
        set trimmed [string trim $line]
        if {$trimmed eq ""} continue
        if {[string index $trimmed 0] eq "#"} {
            if {[regexp {^#\s*run:(.*)$} $trimmed -> runtext]} {
                if {$runline} { InputError $where "second '# run:' line (the first is line $runline)" }
                set run [string trim $runtext]
                if {$run eq ""} { InputError $where "'# run:' line without text" }
                set runline $lineno
            } elseif {[regexp {^#\s*build:(.*)$} $trimmed -> buildtext]} {
                if {$buildline} { InputError $where "second '# build:' line (the first is line $buildline)" }
                set build [string trim $buildtext]
                if {$build eq ""} { InputError $where "'# build:' line without text" }
                set buildline $lineno
            } elseif {[regexp {^#\s*form:(.*)$} $trimmed -> formtext]} {
                if {$formline} { InputError $where "second '# form:' line (the first is line $formline)" }
                set form [string trim $formtext]
                if {$form ni $::spec::forms} {
                    InputError $where "'# form:' line names '$form', not one of the specification's forms ($::spec::forms)"
                }
                set formline $lineno
            }
            continue
        }
        set fields [regexp -all -inline {\S+} $trimmed]
        if {[llength $fields] != 4} {
            InputError $where "expected '<figure> <item> <corner_temp> <value>', got [llength $fields] fields: $trimmed"
        }
        lassign $fields figure item corner value
        if {![dict exists $known $figure]} { InputError $where "figure '$figure' is named by no row of the specification table" }
        if {$item ni [dict get $known $figure items]} {
            InputError $where "item '$item' is not one of figure $figure's items at size $size ([dict get $known $figure items])"
        }
        if {$corner ni [dict get $known $figure corners]} {
            InputError $where "corner '$corner' is not one of figure $figure's corners ([dict get $known $figure corners])"
        }
        if {![is_number $value]} { InputError $where "value '$value' is not a finite decimal number" }
        lappend figures [dict create figure $figure item $item corner $corner value $value line $lineno]
    }
    if {!$runline} { InputError $path "no '# run:' line naming the run that made the figures" }
    if {[llength $figures] == 0} { InputError $path "holds no figures" }
    return [dict create file $path run $run build $build form $form figures $figures]
}

# Check that a parsed figures file was measured on the build of a GDS. Arguments: result of
# parse_file, path of the GDS, the GDS's SHA-256. Result: nothing; fails (errorcode SPEC INPUT)
# when the file has no build line, names another build, or is older than the GDS.
proc ::spec::check::check_build {parsed gds gdshash} {
    set path [dict get $parsed file]
    if {[dict get $parsed build] eq ""} { InputError $path "no '# build:' line naming the GDS the figures were measured on" }
    if {[catch {::spec::build::check_file $path [dict get $parsed build] $gds $gdshash} msg]} {
        InputError $path $msg
    }
}

# Check that a parsed figures file is of the form judged. Arguments: result of parse_file,
# form. Result: nothing; fails (errorcode SPEC INPUT) when the file holds a figure at a point
# and has no '# form:' line, or when its form line names another form.
proc ::spec::check::check_form_of_file {parsed form} {
    set path [dict get $parsed file]
    set has [dict get $parsed form]
    if {$has eq ""} {
        foreach f [dict get $parsed figures] {
            if {[dict get $f corner] ne "-"} {
                InputError $path "no '# form:' line, but figures at points (line [dict get $f line]): the form judged is '$form'"
            }
        }
        return
    }
    if {$has ne $form} { InputError $path "figures of the $has form, but the $form form is judged (-form $form)" }
}

# The SHA-256 of the GDS named by -gds. Argument: path. Result: the hash; fails (errorcode SPEC
# INPUT) on an empty path, a missing or empty file.
proc ::spec::check::gds_hash {gds} {
    if {$gds eq ""} { InputError arguments "no -gds given: the figures cannot be tied to the build they judge" }
    if {[catch {::spec::build::sha256 $gds} hash]} { InputError -gds $hash }
    return $hash
}

# Parse several figures files into one set. Arguments: list of paths, size, optionally the
# path of the GDS the figures must have been measured on (then every file must pass
# check_build against it; with no GDS given, "", the build lines are not compared), and the
# form judged (default full; every file must pass check_form_of_file).
# Result: dict 'figure item corner' -> dict value file line run. Fails as parse_file does,
# on an empty list of paths, a file of another build or older than the GDS, a file of another
# form or without its form line, and on a figure key given twice (in one file or across files).
proc ::spec::check::parse_files {paths size {gds ""} {form full}} {
    ::spec::check_form $form
    if {[llength $paths] == 0} { InputError arguments "no figures file given" }
    if {$gds ne ""} { set gdshash [gds_hash $gds] }
    set set [dict create]
    foreach path $paths {
        set parsed [parse_file $path $size]
        if {$gds ne ""} { check_build $parsed $gds $gdshash }
        check_form_of_file $parsed $form
        foreach f [dict get $parsed figures] {
            set key [list [dict get $f figure] [dict get $f item] [dict get $f corner]]
            if {[dict exists $set $key]} {
                set first [dict get $set $key]
                InputError $path:[dict get $f line] \
                    "figure key '$key' given twice (first at [dict get $first file]:[dict get $first line])"
            }
            dict set set $key [dict create value [dict get $f value] file $path \
                line [dict get $f line] run [dict get $parsed run]]
        }
    }
    return $set
}

# ---------------------------------------------------------------- judging

# Judge one value against a row's limits (inclusive). Arguments: row dict, value.
# Result: PASS or FAIL. Fails on a value that is not a finite decimal number.
proc ::spec::check::judge {row value} {
    if {![is_number $value]} { error "judge: '$value' is not a finite decimal number" }
    set min [dict get $row min]
    set max [dict get $row max]
    if {$min ne "-" && double($value) < $min} { return FAIL }
    if {$max ne "-" && double($value) > $max} { return FAIL }
    return PASS
}

# Judge every figure of one row. Arguments: row dict, figure set (from parse_files), size.
# Result: list of dicts id item corner value verdict limit file run, one per required
# (item, corner); a figure absent from the set has value 'missing' and verdict FAIL.
proc ::spec::check::judge_row {row set size} {
    set out {}
    set limit [limit_text $row]
    foreach ic [required $row $size] {
        lassign $ic item corner
        set key [list [dict get $row figure] $item $corner]
        if {[dict exists $set $key]} {
            set f [dict get $set $key]
            set value [dict get $f value]
            lappend out [dict create id [dict get $row id] item $item corner $corner value $value \
                verdict [judge $row $value] limit $limit file [dict get $f file] run [dict get $f run]]
        } else {
            lappend out [dict create id [dict get $row id] item $item corner $corner value missing \
                verdict FAIL limit $limit file - run -]
        }
    }
    return $out
}

# Summary of one row's results. Arguments: row dict, results of judge_row.
# Result: dict verdict (PASS when every result passes), worst (a result dict holding the worst
# value present, or {} when none is), missing (count), failed (count), total (count).
proc ::spec::check::row_summary {row results} {
    set values {}
    set missing 0
    set failed 0
    foreach r $results {
        if {[dict get $r value] eq "missing"} { incr missing } else { lappend values [dict get $r value] }
        if {[dict get $r verdict] ne "PASS"} { incr failed }
    }
    set worst {}
    if {[llength $values]} {
        set w [worst_for $row $values]
        foreach r $results {
            if {[dict get $r value] eq $w} { set worst $r; break }
        }
    }
    dict create verdict [expr {$failed ? "FAIL" : "PASS"}] worst $worst \
        missing $missing failed $failed total [llength $results]
}

# Check a form argument. Argument: form. Result: the form; fails (errorcode SPEC INPUT) unless
# it is one of the specification's forms.
proc ::spec::check::check_form_arg {form} {
    if {[catch {::spec::check_form $form} msg]} { InputError -form $msg }
    return $form
}

# Judge a whole figure set against the table. Arguments: figure set, size, form (default
# full): each row is judged as ::spec::row_in_form cuts it to the form.
# Result: dict with
#   gating   list of {row results summary} for every gating row judged, in table order (the
#            row as the form judges it)
#   notbuilt list of row dicts with built no (stretch and model rows included)
#   mainonly list of row dicts of gating rows with no point in the form (short form only)
#   printed  list of {row results} for stretch and model rows that name a figure present
#   passed failed (counts of gating figures), verdict (PASS only if every gating row passes)
#   form     the form judged
# Fails on a gating row that cannot be judged (no figure or no limit).
proc ::spec::check::judge_set {set size {form full}} {
    check_size $size
    check_form_arg $form
    set gating {}
    set notbuilt {}
    set mainonly {}
    set printed {}
    set passed 0
    set failed 0
    foreach full_row [::spec::rows] {
        if {[dict get $full_row built] ne "yes"} { lappend notbuilt $full_row }
        set row [::spec::row_in_form $full_row $form]
        if {$row eq ""} {
            if {[is_gating $full_row]} { lappend mainonly $full_row }
            continue
        }
        if {[is_gating $row]} {
            CheckRow $row
            set results [judge_row $row $set $size]
            set summary [row_summary $row $results]
            lappend gating [list $row $results $summary]
            incr failed [dict get $summary failed]
            incr passed [expr {[dict get $summary total] - [dict get $summary failed]}]
        } elseif {[is_printed_only $row] && [dict get $row figure] ne "-"} {
            set present {}
            foreach r [judge_row $row $set $size] {
                if {[dict get $r value] ne "missing"} {
                    if {[limit_text $row] ne "none"} { dict set r verdict [judge $row [dict get $r value]] } else { dict set r verdict - }
                    lappend present $r
                }
            }
            if {[llength $present]} { lappend printed [list $row $present] }
        }
    }
    dict create gating $gating notbuilt $notbuilt mainonly $mainonly printed $printed \
        passed $passed failed $failed verdict [expr {$failed == 0 ? "PASS" : "FAIL"}] form $form
}

# ---------------------------------------------------------------- report and command line

# What a form judges and leaves to the main job, as lines starting 'FORM'. Argument: form.
# Result: list of lines.
proc ::spec::check::form_lines {form} {
    set points [expr {[::spec::check_form $form] eq "full" ? $::spec::signoff_corners : $::spec::short_points}]
    set mc {}
    foreach p [::spec::form_mc_points $form] { lappend mc "[lindex $p 0] at [lindex $p 1] MHz" }
    set seeds [::spec::form_mc_seeds $form]
    set lines [list "FORM $form: points judged: [join $points {, }]; Monte Carlo: [join $mc {, }], [::spec::form_mc_samples $form] samples each (seeds [lindex $seeds 0] to [lindex $seeds end])"]
    if {$form eq "full"} { return $lines }
    set others {}
    foreach p $::spec::signoff_corners { if {$p ni $points} { lappend others $p } }
    set full_mc {}
    foreach p [::spec::form_mc_points full] { lappend full_mc "[lindex $p 0] at [lindex $p 1] MHz" }
    lappend lines "FORM $form: not judged here, judged by the main job only (make signoff, full form): points [join $others {, }]; the Monte Carlo with [::spec::form_mc_samples full] samples each at [join $full_mc {, }]"
    return $lines
}

# Report of a judged set, as lines. Arguments: result of judge_set, size, list of paths.
# Result: list of lines (the last one 'check: PASS' or 'check: FAIL').
proc ::spec::check::report {judged size paths} {
    set lines [form_lines [dict get $judged form]]
    foreach g [dict get $judged gating] {
        lassign $g row results
        foreach r $results {
            lappend lines [format "%s %s %s %s %s %s" [dict get $r verdict] [dict get $r id] \
                [dict get $r item] [dict get $r corner] [dict get $r value] [dict get $r limit]]
        }
    }
    foreach row [dict get $judged notbuilt] {
        lappend lines "NOT BUILT [dict get $row id] \[[dict get $row kind]\] [dict get $row text] -- [note_of $row]"
    }
    foreach row [dict get $judged mainonly] {
        lappend lines "MAIN JOB ONLY [dict get $row id] \[[dict get $row kind]\]: no point of the [dict get $judged form] form; judged by the main job only (full form)"
    }
    foreach p [dict get $judged printed] {
        lassign $p row results
        foreach r $results {
            lappend lines [format "PRINTED %s %s %s %s %s (%s, gates nothing)" [dict get $r id] \
                [dict get $r item] [dict get $r corner] [dict get $r value] [dict get $r limit] [dict get $row kind]]
        }
    }
    foreach g [dict get $judged gating] {
        lassign $g row results summary
        set w [dict get $summary worst]
        if {$w eq {}} {
            set where "no figure present"
        } else {
            set where "worst [dict get $w value] at [dict get $w item] [dict get $w corner]"
        }
        lappend lines [format "WORST %s %s %s, limit %s %s; %d of %d figures fail or are missing" \
            [dict get $summary verdict] [dict get $row id] $where [limit_text $row] [dict get $row unit] \
            [dict get $summary failed] [dict get $summary total]]
    }
    set nrows [llength [dict get $judged gating]]
    lappend lines [format "check: size %s, form %s, %d gating rows, %d figures PASS, %d FAIL (missing counted as FAIL); %d rows not built; files: %s" \
        $size [dict get $judged form] $nrows [dict get $judged passed] [dict get $judged failed] \
        [llength [dict get $judged notbuilt]] [join $paths {, }]]
    lappend lines "check: [dict get $judged verdict]"
    return $lines
}

# Parse command-line arguments. Arguments: argv; valued, a list of further options that
# take a value (e.g. -record); flags, a list of further options without a value.
# Result: dict with size, form (default full), paths, and one key per option given (its name
# without '-'; 1 for a flag). Fails on an unknown option, an option without its value, a size
# not in the table or a form that is not one of the specification's forms.
proc ::spec::check::parse_args {argv {valued {}} {flags {}}} {
    set opts [dict create size $::spec::default_size form full paths {}]
    while {[llength $argv]} {
        set argv [lassign $argv a]
        if {$a in {-size -form} || $a in $valued} {
            if {![llength $argv]} { InputError arguments "$a needs a value" }
            set argv [lassign $argv v]
            dict set opts [string range $a 1 end] $v
        } elseif {$a in $flags} {
            dict set opts [string range $a 1 end] 1
        } elseif {[string match -?* $a]} {
            InputError arguments "unknown option '$a'"
        } else {
            dict lappend opts paths $a
        }
    }
    check_size [dict get $opts size]
    check_form_arg [dict get $opts form]
    return $opts
}

# The command line. Argument: argv. Result: exit status (0 all gating rows pass, 1 a gating
# figure fails or is missing, 2 the check cannot run). Prints the report on stdout and any
# reason the check cannot run on stderr.
proc ::spec::check::main {argv} {
    if {[catch {
        set opts [parse_args $argv {-gds}]
        set size [dict get $opts size]
        set paths [dict get $opts paths]
        if {![dict exists $opts gds]} { InputError arguments "no -gds given: the figures cannot be tied to the build they judge" }
        set form [dict get $opts form]
        set judged [judge_set [parse_files $paths $size [dict get $opts gds] $form] $size $form]
    } msg]} {
        puts stderr "check: cannot run: $msg"
        puts stderr "usage: tclsh spec/check.tcl ?-size N? ?-form full|short? -gds GDS FIGFILE ?FIGFILE ...?"
        return 2
    }
    puts [join [report $judged $size $paths] \n]
    expr {[dict get $judged verdict] eq "PASS" ? 0 : 1}
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::spec::check::main $::argv]
}
