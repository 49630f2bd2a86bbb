# sledtaps_line8 datasheet

8-stage current-starved delay line of sled-taps: 8 equally spaced phases of the input,
for a delay-locked loop that sets vctrl so that tap0 -> tap8 spans one period; a duty-cycle
loop inside the line holds the taps' high time near half a period.

Figures measured by the benches of sled-taps (ngspice, kit sky130A combined models), run:

    tclsh benches/run.tcl -netlist {build/line8/signoff/sledtaps_line8_pex.spice} -out {build/line8/bench} -cell sledtaps_line8 -size 8 -jobs 6 -points {tt_27 tt_-40 tt_125 ss_-40 ss_27 ss_125 ff_-40 ff_27 ff_125 sf_-40 sf_27 sf_125 fs_-40 fs_27 fs_125} -mc_points {{sf_mm_-40 100} {fs_mm_125 250}} -mc_samples 40 -mc_first_seed 1 -hints {views/line8/sledtaps_line8_extra.txt} -steps 250; netlist build/line8/signoff/sledtaps_line8_pex.spice; commit fa7d293; date 2026-12-18T13:48:32Z

Netlist: post-layout, from Magic's extraction of a flattened copy of the delivered GDS
with capacitance only (C-only, no resistance extraction), as the sign-off flow runs it.
Layout measured (the figures file's build line): gds sha256 b37f708008298590cfcce87a086501551aeba2d0a06a12d3a85ad2e2b0f219bb sledtaps_line8.gds.

Form: **full** (the main job): every point of the specification and the Monte Carlo with 40 samples at each Monte Carlo point.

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

- Supply 1.8 V; points (process_temperature in C): tt_27, tt_-40, tt_125, ss_-40, ss_27, ss_125, ff_-40, ff_27, ff_125, sf_-40, sf_27, sf_125, fs_-40, fs_27, fs_125.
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
| tt_27 | 2.743 | 33.263 | 189.08 | 0.4839 (tap2) | 0.51457 (tap7) | 0.4839 (tap2) | 0 (tap0) |
| tt_-40 | 2.5625 | 58.427 | 185.7 | 0.48183 (tap2) | 0.50814 (tap7) | 0.48183 (tap2) | 0 (tap0) |
| tt_125 | 2.9854 | 21.491 | 199.91 | 0.49199 (tap2) | 0.53153 (tap8) | 0.53153 (tap8) | 0 (tap0) |
| ss_-40 | 2.8767 | 78.49 | 185.17 | 0.48377 (tap2) | 0.50865 (tap7) | 0.48377 (tap2) | 0 (tap0) |
| ss_27 | 3.0669 | 40.738 | 187.87 | 0.48659 (tap2) | 0.51552 (tap7) | 0.51552 (tap7) | 0 (tap0) |
| ss_125 | 3.3124 | 24.406 | 195.79 | 0.49443 (tap2) | 0.53473 (tap8) | 0.53473 (tap8) | 0 (tap0) |
| ff_-40 | 2.2986 | 44.441 | 186.53 | 0.47955 (tap2) | 0.50822 (tap7) | 0.47955 (tap2) | 0 (tap0) |
| ff_27 | 2.4725 | 27.647 | 191.4 | 0.48139 (tap2) | 0.51343 (tap7) | 0.48139 (tap2) | 0 (tap0) |
| ff_125 | 2.7142 | 19.133 | 206.71 | 0.48988 (tap2) | 0.52884 (tap8) | 0.52884 (tap8) | 0 (tap0) |
| sf_-40 | 2.6561 | 39.696 | 186.26 | 0.4773 (tap2) | 0.50028 (tap7) | 0.4773 (tap2) | 0 (tap0) |
| sf_27 | 2.7754 | 25.366 | 189.1 | 0.477 (tap3) | 0.50024 (tap7) | 0.477 (tap3) | 0 (tap0) |
| sf_125 | 2.9599 | 17.993 | 198.93 | 0.48027 (tap3) | 0.5085 (tap8) | 0.48027 (tap3) | 0 (tap0) |
| fs_-40 | 2.5141 | 94.616 | 185.04 | 0.48883 (tap2) | 0.5235 (tap7) | 0.5235 (tap7) | 0 (tap0) |
| fs_27 | 2.7436 | 45.772 | 189.1 | 0.49515 (tap2) | 0.53893 (tap8) | 0.53893 (tap8) | 0 (tap0) |
| fs_125 | 3.0449 | 26.511 | 201.16 | 0.5103 (tap0) | 0.57986 (tap8) | 0.57986 (tap8) | 0 (tap0) |

High fraction per tap (the value farthest from 0.5 over both frequencies and every counted period; row D.tap_high_time):

| point | tap0 | tap1 | tap2 | tap3 | tap4 | tap5 | tap6 | tap7 | tap8 |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 0.4964 | 0.48964 | 0.4839 | 0.48491 | 0.49111 | 0.49574 | 0.50724 | 0.51457 | 0.51386 |
| tt_-40 | 0.4952 | 0.48781 | 0.48183 | 0.48311 | 0.48666 | 0.48827 | 0.48996 | 0.4916 | 0.48959 |
| tt_125 | 0.50305 | 0.49674 | 0.49199 | 0.4938 | 0.50655 | 0.51182 | 0.52101 | 0.53053 | 0.53153 |
| ss_-40 | 0.49557 | 0.48896 | 0.48377 | 0.48553 | 0.48941 | 0.49098 | 0.49269 | 0.50865 | 0.49265 |
| ss_27 | 0.49736 | 0.49144 | 0.48659 | 0.4882 | 0.49424 | 0.50101 | 0.50847 | 0.51552 | 0.51503 |
| ss_125 | 0.50312 | 0.50335 | 0.49443 | 0.50707 | 0.51238 | 0.51837 | 0.52439 | 0.53325 | 0.53473 |
| ff_-40 | 0.49443 | 0.48613 | 0.47955 | 0.48038 | 0.48538 | 0.48747 | 0.48958 | 0.49159 | 0.48951 |
| ff_27 | 0.49501 | 0.48779 | 0.48139 | 0.4822 | 0.48908 | 0.49368 | 0.50555 | 0.51343 | 0.51276 |
| ff_125 | 0.50327 | 0.49502 | 0.48988 | 0.49174 | 0.50312 | 0.50905 | 0.51904 | 0.52838 | 0.52884 |
| sf_-40 | 0.49291 | 0.4844 | 0.4773 | 0.4773 | 0.48166 | 0.48379 | 0.48501 | 0.48616 | 0.48392 |
| sf_27 | 0.49257 | 0.48484 | 0.47773 | 0.477 | 0.4818 | 0.48767 | 0.48993 | 0.49172 | 0.49052 |
| sf_125 | 0.49454 | 0.48772 | 0.48077 | 0.48027 | 0.48605 | 0.49326 | 0.50178 | 0.50833 | 0.5085 |
| fs_-40 | 0.49829 | 0.49312 | 0.48883 | 0.4912 | 0.49339 | 0.50683 | 0.51548 | 0.5235 | 0.52274 |
| fs_27 | 0.50269 | 0.49847 | 0.49515 | 0.49879 | 0.50795 | 0.51786 | 0.52846 | 0.53807 | 0.53893 |
| fs_125 | 0.51226 | 0.51199 | 0.51182 | 0.51755 | 0.53181 | 0.54724 | 0.56328 | 0.57618 | 0.57986 |

## Monte Carlo (mismatch)

Each sample: the kit's mismatch section of the point's corner at the point's temperature, a fixed seed (seeds 1 to 40, one per sample), the line locked at the point's frequency. Figures over every sample, every tap and every counted period.
Limits: mc_tap_high_fraction 0.25 .. 0.75 T (row D.mc_tap_high_time); mc_tap_missing_pulses <= 0 count (row D.mc_tap_pulses); mc_samples_measured 40 .. 40 count (row D.mc_samples).

| point | frequency (MHz) | samples measured | high fraction farthest from 0.5 | most missing pulses |
|---|---|---|---|---|
| sf_mm_-40 | 100 | 40 | 0.46514 | 0 |
| fs_mm_125 | 250 | 40 | 0.56796 | 0 |

Informative figures of the same samples (the benches' informative file, as written):

| figure | item | point | value |
|---|---|---|---|
| mc_lock_vctrl_least_v | - | sf_mm_-40 | 0.84347 |
| mc_lock_vctrl_greatest_v | - | sf_mm_-40 | 0.84619 |
| mc_tap_high_fraction_least | - | sf_mm_-40 | 0.46514 |
| mc_tap_high_fraction_greatest | - | sf_mm_-40 | 0.51383 |
| mc_step_worst_error_ps | - | sf_mm_-40 | 41.763 |
| mc_period_ns | - | sf_mm_-40 | 10 |
| mc_cpu_s | - | sf_mm_-40 | 1038.7 |
| mc_lock_vctrl_least_v | - | fs_mm_125 | 1.0837 |
| mc_lock_vctrl_greatest_v | - | fs_mm_125 | 1.0885 |
| mc_tap_high_fraction_least | - | fs_mm_125 | 0.50504 |
| mc_tap_high_fraction_greatest | - | fs_mm_125 | 0.56796 |
| mc_step_worst_error_ps | - | fs_mm_125 | 12.438 |
| mc_period_ns | - | fs_mm_125 | 4 |
| mc_cpu_s | - | fs_mm_125 | 1865.8 |

## More figures of the same run (informative)

| point | line_delay_rise_at_vctrl_max_ns (ns) | line_delay_fall_at_vctrl_max_ns (ns) | line_delay_rise_at_vctrl_min_ns (ns) | line_delay_fall_at_vctrl_min_ns (ns) | lock_vctrl_v (f250mhz) (V) | lock_line_delay_rise_ns (f250mhz) (ns) | lock_line_delay_fall_ns (f250mhz) (ns) | lock_vctrl_v (f100mhz) (V) | lock_line_delay_rise_ns (f100mhz) (ns) | lock_line_delay_fall_ns (f100mhz) (ns) | line_supply_current_f100mhz_ua (uA) | in -> tap0 rise / fall at the 250 MHz lock point (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 2.4926 | 2.743 | 33.263 | 34.64 | 1.0796 | 4.0007 | 4.0142 | 0.8408 | 10.002 | 10.17 | 76.647 | 0.48242 / 0.47131 |
| tt_-40 | 2.3264 | 2.5625 | 58.427 | 61.932 | 1.0742 | 3.998 | 3.9756 | 0.86582 | 10.001 | 10.107 | 73.203 | 0.48582 / 0.46666 |
| tt_125 | 2.6252 | 2.9854 | 21.491 | 22.36 | 1.0766 | 4.0006 | 4.0833 | 0.80983 | 9.9949 | 10.293 | 90.5 | 0.46656 / 0.47875 |
| ss_-40 | 2.5733 | 2.8767 | 78.49 | 89.251 | 1.1159 | 4.0002 | 3.9886 | 0.88936 | 10.005 | 10.111 | 72.611 | 0.47719 / 0.45948 |
| ss_27 | 2.754 | 3.0669 | 40.738 | 42.73 | 1.1251 | 4.0005 | 4.0329 | 0.86301 | 10.008 | 10.184 | 74.783 | 0.47453 / 0.46552 |
| ss_125 | 2.8777 | 3.3124 | 24.406 | 25.618 | 1.12 | 3.999 | 4.1189 | 0.82703 | 10.007 | 10.329 | 84.856 | 0.4643 / 0.47677 |
| ff_-40 | 2.102 | 2.2986 | 44.441 | 46.154 | 1.037 | 3.9985 | 3.9764 | 0.84345 | 10.001 | 10.12 | 74.28 | 0.49385 / 0.47416 |
| ff_27 | 2.2601 | 2.4725 | 27.647 | 28.291 | 1.0419 | 3.9984 | 4.0045 | 0.8209 | 9.9971 | 10.175 | 79.58 | 0.4869 / 0.47472 |
| ff_125 | 2.4026 | 2.7142 | 19.133 | 19.772 | 1.0438 | 4.0002 | 4.062 | 0.79465 | 9.9962 | 10.275 | 97.998 | 0.46394 / 0.47702 |
| sf_-40 | 2.4196 | 2.6561 | 39.696 | 40.596 | 1.0647 | 4.0011 | 3.9652 | 0.84471 | 10.004 | 10.035 | 73.464 | 0.49044 / 0.4621 |
| sf_27 | 2.571 | 2.7754 | 25.51 | 25.366 | 1.0723 | 4.0008 | 3.9882 | 0.82109 | 10.001 | 10.066 | 76.471 | 0.48812 / 0.46288 |
| sf_125 | 2.6837 | 2.9599 | 17.995 | 17.993 | 1.0706 | 4.0002 | 4.0333 | 0.79118 | 9.998 | 10.138 | 89.017 | 0.47462 / 0.46325 |
| fs_-40 | 2.2617 | 2.5141 | 94.616 | 135.27 | 1.0863 | 3.9989 | 4.0049 | 0.88651 | 10.007 | 10.239 | 72.981 | 0.48224 / 0.47541 |
| fs_27 | 2.44 | 2.7436 | 45.772 | 59.103 | 1.09 | 4 | 4.0563 | 0.86024 | 10.001 | 10.364 | 76.932 | 0.47711 / 0.48369 |
| fs_125 | 2.5923 | 3.0449 | 26.511 | 32.381 | 1.0855 | 4.0007 | 4.169 | 0.82812 | 10.002 | 10.678 | 91.965 | 0.45863 / 0.49984 |

## Independent check

Every figure above that a row judges (range-end delays of both edges, each tap's missing pulses and least, greatest and judged high fraction at both frequencies, the currents, the lock points' delays) and, at each Monte Carlo point, the samples that bound its figures were run again at the same control voltage on the same netlist in an ngspice deck written apart from the bench's deck generator, whose figures come from its waveforms (benches/independent). Comparisons that did not agree within their tolerances, or could not be made: 0 (row SO.independent: PASS). The largest difference per kind and point: `views/line8/sledtaps_line8_independent.md` when published, else the build's independent/comparison.md.

## Verdict of the specification checker

The checker's output, as it was written:

```
FORM full: points judged: tt_27, tt_-40, tt_125, ss_-40, ss_27, ss_125, ff_-40, ff_27, ff_125, sf_-40, sf_27, sf_125, fs_-40, fs_27, fs_125; Monte Carlo: sf_mm_-40 at 100 MHz, fs_mm_125 at 250 MHz, 40 samples each (seeds 1 to 40)
PASS UC3.guard_ring_check - - 0 <=0
PASS SO.drc_magic - - 0 <=0
PASS SO.drc_klayout - - 0 <=0
PASS SO.lvs - - 1 >=1
PASS SO.pex - - 0 <=0
PASS SO.joined - - 0 <=0
PASS SO.independent - - 0 <=0
PASS D.delay_fast_end - tt_-40 2.5625 <=4.0
PASS D.delay_fast_end - tt_27 2.74303 <=4.0
PASS D.delay_fast_end - tt_125 2.98541 <=4.0
PASS D.delay_fast_end - ss_-40 2.87674 <=4.0
PASS D.delay_fast_end - ss_27 3.06685 <=4.0
PASS D.delay_fast_end - ss_125 3.31237 <=4.0
PASS D.delay_fast_end - ff_-40 2.29856 <=4.0
PASS D.delay_fast_end - ff_27 2.4725 <=4.0
PASS D.delay_fast_end - ff_125 2.7142 <=4.0
PASS D.delay_fast_end - sf_-40 2.65612 <=4.0
PASS D.delay_fast_end - sf_27 2.7754 <=4.0
PASS D.delay_fast_end - sf_125 2.95992 <=4.0
PASS D.delay_fast_end - fs_-40 2.51409 <=4.0
PASS D.delay_fast_end - fs_27 2.74359 <=4.0
PASS D.delay_fast_end - fs_125 3.04494 <=4.0
PASS D.delay_slow_end - tt_-40 58.4272 >=10.0
PASS D.delay_slow_end - tt_27 33.2631 >=10.0
PASS D.delay_slow_end - tt_125 21.4911 >=10.0
PASS D.delay_slow_end - ss_-40 78.4895 >=10.0
PASS D.delay_slow_end - ss_27 40.7382 >=10.0
PASS D.delay_slow_end - ss_125 24.4064 >=10.0
PASS D.delay_slow_end - ff_-40 44.4406 >=10.0
PASS D.delay_slow_end - ff_27 27.6473 >=10.0
PASS D.delay_slow_end - ff_125 19.1326 >=10.0
PASS D.delay_slow_end - sf_-40 39.6959 >=10.0
PASS D.delay_slow_end - sf_27 25.3658 >=10.0
PASS D.delay_slow_end - sf_125 17.9931 >=10.0
PASS D.delay_slow_end - fs_-40 94.6156 >=10.0
PASS D.delay_slow_end - fs_27 45.7716 >=10.0
PASS D.delay_slow_end - fs_125 26.5111 >=10.0
PASS D.tap_pulses tap0 tt_-40 0 <=0
PASS D.tap_pulses tap0 tt_27 0 <=0
PASS D.tap_pulses tap0 tt_125 0 <=0
PASS D.tap_pulses tap0 ss_-40 0 <=0
PASS D.tap_pulses tap0 ss_27 0 <=0
PASS D.tap_pulses tap0 ss_125 0 <=0
PASS D.tap_pulses tap0 ff_-40 0 <=0
PASS D.tap_pulses tap0 ff_27 0 <=0
PASS D.tap_pulses tap0 ff_125 0 <=0
PASS D.tap_pulses tap0 sf_-40 0 <=0
PASS D.tap_pulses tap0 sf_27 0 <=0
PASS D.tap_pulses tap0 sf_125 0 <=0
PASS D.tap_pulses tap0 fs_-40 0 <=0
PASS D.tap_pulses tap0 fs_27 0 <=0
PASS D.tap_pulses tap0 fs_125 0 <=0
PASS D.tap_pulses tap1 tt_-40 0 <=0
PASS D.tap_pulses tap1 tt_27 0 <=0
PASS D.tap_pulses tap1 tt_125 0 <=0
PASS D.tap_pulses tap1 ss_-40 0 <=0
PASS D.tap_pulses tap1 ss_27 0 <=0
PASS D.tap_pulses tap1 ss_125 0 <=0
PASS D.tap_pulses tap1 ff_-40 0 <=0
PASS D.tap_pulses tap1 ff_27 0 <=0
PASS D.tap_pulses tap1 ff_125 0 <=0
PASS D.tap_pulses tap1 sf_-40 0 <=0
PASS D.tap_pulses tap1 sf_27 0 <=0
PASS D.tap_pulses tap1 sf_125 0 <=0
PASS D.tap_pulses tap1 fs_-40 0 <=0
PASS D.tap_pulses tap1 fs_27 0 <=0
PASS D.tap_pulses tap1 fs_125 0 <=0
PASS D.tap_pulses tap2 tt_-40 0 <=0
PASS D.tap_pulses tap2 tt_27 0 <=0
PASS D.tap_pulses tap2 tt_125 0 <=0
PASS D.tap_pulses tap2 ss_-40 0 <=0
PASS D.tap_pulses tap2 ss_27 0 <=0
PASS D.tap_pulses tap2 ss_125 0 <=0
PASS D.tap_pulses tap2 ff_-40 0 <=0
PASS D.tap_pulses tap2 ff_27 0 <=0
PASS D.tap_pulses tap2 ff_125 0 <=0
PASS D.tap_pulses tap2 sf_-40 0 <=0
PASS D.tap_pulses tap2 sf_27 0 <=0
PASS D.tap_pulses tap2 sf_125 0 <=0
PASS D.tap_pulses tap2 fs_-40 0 <=0
PASS D.tap_pulses tap2 fs_27 0 <=0
PASS D.tap_pulses tap2 fs_125 0 <=0
PASS D.tap_pulses tap3 tt_-40 0 <=0
PASS D.tap_pulses tap3 tt_27 0 <=0
PASS D.tap_pulses tap3 tt_125 0 <=0
PASS D.tap_pulses tap3 ss_-40 0 <=0
PASS D.tap_pulses tap3 ss_27 0 <=0
PASS D.tap_pulses tap3 ss_125 0 <=0
PASS D.tap_pulses tap3 ff_-40 0 <=0
PASS D.tap_pulses tap3 ff_27 0 <=0
PASS D.tap_pulses tap3 ff_125 0 <=0
PASS D.tap_pulses tap3 sf_-40 0 <=0
PASS D.tap_pulses tap3 sf_27 0 <=0
PASS D.tap_pulses tap3 sf_125 0 <=0
PASS D.tap_pulses tap3 fs_-40 0 <=0
PASS D.tap_pulses tap3 fs_27 0 <=0
PASS D.tap_pulses tap3 fs_125 0 <=0
PASS D.tap_pulses tap4 tt_-40 0 <=0
PASS D.tap_pulses tap4 tt_27 0 <=0
PASS D.tap_pulses tap4 tt_125 0 <=0
PASS D.tap_pulses tap4 ss_-40 0 <=0
PASS D.tap_pulses tap4 ss_27 0 <=0
PASS D.tap_pulses tap4 ss_125 0 <=0
PASS D.tap_pulses tap4 ff_-40 0 <=0
PASS D.tap_pulses tap4 ff_27 0 <=0
PASS D.tap_pulses tap4 ff_125 0 <=0
PASS D.tap_pulses tap4 sf_-40 0 <=0
PASS D.tap_pulses tap4 sf_27 0 <=0
PASS D.tap_pulses tap4 sf_125 0 <=0
PASS D.tap_pulses tap4 fs_-40 0 <=0
PASS D.tap_pulses tap4 fs_27 0 <=0
PASS D.tap_pulses tap4 fs_125 0 <=0
PASS D.tap_pulses tap5 tt_-40 0 <=0
PASS D.tap_pulses tap5 tt_27 0 <=0
PASS D.tap_pulses tap5 tt_125 0 <=0
PASS D.tap_pulses tap5 ss_-40 0 <=0
PASS D.tap_pulses tap5 ss_27 0 <=0
PASS D.tap_pulses tap5 ss_125 0 <=0
PASS D.tap_pulses tap5 ff_-40 0 <=0
PASS D.tap_pulses tap5 ff_27 0 <=0
PASS D.tap_pulses tap5 ff_125 0 <=0
PASS D.tap_pulses tap5 sf_-40 0 <=0
PASS D.tap_pulses tap5 sf_27 0 <=0
PASS D.tap_pulses tap5 sf_125 0 <=0
PASS D.tap_pulses tap5 fs_-40 0 <=0
PASS D.tap_pulses tap5 fs_27 0 <=0
PASS D.tap_pulses tap5 fs_125 0 <=0
PASS D.tap_pulses tap6 tt_-40 0 <=0
PASS D.tap_pulses tap6 tt_27 0 <=0
PASS D.tap_pulses tap6 tt_125 0 <=0
PASS D.tap_pulses tap6 ss_-40 0 <=0
PASS D.tap_pulses tap6 ss_27 0 <=0
PASS D.tap_pulses tap6 ss_125 0 <=0
PASS D.tap_pulses tap6 ff_-40 0 <=0
PASS D.tap_pulses tap6 ff_27 0 <=0
PASS D.tap_pulses tap6 ff_125 0 <=0
PASS D.tap_pulses tap6 sf_-40 0 <=0
PASS D.tap_pulses tap6 sf_27 0 <=0
PASS D.tap_pulses tap6 sf_125 0 <=0
PASS D.tap_pulses tap6 fs_-40 0 <=0
PASS D.tap_pulses tap6 fs_27 0 <=0
PASS D.tap_pulses tap6 fs_125 0 <=0
PASS D.tap_pulses tap7 tt_-40 0 <=0
PASS D.tap_pulses tap7 tt_27 0 <=0
PASS D.tap_pulses tap7 tt_125 0 <=0
PASS D.tap_pulses tap7 ss_-40 0 <=0
PASS D.tap_pulses tap7 ss_27 0 <=0
PASS D.tap_pulses tap7 ss_125 0 <=0
PASS D.tap_pulses tap7 ff_-40 0 <=0
PASS D.tap_pulses tap7 ff_27 0 <=0
PASS D.tap_pulses tap7 ff_125 0 <=0
PASS D.tap_pulses tap7 sf_-40 0 <=0
PASS D.tap_pulses tap7 sf_27 0 <=0
PASS D.tap_pulses tap7 sf_125 0 <=0
PASS D.tap_pulses tap7 fs_-40 0 <=0
PASS D.tap_pulses tap7 fs_27 0 <=0
PASS D.tap_pulses tap7 fs_125 0 <=0
PASS D.tap_pulses tap8 tt_-40 0 <=0
PASS D.tap_pulses tap8 tt_27 0 <=0
PASS D.tap_pulses tap8 tt_125 0 <=0
PASS D.tap_pulses tap8 ss_-40 0 <=0
PASS D.tap_pulses tap8 ss_27 0 <=0
PASS D.tap_pulses tap8 ss_125 0 <=0
PASS D.tap_pulses tap8 ff_-40 0 <=0
PASS D.tap_pulses tap8 ff_27 0 <=0
PASS D.tap_pulses tap8 ff_125 0 <=0
PASS D.tap_pulses tap8 sf_-40 0 <=0
PASS D.tap_pulses tap8 sf_27 0 <=0
PASS D.tap_pulses tap8 sf_125 0 <=0
PASS D.tap_pulses tap8 fs_-40 0 <=0
PASS D.tap_pulses tap8 fs_27 0 <=0
PASS D.tap_pulses tap8 fs_125 0 <=0
PASS D.tap_high_time tap0 tt_-40 0.495204 >=0.25,<=0.75
PASS D.tap_high_time tap0 tt_27 0.496402 >=0.25,<=0.75
PASS D.tap_high_time tap0 tt_125 0.50305 >=0.25,<=0.75
PASS D.tap_high_time tap0 ss_-40 0.495569 >=0.25,<=0.75
PASS D.tap_high_time tap0 ss_27 0.497364 >=0.25,<=0.75
PASS D.tap_high_time tap0 ss_125 0.503118 >=0.25,<=0.75
PASS D.tap_high_time tap0 ff_-40 0.494428 >=0.25,<=0.75
PASS D.tap_high_time tap0 ff_27 0.495008 >=0.25,<=0.75
PASS D.tap_high_time tap0 ff_125 0.503274 >=0.25,<=0.75
PASS D.tap_high_time tap0 sf_-40 0.492909 >=0.25,<=0.75
PASS D.tap_high_time tap0 sf_27 0.492575 >=0.25,<=0.75
PASS D.tap_high_time tap0 sf_125 0.494537 >=0.25,<=0.75
PASS D.tap_high_time tap0 fs_-40 0.49829 >=0.25,<=0.75
PASS D.tap_high_time tap0 fs_27 0.502692 >=0.25,<=0.75
PASS D.tap_high_time tap0 fs_125 0.512262 >=0.25,<=0.75
PASS D.tap_high_time tap1 tt_-40 0.487808 >=0.25,<=0.75
PASS D.tap_high_time tap1 tt_27 0.489645 >=0.25,<=0.75
PASS D.tap_high_time tap1 tt_125 0.496738 >=0.25,<=0.75
PASS D.tap_high_time tap1 ss_-40 0.488964 >=0.25,<=0.75
PASS D.tap_high_time tap1 ss_27 0.491438 >=0.25,<=0.75
PASS D.tap_high_time tap1 ss_125 0.50335 >=0.25,<=0.75
PASS D.tap_high_time tap1 ff_-40 0.486126 >=0.25,<=0.75
PASS D.tap_high_time tap1 ff_27 0.487795 >=0.25,<=0.75
PASS D.tap_high_time tap1 ff_125 0.495025 >=0.25,<=0.75
PASS D.tap_high_time tap1 sf_-40 0.484404 >=0.25,<=0.75
PASS D.tap_high_time tap1 sf_27 0.484835 >=0.25,<=0.75
PASS D.tap_high_time tap1 sf_125 0.487722 >=0.25,<=0.75
PASS D.tap_high_time tap1 fs_-40 0.493116 >=0.25,<=0.75
PASS D.tap_high_time tap1 fs_27 0.498469 >=0.25,<=0.75
PASS D.tap_high_time tap1 fs_125 0.511987 >=0.25,<=0.75
PASS D.tap_high_time tap2 tt_-40 0.481825 >=0.25,<=0.75
PASS D.tap_high_time tap2 tt_27 0.483902 >=0.25,<=0.75
PASS D.tap_high_time tap2 tt_125 0.491985 >=0.25,<=0.75
PASS D.tap_high_time tap2 ss_-40 0.483769 >=0.25,<=0.75
PASS D.tap_high_time tap2 ss_27 0.486595 >=0.25,<=0.75
PASS D.tap_high_time tap2 ss_125 0.494433 >=0.25,<=0.75
PASS D.tap_high_time tap2 ff_-40 0.479552 >=0.25,<=0.75
PASS D.tap_high_time tap2 ff_27 0.481388 >=0.25,<=0.75
PASS D.tap_high_time tap2 ff_125 0.489876 >=0.25,<=0.75
PASS D.tap_high_time tap2 sf_-40 0.477303 >=0.25,<=0.75
PASS D.tap_high_time tap2 sf_27 0.47773 >=0.25,<=0.75
PASS D.tap_high_time tap2 sf_125 0.480774 >=0.25,<=0.75
PASS D.tap_high_time tap2 fs_-40 0.488828 >=0.25,<=0.75
PASS D.tap_high_time tap2 fs_27 0.495145 >=0.25,<=0.75
PASS D.tap_high_time tap2 fs_125 0.511821 >=0.25,<=0.75
PASS D.tap_high_time tap3 tt_-40 0.483112 >=0.25,<=0.75
PASS D.tap_high_time tap3 tt_27 0.484914 >=0.25,<=0.75
PASS D.tap_high_time tap3 tt_125 0.493803 >=0.25,<=0.75
PASS D.tap_high_time tap3 ss_-40 0.485531 >=0.25,<=0.75
PASS D.tap_high_time tap3 ss_27 0.488202 >=0.25,<=0.75
PASS D.tap_high_time tap3 ss_125 0.507068 >=0.25,<=0.75
PASS D.tap_high_time tap3 ff_-40 0.480377 >=0.25,<=0.75
PASS D.tap_high_time tap3 ff_27 0.482197 >=0.25,<=0.75
PASS D.tap_high_time tap3 ff_125 0.491738 >=0.25,<=0.75
PASS D.tap_high_time tap3 sf_-40 0.477303 >=0.25,<=0.75
PASS D.tap_high_time tap3 sf_27 0.477004 >=0.25,<=0.75
PASS D.tap_high_time tap3 sf_125 0.48027 >=0.25,<=0.75
PASS D.tap_high_time tap3 fs_-40 0.491197 >=0.25,<=0.75
PASS D.tap_high_time tap3 fs_27 0.498793 >=0.25,<=0.75
PASS D.tap_high_time tap3 fs_125 0.517552 >=0.25,<=0.75
PASS D.tap_high_time tap4 tt_-40 0.486663 >=0.25,<=0.75
PASS D.tap_high_time tap4 tt_27 0.491113 >=0.25,<=0.75
PASS D.tap_high_time tap4 tt_125 0.506545 >=0.25,<=0.75
PASS D.tap_high_time tap4 ss_-40 0.48941 >=0.25,<=0.75
PASS D.tap_high_time tap4 ss_27 0.494236 >=0.25,<=0.75
PASS D.tap_high_time tap4 ss_125 0.512382 >=0.25,<=0.75
PASS D.tap_high_time tap4 ff_-40 0.485381 >=0.25,<=0.75
PASS D.tap_high_time tap4 ff_27 0.489076 >=0.25,<=0.75
PASS D.tap_high_time tap4 ff_125 0.503122 >=0.25,<=0.75
PASS D.tap_high_time tap4 sf_-40 0.48166 >=0.25,<=0.75
PASS D.tap_high_time tap4 sf_27 0.481797 >=0.25,<=0.75
PASS D.tap_high_time tap4 sf_125 0.486048 >=0.25,<=0.75
PASS D.tap_high_time tap4 fs_-40 0.493387 >=0.25,<=0.75
PASS D.tap_high_time tap4 fs_27 0.507951 >=0.25,<=0.75
PASS D.tap_high_time tap4 fs_125 0.531814 >=0.25,<=0.75
PASS D.tap_high_time tap5 tt_-40 0.488273 >=0.25,<=0.75
PASS D.tap_high_time tap5 tt_27 0.495742 >=0.25,<=0.75
PASS D.tap_high_time tap5 tt_125 0.511825 >=0.25,<=0.75
PASS D.tap_high_time tap5 ss_-40 0.490976 >=0.25,<=0.75
PASS D.tap_high_time tap5 ss_27 0.501009 >=0.25,<=0.75
PASS D.tap_high_time tap5 ss_125 0.518371 >=0.25,<=0.75
PASS D.tap_high_time tap5 ff_-40 0.487473 >=0.25,<=0.75
PASS D.tap_high_time tap5 ff_27 0.493677 >=0.25,<=0.75
PASS D.tap_high_time tap5 ff_125 0.509047 >=0.25,<=0.75
PASS D.tap_high_time tap5 sf_-40 0.483789 >=0.25,<=0.75
PASS D.tap_high_time tap5 sf_27 0.487666 >=0.25,<=0.75
PASS D.tap_high_time tap5 sf_125 0.493264 >=0.25,<=0.75
PASS D.tap_high_time tap5 fs_-40 0.50683 >=0.25,<=0.75
PASS D.tap_high_time tap5 fs_27 0.517857 >=0.25,<=0.75
PASS D.tap_high_time tap5 fs_125 0.547237 >=0.25,<=0.75
PASS D.tap_high_time tap6 tt_-40 0.489959 >=0.25,<=0.75
PASS D.tap_high_time tap6 tt_27 0.507239 >=0.25,<=0.75
PASS D.tap_high_time tap6 tt_125 0.521009 >=0.25,<=0.75
PASS D.tap_high_time tap6 ss_-40 0.492686 >=0.25,<=0.75
PASS D.tap_high_time tap6 ss_27 0.50847 >=0.25,<=0.75
PASS D.tap_high_time tap6 ss_125 0.524389 >=0.25,<=0.75
PASS D.tap_high_time tap6 ff_-40 0.489582 >=0.25,<=0.75
PASS D.tap_high_time tap6 ff_27 0.505553 >=0.25,<=0.75
PASS D.tap_high_time tap6 ff_125 0.519037 >=0.25,<=0.75
PASS D.tap_high_time tap6 sf_-40 0.485014 >=0.25,<=0.75
PASS D.tap_high_time tap6 sf_27 0.489926 >=0.25,<=0.75
PASS D.tap_high_time tap6 sf_125 0.501777 >=0.25,<=0.75
PASS D.tap_high_time tap6 fs_-40 0.515482 >=0.25,<=0.75
PASS D.tap_high_time tap6 fs_27 0.528464 >=0.25,<=0.75
PASS D.tap_high_time tap6 fs_125 0.563282 >=0.25,<=0.75
PASS D.tap_high_time tap7 tt_-40 0.491598 >=0.25,<=0.75
PASS D.tap_high_time tap7 tt_27 0.514572 >=0.25,<=0.75
PASS D.tap_high_time tap7 tt_125 0.530525 >=0.25,<=0.75
PASS D.tap_high_time tap7 ss_-40 0.508649 >=0.25,<=0.75
PASS D.tap_high_time tap7 ss_27 0.51552 >=0.25,<=0.75
PASS D.tap_high_time tap7 ss_125 0.533249 >=0.25,<=0.75
PASS D.tap_high_time tap7 ff_-40 0.491589 >=0.25,<=0.75
PASS D.tap_high_time tap7 ff_27 0.513428 >=0.25,<=0.75
PASS D.tap_high_time tap7 ff_125 0.528378 >=0.25,<=0.75
PASS D.tap_high_time tap7 sf_-40 0.486157 >=0.25,<=0.75
PASS D.tap_high_time tap7 sf_27 0.49172 >=0.25,<=0.75
PASS D.tap_high_time tap7 sf_125 0.508329 >=0.25,<=0.75
PASS D.tap_high_time tap7 fs_-40 0.523498 >=0.25,<=0.75
PASS D.tap_high_time tap7 fs_27 0.538075 >=0.25,<=0.75
PASS D.tap_high_time tap7 fs_125 0.576182 >=0.25,<=0.75
PASS D.tap_high_time tap8 tt_-40 0.489594 >=0.25,<=0.75
PASS D.tap_high_time tap8 tt_27 0.513864 >=0.25,<=0.75
PASS D.tap_high_time tap8 tt_125 0.531534 >=0.25,<=0.75
PASS D.tap_high_time tap8 ss_-40 0.492652 >=0.25,<=0.75
PASS D.tap_high_time tap8 ss_27 0.515032 >=0.25,<=0.75
PASS D.tap_high_time tap8 ss_125 0.534731 >=0.25,<=0.75
PASS D.tap_high_time tap8 ff_-40 0.489515 >=0.25,<=0.75
PASS D.tap_high_time tap8 ff_27 0.512761 >=0.25,<=0.75
PASS D.tap_high_time tap8 ff_125 0.528835 >=0.25,<=0.75
PASS D.tap_high_time tap8 sf_-40 0.483925 >=0.25,<=0.75
PASS D.tap_high_time tap8 sf_27 0.490517 >=0.25,<=0.75
PASS D.tap_high_time tap8 sf_125 0.508504 >=0.25,<=0.75
PASS D.tap_high_time tap8 fs_-40 0.52274 >=0.25,<=0.75
PASS D.tap_high_time tap8 fs_27 0.538926 >=0.25,<=0.75
PASS D.tap_high_time tap8 fs_125 0.579856 >=0.25,<=0.75
PASS D.line_current - tt_-40 185.697 <=250
PASS D.line_current - tt_27 189.08 <=250
PASS D.line_current - tt_125 199.91 <=250
PASS D.line_current - ss_-40 185.172 <=250
PASS D.line_current - ss_27 187.868 <=250
PASS D.line_current - ss_125 195.792 <=250
PASS D.line_current - ff_-40 186.531 <=250
PASS D.line_current - ff_27 191.4 <=250
PASS D.line_current - ff_125 206.71 <=250
PASS D.line_current - sf_-40 186.257 <=250
PASS D.line_current - sf_27 189.096 <=250
PASS D.line_current - sf_125 198.927 <=250
PASS D.line_current - fs_-40 185.045 <=250
PASS D.line_current - fs_27 189.104 <=250
PASS D.line_current - fs_125 201.157 <=250
PASS D.line_area - - 0.003571 <=0.006
PASS D.mc_tap_high_time - sf_mm_-40 0.465139 >=0.25,<=0.75
PASS D.mc_tap_high_time - fs_mm_125 0.56796 >=0.25,<=0.75
PASS D.mc_tap_pulses - sf_mm_-40 0 <=0
PASS D.mc_tap_pulses - fs_mm_125 0 <=0
PASS D.mc_samples - sf_mm_-40 40 >=40,<=40
PASS D.mc_samples - fs_mm_125 40 >=40,<=40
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
WORST PASS SO.independent worst 0 at - -, limit <=0 count; 0 of 1 figures fail or are missing
WORST PASS D.delay_fast_end worst 3.31237 at - ss_125, limit <=4.0 ns; 0 of 15 figures fail or are missing
WORST PASS D.delay_slow_end worst 17.9931 at - sf_125, limit >=10.0 ns; 0 of 15 figures fail or are missing
WORST PASS D.tap_pulses worst 0 at tap0 tt_-40, limit <=0 count; 0 of 135 figures fail or are missing
WORST PASS D.tap_high_time worst 0.579856 at tap8 fs_125, limit >=0.25,<=0.75 T; 0 of 135 figures fail or are missing
WORST PASS D.line_current worst 206.71 at - ff_125, limit <=250 uA; 0 of 15 figures fail or are missing
WORST PASS D.line_area worst 0.003571 at - -, limit <=0.006 mm2; 0 of 1 figures fail or are missing
WORST PASS D.mc_tap_high_time worst 0.56796 at - fs_mm_125, limit >=0.25,<=0.75 T; 0 of 2 figures fail or are missing
WORST PASS D.mc_tap_pulses worst 0 at - sf_mm_-40, limit <=0 count; 0 of 2 figures fail or are missing
WORST PASS D.mc_samples worst 40 at - sf_mm_-40, limit >=40,<=40 count; 0 of 2 figures fail or are missing
check: size 8, form full, 16 gating rows, 329 figures PASS, 0 FAIL (missing counted as FAIL); 25 rows not built; files: build/line8/signoff/drc.fig, build/line8/signoff/klayout.fig, build/line8/signoff/lvs.fig, build/line8/signoff/pex.fig, build/line8/signoff/guard.fig, build/line8/signoff/joined.fig, build/line8/bench/figures.txt, build/line8/independent/independent.txt
check: PASS
```

## Not run for these figures

- The phase-step row under mismatch: the Monte Carlo here judges high time and pulses only; trim loads and the trim controller are not built.
- Jitter: no noise sources in these benches.
- Lock: no closed loop (phase detector, charge pump, loop filter are not built); the 'lock point' is a control voltage found by searching the line's delay with the delay-locked loop open (the line's own duty-cycle loop is closed).
- Supply variation (only vdd = 1.8 V).
- Resistance extraction (the post-layout netlist, when used, has capacitances only).
- Benches of N = 4 and N = 16 lines (their DRC and LVS run in tests/compiler.test).
