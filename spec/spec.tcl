# The specification table of sled-taps: the one file that benches, checker, datasheet and the
# unmet list read. Every binding row of use cases 1 to 3 of the *sled-taps statement of work*
# stands here with the limit, corners and temperatures that the statement gives; rows of use
# case 4 and of the next release are marked 'model' and 'stretch' (printed, never gating);
# design targets derived from a binding row are marked 'derived' and name that row.
#
# A limit here is the specification's; none is ever eased. Source this file from tclsh or
# Magic; it defines namespace ::spec and nothing else.
#
# Row fields (every row has all of them; '-' where a field does not apply):
#   id        unique name, e.g. UC1.current
#   kind      binding | derived | stretch | model | acceptance | signoff
#   source    where the row comes from: a section of the statement of work, or for a
#             derived row the binding row it is derived from
#   text      what the row asks, in the statement's words where it gives them
#   figure    the key under which a bench writes the measured figure ('-' for none)
#   unit      unit of the figure
#   min max   limits (inclusive; '-' for no limit on that side)
#   corners   process corners the row is judged at (the checker needs every listed
#             corner/temperature pair; '-' where none applies); with temps '-', the point
#             names themselves (e.g. sf_mm_-40)
#   temps     temperatures in C: every corner is judged at every temperature (points that
#             are not such a grid are named one by one in corners, with temps '-')
#   items     what one figure is taken per: '-' (one figure) or 'taps' (tap0..tapN)
#   built     what of the design exists to measure it: yes | no
#   note      how the limit was derived or what is not yet built
#   form_limit  '-', or 'mc_samples': min and max are the Monte Carlo sample count of the form
#             judged (mc_samples in the full form, as the row states; mc_short_samples in the
#             short form)
#
# Points and forms. A point is a corner-temperature name, '<corner>_<temp>' (sf_-40), or for a
# Monte Carlo point '<corner>_mm_<temp>' (the kit's mismatch section of that corner). The main
# job ('make signoff') runs the full form: every point of every row and mc_samples samples at
# each of mc_points. CI runs the short form: the rows' points that are in short_points, and
# mc_short_samples samples at each of mc_short_points; the rest is judged by the main job only.
# Every row keeps its full list of points; the short form judges the subset (form_points).

namespace eval ::spec {
    variable rows [list]

    # Supply and operating conditions of the statement of work (use case 1).
    variable vdd 1.8
    variable freq_min_hz 100e6
    variable freq_max_hz 250e6
    variable process_corners {tt ss ff}
    variable temp_min -40
    variable temp_max 125
    variable sizes {4 8 16}
    variable default_size 8
    variable kit sky130A

    # Points of the line's derived rows (issue "duty-cycle drift": the high time drifts with
    # the skew between nfet and pfet and with temperature, so every process corner of the
    # kit's combined library, the statement's tt, ss and ff and the skewed sf and fs, is
    # judged at the statement's two extreme temperatures and at 27 C). 15 points.
    variable point_corners {tt ss ff sf fs}
    variable point_temps {-40 27 125}

    # The points the post-layout bench runs in the full form (benches/run.tcl reads this
    # name): every pair of point_corners and point_temps, typical first.
    variable signoff_corners {tt_27 tt_-40 tt_125 ss_-40 ss_27 ss_125 ff_-40 ff_27 ff_125
                              sf_-40 sf_27 sf_125 fs_-40 fs_27 fs_125}

    # The points of the short form (CI): typical, and for every row recorded as met
    # (spec/met.txt) the point that bounded it on each side of its limits in the last full run,
    # as 'tclsh spec/bound_points.tcl' finds them in that run's verdict (views/line8/check.txt;
    # tests/spec.test spec-bounds-1.0 fails when one is missing). The full run of commit cc15c5f
    # (make publish JOBS=6, 2026-12-18, README.md 'Figures'):
    #   tt_27   typical;
    #   fs_125  the greatest high fraction (0.586, tap 8): the high side of D.tap_high_time;
    #   sf_27   the least high fraction (0.477, tap 3): the low side of D.tap_high_time;
    #   ss_125  the longest delay at the top of the control range (3.32 ns): D.delay_fast_end;
    #   sf_125  the shortest delay at the bottom of the control range (17.99 ns): D.delay_slow_end;
    #   ff_125  the highest current (206.7 uA): D.line_current;
    #   sf_-40  the nominal point of the short Monte Carlo at sf_mm_-40 (run in any case: a sample
    #           starts from its nominal point's lock), judged too.
    # Missing pulses are 0 at every point: any point of the form judges D.tap_pulses as well.
    variable short_points {tt_27 fs_125 sf_27 ss_125 sf_125 ff_125 sf_-40}

