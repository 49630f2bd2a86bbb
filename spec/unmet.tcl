# The one unmet list of sled-taps, printed by every CI run, as the CI rules of the *sled-taps
# statement of work* ask: "a binding row not yet met stands in one list that CI prints ... and
# a row once met fails CI when missed; a row marked stretch is measured and printed, and gates
# nothing".
#
#   tclsh spec/unmet.tcl ?-size N? ?-form full|short? -gds GDS ?-record FILE? ?-update-record? FIGFILE ?FIGFILE ...?
#
# -form (default full) names the form judged, as for spec/check.tcl: each row is judged at the
# points of that form only (spec.tcl, 'Points and forms'), the list's head says which points
# were judged and which are left to the main job, and a figures file of another form or
# without its '# form:' line is not read (FIGURES NOT READ). -update-record runs in the full
# form only: a row is recorded as met on every one of its points.
#
# -gds names the delivered GDS of the build: a figures file whose '# build:' line names another
# GDS, or that is older than the GDS, is not read (FIGURES NOT READ below), as one that is
# missing or garbled.
# Entries of the list (each an unindented line starting with its tag):
#   NOT BUILT        every table row with built no (stretch and model rows say 'gates nothing');
#                    planted faults, cells, models and views of that row that are not
#                    built follow it, indented
#   UNMET            every built gating row that the given figures do not meet at the form's
#                    points, with the figure reached (the worst of its given figures) and the
#                    '# run:' text of its file
#   FAULT NOT BUILT  every planted fault (faults.tcl) not built and not shown under a row
#   FAULT TEST NOT FOUND  a fault marked built whose test file is not in the tree
#   CELL NOT BUILT, DIGITAL MODEL NOT BUILT, VIEW NOT BUILT
#                    every cell, digital model and view the statement asks for
#                    (deliverables.tcl) not built and not shown under a row, with its reason
#   CELL TEST NOT FOUND (and so on)  one marked built whose test file is not in the tree
#   FIGURES NOT READ a figures file given that is missing, cannot be parsed, or is not of the
#                    build of the GDS (the list is still printed from the other files, and the
#                    exit status is 2)
# Not entries: FORM lines, PRINTED lines of built stretch and model rows (they gate nothing),
# MAIN JOB ONLY lines (a gating row with no point in the short form) and the RECORDED ROW
# MISSED lines. The list ends with 'unmet: N', N the number of entries.
#
# The record (default met.txt next to this script; -record FILE names another) holds the ids
# of rows once met, one a line. -update-record adds the rows met in the given figures to it;
# nothing else writes it.
# Exit status: 0 when the list was printed, whatever it holds; 1 when a row of the record is
# now missed or missing from the figures; 2 when a figures file is missing or unparsed (the list
# is printed all the same) or the list cannot be made (bad arguments, the record missing or
# unparsed, a figure given in two files, no -gds or the GDS missing).

set ::spec_unmet_dir [file dirname [file normalize [info script]]]
source [file join $::spec_unmet_dir check.tcl]
source [file join $::spec_unmet_dir faults.tcl]
source [file join $::spec_unmet_dir deliverables.tcl]

namespace eval ::spec::unmet {
    variable spec_dir $::spec_unmet_dir
    # The repository root: fault test files are named relative to it.
    variable root [file dirname $::spec_unmet_dir]
    variable default_record [file join $::spec_unmet_dir met.txt]
}
unset ::spec_unmet_dir

# Read a record of rows once met. Argument: path. Result: list of row ids in file order.
# Fails (errorcode SPEC INPUT, naming file and line) on a missing or unreadable file, a line
# that is not a single word, an id that no table row has, a row that is not of a gating kind
# or has no figure, or an id given twice. Lines starting with '#' and blank lines are skipped.
proc ::spec::unmet::read_record {path} {
    if {![file isfile $path]} { ::spec::check::InputError $path "record of rows once met: no such file" }
    if {[catch {open $path r} chan]} { ::spec::check::InputError $path "cannot read: $chan" }
    set text [read $chan]
    close $chan
    set ids {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} continue
        if {[llength [regexp -all -inline {\S+} $t]] != 1} {
            ::spec::check::InputError $path:$lineno "expected one row id, got: $t"
        }
        if {[catch {::spec::row $t} row]} {
            ::spec::check::InputError $path:$lineno "row '$t' is not in the specification table"
        }
        if {[dict get $row kind] ni $::spec::check::gating_kinds || [dict get $row figure] eq "-"} {
            ::spec::check::InputError $path:$lineno "row '$t' is not a gating row with a figure, so it cannot be recorded as met"
        }
        if {$t in $ids} { ::spec::check::InputError $path:$lineno "row '$t' recorded twice" }
        lappend ids $t
    }
    return $ids
}

# Whether a row is met by a figure set. Arguments: row dict, figure set, size.
# Result: 1 when every required figure is present and within the limits, else 0.
proc ::spec::unmet::is_met {row set size} {
    foreach r [::spec::check::judge_row $row $set $size] {
        if {[dict get $r verdict] ne "PASS"} { return 0 }
    }
    return 1
}

