# sled-taps benches

ngspice benches of the delay line with its duty-cycle loop, written as ngspice decks and
control scripts from Tcl (`bench.tcl`, namespace `::sledtaps::bench`, which sources
`campaign.tcl`, the points and the figures files, and `mc.tcl`, the Monte Carlo reductions), a
runner over the specification's points and Monte Carlo (`run.tcl`) and a hand-written
independent check (`independent/`). Models: the kit's combined library under `$PDK_ROOT`
(sky130A), sections tt/ss/ff/sf/fs and, for the Monte Carlo, their `_mm` sections; ngspice one
thread per run.

## Running

    tclsh benches/run.tcl -netlist F -cell sledtaps_line8 -size 8 -out DIR ?-jobs J? ?-short?
                          ?-points LIST? ?-mc_points LIST|none? ?-mc_samples K? ?-mc_first_seed S? ?-kit NAME?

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

Output (the three files are deleted before anything runs): `DIR/figures.txt`, head `# run:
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
most missing pulses of any tap, search runs, and the N rising steps tap(k-1) -> tapK (ps) of
the lock run.

Exit status: 0 when every run worked and the written figures file holds every figure of the
form (checked by re-reading the file, `# form:` line included); 1 otherwise; 2 on a usage error.

## The duty loop's state

The line's duty-cycle loop low-pass filters a copy of the last tap into one node, `vlp`
(time constant about 1 us); that voltage is the loop's state. `vlp_node` finds it in the
netlist: in the line's subcircuit and, recursively, in every subcircuit it instances that the
netlist defines, every net whose name ends in `vlp` and is not a pin of the subcircuit it
appears in. The compiler's schematic netlist gives `xdut.xduty.vlp`; a flattened extracted
netlist gives `xdut.<its net ending in vlp>`. None, or more than one, is an error naming them.
Every deck sets it with `.ic v(<node>)=<V>` and `.options noopiter`: with an `.ic` alone,
ngspice's first Newton iteration of the operating point ran off to a spurious solution (the
node between the duty cell's two series xhigh_po resistors at -1.3e15 V, where the body
resistance, which grows with the voltage across it, lets a floating node solve the equations;
tt 27 C, 2026-12-17); starting from gmin stepping found the right one.

## The bench (`bench.tcl`)

