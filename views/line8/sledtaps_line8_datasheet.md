# sledtaps_line8 datasheet

8-stage current-starved delay line of sled-taps: 8 equally spaced phases of the input,
for a delay-locked loop that sets vctrl so that tap0 -> tap8 spans one period.

Figures measured by the benches of sled-taps (ngspice, kit sky130A combined models), run:

    tclsh benches/run.tcl -netlist {build/line8/signoff/sledtaps_line8_pex.spice} -out {build/line8/bench} -cell sledtaps_line8 -size 8 -jobs 4 -corners {tt_27 ss_125 ff_125 ff_-40}; netlist build/line8/signoff/sledtaps_line8_pex.spice; commit 1a66564; date 2026-12-17T16:47:47Z

Netlist: post-layout, from Magic's extraction of a flattened copy of the delivered GDS
with capacitance only (C-only, no resistance extraction), as the sign-off flow runs it.
Layout measured (the figures file's build line): gds sha256 69f29dc39ff15bfd186e3038eda0a1450f2011c1178b1497aa150c7e02f3eff8 sledtaps_line8.gds.

## Pins

| pin | direction | what it is |
|---|---|---|
| in | input | reference clock; the input-conditioning pair (starved stage + buffer) makes tap0 from it |
| tap0 | output | phase 0: the input after the conditioning pair; line delays count from it |
| tap1 | output | phase 1: tap0 delayed by 1 of the 8 line stages |
| tap2 | output | phase 2: tap0 delayed by 2 of the 8 line stages |
| tap3 | output | phase 3: tap0 delayed by 3 of the 8 line stages |
| tap4 | output | phase 4: tap0 delayed by 4 of the 8 line stages |
| tap5 | output | phase 5: tap0 delayed by 5 of the 8 line stages |
| tap6 | output | phase 6: tap0 delayed by 6 of the 8 line stages |
| tap7 | output | phase 7: tap0 delayed by 7 of the 8 line stages |
| tap8 | output | phase 8: tap0 delayed by 8 of the 8 line stages |
| vctrl | input (analog) | control voltage on the nfet starving gates; higher vctrl, shorter delay; range 0.7 .. 1.5 V |
| vdd | supply | 1.8 V |
| vss | ground | 0 V |

## Operating conditions of the figures

- Supply 1.8 V; sign-off corners (process_temperature in C): tt_27, ss_125, ff_125, ff_-40.
- Each tap loaded by one inverter of the buffer leaf's devices (its supply apart, so the supply current is the line's alone); edges judged at vdd/2.
- Line delay: tap0 -> tap8. At vctrl = 1.5 V the later of the rising and falling delays is given, at 0.7 V the earlier.
- Pulse trains: 50 % square wave at 250 MHz and 100 MHz, vctrl at that frequency's lock point (the later-edge line delay equals one period, within 0.2 %); edges counted and high time per period taken after 2 periods of settling.
- Supply current: average of the line's vdd current at 250 MHz at the lock point.

## Figures of the specification's derived rows

| figure | row | limit | tt_27 | ss_125 | ff_125 | ff_-40 |
|---|---|---|---|---|---|---|
| line_delay_at_vctrl_max_ns | D.delay_fast_end | <= 4.0 ns | 2.9052 | 3.5298 | 2.9152 | 2.4243 |
| line_delay_at_vctrl_min_ns | D.delay_slow_end | >= 10.0 ns | 26.494 | 23.128 | 17.667 | 33.501 |
| line_supply_current_ua | D.line_current | <= 250 uA | 186.02 | 197.25 | 201.59 | 183.47 |

Per tap (missing pulses: the most over 250 and 100 MHz; high fraction: the value farthest from 0.5 over both frequencies and every counted period):

Limits: tap_missing_pulses <= 0 count (row D.tap_pulses); tap_high_fraction 0.25 .. 0.75 T (row D.tap_high_time).

