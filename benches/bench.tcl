# sled-taps benches: ngspice decks and control scripts written from Tcl, run with ngspice -b.
# Namespace ::sledtaps::bench. Pure Tcl 8.6 (tclsh or Magic); needs ngspice and timeout on
# PATH and the kit's combined model library under $PDK_ROOT. This file: helpers, the netlist
# reader, the pulse-train bench with the duty loop settled, the lock search, the scheduler;
# campaign.tcl (the points, figures files) and mc.tcl (Monte Carlo reductions) are sourced
# at its end.
#
# Every bench takes the netlist under test (the compiler's schematic netlist or the one Magic
# extracts), the name of the line's subcircuit, the line size N, a point such as ss_125 or
# sf_mm_-40 (section of the kit's combined library, underscore, temperature in C) and a run
# folder. It writes a deck (and, once per run folder, a .spiceinit and the expanded library
# section saved with .libsave) into that folder and runs ngspice -b there, one thread.
#
# The instance of the line is connected by pin NAME, read from the netlist's .subckt line, so
# an extracted netlist with another pin order or extra pins simulates unchanged: pins in,
# tap0..tapN, vctrl, vdd, vss must be there; a substrate pin (VSUBS, VSUB, SUB) goes to vss;
# any other extra pin (an internal net the extraction made a port) gets a node of its own,
# which is what it is inside the subcircuit.
#
# The line holds a duty-cycle loop whose state is the voltage of one node, vlp (a low-passed
# copy of the last tap, time constant about 1 us). Every deck sets it with .ic (vlp_node finds
# it in the netlist), and a measurement counts only once the loop has settled: a run is
# repeated from the state it ended at until vlp moves by at most vlp_rate_tolerance per ns
# over the judged periods (settle_loop). Each run returns its final vlp, where the next run at the same
# point starts.
#
# Test conditions shared by every bench: vdd = the specification's supply, every tap loaded
# by one inverter of the buffer's devices and sizes (read from the buffer's leaf schematic),
# supplied from a separate source so that the line's own vdd current is what is measured;
# edges judged at vdd/2; the input 'in' is driven by an ideal source (the line's conditioning
# pair reshapes it into tap0).
#
# Failure handling: a meas that fails leaves its sentinel (-999), the control script quits
# with code 3, and the Tcl side refuses any result file lacking a key; ngspice's exit status,
# the hang guard (timeout, its expiry is a failure) and the run's stdout/stderr ('Timestep too
# small', 'singular', aborted or unparsed circuits, unknown subcircuits, missing include
# files) are checked after every run. A bench that cannot produce a figure raises an error:
# never a zero. Each run is bounded by its fixed tstop and maximum step (time points).
#
# Sequencing: a bench proc called from plain code runs ngspice synchronously in the run folder
# it is given. Called inside a task of the scheduler (a coroutine), with run folder "" it
# takes a free worker folder, starts ngspice in the background and yields until it ends, so
# that several benches run side by side (benches/run.tcl).

package require Tcl 8.6

namespace eval ::sledtaps::bench {
    variable dir [file dirname [file normalize [info script]]]
    variable root [file dirname $dir]
}
if {![namespace exists ::spec]} {
    source [file join $::sledtaps::bench::root spec spec.tcl]
}
if {![namespace exists ::spec::build]} {
    source [file join $::sledtaps::bench::root spec build.tcl]
}

# One job a file. Generic (any bench of the project): deck.tcl (deck writing, netlist readers),
# ngspice.tcl (running ngspice, judging a run), results.tcl (result files), sched.tcl (parallel
# runs). The line's benches: line_deck.tcl (the line in a deck), edges.tcl (figures from edge
# crossings, judgements), train.tcl (one pulse-train run), settle.tcl (the duty loop settled),
# lock.tcl (the lock search), campaign.tcl (the points, the figures files), mc.tcl (Monte
# Carlo reductions).
foreach part {deck ngspice results sched line_deck edges train settle lock campaign mc} {
    source [file join $::sledtaps::bench::dir $part.tcl]
}
