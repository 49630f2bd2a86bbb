# Tests of the benches (benches/bench.tcl, benches/run.tcl), the independent check
# (benches/independent) and the views written from figures (compiler/views.tcl).
#
# Fast tests use test inputs written for them (tests/cases/bench) and synthetic results.
# Flow tests run ngspice: the runner's short form at tt_27 on the schematic line (written to a
# temporary folder) and on the extracted line of the sign-off flow,
# build/line8/signoff/sledtaps_line8_pex.spice, whose absence FAILS those tests (never a
# skip); then the hand-written independent deck on the same netlist, and the behavioural
# Verilog model in Icarus. Compared within 1 % relative: tight enough to catch a factor of 2,
# and a swapped rising/falling edge as long as rising and falling differ by more than 1 %;
# each comparison asserts that they do, so that a swap would show. (On the extracted line of
# a development run, in -> tap0 rising and falling at the 250 MHz lock point were 0.4787 and
# 0.4652 ns, 2.9 % apart: a 3 % tolerance would not have shown a swap there; bench and
# independent deck agreed within 0.03 % on every compared figure.)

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

# The flow on one netlist, once per test file: the runner's short form at tt_27, the
# independent deck at the lock vctrl the runner found, the Verilog model written from the
# runner's figures and simulated. Fails when the netlist is missing.
array set FLOW {}
proc flow {netlist} {
    global FLOW
    if {[info exists FLOW($netlist)]} {
        if {[dict exists $FLOW($netlist) error]} { error [dict get $FLOW($netlist) error] }
        return $FLOW($netlist)
    }
    if {[catch {Flow $netlist} r]} {
        set FLOW($netlist) [dict create error $r]
        error $r
    }
    set FLOW($netlist) $r
    return $r
}
proc Flow {netlist} {
    if {![file readable $netlist]} { error "netlist under test missing: $netlist" }
    set out [mktempdir sledtaps_flow]
    lassign [runner -netlist $netlist -cell sledtaps_line8 -size 8 -out $out -jobs 2 \
                 -corners tt_27 -short] rc log
    if {$rc != 0} { error "runner failed ($rc): $log" }
    set figs [::sledtaps::views::read_figures [file join $out figures.txt]]
    set x [::sledtaps::views::read_figures [file join $out extra.txt]]
    set vlock [::sledtaps::views::fig $x lock_vctrl_v f250mhz tt_27]
    lassign [run_cmd sh [file join $::root benches independent run.sh] $netlist sledtaps_line8 \
                 [file join $out independent] $::spec::vctrl_max $vlock] irc ilog
    if {$irc != 0} { error "independent deck failed ($irc): $ilog" }
    set ind [::sledtaps::bench::read_results [file join $out independent independent.res]]
    set vfile [::sledtaps::views::verilog 8 [file join $out extra.txt] [file join $out sledtaps_line8.v]]
    set vd [verilog_delays $vfile 8]
    return [dict create out $out figs $figs extra $x ind $ind verilog $vd vlock $vlock]
}