| tap | missing pulses tt_27 | high fraction tt_27 | missing pulses ss_125 | high fraction ss_125 | missing pulses ff_125 | high fraction ff_125 | missing pulses ff_-40 | high fraction ff_-40 |
|---|---|---|---|---|---|---|---|---|
| tap0 | 0 | 0.47899 | 0 | 0.51863 | 0 | 0.50843 | 0 | 0.47513 |
| tap1 | 0 | 0.46511 | 0 | 0.5341 | 0 | 0.48656 | 0 | 0.45299 |
| tap2 | 0 | 0.45154 | 0 | 0.55245 | 0 | 0.51758 | 0 | 0.4287 |
| tap3 | 0 | 0.43782 | 0 | 0.57288 | 0 | 0.52745 | 0 | 0.40416 |
| tap4 | 0 | 0.42487 | 0 | 0.59378 | 0 | 0.5387 | 0 | 0.37961 |
| tap5 | 0 | 0.41167 | 0 | 0.61518 | 0 | 0.54978 | 0 | 0.35638 |
| tap6 | 0 | 0.39789 | 0 | 0.63658 | 0 | 0.56022 | 0 | 0.33339 |
| tap7 | 0 | 0.38364 | 0 | 0.65775 | 0 | 0.57063 | 0 | 0.30957 |
| tap8 | 0 | 0.36892 | 0 | 0.67692 | 0 | 0.5772 | 0 | 0.28488 |

## More figures of the same run (informative)

| figure | unit | tt_27 | ss_125 | ff_125 | ff_-40 |
|---|---|---|---|---|---|
| line_delay_rise_at_vctrl_max_ns  | ns | 2.4925 | 2.8828 | 2.404 | 2.1004 |
| line_delay_fall_at_vctrl_max_ns  | ns | 2.9052 | 3.5298 | 2.9152 | 2.4243 |
| line_delay_rise_at_vctrl_min_ns  | ns | 33.175 | 24.405 | 19.108 | 44.321 |
| line_delay_fall_at_vctrl_min_ns  | ns | 26.494 | 23.128 | 17.667 | 33.501 |
| lock_vctrl_v (f250mhz) | V | 1.08 | 1.2188 | 1.0582 | 1.0374 |
| lock_line_delay_rise_ns (f250mhz) | ns | 3.9996 | 3.4875 | 3.8912 | 3.993 |
| lock_line_delay_fall_ns (f250mhz) | ns | 3.8035 | 3.9982 | 3.9994 | 3.3977 |
| lock_vctrl_v (f100mhz) | V | 0.84065 | 0.82764 | 0.79507 | 0.84324 |
| lock_line_delay_rise_ns (f100mhz) | ns | 10.009 | 10.003 | 10.004 | 10.005 |
| lock_line_delay_fall_ns (f100mhz) | ns | 8.4197 | 9.8102 | 9.4214 | 7.6967 |
| line_supply_current_f100mhz_ua  | uA | 73.09 | 80.386 | 91.711 | 71.039 |
| in -> tap0 rise / fall at the 250 MHz lock point | ns | 0.4873 / 0.46142 | 0.40226 / 0.47382 | 0.45682 / 0.48797 | 0.49593 / 0.41849 |

## Verdict of the specification checker

The checker's output, as it was written:

