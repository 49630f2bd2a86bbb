# sled-taps benches

ngspice benches of the delay line, written as ngspice decks and control scripts from Tcl
(`bench.tcl`, namespace `::sledtaps::bench`), a runner over the sign-off corners (`run.tcl`),
a pre-layout corner sweep (`corner_sweep.tcl`) and a hand-written independent check
(`independent/`). Models: the kit's combined library under `$PDK_ROOT` (sky130A), sections
tt/ss/ff; ngspice one thread per run.

## Running

    tclsh benches/run.tcl -netlist F -cell sledtaps_line8 -size 8 -out DIR ?-jobs J? ?-corners LIST? ?-short? ?-kit NAME?

- `-netlist`: the schematic netlist the compiler writes, or the extracted one from Magic. The
  line is connected by pin name (read from the netlist's `.subckt` line, continuation lines
  joined): `in tap0..tapN vctrl vdd vss` must be there; `VSUBS`/`VSUB`/`SUB` go to vss; any
  other pin gets a node of its own.
- `-jobs`: ngspice runs side by side (default 2, at most 4), each in its own worker folder
  `DIR/work/w<i>` that keeps decks, logs, result files and the model sections saved with
  `.libsave` (one per corner per folder). Nothing of `DIR` is meant to be committed.
- `-corners`: default the specification's sign-off corners (`::spec::signoff_corners`).
- `-short`: the short form for CI: 3 periods counted at 250 MHz and 2 at 100 MHz instead of
  8 and 5. Everything else is the same.

Output: `DIR/figures.txt`, first line `# run: <command>; netlist <path relative to the
repository>; commit <git rev-parse --short HEAD, and whether the work tree differs>; date
<UTC>`, then one line per figure `<figure> <item> <corner_temp> <value>` for the
specification's derived rows (`line_delay_at_vctrl_max_ns`, `line_delay_at_vctrl_min_ns`,
`tap_missing_pulses` and `tap_high_fraction` per tap, `line_supply_current_ua`); a figure that
could not be measured appears as a `# missing:` comment. `DIR/extra.txt` (same first line)
holds informative figures: rise and fall line delays and in -> tapK delays at both ends of the
control range, the lock vctrl and the number of search runs per frequency, rise and fall
delays per tap at each lock point (`lock250_in_to_tap_rise_ns tapK`, ...), the current at
100 MHz, per-frequency missing pulses and least/greatest high fraction per tap, and the
ngspice CPU seconds per corner.

Exit status: 0 when every run worked and the written figures file holds every figure the
specification asks (checked by re-reading the file); 1 otherwise; 2 on a usage error.

## The benches (`bench.tcl`)

Shared conditions: vdd 1.8 V (the specification's); each tap loaded by one inverter of the
buffer leaf's devices (read from the buffer's leaf schematic), supplied by a separate source
so that the current measured is the line's; edges judged at vdd/2; `in` driven by an ideal
source (the line's conditioning pair shapes tap0).

- (a) `edge_delay`: one rising edge at 0.2 ns and one falling edge a window later (20 ns at
  vctrl_max, 150 ns at vctrl_min in the runner), tstop one more window; measures in -> tapK
  rising and falling for every tap; the line delay is tap0 -> tapN. If late taps have not
  switched within the window the run is repeated once with a window 3 times as long, then it
  is an error. Maximum step window/5000, at least 4 ps.
- (b) `lock_search`: the vctrl at which the later-edge line delay equals T (4 ns for 250 MHz,
  10 ns for 100 MHz), by regula falsi (Illinois rule) on 1/d - 1/T between the two ends of
  the range from bench (a), one edge-delay run per step (window 2.5 T, maximum step T/1000);
  it stops at the first run within 0.2 % of T and fails after 10 runs. No lock point inside
  the range is an error. Runs seen: 3 to 5 per frequency and corner.
- (c) `pulse_train`: a 50 % square wave from 1 ns, vctrl at that frequency's lock point; after
  2 periods of settling, M periods (8 at 250 MHz and 5 at 100 MHz; short form 3 and 2) are
  judged: rising edges of `in` and of every tap (each tap's window shifted by its delay from
  the lock run), missing = input edges - tap edges (more edges at a tap than at the input is
  an error, not a negative count); high time per period / T per tap; average current of the
  line's vdd over M whole periods. Edge times come from one `meas ... when` per crossing.

Judgements (each tested on unequal inputs in both orders in the bench tests): the fast-end
figure is the later (greater) of rise and fall; the slow-end figure the earlier (lesser);
missing pulses the most over the two frequencies; high fraction, per tap, the value farthest
from 0.5 over both frequencies and all counted periods; the current is the 250 MHz one.

Failures: a failed `meas` leaves a sentinel (-999) and the control script quits with status
3; the Tcl side refuses a result file lacking a key; every run is checked for its exit status,
the hang guard (`timeout 900`; its expiry is a failure), and 'Timestep too small',
'singular', aborted or unparsed circuits, unknown subcircuits and missing include files in
its output. A missing tool, model library (e.g. the made-up kit `nokit`), netlist, pin or
figure is an error, never a zero. Every run is bounded by its tstop and maximum step. The
maximum step written is the nominal one times 0.9731: a pulse-train run with a 4 ps step and
an input edge at 33 ns aborted with 'Timestep too small', with 3.9 ps it ran.

Parallel runs: a bench called with run folder "" inside a scheduler task (a Tcl coroutine)
takes a free worker folder, runs ngspice in the background and yields until it ends; called
from plain code with a folder, it runs there synchronously.

### Time

Runs of `tclsh benches/run.tcl ... -jobs 4` (full form) on the work tree of commit 3484df1
with these benches not yet committed, ngspice CPU per corner (tt_27 / ss_125 / ff_125):

- schematic netlist: 81 / 78 / 78 s; 62 s wall for the three corners;
- an extracted netlist made by the sign-off flow's Magic extraction step (C-only, flattened
  copy; 60 devices, 261 capacitors) run on the layout of that work tree in a temporary
  folder: 92 / 84 / 92 s; 80 s wall.

