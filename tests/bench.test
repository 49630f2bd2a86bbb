# Tests of the benches (benches/bench.tcl with campaign.tcl and mc.tcl, benches/run.tcl), the
# independent check (benches/independent) and the views written from figures
# (compiler/views.tcl).
#
# Fast tests use test inputs written for them (tests/cases/bench) and synthetic results:
# judgements on unequal inputs in both orders, the duty loop's state node finder, the
# settling loop, the Monte Carlo reductions, the figures files and their '# form:' line, the
# plan's points against the specification's.
# Flow tests run ngspice: the runner's short form (no Monte Carlo) at tt_27, sf_-40 and fs_125
# on the schematic line (written to a temporary folder), and at tt_27 on the extracted line of
# the sign-off flow, build/line8/signoff/sledtaps_line8_pex.spice, whose absence FAILS those
# tests (never a skip); then the hand-written independent deck with the duty loop settled on
# its own (from vdd/2, 1500 ns) at the runner's lock vctrl: sf_-40 at 100 MHz and fs_125 at 250
# MHz on the schematic line, tt_27 at 250 MHz on the extracted one. Compared within 1 %
# relative (delays, current) and 0.012 of T beyond the runner's own spread (high fraction; the
# runner's settling bounds it to about 1.1 % of T): tight enough to catch a factor of 2, and a
# swapped rising/falling edge as long as rising and falling differ by more than 1 %; each
# comparison asserts that they do, so that a swap would show.

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
namespace eval ::sledtaps {}
source [file join $root benches bench.tcl]
source [file join $root compiler views.tcl]
source [file join $root compiler netlist.tcl]
set cases [file join $root tests cases bench]

# one temporary folder for the whole file (removed at the end); mktempdir makes a fresh
# folder inside it
set fh [file tempfile tmp sledtaps_bench_test]; close $fh; file delete $tmp; file mkdir $tmp
set tmpcount 0
proc mktempdir {tag} {
    set p [file join $::tmp ${tag}_[incr ::tmpcount]]
    file mkdir $p
    return $p
}
set sch [::sledtaps::netlist::write_line 8 [file join $tmp sledtaps_line8.spice]]
set pex [file join $root build line8 signoff sledtaps_line8_pex.spice]
set tol 0.01
# delays of the runner and the independent deck agree to about 0.03 % (benches/README.md); at
# lock the duty loop brings rise and fall within about 1 %, so a swap is judged at 0.2 %
set tol_delay 0.002
# the points of the flow on the schematic line and the lock frequency the independent deck
# checks at each
array set check_freq {sf_-40 100 fs_125 250 tt_27 250}

# |a - b| <= tol |b|
proc close_rel {a b tol} { expr {abs($a - $b) <= $tol * abs($b)} }

# Run a command; return {exit-status output}.
proc run_cmd {args} {
    set rc 0
    if {[catch {exec {*}$args 2>@1} out opts]} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
    }
    return [list $rc $out]
}

proc runner {args} {
    return [run_cmd tclsh [file join $::root benches run.tcl] {*}$args]
}

# Simulate a behavioural model of size n in Icarus: one rising input edge at 1 ns, one falling
# edge at 21 ns. Returns dict tap<k> {rise ps fall ps} (delays from the input edge).
proc verilog_delays {vfile n} {
    set d [mktempdir sledtaps_vlog]
    set tb [list "`timescale 1ps/1fs" "module tb;" "  reg in = 1'b0;" "  wire vctrl = 1'b0;"]
    set conn [list ".in(in)" ".vctrl(vctrl)"]
    for {set k 0} {$k <= $n} {incr k} { lappend tb "  wire t$k;"; lappend conn ".tap$k\(t$k\)" }
    lappend tb "  sledtaps_line$n dut([join $conn {, }]);"
    lappend tb "  initial begin #1000 in = 1'b1; #20000 in = 1'b0; #20000 \$finish; end"
    for {set k 0} {$k <= $n} {incr k} {
        lappend tb "  always @(posedge t$k) \$display(\"rise $k %0.6f\", \$realtime - 1000.0);"
        lappend tb "  always @(negedge t$k) \$display(\"fall $k %0.6f\", \$realtime - 21000.0);"
    }
    lappend tb endmodule
    set fh [open [file join $d tb.v] w]; puts $fh [join $tb \n]; close $fh
    exec iverilog -g2012 -o [file join $d tb.vvp] [file join $d tb.v] $vfile
    set out [exec vvp -n [file join $d tb.vvp]]
    set r [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(rise|fall) ([0-9]+) (-?[0-9.]+)$} $line -> dir k v]} {
            if {[dict exists $r tap$k $dir]} { error "tap$k has two ${dir} edges" }
            dict set r tap$k $dir $v
        }
    }
    file delete -force $d
    for {set k 0} {$k <= $n} {incr k} {
        foreach dir {rise fall} {
            if {![dict exists $r tap$k $dir]} { error "Verilog model: no $dir edge at tap$k" }
        }
    }
    return $r
}

# Synthetic results of one point for point_figures: rise/fall at the range ends, and two
# lock runs with the given missing counts and high fractions for every tap.
proc synth_point {hi_rf lo_rf miss250 miss100 high250 high100 {i250 150.0} {i100 60.0}} {
    set n 8
    set c [dict create]
    foreach {what rf v} [list fast $hi_rf 1.5 slow $lo_rf 0.7] {
        lassign $rf r f
        set e [dict create vctrl $v period 4.0 line_rise $r line_fall $f cpu 1 rise {} fall {} \
                   vlp_end 0.9 settle_runs 1 delay_problem {}]
        for {set k 0} {$k <= $n} {incr k} {
            dict set e rise tap$k [expr {0.1 + $k * $r / $n}]
            dict set e fall tap$k [expr {0.1 + $k * $f / $n}]
        }
        dict set c $what $e
    }
    foreach {f miss high cur} [list 250 $miss250 $high250 $i250 100 $miss100 $high100 $i100] {
        set L [dict merge [dict get $c fast] [dict create runs 3 search_cpu 1 current_ua $cur \
                   in_edges 3 missing {} high {} drift 0.0001]]
        for {set k 0} {$k <= $n} {incr k} {
            dict set L missing tap$k $miss
            dict set L high tap$k $high
        }
        dict set c lock$f $L
    }
    return $c
}

# A run_all result of synthetic points for write_figures: every point the same synthetic
# point, form full or short, and the Monte Carlo (mc: point -> seed -> run) given.
proc synth_all {points {form full} {mcpoints {}} {mc {}} {seeds {}}} {
    set res [dict create]
    foreach p $points { dict set res $p [synth_point {2 3} {40 30} 0 0 {0.5} {0.5}] }
    return [dict create plan [dict create form $form points $points mc $mcpoints mc_seeds $seeds] \
                results $res mc $mc]
}

