# sled-taps benches

ngspice benches of the delay line with its duty-cycle loop, written as ngspice decks and
control scripts from Tcl, a runner over the specification's points and Monte Carlo (`run.tcl`)
and an independent check (`independent/`). `bench.tcl` loads the parts, one job a
file, all in namespace `::sledtaps::bench`:

| file | job | used by |
|---|---|---|
| `deck.tcl` | deck writing: points and model sections, the kit's library, numbers in ns, the tran line, meas lines with their sentinel, deck names, netlist readers | any bench |
| `ngspice.tcl` | running ngspice: run folders, the shell wrapper (`.libsave` once per folder, hang guard, CPU time), the judgement of a finished run, the run log | any bench |
| `results.tcl` | result files (`key value` or ngspice's `key = value`, 13 significant digits) and saved states (`wrnodev`) | any bench |
| `sched.tcl` | the scheduler: coroutine tasks, worker folders, futures | any bench |
| `line_deck.tcl` | the line in a deck: pins by name, tap loads, deck head, the duty loop's state node, the `.ic` of a continued run | the line's benches |
| `edges.tcl` | figures from edge crossings, and the judgements (later, earlier, farthest from half, worst count) | the line's benches |
| `train.tcl` | one pulse-train run (`train_once`) | the line's benches |
| `settle.tcl` | the duty loop settled (`settle_loop`, `settled_train`) | the line's benches |
| `lock.tcl` | the lock search (`lock_search`, `lock_slope`) | the line's benches |
| `campaign.tcl` | the points, the forms' lengths, the tasks, start hints, the figures files | `run.tcl` |
| `mc.tcl` | Monte Carlo reductions and the samples file | `run.tcl` | Models: the kit's combined library under `$PDK_ROOT`
(sky130A), sections tt/ss/ff/sf/fs and, for the Monte Carlo, their `_mm` sections; ngspice one
thread per run.

## Running

    tclsh benches/run.tcl -netlist F -cell sledtaps_line8 -size 8 -out DIR ?-jobs J? ?-short?
                          ?-points LIST? ?-mc_points LIST|none? ?-mc_samples K? ?-mc_first_seed S? ?-kit NAME?
                          ?-hints FILE|none? ?-steps K?

- `-netlist`: the schematic netlist the compiler writes, or the extracted one from Magic. The
  line is connected by pin name (read from the netlist's `.subckt` line, continuation lines
  joined): `in tap0..tapN vctrl vdd vss` must be there; `VSUBS`/`VSUB`/`SUB` go to vss; any
  other pin gets a node of its own. The duty loop's state node must be found in it (below).
- `-jobs`: ngspice runs side by side (default 2), each in its own worker folder `DIR/work/w<i>`
  that keeps decks, logs, result files and the model sections saved with `.libsave` (one per
  section per folder, `_mm` sections included). Nothing of `DIR` is meant to be committed.
- Form. Full (default): the points `::spec::signoff_corners` (15: tt ss ff sf fs at -40, 27,
  125 C) and the Monte Carlo `::spec::mc_points` with `::spec::mc_samples` samples each.
  `-short` (CI): `::spec::short_points`, `::spec::mc_short_points` with
  `::spec::mc_short_samples`, and fewer judged periods (below). Seeds run
  `::spec::mc_first_seed` on. A Monte Carlo point's nominal point (`sf_mm_-40` -> `sf_-40`) is
  added to the points run when the form lacks it: a sample starts from its lock.
  `-points`, `-mc_points` (`none`: no Monte Carlo), `-mc_samples`, `-mc_first_seed` replace
  the specification's for a scratch run; `-corners` is taken as `-points`.
- `-hints`: start hints, an earlier run's `extra.txt` (the Makefile passes the last full run's,
  `views/line<N>/sledtaps_line<N>_extra.txt`, when it exists; `make publish` writes it): each
  point's settled state at the top of the control range, and per lock frequency the lock vctrl,
  the settled state and the slope d(1/d)/dvctrl near the lock point. They choose where runs start
  (the fast end's state node, the lock search's first step and state node, its second step by
  Newton); what counts as settled and as locked is the same with or without them. A missing or
  garbled hints file is an error; `none` (the default) runs without.
