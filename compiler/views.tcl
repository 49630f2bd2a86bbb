# sled-taps compiler: the views written from measured figures (namespace ::sledtaps::views).
# Pure Tcl: runs in tclsh and inside Magic.
#
#   ::sledtaps::views::datasheet N figfile extrafile checkoutput outpath
#       markdown datasheet of sledtaps_line<N> from the benches' figures.txt and extra.txt
#       (benches/run.tcl) and the specification checker's output (included as it is)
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
# other lines starting with '#' are comments; '# missing: ...' lines are recorded). Returns a
# dict: run <the run line>, data {figure {item {corner value}}}, missing {lines}.
proc ::sledtaps::views::read_figures {path} {
    if {![file readable $path]} { error "figures file not readable: $path" }
    set fh [open $path r]; set text [read $fh]; close $fh
    set lines [split [string trimright $text] \n]
    set first [lindex $lines 0]
    if {![string match "# run: *" $first]} { error "$path: first line is not '# run: ...'" }
    set data [dict create]; set missing {}
    set no 1
    foreach line [lrange $lines 1 end] {
        incr no
        set t [string trim $line]
        if {$t eq ""} { continue }
        if {[string match "# missing:*" $t]} { lappend missing [string range $t 11 end]; continue }
        if {[string index $t 0] eq "#"} { continue }
        set toks [regexp -all -inline {\S+} $t]
        if {[llength $toks] != 4 || ![string is double -strict [lindex $toks 3]]} {
            error "$path line $no: cannot parse '$t'"
        }
        lassign $toks fig item corner value
        if {[dict exists $data $fig $item $corner]} { error "$path line $no: $fig $item $corner given twice" }
        dict set data $fig $item $corner $value
    }
    return [dict create run [string range $first 7 end] data $data missing $missing]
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
    lappend L "// ([format %.6g $vlock] V, where the later-edge line delay tap0 -> tap$n equals one period):"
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

proc ::sledtaps::views::datasheet {n figfile extrafile checkoutput outpath} {
    set figs [read_figures $figfile]
    set x [read_figures $extrafile]
    if {[llength [dict get $figs missing]]} {
        error "$figfile lists missing figures: [join [dict get $figs missing] {; }]"
    }
    if {![file readable $checkoutput]} { error "checker output not readable: $checkoutput" }
    set fh [open $checkoutput r]; set check [string trimright [read $fh]]; close $fh
    if {$check eq ""} { error "checker output is empty: $checkoutput" }
    set corners $::spec::signoff_corners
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
    lappend L "for a delay-locked loop that sets vctrl so that tap0 -> tap$n spans one period." ""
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
    lappend L "- Supply $::spec::vdd V; sign-off corners (process_temperature in C): [join $corners {, }]."
    lappend L "- Each tap loaded by one inverter of the buffer leaf's devices (its supply apart, so the supply current is the line's alone); edges judged at vdd/2."
    lappend L "- Line delay: tap0 -> tap$n. At vctrl = $::spec::vctrl_max V the later of the rising and falling delays is given, at $::spec::vctrl_min V the earlier."
    lappend L "- Pulse trains: 50 % square wave at 250 MHz and 100 MHz, vctrl at that frequency's lock point (the later-edge line delay equals one period, within 0.2 %); edges counted and high time per period taken after 2 periods of settling."
    lappend L "- Supply current: average of the line's vdd current at 250 MHz at the lock point." ""
    lappend L "## Figures of the specification's derived rows" ""
    set hdr "| figure | row | limit |"; set sep "|---|---|---|"
    foreach c $corners { append hdr " $c |"; append sep "---|" }
    lappend L $hdr $sep
    foreach {fg id} {line_delay_at_vctrl_max_ns D.delay_fast_end line_delay_at_vctrl_min_ns D.delay_slow_end
                     line_supply_current_ua D.line_current} {
        set row [::spec::row $id]
        set line "| $fg | $id | [limit_text $row] |"
        foreach c $corners { append line " [fmt [fig $figs $fg - $c]] |" }
        lappend L $line
    }
    lappend L ""
    lappend L "Per tap (missing pulses: the most over 250 and 100 MHz; high fraction: the value farthest from 0.5 over both frequencies and every counted period):" ""
    set hdr "| tap |"; set sep "|---|"
    foreach c $corners { append hdr " missing pulses $c | high fraction $c |"; append sep "---|---|" }
    lappend L "Limits: tap_missing_pulses [limit_text [::spec::row D.tap_pulses]] (row D.tap_pulses); tap_high_fraction [limit_text [::spec::row D.tap_high_time]] (row D.tap_high_time)." ""
    lappend L $hdr $sep
    for {set k 0} {$k <= $n} {incr k} {
        set line "| tap$k |"
        foreach c $corners {
            append line " [fmt [fig $figs tap_missing_pulses tap$k $c]] | [fmt [fig $figs tap_high_fraction tap$k $c]] |"
        }
        lappend L $line
    }
    lappend L ""
    lappend L "## More figures of the same run (informative)" ""
    set hdr "| figure | unit |"; set sep "|---|---|"
    foreach c $corners { append hdr " $c |"; append sep "---|" }
    lappend L $hdr $sep
    foreach {fg item unit} {
        line_delay_rise_at_vctrl_max_ns - ns line_delay_fall_at_vctrl_max_ns - ns
        line_delay_rise_at_vctrl_min_ns - ns line_delay_fall_at_vctrl_min_ns - ns
        lock_vctrl_v f250mhz V lock_line_delay_rise_ns f250mhz ns lock_line_delay_fall_ns f250mhz ns
        lock_vctrl_v f100mhz V lock_line_delay_rise_ns f100mhz ns lock_line_delay_fall_ns f100mhz ns
        line_supply_current_f100mhz_ua - uA
    } {
        set line "| $fg [expr {$item eq "-" ? "" : "($item)"}] | $unit |"
        foreach c $corners { append line " [fmt [fig $x $fg $item $c]] |" }
        lappend L $line
    }
    set line "| in -> tap0 rise / fall at the 250 MHz lock point | ns |"
    foreach c $corners {
        append line " [fmt [fig $x lock250_in_to_tap_rise_ns tap0 $c]] / [fmt [fig $x lock250_in_to_tap_fall_ns tap0 $c]] |"
    }
    lappend L $line ""
    lappend L "## Verdict of the specification checker" "" "The checker's output, as it was written:" "" "```" $check "```" ""
    lappend L "## Not run for these figures" ""
    foreach t {
        "Monte Carlo (mismatch) of the line: the phase-step row is not measured."
        "Jitter: no noise sources in these benches."
        "Lock: no closed loop (phase detector, charge pump, loop filter are not built); the 'lock point' is a control voltage found by searching open-loop delays."
        "Corners sf and fs, and temperatures other than those of the sign-off corners above (which corners bound which row, from the pre-layout sweep: the benches' README, section 'Bounding corners')."
        "Supply variation (only vdd = 1.8 V)."
        "Resistance extraction (the post-layout netlist, when used, has capacitances only)."
        "Benches of N = 4 and N = 16 lines (their DRC and LVS run in tests/compiler.test)."
        "Trim loads and the trim controller (not built)."
    } { lappend L "- $t" }
    set fh [open $outpath w]; puts $fh [join $L \n]; close $fh
    return $outpath
}
