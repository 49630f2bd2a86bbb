# Where CI's time goes, and the cheaper benches

What CI (`bash .ci/run`, which runs `make test`: the main job's short form, then every test,
then the unmet list) spends its time on, measured before and after the bench changes of this
report, and the full form's figures before and after those changes.

Both reports below are made by one command each from a CI run's output:

    tclsh benches/reports/time_report.tcl -runs build/line8/bench/runs.txt -log CI_LOG -title TITLE

(`runs.txt` is written by the bench runner, one line per ngspice run; CI_LOG is the output of
`.ci/run`, whose Makefile and `tests/all.tcl` print the stage and test-file times). The full
form's figures are compared by

    tclsh benches/reports/compare_figures.tcl BEFORE/check.txt AFTER/check.txt

## How the runs were made

All on this machine (8 cores), fresh clones, `CI=true`, empty HOME (`.ci/run` makes one),
`.ci/run` pinned to 2 cores with `taskset`, each line of its output stamped with the time. The
other cores were busy with other runs of this work all along (full-form runs, scratch benches,
independent decks), as on the review run that the issue measured: times on an idle machine are
shorter, by about a quarter judging from the CPU seconds of the same runs.

- Before: commit 38c8b69 (the benches of 3abe8e7 with the run log added; same figures),
  `taskset -c 0,1`, 2026-12-18 07:40 to 08:36 UTC.
- After: commit c223bf8 (the benches of this change with the views and hints of its full run),
  `taskset -c 2,3`, 2026-12-18 08:40 to 08:58 UTC.

## Before: commit 38c8b69

| stage | wall (s) |
|---|---|
| .ci/run in all | 3349 |
| main job, short form (make signoff FORM=short: build, sign-off, bench, checker, views) | 1710 |
| of which the bench runner (ngspice CPU 3210 s) | 1698 |
| tests (tclsh tests/all.tcl) | 1639 |
| - bench.test | 1399 |
| - compiler.test | 26 |
| - conductors.test | 49 |
| - delivered.test | 62 |
| - signoff.test | 99 |
| - spec.test | 5 |

Bench runs by point and kind (ngspice CPU seconds, one thread each; simulated ns is the sum of the runs' tstop; 'repeats' are settling runs after a train's first):

| point | kind | runs | repeats | simulated ns | CPU s |
|---|---|---|---|---|---|
| tt_27 | slow end | 1 | 0 | 761 | 18 |
| fs_125 | slow end | 3 | 2 | 2283 | 48 |
| sf_-40 | slow end | 2 | 1 | 2122 | 44 |
| tt_27 | fast end | 6 | 5 | 582 | 105 |
| sf_-40 | fast end | 7 | 6 | 679 | 120 |
| fs_125 | fast end | 2 | 1 | 194 | 34 |
| fs_125 | lock100 step | 14 | 11 | 4944 | 394 |
| fs_125 | lock250 step | 13 | 9 | 2139 | 415 |
| tt_27 | lock100 step | 3 | 0 | 1138 | 84 |
| tt_27 | lock250 step | 10 | 6 | 1710 | 336 |
| sf_-40 | lock100 step | 3 | 0 | 1138 | 90 |
| sf_-40 | lock250 step | 8 | 4 | 1424 | 288 |
| tt_27 | lock100 long | 1 | 0 | 546 | 39 |
| sf_mm_-40 | mc100 step | 20 | 0 | 6920 | 596 |
| sf_mm_-40 | mc100 long | 2 | 0 | 1092 | 92 |
| sf_-40 | lock250 long | 1 | 0 | 523 | 108 |
| tt_27 | lock250 long | 1 | 0 | 523 | 117 |
| fs_125 | lock100 long | 2 | 1 | 1092 | 80 |
| fs_125 | lock250 long | 2 | 1 | 1046 | 201 |

By point:

| point | runs | simulated ns | CPU s |
|---|---|---|---|
| tt_27 | 22 | 5260 | 698 |
| fs_125 | 36 | 11698 | 1173 |
| sf_-40 | 21 | 5886 | 651 |
| sf_mm_-40 | 22 | 8012 | 688 |

