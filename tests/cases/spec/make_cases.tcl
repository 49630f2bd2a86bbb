# Writes the figures files of tests/spec.test that hold bench figures (pass_bench*.txt,
# pass_extra*.txt, bench_*.txt, short_*.txt) into this folder: a passing file of each form made from fixed
# values, then one damaged copy per case, each with a first line saying what was changed and
# what the checker must do with it. The values are chosen for the tests; no bench measured
# them. The points come from spec/spec.tcl, so after a change of its points or forms run
#     tclsh tests/cases/spec/make_cases.tcl
# again; test spec-cases-1.0 fails while the files in this folder differ from what it writes.
# The sign-off part (pass_signoff.txt), the records and the empty files are files written for this project, not generated.
#
# Sourcing this file (tests/spec.test does) defines namespace ::spec::cases, whose 'files'
# gives every file as a dict name -> text, and writes nothing.

namespace eval ::spec::cases {
    variable dir [file dirname [file normalize [info script]]]
}
if {![namespace exists ::spec] || ![llength [info procs ::spec::row_in_form]]} {
    source [file join $::spec::cases::dir .. .. .. spec spec.tcl]
}

# The figure lines of a passing bench file of size 8 in a form. Argument: form. Result: list of
# lines '<figure> <item> <point> <value>'. Values: line delays, currents and high fractions that
# vary with the point and tap, well inside every limit; no missing pulse; the form's sample count.
proc ::spec::cases::pass_lines {form} {
    set points [expr {$form eq "full" ? $::spec::signoff_corners : $::spec::short_points}]
    set index [dict create]
    set i 0
    foreach p $::spec::signoff_corners { dict set index $p $i; incr i }
    set L {}
    foreach p $points {
        lappend L [format "line_delay_at_vctrl_max_ns - %s %.3g" $p [expr {2.9 + 0.05 * [dict get $index $p]}]]
    }
    foreach p $points {
        lappend L [format "line_delay_at_vctrl_min_ns - %s %.3g" $p [expr {14.0 + [dict get $index $p]}]]
    }
    foreach p $points {
        for {set k 0} {$k <= 8} {incr k} { lappend L "tap_missing_pulses tap$k $p 0" }
    }
    foreach p $points {
        set i [dict get $index $p]
        for {set k 0} {$k <= 8} {incr k} {
            set sign [expr {($i + $k) % 2 ? -1 : 1}]
            lappend L [format "tap_high_fraction tap%d %s %.3g" $k $p [expr {0.5 + $sign * (0.02 * $k + 0.005 * ($i % 5))}]]
        }
    }
    foreach p $points {
        lappend L [format "line_supply_current_ua - %s %.4g" $p [expr {180 + 3 * [dict get $index $p]}]]
    }
    lappend L "line_area_mm2 - - 0.0042"
    set mc_values {sf_mm_-40 {0.44 0} fs_mm_125 {0.57 0}}
    foreach p [::spec::mc_point_names [::spec::form_mc_points $form]] {
        lassign [expr {[dict exists $mc_values $p] ? [dict get $mc_values $p] : {0.5 0}}] high missing
        lappend L "mc_tap_high_fraction - $p $high"
        lappend L "mc_tap_missing_pulses - $p $missing"
        lappend L "mc_samples_measured - $p [::spec::form_mc_samples $form]"
    }
    return $L
}