# A synthetic Monte Carlo sample: lock vctrl, high fractions of every tap (one list for all,
# tap8's given apart), missing count of tap3.
proc synth_sample {vctrl highs high8 miss3} {
    set r [dict create vctrl $vctrl runs 2 search_cpu 1.0 high {} missing {} steps_ps {}]
    for {set k 0} {$k <= 8} {incr k} {
        dict set r high tap$k [expr {$k == 8 ? $high8 : $highs}]
        dict set r missing tap$k [expr {$k == 3 ? $miss3 : 0}]
        if {$k > 0} { dict set r steps_ps tap$k [expr {500.0 + ($k == 5 ? 12.0 : 0.0)}] }
    }
    return $r
}

# Synthetic crossings of a pulse train for train_analysis: period T, in rising at 1 + j T for
# j = 0..count-1, each tap k rising d0 + k step later, high for 'high' of T; 'drop' a list of
# {tap j} pulses that never arrive at that tap (nor after it).
proc synth_edges {n T count d0 step high {drop {}}} {
    set e [dict create]
    set sigs [list in 0.0]
    for {set k 0} {$k <= $n} {incr k} { lappend sigs tap$k [expr {$d0 + $k * $step}] }
    foreach {s d} $sigs {
        set u {}; set dn {}
        set k [expr {$s eq "in" ? -1 : [string range $s 3 end]}]
        for {set j 0} {$j < $count} {incr j} {
            set lost 0
            foreach x $drop { lassign $x tk tj; if {$tj == $j && $k >= $tk} { set lost 1 } }
            if {$lost} { continue }
            set t [expr {1.0 + $j * $T + $d}]
            lappend u $t; lappend dn [expr {$t + $high * $T}]
        }
        dict set e $s [list $u $dn 0.0]
    }
    return $e
}

proc figval {figs name item} {
    foreach f $figs { if {[lindex $f 0] eq $name && [lindex $f 1] eq $item} { return [lindex $f 2] } }
    error "no figure $name $item"
}

# ---------------------------------------------------------------------------------------
# Worst / least / greatest values, on unequal inputs, in both orders

test bench-1.1 {later of rise and fall: the larger, in both orders} -body {
    list [::sledtaps::bench::later 2.5 2.7] [::sledtaps::bench::later 2.7 2.5]
} -result {2.7 2.7}

test bench-1.2 {earlier of rise and fall: the smaller, in both orders} -body {
    list [::sledtaps::bench::earlier 30.0 25.0] [::sledtaps::bench::earlier 25.0 30.0]
} -result {25.0 25.0}

test bench-1.3 {farthest from 0.5: below and above, in both orders} -body {
    list [::sledtaps::bench::farthest_from_half {0.45 0.30 0.62}] \
         [::sledtaps::bench::farthest_from_half {0.62 0.30 0.45}] \
         [::sledtaps::bench::farthest_from_half {0.40 0.78 0.55}] \
         [::sledtaps::bench::farthest_from_half {0.55 0.78 0.40}]
} -result {0.30 0.30 0.78 0.78}

test bench-1.4 {worst missing count over frequencies: the larger, in both orders} -body {
    list [::sledtaps::bench::worst_count {0 2}] [::sledtaps::bench::worst_count {2 0}]
} -result {2 2}

test bench-1.5 {an empty list has no worst value: an error, never a zero} -body {
    ::sledtaps::bench::farthest_from_half {}
} -returnCodes error -match glob -result {*no values*}

test bench-1.6 {point figures: later delay at vctrl_max, earlier at vctrl_min, each side larger once} -body {
    set a [lindex [::sledtaps::bench::point_figures [synth_point {2.0 3.0} {40.0 30.0} 0 0 {0.5} {0.5}] 8] 0]
    set b [lindex [::sledtaps::bench::point_figures [synth_point {3.0 2.0} {30.0 40.0} 0 0 {0.5} {0.5}] 8] 0]
    list [figval $a line_delay_at_vctrl_max_ns -] [figval $b line_delay_at_vctrl_max_ns -] \
         [figval $a line_delay_at_vctrl_min_ns -] [figval $b line_delay_at_vctrl_min_ns -]
} -result {3.0 3.0 30.0 30.0}

test bench-1.7 {point figures: missing pulses the most over the two frequencies, both orders} -body {
    set a [lindex [::sledtaps::bench::point_figures [synth_point {2 3} {40 30} 0 1 {0.5} {0.5}] 8] 0]
    set b [lindex [::sledtaps::bench::point_figures [synth_point {2 3} {40 30} 1 0 {0.5} {0.5}] 8] 0]
    list [figval $a tap_missing_pulses tap5] [figval $b tap_missing_pulses tap5]
} -result {1 1}

test bench-1.8 {point figures: high fraction farthest from 0.5 over frequencies and periods, both orders} -body {
    set a [lindex [::sledtaps::bench::point_figures [synth_point {2 3} {40 30} 0 0 {0.45 0.40} {0.70 0.52}] 8] 0]
    set b [lindex [::sledtaps::bench::point_figures [synth_point {2 3} {40 30} 0 0 {0.70 0.52} {0.45 0.40}] 8] 0]
    set c [lindex [::sledtaps::bench::point_figures [synth_point {2 3} {40 30} 0 0 {0.55 0.28} {0.60 0.45}] 8] 0]
    set d [lindex [::sledtaps::bench::point_figures [synth_point {2 3} {40 30} 0 0 {0.60 0.45} {0.55 0.28}] 8] 0]
    list [figval $a tap_high_fraction tap3] [figval $b tap_high_fraction tap3] \
         [figval $c tap_high_fraction tap3] [figval $d tap_high_fraction tap3]
} -result {0.70 0.70 0.28 0.28}

test bench-1.9 {point figures: supply current is the 250 MHz one, not the 100 MHz one} -body {
    set a [lindex [::sledtaps::bench::point_figures [synth_point {2 3} {40 30} 0 0 {0.5} {0.5} 150.0 60.0] 8] 0]
    set b [lindex [::sledtaps::bench::point_figures [synth_point {2 3} {40 30} 0 0 {0.5} {0.5} 60.0 150.0] 8] 0]
    list [figval $a line_supply_current_ua -] [figval $b line_supply_current_ua -]
} -result {150.0 60.0}

test bench-1.10 {high time within a window from crossing lists} -body {
    # high from 1.0 to 2.5 and from 5.0 to 6.0; windows [0,4) [4,8) [2,6)
    set u {1.0 5.0}; set d {2.5 6.0}
    list [::sledtaps::bench::high_time $u $d 0.0 0.9 0.0 4.0] \
         [::sledtaps::bench::high_time $u $d 0.0 0.9 4.0 8.0] \
         [::sledtaps::bench::high_time $u $d 0.0 0.9 2.0 6.0] \
         [::sledtaps::bench::high_time {} {} 1.8 0.9 0.0 4.0] \
         [::sledtaps::bench::high_time {} {} 0.0 0.9 0.0 4.0]
} -result {1.5 1.0 1.5 4.0 0.0}

