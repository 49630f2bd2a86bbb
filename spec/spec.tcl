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
#             corner/temperature pair; '-' where none applies)
#   temps     temperatures in C, paired with corners by position when 'pairs' is given
#   items     what one figure is taken per: '-' (one figure) or 'taps' (tap0..tapN)
#   built     what of the design exists to measure it: yes | no
#   note      how the limit was derived or what is not yet built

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

    # Corner-temperature pairs that the post-layout bench signs off at: typical, the two
    # extremes that bound the line's delay range (ss 125 C the longest delay at the top of the
    # control range, ff 125 C the shortest at the bottom), and ff -40 C, where the high time
    # drifts furthest below T/2 along the line. Why: benches/README.md, 'Bounding corners'.
    variable signoff_corners {tt_27 ss_125 ff_125 ff_-40}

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
    lappend rows [Record "spec row" $id {kind source text figure unit min max corners temps items built note} $rows {*}$args]
}

namespace eval ::spec {
    # ---- Use case 1: a locked 8-stage DLL at 1.8 V (binding) ----
    Row UC1.lock -kind binding -source {statement of work, use case 1} \
        -text {locks for every reference from 100 MHz to 250 MHz at tt, ss and ff and from -40 to 125 C} \
        -figure locked -unit bool -min 1 -corners {tt ss ff} -temps {-40 125} -built no \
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
        -figure total_supply_current_ua -unit uA -max 500 -corners {tt ss ff} -temps {-40 125} -built no \
        -note {total of the DLL: only the line is built (its own budget is row D.line_current)}
    Row UC1.lock_time -kind binding -source {statement of work, use case 1} \
        -text {lock from reset takes at most 2 us} \
        -figure lock_time_us -unit us -max 2 -corners {tt ss ff} -temps {-40 125} -built no \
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
        -text {the figures of the derived rows are measured on the post-layout netlist, which holds every transistor of the schematic and no other: the difference of the two transistor counts} \
        -figure pex_transistor_mismatch -unit count -max 0 -built yes
    Row SO.joined -kind signoff -source {statement of work, CI rules: LVS with pins, a net opened in the layout caught; issue "Sign-off holes"} \
        -text {every net that the extraction joins through an nwell or the substrate is also one piece through diffusion, poly, local interconnect, metals, contacts and vias, and each top-level pin name lands on one conductor net: the count of nets joined only through a well or the substrate plus pin names split over several conductor nets} \
        -figure nets_joined_through_well -unit count -max 0 -built yes \
        -note {signoff/signoff.tcl -step joined (signoff/conductors.py in KLayout) on the delivered GDS}

    # ---- Design targets derived from binding rows (the spine: the 8-stage line) ----
    Row D.delay_fast_end -kind derived -source UC1.lock \
        -text {the 8-stage line's delay (tap0 to tap8, the later of rising and falling) at the top of the control range is at most 4 ns, one period of 250 MHz, so the loop can reach the shortest period} \
        -figure line_delay_at_vctrl_max_ns -unit ns -max 4.0 -corners {tt ss ff ff} -temps {27 125 125 -40} -built yes \
        -note {judged at the sign-off corners tt 27, ss 125, ff 125, ff -40}
    Row D.delay_slow_end -kind derived -source UC1.lock \
        -text {the 8-stage line's delay (tap0 to tap8, the earlier of rising and falling) at the bottom of the control range is at least 10 ns, one period of 100 MHz, so the loop can reach the longest period} \
        -figure line_delay_at_vctrl_min_ns -unit ns -min 10.0 -corners {tt ss ff ff} -temps {27 125 125 -40} -built yes \
        -note {judged at the sign-off corners tt 27, ss 125, ff 125, ff -40}
    Row D.tap_pulses -kind derived -source UC1.lock \
        -text {every tap carries the full pulse train: as many rising edges as the input in the window, at 100 MHz and 250 MHz, with the line set to that period} \
        -figure tap_missing_pulses -unit count -max 0 -corners {tt ss ff ff} -temps {27 125 125 -40} -items taps -built yes \
        -note {a swallowed pulse leaves the phase detector without an edge, so the loop cannot lock}
    Row D.tap_high_time -kind derived -source UC1.lock \
        -text {every tap's high time is between T/4 and 3T/4 at 100 MHz and 250 MHz, with the line set to that period} \
        -figure tap_high_fraction -unit T -min 0.25 -max 0.75 -corners {tt ss ff ff} -temps {27 125 125 -40} -items taps -built yes \
        -note {a starved stage passes a pulse only if it is longer than the stage delay T/N; 2T/N = T/4 for N = 8 keeps a factor 2 of margin, for the high and the low time alike}
    Row D.line_current -kind derived -source UC1.current \
        -text {the line's supply current at 250 MHz, with the line set to 4 ns, is at most 250 uA: half of the row, the other half for PFD, charge pump, bias and trim} \
        -figure line_supply_current_ua -unit uA -max 250 -corners {tt ss ff ff} -temps {27 125 125 -40} -built yes
    Row D.line_area -kind derived -source UC1.area \
        -text {the line's layout covers at most 0.006 mm2: 30 % of the row, the rest for loop filter MiM, PFD, charge pump, trim loads and controller} \
        -figure line_area_mm2 -unit mm2 -max 0.006 -built yes
}

# All rows, as a list of dicts.
proc ::spec::rows {} { variable rows; return $rows }

# One row by id (a dict); fails on an unknown id.
proc ::spec::row {id} {
    variable rows
    foreach r $rows { if {[dict get $r id] eq $id} { return $r } }
    error "spec: no row '$id'"
}

# Corner-temperature pairs a row is judged at, as a list of 'corner_temp' names
# (e.g. ss_125). Rows whose corners and temps have the same length pair them by position;
# otherwise every corner is paired with every temperature. '-' gives an empty list.
proc ::spec::corner_pairs {id} {
    set r [row $id]
    set cs [dict get $r corners]; set ts [dict get $r temps]
    if {$cs eq "-"} { return {} }
    if {$ts eq "-"} { return $cs }
    set out {}
    if {[llength $cs] == [llength $ts] && [llength $cs] > 1} {
        foreach c $cs t $ts { lappend out ${c}_$t }
    } else {
        foreach c $cs { foreach t $ts { lappend out ${c}_$t } }
    }
    return $out
}