# The lines of a passing informative file (extra.txt) of size 8 in a form, as far as the
# datasheet reads it: per point the rise and fall line delays at both ends of the control range,
# the lock points at 250 and 100 MHz, in -> tap0 at the 250 MHz lock point, the 100 MHz current
# and per tap the least and greatest high fraction (consistent with pass_lines: the tap's
# figure is its least below 0.5 and its greatest above); per Monte Carlo point two summary
# lines. Argument: form. Result: list of lines.
proc ::spec::cases::extra_lines {form} {
    set points [expr {$form eq "full" ? $::spec::signoff_corners : $::spec::short_points}]
    set index [dict create]
    set i 0
    foreach p $::spec::signoff_corners { dict set index $p $i; incr i }
    set L {}
    foreach p $points {
        set i [dict get $index $p]
        set fast [expr {2.9 + 0.05 * $i}]
        set slow [expr {14.0 + $i}]
        foreach {key item v} [list \
            line_delay_rise_at_vctrl_max_ns - [expr {$fast - 0.1}] line_delay_fall_at_vctrl_max_ns - $fast \
            line_delay_rise_at_vctrl_min_ns - $slow line_delay_fall_at_vctrl_min_ns - [expr {$slow + 1}] \
            lock_vctrl_v f250mhz [expr {1.2 + 0.01 * $i}] lock_line_delay_rise_ns f250mhz 4.0 lock_line_delay_fall_ns f250mhz 4.1 \
            lock_vctrl_v f100mhz [expr {0.9 + 0.01 * $i}] lock_line_delay_rise_ns f100mhz 10.0 lock_line_delay_fall_ns f100mhz 10.2 \
            line_supply_current_f100mhz_ua - [expr {70 + $i}] \
            lock250_in_to_tap_rise_ns tap0 0.31 lock250_in_to_tap_fall_ns tap0 0.33] {
            lappend L [format "%s %s %s %.4g" $key $item $p $v]
        }
        for {set k 0} {$k <= 8} {incr k} {
            set d [expr {0.02 * $k + 0.005 * ($i % 5)}]
            if {($i + $k) % 2} {
                set least [expr {0.5 - $d}]; set greatest [expr {0.5 + $d / 2}]
            } else {
                set least [expr {0.5 - $d / 2}]; set greatest [expr {0.5 + $d}]
            }
            lappend L [format "tap_high_fraction_least tap%d %s %.4g" $k $p $least]
            lappend L [format "tap_high_fraction_greatest tap%d %s %.4g" $k $p $greatest]
        }
    }
    foreach p [::spec::mc_point_names [::spec::form_mc_points $form]] {
        lappend L "mc_tap_high_fraction_least - $p 0.44" "mc_tap_high_fraction_greatest - $p 0.57"
    }
    return $L
}

# A whole file: a first comment line, the fixed comment, the run line, the form line (none
# when form is ""), the figure lines. Arguments: what (the first line's text), form, lines.
proc ::spec::cases::file_text {what form lines} {
    set head [list "# Fixed input of tests/spec.test (written by make_cases.tcl): $what" \
        "# The values are chosen for the test; no bench measured them." \
        "# run: fixed test input, bench part (no tool run)"]
    if {$form ne ""} { lappend head "# form: $form" }
    return "[join [concat $head $lines] \n]\n"
}

# The lines with the value of one figure key set. Arguments: lines, figure, item, point, value.
# Fails when the key is not among the lines (a case must change something).
proc ::spec::cases::set_value {lines figure item point value} {
    set i [lsearch -glob $lines "$figure $item $point *"]
    if {$i < 0} { error "make_cases: no line $figure $item $point" }
    lreplace $lines $i $i "$figure $item $point $value"
}

# The lines without those whose figure and point match globs. Arguments: lines, figure glob,
# point glob. Fails when nothing is removed.
proc ::spec::cases::remove {lines figure point} {
    set out {}
    foreach l $lines {
        lassign [split $l] f item p
        if {[string match $figure $f] && [string match $point $p]} continue
        lappend out $l
    }
    if {[llength $out] == [llength $lines]} { error "make_cases: nothing matches $figure $point" }
    return $out
}

# The line of one figure key changed by a string map on that line. Arguments: lines, figure,
# item, point, map.
proc ::spec::cases::edit_line {lines figure item point map} {
    set i [lsearch -glob $lines "$figure $item $point *"]
    if {$i < 0} { error "make_cases: no line $figure $item $point" }
    lreplace $lines $i $i [string map $map [lindex $lines $i]]
}

