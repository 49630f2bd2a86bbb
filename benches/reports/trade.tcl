# The duty-loop trade: one 250 MHz lock point of an 8-stage line's post-layout netlist, measured
# the same way for the line with and without the duty-cycle loop (benches/reports/duty_loop_trade.md).
#
#   tclsh benches/reports/trade.tcl NETLIST CORNER TEMP OUTDIR ?VLP_NODE?
#
# A 50 % square wave of 4 ns on 'in', each tap loaded by one inverter of the buffer's devices (as
# the project's benches do); 250 periods; vctrl searched by the secant rule until the rising
# delay tap0 -> tap8 of the 240th edge is 4 ns within 0.2 % (at most 8 runs). VLP_NODE, when
# given, is the duty loop's state node (e.g. xdut.duty.vlp), started at vdd/2. At the last run
# it prints: vctrl, rising and falling line delays, the line's supply current over the last 8
# periods, tap 8's high fraction (mean of v(tap8)/vdd over the last 8 periods) and the 8 adjacent
# rising-edge steps tap(k-1) -> tapK of the 240th edge in ps. Kit sky130A combined models.
# Exits 1 when a run fails or the search does not converge.
lassign $argv netlist corner temp outdir vlp
if {$outdir eq ""} { puts stderr "usage: tclsh trade.tcl NETLIST CORNER TEMP OUTDIR ?VLP_NODE?"; exit 2 }
set netlist [file normalize $netlist]
file mkdir $outdir
set T 4.0; set P 250; set R 240
set lib "$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice"

# Run one deck at vctrl v; returns a dict of the measured values (fails on a missing one).
proc run_at {v} {
    global netlist corner temp outdir vlp T P R lib
    set d "* duty-loop trade: $corner $temp vctrl=$v\n.lib $lib $corner\n.include $netlist\n.temp $temp\n"
    append d "Vdd vdd 0 1.8\nVddl vddl 0 1.8\nVss vss 0 0\nVctrl vctrl 0 $v\n"
    append d "Xdut in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vctrl vdd vss sledtaps_line8\n"
    for {set k 0} {$k <= 8} {incr k} {
        append d "XLP$k ld$k tap$k vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58\n"
        append d "XLN$k ld$k tap$k vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.3 as=0.32 ad=0.32 ps=2.78 pd=2.78\n"
    }
    append d "Vin in 0 PULSE(0 1.8 1n 0.05n 0.05n 1.95n 4n)\n"
    if {$vlp ne ""} { append d ".ic v($vlp)=0.9\n" }
    set t2 [expr {1 + $P * $T}]; set t1 [expr {$t2 - 8 * $T}]
    append d ".control\nset num_threads=1\nset csnumprec=12\ntran 3.8924p ${t2}n 0 3.8924p\n"
    append d "meas tran iavg avg i(Vdd) from=${t1}n to=${t2}n\nmeas tran h8 avg v(tap8) from=${t1}n to=${t2}n\n"
    append d "meas tran dr trig v(tap0) val=0.9 rise=$R targ v(tap8) val=0.9 rise=$R\n"
    append d "meas tran df trig v(tap0) val=0.9 fall=$R targ v(tap8) val=0.9 fall=$R\n"
    set keys {iavg h8 dr df}
    for {set k 0} {$k <= 8} {incr k} { append d "meas tran t$k when v(tap$k)=0.9 rise=$R\n"; lappend keys t$k }
    set echo "echo"
    foreach k $keys { append echo " $k \$&$k" }
    append d "$echo > [file join $outdir res.txt]\nquit\n.endc\n.end\n"
    set f [file join $outdir trade_${corner}_${temp}_$v.sp]
    set fh [open $f w]; puts $fh $d; close $fh
    file delete -force [file join $outdir res.txt]
    if {[catch {exec timeout 1800 ngspice -b $f > $f.log 2>@1}]} { error "ngspice failed: $f.log" }
    set fh [open [file join $outdir res.txt]]; set toks [regexp -all -inline {\S+} [read $fh]]; close $fh
    set r [dict create]
    foreach {k val} $toks { dict set r $k $val }
    foreach k $keys {
        if {![dict exists $r $k] || ![string is double -strict [dict get $r $k]]} { error "$k not measured at vctrl $v ($f.log)" }
    }
    return $r
}

set v1 1.0; set v2 1.2
set d1 [expr {1e9 * [dict get [run_at $v1] dr]}]
set r2 [run_at $v2]; set d2 [expr {1e9 * [dict get $r2 dr]}]
for {set i 0} {$i < 8} {incr i} {
    if {abs($d2 - $T) <= 0.002 * $T} break
    set g1 [expr {1.0/$d1 - 1.0/$T}]; set g2 [expr {1.0/$d2 - 1.0/$T}]
    set v3 [format %.5f [expr {$v2 - $g2 * ($v2 - $v1) / ($g2 - $g1)}]]
    set v1 $v2; set d1 $d2; set v2 $v3
    set r2 [run_at $v2]; set d2 [expr {1e9 * [dict get $r2 dr]}]
}
if {abs($d2 - $T) > 0.002 * $T} { puts stderr "no lock within 8 runs"; exit 1 }
set steps {}
for {set k 1} {$k <= 8} {incr k} {
    lappend steps [format %.1f [expr {1e12 * ([dict get $r2 t$k] - [dict get $r2 t[expr {$k-1}]])}]]
}
puts [format "%s_%s vctrl %.4f rise_ns %.4f fall_ns %.4f current_ua %.1f tap8_high %.3f steps_ps {%s}" \
          $corner $temp $v2 $d2 [expr {1e9 * [dict get $r2 df]}] [expr {-1e6 * [dict get $r2 iavg]}] \
          [expr {[dict get $r2 h8] / 1.8}] $steps]