- `-steps`: the maximum time steps per period of every run (maximum step T/K) instead of the
  form's (250; below), for comparison runs.

Output (the four files are deleted before anything runs): `DIR/figures.txt`, head `# run:
<command>; netlist <path relative to the repository>; commit <...>; date <UTC>`, the netlist's
`# build:` line when it carries one, and `# form: full|short`; then one line per figure
`<figure> <item> <point> <value>`: per point `line_delay_at_vctrl_max_ns`,
`line_delay_at_vctrl_min_ns`, `tap_missing_pulses` and `tap_high_fraction` per tap,
`line_supply_current_ua`; per Monte Carlo point (item `-`) `mc_tap_high_fraction`,
`mc_tap_missing_pulses`, `mc_samples_measured`. A figure that could not be measured appears as
a `# missing:` comment. `DIR/extra.txt` (same head) holds informative figures: per point the
rise and fall line delays and in -> tapK delays at both range ends, the loop's settled state
there (`vlp_settled_at_vctrl_max_v`, ...) and the settling runs; per lock frequency the lock
vctrl, search runs, settled state and its drift (`vlp_settled_v`, `vlp_drift_mv`), rise and
fall line delays, per tap in -> tapK delays (`lock250_in_to_tap_rise_ns tapK`, ...) and rising
steps tap(k-1) -> tapK (`lock250_step_ps tapK`), the current, per-frequency missing pulses and
least/greatest high fraction per tap, and over both frequencies `tap_high_fraction_least` /
`_greatest` per tap; the ngspice CPU seconds per point; per Monte Carlo point the least and
greatest lock vctrl and high fraction, the worst |step - T/N| in ps (`mc_step_worst_error_ps`),
the period and the CPU seconds. `DIR/mc_samples.txt` (same head, then a column line): one line
per sample: point, frequency, seed, lock vctrl, least and greatest high fraction and their taps,
most missing pulses of any tap, search runs, the duty loop's state at the lock run's end and
its rising line delay (where the independent deck starts the sample, and what it is held
against), and the N rising steps tap(k-1) -> tapK (ps) of the lock run. `DIR/runs.txt`: every ngspice run of a train, one line each (point, kind: slow
end, fast end, lock step or long run, Monte Carlo step or long run; settling repeat, period,
vctrl, seed, settle and judged periods, tstop, CPU and wall seconds), which
`benches/reports/time_report.tcl` sums (`reports/ci_time.md`).

Exit status: 0 when every run worked and the written figures file holds every figure of the
form (checked by re-reading the file, `# form:` line included); 1 otherwise; 2 on a usage error.

## The duty loop's state

The line's duty-cycle loop low-pass filters a copy of the last tap into one node, `vlp`
(time constant about 1 us); that voltage is the loop's state. `vlp_node` finds it in the
netlist: in the line's subcircuit and, recursively, in every subcircuit it instances that the
netlist defines, every net whose name ends in `vlp` and is not a pin of the subcircuit it
appears in. The compiler's schematic netlist gives `xdut.xduty.vlp`; a flattened extracted
netlist gives `xdut.<its net ending in vlp>`. None, or more than one, is an error naming them.
Every deck sets it with `.ic v(<node>)=<V>` (a run that continues another sets every node,
below) and `.options noopiter`: with an `.ic` alone,
ngspice's first Newton iteration of the operating point ran off to a spurious solution (the
node between the duty cell's two series xhigh_po resistors at -1.3e15 V, where the body
resistance, which grows with the voltage across it, lets a floating node solve the equations;
tt 27 C, 2026-12-17); starting from gmin stepping found the right one.

## The line's bench

