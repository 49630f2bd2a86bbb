# sled-taps

A Tcl compiler run inside Magic that tiles hand-drawn SKY130 (sky130A, 1.8 V) leaf cells into
the current-starved delay line of a delay-locked loop of 4, 8 or 16 stages, and writes every
view of it: layout (GDS, .mag), schematic SPICE netlist, LEF, behavioural Verilog and a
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
git, coreutils), fails with the tool's name if an EDA tool or sha256sum is missing, and runs
`make test` with an empty HOME. `JOBS=` sets how many ngspice runs go in parallel (one thread
each; `.ci/run` passes the core count).

Two forms of the main job (`FORM=full`, the default of `make signoff`, or `FORM=short`): the
full form runs the post-layout bench at all 15 points of the specification (tt, ss, ff, sf, fs
at -40, 27 and 125 C) and the 40-sample Monte Carlo at the two points that bound the high
fraction; the short form, which `make test` and so CI run, runs the points of
`::spec::short_points` and 8 samples at one point (`spec/spec.tcl` names them and why). The
checker and the unmet list judge the points of the form they are given and say which points
the short form leaves to the full one. CI does not run the full form (see 'Times on this
machine' for how long it takes); its last run is the one named under 'Figures'.

The other sizes (N = 4, 16): their layouts are built and pass the layout sign-off steps (DRC,
KLayout deck, LVS, guard rings, joins by conductors) in `tests/compiler.test`. The main job's
post-layout bench holds a line to the 8-stage line's frequency points, which the 16-stage line
(no 4 ns point) and the 4-stage line (pulses lost at 100 MHz) do not reach, so `make signoff`
with `N=4` or `N=16` stops at the bench today; their benches and datasheets are not built (rows
UC3.n4 and UC3.n16 on the unmet list).

## Flow and folders
| stage | folder | what |
|---|---|---|
| leaf cells | `cells/` | `stage.spice`, `buffer.spice`, `bias.spice`, `duty.spice`: the hand-written schematics (W, L in um), the LVS reference and the source of every device size; `leaves.tcl` draws each leaf in Magic with the kit's device generators (each device in its own guard ring tied to its rail); `draw.tcl` the small drawing kit |
| compiler | `compiler/` | `compile.tcl` (command line: `tclsh compiler/compile.tcl -size N`), `netlist.tcl` (the instance plan shared by schematic and layout), `layout.tcl` (tiling, straps, pins), `magic_build.tcl` (the part run in Magic), `views.tcl` (datasheet and Verilog from the measured figures) |
| benches | `benches/` | ngspice decks and control scripts generated from Tcl (`bench.tcl`; `campaign.tcl` the points, forms and figures files; `mc.tcl` the Monte Carlo; runner `run.tcl`), the independent check deck, and reports (`reports/duty_loop_trade.md`: the duty loop's choice and its trade, with `trade.tcl`, the bench it used) |
| specification and checker | `spec/` | `spec.tcl` (the table), `check.tcl` (holds every figure against it), `unmet.tcl` (the unmet list), `faults.tcl` (the planted faults), `met.txt` (rows once met), `build.tcl` (the build a figures file was measured on: the GDS's SHA-256) |
| sign-off | `signoff/` | `signoff.tcl -step drc|klayout|lvs|pex|guard|joined`, each judging the GDS the compiler delivers; the Magic side `magic_steps.tcl` (reads the GDS into a fresh Magic); `conductors.py` (KLayout: guard rings and joins by conductors) with its parser `conductors.tcl`; `README.md` says what each step judges and why |
| tests | `tests/` | tcltest files (`tclsh tests/all.tcl`), planted faults as patches in `tests/patches/` (listed in its README) and GDS damage scripts in `tests/cases/gds_damage/`, inputs in `tests/cases/`, files from tool runs in `tests/fixtures/` |

Everything a build writes goes to `build/line<N>/` (not committed): `mag/`, the GDS, LEF,
schematic netlist, `signoff/` (reports, the extracted and post-layout netlists, figures),
`bench/` (run folders, figures), the Verilog model and the datasheet.

Sign-off judges the GDS that is delivered, `build/line<N>/sledtaps_line<N>.gds`: Magic DRC, LVS
and parasitic extraction read it into a fresh Magic (the `.mag` files are intermediates), and
the KLayout deck, the guard check and the joined-by-conductors check read the same file. Every
figures file names that GDS by its SHA-256 (`# build:` line); the checker and the unmet list
take `-gds` and refuse figures of another build or older than the GDS, and each step deletes its
figures before it runs (`signoff/README.md`).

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
points, tt ss ff sf fs at -40, 27 and 125 C (the full form); the short form's points and the
Monte Carlo points are those that bound each row in the full run (`spec/spec.tcl`,
`benches/README.md`).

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
From `make publish JOBS=4` at commit 1a66564 on 2026-12-17 (the datasheet and the checker's
verdict it wrote are committed in `views/line8/`): post-layout netlist from Magic's C-only
extraction of a flattened copy of the delivered GDS (coupling capacitance included, no
resistance), kit sky130A combined models, vdd 1.8 V, each tap loaded by one inverter of the
buffer's devices.

| figure (row) | limit | tt 27 C | ss 125 C | ff 125 C | ff -40 C |
|---|---|---|---|---|---|
| line delay at vctrl 1.5 V, later edge (D.delay_fast_end) | <= 4 ns | 2.91 | 3.53 | 2.92 | 2.42 |
| line delay at vctrl 0.7 V, earlier edge (D.delay_slow_end) | >= 10 ns | 26.5 | 23.1 | 17.7 | 33.5 |
| line supply current at 250 MHz at the 4 ns point (D.line_current) | <= 250 uA | 186 | 197 | 202 | 183 |
| tap 8 high time / T, farthest from 0.5 over 100 and 250 MHz (D.tap_high_time) | 0.25 .. 0.75 | 0.37 | 0.68 | 0.58 | 0.28 |
| missing pulses, any tap (D.tap_pulses) | 0 | 0 | 0 | 0 | 0 |

Sign-off of the same run, all on the delivered GDS: layout 102.000 um x 12.330 um = 0.001258
mm2 (D.line_area, limit 0.006 mm2; the bounding box of the flattened top cell, as the DRC step
prints it); Magic drc(full) 0 error tiles; KLayout deck (feol, beol, offgrid, floating_met) 0
items; netgen LVS `Circuits match uniquely.`; 60 transistors, each in a closed guard ring of its
kind tied by conductors to its rail; 44 conductor nets, none joined only through a well or the
substrate. N = 4 and N = 16 also pass Magic DRC, the KLayout deck, LVS, the guard check (36 and
108 transistors) and the joined check (`tests/compiler.test`, compiler-uc3-*).

What these figures do not cover: mismatch (no Monte Carlo yet), jitter, the closed loop (the
4 ns and 10 ns points are control voltages found by searching open-loop delays), sf/fs corners,
supply variation and resistance extraction. The high time drifts along the line (tap 8 at
0.28 of T at ff -40 C, 0.68 at ss 125 C): with mismatch the margin to the 0.25 .. 0.75 row is
thin, and the pre-layout feasibility study found a duty-cycle loop necessary in the closed DLL.

## Times on this machine
- Main job, `make publish JOBS=4` at commit 1a66564, 8 cores: 1 min 38 s (the bench runner's
  part about 75 s).
- `bash .ci/run` on a fresh clone of commit f880888 with an empty HOME, held to 2 cores
  (`taskset -c 0,1`, so `JOBS=2`): 677 s, 746 tests passed, 0 failed; the bench runner's part
  was 122 s.

## What is not built
The unmet list (`make unmet`, printed by every CI run) names every row, cell, view and planted
fault of the statement of work not yet built or met: today the PFD, charge pump, loop filter,
trim load and controller, lock, phase step after trim with the 40-sample Monte Carlo, jitter,
the DLL's total current and area, the benches of N = 4 and 16, the model check and the next
release, and the acceptance faults that need those blocks.