    # Monte Carlo of the extracted line (rows D.mc_*): points {point freq_mhz}, the point named
    # '<corner>_mm_<temp>' (the kit's mismatch section of that corner), the line locked at that
    # frequency. Full form: mc_samples samples at each of mc_points; short form:
    # mc_short_samples at each of mc_short_points. Sample i (0-based) has seed mc_first_seed + i,
    # so seeds run mc_first_seed .. mc_first_seed + count - 1 in either form.
    variable mc_points {{sf_mm_-40 100} {fs_mm_125 250}}
    variable mc_samples 40
    # Short form: both Monte Carlo points, since each bounds one side of D.mc_tap_high_time in
    # the full run (sf_mm_-40 the low side, 0.4653; fs_mm_125 the high side, 0.57).
    variable mc_short_points {{sf_mm_-40 100} {fs_mm_125 250}}
    variable mc_short_samples 8
    variable mc_first_seed 1

    # The two forms a figures file can be of ('# form: full' or '# form: short' in its head).
    variable forms {full short}

    # Control range of the line (the loop filter node, driving the nfet starving gates).
    # Derived: the top end leaves 0.3 V across a charge pump's pfet current source below VDD;
    # the bottom end keeps the starving nfet above threshold at every corner, where the delay
    # stays finite and measurable (tens of ns).
    variable vctrl_min 0.7
    variable vctrl_max 1.5
}

# A record of a table (a row here, a planted fault in faults.tcl): a dict with id and every
# field, '-' where not given. Arguments: what (for messages), id, the field names, the existing
# records (for the repeated-id check), then option-value pairs. Fails on an unknown field or a
# repeated id.
proc ::spec::Record {what id fields existing args} {
    set rec [dict create id $id]
    foreach f $fields { dict set rec $f - }
    foreach {k v} $args {
        set k [string trimleft $k -]
        if {$k ni $fields} { error "$what $id: unknown field '$k'" }
        dict set rec $k $v
    }
    foreach r $existing {
        if {[dict get $r id] eq $id} { error "$what $id: defined twice" }
    }
    return $rec
}

# Add one row. Arguments: id, then option-value pairs naming every field of the table above;
# a field left out takes '-'. Returns nothing; fails on an unknown field or a repeated id.
proc ::spec::Row {id args} {
    variable rows
    set rec [Record "spec row" $id {kind source text figure unit min max corners temps items built note form_limit} $rows {*}$args]
    if {[dict get $rec form_limit] ni {- mc_samples}} { error "spec row $id: form_limit must be '-' or 'mc_samples'" }
    lappend rows $rec
}

# The point names of a list of Monte Carlo points. Argument: list of {point freq_mhz}.
# Result: list of point names, in order.
proc ::spec::mc_point_names {points} {
    lmap p $points { lindex $p 0 }
}