# The figure a row reached in a figure set, as text. Arguments: row dict, figure set, size.
# Result: e.g. 'reached 4.2 ns at - ss_125 (worst of 3 given; limit <=4.0; 0 missing), run: ...'
# or 'no figure in the given files (3 missing)'.
proc ::spec::unmet::reached_text {row set size} {
    set results [::spec::check::judge_row $row $set $size]
    set summary [::spec::check::row_summary $row $results]
    set missing [dict get $summary missing]
    set w [dict get $summary worst]
    set limit "[::spec::check::limit_text $row] [dict get $row unit]"
    if {$w eq {}} {
        return "no figure in the given files ($missing of [dict get $summary total] missing; limit $limit)"
    }
    set given [expr {[dict get $summary total] - $missing}]
    return [format "reached %s %s at %s %s (worst of %d given; limit %s; %d missing), run: %s" \
        [dict get $w value] [dict get $row unit] [dict get $w item] [dict get $w corner] \
        $given $limit $missing [dict get $w run]]
}

# Planted faults (faults.tcl) and cells, digital models and views (deliverables.tcl) in the one
# form the unmet list prints them in. Arguments: the two lists of entries. Result: a list of
# dicts id, built, test, row, tag (the entry's tag: FAULT, CELL, ...), label (its name under a
# row: 'planted fault', 'cell', ...), what (the description) and detail (what is printed after
# '--' when not built).
proc ::spec::unmet::Listed {faults deliverables} {
    set out {}
    foreach f $faults {
        lappend out [dict merge [dict filter $f key id built test row] [dict create tag FAULT \
            label {planted fault} what "[dict get $f plants]; [dict get $f check]" detail {not built}]]
    }
    foreach e $deliverables {
        set tag [::spec::deliverables::tag $e]
        lappend out [dict merge [dict filter $e key id built test row] [dict create tag $tag \
            label [string tolower $tag] what [dict get $e text] detail "not built; reason: [dict get $e note]"]]
    }
    return $out
}

# Make the unmet list. Arguments: figure set (from ::spec::check::parse_files), size, list of
# fault entries, list of recorded row ids, repository root (for fault test files), optionally
# a flat list {path reason ...} of figures files that could not be read, the form judged
# (default full; each row is judged as ::spec::row_in_form cuts it) and the list of cell,
# model and view entries (deliverables.tcl; default none).
# Result: dict with
#   lines    the lines to print, the last one 'unmet: N'
#   count    N, the number of entries
#   missed   ids of recorded rows that the figures now miss or lack
#   met      ids of built gating rows that the figures meet
proc ::spec::unmet::make_list {set size faults record root {unread {}} {form full} {deliverables {}}} {
    ::spec::check::check_size $size
    ::spec::check::check_form_arg $form
    set lines [::spec::check::form_lines $form]
    set count 0
    set met {}
    set missed {}
    # the planted faults, then the cells, models and views: one form for both
    set listed [Listed $faults $deliverables]
    # those printed under their row (not counted again)
    set shown {}
    foreach full_row [::spec::rows] {
        set row [::spec::row_in_form $full_row $form]
        set id [dict get $full_row id]
        if {$row eq ""} {
            if {[dict get $full_row built] eq "yes" && [::spec::check::is_gating $full_row]} {
                lappend lines "MAIN JOB ONLY $id \[[dict get $full_row kind]\]: no point of the $form form; judged by the main job only (full form)"
                continue
            }
            set row $full_row
        }
        set kind [dict get $row kind]
        set tag "\[$kind\]"
        if {[::spec::check::is_printed_only $row]} { set tag "\[$kind, gates nothing\]" }
        if {[dict get $row built] ne "yes"} {
            set note [dict get $row note]
            set detail [expr {$note eq "-" ? "not built" : "not built; note: $note"}]
            lappend lines "NOT BUILT $id $tag [dict get $row text] -- $detail"
            incr count
            foreach e $listed {
                if {[dict get $e row] eq $id && [dict get $e built] ne "yes"} {
                    lappend lines "    [dict get $e label] [dict get $e id]: [dict get $e what] -- [dict get $e detail]"
                    lappend shown [dict get $e id]
                }
            }
        } elseif {[::spec::check::is_gating $row]} {
            ::spec::check::CheckRow $row
            if {[is_met $row $set $size]} {
                lappend met $id
            } else {
                set once [expr {$id in $record ? " (recorded as met: fails CI)" : ""}]
                lappend lines "UNMET $id $tag [dict get $row text] -- [reached_text $row $set $size]$once"
                incr count
            }
        } elseif {[::spec::check::is_printed_only $row]} {
            if {[dict get $row figure] eq "-"} {
                lappend lines "PRINTED $id $tag [dict get $row text] -- no figure named in the table"
            } else {
                foreach r [::spec::check::judge_row $row $set $size] {
                    lappend lines [format "PRINTED %s %s %s %s %s %s %s" $id $tag [dict get $r item] \
                        [dict get $r corner] [dict get $r value] [dict get $row unit] [::spec::check::limit_text $row]]
                }
            }
        }
    }
    foreach e $listed {
        set eid [dict get $e id]
        if {$eid in $shown} continue
        if {[dict get $e built] ne "yes"} {
            lappend lines "[dict get $e tag] NOT BUILT $eid: [dict get $e what] -- [dict get $e detail]"
            incr count
        } elseif {![file isfile [file join $root [dict get $e test]]]} {
            lappend lines "[dict get $e tag] TEST NOT FOUND $eid: [dict get $e what] -- marked built, but its test file [dict get $e test] is not in the tree"
            incr count
        }
    }
    foreach id $record {
        set row [::spec::row_in_form [::spec::row $id] $form]
        if {$row eq ""} continue
        if {![is_met $row $set $size]} {
            lappend missed $id
            lappend lines "RECORDED ROW MISSED $id: recorded as met once, now missed or missing in the given figures; CI fails"
        }
    }
    foreach {path reason} $unread {
        lappend lines "FIGURES NOT READ $path -- $reason; the rows it carries are listed as unmet with no figure"
        incr count
    }
    lappend lines "unmet: $count"
    dict create lines $lines count $count missed $missed met $met
}