The CPU seconds include one `.libsave` (about 5 s) per corner per worker folder.

## Bounding corners

The sign-off corners of the specification table (`tt_27 ss_125 ff_125 ff_-40`) come from two
sweeps.

Pre-layout: `tclsh benches/corner_sweep.tcl -size 8 -jobs 3`, which runs the benches on the
compiler's schematic line at tt/ss/ff x -40/27/125 C and writes the report *Pre-layout
bounding corners of the 8-stage line* (in `reports/`; its last run names commit aeb9073,
2026-12-17, with the sizes of today). In that run:

- the longest line delay at vctrl_max (1.5 V) is at **ss 125 C** (2.84 ns; ss -40 C gives
  2.38 ns): far above threshold the starving nfet's current falls with heat (ss: 130, 103,
  78 uA at -40, 27, 125 C);
- the shortest line delay at vctrl_min (0.7 V) is at **ff 125 C** (15.1 ns; ff -40 C gives
  29.7 ns): near threshold the current rises with heat (ff: 2.5, 4.0, 5.7 uA);
- so ss 125 C and ff 125 C bound the delay rows (D.delay_fast_end, D.delay_slow_end), and
  ff 125 C also gives the highest line current at 250 MHz (167 uA);
- the high fraction farthest from 0.5 was 0.702 at ss 125 C (tap 8), on the high side; the
  cold corners gave 0.37 to 0.39.

Post-layout the high time drifts further down at the cold corners, so the pre-layout sweep
alone does not bound the high-time row. Runs of `tclsh benches/run.tcl` on the extracted line
(Magic C-only extraction of a flattened copy) of a scratch copy of this tree with today's sizes,
at tt 27, ss 125, ff 125, ff -40, tt -40 and ss -40 C (2026-12-17, before these sizes were
committed; the run folder was not kept), gave as least high fraction (tap 8) 0.283 at ff -40 C,
0.297 at tt -40 C, 0.317 at ss -40 C and 0.367 at tt 27 C, and as greatest 0.676 at ss 125 C.
So **ff -40 C** bounds the high-time row from below and ss 125 C from above, and ff -40 C
joins the sign-off corners. No corner lost a pulse. The earlier sizes (starving devices 2/2
and 4/1, buffer nfet 1.6 um) gave 0.217 at ff -40 C, below the row's 0.25, while every one of
the three sign-off corners of that time passed: that is why the sign-off corners are four.

## Independent check (`independent/`)

`line8_tt27.sp` is a hand-written ngspice deck (not generated by `bench.tcl`) for the 8-stage
line at tt 27 C, with its own loads, sources, steps (2 ps) and measurements: tap0 -> tap8
rising and falling delays at vctrl_max, in -> tap0 and tap0 -> tap8 delays and the 250 MHz
supply current at a given vctrl. `sh benches/independent/run.sh NETLIST CELL OUTDIR VCTRL_MAX
VCTRL_LOCK` fills its placeholders with sed (model library, netlist, an instance line built
by pin name with awk, the two voltages), runs ngspice and checks the results. The bench tests
(tests/bench.test) run it at the 250 MHz lock vctrl the runner found and compare within 1 %:
on the schematic line and on a development extraction the two agreed within 0.03 % on every
compared figure.

## Not done here

sf/fs corners, supply variation, mismatch (Monte Carlo), noise and jitter, a closed loop (the
lock point is a searched control voltage, not a locked loop), sizes other than 8 in the
runner's sign-off.
