# The planted faults of sled-taps: one entry per fault that the *sled-taps statement of work*
# asks CI to plant in a copy (use cases 1 to 3, acceptance; CI rules), with the check that must
# catch it. The unmet list (unmet.tcl) prints every entry that is not built.
#
# Entry fields (every entry has all of them; '-' where a field does not apply):
#   id      unique name, e.g. F.lvs_net_opened
#   source  the section of the statement of work that asks for it
#   plants  what the damaged copy changes
#   check   which check must fail on the damaged copy
#   built   yes | no: whether the damaged copy and its test exist
#   test    for built yes, the test file that applies the fault (relative to the repository
#           root); 'tests/<file>' is a placeholder not yet filled in, and the unmet list prints
#           an entry whose test file is not in the tree
#   row     the specification table row this fault is the acceptance of, or '-'
#
# Source this file after spec.tcl; it defines namespace ::spec::faults and nothing else.

namespace eval ::spec::faults {
    variable entries [list]
}

# Add one entry. Arguments: id, then option-value pairs naming fields of the list above; a
# field left out takes '-'. Returns nothing; fails on an unknown field, a repeated id, a built
# field other than yes or no, or a built entry without a test.
proc ::spec::faults::Fault {id args} {
    variable entries
    set entry [::spec::Record fault $id {source plants check built test row} $entries {*}$args]
    if {[dict get $entry built] ni {yes no}} { error "fault $id: built must be yes or no" }
    if {[dict get $entry built] eq "yes" && [dict get $entry test] eq "-"} {
        error "fault $id: built yes without a test"
    }
    lappend entries $entry
}

# All entries, as a list of dicts.
proc ::spec::faults::entries {} { variable entries; return $entries }

namespace eval ::spec::faults {
    # ---- CI rules: faults in the layout that DRC and LVS must catch ----
    Fault F.drc_spacing_cut -source {statement of work, CI rules: a spacing cut} \
        -plants {two shapes of one layer moved closer than the deck's minimum spacing} \
        -check {DRC (Magic drc and the KLayout deck): error count above the sign-off row's 0} \
        -built yes -test tests/signoff.test
    Fault F.lvs_w_past_tolerance -source {statement of work, CI rules: one device's W just past the setup's tolerance} \
        -plants {one device's W just past the LVS setup's tolerance (the LVS side of a key device mis-sized)} \
        -check {LVS alone: property error} \
        -built yes -test tests/signoff.test
    Fault F.lvs_l_past_tolerance -source {statement of work, CI rules: one device's W or L just past the setup's tolerance} \
        -plants {one device's L just past the LVS setup's tolerance (the LVS side of a key device mis-sized)} \
        -check {LVS alone: property error} \
        -built yes -test tests/signoff.test
    Fault F.lvs_ports_swapped -source {statement of work, CI rules: two ports swapped in the subcircuit line} \
        -plants {two ports swapped in the stage subcircuit line} \
        -check {LVS alone: pin mismatch} \
        -built yes -test tests/signoff.test
    Fault F.lvs_net_opened -source {statement of work, CI rules: a net opened in the layout} \
        -plants {one net opened in the layout} \
        -check {LVS: netlists do not match} \
        -built yes -test tests/signoff.test
    Fault F.lvs_nets_shorted -source {statement of work, CI rules: a net shorted in the layout} \
        -plants {two nets shorted in the layout} \
        -check {LVS: netlists do not match} \
        -built yes -test tests/signoff.test

