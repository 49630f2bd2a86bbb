# The cells, digital models and views that the *sled-taps statement of work* asks the compiler
# to deliver (its opening paragraph: the leaf cells, the digital part run as XSPICE digital
# models or through d_cosim with Verilator, and every view of the DLLs of 4, 8 and 16 stages),
# one entry each, with whether it is built. The unmet list (unmet.tcl) prints every entry that
# is not built, with its reason, so that the list holds every row, cell, view and planted fault
# of the statement not yet built.
#
# Entry fields (every entry has all of them; '-' where a field does not apply):
#   id      unique name: C.<cell>, M.<model>, V.<design>.<view>
#   kind    cell | model | view
#   source  where the statement asks for it
#   text    what is delivered
#   built   yes | no
#   test    for built yes, the test file that shows it built (relative to the repository root);
#           the unmet list prints a built entry whose test file is not in the tree
#   row     the specification table row this entry is the subject of, or '-': an entry not
#           built whose row is not built either is printed under that row, not counted twice
#   note    for built no, why not
#
# Source this file after spec.tcl; it defines namespace ::spec::deliverables and nothing else.

namespace eval ::spec::deliverables {
    variable entries [list]
    # the kinds, and the tag the unmet list prints for each
    variable tags [dict create cell CELL model {DIGITAL MODEL} view VIEW]
}

# Add one entry. Arguments: id, then option-value pairs naming fields of the list above; a
# field left out takes '-'. Returns nothing; fails on an unknown field, a repeated id, an
# unknown kind, a built field other than yes or no, a built entry without a test or an entry
# not built without a note.
proc ::spec::deliverables::Deliverable {id args} {
    variable entries
    variable tags
    set e [::spec::Record deliverable $id {kind source text built test row note} $entries {*}$args]
    if {![dict exists $tags [dict get $e kind]]} {
        error "deliverable $id: kind must be one of [join [dict keys $tags] {, }]"
    }
    if {[dict get $e built] ni {yes no}} { error "deliverable $id: built must be yes or no" }
    if {[dict get $e built] eq "yes" && [dict get $e test] eq "-"} {
        error "deliverable $id: built yes without a test"
    }
    if {[dict get $e built] eq "no" && [dict get $e note] eq "-"} {
        error "deliverable $id: built no without a note saying why"
    }
    lappend entries $e
}

# All entries, as a list of dicts.
proc ::spec::deliverables::entries {} { variable entries; return $entries }

# The unmet list's tag of an entry's kind, e.g. CELL. Argument: entry dict.
proc ::spec::deliverables::tag {entry} {
    variable tags
    dict get $tags [dict get $entry kind]
}

namespace eval ::spec::deliverables {
    # ---- Leaf cells (the statement's list; the line's own bias and duty cells are extra) ----
    Deliverable C.stage -kind cell -source {statement of work, opening paragraph: leaf cells} \
        -text {the starved delay stage, drawn (cells/stage.spice, cells/draw.tcl)} \
        -built yes -test tests/compiler.test
    Deliverable C.buffer -kind cell -source {statement of work, opening paragraph: leaf cells} \
        -text {the slope-restoring buffer, drawn (cells/buffer.spice, cells/draw.tcl)} \
        -built yes -test tests/compiler.test
    Deliverable C.trim_load -kind cell -source {statement of work, opening paragraph and use case 2} \
        -text {the trim load: a 3-bit binary-weighted switched MiM load on each stage} \
        -built no -row UC2.trim_load -note {not drawn: trim (use case 2) comes after the closed loop}
    Deliverable C.pfd -kind cell -source {statement of work, opening paragraph: leaf cells} \
        -text {the phase-frequency detector, transistor level, drawn} \
        -built no -note {not drawn: the loop leaves are the next cells after the line; rows UC1.lock, UC1.lock_time, UC1.current and UC1.area need them}
    Deliverable C.charge_pump -kind cell -source {statement of work, opening paragraph: leaf cells} \
        -text {the charge pump, transistor level, drawn} \
        -built no -note {not drawn: the loop leaves are the next cells after the line; rows UC1.lock, UC1.lock_time, UC1.current and UC1.area need them}
    Deliverable C.loop_filter -kind cell -source {statement of work, opening paragraph: leaf cells} \
        -text {the loop filter made from cap_mim_m3_1 and res_xhigh_po, drawn} \
        -built no -note {not drawn: the loop leaves are the next cells after the line; the acceptance fault F.filter_cap_opened needs it}

    # ---- The digital part ----
    Deliverable M.pfd_state_machine -kind model -source {statement of work, opening paragraph: the digital part} \
        -text {the PFD state machine as an XSPICE digital model or through d_cosim with Verilator, held against the transistor-level PFD} \
        -built no -note {the PFD is not drawn yet; the model comes with it}
    Deliverable M.trim_controller -kind model -source {statement of work, opening paragraph and use case 2} \
        -text {the trim controller as an XSPICE digital model or through d_cosim with Verilator: walks the codes against a phase comparison, stores one code per stage} \
        -built no -row UC2.controller -note {trim (use case 2) comes after the closed loop}

    # ---- Views: the delay line the compiler builds today, at each size ----
    foreach n {4 8 16} {
        Deliverable V.line$n.layout -kind view -source {statement of work, opening paragraph: every view} \
            -text "the layout (GDS) of the $n-stage line" -built yes -test tests/compiler.test
        Deliverable V.line$n.spice -kind view -source {statement of work, opening paragraph: every view} \
            -text "the SPICE netlist of the $n-stage line" -built yes -test tests/compiler.test
        Deliverable V.line$n.lef -kind view -source {statement of work, opening paragraph: every view} \
            -text "the LEF of the $n-stage line" -built yes -test tests/compiler.test
    }
    Deliverable V.line8.verilog -kind view -source {statement of work, opening paragraph: every view} \
        -text {the behavioural Verilog model of the 8-stage line, from the measured figures} \
        -built yes -test tests/bench.test
    Deliverable V.line8.datasheet -kind view -source {statement of work, opening paragraph: every view} \
        -text {the datasheet of the 8-stage line, from the measured figures} \
        -built yes -test tests/spec.test
    foreach n {4 16} {
        Deliverable V.line$n.verilog -kind view -source {statement of work, opening paragraph: every view; use case 3} \
            -text "the behavioural Verilog model of the $n-stage line" -built no \
            -note "the bench runs the 8-stage line only; the model is written from measured figures, which N = $n does not have (use case 3's datasheet figures against ngspice: row UC3.n$n)"
        Deliverable V.line$n.datasheet -kind view -source {statement of work, opening paragraph: every view; use case 3} \
            -text "the datasheet of the $n-stage line" -built no -row UC3.n$n \
            -note "the bench runs the 8-stage line only; the datasheet is written from measured figures, which N = $n does not have"
    }

    # ---- Views: the DLL, which is the statement's block ----
    foreach n {4 8 16} {
        Deliverable V.dll$n -kind view -source {statement of work, opening paragraph: DLLs of 4, 8 and 16 stages with every view} \
            -text "the DLL of $n stages: layout, SPICE netlist, LEF, behavioural Verilog model and datasheet" -built no \
            -note {the compiler tiles the line only: the PFD, charge pump and loop filter are not drawn}
    }
}