test bench-1.11 {the '# run:' line of a figures file stays one line when an option's list spans lines (the full form's points)} -body {
    set head [::sledtaps::bench::run_line "tclsh benches/run.tcl -points {tt_27 tt_-40\n      sf_-40 fs_125} -jobs 6" \
                  [file join $tmp no_such_netlist.spice]]
    list [llength [split $head \n]] [string match "# run: tclsh benches/run.tcl -points {tt_27 tt_-40 sf_-40 fs_125} -jobs 6; netlist *" $head]
} -result {1 1}

# ---------------------------------------------------------------------------------------
# Netlist reading, corners, kit

test bench-2.1 {pins read by name: another order, continuation lines, substrate and extra pins} -body {
    set pins [::sledtaps::bench::subckt_pins [file join $cases wrapper_reordered.spice] sledtaps_line8r]
    ::sledtaps::bench::instance_nets $pins 8
} -result {vss vss tap8 tap7 tap6 tap5 nc_probe4 tap4 tap3 tap2 tap1 tap0 vctrl in vdd}

test bench-2.2 {a subcircuit lacking a tap pin is refused} -body {
    ::sledtaps::bench::instance_nets {in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vctrl vdd vss} 8
} -returnCodes error -match glob -result {*lacks pin(s): tap8*}

test bench-2.3 {an empty netlist is refused} -setup {
    set f [file join $tmp empty.spice]; close [open $f w]
} -body {
    ::sledtaps::bench::subckt_pins $f sledtaps_line8
} -returnCodes error -match glob -result {*has no .subckt sledtaps_line8*}

test bench-2.4 {a subcircuit defined twice is refused} -setup {
    set f [file join $tmp twice.spice]
    set fh [open $f w]; puts $fh ".subckt sledtaps_line8 a b\n.ends\n.SUBCKT sledtaps_line8 a b\n.ends"; close $fh
} -body {
    ::sledtaps::bench::subckt_pins $f sledtaps_line8
} -returnCodes error -match glob -result {*defines .subckt sledtaps_line8 2 times*}

test bench-2.5 {point names: corners, the mismatch section, the nominal point} -body {
    list [::sledtaps::bench::point_parse ss_125] [::sledtaps::bench::point_parse tt_-40] \
         [::sledtaps::bench::point_parse sf_mm_-40] [::sledtaps::bench::nominal_point fs_mm_125] \
         [catch {::sledtaps::bench::point_parse ss125}] [catch {::sledtaps::bench::point_parse nokit_27}]
} -result {{ss 125} {tt -40} {sf_mm -40} fs_125 1 1}

test bench-2.6 {a wrong kit name is refused} -body {
    ::sledtaps::bench::lib_file nokit
} -returnCodes error -match glob -result {*kit 'nokit' not found*}

test bench-2.7 {the tap load copies the buffer leaf's devices} -body {
    lassign [::sledtaps::bench::buffer_devices] p n
    list [lindex $p 0] [regexp {w=4 l=0.3} [lindex $p 1]] [lindex $n 0] [regexp {w=1.1 l=0.3} [lindex $n 1]]
} -result {sky130_fd_pr__pfet_01v8 1 sky130_fd_pr__nfet_01v8 1}

test bench-2.8 {worker count: the smaller of -jobs and the runs that can go side by side, any core count} -body {
    list [::sledtaps::bench::worker_count 1 8] [::sledtaps::bench::worker_count 2 8] \
         [::sledtaps::bench::worker_count 8 8] [::sledtaps::bench::worker_count 9 8] \
         [::sledtaps::bench::worker_count 64 2]
} -result {1 2 8 8 2}

test bench-2.9 {worker count: zero, negative, fractional and non-numeric -jobs are refused} -body {
    lmap j {0 -1 2.5 x {}} { catch {::sledtaps::bench::worker_count $j 8} }
} -result {1 1 1 1 1}

# ---------------------------------------------------------------------------------------
# The duty loop's state node

test bench-2.10 {state node: vlp of the duty cell instanced as XDUTY in the compiler's netlist} -body {
    ::sledtaps::bench::vlp_node $sch sledtaps_line8
} -result xdut.xduty.vlp

test bench-2.11 {state node: through a wrapper (one more level of subcircuits)} -setup {
    set f [file join $tmp wrapped_vlp.spice]
    set fh [open $sch r]; set t [read $fh]; close $fh
    set fh [open [file join $cases wrapper_reordered.spice] r]; append t \n [read $fh]; close $fh
    set fh [open $f w]; puts $fh $t; close $fh
} -body {
    ::sledtaps::bench::vlp_node $f sledtaps_line8r
} -result xdut.xinner.xduty.vlp

test bench-2.12 {state node: a flattened netlist's net ending in vlp (names as an extraction writes them)} -body {
    ::sledtaps::bench::vlp_node [file join $cases vlp_flat.spice] sledtaps_line8
} -result xdut.sledtaps_duty_0/vlp

test bench-2.13 {state node: none is an error} -body {
    ::sledtaps::bench::vlp_node [file join $cases vlp_none.spice] sledtaps_line8
} -returnCodes error -match glob -result {*no net whose name ends in 'vlp'*}

test bench-2.14 {state node: two are an error naming both} -body {
    ::sledtaps::bench::vlp_node [file join $cases vlp_two.spice] sledtaps_line8
} -returnCodes error -match glob -result {*2 nets whose names end in 'vlp'*xdut.a/vlp*xdut.b/vlp*}

# ---------------------------------------------------------------------------------------
# Pulse-train analysis and the settling loop (synthetic crossings and runs)

test bench-2.20 {train analysis: delays along the chain, unequal rise and fall not swapped, steps, no pulse missing} -body {
    # rising: in -> tap0 0.5 ns, 0.45 ns a stage; falling edges 0.4 of T after the rising ones,
    # but tap k's falling edge shifted by 0.02 ns a stage (so rise and fall line delays differ)
    set e [synth_edges 8 4.0 20 0.5 0.45 0.5]
    for {set k 0} {$k <= 8} {incr k} {
        lassign [dict get $e tap$k] u d f
        dict set e tap$k [list $u [lmap t $d { expr {$t + 0.02 * $k} }] $f]
    }
    set r [::sledtaps::bench::train_analysis $e 8 4.0 1.0 10 5 0.9]
    list [format %.4f [dict get $r line_rise]] [format %.4f [dict get $r line_fall]] \
         [format %.2f [dict get $r steps_ps tap5]] [dict get $r missing tap8] \
         [format %.4f [lindex [dict get $r high tap0] 0]] [format %.4f [lindex [dict get $r high tap8] 0]]
} -result {3.6000 3.7600 450.00 0 0.5000 0.5400}

