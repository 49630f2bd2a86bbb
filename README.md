# sled-taps

A Tcl compiler run inside Magic that tiles SKY130 (sky130A, 1.8 V) leaf cells, drawn by its
own Tcl procedures, into the current-starved delay line of a delay-locked loop of 4, 8 or 16
stages, and writes every view of it: layout (GDS, .mag), schematic SPICE netlist, LEF, behavioural Verilog and a
datasheet. What it must meet is the *sled-taps statement of work*; its rows are in
`spec/spec.tcl`, the one specification table that benches, checker, datasheet and the unmet
list read.

Today the compiler builds the **line** (the spine of the DLL): starved stages, buffers, the
bias and the line's duty-cycle loop, which holds every tap's high time near half a period. The
PFD, charge pump, loop filter, trim loads and controller are not built yet; every row
and planted fault of the statement of work that is not built or not met is printed by every CI
run in the unmet list (`make unmet`).

## The two commands
On a fresh machine of this project's kind (the EDA tools Magic, netgen, KLayout, ngspice,
Icarus Verilog and Verilator, and the kit under `$PDK_ROOT`, come with the machine):

    make signoff        # main job: build and sign off the 8-stage line (full form)
    make test           # the main job's short form, then every test, then the unmet list

`bash .ci/run` installs what the tests use (`apt-get update`, then make, patch, tcl, tcllib,
git, coreutils, python3 with numpy for the independent deck's post-processing), fails with the
tool's name if an EDA tool, sha256sum or numpy is missing, and runs
`make test` with an empty HOME. `JOBS=` sets how many ngspice runs go in parallel (one thread
each; `.ci/run` passes the core count).

Two forms of the main job (`FORM=full`, the default of `make signoff`, or `FORM=short`): the
full form runs the post-layout bench at all 15 points of the specification (tt, ss, ff, sf, fs
at -40, 27 and 125 C) and the 40-sample Monte Carlo at the two points that bound the high
fraction; the short form, which `make test` and so CI run, runs the points of
`::spec::short_points` (typical and, for every row recorded as met, the point that bounded it
in the last full run, as `tclsh spec/bound_points.tcl` finds them in `views/line8/check.txt`)
and 8 samples at each of the two Monte Carlo points (`spec/spec.tcl` names them and why). The
checker and the unmet list judge the points of the form they are given and say which points
the short form leaves to the full one. The bench starts its runs from the last full run's
lock points and settled states (`views/line8/sledtaps_line8_extra.txt`, written by `make
publish`; they choose where runs start, never what counts as settled or locked). CI does not
run the full form (see 'Times on this machine' for how long it takes); its last run is the one
named under 'Figures'.

The other sizes (N = 4, 16): their layouts are built and pass the layout sign-off steps (DRC,
KLayout deck, LVS, guard rings, joins by conductors) in `tests/compiler.test`. The main job's
post-layout bench holds a line to the 8-stage line's frequency points, which the 16-stage line
(no 4 ns point) and the 4-stage line (pulses lost before its lock points at 100 and 250 MHz,
see 'Figures') do not reach, so `make signoff`
with `N=4` or `N=16` stops at the bench today; their benches and datasheets are not built (rows
UC3.n4 and UC3.n16 on the unmet list).

## Flow and folders
| stage | folder | what |
|---|---|---|
| leaf cells | `cells/` | `stage.spice`, `buffer.spice`, `bias.spice`, `duty.spice`: the schematics, written as SPICE (W, L in um), the LVS reference and the source of every device size; `leaves.tcl` draws each leaf in Magic with the kit's device generators (each device in its own guard ring tied to its rail); `draw.tcl` the small drawing kit |
| compiler | `compiler/` | `compile.tcl` (command line: `tclsh compiler/compile.tcl -size N`), `netlist.tcl` (the instance plan shared by schematic and layout), `layout.tcl` (tiling, straps, pins), `magic_build.tcl` (the part run in Magic), `gds_dates.tcl` (one fixed date in the GDS), `views.tcl` (datasheet and Verilog from the measured figures) |
| benches | `benches/` | ngspice decks and control scripts generated from Tcl (`bench.tcl` loads the parts, one job a file: deck writing, the ngspice runner, result reading, the scheduler, the line in a deck, edge analysis, one train run, settling, the lock search; `campaign.tcl` the points, forms and figures files; `mc.tcl` the Monte Carlo; runner `run.tcl`; `benches/README.md` lists them), the independent check (`independent/`: a fixed ngspice deck written apart from the bench's deck generator, its numpy post-processing and the comparison that `make independent` runs at every point of the bench), and reports (`reports/duty_loop_trade.md`: the duty loop's choice and its trade, with `trade.tcl`, the bench it used; `reports/ci_time.md`: where CI's time goes, with `time_report.tcl` and `compare_figures.tcl`) |
| specification and checker | `spec/` | `spec.tcl` (the table), `check.tcl` (holds every figure against it), `unmet.tcl` (the unmet list), `faults.tcl` (the planted faults), `deliverables.tcl` (the cells, digital models and views the statement asks for, built or not), `met.txt` (rows once met), `build.tcl` (the build a figures file was measured on: the GDS's SHA-256), `bound_points.tcl` (the points that bound each met row in a full run's verdict, which the short form must run) |
| sign-off | `signoff/` | `signoff.tcl -step drc|klayout|lvs|pex|guard|joined`, each judging the GDS the compiler delivers; the Magic side `magic_steps.tcl` (reads the GDS into a fresh Magic); `conductors.py` (KLayout: guard rings and joins by conductors) with its parser `conductors.tcl`; `README.md` says what each step judges and why |
| tests | `tests/` | tcltest files (`tclsh tests/all.tcl`), planted faults as patches in `tests/patches/` (listed in its README) and GDS damage scripts in `tests/cases/gds_damage/`, inputs in `tests/cases/`, files from tool runs in `tests/fixtures/` |

Everything a build writes goes to `build/line<N>/` (not committed): `mag/`, the GDS, LEF,
schematic netlist, `signoff/` (reports, the extracted and post-layout netlists, figures),
`bench/` (run folders, figures), `independent/` (the independent deck's runs, its comparison
with the bench's figures and the row's figure), the Verilog model and the datasheet.

Sign-off judges the GDS that is delivered, `build/line<N>/sledtaps_line<N>.gds`: Magic DRC, LVS
and parasitic extraction read it into a fresh Magic (the `.mag` files are intermediates), and
the KLayout deck, the guard check and the joined-by-conductors check read the same file. Every
figures file names that GDS by its SHA-256 (`# build:` line); the checker and the unmet list
take `-gds` and refuse figures of another build or older than the GDS, and each step deletes its
figures before it runs (`signoff/README.md`). The same source gives the same GDS, byte for byte:
Magic writes the clock time into every structure, so the compiler sets one fixed date
(`gds datestamp 0`, then `compiler/gds_dates.tcl` over the modification dates); the tests
`compiler-gds-same-bytes` and `compiler-gds-same-as-delivered` (`tests/compiler.test`) build
the line again and compare the bytes with the first build and with the main job's GDS.

## The design
The line of N stages, cell `sledtaps_line<N>`, pins `in tap0 .. tap<N> vctrl vdd vss`: an
input-conditioning stage and buffer turn the reference `in` into `tap0`; N stage-buffer pairs
give `tap1 .. tap<N>` (the line delay is tap0 to tap<N>); a load stage after the last buffer
gives it the same load as every other, and a load buffer after the load stage gives that stage
the same load as every other; vctrl drives every nfet starving gate; the bias cell turns vctrl
into the pfet starving gate voltage vp by a replica of the nfet starving device into a diode of
the pfet starving device; the **duty cell** closes a second loop on vp: it low-passes the load
buffer's output (a copy of the last tap) through two 0.5 Mohm res_xhigh_po resistors into a
1 pF MiM capacitor (about 1 us), compares that voltage with vdd/2 (two equal resistors) in an
nfet pair whose tail follows vctrl, and mirrors the pair's current into vp, so that the taps'
high time is held near half a period at every corner. Why this cure, what it costs, and how its
sizes were set: `benches/reports/duty_loop_trade.md`.

| leaf | devices (W/L in um) |
|---|---|
| stage | pfet starving 5/1, pfet switch 2/0.15, nfet switch 1/0.15, nfet starving 2.5/2 |
| buffer | pfet 4/0.3, nfet 1.1/0.3 (also the load buffer) |
| bias | nfet 1.09/2 (gate vctrl), pfet 1.25/1 diode |
| duty | tail nfet 0.94/2 (gate vctrl), pair nfets 20/0.5, pfet mirror 1.25/1 and 1.25/1; res_xhigh_po_0p35 L = 68 x 4 (two in series for the filter, two for vdd/2); cap_mim_m3_1 22 x 22 |

Control range 0.7 V to 1.5 V (see `spec/spec.tcl` for why). The post-layout bench runs at 15
points, tt ss ff sf fs at -40, 27 and 125 C (the full form); the short form runs tt 27 C and
the points that bounded each met row in the full run: fs 125 C and sf 27 C (the greatest and
least high fraction), ss 125 C (the longest delay at the top of the control range), sf 125 C
(the shortest at the bottom), ff 125 C (the highest current), and sf -40 C, the nominal point
of the Monte Carlo at sf_mm -40 C; the Monte Carlo runs at sf_mm -40 C and fs_mm 125 C, which
bound its high fraction below and above (`spec/spec.tcl` says why).

How the stage and buffer sizes were chosen (before the duty loop): the starving devices and
the buffer's nfet were set from post-layout runs of `benches/run.tcl` on four variants at up to six corners (tt 27, ss 125,
ff 125, ff -40, tt -40, ss -40), made in scratch copies of this tree on 2026-12-17 (runs not
kept): starving devices 1.25 times the pre-layout feasibility study's sizes brought the longest
delay at the top of the control range from 3.97 ns to about 3.5 ns (limit 4 ns); the buffer
nfet's width sets the buffer's trip point, which sets how far the high time drifts along the
line: with 1.6 um the least high fraction at tap 8 was 0.18 (ff -40), with 1.3 um 0.24, with
1.1 um 0.28 (greatest 0.68, at ss 125), with 1.0 um 0.31 (greatest 0.73); 1.1 um leaves
margin on both sides of the 0.25 .. 0.75 row.

## Figures of the 8-stage line (post-layout)
From the full form of the main job, `make publish JOBS=6` on a fresh clone of commit 523b174
(2026-12-18, `taskset -c 2-7`, 6 of this machine's 8 cores, while a CI run took the other 2;
bench part 729 s wall, 4046 s of ngspice CPU), its runs started from the hints of a first full
run of the same benches (commit 2101e78, 13 of the 15 points; `benches/reports/ci_time.md`):
post-layout netlist from Magic's C-only extraction of a flattened copy of the delivered GDS
(coupling capacitance included, no resistance), kit sky130A combined models, vdd 1.8 V, each
tap loaded by one inverter of the buffer's devices, the duty loop settled in every run, maximum
step T/250 (T/1000 at the slow range end) (`benches/README.md`). All 15 points and both
40-sample Monte Carlo points were measured and the checker passed every figure (328,
`views/line8/check.txt` of that run). The views now in `views/line8/` (datasheet, Verilog, LEF,
the checker's verdict, the Monte Carlo samples, the informative figures that later runs start
from, the independent check's table) are from a later full run, `make publish JOBS=6` on a
fresh clone of commit fa7d293 (2026-12-18, `taskset -c 2-7` while CI ran on the other 2 cores,
from the hints of the 9ccfc21 run; bench 778.5 s wall, 4458.6 s of ngspice CPU), the first with
edge times measured to below 0.01 ps (`benches/README.md`, 'Edge times') and with the GDS that
every build of that source gives (SHA-256 b37f7080...). Against the verdict of the 9ccfc21 run,
which had been published before, `tclsh benches/reports/compare_figures.tcl` found 329 of 329
figures within the tolerances of `benches/reports/ci_time.md`, the largest difference 0.105 %
(D.delay_fast_end at ff 27 C: 2.47509 ns, then 2.4725 ns); the 9ccfc21 run had found 328 of 328
within them against the 523b174 run (largest 0.125 %, the same figure). Its verdict passed all
329 figures, row SO.independent (below) included.

| point | high fraction, least (tap) | greatest (tap) | missing pulses | delay at 1.5 V, later edge (ns) | delay at 0.7 V, earlier edge (ns) | slow-end train (ns) | current at 250 MHz (uA) | lock vctrl 250 / 100 MHz (V) |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 0.484 (2) | 0.515 (7) | 0 | 2.747 | 33.26 | 40 | 189.1 | 1.0796 / 0.8408 |
| tt_-40 | 0.482 (2) | 0.508 (7) | 0 | 2.567 | 58.43 | 80 | 185.7 | 1.0742 / 0.8658 |
| tt_125 | 0.492 (2) | 0.532 (8) | 0 | 2.989 | 21.49 | 40 | 199.9 | 1.0766 / 0.8098 |
| ss_-40 | 0.484 (2) | 0.509 (7) | 0 | 2.876 | 78.49 | 80 | 185.2 | 1.1159 / 0.8894 |
| ss_27 | 0.487 (2) | 0.515 (7) | 0 | 3.071 | 40.74 | 40 | 187.9 | 1.1251 / 0.8630 |
| ss_125 | 0.494 (2) | 0.535 (8) | 0 | 3.318 | 24.41 | 40 | 195.8 | 1.1200 / 0.8270 |
| ff_-40 | 0.479 (2) | 0.508 (7) | 0 | 2.303 | 44.44 | 40 | 186.5 | 1.0370 / 0.8435 |
| ff_27 | 0.481 (2) | 0.513 (7) | 0 | 2.478 | 27.65 | 40 | 191.4 | 1.0419 / 0.8209 |
| ff_125 | 0.490 (2) | 0.529 (8) | 0 | 2.719 | 19.13 | 40 | 206.7 | 1.0438 / 0.7946 |
| sf_-40 | 0.477 (3) | 0.500 (7) | 0 | 2.658 | 39.69 | 40 | 186.3 | 1.0647 / 0.8447 |
| sf_27 | 0.477 (3) | 0.500 (7) | 0 | 2.781 | 25.37 | 40 | 189.1 | 1.0723 / 0.8211 |
| sf_125 | 0.480 (3) | 0.508 (8) | 0 | 2.964 | 17.99 | 40 | 198.9 | 1.0706 / 0.7912 |
| fs_-40 | 0.489 (2) | 0.524 (7) | 0 | 2.514 | 94.61 | 320 | 185.0 | 1.0863 / 0.8865 |
| fs_27 | 0.495 (2) | 0.539 (8) | 0 | 2.743 | 45.77 | 80 | 189.1 | 1.0900 / 0.8602 |
| fs_125 | 0.510 (0) | 0.580 (8) | 0 | 3.045 | 26.51 | 40 | 201.2 | 1.0855 / 0.8281 |

Limits: high fraction 0.25 .. 0.75 (D.tap_high_time), missing pulses 0 (D.tap_pulses), 1.5 V
delay <= 4 ns (D.delay_fast_end), 0.7 V delay >= 10 ns (D.delay_slow_end), current <= 250 uA
(D.line_current). The high fraction is over every tap and every judged period at 100 and 250 MHz
(extra.txt `tap_high_fraction_least`/`_greatest`). The slow-end train is the period at which the
0.7 V delay was measured: 40 ns, doubled where the line lost pulses (`benches/README.md`, 'Range
ends'); at fs -40 C the line at 0.7 V passes no train shorter than 320 ns. Before the duty loop
the same rows gave tap 8 between 0.28 (ff -40 C) and 0.68 (ss 125 C) at the four corners then
signed off, and the issue measured 0.20 (sf -40 C) and 0.82 (fs 125 C). The previous full run
(commit cc15c5f, whose runs restarted from the duty loop's state node alone) gave every figure
within 1 % (delays), 0.01 of T (high fractions) and 0.5 % (currents) of these; the largest
differences, the delay at 1.5 V (up to 0.7 % lower now, ff 27 C) and tap 8's greatest high
fraction at fs 125 C (0.586, now 0.580), are where its runs stood short of the settled state
(`benches/reports/ci_time.md`, 'Figures before and after').

Monte Carlo of the fa7d293 run (the kit's `_mm` sections, seeds 1 to 40, each sample locked by
its own search): sf_mm -40 C at 100 MHz, high fraction 0.46514 .. 0.51383, no missing pulse,
lock vctrl 0.84347 .. 0.84619 V; fs_mm 125 C at 250 MHz, 0.50504 .. 0.56796, no missing pulse,
lock vctrl 1.0837 .. 1.0885 V; 40 samples each (D.mc_tap_high_time, D.mc_tap_pulses,
D.mc_samples, in `spec/met.txt`). Untrimmed adjacent rising-edge steps at lock: worst
|step - T/8| 12.438 ps at 250 MHz (fs_mm 125 C) and 41.763 ps at 100 MHz (sf_mm -40 C); the
9ccfc21 run, whose edge times were known to 1 ps, gave 13 and 42 ps. Each sample's eight steps
are in `views/line8/sledtaps_line8_mc_samples.txt`.

Against the independent deck (`benches/independent/`, row SO.independent): `make independent`,
part of the main job in both forms, runs a fixed ngspice deck (not made by the bench's deck generator), whose figures come from
its waveforms through numpy, at every point the bench ran: both range ends and both lock points
of each point, and at each Monte Carlo point the samples that bound its reported figures, each
at the runner's control voltage and settled state. It compares every gated figure and those
the views report: range-end delays of both edges (0.5 %), lock line delays (0.25 %), in ->
tap0 (15 ps), each tap's missing pulses (equal) and least, greatest and judged high fraction
(0.004 of T), the currents (0.5 %), and per sample the lock delay, the eight steps (3 ps), the
high fractions, the missing pulses and the Monte Carlo figure it bounds. On the full run of
commit fa7d293: 64 decks (194 s wall, 1087 s of ngspice CPU), 1387 of 1387 comparison lines
agree; the largest difference of each kind as a share of its tolerance: range-end delays 0.40
(ss 125 C, the slow end's falling delay), lock delays 0.26 (ff 125 C), in -> tap0 0.50 (ff 27 C,
100 MHz: the runner's 40 ps step there), currents 0.12, high fractions 0.49 (tt 27 C), missing
pulses equal everywhere, Monte Carlo samples 0.50 (sf_mm -40 C, seed 36, the step tap4 ->
tap5: 1219.97 ps, the deck 1221.47 ps) (the table per point and kind:
`views/line8/sledtaps_line8_independent.md`). Planted cases of the tests (a figure doubled,
rising and falling swapped, least and greatest swapped, a missing pulse hidden, one item just
past its tolerance, a deck's result removed or garbled) each fail it (`tests/bench.test`,
bench-6.3 to 6.10).

Sign-off of the same build, all on the delivered GDS: layout 139.555 um x 25.590 um = 0.003571
mm2 (D.line_area, limit 0.006 mm2; the bounding box of the flattened top cell, as the DRC step
prints it); Magic drc(full) 0 error tiles; KLayout deck (feol, beol, offgrid, floating_met) 0
items; netgen LVS `Circuits match uniquely.` with the MiM's W and L and the resistors' L
compared (the kit's setup adds the lengths of resistors in series through a node of their own,
so the filter's two resistors are compared as one 136 um resistor); 67 transistors, each in a
closed guard ring of its kind tied by conductors to its rail; 50 conductor nets, none joined
only through a well or the substrate; devices by model equal in schematic and post-layout
netlist (nfet 34, pfet 33, res_xhigh_po 4, MiM 1). N = 4 and N = 16 (0.002545 and 0.005625
mm2) also pass Magic DRC, the KLayout deck, LVS, the guard check (43 and 115 transistors) and
the joined check (`tests/compiler.test`, compiler-uc3-*).

The other sizes' benches: a short-form run of the 4-stage line's extracted netlist at tt 27,
sf -40 and fs 125 C (commit 46082d3, 2026-12-17) lost pulses before reaching its
lock points: at tt 27 C the rising line delay reached 3.66 ns and then pulses were lost on the
way to 4 ns (250 MHz), and at fs 125 C it reached 7.68 ns of the 10 ns at 100 MHz. A stage-buffer
pair of a 4-stage line must delay by T/4 while passing a high time of T/2, and the starved ramp
is about twice the pair's delay: the 4-stage line cannot keep its pulses at its lock points as
drawn (it needs two pairs per tap, or another stage). No datasheet claims a frequency for N = 4
or 16 (rows UC3.n4 and UC3.n16 stay on the unmet list).

What these figures do not cover: jitter, the closed loop (lock points are searched control
voltages), supply variation and resistance extraction.

## Times on this machine
- Main job, full form: `make publish JOBS=6` on a fresh clone of commit 523b174 (`taskset -c
  2-7`, 2026-12-18, while a CI run took 2 other cores): the bench runner's part 729 s wall, 4046 s
  of ngspice CPU (15 points 1549 s; Monte Carlo 803 s at sf_mm -40 C, 1694 s at fs_mm 125 C),
  starting from the hints of a first full run of the same benches. The same run of commit
  cc15c5f, before the runs continued their saved states, took 5368 s wall and 31160 s CPU.
  The same run of commit 9ccfc21 (`taskset -c 2-7`, while a CI run took the other 2 cores):
  bench 890 s wall, 5051 s CPU; then the independent check, 64 decks in 253 s wall, 1413 s of
  ngspice CPU (slow range ends 489 s, fast 290 s, lock points 290 s at 250 MHz and 274 s at
  100 MHz, 4 Monte Carlo samples 71 s). The same run of commit fa7d293 (the views now
  committed; the same cores, beside a CI run): bench 778.5 s wall, 4458.6 s CPU; independent
  check 194 s wall, 1087 s CPU. CI does not run the full form.
- `bash .ci/run` (`make test`, the short form: 7 points, 2 x 8 Monte Carlo samples, then the
  independent check's 32 decks) on a fresh clone, pinned to 2 cores, empty HOME: commit fa7d293
  1377 s while the full form ran on the other 6 cores (main job 901 s, of which the bench 622 s
  wall and 1228 s of ngspice CPU and the independent decks 267 s; tests 476 s, of which
  `tests/bench.test` 196 s; 1880 passed, 0 failed). Commit 9ccfc21
  1563 s while the full form ran on the other 6 cores (main job 1110 s, of which the bench
  723 s wall and 1428 s of ngspice CPU and the independent decks 340 s; tests 453 s, of which
  `tests/bench.test` 184 s; 1802 passed, 0 failed). Commit c223bf8, before the independent
  check ran in the main job, took 1087 s (bench 545 s wall, 1077 s CPU; tests 531 s, of which
  `tests/bench.test`, with three decks of its own, 280 s); commit 38c8b69 (3 points, 8
  samples) took 3349 s. Where the time goes, run by run, and what changed:
  `benches/reports/ci_time.md`.

## What is not built
The unmet list (`make unmet`, printed by every CI run) names every row, cell, view and planted
fault of the statement of work not yet built or met (cells, digital models and views from
`spec/deliverables.tcl`, each with its reason): today the PFD, charge pump, loop filter, trim
load and controller cells, the digital models of the PFD state machine and the trim controller,
the Verilog models and datasheets of N = 4 and 16, the DLL of each size, lock, phase step
after trim with the 40-sample Monte Carlo, jitter, the DLL's total current and area, the
benches of N = 4 and 16, the model check and the next release, and the acceptance faults that
need those blocks.