# Every file, as a dict name -> text.
proc ::spec::cases::files {} {
    set full [pass_lines full]
    set short [pass_lines short]
    set F [dict create]
    dict set F pass_bench.txt [file_text "bench figures of a size-8 line, full form, that pass every built derived row at every point and Monte Carlo point (must pass)." full $full]
    dict set F pass_extra.txt [file_text "informative figures (the benches' extra.txt) that go with pass_bench.txt, full form, as far as the datasheet reads them." full [extra_lines full]]
    dict set F pass_extra_short.txt [file_text "informative figures that go with pass_bench_short.txt, short form." short [extra_lines short]]
    dict set F pass_bench_short.txt [file_text "bench figures of a size-8 line, short form: the short points and the short Monte Carlo only (must pass with -form short)." short $short]

    # one figure just past a limit, the rest passing
    foreach {name what fig item point value} {
        bench_area_past "line_area_mm2 at 0.006006, just past the row's 0.006 (must fail D.line_area)."
            line_area_mm2 - - 0.006006
        bench_current_past "line_supply_current_ua ss_125 at 250.25, just past the row's 250 (must fail D.line_current at that point only)."
            line_supply_current_ua - ss_125 250.25
        bench_high_fraction_low "tap_high_fraction tap8 sf_-40 at 0.2499, just past the row's 0.25 (must fail D.tap_high_time at that tap and point only)."
            tap_high_fraction tap8 sf_-40 0.2499
        bench_high_fraction_high "tap_high_fraction tap8 ss_125 at 0.7501, just past the row's 0.75 (must fail D.tap_high_time at that tap and point only)."
            tap_high_fraction tap8 ss_125 0.7501
        bench_one_pulse_missing "tap_missing_pulses tap5 fs_125 at 1, one pulse past the row's 0 (must fail D.tap_pulses at that tap and point only)."
            tap_missing_pulses tap5 fs_125 1
        bench_mc_high_fraction_low "mc_tap_high_fraction sf_mm_-40 at 0.2499, just past the row's 0.25 (must fail D.mc_tap_high_time at that point only)."
            mc_tap_high_fraction - sf_mm_-40 0.2499
        bench_mc_high_fraction_high "mc_tap_high_fraction fs_mm_125 at 0.7501, just past the row's 0.75 (must fail D.mc_tap_high_time at that point only)."
            mc_tap_high_fraction - fs_mm_125 0.7501
        bench_mc_pulse_missing "mc_tap_missing_pulses fs_mm_125 at 1, one pulse past the row's 0 (must fail D.mc_tap_pulses at that point only)."
            mc_tap_missing_pulses - fs_mm_125 1
        bench_mc_samples_one_short "mc_samples_measured sf_mm_-40 at 39, one sample short of the full form's 40 (must fail D.mc_samples at that point only)."
            mc_samples_measured - sf_mm_-40 39
        bench_mc_samples_one_over "mc_samples_measured fs_mm_125 at 41, one sample more than the full form's 40 (must fail D.mc_samples at that point only)."
            mc_samples_measured - fs_mm_125 41
    } {
        dict set F $name.txt [file_text "the figures of pass_bench.txt with $what" full [set_value $full $fig $item $point $value]]
    }
    foreach {name what fig item point value} {
        short_high_fraction_low "tap_high_fraction tap3 sf_-40 at 0.2499, just past the row's 0.25 (must fail D.tap_high_time with -form short)."
            tap_high_fraction tap3 sf_-40 0.2499
        short_mc_samples_one_short "mc_samples_measured sf_mm_-40 at 7, one sample short of the short form's 8 (must fail D.mc_samples with -form short)."
            mc_samples_measured - sf_mm_-40 7
        short_mc_samples_full_count "mc_samples_measured sf_mm_-40 at 40, the full form's count, not the short form's 8 (must fail D.mc_samples with -form short)."
            mc_samples_measured - sf_mm_-40 40
    } {
        dict set F $name.txt [file_text "the figures of pass_bench_short.txt with $what" short [set_value $short $fig $item $point $value]]
    }

    # figures missing
    dict set F bench_line_removed.txt [file_text "the figures of pass_bench.txt with the line of tap_missing_pulses tap4 ff_125 removed (must fail as missing)." full \
        [lsearch -all -inline -not -exact $full "tap_missing_pulses tap4 ff_125 0"]]
    dict set F bench_missing_corner.txt [file_text "the figures of pass_bench.txt with every ss_125 line of tap_high_fraction removed (must fail as missing)." full \
        [remove $full tap_high_fraction ss_125]]
    dict set F bench_missing_point.txt [file_text "the figures of pass_bench.txt with every line at point sf_27 removed (must fail as missing)." full \
        [remove $full * sf_27]]
    dict set F bench_mc_point_missing.txt [file_text "the figures of pass_bench.txt with every line at Monte Carlo point fs_mm_125 removed (must fail as missing)." full \
        [remove $full * fs_mm_125]]
    dict set F short_missing_point.txt [file_text "the figures of pass_bench_short.txt with every line at point fs_125 removed (must fail as missing with -form short)." short \
        [remove $short * fs_125]]

    # lines that must not parse
    set dup [lsearch -exact $full "line_supply_current_ua - ss_125 [lindex [lsearch -inline -glob $full {line_supply_current_ua - ss_125 *}] 3]"]
    dict set F bench_duplicated_line.txt [file_text "the figures of pass_bench.txt with the line of line_supply_current_ua ss_125 given twice (must not parse)." full \
        [linsert $full $dup [lindex $full $dup]]]
    dict set F bench_five_fields.txt [file_text "the figures of pass_bench.txt with a fifth field on the line of line_area_mm2 (must not parse)." full \
        [edit_line $full line_area_mm2 - - {0.0042 {0.0042 mm2}}]]
    dict set F bench_three_fields.txt [file_text "the figures of pass_bench.txt with the item field dropped from the line of line_area_mm2 (must not parse)." full \
        [edit_line $full line_area_mm2 - - {{ - - } { - }}]]
    dict set F bench_garbled_number.txt [file_text "the figures of pass_bench.txt with the value 3.15 of line_delay_at_vctrl_max_ns ss_125 garbled to 3,15 (must not parse)." full \
        [edit_line $full line_delay_at_vctrl_max_ns - ss_125 {3.15 3,15}]]
    dict set F bench_mc_garbled.txt [file_text "the figures of pass_bench.txt with the value 0.44 of mc_tap_high_fraction sf_mm_-40 garbled to 0.4.4 (must not parse)." full \
        [edit_line $full mc_tap_high_fraction - sf_mm_-40 {0.44 0.4.4}]]
    dict set F bench_hex.txt [file_text "the figures of pass_bench.txt with the value of tap_missing_pulses tap2 tt_27 written as 0x0 (must not parse)." full \
        [set_value $full tap_missing_pulses tap2 tt_27 0x0]]
    dict set F bench_nan.txt [file_text "the figures of pass_bench.txt with the value of line_delay_at_vctrl_min_ns tt_27 replaced by nan (must not parse)." full \
        [set_value $full line_delay_at_vctrl_min_ns - tt_27 nan]]
    dict set F bench_inf.txt [file_text "the figures of pass_bench.txt with the value of line_supply_current_ua ff_125 replaced by Inf (must not parse)." full \
        [set_value $full line_supply_current_ua - ff_125 Inf]]
    dict set F bench_overflow.txt [file_text "the figures of pass_bench.txt with the value of line_supply_current_ua ff_125 replaced by 1e400, past the double range (must not parse)." full \
        [set_value $full line_supply_current_ua - ff_125 1e400]]
    dict set F bench_unknown_corner.txt [file_text "the figures of pass_bench.txt with one more line at a point, tt_85, that row D.line_current does not name (must not parse)." full \
        [concat $full [list "line_supply_current_ua - tt_85 200"]]]
    dict set F bench_unknown_figure.txt [file_text "the figures of pass_bench.txt with one more line of a figure no row names (must not parse)." full \
        [concat $full [list "line_delay_typo_ns - tt_27 3.1"]]]
    dict set F bench_unknown_item.txt [file_text "the figures of pass_bench.txt with one more line of a tap past tap8 (must not parse at size 8)." full \
        [concat $full [list "tap_missing_pulses tap9 tt_27 0"]]]

    # run and form lines
    set text [file_text "the figures of pass_bench.txt without its run line (must not parse)." full $full]
    dict set F bench_no_run_line.txt [regsub -line {^# run:.*\n} $text ""]
    set text [file_text "the figures of pass_bench.txt with a second run line (must not parse)." full $full]
    dict set F bench_two_run_lines.txt [regsub -line {^(# form:.*)$} $text "\\1\n# run: a second run line"]
    dict set F bench_no_form_line.txt [file_text "the figures of pass_bench.txt without its form line (must be refused in either form)." "" $full]
    dict set F bench_form_short.txt [file_text "the figures of pass_bench.txt with the form line '# form: short' (must be refused with -form full)." short $full]
    set text [file_text "the figures of pass_bench.txt with a second form line (must not parse)." full $full]
    dict set F bench_two_form_lines.txt [regsub -line {^(# form:.*)$} $text "\\1\n# form: full"]
    dict set F bench_form_unknown.txt [file_text "the figures of pass_bench.txt with a form line naming no form of the specification, 'medium' (must not parse)." medium $full]
    return $F
}

# Write every file into this folder. Result: the names written.
proc ::spec::cases::write_files {} {
    variable dir
    set names {}
    dict for {name text} [files] {
        set chan [open [file join $dir $name] w]
        puts -nonewline $chan $text
        close $chan
        lappend names $name
    }
    return $names
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    puts "wrote: [join [::spec::cases::write_files] {, }]"
}