test bench-2.21 {train analysis: a pulse lost before the judged periods leaves the delays standing} -body {
    set r [::sledtaps::bench::train_analysis [synth_edges 8 4.0 20 0.5 0.45 0.5 {{6 2}}] 8 4.0 1.0 10 5 0.9]
    list [format %.4f [dict get $r line_rise]] [dict get $r missing tap8] [dict get $r delay_problem]
} -result {3.6000 0 {}}

test bench-2.22 {train analysis: a pulse lost in the judged periods: missing counted, delays refused} -body {
    set r [::sledtaps::bench::train_analysis [synth_edges 8 4.0 20 0.5 0.45 0.5 {{6 12}}] 8 4.0 1.0 10 5 0.9]
    list [dict get $r missing tap5] [dict get $r missing tap6] [dict get $r missing tap8] \
         [dict exists $r line_rise] [regexp {pulse lost} [dict get $r delay_problem]]
} -result {0 1 1 0 1}

test bench-2.23 {train analysis: an input edge count other than the judged periods is an error} -body {
    set e [synth_edges 8 4.0 12 0.5 0.45 0.5]
    ::sledtaps::bench::train_analysis $e 8 4.0 1.0 10 5 0.9
} -returnCodes error -match glob -result {*input edges in the judged window, expected 5*}

# A fake run for settle_loop: the state relaxes from vlp0 toward veq by the factor lambda over
# a run, 30 % of that within the judged periods (the drift); i is the run's number. Appends
# each vlp0 to ::fake_starts.
proc fake_run {veq lambda vlp0 i scale} {
    lappend ::fake_starts [format %.6g $vlp0]
    set L [dict get [synth_point {2 3} {40 30} 0 0 {0.5} {0.5}] lock250]
    set final [expr {$veq + $lambda * ($vlp0 - $veq)}]
    dict set L vlp_final $final
    dict set L drift [expr {0.3 * ($final - $vlp0)}]
    dict set L cpu 1.0
    # what is measured follows the state: tap 8's high fraction moves with it
    dict set L high tap8 [list [expr {0.5 + ($final - $veq)}]]
    return $L
}

# A fake run whose state creeps by the same step from wherever it starts (no state where it
# stands still).
proc creeping_run {step vlp0 i scale} {
    lappend ::fake_starts [format %.6g $vlp0]
    set L [dict get [synth_point {2 3} {40 30} 0 0 {0.5} {0.5}] lock250]
    dict set L vlp_final [expr {$vlp0 + $step}]
    dict set L drift [expr {0.3 * $step}]
    dict set L cpu 1.0
    dict set L high tap8 [list [expr {0.5 + ($vlp0 - 0.9)}]]
    return $L
}

# A fake run of a loop at the end of its range: the state creeps on, what is measured stands.
proc saturated_run {step vlp0 i scale} {
    lappend ::fake_starts [format %.6g $vlp0]
    set L [dict get [synth_point {2 3} {40 30} 0 0 {0.5} {0.5}] lock250]
    dict set L vlp_final [expr {$vlp0 + $step}]
    dict set L drift [expr {0.3 * $step}]
    dict set L cpu 1.0
    return $L
}

test bench-2.29 {settling: a loop at the end of its range (state creeping, figures standing) counts as settled when two runs in a row agree} -body {
    set ::fake_starts {}
    set r [::sledtaps::bench::settle_loop {saturated_run 0.005} 0.9 0.001 4]
    list [dict get $r settled] [dict get $r settle_runs] [dict get $r settled_by] $::fake_starts
} -result {1 2 agreement {0.9 0.905}}

test bench-2.30 {settling: runs_agree: one tap's mean high fraction just past 0.002 apart, or a line delay just past 0.1 %, disagree; within them, agree} -body {
    set a [dict get [synth_point {2 3} {40 30} 0 0 {0.5} {0.5}] lock250]
    set b $a; dict set b high tap5 {0.5021}
    set c $a; dict set c high tap5 {0.5019}
    set d $a; dict set d line_rise [expr {[dict get $a line_rise] * 1.0011}]
    set e $a; dict set e line_fall [expr {[dict get $a line_fall] * 0.9991}]
    list [::sledtaps::bench::runs_agree $a $b] [::sledtaps::bench::runs_agree $a $c] \
         [::sledtaps::bench::runs_agree $a $d] [::sledtaps::bench::runs_agree $a $e] \
         [::sledtaps::bench::runs_agree $b $a] [::sledtaps::bench::runs_agree $d $a]
} -result {0 1 0 1 0 0}

test bench-2.24 {settling: a run whose state keeps drifting is repeated from where it ended, then fails} -body {
    set ::fake_starts {}
    set c [catch {::sledtaps::bench::settle_loop {creeping_run 0.005} 0.9 0.001 3} msg]
    list $c [regexp {not settled after 3 runs} $msg] $::fake_starts
} -result {1 1 {0.9 0.905 0.91}}

test bench-2.25 {settling: a run within the tolerance ends the loop at once} -body {
    set ::fake_starts {}
    set r [::sledtaps::bench::settle_loop {fake_run 0.902 0.9} 0.9 0.001 3]
    list [dict get $r settled] [dict get $r settle_runs] [dict get $r cpu] $::fake_starts
} -result {1 1 1.0 0.9}

test bench-2.26 {settling: a slow loop is sped up by the secant step on the last two runs, limited to 3 times the last move} -body {
    set ::fake_starts {}
    set r [::sledtaps::bench::settle_loop {fake_run 0.95 0.9} 0.9 0.001 6]
    list [dict get $r settled] [dict get $r settle_runs] $::fake_starts
} -result {1 3 {0.9 0.905 0.923}}

# A fake run whose state stands still but whose high fractions ring over the judged periods in
# the first 'ringing' runs.
proc ringing_run {ringing vlp0 i scale} {
    lappend ::fake_starts [format %.6g $vlp0]
    lappend ::fake_scales $scale
    set L [dict get [synth_point {2 3} {40 30} 0 0 {0.5} {0.5}] lock250]
    dict set L vlp_final $vlp0
    dict set L drift 0.0
    dict set L cpu 1.0
    if {$i <= $ringing} { dict set L high tap8 {0.52 0.51 0.50} }
    return $L
}

