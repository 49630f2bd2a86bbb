# Pre-layout bounding corners of the 8-stage line

What was run: `tclsh benches/corner_sweep.tcl -size 8 -jobs 3 -pulses 1` (bench (a), edge delay, and benches (b) lock point and (c) pulse train in their short form, of benches/bench.tcl on the compiler's schematic netlist of sledtaps_line8), commit 34af86f (work tree differs from it), 2026-12-17T10:48:23Z. ngspice-45 with the kit's combined models (sections tt, ss, ff), one thread per run; 9 corners, 506 s of ngspice CPU in all.

Conditions: vdd 1.8 V; every tap loaded by one inverter of the buffer's devices; one rising and one falling input edge (100 ps) a window apart (20 ns at vctrl_max, 150 ns at vctrl_min); delays tap0 -> tap8 at vdd/2. Id: drain current of one starving nfet of the stage leaf at Vds = vdd/2 (dc operating point).

| process | T (C) | rise @ 1.5 V (ns) | fall @ 1.5 V | later @ 1.5 V | rise @ 0.7 V (ns) | fall @ 0.7 V | earlier @ 0.7 V | Id @ 0.7 V (uA) | Id @ 1.5 V (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 2.304 | 2.543 | **2.543** | 69.139 | 55.372 | **55.372** | 1.43 | 109.2 |
| tt | 27 | 2.499 | 2.737 | **2.737** | 39.565 | 32.575 | **32.575** | 2.50 | 86.2 |
| tt | 125 | 2.687 | 3.011 | **3.011** | 25.909 | 23.684 | **23.684** | 3.86 | 65.2 |
| ss | -40 | 2.546 | 2.807 | **2.807** | 94.476 | 76.239 | **76.239** | 1.01 | 101.9 |
| ss | 27 | 2.753 | 3.001 | **3.001** | 49.016 | 40.876 | **40.876** | 1.94 | 80.6 |
| ss | 125 | 2.932 | 3.268 | **3.268** | 29.851 | 27.547 | **27.547** | 3.20 | 61.3 |
| ff | -40 | 2.086 | 2.315 | **2.315** | 52.188 | 41.585 | **41.585** | 1.96 | 116.9 |
| ff | 27 | 2.274 | 2.512 | **2.512** | 32.514 | 26.584 | **26.584** | 3.17 | 91.9 |
| ff | 125 | 2.477 | 2.791 | **2.791** | 22.745 | 20.535 | **20.535** | 4.61 | 69.2 |

## Bounding corners

- Longest line delay at vctrl_max (1.5 V, the later of rise and fall; the specification's fast-end row judges it): **ss_125**, 3.268 ns.
- Shortest line delay at vctrl_min (0.7 V, the earlier of rise and fall; the slow-end row judges it): **ff_125**, 20.535 ns.

- longest delay at vctrl_max: ss_125, which is among the sign-off corners of the specification table (tt_27 ss_125 ff_125).
- shortest delay at vctrl_min: ff_125, which is among the sign-off corners of the specification table (tt_27 ss_125 ff_125).

## Why

Over -40 / 27 / 125 C the later delay at 1.5 V runs ss: 2.807 / 3.001 / 3.268 ns, and the starving nfet's current at 1.5 V runs 101.88 / 80.64 / 61.25 uA: at this gate voltage the device is far above threshold, where the mobility loss with heat outweighs the drop in threshold voltage, so the current falls and the delay grows with heat.
At 0.7 V the earlier delay runs ff: 41.585 / 26.584 / 20.535 ns, and the nfet's current at 0.7 V runs 1.96 / 3.17 / 4.61 uA: near threshold the threshold drop with heat dominates, so the current rises and the delay shrinks with heat.
The process corner sets the rest: at every temperature and at both gate voltages the nfet's current is least at ss and most at ff (table), so the slow end of the range is an ss corner and the fast end an ff corner; temperature picks the hot or the cold one as above.

## Lock point, pulse trains and current (benches (b) and (c), short form)

Same run. Lock point: vctrl where the later-edge line delay is one period (within 0.2 %). Pulse trains: 2 periods of settling, then 3 periods counted at 250 MHz and 2 at 100 MHz. High fraction: per tap the value farthest from 0.5 over both frequencies and every counted period; the table gives the worst tap. Current: the line's vdd at 250 MHz.

| process | T (C) | lock vctrl 250 MHz (V) | lock vctrl 100 MHz (V) | most missing pulses (any tap) | high fraction farthest from 0.5 (tap) | line current 250 MHz (uA) |
|---|---|---|---|---|---|---|
| tt | -40 | 1.1018 | 0.8859 | 0 | 0.281 (tap8) | 160.1 |
| tt | 27 | 1.1167 | 0.8663 | 0 | 0.339 (tap8) | 163.8 |
| tt | 125 | 1.1348 | 0.8445 | 0 | 0.446 (tap8) | 176.4 |
| ss | -40 | 1.1426 | 0.9099 | 0 | 0.291 (tap8) | 159.8 |
| ss | 27 | 1.1612 | 0.8889 | 0 | 0.352 (tap8) | 162.6 |
| ss | 125 | 1.1899 | 0.8629 | 0 | 0.556 (tap8) | 172.6 |
| ff | -40 | 1.0650 | 0.8631 | 0 | 0.276 (tap8) | 160.6 |
| ff | 27 | 1.0799 | 0.8459 | 0 | 0.329 (tap8) | 165.9 |
| ff | 125 | 1.1022 | 0.8278 | 0 | 0.434 (tap8) | 182.8 |

Bounding corners of these rows in this run (short form):

- High fraction farthest from 0.5 (row D.tap_high_time): **ff_-40**, 0.276; **not** among the sign-off corners (tt_27 ss_125 ff_125).
- Highest line current at 250 MHz (row D.line_current): **ff_125**, 182.8 uA; among the sign-off corners.
- Missing pulses (row D.tap_pulses): none at any corner.

Not run here: sf/fs corners, supply variation, mismatch, layout parasitics (this is the schematic line).