By kind:

| kind | runs | repeats | simulated ns | CPU s |
|---|---|---|---|---|
| slow end | 6 | 3 | 5166 | 110 |
| fast end | 15 | 12 | 1455 | 259 |
| lock100 step | 20 | 11 | 7220 | 567 |
| lock250 step | 31 | 19 | 5273 | 1040 |
| lock100 long | 3 | 1 | 1638 | 120 |
| mc100 step | 20 | 0 | 6920 | 596 |
| mc100 long | 2 | 0 | 1092 | 92 |
| lock250 long | 4 | 1 | 2092 | 426 |
| all | 101 | | 30856 | 3209 |

The bench runner took 1698 s of wall time and 3210 s of ngspice CPU for 3 points and 8 Monte
Carlo samples; `tests/bench.test` took 1399 s, nearly all of it the three independent decks
(1500 ns from vdd/2 with a 2 ps step, side by side on 2 cores). Where the bench's CPU went:
lock searches at 250 MHz (1466 s, of which 426 s in 500 ns 'long' runs that settle the duty
loop's state), at 100 MHz (687 s), the fast range end creeping to its end-of-range state (259 s,
12 repeats of 15 runs), the Monte Carlo samples (688 s).

## What changed

1. Runs continue each other. Every train run ends at a whole number of periods and saves every
   node's voltage (`wrnodev`); the next run of a chain (a settling repeat, the next lock step,
   the fast end after the slow end, a lock search after its range end, a Monte Carlo sample
   after its nominal lock) starts from all of them (`benches/line_deck.tcl`, `state_ic`),
   instead of from the duty loop's state node alone with every other node at the operating
   point. That start gave each run a kick of about 5 mV that relaxed with about 120 ns, which
   the 500 ns 'long' runs were there to let decay; a continued run gives the edges of one
   unbroken run (a 28 ns run and its continuation against one 56 ns run: line delays within
   0.05 ps, the state node within 1 uV, test bench-9.5). The long run now continues its step
   for 300 ns instead of restarting for 500 ns.
2. Start hints. The last full run's informative figures (`views/line8/sledtaps_line8_extra.txt`,
   written by `make publish`) give each point's settled state at the top of the control range
   and, per frequency, the lock vctrl, the settled state and the slope d(1/d)/dvctrl near the
   lock point: the fast end and the lock search start there, so a lock search usually needs one
   step. A Monte Carlo sample's second step is a Newton step with the nominal search's slope.
   Hints choose where runs start, never what counts as settled or locked.
3. A coarser maximum step where the figures do not feel it: T/250 instead of T/1000 (a run's
   CPU follows its count of time steps, about 1 ms each), except at the slow range end, which
   keeps T/1000: there T/250 (160 ps to 1.3 ns at trains of 40 to 320 ns) made the high
   fractions wobble by more than the settling rule's 0.004 of T and two cold points never
   settled (tt -40 C, fs -40 C, in a first full run of commit 2101e78).
4. The independent deck starts at the runner's settled state and settles 600 ns with a step of
   T/800 (it started at vdd/2 and settled 1500 ns with 2 ps): about 100 s of CPU at 250 MHz and
   50 s at 100 MHz instead of about 540 s. At tt 27 C it agreed with the runner within 0.02 % in
   the lock delays and current.