# Add rows to a record file, keeping its lines. Arguments: path, list of row ids.
# Result: the list of ids added (those not already recorded).
proc ::spec::unmet::add_to_record {path ids} {
    set have [read_record $path]
    set added {}
    foreach id $ids { if {$id ni $have} { lappend added $id } }
    if {[llength $added]} {
        set chan [open $path a]
        foreach id $added { puts $chan $id }
        close $chan
    }
    return $added
}

# The command line. Argument: argv. Result: exit status (0 the list was printed, 1 a recorded
# row is now missed, 2 the list cannot be made). Prints the list on stdout and the reason for a
# status other than 0 on stderr.
proc ::spec::unmet::main {argv} {
    variable default_record
    variable root
    if {[catch {
        set opts [::spec::check::parse_args $argv {-record -gds} {-update-record}]
        set size [dict get $opts size]
        set form [dict get $opts form]
        if {[dict exists $opts update-record] && $form ne "full"} {
            ::spec::check::InputError arguments "-update-record needs the full form: the $form form judges only some points of a row"
        }
        set paths [dict get $opts paths]
        if {[dict exists $opts record]} {
            set record_path [dict get $opts record]
            set record_shown $record_path
        } else {
            set record_path $default_record
            set record_shown spec/met.txt
        }
        if {![llength $paths]} { ::spec::check::InputError arguments "no figures file given" }
        if {![dict exists $opts gds]} { ::spec::check::InputError arguments "no -gds given: the figures cannot be tied to the build they judge" }
        set gds [dict get $opts gds]
        # a GDS that is missing does not stop the list either: no figures file can then be
        # tied to the build, so every one is listed as not read
        set gdserr ""
        if {[catch {::spec::check::gds_hash $gds} gdshash]} { set gdserr $gdshash }
        # A figures file that is missing or cannot be parsed does not stop the list: its rows
        # show as unmet with no figure, the file is an entry of its own, and the exit is 2.
        set readable {}
        set unreadable {}
        set runs {}
        foreach p $paths {
            if {[catch {
                if {$gdserr ne ""} { error $gdserr }
                set parsed [::spec::check::parse_file $p $size]
                ::spec::check::check_build $parsed $gds $gdshash
                ::spec::check::check_form_of_file $parsed $form
            } why]} {
                lappend unreadable $p $why
                lappend runs "$p (NOT READ)"
            } else {
                lappend readable $p
                lappend runs "$p (run: [dict get $parsed run])"
            }
        }
        set set [expr {[llength $readable] ? [::spec::check::parse_files $readable $size $gds $form] : [dict create]}]
        set record [read_record $record_path]
        set result [make_list $set $size [::spec::faults::entries] $record $root $unreadable $form \
            [::spec::deliverables::entries]]
    } msg]} {
        puts stderr "unmet: cannot make the list: $msg"
        puts stderr "usage: tclsh spec/unmet.tcl ?-size N? ?-form full|short? -gds GDS ?-record FILE? ?-update-record? FIGFILE ?FIGFILE ...?"
        return 2
    }
    puts "unmet list: size $size; form $form; figures read: [join $runs {; }]; record: $record_shown ([llength $record] rows once met)"
    puts [join [dict get $result lines] \n]
    if {[llength $unreadable]} {
        foreach {p perr} $unreadable { puts stderr "unmet: figures file not read: $perr" }
        return 2
    }
    if {[llength [dict get $result missed]]} {
        puts stderr "unmet: rows recorded as met are now missed or missing: [join [dict get $result missed] {, }]"
        return 1
    }
    if {[dict exists $opts update-record]} {
        set added [add_to_record $record_path [dict get $result met]]
        puts stderr "unmet: record $record_shown: added [llength $added] rows: [join $added {, }]"
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::spec::unmet::main $::argv]
}