Shared conditions: vdd 1.8 V (the specification's); each tap loaded by one inverter of the
buffer leaf's devices (read from the buffer's leaf schematic), supplied by a separate source
so that the current measured is the line's; edges judged at vdd/2; `in` driven by an ideal
source (the line's conditioning pair shapes tap0).

- `train_once` (`train.tcl`): one run. The state starts at the given vlp; with `-state` (the
  state file an earlier run of the same netlist saved) every other node starts where that run
  ended, so that the run continues it (vlp "" keeps the state node as saved too); the nodes
  the deck drives (`vdd vddl vss vctrl in`) and device-internal nodes (names with `#`) are left
  out. A 50 % square wave of period T on `in` from 1 ns at fixed vctrl; S settle periods, M
  judged periods, then a tail for the judged pulses to reach tapN, up to the next whole period
  (tstop a multiple of T: the input is then low and rises 1 ns later, as at the start of the
  next run); there ngspice saves every node's voltage (`wrnodev`, the run's `state`). A run
  continued from a saved state gives the edges of one unbroken run: on the schematic line at
  tt 27 C, 250 MHz, a run of 28 ns and its continuation against one run of 56 ns agreed within
  0.05 ps in the line delays and 1 uV in the state node (test bench-9.5). Edge times come from one `meas ... when` per crossing of `in` and every
  tap. Measured: per tap the missing pulses (input edges less tap edges in an M-period window
  placed by the tap's phase; more edges than the input is an error) and the high fraction of
  each judged period; delays along the chain (for each judged input edge, the first tap0 edge
  after it, the first tap1 edge after that, ... to tapN; averaged): in -> tapK rising and
  falling, the rising and falling line delays tap0 -> tapN and the rising steps tap(k-1) ->
  tapK. The delays stand only when every step is below T/2 (a lost pulse makes a step of a
  period); a pulse lost while the run settled does not disturb them. Also the line's average
  vdd current over the judged periods and vlp averaged over the first and the last judged
  period (`drift` = their difference) and over the run's last period (`vlp_final`). Maximum
  step T/steps x 0.9731 (steps: the form's, 250; see below).
- `settled_train` (`settle_loop`, `settle.tcl`): runs are repeated until the run is settled
  (next section), at most 10 runs (`settle_repeats`), else an error. Each repeat continues the
  run before it (its saved state); after two runs that drifted the same way and slowly (the
  second by more than half the first), the state node alone is moved to the secant estimate of
  where the drift is zero (at most 3 times the last run's own move beyond its end), since the
  state can relax with a time constant near the 1 us low-pass one (at the top of the control
  range); where the loop rings the runs simply continue. A repeat after a run whose high
  fractions still rang settles twice as long (up to 8 times). A run that lost a pulse is
  returned unsettled (a lock step takes it as slower than T). Each settled train returns its
  saved state: the next train at that point continues it.
- Range ends: the slow end at vctrl_min with a 40 ns train, the first run at a point, from
  vlp = vdd/2 with 600 ns of settling; where the line loses pulses of that period (at -40 C
  and at fs 27 C on the extracted line, 2026-12-17, the full run at commit 46082d3: a starved
  ramp near 20 ns) the period is doubled, at most three times (`slow_doublings`: 40 ns up to
  320 ns), since the row needs only the delay. fs -40 C needs all three: on the extracted line
  of 46082d3 at 0.7 V, trains of 40, 80 and 160 ns stall (the taps' high time grows by about
  5 ns per stage even with the duty loop at the end of its range, and taps 4 to 8 stay high),
  while at 320 ns every tap keeps every pulse, with line delays 93.6 ns rising and 136 ns
  falling and tap 8 high for 0.648 of the period (exploratory 16 us runs from vlp = 0.9 V,
  2026-12-17, decks written apart from the bench). The closed loop must not start from the
  bottom of the control range there (a note for the start control of the loop issue); then the
  fast end at vctrl_max with a 250 MHz (4 ns) train continuing the slow end's saved state (the
  state node at its hint when there is one). Both settled, both need
  their rising and falling line delays. Figures: the fast end the later of rise and fall
  (D.delay_fast_end), the slow end the earlier (D.delay_slow_end).
- `lock_search`: the vctrl at which the rising line delay (the edge the phase detector
  compares) equals T, by regula falsi (Illinois rule) on 1/d - 1/T between the two range ends
  (their rising delays must bracket T, else an error: no lock point in the range); each step
  a settled train at that frequency, continuing the run the previous step ended with (the
  first step continues the saved state of the range end nearer in period: with a hint, at the
  hint's lock vctrl and state node, settling the later runs' length; without one, at the
  secant of the range ends, settling 400 ns); with a slope near the lock point (a hint's, or
  for a Monte Carlo sample the nominal search's own, `lock_slope`) the second step is a Newton
  step from the first; a step that lost a pulse counts as slower than T. It stops at the first
  settled run within 0.2 % of T and fails after 10 steps. That run's figures are the
  frequency's: missing pulses, high fractions, current (no separate pulse-train run).
- Monte Carlo sample (`campaign.tcl`, `SampleTask`): the point's `_mm` section with
  `.option seed=<seed>` in the deck (the notes' seeded Monte Carlo; no `setseed`), a lock
  search at the point's frequency started at the nominal point's lock vctrl, continuing the
  nominal lock run's saved state, its second step by Newton with the nominal search's slope,
  bracketed by the nominal point's range ends. A seeded `_mm` section saved with `.libsave`
  gave per seed the same device currents run to run and different ones between seeds (sf_mm,
  seeds 1, 2, 1, 2026-12-17).

Judgements (each tested on unequal inputs in both orders in the bench tests): the fast-end
figure is the later of rise and fall; the slow-end figure the earlier; missing pulses the most
over the two frequencies; high fraction, per tap, the value farthest from 0.5 over both
frequencies and all judged periods; the current is the 250 MHz one. Monte Carlo:
`mc_tap_high_fraction` the value farthest from 0.5 over every sample, tap and judged period;
`mc_tap_missing_pulses` the most of any tap of any sample; `mc_samples_measured` the samples
that finished; when one is missing, the first two are written as missing (a figure over every
sample cannot stand without it) and the run fails.

Failures: a failed `meas` leaves a sentinel (-999) and the control script quits with status
3; the Tcl side refuses a result file that is empty, lacks a key, gives a key twice or holds a
line (a blank one included) that is not a key and a finite number, and a run without its saved
state; every run is checked for its exit status, the hang guard (`timeout 900`, another count
of seconds through `BENCH_HANG_GUARD_S` for its tests; its expiry, of the run or of the
`.libsave` run, is a failure), and 'Timestep too small',
'singular', aborted or unparsed circuits, unknown subcircuits and missing include files in
its output. A missing tool, model library (e.g. the made-up kit `nokit`), netlist, pin, state
node or figure is an error, never a zero. Every run is bounded by its tstop and maximum step.
The maximum step written is the nominal one times 0.9731: a pulse-train run with a 4 ps step
and an input edge at 33 ns aborted with 'Timestep too small', with 3.9 ps it ran.

Maximum step T/250 (the forms' `steps`): a run's CPU time follows its count of time steps
(about 1 ms each on the extracted line, whatever the period), and the time step control
resolves the edges within that bound. At tt 27 C on the extracted line, from the same hints
(scratch runs of `run.tcl -points tt_27 -short`, 2026-12-18), T/250 against T/1000: range-end
delays within 0.05 % (top, 4 ns train) and 0.16 % (bottom, 40 ns train), lock delays within
0.03 % (250 MHz) and 0.07 % (100 MHz), high fractions within 0.0002 of T, currents within
0.02 %; T/500 halved the CPU saving and the differences shrank to about a quarter. The full
form's figures before and after, at every point: `reports/ci_time.md`.

Edge times: ngspice's `meas` keeps 7 significant digits of a crossing it finds (ngspice-45
here), so until the review of the signed-off line an edge near 1.4 us was known to 1 ps and
each phase step was a whole or quarter ps. Each crossing that a figure is taken from is now
measured a second time from a whole ns at least half a ns before it and the two added
(`deck.tcl`, `edge_meas_lines`; a second measure that fails or lies off the first quits the
run with status 3), and results are printed with 13 significant digits: tests bench-11.1 (a
deck of ideal sources with crossings near 10 us: within 0.005 ps of the exact time, where
`meas` alone was 0.42 ps off) and bench-11.2 (the taps' edges of the main job's longest run
resolve 0.01 ps). In the short form (`make bench independent check FORM=short JOBS=2` at commit
34ae5f0, 2026-12-18, against the same build before the change) the step figures moved from 501 ps to
500.282 ps (`lock250_step_ps`) and the worst untrimmed step errors from 33 to 33.3324 ps
(sf_mm -40 C) and from 8 to 8.49495 ps (fs_mm 125 C); every judged figure stayed within the
tolerances of `reports/compare_figures.tcl` (161 of 161; the largest, the slow end's delay at
sf -40 C, 0.015 %).

Parallel runs: a bench called with run folder "" inside a scheduler task (a Tcl coroutine)
takes a free worker folder, runs ngspice in the background and yields until it ends; called
from plain code with a folder, it runs there synchronously. Per point the slow end runs
first, then the fast end, then the two lock searches side by side; Monte Carlo samples wait
for their nominal point's lock.

## Lengths and settling

Settled: vlp moves by at most 2 mV per 100 ns between the first and the last judged period
(`vlp_rate_tolerance`, 2e-5 V/ns, times (M - 1) T: 0.24 mV over the 3 periods between the
first and the last of 4 judged at 250 MHz in the short form), and no tap's high fraction varies
by more than 0.004 of T over the judged periods (`high_spread_tolerance`); or, with no high
fraction ringing, two runs in a row (the second started where the first ended) measured the
same: every tap's mean high fraction within 0.002 of T and the rising and falling line delays
within 0.1 % (`runs_agree`). The second way is for the loop at the end of its range: at the top
of the control range on the extracted line the pair is fully steered, nothing measured depends
on vlp any more, and vlp creeps on with the filter's own 1 us (tt 27 C, vctrl 1.5 V: six runs
from 0.963 V to 1.021 V, 1.2 mV over the last run's judged periods, 2026-12-17), so the rate
alone was never met there. Why a rate: vlp
low-passes the copy of the last tap with a time constant tau of about 1 us (the duty cell's two
resistors and MiM capacitor), so its rate is (D - vlp/vdd) vdd / tau, D the copy's high
fraction: 2 mV per 100 ns bounds |D - vlp/vdd| by about 1.1 % of T whatever the length of the
judged window; a fixed 2 mV over a window of a few periods would have allowed several per cent.
Why the spread as well: after a change of vctrl the faster states rang while vlp stood still
(tt 27 C, 100 MHz, 0.8 V, 120 ns of settling: tap 8 at 0.521, 0.505, 0.494 of T over three
periods with vlp within 0.2 mV; after 400 ns: 0.5064, 0.5063, 0.5062).

The lock run is settled tighter. Until runs continued their saved states, each run started
from an .ic on vlp alone, and the other nodes from the operating point, so every run began
with the same kick to vlp (about 5 mV down at tt 27 C, 250 MHz) and then relaxed with about
120 ns. Runs of one length from there reached a fixed point of their own, short of where a long
run settles, and two such runs agreed with each other. At tt 27 C, 250 MHz (short form, commit d30d06a) the search's lock run ended at vlp
0.9033 V, settled by agreement while still moving 3 mV per 100 ns; one 1000 ns run from the same
state (an exploratory deck, 2026-12-18) went to 0.9065 V, and the falling line delay from
4.06 ns to 4.012 ns, tap 8's high fraction from 0.515 to 0.500, the values of the independent
deck (4.0125 ns, 0.5003). So a lock run whose vlp still moves faster than 0.2 mV per 100 ns
(`lock_rate`) is run on at its vctrl, continuing it, for 300 ns (`lock_settle_ns`; 500 ns
while runs restarted from vlp alone), settled by that rate or by two such long runs that agree
(`lock_search -lock_rate`), as where the loop is at the end of its range (fs 125 C at 100 MHz,
vlp 1.046 V, moving 0.28 mV over two periods in 500 ns runs). The range ends keep the looser
rule. Since each run continues the one before, a chain of settling runs is one unbroken
simulation: what a run measures no longer depends on how the chain was cut into runs.

| length | full | short | why |
|---|---|---|---|
| settling of a point's first run (slow end, vctrl_min, from vdd/2) | 600 ns | 600 ns | from vdd/2 at 0.7 V, tt 27 C, the state rang (period about 300 ns) and stayed within 1 mV from about 600 ns on |
| settling at the fast end (vctrl_max, continuing the slow end's state) | 16 periods | 16 | the state relaxes slowly there (about 5 mV per 80 ns at tt 27 C); the secant step, or the hint, takes it the rest of the way |
| settling of a lock search's first run without a hint | 400 ns | 400 ns | its state comes from a range end at another vctrl (with a hint: the later runs' length) |
| settling of later runs, 250 / 100 MHz | 120 / 300 ns | 120 / 300 ns | at 250 MHz, 1.05 V the state stayed within 1 mV from 60 ns on; at 100 MHz, 0.8 V the bias rang after 120 ns, not after 400 ns |
| judged periods at 250 / 100 MHz | 8 / 5 | 4 / 3 | |
| judged periods at the fast / slow range end | 8 / 3 | 6 / 2 | at the fast end with 2 periods the tolerance (0.08 mV) was below the state's period-to-period wobble and the settling runs wandered (sf -40 C, fs 125 C) |
| settling of a lock run whose state still moves faster than 0.2 mV per 100 ns | 300 ns | 300 ns | it continues the step's run (no kick); 500 ns while runs restarted from vlp alone, whose kick decayed with about 120 ns (tt 27 C, 250 MHz) |
| maximum time steps per period | 250 | 250 | the figures move by at most 0.16 % against 1000 (above); a run's CPU follows its step count |

CPU time per run (extracted line, one thread, on this machine while other jobs ran): about
1 ms per time step whatever the period: with T/1000 about 0.17 s per simulated ns at 250 MHz
and 0.09 at 100 MHz; with T/250 a quarter of that.

## Independent check (`independent/`)

A fixed ngspice deck, written apart from the deck generator, and its own figures, run at every point the bench ran, in both forms:
`make independent` (part of `make signoff`, so of CI's `make test` too) runs
`benches/independent/check.tcl`, whose count of comparisons that do not agree is row
SO.independent (at most 0), judged by the checker.

- `line8_train.sp`: the ngspice deck (not generated by `bench.tcl`) of the 8-stage line under a
  square-wave train at a fixed control voltage, with its own loads, sources and step (T/400,
  at most 40 ps until T/1000 is more, times 0.987), writing waveforms (`wrdata`) from a period
  before the judged window. Its start: the state node at the value the runner reported settled,
  held there through 10 mS that fades by e every period from the third (negligible against
  the loop's 1 Mohm after 18 periods), then 24 periods before the first judged one. Why the
  fading hold: from an `.ic` alone the line fills with its taps low and the state is pulled
  3 mV down, which 600 ns did not settle (tt 27 C, 250 MHz: falling line delay 4.051 ns after
  100 ns, 4.012 ns after 600 ns, runner 4.013 ns); a hold released at once left the state's
  period average 0.36 mV off, by the phase of its ripple at the release (4.016 ns); the fading
  hold gave 4.0131 ns after 24 periods (exploratory decks on the extracted line of commit
  36e6145, 2026-12-18).
- `analyse.py` (numpy, post-processing only): crossings of vdd/2 interpolated in the
  waveforms, where the runner reads ngspice's `meas` crossings and analyses them in Tcl
  (`edges.tcl`). Per tap the missing pulses and the least and greatest high fraction of the
  judged periods, delays along the chain (in -> tapK and tap(k-1) -> tapK, rising and falling),
  the line delays, the current, the state's average at the window's start and end.
- `run.sh NETLIST CELL OUTDIR POINT VLP_NODE VCTRL PERIOD_NS VLP0 SETTLE JUDGE [SEED]` fills the
  deck's placeholders (model library and section, a `_mm` section with `.option seed` for a
  Monte Carlo sample, temperature, netlist, an instance line by pin name, the node and its
  start, the voltage, the period, the step, the times), runs ngspice under a hang guard, then
  `analyse.py`. A missing model library, garbled or truncated waveforms, an expired hang guard,
  a Monte Carlo point without a seed each fail it (tests bench-5.10 and bench-5.13 to 5.15:
  every refusal before ngspice, ngspice's failures through stand-ins, `analyse.py`'s refusals).
- `compare.tcl` (namespace `::sledtaps::independent`, used by `check.tcl` and
  `tests/bench.test`): which decks run (both range ends and both lock points of every point; at
  every Monte Carlo point the samples that bound a reported figure: the high fraction farthest
  from half, the worst step error, the most missing pulses when any), the comparison lines and
  their tolerances, the report. Kinds: range-end delays (rising, falling and the gated later
  or earlier one), lock delays (rising and falling line delay, in -> tap0: the Verilog model's
  delays), missing pulses (per tap and frequency, and the gated most), high fractions (least
  and greatest per tap and frequency, and the gated farthest from half), currents, and per
  sample its lock (the rising line delay at its lock vctrl), eight steps, least and greatest
  high fraction, missing pulses and the Monte Carlo figure it bounds. Tolerances:
  range-end delays 0.5 %, lock delays and the sample's lock 0.25 %, in -> tap0 15 ps, high
  fractions 0.004 of T, currents 0.5 %, steps 3 ps, counts equal; a comparison that cannot be
  made (a figure or a deck result missing, a deck that failed) counts as not agreeing.
- `check.tcl -bench DIR -netlist F -out DIR ?-jobs J?` writes `comparison.md` (the decks' CPU
  by kind of run, the largest difference per kind and point, every line that does not agree),
  `lines.txt` (every line) and `independent.txt` (the row's figure).

Planted cases (tests bench-6.3 to 6.10, on a copy of the main job's figures in memory): per
kind a figure doubled, rising and falling swapped, least and greatest swapped, a missing pulse
hidden, where the kind has that term (a current has no edge; a count of missing pulses is the
same for both edges; a lock point's delay is no extreme), one item just past its tolerance on
each side while every other passes, and deck results removed or garbled: each fails.

Agreement, short form of the extracted line of commit 36e6145 (32 decks, 2026-12-18, the
exploratory run before this was committed): every line within its tolerance; the largest
differences were the slow range end's falling delay at ss 125 C (0.23 %: there the runner's
state, settled cold in 600 ns, lay 0.5 mV from where the deck settled, and a longer deck moved
nothing), in -> tap0 at 100 MHz (up to 7.5 ps: the runner's maximum step there is 40 ps and it
wrote whole ps then, see 'Edge times'; a deck with a 6 ps step lay between the two), high fractions within 0.0011 of
T, currents within 0.1 %, Monte Carlo steps within 1.6 ps. The full form's table and times:
`views/line8/sledtaps_line8_independent.md` (written by `make publish`).

## Bounding points

The 15 points of the full form cover the grid the former pre-layout corner sweep ran
(tt/ss/ff x -40/27/125 C) and sf/fs besides; the sweep script was retired with this change
(its last report, `reports/prelayout_corners.md`, names the commit it ran at). The short
form's points are the specification's `short_points` and `mc_short_points`: typical and, for
every row recorded as met, the point that bounded it on each side in the last full run, as
`tclsh spec/bound_points.tcl` finds them in that run's committed verdict
(`views/line8/check.txt`); test spec-bounds-1.0 fails when one of them is missing from the
short form.

## Not done here

Supply variation, noise and jitter, a closed loop (the lock point is a searched control
voltage, not a locked loop), sizes other than 8 in the runner's sign-off.
The independent deck takes its control voltages and its start (the duty loop's state) from
the runner's figures: it checks what the runner reports at those points, not where the runner
put them, and a state the runner reported settled that was not is seen only as far as the
deck's own 24 periods move it (the slow range end at ss 125 C above: 0.5 mV). It is written
for N = 8 only.