5. The short form judges every met row at the point that bounded it in the last full run
   (`spec/bound_points.tcl` on `views/line8/check.txt`; test spec-bounds-1.0): tt 27, fs 125,
   sf 27, ss 125, sf 125 and ff 125 C, sf -40 C (the Monte Carlo's nominal point), and 8 samples
   at each of sf_mm -40 C and fs_mm 125 C (before: tt 27, fs 125 and sf -40 C, 8 samples at
   sf_mm -40 C).
6. `benches/bench.tcl` is split along its jobs (deck writing, the ngspice runner, result
   reading, the scheduler, the line in a deck, edge analysis, one train run, settling, the lock
   search); every proc and variable was unchanged by the split (compared by dumping both
   interpreters' procs, arguments, defaults, bodies and variables).

## After: commit c223bf8

| stage | wall (s) |
|---|---|
| .ci/run in all | 1087 |
| main job, short form (make signoff FORM=short: build, sign-off, bench, checker, views) | 556 |
| of which the bench runner (ngspice CPU 1077 s) | 545 |
| tests (tclsh tests/all.tcl) | 531 |
| - bench.test | 280 |
| - compiler.test | 26 |
| - conductors.test | 52 |
| - delivered.test | 66 |
| - signoff.test | 102 |
| - spec.test | 5 |

Bench runs by point and kind (ngspice CPU seconds, one thread each; simulated ns is the sum of the runs' tstop; 'repeats' are settling runs after a train's first):

| point | kind | runs | repeats | simulated ns | CPU s |
|---|---|---|---|---|---|
| fs_125 | slow end | 4 | 3 | 3200 | 65 |
| tt_27 | slow end | 1 | 0 | 800 | 18 |
| ss_125 | slow end | 1 | 0 | 800 | 18 |
| sf_27 | slow end | 1 | 0 | 800 | 18 |
| sf_125 | slow end | 1 | 0 | 800 | 18 |
| ff_125 | slow end | 1 | 0 | 800 | 18 |
| sf_-40 | slow end | 2 | 1 | 2200 | 41 |
| tt_27 | fast end | 1 | 0 | 100 | 6 |
| ss_125 | fast end | 2 | 1 | 200 | 15 |
| sf_27 | fast end | 1 | 0 | 100 | 6 |
| sf_125 | fast end | 1 | 0 | 100 | 6 |
| ff_125 | fast end | 1 | 0 | 100 | 10 |
| tt_27 | lock250 step | 2 | 1 | 288 | 15 |
| tt_27 | lock100 step | 1 | 0 | 350 | 12 |
| sf_27 | lock250 step | 1 | 0 | 144 | 7 |
| sf_27 | lock100 step | 1 | 0 | 350 | 7 |
| sf_125 | lock250 step | 2 | 1 | 288 | 15 |
| sf_125 | lock100 step | 1 | 0 | 350 | 7 |
| ff_125 | lock250 step | 2 | 1 | 288 | 15 |
| ff_125 | lock100 step | 1 | 0 | 350 | 7 |
| sf_-40 | fast end | 1 | 0 | 100 | 6 |
| ss_125 | lock250 step | 1 | 0 | 144 | 7 |
| ss_125 | lock100 step | 2 | 1 | 700 | 15 |
| tt_27 | lock100 long | 1 | 0 | 350 | 7 |
| sf_27 | lock100 long | 1 | 0 | 350 | 7 |
| sf_27 | lock250 long | 1 | 0 | 324 | 17 |
| sf_125 | lock100 long | 1 | 0 | 350 | 8 |
| ff_125 | lock100 long | 1 | 0 | 350 | 8 |
| sf_-40 | lock250 step | 1 | 0 | 144 | 8 |
| sf_-40 | lock100 step | 1 | 0 | 350 | 8 |
| fs_125 | fast end | 2 | 1 | 200 | 11 |
| tt_27 | lock250 long | 1 | 0 | 324 | 18 |
| ss_125 | lock250 long | 2 | 1 | 648 | 35 |
| sf_125 | lock250 long | 1 | 0 | 324 | 18 |
| ff_125 | lock250 long | 1 | 0 | 324 | 17 |
| sf_-40 | lock100 long | 1 | 0 | 350 | 7 |
| sf_-40 | lock250 long | 1 | 0 | 324 | 17 |
| sf_mm_-40 | mc100 step | 20 | 0 | 7000 | 160 |
| fs_125 | lock250 step | 1 | 0 | 144 | 8 |
| fs_125 | lock100 step | 2 | 1 | 700 | 15 |
| fs_125 | lock250 long | 2 | 1 | 648 | 34 |
| fs_125 | lock100 long | 3 | 2 | 1050 | 23 |
| fs_mm_125 | mc250 step | 22 | 4 | 3168 | 177 |
| fs_mm_125 | mc250 long | 7 | 1 | 2268 | 124 |

By point:

| point | runs | simulated ns | CPU s |
|---|---|---|---|
| fs_125 | 14 | 5942 | 155 |
| tt_27 | 7 | 2212 | 75 |
| ss_125 | 8 | 2492 | 90 |
| sf_27 | 6 | 2068 | 63 |
| sf_125 | 7 | 2212 | 71 |
| ff_125 | 7 | 2212 | 75 |
| sf_-40 | 7 | 3468 | 86 |
| sf_mm_-40 | 20 | 7000 | 160 |
| fs_mm_125 | 29 | 5436 | 301 |

By kind:

| kind | runs | repeats | simulated ns | CPU s |
|---|---|---|---|---|
| slow end | 11 | 4 | 9400 | 196 |
| fast end | 9 | 2 | 900 | 58 |
| lock250 step | 10 | 3 | 1440 | 75 |
| lock100 step | 9 | 2 | 3150 | 72 |
| lock100 long | 8 | 2 | 2800 | 60 |
| lock250 long | 9 | 2 | 2916 | 156 |
| mc100 step | 20 | 0 | 7000 | 160 |
| mc250 step | 22 | 4 | 3168 | 177 |
| mc250 long | 7 | 1 | 2268 | 124 |
| all | 105 | | 33042 | 1077 |

## The full form: time

| run | bench wall | ngspice CPU | points / Monte Carlo | hints |
|---|---|---|---|---|
| before: `make publish JOBS=6`, commit cc15c5f, 6 cores (README of 3abe8e7) | 5368 s | 31160 s | 15 / 2 x 40 | none |
| first run of the new benches: `make publish JOBS=6`, commit 2101e78, `taskset -c 2-7` | 940 s | 5158 s | 13 of 15 (tt -40 and fs -40 C failed at the slow end, T/250 there) / 2 x 40 | none |
| after: `make publish JOBS=6`, commit 523b174, `taskset -c 2-7` | 729 s | 4046 s | 15 / 2 x 40 | the first run's, 13 points |

The main job's full form ran in about 15 minutes on 6 cores (target: 45 minutes on 8); its
bench CPU by kind (runs, settling repeats, CPU s): slow end 31, 10, 538; fast end 24, 9, 161;
lock steps and long runs at 250 MHz 47, 15, 631 and at 100 MHz 34, 7, 315; Monte Carlo at
100 MHz 97, 0, 803; at 250 MHz 143, 39, 1693.

## Figures before and after

`compare_figures.tcl` of the checker's verdict of the full run of commit cc15c5f (the views of
3abe8e7) against that of commit 523b174 (the views of this change): 328 of 328 within the stated
tolerances, which are far below each row's margin:

| figure kind (rows) | tolerance | row's margin in the before run | largest difference |
|---|---|---|---|
| range-end delays (D.delay_fast_end, D.delay_slow_end) | 1 % | 17 %, 80 % | -0.70 % (fast end, ff 27 C: 2.49559 to 2.4782 ns); slow end 0.034 % |
| high fraction (D.tap_high_time, D.mc_tap_high_time) | 0.01 of T | 0.16, 0.18 of T | -0.0056 (tap 8, fs 125 C: 0.5855 to 0.5799); Monte Carlo -0.002 |
| current (D.line_current) | 0.5 % | 17 % | 0.019 % |
| counts (pulses, samples), area, sign-off | equal | | equal |

The two largest differences are where the old runs stood short of the settled state:

- The fast end (vctrl 1.5 V) is the duty loop at the end of its range, where its state creeps on
  with the filter's own 1 us and a train counts as settled when two runs agree. The new figures
  are lower by 0 to 0.7 % and nearer the settled value: at tt 27 C, continuing the fast end's
  saved state of the first full run of the new benches (commit 2101e78, 2.7499 ns) for 2.6 us
  more (six 436 ns runs, T/250, 2026-12-18) the falling line delay went to 2.7444 ns (state
  node 1.041 to 1.054 V) and stood there; the old figure was 2.7610 ns, the new 2.7471 ns.
- fs 125 C at 100 MHz is the loop near the end of its range too. The old runner's falling lock
  delay was 10.729 ns against the independent deck's 10.689 ns after 1500 ns of settling from
  vdd/2 (README of 3abe8e7); the new runner gives 10.685 ns, and at 250 MHz 4.1688 ns, where the
  deck settled 3 us gave 4.1688 ns and the old runner 4.1760 ns. Tap 8's greatest high fraction
  there moved with it, 0.5855 to 0.5799.

## After: the independent deck at every point of the full form

(Superseded by the next issue's check, below: that script and its deck are gone.)
`tclsh benches/reports/independent_points.tcl` on the bench folder and netlist of the full run
of commit 523b174, 4 decks side by side (`taskset -c 4-7`, 2026-12-18): 30 decks (15 points,
250 and 100 MHz), each at the runner's lock vctrl and settled state, 600 ns of settling, T/800.
29 of 30 agree within 0.2 % in both line delays, within 1 % in the current and within the
high-fraction band. The one that does not: fs 125 C at 100 MHz, falling delay 10.6786 ns
(runner) against 10.7041 ns (deck), 0.24 %; rising 10.0020 / 9.9974 ns, current 92.0 / 92.0 uA,
tap 8 0.5799 / 0.5829. There the duty loop works near the end of its range and relaxes with
its filter's 1 us: the deck's own start (its other nodes from the operating point, the kick)
has not decayed in 600 ns. The old deck, from vdd/2 for 1500 ns, gave 10.689 ns there. CI
compares fs 125 C at 250 MHz (4.1690 / 4.1704 ns, 0.03 %), not at 100 MHz; the deck's settling
at the loop's range end is left for the next issue, which puts every gated figure against the
deck.

## What was tried and left

- T/500 as the maximum step: at tt 27 C half the saving of T/250, with differences from T/1000
  about a quarter of T/250's; T/250's (at most 0.16 % in a delay, 0.0002 in a high fraction,
  from the same hints, 2026-12-18) were taken as small enough.
- The Monte Carlo at 250 MHz is now the largest item of the full form (1693 s of 4046 s): each
  sample's mismatch moves the duty loop's state, and most samples need a long run. Not cut here.
- The independent deck still starts its other nodes from the operating point (the kick), and
  it takes the runner's settled state as its start; whether that is independent enough, and
  every gated figure against it, is the next issue's.

## Issue "Every gated figure of the line against an independent simulation": the decks' cost

The independent check now runs in the main job of both forms (`make independent`, after the
bench): the independent deck at both range ends and both lock points of every point the bench
ran and at the Monte Carlo samples that bound its figures (`benches/README.md`, 'Independent
check'). Each deck: 24 periods of settling (a hold on the duty loop's state fading over 18
of them), then the judged periods of the form, maximum step T/400 (at most 40 ps until T/1000
is more), about 12 to 35 s of ngspice CPU. The three decks that `tests/bench.test` ran itself
(T/800, 600 ns of settling; the file took 280 s at c223bf8, 184 s below) are gone; the tests
read the main job's comparison instead.

CI at commit 9ccfc21 (`taskset -c 0,1`, 2026-12-18 11:19 to 11:45 UTC, while the full form ran
on the other 6 cores: its bench took 1428 s of ngspice CPU for the same form against 1077 s
at c223bf8, a third more):

| stage | wall (s) |
|---|---|
| .ci/run in all | 1563 |
| main job, short form (make signoff FORM=short: build, sign-off, bench, checker, views) | 1110 |
| of which the bench runner (ngspice CPU 1428 s) | 723 |
| of which the independent decks (32 decks; their CPU by kind in build/line8/independent/comparison.md) | 340 |
| tests (tclsh tests/all.tcl) | 453 |
| - bench.test | 184 |
| - compiler.test | 26 |
| - conductors.test | 52 |
| - delivered.test | 70 |
| - signoff.test | 116 |
| - spec.test | 6 |

The independent decks of that run (from its `build/line8/independent/comparison.md`):

| deck runs | count | ngspice CPU s |
|---|---|---|
| fast range end | 7 | 124 |
| slow range end | 7 | 226 |
| lock 250 MHz | 7 | 123 |
| lock 100 MHz | 7 | 120 |
| Monte Carlo sample, 100 MHz | 2 | 33 |
| Monte Carlo sample, 250 MHz | 2 | 34 |
| all | 32 | 660 |

The bench's runs of that CI run, By kind:

| kind | runs | repeats | simulated ns | CPU s |
|---|---|---|---|---|
| slow end | 11 | 4 | 9400 | 243 |
| fast end | 9 | 2 | 900 | 89 |
| lock250 step | 10 | 3 | 1440 | 105 |
| lock100 step | 9 | 2 | 3150 | 97 |
| lock100 long | 8 | 2 | 2800 | 84 |
| lock250 long | 9 | 2 | 2916 | 213 |
| mc100 step | 20 | 0 | 7000 | 250 |
| mc250 step | 22 | 4 | 3168 | 213 |
| mc250 long | 7 | 1 | 2268 | 135 |
| all | 105 | | 33042 | 1428 |


The full form, `make publish JOBS=6` at commit 9ccfc21 (`taskset -c 2-7`, while that CI run
took the other 2 cores): bench 890 s wall, 5051 s CPU; independent check 64 decks in 253 s
wall, 1413 s CPU (slow ends 489, fast ends 290, lock 250 MHz 290, lock 100 MHz 274, four Monte
Carlo samples 71); 1387 of 1387 comparison lines agree (`views/line8/sledtaps_line8_independent.md`).

Left: the slow range end's decks are the dearest (about 32 s each: 29 periods of 40 ns at a
40 ps step); a hold that fades in fewer periods would cut them, untried here.

## Issue "Review findings on the signed-off line": the added tests' cost

The review added tests of gate terms and extremes (mostly pure Tcl on small inputs; a few
Magic, netgen and KLayout runs on copies of the built line: the moved `vlp` label and the
swapped ring implant on GDS copies, the guard and PEX steps against a schematic with one nfet
more or fewer, netgen on small netlists, four KLayout runs of synthetic guard cases, one more
build of the 8-stage line to compare GDS bytes), and the bench now measures each judged edge a
second time for its picoseconds (`benches/README.md`, 'Edge times').

CI at commit fa7d293 (`bash .ci/run` on a fresh clone, `CI=true`, empty HOME, `taskset -c 0,1`,
2026-12-18 13:35 to 13:58 UTC, while the full form ran on the other 6 cores): 1377 s, status 0,
1880 passed, 0 failed; the unmet list 34 entries (the cells, digital models and views of
`spec/deliverables.tcl` added).

| stage | wall (s) |
|---|---|
| .ci/run in all | 1377 |
| main job, short form (make signoff FORM=short: build, sign-off, bench, checker, views) | 901 |
| of which the bench runner (ngspice CPU 1228 s, 102 runs) | 622 |
| of which the independent decks (32 decks) | 267 |
| tests (tclsh tests/all.tcl) | 476 |
| - bench.test | 196 |
| - compiler.test | 27 |
| - conductors.test | 58 |
| - delivered.test | 72 |
| - signoff.test | 119 |
| - spec.test | 5 |

Against the 9ccfc21 run above (1563 s), the tests took 23 s more (476 s against 453 s) and the
main job 209 s less: the bench's CPU fell from 1428 s to 1228 s for nearly the same runs (102
against 105), which is the load of the other runs on this machine more than any change here
(the edge refinement adds a `meas` per judged edge; single-deck timings taken when it was written put it
within a few per cent).

The full form, `make publish JOBS=6` at commit fa7d293 (`taskset -c 2-7`, beside that CI run):
bench 778.5 s wall, 4458.6 s of ngspice CPU; independent check 64 decks in 194 s wall, 1087 s
of ngspice CPU; 1387 of 1387 comparison lines agree; the checker passed 329 of 329 figures;
`benches/reports/compare_figures.tcl` against the 9ccfc21 verdict: 329 of 329 within the
tolerances above, the largest 0.105 % (D.delay_fast_end, ff 27 C).