namespace eval ::spec {
    # ---- Use case 1: a locked 8-stage DLL at 1.8 V (binding) ----
    # Points: lock and lock time at the statement's tt, ss and ff, each at -40, 27 and 125 C
    # (its range 'from -40 to 125 C', the typical temperature included); the current 'at
    # every corner': every process corner of the kit's library that the line is judged at
    # (point_corners) at each of the three temperatures, 27 C included.
    Row UC1.lock -kind binding -source {statement of work, use case 1} \
        -text {locks for every reference from 100 MHz to 250 MHz at tt, ss and ff and from -40 to 125 C} \
        -figure locked -unit bool -min 1 -corners {tt ss ff} -temps {-40 27 125} -built no \
        -note {needs PFD, charge pump and loop filter: not built}
    Row UC1.phase_step -kind binding -source {statement of work, use case 1} \
        -text {after trim, the largest error of any adjacent phase step from T/8 is at most 15 ps at 250 MHz, across 40 fixed-seed Monte Carlo samples} \
        -figure phase_step_error_ps -unit ps -max 15 -corners tt_mm -temps 27 -built no \
        -note {needs trim loads, trim controller, locked loop and the 40-sample Monte Carlo: not built}
    Row UC1.jitter -kind binding -source {statement of work, use case 1} \
        -text {accumulated thermal jitter at the last tap is at most 3 ps rms at 250 MHz} \
        -figure jitter_last_tap_ps_rms -unit ps -max 3 -corners {tt ss ff} -built no \
        -note {needs trnoise sources sized from .noise and a locked loop: not built}
    Row UC1.current -kind binding -source {statement of work, use case 1} \
        -text {total supply current is at most 500 uA at 250 MHz at every corner} \
        -figure total_supply_current_ua -unit uA -max 500 -corners $point_corners -temps $point_temps -built no \
        -note {total of the DLL: only the line is built (its own budget is row D.line_current)}
    Row UC1.lock_time -kind binding -source {statement of work, use case 1} \
        -text {lock from reset takes at most 2 us} \
        -figure lock_time_us -unit us -max 2 -corners {tt ss ff} -temps {-40 27 125} -built no \
        -note {needs the closed loop: not built}
    Row UC1.area -kind binding -source {statement of work, use case 1} \
        -text {the layout covers at most 0.02 mm2} \
        -figure dll_area_mm2 -unit mm2 -max 0.02 -built no \
        -note {area of the whole DLL: only the line is built (its own budget is row D.line_area)}

