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

    # ---- CI rules: cases of the specification check ----
    Fault F.spec_check_cases -source {statement of work, CI rules: every gate has a case just past its limit} \
        -plants {figures just past each gating row's limit on each side, at one corner or tap while the rest pass; figures files with a line removed, a garbled number, a missing corner, a repeated line, no run line, empty or missing} \
        -check {the specification check (spec/check.tcl) and the unmet list (spec/unmet.tcl)} \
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
        -plants {the stage's nfet switch drawn without its guard ring (tests/patches/guard_ring_missing.patch), so every stage instance lacks one; single stages lacking a ring among good ones are covered by hand-made cells in tests/cases/guard} \
        -check {the guard-ring layout check (signoff/signoff.tcl -step guard) must fail} \
        -built yes -test tests/guard.test -row UC3.guard_ring_check
}
