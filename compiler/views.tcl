# sled-taps compiler: the views written from measured figures (namespace ::sledtaps::views).
# Pure Tcl: runs in tclsh and inside Magic.
#
#   ::sledtaps::views::datasheet N figfile extrafile checkoutput outpath
#       markdown datasheet of sledtaps_line<N> from the benches' figures.txt and extra.txt
#       (benches/run.tcl) and the specification checker's output (included as it is), for
#       the points of the figures file's form (full or short)
#   ::sledtaps::views::verilog N extrafile outpath
#       behavioural Verilog model sledtaps_line<N> with the tt 27 C delays at the 250 MHz
#       lock point
#
# Both refuse (raise an error) on a missing file, an unparsed line or a missing figure: a
# view is never written from partial figures.

namespace eval ::sledtaps::views {
    variable dir [file dirname [file normalize [info script]]]
    # the corner and the lock frequency the Verilog model's delays are taken at
    variable model_corner tt_27
    variable model_freq_mhz 250
}
if {![namespace exists ::spec]} {
    source [file join $::sledtaps::views::dir .. spec spec.tcl]
}
if {![namespace exists ::spec::build]} {
    source [file join $::sledtaps::views::dir .. spec build.tcl]
}

# Read a figures file ('# run: ...' first, then '<figure> <item> <corner_temp> <value>';
# other lines starting with '#' are comments; '# missing: ...' lines are recorded, and the
# '# form: ...' line, at most one). Returns a dict: run <the run line>, data
# {figure {item {corner value}}}, missing {lines}, form <full, short, or empty when none>.
proc ::sledtaps::views::read_figures {path} {
    if {![file readable $path]} { error "figures file not readable: $path" }
    set fh [open $path r]; set text [read $fh]; close $fh
    set lines [split [string trimright $text] \n]
    set first [lindex $lines 0]
    if {![string match "# run: *" $first]} { error "$path: first line is not '# run: ...'" }
    set data [dict create]; set missing {}; set form ""
    set no 1
    foreach line [lrange $lines 1 end] {
        incr no
        set t [string trim $line]
        if {$t eq ""} { continue }
        if {[string match "# missing:*" $t]} { lappend missing [string range $t 11 end]; continue }
        if {[regexp {^#\s*form:(.*)$} $t -> f]} {
            if {$form ne ""} { error "$path line $no: second '# form:' line" }
            set form [string trim $f]
            if {$form eq ""} { error "$path line $no: '# form:' line without a form" }
            continue
        }
        if {[string index $t 0] eq "#"} { continue }
        set toks [regexp -all -inline {\S+} $t]
        if {[llength $toks] != 4 || ![string is double -strict [lindex $toks 3]]} {
            error "$path line $no: cannot parse '$t'"
        }
        lassign $toks fig item corner value
        if {[dict exists $data $fig $item $corner]} { error "$path line $no: $fig $item $corner given twice" }
        dict set data $fig $item $corner $value
    }
    return [dict create run [string range $first 7 end] data $data missing $missing form $form]
}

# One value; error when absent.
proc ::sledtaps::views::fig {figs fig item corner} {
    if {![dict exists $figs data $fig $item $corner]} {
        error "figure missing: $fig $item $corner"
    }
    return [dict get $figs data $fig $item $corner]
}

# Delays (ps) of the Verilog model of size N from an extra.txt: a dict
# tap<k> {rise ps fall ps} for k = 0..N, at the model corner and lock frequency:
# tap0 = in -> tap0 at the lock point, tapk = that + k x (line delay tap0 -> tapN) / N,
# rising and falling separately.
proc ::sledtaps::views::model_delays {n extrafile} {
    variable model_corner; variable model_freq_mhz
    set x [read_figures $extrafile]
    set c $model_corner; set f $model_freq_mhz
    set out [dict create]
    foreach dir {rise fall} {
        set d0 [fig $x lock${f}_in_to_tap_${dir}_ns tap0 $c]
        set line [fig $x lock_line_delay_${dir}_ns f${f}mhz $c]
        if {$d0 <= 0 || $line <= 0} { error "non-positive $dir delay in $extrafile" }
        for {set k 0} {$k <= $n} {incr k} {
            dict set out tap$k $dir [expr {1000.0 * ($d0 + $k * $line / $n)}]
        }
    }
    return $out
}

# ---------------------------------------------------------------------------------------
# Behavioural Verilog

proc ::sledtaps::views::verilog {n extrafile outpath} {
    variable model_corner; variable model_freq_mhz
    set x [read_figures $extrafile]
    set d [model_delays $n $extrafile]
    set vlock [fig $x lock_vctrl_v f${model_freq_mhz}mhz $model_corner]
    set m sledtaps_line$n
    set L {}
    lappend L "// $m: behavioural model of the $n-stage current-starved delay line of sled-taps."
    lappend L "// Written by compiler/views.tcl from the benches' informative figures, [file tail $extrafile]:"
    lappend L "//   [dict get $x run]"
    lappend L "// Delays are those at $model_corner with vctrl at the $model_freq_mhz MHz lock point"
    lappend L "// ([format %.6g $vlock] V, where the rising line delay tap0 -> tap$n, the edge a phase"
    lappend L "// detector compares, is one period within the lock search's tolerance):"
    lappend L "// tap0 is 'in' delayed by the input-conditioning pair; tapk adds k x (line delay / $n),"
    lappend L "// rising and falling edges separately. Edges are carried with transport delay (every"
    lappend L "// input edge reaches every tap; the model does not swallow short pulses as the circuit"
    lappend L "// does, and does not model duty-cycle drift along the line beyond the two edge delays)."
    lappend L "// Ports: the layout's pins in the netlist's order. vctrl is the analog control voltage"
    lappend L "// (nfet starving gates; higher vctrl, shorter delay): a placeholder wire here, which the"
    lappend L "// model ignores. vdd and vss exist only with USE_POWER_PINS defined, as for the kit's"
    lappend L "// cells. An x or z on 'in' gives x at each tap after the shorter of its two delays."
    lappend L "`timescale 1ps/1fs"
    lappend L "module $m ("
    lappend L "    input  wire in,"
    for {set k 0} {$k <= $n} {incr k} {
        lappend L "    output reg  tap$k,"
    }
    lappend L "    /* verilator lint_off UNUSEDSIGNAL */"
    lappend L "    input  wire vctrl"
    lappend L "`ifdef USE_POWER_PINS"
    lappend L "    , inout wire vdd"
    lappend L "    , inout wire vss"
    lappend L "`endif"
    lappend L "    /* verilator lint_on UNUSEDSIGNAL */"
    lappend L ");"
    for {set k 0} {$k <= $n} {incr k} {
        lappend L [format "    parameter real TAP%d_RISE_PS = %.3f;" $k [dict get $d tap$k rise]]
        lappend L [format "    parameter real TAP%d_FALL_PS = %.3f;" $k [dict get $d tap$k fall]]
    }
    lappend L ""
    for {set k 0} {$k <= $n} {incr k} {
        set r TAP${k}_RISE_PS; set f TAP${k}_FALL_PS
        lappend L "    initial tap$k = 1'b0;"
        lappend L "    always @(in) begin"
        lappend L "        if (in === 1'b1) tap$k <= #($r) 1'b1;"
        lappend L "        else if (in === 1'b0) tap$k <= #($f) 1'b0;"
        lappend L "        else tap$k <= #(($r < $f) ? $r : $f) 1'bx;"
        lappend L "    end"
    }
    lappend L "endmodule"
    set fh [open $outpath w]; puts $fh [join $L \n]; close $fh
    return $outpath
}

# ---------------------------------------------------------------------------------------
# Datasheet

proc ::sledtaps::views::limit_text {row} {
    set mn [dict get $row min]; set mx [dict get $row max]
    set u [dict get $row unit]
    if {$mn ne "-" && $mx ne "-"} { return "$mn .. $mx $u" }
    if {$mn ne "-"} { return ">= $mn $u" }
    if {$mx ne "-"} { return "<= $mx $u" }
    return -
}

proc ::sledtaps::views::fmt {v} { return [format %.5g $v] }

# The least, the greatest or the farthest from a centre of values given per item.
# Arguments: a dict item -> value (non-empty), sense: least | greatest | farthest, and for
# farthest the centre. Result: {value item}, the first item in dict order among equal values.
proc ::sledtaps::views::extreme {values sense {centre 0.5}} {
    if {[dict size $values] == 0} { error "extreme: no values" }
    set best ""; set at ""
    dict for {item v} $values {
        switch -- $sense {
            least    { set better [expr {$best eq "" || $v < $best}] }
            greatest { set better [expr {$best eq "" || $v > $best}] }
            farthest { set better [expr {$best eq "" || abs($v - $centre) > abs($best - $centre)}] }
            default  { error "extreme: unknown sense '$sense'" }
        }
        if {$better} { set best $v; set at $item }
    }
    return [list $best $at]
}

# A figure of every tap at one point, as a dict tapK -> value. Arguments: figures (from
# read_figures), figure, point, size. Fails naming the first tap missing.
proc ::sledtaps::views::per_tap {figs figure point n} {
    set out [dict create]
    for {set k 0} {$k <= $n} {incr k} { dict set out tap$k [fig $figs $figure tap$k $point] }
    return $out
}

# The points a datasheet reports, by form: {signoff-points mc-points}, the Monte Carlo points
# as {point freq_mhz}. Argument: form. Result: the two lists.
proc ::sledtaps::views::form_points {form} {
    set points [expr {[::spec::check_form $form] eq "full" ? $::spec::signoff_corners : $::spec::short_points}]
    list $points [::spec::form_mc_points $form]
}

# The markdown datasheet of sledtaps_line<N>. Arguments: size N, the bench's figures.txt and
# extra.txt, the checker's output (included as it is), the output path. The form (full or
# short) is the figures file's '# form:' line; the datasheet reports the points of that form
# and says which points and samples it does not cover. Result: the output path. Fails on a
# missing file, figure or form line, a missing tap of a per-tap figure, or an empty checker
# output.
proc ::sledtaps::views::datasheet {n figfile extrafile checkoutput outpath} {
    set figs [read_figures $figfile]
    set x [read_figures $extrafile]
    if {[llength [dict get $figs missing]]} {
        error "$figfile lists missing figures: [join [dict get $figs missing] {; }]"
    }
    set form [dict get $figs form]
    if {$form eq ""} { error "$figfile has no '# form:' line: the datasheet cannot say which points it covers" }
    ::spec::check_form $form
    if {![file readable $checkoutput]} { error "checker output not readable: $checkoutput" }
    set fh [open $checkoutput r]; set check [string trimright [read $fh]]; close $fh
    if {$check eq ""} { error "checker output is empty: $checkoutput" }
    lassign [form_points $form] corners mcpoints
    set samples [::spec::form_mc_samples $form]
    set seeds [::spec::form_mc_seeds $form]
    set run [dict get $figs run]
    set m sledtaps_line$n
    # which netlist the figures were measured on, from the run line
    set postlayout 0
    if {[regexp {; netlist ([^;]*);} $run -> nlpath]} {
        set postlayout [regexp -nocase {pex|extract} [file tail $nlpath]]
    }
    set L {}
    lappend L "# $m datasheet" ""
    lappend L "$n-stage current-starved delay line of sled-taps: $n equally spaced phases of the input,"
    lappend L "for a delay-locked loop that sets vctrl so that tap0 -> tap$n spans one period; a duty-cycle"
    lappend L "loop inside the line holds the taps' high time near half a period." ""
    lappend L "Figures measured by the benches of sled-taps (ngspice, kit $::spec::kit combined models), run:" ""
    lappend L "    $run" ""
    if {$postlayout} {
        lappend L "Netlist: post-layout, from Magic's extraction of a flattened copy of the delivered GDS"
        lappend L "with capacitance only (C-only, no resistance extraction), as the sign-off flow runs it."
        if {![catch {::spec::build::read_line $figfile #} build]} {
            lappend L "Layout measured (the figures file's build line): $build."
        }
    } else {
        lappend L "Netlist: **schematic** (the compiler's netlist, pre-layout): no layout parasitics are in"
        lappend L "these figures."
    }
    lappend L ""
    if {$form eq "full"} {
        lappend L "Form: **full** (the main job): every point of the specification and the Monte Carlo with $samples samples at each Monte Carlo point." ""
    } else {
        set others {}
        foreach p $::spec::signoff_corners { if {$p ni $corners} { lappend others $p } }
        lappend L "Form: **short** (CI): the points [join $corners {, }] and the Monte Carlo with $samples samples at [join [::spec::mc_point_names $mcpoints] {, }] only. Not in these figures, judged by the main job only: the points [join $others {, }] and the Monte Carlo with [::spec::form_mc_samples full] samples at [join [::spec::mc_point_names [::spec::form_mc_points full]] {, }]." ""
    }
    lappend L "## Pins" ""
    lappend L "| pin | direction | what it is |" "|---|---|---|"
    lappend L "| in | input | reference clock; the input-conditioning pair (starved stage + buffer) makes tap0 from it |"
    for {set k 0} {$k <= $n} {incr k} {
        if {$k == 0} {
            lappend L "| tap0 | output | phase 0: the input after the conditioning pair; line delays count from it |"
        } else {
            lappend L "| tap$k | output | phase $k: tap0 delayed by $k of the $n line stages |"
        }
    }
    lappend L "| vctrl | input (analog) | control voltage on the nfet starving gates; higher vctrl, shorter delay; range $::spec::vctrl_min .. $::spec::vctrl_max V |"
    lappend L "| vdd | supply | $::spec::vdd V |"
    lappend L "| vss | ground | 0 V |" ""
    lappend L "## Operating conditions of the figures" ""
    lappend L "- Supply $::spec::vdd V; points (process_temperature in C): [join $corners {, }]."
    lappend L "- Each tap loaded by one inverter of the buffer leaf's devices (its supply apart, so the supply current is the line's alone); edges judged at vdd/2."
    lappend L "- Every figure is taken from pulse trains run after the duty-cycle loop has settled (how long, and how settledness is checked: the benches' README)."
    lappend L "- Line delay: tap0 -> tap$n. At vctrl = $::spec::vctrl_max V the later of the rising and falling delays is given, at $::spec::vctrl_min V the earlier."
    lappend L "- High fraction: a tap's high time per period over the period, at 250 MHz and 100 MHz with vctrl at that frequency's lock point, over every counted period."
    lappend L "- Supply current: average of the line's vdd current at 250 MHz at the lock point." ""

    lappend L "## Figures of the specification's derived rows, per point" ""
    set lim {}
    foreach id {D.delay_fast_end D.delay_slow_end D.line_current D.tap_high_time D.tap_pulses} {
        set row [::spec::row $id]
        lappend lim "[dict get $row figure] [limit_text $row] (row $id)"
    }
    lappend L "Limits: [join $lim {; }]." ""
    lappend L "Least and greatest high fraction: over every tap, both frequencies and every counted period (informative figures). Farthest from 0.5: the row's figure, the worst tap. Missing pulses: the most of any tap over both frequencies." ""
    lappend L "| point | line delay at $::spec::vctrl_max V (ns) | line delay at $::spec::vctrl_min V (ns) | current (uA) | least high fraction | greatest high fraction | high fraction farthest from 0.5 | most missing pulses |"
    lappend L "|---|---|---|---|---|---|---|---|"
    foreach c $corners {
        lassign [extreme [per_tap $x tap_high_fraction_least $c $n] least] lv lt
        lassign [extreme [per_tap $x tap_high_fraction_greatest $c $n] greatest] gv gt
        lassign [extreme [per_tap $figs tap_high_fraction $c $n] farthest 0.5] fv ft
        lassign [extreme [per_tap $figs tap_missing_pulses $c $n] greatest] mv mt
        lappend L "| $c | [fmt [fig $figs line_delay_at_vctrl_max_ns - $c]] | [fmt [fig $figs line_delay_at_vctrl_min_ns - $c]] | [fmt [fig $figs line_supply_current_ua - $c]] | [fmt $lv] ($lt) | [fmt $gv] ($gt) | [fmt $fv] ($ft) | [fmt $mv] ($mt) |"
    }
    lappend L ""
    lappend L "High fraction per tap (the value farthest from 0.5 over both frequencies and every counted period; row D.tap_high_time):" ""
    set hdr "| point |"; set sep "|---|"
    for {set k 0} {$k <= $n} {incr k} { append hdr " tap$k |"; append sep "---|" }
    lappend L $hdr $sep
    foreach c $corners {
        set line "| $c |"
        dict for {tap v} [per_tap $figs tap_high_fraction $c $n] { append line " [fmt $v] |" }
        lappend L $line
    }
    lappend L ""

    lappend L "## Monte Carlo (mismatch)" ""
    lappend L "Each sample: the kit's mismatch section of the point's corner at the point's temperature, a fixed seed (seeds [lindex $seeds 0] to [lindex $seeds end], one per sample), the line locked at the point's frequency. Figures over every sample, every tap and every counted period."
    set lim {}
    foreach id {D.mc_tap_high_time D.mc_tap_pulses D.mc_samples} {
        set row [::spec::row_in_form [::spec::row $id] $form]
        lappend lim "[dict get $row figure] [limit_text $row] (row $id)"
    }
    lappend L "Limits: [join $lim {; }]." ""
    lappend L "| point | frequency (MHz) | samples measured | high fraction farthest from 0.5 | most missing pulses |"
    lappend L "|---|---|---|---|---|"
    foreach p $mcpoints {
        lassign $p pt freq
        lappend L "| $pt | $freq | [fmt [fig $figs mc_samples_measured - $pt]] | [fmt [fig $figs mc_tap_high_fraction - $pt]] | [fmt [fig $figs mc_tap_missing_pulses - $pt]] |"
    }
    set mcx {}
    foreach p $mcpoints {
        set pt [lindex $p 0]
        dict for {f items} [dict get $x data] {
            if {![string match mc_* $f]} continue
            dict for {item byp} $items {
                if {[dict exists $byp $pt]} { lappend mcx "| $f | $item | $pt | [fmt [dict get $byp $pt]] |" }
            }
        }
    }
    lappend L ""
    if {[llength $mcx]} {
        lappend L "Informative figures of the same samples (the benches' informative file, as written):" ""
        lappend L "| figure | item | point | value |" "|---|---|---|---|"
        lappend L {*}$mcx
    } else {
        lappend L "The benches' informative file holds no Monte Carlo figure (no line starting 'mc_') at these points."
    }
    lappend L ""

    lappend L "## More figures of the same run (informative)" ""
    set cols {
        line_delay_rise_at_vctrl_max_ns - ns line_delay_fall_at_vctrl_max_ns - ns
        line_delay_rise_at_vctrl_min_ns - ns line_delay_fall_at_vctrl_min_ns - ns
        lock_vctrl_v f250mhz V lock_line_delay_rise_ns f250mhz ns lock_line_delay_fall_ns f250mhz ns
        lock_vctrl_v f100mhz V lock_line_delay_rise_ns f100mhz ns lock_line_delay_fall_ns f100mhz ns
        line_supply_current_f100mhz_ua - uA
    }
    set hdr "| point |"; set sep "|---|"
    foreach {fg item unit} $cols {
        append hdr " $fg[expr {$item eq "-" ? "" : " ($item)"}] ($unit) |"; append sep "---|"
    }
    append hdr " in -> tap0 rise / fall at the 250 MHz lock point (ns) |"; append sep "---|"
    lappend L $hdr $sep
    foreach c $corners {
        set line "| $c |"
        foreach {fg item unit} $cols { append line " [fmt [fig $x $fg $item $c]] |" }
        append line " [fmt [fig $x lock250_in_to_tap_rise_ns tap0 $c]] / [fmt [fig $x lock250_in_to_tap_fall_ns tap0 $c]] |"
        lappend L $line
    }
    lappend L ""
    lappend L "## Independent check" ""
    if {[regexp -line {^(PASS|FAIL) SO\.independent - - (\S+)} $check -> verdict count]} {
        lappend L "Every figure above that a row judges (range-end delays of both edges, each tap's missing pulses and least, greatest and judged high fraction at both frequencies, the currents, the lock points' delays) and, at each Monte Carlo point, the samples that bound its figures were run again at the same control voltage on the same netlist in an ngspice deck written apart from the bench's deck generator, whose figures come from its waveforms (benches/independent). Comparisons that did not agree within their tolerances, or could not be made: $count (row SO.independent: $verdict). The largest difference per kind and point: `views/line$n/sledtaps_line${n}_independent.md` when published, else the build's independent/comparison.md." ""
    } else {
        lappend L "Not judged: the checker's output has no figure of row SO.independent (the independent deck did not run for these figures)." ""
    }
    lappend L "## Verdict of the specification checker" "" "The checker's output, as it was written:" "" "```" $check "```" ""
    lappend L "## Not run for these figures" ""
    set notrun {}
    if {$form eq "short"} {
        lappend notrun "The points and Monte Carlo samples of the full form named under 'Form' above: the main job runs them."
    }
    lappend notrun \
        "The phase-step row under mismatch: the Monte Carlo here judges high time and pulses only; trim loads and the trim controller are not built." \
        "Jitter: no noise sources in these benches." \
        "Lock: no closed loop (phase detector, charge pump, loop filter are not built); the 'lock point' is a control voltage found by searching the line's delay with the delay-locked loop open (the line's own duty-cycle loop is closed)." \
        "Supply variation (only vdd = 1.8 V)." \
        "Resistance extraction (the post-layout netlist, when used, has capacitances only)." \
        "Benches of N = 4 and N = 16 lines (their DRC and LVS run in tests/compiler.test)."
    foreach t $notrun { lappend L "- $t" }
    set fh [open $outpath w]; puts $fh [join $L \n]; close $fh
    return $outpath
}
