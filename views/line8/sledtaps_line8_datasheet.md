# sledtaps_line8 datasheet

8-stage current-starved delay line of sled-taps: 8 equally spaced phases of the input,
for a delay-locked loop that sets vctrl so that tap0 -> tap8 spans one period; a duty-cycle
loop inside the line holds the taps' high time near half a period.

Figures measured by the benches of sled-taps (ngspice, kit sky130A combined models), run:

    tclsh benches/run.tcl -netlist {build/line8/signoff/sledtaps_line8_pex.spice} -out {build/line8/bench} -cell sledtaps_line8 -size 8 -jobs 8 -points {tt_27 fs_125 sf_-40 ss_125 sf_125 ff_125} -mc_points {{sf_mm_-40 100}} -mc_samples 8 -mc_first_seed 1 -short; netlist build/line8/signoff/sledtaps_line8_pex.spice; commit 4ec469e; date 2026-12-17T21:53:41Z

Netlist: post-layout, from Magic's extraction of a flattened copy of the delivered GDS
with capacitance only (C-only, no resistance extraction), as the sign-off flow runs it.
Layout measured (the figures file's build line): gds sha256 14891f42abf987165d81b2b83dbb45cc49f34867875bea4dc7ac2d0f916581d2 sledtaps_line8.gds.

Form: **short** (CI): the points tt_27, fs_125, sf_-40, ss_125, sf_125, ff_125 and the Monte Carlo with 8 samples at sf_mm_-40 only. Not in these figures, judged by the main job only: the points tt_-40, tt_125, ss_-40, ss_27, ff_-40, ff_27, sf_27, fs_-40, fs_27 and the Monte Carlo with 40 samples at sf_mm_-40, fs_mm_125.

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

- Supply 1.8 V; points (process_temperature in C): tt_27, fs_125, sf_-40, ss_125, sf_125, ff_125.
- Each tap loaded by one inverter of the buffer leaf's devices (its supply apart, so the supply current is the line's alone); edges judged at vdd/2.
- Every figure is taken from pulse trains run after the duty-cycle loop has settled (how long, and how settledness is checked: the benches' README).
- Line delay: tap0 -> tap8. At vctrl = 1.5 V the later of the rising and falling delays is given, at 0.7 V the earlier.
- High fraction: a tap's high time per period over the period, at 250 MHz and 100 MHz with vctrl at that frequency's lock point, over every counted period.
- Supply current: average of the line's vdd current at 250 MHz at the lock point.

## Figures of the specification's derived rows, per point

Limits: line_delay_at_vctrl_max_ns <= 4.0 ns (row D.delay_fast_end); line_delay_at_vctrl_min_ns >= 10.0 ns (row D.delay_slow_end); line_supply_current_ua <= 250 uA (row D.line_current); tap_high_fraction 0.25 .. 0.75 T (row D.tap_high_time); tap_missing_pulses <= 0 count (row D.tap_pulses).

Least and greatest high fraction: over every tap, both frequencies and every counted period (informative figures). Farthest from 0.5: the row's figure, the worst tap. Missing pulses: the most of any tap over both frequencies.

| point | line delay at 1.5 V (ns) | line delay at 0.7 V (ns) | current (uA) | least high fraction | greatest high fraction | high fraction farthest from 0.5 | most missing pulses |
|---|---|---|---|---|---|---|---|
| tt_27 | 2.7634 | 33.263 | 189.11 | 0.4839 (tap2) | 0.51525 (tap8) | 0.4839 (tap2) | 0 (tap0) |
| fs_125 | 3.0437 | 26.511 | 201.15 | 0.511 (tap0) | 0.5858 (tap8) | 0.5858 (tap8) | 0 (tap0) |
| sf_-40 | 2.6736 | 39.69 | 186.32 | 0.4778 (tap2) | 0.499 (tap7) | 0.4778 (tap2) | 0 (tap0) |
| ss_125 | 3.3222 | 24.406 | 195.78 | 0.4952 (tap2) | 0.5485 (tap8) | 0.5485 (tap8) | 0 (tap0) |
| sf_125 | 2.9787 | 17.992 | 198.96 | 0.4796 (tap3) | 0.51275 (tap8) | 0.4796 (tap3) | 0 (tap0) |
| ff_125 | 2.7332 | 19.133 | 206.88 | 0.4898 (tap2) | 0.53525 (tap8) | 0.53525 (tap8) | 0 (tap0) |

High fraction per tap (the value farthest from 0.5 over both frequencies and every counted period; row D.tap_high_time):

| point | tap0 | tap1 | tap2 | tap3 | tap4 | tap5 | tap6 | tap7 | tap8 |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 0.4964 | 0.4897 | 0.4839 | 0.4848 | 0.4911 | 0.505 | 0.5095 | 0.51425 | 0.51525 |
| fs_125 | 0.5126 | 0.5131 | 0.51375 | 0.5197 | 0.5348 | 0.5513 | 0.5683 | 0.5816 | 0.5858 |
| sf_-40 | 0.4936 | 0.4847 | 0.4778 | 0.4778 | 0.4822 | 0.4874 | 0.4934 | 0.49675 | 0.496 |
| ss_125 | 0.505 | 0.50675 | 0.5085 | 0.51325 | 0.52025 | 0.528 | 0.53625 | 0.54375 | 0.5485 |
| sf_125 | 0.4943 | 0.4872 | 0.4802 | 0.4796 | 0.4851 | 0.4921 | 0.5075 | 0.5115 | 0.51275 |
| ff_125 | 0.505 | 0.4949 | 0.4898 | 0.4916 | 0.51125 | 0.51825 | 0.52525 | 0.53225 | 0.53525 |

## Monte Carlo (mismatch)

Each sample: the kit's mismatch section of the point's corner at the point's temperature, a fixed seed (seeds 1 to 8, one per sample), the line locked at the point's frequency. Figures over every sample, every tap and every counted period.
Limits: mc_tap_high_fraction 0.25 .. 0.75 T (row D.mc_tap_high_time); mc_tap_missing_pulses <= 0 count (row D.mc_tap_pulses); mc_samples_measured 8 .. 8 count (row D.mc_samples).

| point | frequency (MHz) | samples measured | high fraction farthest from 0.5 | most missing pulses |
|---|---|---|---|---|
| sf_mm_-40 | 100 | 8 | 0.4671 | 0 |

Informative figures of the same samples (the benches' informative file, as written):

| figure | item | point | value |
|---|---|---|---|
| mc_lock_vctrl_least_v | - | sf_mm_-40 | 0.84409 |
| mc_lock_vctrl_greatest_v | - | sf_mm_-40 | 0.84579 |
| mc_tap_high_fraction_least | - | sf_mm_-40 | 0.4671 |
| mc_tap_high_fraction_greatest | - | sf_mm_-40 | 0.5082 |
| mc_step_worst_error_ps | - | sf_mm_-40 | 32.333 |
| mc_period_ns | - | sf_mm_-40 | 10 |
| mc_cpu_s | - | sf_mm_-40 | 1032 |

## More figures of the same run (informative)

| point | line_delay_rise_at_vctrl_max_ns (ns) | line_delay_fall_at_vctrl_max_ns (ns) | line_delay_rise_at_vctrl_min_ns (ns) | line_delay_fall_at_vctrl_min_ns (ns) | lock_vctrl_v (f250mhz) (V) | lock_line_delay_rise_ns (f250mhz) (ns) | lock_line_delay_fall_ns (f250mhz) (ns) | lock_vctrl_v (f100mhz) (V) | lock_line_delay_rise_ns (f100mhz) (ns) | lock_line_delay_fall_ns (f100mhz) (ns) | line_supply_current_f100mhz_ua (uA) | in -> tap0 rise / fall at the 250 MHz lock point (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 2.4908 | 2.7634 | 33.263 | 34.627 | 1.0795 | 4.001 | 4.0615 | 0.8407 | 10.001 | 10.161 | 76.638 | 0.484 / 0.4795 |
| fs_125 | 2.5906 | 3.0437 | 26.511 | 32.337 | 1.0852 | 4.001 | 4.192 | 0.82796 | 10.004 | 10.733 | 92.032 | 0.459 / 0.5035 |
| sf_-40 | 2.4182 | 2.6736 | 39.69 | 40.575 | 1.0647 | 4.001 | 4.0075 | 0.84469 | 10.002 | 10.036 | 73.433 | 0.491 / 0.46975 |
| ss_125 | 2.8761 | 3.3222 | 24.406 | 25.61 | 1.1196 | 3.998 | 4.1695 | 0.82691 | 10.006 | 10.361 | 84.893 | 0.465 / 0.485 |
| sf_125 | 2.683 | 2.9787 | 17.995 | 17.992 | 1.0705 | 4 | 4.057 | 0.79109 | 9.999 | 10.124 | 88.981 | 0.475 / 0.467 |
| ff_125 | 2.4005 | 2.7332 | 19.133 | 19.771 | 1.0436 | 3.999 | 4.1152 | 0.7946 | 9.998 | 10.282 | 98.015 | 0.465 / 0.48475 |

## Verdict of the specification checker

The checker's output, as it was written:

```
FORM short: points judged: tt_27, fs_125, sf_-40, ss_125, sf_125, ff_125; Monte Carlo: sf_mm_-40 at 100 MHz, 8 samples each (seeds 1 to 8)
FORM short: not judged here, judged by the main job only (make signoff, full form): points tt_-40, tt_125, ss_-40, ss_27, ff_-40, ff_27, sf_27, fs_-40, fs_27; the Monte Carlo with 40 samples each at sf_mm_-40 at 100 MHz, fs_mm_125 at 250 MHz
PASS UC3.guard_ring_check - - 0 <=0
PASS SO.drc_magic - - 0 <=0
PASS SO.drc_klayout - - 0 <=0
PASS SO.lvs - - 1 >=1
PASS SO.pex - - 0 <=0
PASS SO.joined - - 0 <=0
PASS D.delay_fast_end - tt_27 2.7634 <=4.0
PASS D.delay_fast_end - ss_125 3.32225 <=4.0
PASS D.delay_fast_end - ff_125 2.7332 <=4.0
PASS D.delay_fast_end - sf_-40 2.67355 <=4.0
PASS D.delay_fast_end - sf_125 2.97867 <=4.0
PASS D.delay_fast_end - fs_125 3.0437 <=4.0
PASS D.delay_slow_end - tt_27 33.263 >=10.0
PASS D.delay_slow_end - ss_125 24.406 >=10.0
PASS D.delay_slow_end - ff_125 19.1325 >=10.0
PASS D.delay_slow_end - sf_-40 39.69 >=10.0
PASS D.delay_slow_end - sf_125 17.9925 >=10.0
PASS D.delay_slow_end - fs_125 26.511 >=10.0
PASS D.tap_pulses tap0 tt_27 0 <=0
PASS D.tap_pulses tap0 ss_125 0 <=0
PASS D.tap_pulses tap0 ff_125 0 <=0
PASS D.tap_pulses tap0 sf_-40 0 <=0
PASS D.tap_pulses tap0 sf_125 0 <=0
PASS D.tap_pulses tap0 fs_125 0 <=0
PASS D.tap_pulses tap1 tt_27 0 <=0
PASS D.tap_pulses tap1 ss_125 0 <=0
PASS D.tap_pulses tap1 ff_125 0 <=0
PASS D.tap_pulses tap1 sf_-40 0 <=0
PASS D.tap_pulses tap1 sf_125 0 <=0
PASS D.tap_pulses tap1 fs_125 0 <=0
PASS D.tap_pulses tap2 tt_27 0 <=0
PASS D.tap_pulses tap2 ss_125 0 <=0
PASS D.tap_pulses tap2 ff_125 0 <=0
PASS D.tap_pulses tap2 sf_-40 0 <=0
PASS D.tap_pulses tap2 sf_125 0 <=0
PASS D.tap_pulses tap2 fs_125 0 <=0
PASS D.tap_pulses tap3 tt_27 0 <=0
PASS D.tap_pulses tap3 ss_125 0 <=0
PASS D.tap_pulses tap3 ff_125 0 <=0
PASS D.tap_pulses tap3 sf_-40 0 <=0
PASS D.tap_pulses tap3 sf_125 0 <=0
PASS D.tap_pulses tap3 fs_125 0 <=0
PASS D.tap_pulses tap4 tt_27 0 <=0
PASS D.tap_pulses tap4 ss_125 0 <=0
PASS D.tap_pulses tap4 ff_125 0 <=0
PASS D.tap_pulses tap4 sf_-40 0 <=0
PASS D.tap_pulses tap4 sf_125 0 <=0
PASS D.tap_pulses tap4 fs_125 0 <=0
PASS D.tap_pulses tap5 tt_27 0 <=0
PASS D.tap_pulses tap5 ss_125 0 <=0
PASS D.tap_pulses tap5 ff_125 0 <=0
PASS D.tap_pulses tap5 sf_-40 0 <=0
PASS D.tap_pulses tap5 sf_125 0 <=0
PASS D.tap_pulses tap5 fs_125 0 <=0
PASS D.tap_pulses tap6 tt_27 0 <=0
PASS D.tap_pulses tap6 ss_125 0 <=0
PASS D.tap_pulses tap6 ff_125 0 <=0
PASS D.tap_pulses tap6 sf_-40 0 <=0
PASS D.tap_pulses tap6 sf_125 0 <=0
PASS D.tap_pulses tap6 fs_125 0 <=0
PASS D.tap_pulses tap7 tt_27 0 <=0
PASS D.tap_pulses tap7 ss_125 0 <=0
PASS D.tap_pulses tap7 ff_125 0 <=0
PASS D.tap_pulses tap7 sf_-40 0 <=0
PASS D.tap_pulses tap7 sf_125 0 <=0
PASS D.tap_pulses tap7 fs_125 0 <=0
PASS D.tap_pulses tap8 tt_27 0 <=0
PASS D.tap_pulses tap8 ss_125 0 <=0
PASS D.tap_pulses tap8 ff_125 0 <=0
PASS D.tap_pulses tap8 sf_-40 0 <=0
PASS D.tap_pulses tap8 sf_125 0 <=0
PASS D.tap_pulses tap8 fs_125 0 <=0
PASS D.tap_high_time tap0 tt_27 0.4964 >=0.25,<=0.75
PASS D.tap_high_time tap0 ss_125 0.505 >=0.25,<=0.75
PASS D.tap_high_time tap0 ff_125 0.505 >=0.25,<=0.75
PASS D.tap_high_time tap0 sf_-40 0.4936 >=0.25,<=0.75
PASS D.tap_high_time tap0 sf_125 0.4943 >=0.25,<=0.75
PASS D.tap_high_time tap0 fs_125 0.5126 >=0.25,<=0.75
PASS D.tap_high_time tap1 tt_27 0.4897 >=0.25,<=0.75
PASS D.tap_high_time tap1 ss_125 0.50675 >=0.25,<=0.75
PASS D.tap_high_time tap1 ff_125 0.4949 >=0.25,<=0.75
PASS D.tap_high_time tap1 sf_-40 0.4847 >=0.25,<=0.75
PASS D.tap_high_time tap1 sf_125 0.4872 >=0.25,<=0.75
PASS D.tap_high_time tap1 fs_125 0.5131 >=0.25,<=0.75
PASS D.tap_high_time tap2 tt_27 0.4839 >=0.25,<=0.75
PASS D.tap_high_time tap2 ss_125 0.5085 >=0.25,<=0.75
PASS D.tap_high_time tap2 ff_125 0.4898 >=0.25,<=0.75
PASS D.tap_high_time tap2 sf_-40 0.4778 >=0.25,<=0.75
PASS D.tap_high_time tap2 sf_125 0.4802 >=0.25,<=0.75
PASS D.tap_high_time tap2 fs_125 0.51375 >=0.25,<=0.75
PASS D.tap_high_time tap3 tt_27 0.4848 >=0.25,<=0.75
PASS D.tap_high_time tap3 ss_125 0.51325 >=0.25,<=0.75
PASS D.tap_high_time tap3 ff_125 0.4916 >=0.25,<=0.75
PASS D.tap_high_time tap3 sf_-40 0.4778 >=0.25,<=0.75
PASS D.tap_high_time tap3 sf_125 0.4796 >=0.25,<=0.75
PASS D.tap_high_time tap3 fs_125 0.5197 >=0.25,<=0.75
PASS D.tap_high_time tap4 tt_27 0.4911 >=0.25,<=0.75
PASS D.tap_high_time tap4 ss_125 0.52025 >=0.25,<=0.75
PASS D.tap_high_time tap4 ff_125 0.51125 >=0.25,<=0.75
PASS D.tap_high_time tap4 sf_-40 0.4822 >=0.25,<=0.75
PASS D.tap_high_time tap4 sf_125 0.4851 >=0.25,<=0.75
PASS D.tap_high_time tap4 fs_125 0.5348 >=0.25,<=0.75
PASS D.tap_high_time tap5 tt_27 0.505 >=0.25,<=0.75
PASS D.tap_high_time tap5 ss_125 0.528 >=0.25,<=0.75
PASS D.tap_high_time tap5 ff_125 0.51825 >=0.25,<=0.75
PASS D.tap_high_time tap5 sf_-40 0.4874 >=0.25,<=0.75
PASS D.tap_high_time tap5 sf_125 0.4921 >=0.25,<=0.75
PASS D.tap_high_time tap5 fs_125 0.5513 >=0.25,<=0.75
PASS D.tap_high_time tap6 tt_27 0.5095 >=0.25,<=0.75
PASS D.tap_high_time tap6 ss_125 0.53625 >=0.25,<=0.75
PASS D.tap_high_time tap6 ff_125 0.52525 >=0.25,<=0.75
PASS D.tap_high_time tap6 sf_-40 0.4934 >=0.25,<=0.75
PASS D.tap_high_time tap6 sf_125 0.5075 >=0.25,<=0.75
PASS D.tap_high_time tap6 fs_125 0.5683 >=0.25,<=0.75
PASS D.tap_high_time tap7 tt_27 0.51425 >=0.25,<=0.75
PASS D.tap_high_time tap7 ss_125 0.54375 >=0.25,<=0.75
PASS D.tap_high_time tap7 ff_125 0.53225 >=0.25,<=0.75
PASS D.tap_high_time tap7 sf_-40 0.49675 >=0.25,<=0.75
PASS D.tap_high_time tap7 sf_125 0.5115 >=0.25,<=0.75
PASS D.tap_high_time tap7 fs_125 0.5816 >=0.25,<=0.75
PASS D.tap_high_time tap8 tt_27 0.51525 >=0.25,<=0.75
PASS D.tap_high_time tap8 ss_125 0.5485 >=0.25,<=0.75
PASS D.tap_high_time tap8 ff_125 0.53525 >=0.25,<=0.75
PASS D.tap_high_time tap8 sf_-40 0.496 >=0.25,<=0.75
PASS D.tap_high_time tap8 sf_125 0.51275 >=0.25,<=0.75
PASS D.tap_high_time tap8 fs_125 0.5858 >=0.25,<=0.75
PASS D.line_current - tt_27 189.108 <=250
PASS D.line_current - ss_125 195.784 <=250
PASS D.line_current - ff_125 206.883 <=250
PASS D.line_current - sf_-40 186.322 <=250
PASS D.line_current - sf_125 198.963 <=250
PASS D.line_current - fs_125 201.151 <=250
PASS D.line_area - - 0.003571 <=0.006
PASS D.mc_tap_high_time - sf_mm_-40 0.4671 >=0.25,<=0.75
PASS D.mc_tap_pulses - sf_mm_-40 0 <=0
PASS D.mc_samples - sf_mm_-40 8 >=8,<=8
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
WORST PASS D.delay_fast_end worst 3.32225 at - ss_125, limit <=4.0 ns; 0 of 6 figures fail or are missing
WORST PASS D.delay_slow_end worst 17.9925 at - sf_125, limit >=10.0 ns; 0 of 6 figures fail or are missing
WORST PASS D.tap_pulses worst 0 at tap0 tt_27, limit <=0 count; 0 of 54 figures fail or are missing
WORST PASS D.tap_high_time worst 0.5858 at tap8 fs_125, limit >=0.25,<=0.75 T; 0 of 54 figures fail or are missing
WORST PASS D.line_current worst 206.883 at - ff_125, limit <=250 uA; 0 of 6 figures fail or are missing
WORST PASS D.line_area worst 0.003571 at - -, limit <=0.006 mm2; 0 of 1 figures fail or are missing
WORST PASS D.mc_tap_high_time worst 0.4671 at - sf_mm_-40, limit >=0.25,<=0.75 T; 0 of 1 figures fail or are missing
WORST PASS D.mc_tap_pulses worst 0 at - sf_mm_-40, limit <=0 count; 0 of 1 figures fail or are missing
WORST PASS D.mc_samples worst 8 at - sf_mm_-40, limit >=8,<=8 count; 0 of 1 figures fail or are missing
check: size 8, form short, 15 gating rows, 136 figures PASS, 0 FAIL (missing counted as FAIL); 25 rows not built; files: build/line8/signoff/drc.fig, build/line8/signoff/klayout.fig, build/line8/signoff/lvs.fig, build/line8/signoff/pex.fig, build/line8/signoff/guard.fig, build/line8/signoff/joined.fig, build/line8/bench/figures.txt
check: PASS
```

## Not run for these figures

- The points and Monte Carlo samples of the full form named under 'Form' above: the main job runs them.
- The phase-step row under mismatch: the Monte Carlo here judges high time and pulses only; trim loads and the trim controller are not built.
- Jitter: no noise sources in these benches.
- Lock: no closed loop (phase detector, charge pump, loop filter are not built); the 'lock point' is a control voltage found by searching the line's delay with the delay-locked loop open (the line's own duty-cycle loop is closed).
- Supply variation (only vdd = 1.8 V).
- Resistance extraction (the post-layout netlist, when used, has capacitances only).
- Benches of N = 4 and N = 16 lines (their DRC and LVS run in tests/compiler.test).