test bench-2.28 {settling: a state standing still with a high fraction still ringing is not settled: repeated with twice the settling, then settled or failed} -body {
    set ::fake_starts {}; set ::fake_scales {}
    set r [::sledtaps::bench::settle_loop {ringing_run 2} 0.9 0.001 4]
    list [dict get $r settle_runs] $::fake_scales [catch {::sledtaps::bench::settle_loop {ringing_run 5} 0.9 0.001 4}]
} -result {3 {1 2 4} 1}

test bench-2.27 {settling: the rate tolerance scales with the judged periods (-judge 1 refused)} -body {
    ::sledtaps::bench::settled_train $sch sledtaps_line8 8 tt_27 [mktempdir sledtaps_w] 4.0 1.0 0.9 -judge 1
} -returnCodes error -match glob -result {*-judge must be at least 2*}

# ---------------------------------------------------------------------------------------
# Monte Carlo reductions (unequal samples, both orders) and a missing sample

test bench-2.30 {Monte Carlo: high fraction farthest from 0.5 over samples, taps and periods, both orders} -body {
    set a [synth_sample 1.0 {0.49 0.51} {0.47 0.50} 0]
    set b [synth_sample 1.1 {0.50 0.50} {0.50 0.56} 0]
    set f1 [lindex [::sledtaps::bench::mc_figures [dict create 1 $a 2 $b] {1 2}] 0]
    set f2 [lindex [::sledtaps::bench::mc_figures [dict create 1 $b 2 $a] {1 2}] 0]
    set c [synth_sample 1.0 {0.49 0.51} {0.40 0.50} 0]
    set f3 [lindex [::sledtaps::bench::mc_figures [dict create 1 $b 2 $c] {1 2}] 0]
    set f4 [lindex [::sledtaps::bench::mc_figures [dict create 1 $c 2 $b] {1 2}] 0]
    lmap f [list $f1 $f2 $f3 $f4] { figval $f mc_tap_high_fraction - }
} -result {0.56 0.56 0.40 0.40}

test bench-2.31 {Monte Carlo: most missing pulses of any sample, both orders; samples counted} -body {
    set a [synth_sample 1.0 {0.5} {0.5} 0]
    set b [synth_sample 1.0 {0.5} {0.5} 2]
    set f1 [lindex [::sledtaps::bench::mc_figures [dict create 1 $a 2 $b] {1 2}] 0]
    set f2 [lindex [::sledtaps::bench::mc_figures [dict create 1 $b 2 $a] {1 2}] 0]
    list [figval $f1 mc_tap_missing_pulses -] [figval $f2 mc_tap_missing_pulses -] [figval $f1 mc_samples_measured -]
} -result {2 2 2}

test bench-2.32 {Monte Carlo: a missing sample is counted short and leaves the sample figures missing, never dropped} -body {
    set a [synth_sample 1.0 {0.5} {0.5} 0]
    lassign [::sledtaps::bench::mc_figures [dict create 1 $a 3 $a] {1 2 3}] figs missing
    list [figval $figs mc_samples_measured -] $missing
} -result {2 {{mc_tap_high_fraction -} {mc_tap_missing_pulses -}}}

test bench-2.33 {Monte Carlo: sample line and summary (least and greatest with their taps, worst step error)} -body {
    set a [synth_sample 1.05 {0.49 0.51} {0.47 0.50} 1]
    set b [synth_sample 1.10 {0.50 0.50} {0.50 0.56} 0]
    set line [::sledtaps::bench::mc_sample_line fs_mm_125 250 7 $a 8]
    set x [::sledtaps::bench::mc_extras [dict create 7 $a 8 $b] 8 4.0]
    list [lrange $line 0 9] [lindex $line 14] [figval $x mc_tap_high_fraction_least -] \
         [figval $x mc_tap_high_fraction_greatest -] [figval $x mc_lock_vctrl_least_v -] \
         [figval $x mc_step_worst_error_ps -]
} -result {{fs_mm_125 250 7 1.05 0.47 tap8 0.51 tap0 1 2} 512.00 0.47 0.56 1.05 12.0}

# ---------------------------------------------------------------------------------------
# Figures files: missing and garbled input, the form line, the plan against the specification

test bench-3.1 {write_figures lists a figure whose bench did not finish as missing} -setup {
    set d [mktempdir sledtaps_fig]
    set all [synth_all tt_27]
    dict unset all results tt_27 lock100
} -body {
    set m [::sledtaps::bench::write_figures $d "# run: test" $all 8]
    list [llength $m] [lindex $m 0] \
         [llength [::sledtaps::bench::check_figures_file [file join $d figures.txt] tt_27 8]]
} -result {18 {tap_missing_pulses tap0 tt_27} 18}

test bench-3.2 {check of a complete figures file of every point and Monte Carlo point passes; removing one line fails it} -setup {
    set d [mktempdir sledtaps_fig]
    set seeds {1 2}
    set mc [dict create]
    foreach m $::spec::mc_points { dict set mc [lindex $m 0] [dict create 1 [synth_sample 1.0 {0.5} {0.5} 0] 2 [synth_sample 1.0 {0.5} {0.5} 0]] }
    ::sledtaps::bench::write_figures $d "# run: test" [synth_all $::spec::signoff_corners full $::spec::mc_points $mc $seeds] 8
    set f [file join $d figures.txt]
} -body {
    set ok [::sledtaps::bench::check_figures_file $f $::spec::signoff_corners 8 $::spec::mc_points full]
    set fh [open $f r]; set t [read $fh]; close $fh
    set fh [open $f w]; puts -nonewline $fh [regsub -line {^line_supply_current_ua - sf_-40 .*$\n} $t ""]; close $fh
    set fh [open $f r]; set t2 [read $fh]; close $fh
    list $ok [::sledtaps::bench::check_figures_file $f $::spec::signoff_corners 8 $::spec::mc_points full] \
         [regexp {mc_samples_measured - fs_mm_125 2} $t]
} -result {{} {{missing: line_supply_current_ua - sf_-40}} 1}

test bench-3.2b {a Monte Carlo figure missing from the file fails the check} -setup {
    set d [mktempdir sledtaps_fig]
    ::sledtaps::bench::write_figures $d "# run: test" [synth_all tt_27 short {{sf_mm_-40 100}} {sf_mm_-40 {}} {1}] 8
} -body {
    ::sledtaps::bench::check_figures_file [file join $d figures.txt] tt_27 8 {{sf_mm_-40 100}} short
} -result {{missing: mc_tap_high_fraction - sf_mm_-40} {missing: mc_tap_missing_pulses - sf_mm_-40}}