Shared conditions: vdd 1.8 V (the specification's); each tap loaded by one inverter of the
buffer leaf's devices (read from the buffer's leaf schematic), supplied by a separate source
so that the current measured is the line's; edges judged at vdd/2; `in` driven by an ideal
source (the line's conditioning pair shapes tap0).

- `train_once`: one run. The state starts at the given vlp; a 50 % square wave of period T on
  `in` from 1 ns at fixed vctrl; S settle periods, M judged periods, then a tail for the judged
  pulses to reach tapN. Edge times come from one `meas ... when` per crossing of `in` and every
  tap. Measured: per tap the missing pulses (input edges less tap edges in an M-period window
  placed by the tap's phase; more edges than the input is an error) and the high fraction of
  each judged period; delays along the chain (for each judged input edge, the first tap0 edge
  after it, the first tap1 edge after that, ... to tapN; averaged): in -> tapK rising and
  falling, the rising and falling line delays tap0 -> tapN and the rising steps tap(k-1) ->
  tapK. The delays stand only when every step is below T/2 (a lost pulse makes a step of a
  period); a pulse lost while the run settled does not disturb them. Also the line's average
  vdd current over the judged periods and vlp averaged over the first and the last judged
  period (`drift` = their difference) and over the run's last period (`vlp_final`). Maximum
  step T/1000 x 0.9731 (see below).
- `settled_train` (`settle_loop`): runs are repeated until the run is settled (next
  section), at most 10 runs (`settle_repeats`), else an error. Only vlp is set at a run's start; the loop's faster
  states (the pfet bias above all) start from the operating point and can ring for a few
  hundred ns: a repeat after a run whose high fractions still rang settles twice as long (up
  to 8 times). A repeat starts from where the run before ended; after two runs that drifted the
  same way and slowly (the second by more than half the first), at the secant estimate of where
  the drift is zero (at most 3 times the last run's own move beyond its end), since the state
  can relax with a time constant near the 1 us low-pass one (at the top of the control range);
  where the loop rings the runs simply continue. A run that lost a pulse is returned unsettled
  (a lock step takes it as slower than T). Each settled train returns its final state: the
  next run at that point starts there (warm start).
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
  bottom of the control range there (a note for the start control of the loop issue); then the fast end at
  vctrl_max with a 250 MHz (4 ns) train from the slow end's state. Both settled, both need
  their rising and falling line delays. Figures: the fast end the later of rise and fall
  (D.delay_fast_end), the slow end the earlier (D.delay_slow_end).
- `lock_search`: the vctrl at which the rising line delay (the edge the phase detector
  compares) equals T, by regula falsi (Illinois rule) on 1/d - 1/T between the two range ends
  (their rising delays must bracket T, else an error: no lock point in the range); each step
  a settled train at that frequency, started from the state the previous step ended at (the
  first step from the range end nearer in period, with 400 ns of settling); a step that lost
  a pulse counts as slower than T. It stops at the first settled run within 0.2 % of T and
  fails after 10 steps. That run's figures are the frequency's: missing pulses, high
  fractions, current (no separate pulse-train run).
- Monte Carlo sample (`campaign.tcl`, `SampleTask`): the point's `_mm` section with
  `.option seed=<seed>` in the deck (the notes' seeded Monte Carlo; no `setseed`), a lock
  search at the point's frequency started at the nominal point's lock vctrl and settled state,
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
3; the Tcl side refuses a result file lacking a key; every run is checked for its exit status,
the hang guard (`timeout 900`; its expiry is a failure), and 'Timestep too small',
'singular', aborted or unparsed circuits, unknown subcircuits and missing include files in
its output. A missing tool, model library (e.g. the made-up kit `nokit`), netlist, pin, state
node or figure is an error, never a zero. Every run is bounded by its tstop and maximum step.
The maximum step written is the nominal one times 0.9731: a pulse-train run with a 4 ps step
and an input edge at 33 ns aborted with 'Timestep too small', with 3.9 ps it ran.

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

The lock run is settled tighter. Each run starts from an .ic on vlp alone, and the other nodes
start from the operating point, so every run begins with the same kick to vlp (about 5 mV down
at tt 27 C, 250 MHz) and then relaxes with about 120 ns. Runs of one length from there reach a
fixed point of their own, short of where a long run settles, and two such runs agree with each
other. At tt 27 C, 250 MHz (short form, commit d30d06a) the search's lock run ended at vlp
0.9033 V, settled by agreement while still moving 3 mV per 100 ns; one 1000 ns run from the same
state (an exploratory deck, 2026-12-18) went to 0.9065 V, and the falling line delay from
4.06 ns to 4.012 ns, tap 8's high fraction from 0.515 to 0.500, the values of the independent
deck (4.0125 ns, 0.5003). So a lock run whose vlp still moves faster than 0.2 mV per 100 ns
(`lock_rate`) is run again at its vctrl for 500 ns (`lock_settle_ns`), settled by that rate
or by two such long runs that agree (`lock_search -lock_rate`): in a 500 ns run the kick has
decayed (four times its 120 ns), so two that agree stand where the state settles, as where the
loop is at the end of its range (fs 125 C at 100 MHz, vlp 1.046 V, moving 0.28 mV over two
periods in 500 ns runs). The range ends keep the looser rule.

| length | full | short | why |
|---|---|---|---|
| settling of a point's first run (slow end, vctrl_min, from vdd/2) | 600 ns | 600 ns | from vdd/2 at 0.7 V, tt 27 C, the state rang (period about 300 ns) and stayed within 1 mV from about 600 ns on |
| settling at the fast end (vctrl_max, from the slow end's state) | 16 periods | 16 | the state relaxes slowly there (about 5 mV per 80 ns at tt 27 C); the secant step takes it the rest of the way |
| settling of a lock search's first run | 400 ns | 400 ns | its state comes from a range end at another vctrl |
| settling of later runs, 250 / 100 MHz | 120 / 300 ns | 120 / 300 ns | at 250 MHz, 1.05 V the state stayed within 1 mV from 60 ns on; at 100 MHz, 0.8 V the bias rang after 120 ns, not after 400 ns |
| judged periods at 250 / 100 MHz | 8 / 5 | 4 / 3 | |
| judged periods at the fast / slow range end | 8 / 3 | 6 / 2 | at the fast end with 2 periods the tolerance (0.08 mV) was below the state's period-to-period wobble and the settling runs wandered (sf -40 C, fs 125 C) |
| settling of a lock run whose state still moves faster than 0.2 mV per 100 ns | 500 ns | 500 ns | the kick each run starts with decays with about 120 ns (tt 27 C, 250 MHz) |

CPU time per run (schematic line, tt 27 C, one thread, on this machine while other jobs ran):
about 0.7 to 0.8 s per simulated period at 250 MHz, 100 MHz and 25 MHz alike (0.17, 0.08 and
0.02 s per ns): the time points follow the edges.

## Independent check (`independent/`)

`line8_settled.sp` is a hand-written ngspice deck (not generated by `bench.tcl`) for the
8-stage line at a given point, control voltage and period, with its own loads, sources, steps
(2 ps) and measurements, and its own settling: the state starts at vdd/2 and 1500 ns pass
before anything is measured (700 ns until commit d30d06a: at fs 125 C, 250 MHz the state was
then still 3.5 mV short of where a 3 us run settles, and the falling delay 0.44 % long); then the state's average over one period at the start and 8 periods
later (run.sh refuses a change of more than 1 mV), the rising and falling line delays tap0 ->
tap8 (each over 3 pulses, by `meas ... td=`), tap8's high time over 4 pulses / T, and the
line's current over 8 periods. `sh benches/independent/run.sh NETLIST CELL OUTDIR POINT
VLP_NODE VCTRL PERIOD_NS` fills its placeholders with sed (model library and section,
temperature, netlist, an instance line built by pin name with awk, the node, the voltage, the
period and the times), runs ngspice and checks the results. The bench tests run it at the
runner's lock vctrl at sf_-40 (100 MHz), fs_125 (250 MHz) and tt_27 (250 MHz) on the
schematic line and at tt_27 on the extracted one, and compare within 1 % (delays, current)
and 0.012 of T beyond the runner's own spread (high fraction: the settling criterion bounds
it to about 1.1 % of T).

## Bounding points

The 15 points of the full form cover the grid the former pre-layout corner sweep ran
(tt/ss/ff x -40/27/125 C) and sf/fs besides; the sweep script was retired with this change
(its last report, `reports/prelayout_corners.md`, names the commit it ran at). The short
form's points are the specification's `short_points`, to be replaced by the points that bound
each row in a full run on the extracted line.

## Not done here

Supply variation, noise and jitter, a closed loop (the lock point is a searched control
voltage, not a locked loop), sizes other than 8 in the runner's sign-off.