    # ---- Acceptance of use case 1 (each a planted fault that a check must catch) ----
    Row UC1.acc.starving_nfet -kind acceptance -source {statement of work, use case 1, acceptance} \
        -text {a copy with one starving nfet mis-sized must fail the phase-step row} -built no \
        -note {the phase-step bench is not built}
    Row UC1.acc.pfd_swap -kind acceptance -source {statement of work, use case 1, acceptance} \
        -text {a copy with the PFD's up and down outputs swapped must fail the lock row} -built no \
        -note {the PFD is not built}
    Row UC1.acc.filter_cap_open -kind acceptance -source {statement of work, use case 1, acceptance} \
        -text {a copy with the loop-filter capacitor opened in layout must fail LVS} -built no \
        -note {the loop filter is not built}

    # ---- Use case 2: trim and calibration ----
    Row UC2.trim_load -kind binding -source {statement of work, use case 2} \
        -text {each stage carries a 3-bit binary-weighted switched MiM load} -built no \
        -note {trim load cell not built}
    Row UC2.controller -kind binding -source {statement of work, use case 2} \
        -text {the controller walks the codes against a phase comparison and stores one code per stage} -built no \
        -note {trim controller not built}
    Row UC2.phase_step_all -kind binding -source {statement of work, use case 2, acceptance} \
        -text {all Monte Carlo samples meet the phase-step row after trim} \
        -figure phase_step_error_ps -unit ps -max 15 -corners tt_mm -temps 27 -built no \
        -note {needs trim and the Monte Carlo bench: not built}
    Row UC2.acc.trim_reversed -kind acceptance -source {statement of work, use case 2, acceptance} \
        -text {a copy with the trim bits in reversed order must fail} -built no -note {trim not built}
    Row UC2.worst_step_test -kind acceptance -source {statement of work, use case 2, acceptance} \
        -text {the test of the worst phase step is run on unequal steps, in both orders} -built no \
        -note {the phase-step figure is not built}

    # ---- Use case 3: other sizes ----
    Row UC3.n4 -kind binding -source {statement of work, use case 3} \
        -text {N = 4: compiler output DRC- and LVS-clean, datasheet figures match ngspice} -built no \
        -note {DRC (Magic and KLayout), LVS, the guard check and the joined-by-conductors check of the delivered GDS of N = 4 run in tests/compiler.test (compiler-uc3-4-*); the datasheet-against-ngspice part is not built}
    Row UC3.n16 -kind binding -source {statement of work, use case 3} \
        -text {N = 16: compiler output DRC- and LVS-clean, datasheet figures match ngspice} -built no \
        -note {DRC (Magic and KLayout), LVS, the guard check and the joined-by-conductors check of the delivered GDS of N = 16 run in tests/compiler.test (compiler-uc3-16-*); the datasheet-against-ngspice part is not built}
    Row UC3.guard_ring_check -kind binding -source {statement of work, use case 3} \
        -text {a layout check fails any stage that lacks its guard ring} \
        -figure devices_without_guard_ring -unit count -max 0 -built yes \
        -note {signoff/signoff.tcl -step guard on the delivered GDS: every transistor of every leaf (stage, buffer, bias) in a closed tap ring of its kind, tied by conductors to its rail (nfet p-tap to vss, pfet n-tap to vdd)}

    # ---- Use case 4: the model check (compared and printed, gates nothing) ----
    Row UC4.delay_relation -kind model -source {statement of work, use case 4} \
        -text {delay V_TP*C_D/I_D evaluated at each generated size and compared with simulation} -built no
    Row UC4.power_relation -kind model -source {statement of work, use case 4} \
        -text {power V_DD^2*C_D/T_D evaluated at each generated size and compared with simulation} -built no
    Row UC4.jitter_relation -kind model -source {statement of work, use case 4} \
        -text {thermal jitter expression including gamma evaluated and compared with simulation} -built no
    Row UC4.trnoise_sizing -kind model -source {statement of work, use case 4} \
        -text {trnoise sources sized from .noise, the sizing checked against .noise on a static stage} -built no

    # ---- Next release (stretch: measured and printed, gates nothing) ----
    Row NR.charge_biased -kind stretch -source {statement of work, next release} \
        -text {a charge-biased leaf pair with an SR latch, tiled by the same compiler} -built no
    Row NR.power_vs_ratio -kind stretch -source {statement of work, next release} \
        -text {power falls as C_D/C_B grows} -built no
    Row NR.jitter_vs_ratio -kind stretch -source {statement of work, next release} \
        -text {jitter rises as C_D/C_B grows} -built no
    Row NR.reciprocal_bias -kind stretch -source {statement of work, next release} \
        -text {an option adds a reciprocal-current bias that linearises delay against control voltage; delay linearity} -built no
    Row NR.ptat_bias -kind stretch -source {statement of work, next release, phase 2} \
        -text {a pnp_05v5 PTAT bias for the starving current} -built no

    # ---- Sign-off of every layout (statement of work, CI rules) ----
    Row SO.drc_magic -kind signoff -source {statement of work, CI rules: zero errors on the kit's full DRC deck} \
        -text {Magic drc(full) on the flattened top cell read from the delivered GDS: error count} \
        -figure drc_magic_errors -unit count -max 0 -built yes
    Row SO.drc_klayout -kind signoff -source {statement of work, CI rules: zero errors on the kit's full DRC deck} \
        -text {KLayout sky130A_mr.drc (feol, beol, offgrid, floating_met) on the delivered GDS: item count} \
        -figure drc_klayout_items -unit count -max 0 -built yes
    Row SO.lvs -kind signoff -source {statement of work, CI rules: LVS with pins and device sizes} \
        -text {netgen with the kit's setup: Circuits match uniquely, no property errors} \
        -figure lvs_clean -unit bool -min 1 -built yes
    Row SO.pex -kind signoff -source {statement of work, CI rules: meets its figures after parasitic extraction} \
        -text {the figures of the derived rows are measured on the post-layout netlist, which holds every device of the schematic and no other: the number of devices, counted by kit model (nfet_01v8, pfet_01v8, res_xhigh_po_0p35, cap_mim_m3_1), that the post-layout netlist has more or fewer than the schematic} \
        -figure pex_device_mismatch -unit count -max 0 -built yes
    Row SO.joined -kind signoff -source {statement of work, CI rules: LVS with pins, a net opened in the layout caught; issue "Sign-off holes"} \
        -text {every net that the extraction joins through an nwell or the substrate is also one piece through diffusion, poly, local interconnect, metals, contacts and vias, and each top-level pin name lands on one conductor net: the count of nets joined only through a well or the substrate plus pin names split over several conductor nets} \
        -figure nets_joined_through_well -unit count -max 0 -built yes \
        -note {signoff/signoff.tcl -step joined (signoff/conductors.py in KLayout) on the delivered GDS}
    Row SO.independent -kind signoff -source {statement of work, CI rules: each reported figure compared with an independent simulation tightly enough to catch a factor of 2, a swapped edge or sense, and min for max; issue "Every gated figure of the line against an independent simulation"} \
        -text {every gated figure of the line that the bench measured (range-end delays of both edges and the gated one, missing pulses and the least, greatest and gated high fraction of every tap at each lock frequency, the current, each lock point's delays, and the Monte Carlo samples that bound a reported figure: lock, steps, high fractions, missing pulses) against the independent deck (written for this project apart from the runner's deck generator) at every point of the form: the count of comparisons that differ beyond their tolerance or could not be made} \
        -figure independent_disagreements -unit count -max 0 -built yes \
        -note {benches/independent/check.tcl (make independent); kinds and tolerances in benches/independent/compare.tcl}

    # ---- Design targets derived from binding rows (the spine: the 8-stage line) ----
    Row D.delay_fast_end -kind derived -source UC1.lock \
        -text {the 8-stage line's delay (tap0 to tap8, the later of rising and falling) at the top of the control range is at most 4 ns, one period of 250 MHz, so the loop can reach the shortest period} \
        -figure line_delay_at_vctrl_max_ns -unit ns -max 4.0 -corners $point_corners -temps $point_temps -built yes \
        -note {judged at the 15 points: tt, ss, ff, sf and fs at -40, 27 and 125 C}
    Row D.delay_slow_end -kind derived -source UC1.lock \
        -text {the 8-stage line's delay (tap0 to tap8, the earlier of rising and falling) at the bottom of the control range is at least 10 ns, one period of 100 MHz, so the loop can reach the longest period} \
        -figure line_delay_at_vctrl_min_ns -unit ns -min 10.0 -corners $point_corners -temps $point_temps -built yes \
        -note {judged at the 15 points: tt, ss, ff, sf and fs at -40, 27 and 125 C}
    Row D.tap_pulses -kind derived -source UC1.lock \
        -text {every tap carries the full pulse train: as many rising edges as the input in the window, at 100 MHz and 250 MHz, with the line set to that period} \
        -figure tap_missing_pulses -unit count -max 0 -corners $point_corners -temps $point_temps -items taps -built yes \
        -note {a swallowed pulse leaves the phase detector without an edge, so the loop cannot lock}
    Row D.tap_high_time -kind derived -source UC1.lock \
        -text {every tap's high time is between T/4 and 3T/4 at 100 MHz and 250 MHz, with the line set to that period} \
        -figure tap_high_fraction -unit T -min 0.25 -max 0.75 -corners $point_corners -temps $point_temps -items taps -built yes \
        -note {a starved stage passes a pulse only if it is longer than the stage delay T/N; 2T/N = T/4 for N = 8 keeps a factor 2 of margin, for the high and the low time alike}
    Row D.line_current -kind derived -source UC1.current \
        -text {the line's supply current at 250 MHz, with the line set to 4 ns, is at most 250 uA: half of the row, the other half for PFD, charge pump, bias and trim} \
        -figure line_supply_current_ua -unit uA -max 250 -corners $point_corners -temps $point_temps -built yes
    Row D.line_area -kind derived -source UC1.area \
        -text {the line's layout covers at most 0.006 mm2: 30 % of the row, the rest for loop filter MiM, PFD, charge pump, trim loads and controller} \
        -figure line_area_mm2 -unit mm2 -max 0.006 -built yes

    # ---- Derived rows under mismatch: a fixed-seed Monte Carlo of the extracted line ----
    Row D.mc_tap_high_time -kind derived -source UC1.lock \
        -text {under mismatch every tap's high time stays between T/4 and 3T/4: over every sample of a fixed-seed Monte Carlo of the line (the kit's mismatch section of the point's corner), every tap and every counted period, the value farthest from T/2, with the line locked to the point's frequency} \
        -figure mc_tap_high_fraction -unit T -min 0.25 -max 0.75 -corners [mc_point_names $mc_points] -built yes \
        -note {the limits of D.tap_high_time; points and frequencies mc_points, samples mc_samples, seeds from mc_first_seed (short form: mc_short_points, mc_short_samples)}
    Row D.mc_tap_pulses -kind derived -source UC1.lock \
        -text {under mismatch every tap carries the full pulse train: the most missing pulses of any tap of any sample of the Monte Carlo} \
        -figure mc_tap_missing_pulses -unit count -max 0 -corners [mc_point_names $mc_points] -built yes \
        -note {the limit of D.tap_pulses, on the samples of D.mc_tap_high_time}
    Row D.mc_samples -kind derived -source UC1.lock \
        -text {every sample of the Monte Carlo is measured: the count of samples with figures equals the form's sample count, so a sample that failed is never dropped} \
        -figure mc_samples_measured -unit count -min $mc_samples -max $mc_samples -form_limit mc_samples \
        -corners [mc_point_names $mc_points] -built yes \
        -note {full form mc_samples samples per point; the short form holds the count to mc_short_samples}
}

# All rows, as a list of dicts.
proc ::spec::rows {} { variable rows; return $rows }

# One row by id (a dict); fails on an unknown id.
proc ::spec::row {id} {
    variable rows
    foreach r $rows { if {[dict get $r id] eq $id} { return $r } }
    error "spec: no row '$id'"
}

# Corner-temperature pairs (points) a row is judged at, as a list of 'corner_temp' names
# (e.g. ss_125). Argument: row id. Result: as pairs_of.
proc ::spec::corner_pairs {id} { pairs_of [row $id] }

# Points of a row dict, as a list of 'corner_temp' names: every corner paired with every
# temperature, corner by corner; temps '-' gives the corners as they are. Corners '-' gives an
# empty list.
proc ::spec::pairs_of {r} {
    set cs [dict get $r corners]; set ts [dict get $r temps]
    if {$cs eq "-"} { return {} }
    if {$ts eq "-"} { return $cs }
    set out {}
    foreach c $cs { foreach t $ts { lappend out ${c}_$t } }
    return $out
}

# Check a form name. Argument: form. Result: the form; fails unless it is one of ::spec::forms.
proc ::spec::check_form {form} {
    variable forms
    if {$form ni $forms} { error "form '$form' is not one of the specification's forms ($forms)" }
    return $form
}

# The points a form judges: the sign-off points and the Monte Carlo point names of that form.
# Argument: form (full or short). Result: list of point names.
proc ::spec::form_points {form} {
    variable signoff_corners; variable short_points
    concat [expr {[check_form $form] eq "full" ? $signoff_corners : $short_points}] \
        [mc_point_names [form_mc_points $form]]
}

# The Monte Carlo points of a form. Argument: form. Result: list of {point freq_mhz}.
proc ::spec::form_mc_points {form} {
    variable mc_points; variable mc_short_points
    expr {[check_form $form] eq "full" ? $mc_points : $mc_short_points}
}

# The Monte Carlo sample count of a form. Argument: form. Result: a whole number.
proc ::spec::form_mc_samples {form} {
    variable mc_samples; variable mc_short_samples
    expr {[check_form $form] eq "full" ? $mc_samples : $mc_short_samples}
}

# The seeds of a form's Monte Carlo samples. Argument: form. Result: list of whole numbers,
# mc_first_seed .. mc_first_seed + count - 1.
proc ::spec::form_mc_seeds {form} {
    variable mc_first_seed
    set out {}
    for {set i 0} {$i < [form_mc_samples $form]} {incr i} { lappend out [expr {$mc_first_seed + $i}] }
    return $out
}

# A row as a form judges it. Arguments: row dict, form. Result: the row dict with its points
# cut to those of the form (corners set to the judged point names, temps '-') and, for a row
# with form_limit mc_samples, min and max set to the form's sample count; the row unchanged in
# the full form or when it has no points; an empty string when the row has points but none in
# the form (judged by the main job only).
proc ::spec::row_in_form {r form} {
    if {[check_form $form] eq "full"} { return $r }
    set pairs [pairs_of $r]
    if {[llength $pairs] == 0} { return $r }
    set judged {}
    set in_form [form_points $form]
    foreach p $pairs { if {$p in $in_form} { lappend judged $p } }
    if {[llength $judged] == 0} { return "" }
    dict set r corners $judged
    dict set r temps -
    if {[dict get $r form_limit] eq "mc_samples"} {
        dict set r min [form_mc_samples $form]
        dict set r max [form_mc_samples $form]
    }
    return $r
}