test bench-3.2c {the form line: written, and a missing, another or a second form line fails the check} -setup {
    set d [mktempdir sledtaps_fig]
    ::sledtaps::bench::write_figures $d "# run: test" [synth_all tt_27 short] 8
    set f [file join $d figures.txt]
    set fh [open $f r]; set t [read $fh]; close $fh
} -body {
    set out [list [lindex [split $t \n] 1] [::sledtaps::bench::check_figures_file $f tt_27 8 {} short] \
                 [::sledtaps::bench::check_figures_file $f tt_27 8 {} full]]
    set fh [open $f w]; puts -nonewline $fh [string map {"# form: short\n" ""} $t]; close $fh
    lappend out [::sledtaps::bench::check_figures_file $f tt_27 8 {} short]
    set fh [open $f w]; puts -nonewline $fh [string map {"# form: short\n" "# form: short\n# form: full\n"} $t]; close $fh
    lappend out [::sledtaps::bench::check_figures_file $f tt_27 8 {} short]
} -result {{# form: short} {} {{form line says 'short', want 'full'}} {{no '# form:' line}} {{form line says 'short, full', want 'short'}}}

test bench-3.2d {the plan of each form takes the specification's points, Monte Carlo points, sample counts and seeds; every derived row is judged at exactly the full form's points} -body {
    set full [::sledtaps::bench::run_plan [::sledtaps::bench::run_defaults]]
    set short [::sledtaps::bench::run_plan [dict merge [::sledtaps::bench::run_defaults] {-short 1}]]
    set rows {}
    dict for {fig id} [::sledtaps::bench::figure_rows] {
        lappend rows [expr {[lsort [::spec::corner_pairs $id]] eq [lsort [dict get $full asked]]}]
    }
    set nominal_in [expr {[lsearch -all -inline -not -exact [lmap m $::spec::mc_short_points {expr {[::sledtaps::bench::nominal_point [lindex $m 0]] in [dict get $short points]}}] 1] eq ""}]
    list [llength [dict get $full points]] [expr {[dict get $full asked] eq $::spec::signoff_corners}] \
         [expr {[dict get $full mc] eq $::spec::mc_points}] [llength [dict get $full mc_seeds]] \
         [lindex [dict get $full mc_seeds] 0] [expr {[dict get $short asked] eq $::spec::short_points}] \
         [expr {[dict get $short mc] eq $::spec::mc_short_points}] \
         [expr {[llength [dict get $short mc_seeds]] == $::spec::mc_short_samples}] $nominal_in $rows \
         [lsort [dict keys [::sledtaps::bench::mc_figure_rows]]] [dict get $full form] [dict get $short form]
} -result [list 15 1 1 $::spec::mc_samples $::spec::mc_first_seed 1 1 1 1 {1 1 1 1 1} {mc_samples_measured mc_tap_high_fraction mc_tap_missing_pulses} full short]

test bench-3.2e {the plan adds a Monte Carlo point's nominal point when the points lack it, and refuses a Monte Carlo frequency not run} -body {
    set p [::sledtaps::bench::run_plan [dict merge [::sledtaps::bench::run_defaults] {-points tt_27 -mc_points {{sf_mm_-40 100}} -mc_samples 2 -mc_first_seed 5}]]
    list [dict get $p points] [dict get $p mc_seeds] \
         [catch {::sledtaps::bench::run_plan [dict merge [::sledtaps::bench::run_defaults] {-points tt_27 -mc_points {{sf_mm_-40 150}}}]}]
} -result {{tt_27 sf_-40} {5 6} 1}

test bench-3.3 {a garbled figures line fails the check and the reader} -setup {
    set d [mktempdir sledtaps_fig]
    set f [file join $d figures.txt]
    set fh [open $f w]; puts $fh "# run: test\nline_delay_at_vctrl_max_ns - tt_27 two.5"; close $fh
} -body {
    list [lindex [::sledtaps::bench::check_figures_file $f tt_27 8] 0] \
         [catch {::sledtaps::views::read_figures $f} msg] $msg
} -match glob -result {{unparsed line*} 1 {*cannot parse*}}

# ---------------------------------------------------------------------------------------
# Behavioural Verilog from figures

test bench-4.1 {Verilog model: tap delays in Icarus equal the figures it was made from (unequal rise/fall)} -setup {
    set d [mktempdir sledtaps_v]
    set v [::sledtaps::views::verilog 8 [file join $cases extra_unequal.txt] [file join $d sledtaps_line8.v]]
} -body {
    set got [verilog_delays $v 8]
    set bad {}
    # extra_unequal.txt at tt_27: in -> tap0 rise 0.5 fall 0.4 ns; tap0 -> tap8 rise 3.6 fall 4.0 ns
    for {set k 0} {$k <= 8} {incr k} {
        set want [dict create rise [expr {500.0 + $k * 3600.0 / 8}] fall [expr {400.0 + $k * 4000.0 / 8}]]
        foreach dir {rise fall} {
            if {abs([dict get $got tap$k $dir] - [dict get $want $dir]) > 0.001} {
                lappend bad "tap$k $dir [dict get $got tap$k $dir] != [dict get $want $dir]"
            }
        }
    }
    set bad
} -result {}

test bench-4.2 {Verilog model lints clean with Verilator (-Wall, with and without power pins)} -setup {
    set d [mktempdir sledtaps_v]
    set v [::sledtaps::views::verilog 8 [file join $cases extra_unequal.txt] [file join $d sledtaps_line8.v]]
} -body {
    lassign [run_cmd verilator --lint-only -Wall --timing $v] rc1 out1
    lassign [run_cmd verilator --lint-only -Wall --timing -DUSE_POWER_PINS $v] rc2 out2
    lassign [run_cmd verilator --lint-only $v] rc3 out3
    list $rc1 $rc2 $rc3
} -result {0 0 0}

test bench-4.3 {Verilog model refuses an extra file lacking its figures} -setup {
    set d [mktempdir sledtaps_v]
    set f [file join $d extra.txt]
    set fh [open $f w]; puts $fh "# run: test\nlock_vctrl_v f250mhz tt_27 1.0"; close $fh
} -body {
    ::sledtaps::views::verilog 8 $f [file join $d m.v]
} -returnCodes error -match glob -result {figure missing: *}

# ---------------------------------------------------------------------------------------
# The runner fails on bad input (fast: before or at the first runs)

test bench-5.1 {runner: an empty netlist fails} -setup {
    set f [file join $tmp empty2.spice]; close [open $f w]
} -body {
    lassign [runner -netlist $f -cell sledtaps_line8 -size 8 -out [mktempdir sledtaps_r] -points tt_27 -mc_points none -short] rc out
    list [expr {$rc != 0}] [regexp {FAILED} $out]
} -result {1 1}

test bench-5.2 {runner: a garbled netlist (a device of an unknown subcircuit) fails} -setup {
    set f [file join $tmp garbled.spice]
    set fh [open $sch r]; set t [read $fh]; close $fh
    set fh [open $f w]; puts $fh [string map {{XU3 s3 tap3 vdd vss sledtaps_buffer} {XU3 s3 tap3 vdd vss sledtaps_bufer}} $t]; close $fh
} -body {
    lassign [runner -netlist $f -cell sledtaps_line8 -size 8 -out [mktempdir sledtaps_r] -points tt_27 -mc_points none -short] rc out
    list [expr {$rc != 0}] [regexp {all benches ran} $out] [regexp {missing figure} $out]
} -result {1 0 1}

test bench-5.3 {runner: the wrong kit fails} -body {
    lassign [runner -netlist $sch -cell sledtaps_line8 -size 8 -out [mktempdir sledtaps_r] -points tt_27 -mc_points none -short -kit nokit] rc out
    list [expr {$rc != 0}] [regexp {nokit} $out]
} -result {1 1}

test bench-5.3b {runner: -jobs 8 (a CI machine's core count) passes the option check and stops only at the wrong kit} -body {
    lassign [runner -netlist $sch -cell sledtaps_line8 -size 8 -out [mktempdir sledtaps_r] -points tt_27 -mc_points none -short -jobs 8 -kit nokit] rc out
    list [expr {$rc != 0}] [regexp {nokit} $out] [regexp {jobs} $out]
} -result {1 1 0}

test bench-5.3c {runner: -jobs 0 is refused} -body {
    lassign [runner -netlist $sch -cell sledtaps_line8 -size 8 -out [mktempdir sledtaps_r] -points tt_27 -mc_points none -short -jobs 0] rc out
    list [expr {$rc != 0}] [regexp {jobs} $out]
} -result {1 1}

test bench-5.4 {runner: ngspice missing from PATH fails} -body {
    lassign [run_cmd env PATH=/usr/bin:/bin tclsh [file join $root benches run.tcl] -netlist $sch \
                 -cell sledtaps_line8 -size 8 -out [mktempdir sledtaps_r] -points tt_27 -mc_points none -short] rc out
    list [expr {$rc != 0}] [regexp {ngspice} $out]
} -result {1 1}

test bench-5.5 {runner: a line whose last tap is not driven fails, its figures missing} -setup {
    set f [file join $tmp undriven.spice]
    set fh [open $sch r]; set t [read $fh]; close $fh
    set fh [open $f w]; puts $fh [string map {{XU8 s8 tap8 vdd vss} {XU8 s8 tap8x vdd vss}} $t]; close $fh
} -body {
    lassign [runner -netlist $f -cell sledtaps_line8 -size 8 -out [mktempdir sledtaps_r] -points tt_27 -mc_points none -short] rc out
    list [expr {$rc != 0}] [regexp {all benches ran} $out] [regexp {missing figure: line_delay_at_vctrl_min_ns} $out]
} -result {1 0 1}

test bench-5.6 {runner: a planted bug that drops a figure silently is caught by the runner's own check} -setup {
    set copy [mktempdir sledtaps_copy]
    foreach d {benches spec cells compiler} { file copy [file join $root $d] [file join $copy $d] }
    lassign [run_cmd sh -c {cd "$1" && patch -p1 < "$2"} sh $copy [file join $cases drop_current_figure.patch]] prc pout
} -body {
    if {$prc != 0} { error "patch did not apply: $pout" }
    lassign [run_cmd tclsh [file join $copy benches run.tcl] -netlist $sch -cell sledtaps_line8 -size 8 \
                 -out [mktempdir sledtaps_r] -points tt_27 -mc_points none -short] rc out
    list [expr {$rc != 0}] [regexp {missing: line_supply_current_ua - tt_27} $out]
} -result {1 1}

# ---------------------------------------------------------------------------------------
# The main job's own output (build/line8, written by 'make signoff' or 'make test', either
# form): its figures, samples file and Verilog model against the independent deck
# (benches/independent) run on the same extracted netlist at the runner's lock vctrl: at tt 27 C
# (250 MHz) and at the two points that bound the high fraction, sf -40 C (100 MHz, low side) and
# fs 125 C (250 MHz, high side), which both forms run. A missing build file FAILS these tests.

set main [file join $root build line8]

# The main job's extra figures and the independent deck's results at each point of checks
# (run once, then kept): a dict {extra <figures> ind {<point> <results> ..}}.
array set MAINRUN {}
proc main_flow {} {
    global MAINRUN main
    if {[info exists MAINRUN(error)]} { error $MAINRUN(error) }
    if {[info exists MAINRUN(r)]} { return $MAINRUN(r) }
    if {[catch {MainFlow} r]} { set MAINRUN(error) $r; error $r }
    set MAINRUN(r) $r
    return $r
}
proc MainFlow {} {
    global main
    set x [::sledtaps::views::read_figures [file join $main bench extra.txt]]
    set netlist [file join $main signoff sledtaps_line8_pex.spice]
    set node [::sledtaps::bench::vlp_node $netlist sledtaps_line8]
    set out [mktempdir sledtaps_main]
    set ind [dict create]
    # the three decks run side by side (one ngspice thread each), then each is judged
    set pipes [dict create]
    foreach p {tt_27 sf_-40 fs_125} {
        set f $::check_freq($p)
        set vlock [::sledtaps::views::fig $x lock_vctrl_v f${f}mhz $p]
        dict set pipes $p [open [list | sh [file join $::root benches independent run.sh] $netlist sledtaps_line8 \
                     [file join $out independent_$p] $p $node $vlock [expr {1000.0 / $f}] 2>@1] r]
    }
    set failed {}
    dict for {p chan} $pipes {
        set ilog [read $chan]
        if {[catch {close $chan} msg opts]} {
            set ec [dict get $opts -errorcode]
            set irc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
            lappend failed "independent deck at $p failed ($irc): $ilog $msg"
        }
    }
    if {[llength $failed]} { error [join $failed "; "] }
    foreach p {tt_27 sf_-40 fs_125} {
        dict set ind $p [::sledtaps::bench::read_results [file join $out independent_$p independent.res]]
    }
    return [dict create extra $x ind $ind]
}
# The old interface of the tt_27 tests: {extra independent-results-at-tt_27}.
proc main_independent {} {
    set F [main_flow]
    list [dict get $F extra] [dict get $F ind tt_27]
}

# Comparisons of the runner with the independent deck at point p (its check frequency):
# rising and falling lock line delays (within tol_delay), the current (within tol), tap 8's high
# fraction. Returns {rise fall rise_ne_fall not_swapped not_double current current_not_double
# high high_not_double}, each 1 when it holds.
proc compare_independent {F p} {
    set f $::check_freq($p)
    set x [dict get $F extra]; set ind [dict get $F ind $p]
    set r [::sledtaps::views::fig $x lock_line_delay_rise_ns f${f}mhz $p]
    set fa [::sledtaps::views::fig $x lock_line_delay_fall_ns f${f}mhz $p]
    set ir [expr {1e9 * [dict get $ind line_rise]}]; set if_ [expr {1e9 * [dict get $ind line_fall]}]
    set i [::sledtaps::views::fig $x line_supply_current_f${f}mhz_ua - $p]
    set ii [dict get $ind i_ua]
    set hmin [::sledtaps::views::fig $x tap_high_fraction_min_f${f}mhz tap8 $p]
    set hmax [::sledtaps::views::fig $x tap_high_fraction_max_f${f}mhz tap8 $p]
    set hi [dict get $ind high8]
    # the runner's settling bounds its high fractions to about 1.1 % of T from the settled
    # ones (benches/README.md, 'Lengths and settling'); the independent deck settles 1500 ns
    set band [expr {0.012 + ($hmax - $hmin) / 2.0}]
    set hmid [expr {($hmin + $hmax) / 2.0}]
    set td $::tol_delay
    list [close_rel $r $ir $td] [close_rel $fa $if_ $td] [expr {!([close_rel $ir $if_ $td])}] \
         [expr {!([close_rel $r $if_ $td])}] [expr {!([close_rel [expr {2 * $r}] $ir $td])}] \
         [close_rel $i $ii $::tol] [expr {!([close_rel [expr {2 * $i}] $ii $::tol])}] \
         [expr {abs($hi - $hmid) <= $band}] [expr {abs(2 * $hmid - $hi) > $band}]
}

test bench-6.2 {main job, sf_-40 at 100 MHz: lock delays, current and tap 8's high fraction agree with the independent deck (not swapped, not doubled)} -body {
    compare_independent [main_flow] sf_-40
} -result {1 1 1 1 1 1 1 1 1}

test bench-6.3 {main job, fs_125 at 250 MHz: lock delays, current and tap 8's high fraction agree with the independent deck (not swapped, not doubled)} -body {
    compare_independent [main_flow] fs_125
} -result {1 1 1 1 1 1 1 1 1}

test bench-6.5 {extracted: pins by name: the reordered wrapper gives the main job's slow-end delays at tt_27} -body {
    set pexf [file join $main signoff sledtaps_line8_pex.spice]
    set f [file join $tmp wrapped.spice]
    set fh [open $pexf r]; set t [read $fh]; close $fh
    set fh [open [file join $cases wrapper_reordered.spice] r]; append t \n [read $fh]; close $fh
    set fh [open $f w]; puts $fh $t; close $fh
    set x [dict get [main_flow] extra]
    set r [::sledtaps::bench::settled_train $f sledtaps_line8r 8 tt_27 [mktempdir sledtaps_w] 40.0 \
               $::spec::vctrl_min [::sledtaps::views::fig $x vlp_settled_at_vctrl_min_v - tt_27] \
               -settle 15 -judge 2 -tail_ns 80]
    list [close_rel [dict get $r line_rise] [::sledtaps::views::fig $x line_delay_rise_at_vctrl_min_ns - tt_27] 0.005] \
         [close_rel [dict get $r line_fall] [::sledtaps::views::fig $x line_delay_fall_at_vctrl_min_ns - tt_27] 0.005]
} -result {1 1}

test bench-7.1 {extracted: the netlist of the sign-off flow exists and names one duty-loop state net} -body {
    list [file readable $pex] [string match xdut.* [::sledtaps::bench::vlp_node $pex sledtaps_line8]]
} -result {1 1}

# The form of the main job's figures file ('# form:' line).
proc main_form {} {
    set fh [open [file join $::main bench figures.txt]]; set t [read $fh]; close $fh
    if {![regexp -line {^# form: (\S+)$} $t -> form]} { error "main job's figures file has no form line" }
    return $form
}

test bench-8.1 {main job: its figures file is complete for its form, Monte Carlo included} -body {
    set form [main_form]
    set plan [::sledtaps::bench::run_plan [dict merge [::sledtaps::bench::run_defaults] [dict create -short [expr {$form eq "short"}]]]]
    ::sledtaps::bench::check_figures_file [file join $main bench figures.txt] [dict get $plan asked] 8 [dict get $plan mc] $form
} -result {}

test bench-8.2 {main job: the samples file has one line per sample of its form, each seed once} -body {
    set form [main_form]
    set plan [::sledtaps::bench::run_plan [dict merge [::sledtaps::bench::run_defaults] [dict create -short [expr {$form eq "short"}]]]]
    set fh [open [file join $main bench mc_samples.txt]]; set t [read $fh]; close $fh
    set got {}
    foreach line [split $t \n] {
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        lappend got [list [lindex $line 0] [lindex $line 2]]
    }
    set want {}
    foreach m [dict get $plan mc] { foreach sd [dict get $plan mc_seeds] { lappend want [list [lindex $m 0] $sd] } }
    expr {[lsort $got] eq [lsort $want]}
} -result 1

test bench-8.3 {main job: tt_27 lock delays (rise, fall) and current at 250 MHz agree with the independent deck, not swapped or doubled} -body {
    lassign [main_independent] x ind
    set r [::sledtaps::views::fig $x lock_line_delay_rise_ns f250mhz tt_27]
    set f [::sledtaps::views::fig $x lock_line_delay_fall_ns f250mhz tt_27]
    set ir [expr {1e9 * [dict get $ind line_rise]}]; set if_ [expr {1e9 * [dict get $ind line_fall]}]
    set i [::sledtaps::views::fig $x line_supply_current_f250mhz_ua - tt_27]
    list [close_rel $r $ir $tol_delay] [close_rel $f $if_ $tol_delay] [close_rel $r $if_ $tol_delay] \
         [close_rel [expr {2 * $r}] $ir $tol_delay] [close_rel $i [dict get $ind i_ua] 0.02] \
         [close_rel [expr {2 * $i}] [dict get $ind i_ua] 0.02]
} -result {1 1 0 0 1 0}

test bench-8.4 {main job: the committed-form Verilog model's delays agree with the independent deck at the lock point, rise and fall not swapped} -body {
    lassign [main_independent] x ind
    set v [verilog_delays [file join $main sledtaps_line8.v] 8]
    set l_r [expr {[dict get $v tap8 rise] - [dict get $v tap0 rise]}]
    set l_f [expr {[dict get $v tap8 fall] - [dict get $v tap0 fall]}]
    set i_r [expr {1e12 * [dict get $ind line_rise]}]; set i_f [expr {1e12 * [dict get $ind line_fall]}]
    list [close_rel $l_r $i_r $tol_delay] [close_rel $l_f $i_f $tol_delay] [close_rel $l_r $i_f $tol_delay] [close_rel $l_f $i_r $tol_delay]
} -result {1 1 0 0}

file delete -force $tmp
cleanupTests