```
PASS UC3.guard_ring_check - - 0 <=0
PASS SO.drc_magic - - 0 <=0
PASS SO.drc_klayout - - 0 <=0
PASS SO.lvs - - 1 >=1
PASS SO.pex - - 0 <=0
PASS SO.joined - - 0 <=0
PASS D.delay_fast_end - tt_27 2.90522 <=4.0
PASS D.delay_fast_end - ss_125 3.52982 <=4.0
PASS D.delay_fast_end - ff_125 2.91522 <=4.0
PASS D.delay_fast_end - ff_-40 2.42434 <=4.0
PASS D.delay_slow_end - tt_27 26.4939 >=10.0
PASS D.delay_slow_end - ss_125 23.1283 >=10.0
PASS D.delay_slow_end - ff_125 17.6669 >=10.0
PASS D.delay_slow_end - ff_-40 33.5014 >=10.0
PASS D.tap_pulses tap0 tt_27 0 <=0
PASS D.tap_pulses tap0 ss_125 0 <=0
PASS D.tap_pulses tap0 ff_125 0 <=0
PASS D.tap_pulses tap0 ff_-40 0 <=0
PASS D.tap_pulses tap1 tt_27 0 <=0
PASS D.tap_pulses tap1 ss_125 0 <=0
PASS D.tap_pulses tap1 ff_125 0 <=0
PASS D.tap_pulses tap1 ff_-40 0 <=0
PASS D.tap_pulses tap2 tt_27 0 <=0
PASS D.tap_pulses tap2 ss_125 0 <=0
PASS D.tap_pulses tap2 ff_125 0 <=0
PASS D.tap_pulses tap2 ff_-40 0 <=0
PASS D.tap_pulses tap3 tt_27 0 <=0
PASS D.tap_pulses tap3 ss_125 0 <=0
PASS D.tap_pulses tap3 ff_125 0 <=0
PASS D.tap_pulses tap3 ff_-40 0 <=0
PASS D.tap_pulses tap4 tt_27 0 <=0
PASS D.tap_pulses tap4 ss_125 0 <=0
PASS D.tap_pulses tap4 ff_125 0 <=0
PASS D.tap_pulses tap4 ff_-40 0 <=0
PASS D.tap_pulses tap5 tt_27 0 <=0
PASS D.tap_pulses tap5 ss_125 0 <=0
PASS D.tap_pulses tap5 ff_125 0 <=0
PASS D.tap_pulses tap5 ff_-40 0 <=0
PASS D.tap_pulses tap6 tt_27 0 <=0
PASS D.tap_pulses tap6 ss_125 0 <=0
PASS D.tap_pulses tap6 ff_125 0 <=0
PASS D.tap_pulses tap6 ff_-40 0 <=0
PASS D.tap_pulses tap7 tt_27 0 <=0
PASS D.tap_pulses tap7 ss_125 0 <=0
PASS D.tap_pulses tap7 ff_125 0 <=0
PASS D.tap_pulses tap7 ff_-40 0 <=0
PASS D.tap_pulses tap8 tt_27 0 <=0
PASS D.tap_pulses tap8 ss_125 0 <=0
PASS D.tap_pulses tap8 ff_125 0 <=0
PASS D.tap_pulses tap8 ff_-40 0 <=0
PASS D.tap_high_time tap0 tt_27 0.47899 >=0.25,<=0.75
PASS D.tap_high_time tap0 ss_125 0.518625 >=0.25,<=0.75
PASS D.tap_high_time tap0 ff_125 0.508425 >=0.25,<=0.75
PASS D.tap_high_time tap0 ff_-40 0.47513 >=0.25,<=0.75
PASS D.tap_high_time tap1 tt_27 0.46511 >=0.25,<=0.75
PASS D.tap_high_time tap1 ss_125 0.5341 >=0.25,<=0.75
PASS D.tap_high_time tap1 ff_125 0.48656 >=0.25,<=0.75
PASS D.tap_high_time tap1 ff_-40 0.45299 >=0.25,<=0.75
PASS D.tap_high_time tap2 tt_27 0.45154 >=0.25,<=0.75
PASS D.tap_high_time tap2 ss_125 0.55245 >=0.25,<=0.75
PASS D.tap_high_time tap2 ff_125 0.517575 >=0.25,<=0.75
PASS D.tap_high_time tap2 ff_-40 0.4287 >=0.25,<=0.75
PASS D.tap_high_time tap3 tt_27 0.43782 >=0.25,<=0.75
PASS D.tap_high_time tap3 ss_125 0.572875 >=0.25,<=0.75
PASS D.tap_high_time tap3 ff_125 0.52745 >=0.25,<=0.75
PASS D.tap_high_time tap3 ff_-40 0.40416 >=0.25,<=0.75
PASS D.tap_high_time tap4 tt_27 0.42487 >=0.25,<=0.75
PASS D.tap_high_time tap4 ss_125 0.593775 >=0.25,<=0.75
PASS D.tap_high_time tap4 ff_125 0.5387 >=0.25,<=0.75
PASS D.tap_high_time tap4 ff_-40 0.37961 >=0.25,<=0.75
PASS D.tap_high_time tap5 tt_27 0.41167 >=0.25,<=0.75
PASS D.tap_high_time tap5 ss_125 0.615175 >=0.25,<=0.75
PASS D.tap_high_time tap5 ff_125 0.549775 >=0.25,<=0.75
PASS D.tap_high_time tap5 ff_-40 0.35638 >=0.25,<=0.75
PASS D.tap_high_time tap6 tt_27 0.39789 >=0.25,<=0.75
PASS D.tap_high_time tap6 ss_125 0.636575 >=0.25,<=0.75
PASS D.tap_high_time tap6 ff_125 0.560225 >=0.25,<=0.75
PASS D.tap_high_time tap6 ff_-40 0.33339 >=0.25,<=0.75
PASS D.tap_high_time tap7 tt_27 0.38364 >=0.25,<=0.75
PASS D.tap_high_time tap7 ss_125 0.65775 >=0.25,<=0.75
PASS D.tap_high_time tap7 ff_125 0.570625 >=0.25,<=0.75
PASS D.tap_high_time tap7 ff_-40 0.30957 >=0.25,<=0.75
PASS D.tap_high_time tap8 tt_27 0.36892 >=0.25,<=0.75
PASS D.tap_high_time tap8 ss_125 0.676925 >=0.25,<=0.75
PASS D.tap_high_time tap8 ff_125 0.5772 >=0.25,<=0.75
PASS D.tap_high_time tap8 ff_-40 0.28488 >=0.25,<=0.75
PASS D.line_current - tt_27 186.019 <=250
PASS D.line_current - ss_125 197.252 <=250
PASS D.line_current - ff_125 201.594 <=250
PASS D.line_current - ff_-40 183.469 <=250
PASS D.line_area - - 0.001258 <=0.006
NOT BUILT UC1.lock [binding] locks for every reference from 100 MHz to 250 MHz at tt, ss and ff and from -40 to 125 C -- needs PFD, charge pump and loop filter: not built
NOT BUILT UC1.phase_step [binding] after trim, the largest error of any adjacent phase step from T/8 is at most 15 ps at 250 MHz, across 40 fixed-seed Monte Carlo samples -- needs trim loads, trim controller, locked loop and the 40-sample Monte Carlo: not built
NOT BUILT UC1.jitter [binding] accumulated thermal jitter at the last tap is at most 3 ps rms at 250 MHz -- needs trnoise sources sized from .noise and a locked loop: not built
NOT BUILT UC1.current [binding] total supply current is at most 500 uA at 250 MHz at every corner -- total of the DLL: only the line is built (its own budget is row D.line_current)
NOT BUILT UC1.lock_time [binding] lock from reset takes at most 2 us -- needs the closed loop: not built
NOT BUILT UC1.area [binding] the layout covers at most 0.02 mm2 -- area of the whole DLL: only the line is built (its own budget is row D.line_area)
NOT BUILT UC1.acc.starving_nfet [acceptance] a copy with one starving nfet mis-sized must fail the phase-step row -- the phase-step bench is not built
NOT BUILT UC1.acc.pfd_swap [acceptance] a copy with the PFD's up and down outputs swapped must fail the lock row -- the PFD is not built
NOT BUILT UC1.acc.filter_cap_open [acceptance] a copy with the loop-filter capacitor opened in layout must fail LVS -- the loop filter is not built
NOT BUILT UC2.trim_load [binding] each stage carries a 3-bit binary-weighted switched MiM load -- trim load cell not built
NOT BUILT UC2.controller [binding] the controller walks the codes against a phase comparison and stores one code per stage -- trim controller not built
NOT BUILT UC2.phase_step_all [binding] all Monte Carlo samples meet the phase-step row after trim -- needs trim and the Monte Carlo bench: not built
NOT BUILT UC2.acc.trim_reversed [acceptance] a copy with the trim bits in reversed order must fail -- trim not built
NOT BUILT UC2.worst_step_test [acceptance] the test of the worst phase step is run on unequal steps, in both orders -- the phase-step figure is not built
NOT BUILT UC3.n4 [binding] N = 4: compiler output DRC- and LVS-clean, datasheet figures match ngspice -- DRC (Magic and KLayout), LVS, the guard check and the joined-by-conductors check of the delivered GDS of N = 4 run in tests/compiler.test (compiler-uc3-4-*); the datasheet-against-ngspice part is not built
NOT BUILT UC3.n16 [binding] N = 16: compiler output DRC- and LVS-clean, datasheet figures match ngspice -- DRC (Magic and KLayout), LVS, the guard check and the joined-by-conductors check of the delivered GDS of N = 16 run in tests/compiler.test (compiler-uc3-16-*); the datasheet-against-ngspice part is not built
NOT BUILT UC4.delay_relation [model] delay V_TP*C_D/I_D evaluated at each generated size and compared with simulation -- not built
NOT BUILT UC4.power_relation [model] power V_DD^2*C_D/T_D evaluated at each generated size and compared with simulation -- not built
NOT BUILT UC4.jitter_relation [model] thermal jitter expression including gamma evaluated and compared with simulation -- not built
NOT BUILT UC4.trnoise_sizing [model] trnoise sources sized from .noise, the sizing checked against .noise on a static stage -- not built
NOT BUILT NR.charge_biased [stretch] a charge-biased leaf pair with an SR latch, tiled by the same compiler -- not built
NOT BUILT NR.power_vs_ratio [stretch] power falls as C_D/C_B grows -- not built
NOT BUILT NR.jitter_vs_ratio [stretch] jitter rises as C_D/C_B grows -- not built
NOT BUILT NR.reciprocal_bias [stretch] an option adds a reciprocal-current bias that linearises delay against control voltage; delay linearity -- not built
NOT BUILT NR.ptat_bias [stretch] a pnp_05v5 PTAT bias for the starving current -- not built
WORST PASS UC3.guard_ring_check worst 0 at - -, limit <=0 count; 0 of 1 figures fail or are missing
WORST PASS SO.drc_magic worst 0 at - -, limit <=0 count; 0 of 1 figures fail or are missing
WORST PASS SO.drc_klayout worst 0 at - -, limit <=0 count; 0 of 1 figures fail or are missing
WORST PASS SO.lvs worst 1 at - -, limit >=1 bool; 0 of 1 figures fail or are missing
WORST PASS SO.pex worst 0 at - -, limit <=0 count; 0 of 1 figures fail or are missing
WORST PASS SO.joined worst 0 at - -, limit <=0 count; 0 of 1 figures fail or are missing
WORST PASS D.delay_fast_end worst 3.52982 at - ss_125, limit <=4.0 ns; 0 of 4 figures fail or are missing
WORST PASS D.delay_slow_end worst 17.6669 at - ff_125, limit >=10.0 ns; 0 of 4 figures fail or are missing
WORST PASS D.tap_pulses worst 0 at tap0 tt_27, limit <=0 count; 0 of 36 figures fail or are missing
WORST PASS D.tap_high_time worst 0.28488 at tap8 ff_-40, limit >=0.25,<=0.75 T; 0 of 36 figures fail or are missing
WORST PASS D.line_current worst 201.594 at - ff_125, limit <=250 uA; 0 of 4 figures fail or are missing
WORST PASS D.line_area worst 0.001258 at - -, limit <=0.006 mm2; 0 of 1 figures fail or are missing
check: size 8, 12 gating rows, 91 figures PASS, 0 FAIL (missing counted as FAIL); 25 rows not built; files: build/line8/signoff/drc.fig, build/line8/signoff/klayout.fig, build/line8/signoff/lvs.fig, build/line8/signoff/pex.fig, build/line8/signoff/guard.fig, build/line8/signoff/joined.fig, build/line8/bench/figures.txt
check: PASS
```

## Not run for these figures

- Monte Carlo (mismatch) of the line: the phase-step row is not measured.
- Jitter: no noise sources in these benches.
- Lock: no closed loop (phase detector, charge pump, loop filter are not built); the 'lock point' is a control voltage found by searching open-loop delays.
- Corners sf and fs, and temperatures other than those of the sign-off corners above (which corners bound which row, from the pre-layout sweep: the benches' README, section 'Bounding corners').
- Supply variation (only vdd = 1.8 V).
- Resistance extraction (the post-layout netlist, when used, has capacitances only).
- Benches of N = 4 and N = 16 lines (their DRC and LVS run in tests/compiler.test).
- Trim loads and the trim controller (not built).