    # ---- Sign-off of the delivered GDS (issue "Sign-off holes"): damage every earlier gate
    # passed, each caught now by the check named (tests/delivered.test) ----
    Fault F.joined_vdd_cut_leaf -source {statement of work, CI rules: a net opened in the layout} \
        -plants {the buffer leaf's vdd metal1 rail cut 0.3 um at its left edge (every instance; tests/patches/vdd_cut_leaf.patch): vdd joined only through the nwell} \
        -check {the joined-by-conductors check (signoff/signoff.tcl -step joined); Magic DRC and LVS pass it} \
        -built yes -test tests/delivered.test
    Fault F.joined_vdd_cut_one_buffer -source {statement of work, CI rules: a net opened in the layout; one item failing while the rest pass} \
        -plants {the vdd rail of one buffer instance cut at its left edge, in the GDS (tests/cases/gds_damage/vdd_cut_one_buffer.py)} \
        -check {the joined-by-conductors check: figure 1} \
        -built yes -test tests/delivered.test
    Fault F.guard_tie_erased -source {statement of work, use case 3; CI rules: a net opened in the layout} \
        -plants {the metal1 tie from the stage nfet switch's guard ring to vss not drawn (tests/patches/guard_tie_erased.patch)} \
        -check {the guard check (ring not tied by conductors to vss) and the joined-by-conductors check} \
        -built yes -test tests/delivered.test
    Fault F.guard_ring_open_buffer -source {statement of work, use case 3} \
        -plants {a buffer device's guard ring opened on one side (tests/patches/guard_ring_open_buffer.patch)} \
        -check {the guard check (ring not closed)} \
        -built yes -test tests/delivered.test
    Fault F.guard_ring_open_one_device -source {statement of work, use case 3; one item failing while the rest pass} \
        -plants {one device's guard ring in one buffer instance opened on one side, in the GDS (tests/cases/gds_damage/ring_open_one_device.py)} \
        -check {the guard check: figure 1} \
        -built yes -test tests/delivered.test
    Fault F.gds_via_deleted -source {statement of work, CI rules: a net opened in the layout; sign-off judges the GDS delivered} \
        -plants {a via1 deleted in the GDS only, the .mag files untouched (tests/cases/gds_damage/via_deleted.py)} \
        -check {LVS of the extraction of the delivered GDS} \
        -built yes -test tests/delivered.test
    Fault F.drc_nwell_removed -source {statement of work, CI rules: zero errors on the kit's full DRC deck} \
        -plants {nwell removed under the bias pfet (tests/patches/nwell_removed_bias.patch)} \
        -check {Magic drc(full) on the flattened delivered GDS} \
        -built yes -test tests/delivered.test
    Fault F.lvs_pin_label_moved -source {statement of work, CI rules: LVS with pins} \
        -plants {a top-level pin label moved onto another net (tests/patches/pin_label_moved.patch)} \
        -check {LVS} \
        -built yes -test tests/delivered.test
    Fault F.stale_figures -source {statement of work, CI rules: a check that can't run fails} \
        -plants {a sign-off step that fails after a good run, its GDS changed} \
        -check {the specification checker and the unmet list refuse the figures of the earlier GDS (exit 2)} \
        -built yes -test tests/delivered.test

    # ---- CI rules: cases of the specification check ----
    Fault F.spec_check_cases -source {statement of work, CI rules: every gate has a case just past its limit} \
        -plants {figures just past each gating row's limit on each side, at one point or tap while the rest pass (in both forms for the Monte Carlo sample count); figures files with a line removed, a garbled number, a missing point or Monte Carlo point, a repeated line, no run line, no or another form line, a sample count one short, empty or missing} \
        -check {the specification check (spec/check.tcl) and the unmet list (spec/unmet.tcl), in the full and the short form} \
        -built yes -test tests/spec.test

    # ---- Use cases 1 to 3, acceptance: not built ----
    Fault F.starving_nfet_missized -source {statement of work, use case 1, acceptance} \
        -plants {one starving nfet mis-sized} \
        -check {the phase-step row (UC1.phase_step) must fail} \
        -built no -row UC1.acc.starving_nfet
    Fault F.pfd_up_down_swapped -source {statement of work, use case 1, acceptance} \
        -plants {the PFD's up and down outputs swapped} \
        -check {the lock row (UC1.lock) must fail} \
        -built no -row UC1.acc.pfd_swap
    Fault F.filter_cap_opened -source {statement of work, use case 1, acceptance} \
        -plants {the loop-filter capacitor opened in layout} \
        -check {LVS must fail} \
        -built no -row UC1.acc.filter_cap_open
    Fault F.trim_bits_reversed -source {statement of work, use case 2, acceptance} \
        -plants {the trim bits in reversed order} \
        -check {the phase-step row after trim (UC2.phase_step_all) must fail} \
        -built no -row UC2.acc.trim_reversed
    Fault F.guard_ring_missing -source {statement of work, use case 3} \
        -plants {the stage's nfet switch drawn without its guard ring (tests/patches/guard_ring_missing.patch), so every stage instance lacks one; one device lacking a closed ring among good ones is F.guard_ring_open_one_device} \
        -check {the guard-ring layout check (signoff/signoff.tcl -step guard) must fail} \
        -built yes -test tests/delivered.test -row UC3.guard_ring_check
}
