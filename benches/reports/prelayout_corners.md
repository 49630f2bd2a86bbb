# Pre-layout bounding corners of the 8-stage line

**Superseded; kept as the record of one run.** This report is of the schematic netlist at commit
aeb9073, before the layout, the extraction and the duty-cycle loop, with a script
(`benches/corner_sweep.tcl`) that no longer exists. None of its figures is judged or quoted
elsewhere as the line's: the line's figures are the post-layout ones of the full form (README.md,
'Figures of the 8-stage line'), at the 15 points that cover this grid (`benches/README.md`,
'Bounding points').

What was run: `tclsh benches/corner_sweep.tcl -size 8 -jobs 3 -pulses 1` (bench (a), edge delay, and benches (b) lock point and (c) pulse train in their short form, of benches/bench.tcl on the compiler's schematic netlist of sledtaps_line8), commit aeb9073, 2026-12-17T11:16:34Z. ngspice-45 with the kit's combined models (sections tt, ss, ff), one thread per run; 9 corners, 527 s of ngspice CPU in all.

Conditions: vdd 1.8 V; every tap loaded by one inverter of the buffer's devices; one rising and one falling input edge (100 ps) a window apart (20 ns at vctrl_max, 150 ns at vctrl_min); delays tap0 -> tap8 at vdd/2. Id: drain current of one starving nfet of the stage leaf at Vds = vdd/2 (dc operating point).

| process | T (C) | rise @ 1.5 V (ns) | fall @ 1.5 V | later @ 1.5 V | rise @ 0.7 V (ns) | fall @ 0.7 V | earlier @ 0.7 V | Id @ 0.7 V (uA) | Id @ 1.5 V (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.840 | 2.128 | **2.128** | 44.565 | 38.819 | **38.819** | 1.83 | 138.6 |
| tt | 27 | 1.962 | 2.314 | **2.314** | 25.602 | 23.407 | **23.407** | 3.16 | 108.9 |
| tt | 125 | 2.057 | 2.581 | **2.581** | 16.774 | 17.778 | **16.774** | 4.82 | 82.2 |
| ss | -40 | 2.035 | 2.381 | **2.381** | 59.958 | 52.816 | **52.816** | 1.31 | 130.1 |
| ss | 27 | 2.166 | 2.573 | **2.573** | 31.078 | 28.903 | **28.903** | 2.47 | 102.5 |
| ss | 125 | 2.256 | 2.843 | **2.843** | 18.837 | 20.322 | **18.837** | 4.04 | 77.7 |
| ff | -40 | 1.663 | 1.916 | **1.916** | 34.247 | 29.706 | **29.706** | 2.48 | 147.5 |
| ff | 27 | 1.779 | 2.100 | **2.100** | 21.512 | 19.528 | **19.528** | 3.96 | 115.5 |
| ff | 125 | 1.885 | 2.362 | **2.362** | 15.104 | 15.709 | **15.104** | 5.71 | 86.8 |

## Bounding corners

- Longest line delay at vctrl_max (1.5 V, the later of rise and fall; the specification's fast-end row judges it): **ss_125**, 2.843 ns.
- Shortest line delay at vctrl_min (0.7 V, the earlier of rise and fall; the slow-end row judges it): **ff_125**, 15.104 ns.

- longest delay at vctrl_max: ss_125, which is among the sign-off corners of the specification table (tt_27 ss_125 ff_125 ff_-40).
- shortest delay at vctrl_min: ff_125, which is among the sign-off corners of the specification table (tt_27 ss_125 ff_125 ff_-40).

## Why

Over -40 / 27 / 125 C the later delay at 1.5 V runs ss: 2.381 / 2.573 / 2.843 ns, and the starving nfet's current at 1.5 V runs 130.14 / 102.51 / 77.68 uA: at this gate voltage the device is far above threshold, where the mobility loss with heat outweighs the drop in threshold voltage, so the current falls and the delay grows with heat.
At 0.7 V the earlier delay runs ff: 29.706 / 19.528 / 15.104 ns, and the nfet's current at 0.7 V runs 2.48 / 3.96 / 5.71 uA: near threshold the threshold drop with heat dominates, so the current rises and the delay shrinks with heat.
The process corner sets the rest: at every temperature and at both gate voltages the nfet's current is least at ss and most at ff (table), so the slow end of the range is an ss corner and the fast end an ff corner; temperature picks the hot or the cold one as above.

## Lock point, pulse trains and current (benches (b) and (c), short form)

Same run. Lock point: vctrl where the later-edge line delay is one period (within 0.2 %). Pulse trains: 2 periods of settling, then 3 periods counted at 250 MHz and 2 at 100 MHz. High fraction: per tap the value farthest from 0.5 over both frequencies and every counted period; the table gives the worst tap. Current: the line's vdd at 250 MHz.

| process | T (C) | lock vctrl 250 MHz (V) | lock vctrl 100 MHz (V) | most missing pulses (any tap) | high fraction farthest from 0.5 (tap) | line current 250 MHz (uA) |
|---|---|---|---|---|---|---|
| tt | -40 | 0.9902 | 0.8273 | 0 | 0.372 (tap8) | 144.0 |
| tt | 27 | 0.9822 | 0.7987 | 0 | 0.460 (tap8) | 146.9 |
| tt | 125 | 1.0076 | 0.7765 | 0 | 0.679 (tap8) | 160.8 |
| ss | -40 | 1.0218 | 0.8486 | 0 | 0.385 (tap8) | 144.8 |
| ss | 27 | 1.0134 | 0.8175 | 0 | 0.478 (tap8) | 146.4 |
| ss | 125 | 1.0502 | 0.7938 | 0 | 0.702 (tap8) | 157.7 |
| ff | -40 | 0.9617 | 0.8073 | 0 | 0.368 (tap8) | 144.0 |
| ff | 27 | 0.9558 | 0.7821 | 0 | 0.449 (tap8) | 149.0 |
| ff | 125 | 0.9744 | 0.7614 | 0 | 0.652 (tap8) | 167.0 |

Bounding corners of these rows in this run (short form):

- High fraction farthest from 0.5 (row D.tap_high_time): **ss_125**, 0.702; among the sign-off corners.
- Highest line current at 250 MHz (row D.line_current): **ff_125**, 167.0 uA; among the sign-off corners.
- Missing pulses (row D.tap_pulses): none at any corner.

Not run here: sf/fs corners, supply variation, mismatch, layout parasitics (this is the schematic line).