# Synthetic results of one corner for corner_figures: rise/fall at the range ends, and two
# pulse trains with the given missing counts and high fractions for every tap.
proc synth_corner {hi_rf lo_rf miss250 miss100 high250 high100 {i250 150.0} {i100 60.0}} {
    set n 8
    set c [dict create]
    foreach {what rf v} [list hi $hi_rf 1.5 lo $lo_rf 0.7] {
        lassign $rf r f
        set e [dict create vctrl $v line_rise $r line_fall $f cpu 1 rise {} fall {}]
        for {set k 0} {$k <= $n} {incr k} {
            dict set e rise tap$k [expr {0.1 + $k * $r / $n}]
            dict set e fall tap$k [expr {0.1 + $k * $f / $n}]
        }
        dict set c $what $e
    }
    foreach {f miss high cur} [list 250 $miss250 $high250 $i250 100 $miss100 $high100 $i100] {
        set p [dict create cpu 1 current_ua $cur in_edges 3 missing {} high {}]
        for {set k 0} {$k <= $n} {incr k} {
            dict set p missing tap$k $miss
            dict set p high tap$k $high
        }
        dict set c pulse$f $p
        set L [dict merge [dict get $c hi] [dict create runs 3 search_cpu 1]]
        dict set c lock$f $L
    }
    return $c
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

test bench-1.6 {corner figures: later delay at vctrl_max, earlier at vctrl_min, each side larger once} -body {
    set a [lindex [::sledtaps::bench::corner_figures [synth_corner {2.0 3.0} {40.0 30.0} 0 0 {0.5} {0.5}] 8] 0]
    set b [lindex [::sledtaps::bench::corner_figures [synth_corner {3.0 2.0} {30.0 40.0} 0 0 {0.5} {0.5}] 8] 0]
    list [figval $a line_delay_at_vctrl_max_ns -] [figval $b line_delay_at_vctrl_max_ns -] \
         [figval $a line_delay_at_vctrl_min_ns -] [figval $b line_delay_at_vctrl_min_ns -]
} -result {3.0 3.0 30.0 30.0}

test bench-1.7 {corner figures: missing pulses the most over the two frequencies, both orders} -body {
    set a [lindex [::sledtaps::bench::corner_figures [synth_corner {2 3} {40 30} 0 1 {0.5} {0.5}] 8] 0]
    set b [lindex [::sledtaps::bench::corner_figures [synth_corner {2 3} {40 30} 1 0 {0.5} {0.5}] 8] 0]
    list [figval $a tap_missing_pulses tap5] [figval $b tap_missing_pulses tap5]
} -result {1 1}

test bench-1.8 {corner figures: high fraction farthest from 0.5 over frequencies and periods, both orders} -body {
    set a [lindex [::sledtaps::bench::corner_figures [synth_corner {2 3} {40 30} 0 0 {0.45 0.40} {0.70 0.52}] 8] 0]
    set b [lindex [::sledtaps::bench::corner_figures [synth_corner {2 3} {40 30} 0 0 {0.70 0.52} {0.45 0.40}] 8] 0]
    set c [lindex [::sledtaps::bench::corner_figures [synth_corner {2 3} {40 30} 0 0 {0.55 0.28} {0.60 0.45}] 8] 0]
    set d [lindex [::sledtaps::bench::corner_figures [synth_corner {2 3} {40 30} 0 0 {0.60 0.45} {0.55 0.28}] 8] 0]
    list [figval $a tap_high_fraction tap3] [figval $b tap_high_fraction tap3] \
         [figval $c tap_high_fraction tap3] [figval $d tap_high_fraction tap3]
} -result {0.70 0.70 0.28 0.28}

test bench-1.9 {corner figures: supply current is the 250 MHz one, not the 100 MHz one} -body {
    set a [lindex [::sledtaps::bench::corner_figures [synth_corner {2 3} {40 30} 0 0 {0.5} {0.5} 150.0 60.0] 8] 0]
    set b [lindex [::sledtaps::bench::corner_figures [synth_corner {2 3} {40 30} 0 0 {0.5} {0.5} 60.0 150.0] 8] 0]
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

test bench-2.5 {corner names} -body {
    list [::sledtaps::bench::corner_parse ss_125] [::sledtaps::bench::corner_parse tt_-40] \
         [catch {::sledtaps::bench::corner_parse ss125}]
} -result {{ss 125} {tt -40} 1}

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
# Figures files: missing and garbled input

test bench-3.1 {write_figures lists a figure whose bench did not finish as missing} -setup {
    set d [mktempdir sledtaps_fig]
    set c [synth_corner {2 3} {40 30} 0 0 {0.5} {0.5}]
    dict unset c pulse100
} -body {
    set m [::sledtaps::bench::write_figures $d "# run: test" [dict create tt_27 $c] tt_27 8]
    list [llength $m] [lindex $m 0] \
         [llength [::sledtaps::bench::check_figures_file [file join $d figures.txt] tt_27 8]]
} -result {18 {tap_missing_pulses tap0 tt_27} 18}

test bench-3.2 {check of a complete figures file passes; removing one line fails it} -setup {
    set d [mktempdir sledtaps_fig]
    set res [dict create]
    foreach c $::spec::signoff_corners { dict set res $c [synth_corner {2 3} {40 30} 0 0 {0.5} {0.5}] }
    ::sledtaps::bench::write_figures $d "# run: test" $res $::spec::signoff_corners 8
    set f [file join $d figures.txt]
} -body {
    set ok [::sledtaps::bench::check_figures_file $f $::spec::signoff_corners 8]
    set fh [open $f r]; set t [read $fh]; close $fh
    set fh [open $f w]; puts -nonewline $fh [regsub -line {^line_supply_current_ua - ss_125 .*$\n} $t ""]; close $fh
    list $ok [::sledtaps::bench::check_figures_file $f $::spec::signoff_corners 8]
} -result {{} {{missing: line_supply_current_ua - ss_125}}}

test bench-3.3 {a garbled figures line fails the check and the reader} -setup {
    set d [mktempdir sledtaps_fig]
    set f [file join $d figures.txt]
    set fh [open $f w]; puts $fh "# run: test\nline_delay_at_vctrl_max_ns - tt_27 two.5"; close $fh
} -body {
    list [lindex [::sledtaps::bench::check_figures_file $f tt_27 8] 0] \
         [catch {::sledtaps::views::read_figures $f} msg] $msg
} -match glob -result {{unparsed line*} 1 {*cannot parse*}}

test bench-3.4 {the datasheet refuses a figures file with a missing figure} -setup {
    set d [mktempdir sledtaps_ds]
    set res [dict create]
    foreach c $::spec::signoff_corners { dict set res $c [synth_corner {2 3} {40 30} 0 0 {0.5} {0.5}] }
    ::sledtaps::bench::write_figures $d "# run: test" $res $::spec::signoff_corners 8
    set fh [open [file join $d check.txt] w]; puts $fh "checker output"; close $fh
    set f [file join $d figures.txt]
    set fh [open $f r]; set t [read $fh]; close $fh
    set fh [open $f w]; puts -nonewline $fh [regsub -line {^tap_high_fraction tap4 ff_125 .*$\n} $t ""]; close $fh
} -body {
    ::sledtaps::views::datasheet 8 $f [file join $d extra.txt] [file join $d check.txt] [file join $d ds.md]
} -returnCodes error -result {figure missing: tap_high_fraction tap4 ff_125}

test bench-3.5 {the datasheet refuses a missing checker output} -setup {
    set d [mktempdir sledtaps_ds]
    set res [dict create]
    foreach c $::spec::signoff_corners { dict set res $c [synth_corner {2 3} {40 30} 0 0 {0.5} {0.5}] }
    ::sledtaps::bench::write_figures $d "# run: test" $res $::spec::signoff_corners 8
} -body {
    ::sledtaps::views::datasheet 8 [file join $d figures.txt] [file join $d extra.txt] \
        [file join $d nothing.txt] [file join $d ds.md]
} -returnCodes error -match glob -result {checker output not readable*}

test bench-3.6 {the datasheet of complete figures names the run, the netlist kind and what was not run} -setup {
    set d [mktempdir sledtaps_ds]
    set res [dict create]
    foreach c $::spec::signoff_corners { dict set res $c [synth_corner {2 3} {40 30} 0 0 {0.5} {0.5}] }
    ::sledtaps::bench::write_figures $d "# run: tclsh benches/run.tcl (test); netlist build/line8/signoff/sledtaps_line8_pex.spice; commit test" \
        $res $::spec::signoff_corners 8
    set fh [open [file join $d check.txt] w]; puts $fh "PASS D.delay_fast_end (test text)"; close $fh
} -body {
    set f [::sledtaps::views::datasheet 8 [file join $d figures.txt] [file join $d extra.txt] \
               [file join $d check.txt] [file join $d ds.md]]
    set fh [open $f r]; set t [read $fh]; close $fh
    list [regexp {tclsh benches/run.tcl \(test\)} $t] [regexp {C-only} $t] \
         [regexp {Monte Carlo} $t] [regexp {PASS D.delay_fast_end \(test text\)} $t] \
         [regexp {\| line_delay_at_vctrl_max_ns \| D.delay_fast_end \| <= 4.0 ns \| 3 \| 3 \| 3 \|} $t]
} -result {1 1 1 1 1}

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
    lassign [runner -netlist $f -cell sledtaps_line8 -size 8 -out [mktempdir sledtaps_r] -corners tt_27 -short] rc out
    list [expr {$rc != 0}] [regexp {FAILED} $out]
} -result {1 1}

test bench-5.2 {runner: a garbled netlist (a device of an unknown subcircuit) fails} -setup {
    set f [file join $tmp garbled.spice]
    set fh [open $sch r]; set t [read $fh]; close $fh
    set fh [open $f w]; puts $fh [string map {{XU3 s3 tap3 vdd vss sledtaps_buffer} {XU3 s3 tap3 vdd vss sledtaps_bufer}} $t]; close $fh
} -body {
    lassign [runner -netlist $f -cell sledtaps_line8 -size 8 -out [mktempdir sledtaps_r] -corners tt_27 -short] rc out
    list [expr {$rc != 0}] [regexp {all benches ran} $out] [regexp {missing figure} $out]
} -result {1 0 1}

test bench-5.3 {runner: the wrong kit fails} -body {
    lassign [runner -netlist $sch -cell sledtaps_line8 -size 8 -out [mktempdir sledtaps_r] -corners tt_27 -short -kit nokit] rc out
    list [expr {$rc != 0}] [regexp {nokit} $out]
} -result {1 1}

test bench-5.3b {runner: -jobs 8 (a CI machine's core count) passes the option check and stops only at the wrong kit} -body {
    lassign [runner -netlist $sch -cell sledtaps_line8 -size 8 -out [mktempdir sledtaps_r] -corners tt_27 -short -jobs 8 -kit nokit] rc out
    list [expr {$rc != 0}] [regexp {nokit} $out] [regexp {jobs} $out]
} -result {1 1 0}

test bench-5.3c {runner: -jobs 0 is refused} -body {
    lassign [runner -netlist $sch -cell sledtaps_line8 -size 8 -out [mktempdir sledtaps_r] -corners tt_27 -short -jobs 0] rc out
    list [expr {$rc != 0}] [regexp {jobs} $out]
} -result {1 1}

test bench-5.4 {runner: ngspice missing from PATH fails} -body {
    lassign [run_cmd env PATH=/usr/bin:/bin tclsh [file join $root benches run.tcl] -netlist $sch \
                 -cell sledtaps_line8 -size 8 -out [mktempdir sledtaps_r] -corners tt_27 -short] rc out
    list [expr {$rc != 0}] [regexp {ngspice} $out]
} -result {1 1}

test bench-5.5 {runner: a line whose last tap is not driven fails, its figures missing} -setup {
    set f [file join $tmp undriven.spice]
    set fh [open $sch r]; set t [read $fh]; close $fh
    set fh [open $f w]; puts $fh [string map {{XU8 s8 tap8 vdd vss} {XU8 s8 tap8x vdd vss}} $t]; close $fh
} -body {
    lassign [runner -netlist $f -cell sledtaps_line8 -size 8 -out [mktempdir sledtaps_r] -corners tt_27 -short] rc out
    list [expr {$rc != 0}] [regexp {all benches ran} $out] [regexp {missing figure: line_delay_at_vctrl_max_ns} $out]
} -result {1 0 1}

test bench-5.6 {runner: a planted bug that drops a figure silently is caught by the runner's own check} -setup {
    set copy [mktempdir sledtaps_copy]
    foreach d {benches spec cells compiler} { file copy [file join $root $d] [file join $copy $d] }
    lassign [run_cmd sh -c {cd "$1" && patch -p1 < "$2"} sh $copy [file join $cases drop_current_figure.patch]] prc pout
} -body {
    if {$prc != 0} { error "patch did not apply: $pout" }
    lassign [run_cmd tclsh [file join $copy benches run.tcl] -netlist $sch -cell sledtaps_line8 -size 8 \
                 -out [mktempdir sledtaps_r] -corners tt_27 -short] rc out
    list [expr {$rc != 0}] [regexp {missing: line_supply_current_ua - tt_27} $out]
} -result {1 1}

# ---------------------------------------------------------------------------------------
# Flow on the schematic line: runner, independent deck, Verilog model

test bench-6.1 {schematic: the runner's figures file is complete} -body {
    set F [flow $sch]
    ::sledtaps::bench::check_figures_file [file join [dict get $F out] figures.txt] tt_27 8
} -result {}

test bench-6.2 {schematic: line delay at vctrl_max, rise and fall, agree with the independent deck} -body {
    set F [flow $sch]
    set x [dict get $F extra]; set ind [dict get $F ind]
    set r [::sledtaps::views::fig $x line_delay_rise_at_vctrl_max_ns - tt_27]
    set f [::sledtaps::views::fig $x line_delay_fall_at_vctrl_max_ns - tt_27]
    set ir [expr {1e9 * [dict get $ind rise_max]}]; set if_ [expr {1e9 * [dict get $ind fall_max]}]
    list [close_rel $r $ir $tol] [close_rel $f $if_ $tol] [expr {!([close_rel $ir $if_ $tol])}] \
         [close_rel [::sledtaps::views::fig [dict get $F figs] line_delay_at_vctrl_max_ns - tt_27] [expr {max($ir, $if_)}] $tol] \
         [close_rel $r $if_ $tol] [close_rel [expr {2 * $r}] $ir $tol]
} -result {1 1 1 1 0 0}

test bench-6.3 {schematic: supply current at 250 MHz agrees with the independent deck (and not at half or double)} -body {
    set F [flow $sch]
    set i [::sledtaps::views::fig [dict get $F figs] line_supply_current_ua - tt_27]
    set ii [dict get $F ind i250_ua]
    list [close_rel $i $ii $tol] [close_rel [expr {2 * $i}] $ii $tol] [close_rel [expr {$i / 2}] $ii $tol]
} -result {1 0 0}

test bench-6.4 {schematic: Verilog model's delays agree with the independent deck at the lock point} -body {
    set F [flow $sch]
    set v [dict get $F verilog]; set ind [dict get $F ind]
    set l_r [expr {[dict get $v tap8 rise] - [dict get $v tap0 rise]}]
    set l_f [expr {[dict get $v tap8 fall] - [dict get $v tap0 fall]}]
    set i_r [expr {1e12 * [dict get $ind rise_lock]}]; set i_f [expr {1e12 * [dict get $ind fall_lock]}]
    set i0r [expr {1e12 * [dict get $ind in0_rise_lock]}]; set i0f [expr {1e12 * [dict get $ind in0_fall_lock]}]
    list [close_rel $l_r $i_r $tol] [close_rel $l_f $i_f $tol] \
         [close_rel [dict get $v tap0 rise] $i0r $tol] [close_rel [dict get $v tap0 fall] $i0f $tol] \
         [expr {!([close_rel $i_r $i_f $tol])}] [expr {!([close_rel $i0r $i0f $tol])}]
} -result {1 1 1 1 1 1}

test bench-6.5 {schematic: pins by name: the reordered wrapper gives the same delays} -body {
    set F [flow $sch]
    set f [file join $tmp wrapped.spice]
    set fh [open $sch r]; set t [read $fh]; close $fh
    set fh [open [file join $cases wrapper_reordered.spice] r]; append t \n [read $fh]; close $fh
    set fh [open $f w]; puts $fh $t; close $fh
    set r [::sledtaps::bench::edge_delay $f sledtaps_line8r 8 tt_27 [mktempdir sledtaps_w] $::spec::vctrl_max -window 20]
    set x [dict get $F extra]
    list [close_rel [dict get $r line_rise] [::sledtaps::views::fig $x line_delay_rise_at_vctrl_max_ns - tt_27] 0.001] \
         [close_rel [dict get $r line_fall] [::sledtaps::views::fig $x line_delay_fall_at_vctrl_max_ns - tt_27] 0.001]
} -result {1 1}

# ---------------------------------------------------------------------------------------
# Flow on the extracted line of the sign-off flow (missing file: these FAIL)

test bench-7.1 {extracted: the netlist of the sign-off flow exists} -body {
    file readable $pex
} -result 1

test bench-7.2 {extracted: the runner's figures file is complete} -body {
    set F [flow $pex]
    ::sledtaps::bench::check_figures_file [file join [dict get $F out] figures.txt] tt_27 8
} -result {}

test bench-7.3 {extracted: line delay at vctrl_max, rise and fall, agree with the independent deck} -body {
    set F [flow $pex]
    set x [dict get $F extra]; set ind [dict get $F ind]
    set r [::sledtaps::views::fig $x line_delay_rise_at_vctrl_max_ns - tt_27]
    set f [::sledtaps::views::fig $x line_delay_fall_at_vctrl_max_ns - tt_27]
    set ir [expr {1e9 * [dict get $ind rise_max]}]; set if_ [expr {1e9 * [dict get $ind fall_max]}]
    list [close_rel $r $ir $tol] [close_rel $f $if_ $tol] [expr {!([close_rel $ir $if_ $tol])}] \
         [close_rel [::sledtaps::views::fig [dict get $F figs] line_delay_at_vctrl_max_ns - tt_27] [expr {max($ir, $if_)}] $tol]
} -result {1 1 1 1}

test bench-7.4 {extracted: supply current at 250 MHz agrees with the independent deck} -body {
    set F [flow $pex]
    close_rel [::sledtaps::views::fig [dict get $F figs] line_supply_current_ua - tt_27] [dict get $F ind i250_ua] $tol
} -result 1

test bench-7.5 {extracted: Verilog model's delays agree with the independent deck at the lock point} -body {
    set F [flow $pex]
    set v [dict get $F verilog]; set ind [dict get $F ind]
    set l_r [expr {[dict get $v tap8 rise] - [dict get $v tap0 rise]}]
    set l_f [expr {[dict get $v tap8 fall] - [dict get $v tap0 fall]}]
    set i_r [expr {1e12 * [dict get $ind rise_lock]}]; set i_f [expr {1e12 * [dict get $ind fall_lock]}]
    set i0r [expr {1e12 * [dict get $ind in0_rise_lock]}]; set i0f [expr {1e12 * [dict get $ind in0_fall_lock]}]
    list [close_rel $l_r $i_r $tol] [close_rel $l_f $i_f $tol] \
         [close_rel [dict get $v tap0 rise] $i0r $tol] [close_rel [dict get $v tap0 fall] $i0f $tol] \
         [expr {!([close_rel $i_r $i_f $tol])}] [expr {!([close_rel $i0r $i0f $tol])}]
} -result {1 1 1 1 1 1}

# ---------------------------------------------------------------------------------------
# The main job's own views (build/line8, written by 'make signoff'): the datasheet's figures
# and the Verilog model against the independent deck run on the same extracted netlist at
# tt 27 C. A missing build file FAILS these tests.

set main [file join $root build line8]

# The value of a figure in a datasheet table row '| figure | row | limit | tt_27 | ...' at
# the column of a corner. Fails when the row or the column is absent.
proc datasheet_value {path figure corner} {
    set fh [open $path]; set text [read $fh]; close $fh
    set cols {}
    foreach line [split $text \n] {
        if {[string match "| figure | row | limit |*" $line]} {
            set cols [lmap c [split [string trim $line |] |] { string trim $c }]
        }
        if {[string match "| $figure |*" $line] && [llength $cols]} {
            set vals [lmap c [split [string trim $line |] |] { string trim $c }]
            set i [lsearch -exact $cols $corner]
            if {$i < 0} { error "datasheet: no column $corner" }
            return [lindex $vals $i]
        }
    }
    error "datasheet: no row $figure"
}

array set MAINRUN {}
proc main_independent {} {
    global MAINRUN main
    if {[info exists MAINRUN(r)]} { return $MAINRUN(r) }
    set x [::sledtaps::views::read_figures [file join $main bench extra.txt]]
    set vlock [::sledtaps::views::fig $x lock_vctrl_v f250mhz tt_27]
    set out [mktempdir sledtaps_main]
    lassign [run_cmd sh [file join $::root benches independent run.sh] \
                 [file join $main signoff sledtaps_line8_pex.spice] sledtaps_line8 \
                 [file join $out independent] $::spec::vctrl_max $vlock] irc ilog
    if {$irc != 0} { error "independent deck failed ($irc): $ilog" }
    set MAINRUN(r) [::sledtaps::bench::read_results [file join $out independent independent.res]]
    return $MAINRUN(r)
}

test bench-8.1 {main job: the datasheet's line delay at vctrl_max (tt_27) is the later of the independent deck's rise and fall, and neither the earlier nor twice it} -body {
    set ind [main_independent]
    set ir [expr {1e9 * [dict get $ind rise_max]}]; set if_ [expr {1e9 * [dict get $ind fall_max]}]
    set d [datasheet_value [file join $main sledtaps_line8_datasheet.md] line_delay_at_vctrl_max_ns tt_27]
    list [close_rel $d [expr {max($ir, $if_)}] $tol] [close_rel $d [expr {min($ir, $if_)}] $tol] \
         [close_rel $d [expr {2 * max($ir, $if_)}] $tol] [close_rel $d [expr {0.5 * max($ir, $if_)}] $tol]
} -result {1 0 0 0}

test bench-8.2 {main job: the datasheet's supply current at 250 MHz (tt_27) agrees with the independent deck, not at half or double} -body {
    set ind [main_independent]
    set d [datasheet_value [file join $main sledtaps_line8_datasheet.md] line_supply_current_ua tt_27]
    set i [dict get $ind i250_ua]
    list [close_rel $d $i 0.02] [close_rel [expr {2 * $d}] $i 0.02] [close_rel [expr {$d / 2}] $i 0.02]
} -result {1 0 0}

test bench-8.3 {main job: the committed-form Verilog model's delays agree with the independent deck at the lock point, rise and fall not swapped} -body {
    set ind [main_independent]
    set v [verilog_delays [file join $main sledtaps_line8.v] 8]
    set l_r [expr {[dict get $v tap8 rise] - [dict get $v tap0 rise]}]
    set l_f [expr {[dict get $v tap8 fall] - [dict get $v tap0 fall]}]
    set i_r [expr {1e12 * [dict get $ind rise_lock]}]; set i_f [expr {1e12 * [dict get $ind fall_lock]}]
    list [close_rel $l_r $i_r $tol] [close_rel $l_f $i_f $tol] [close_rel $l_r $i_f $tol] [close_rel $l_f $i_r $tol]
} -result {1 1 0 0}

file delete -force $tmp
cleanupTests
