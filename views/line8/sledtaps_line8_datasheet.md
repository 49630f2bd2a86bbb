# sledtaps_line8 datasheet

8-stage current-starved delay line of sled-taps: 8 equally spaced phases of the input,
for a delay-locked loop that sets vctrl so that tap0 -> tap8 spans one period; a duty-cycle
loop inside the line holds the taps' high time near half a period.

Figures measured by the benches of sled-taps (ngspice, kit sky130A combined models), run:

    tclsh benches/run.tcl -netlist {build/line8/signoff/sledtaps_line8_pex.spice} -out {build/line8/bench} -cell sledtaps_line8 -size 8 -jobs 6 -points {tt_27 tt_-40 tt_125 ss_-40 ss_27 ss_125 ff_-40 ff_27 ff_125 sf_-40 sf_27 sf_125 fs_-40 fs_27 fs_125} -mc_points {{sf_mm_-40 100} {fs_mm_125 250}} -mc_samples 40 -mc_first_seed 1; netlist build/line8/signoff/sledtaps_line8_pex.spice; commit cc15c5f; date 2026-12-18T02:48:17Z

Netlist: post-layout, from Magic's extraction of a flattened copy of the delivered GDS
with capacitance only (C-only, no resistance extraction), as the sign-off flow runs it.
Layout measured (the figures file's build line): gds sha256 09dee414447805df17a7df605675a038dc46e9264af8b3a4ddd32d7823bb7ebd sledtaps_line8.gds.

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
| tt_27 | 2.761 | 33.263 | 189.07 | 0.4839 (tap2) | 0.5135 (tap7) | 0.4839 (tap2) | 0 (tap0) |
| tt_-40 | 2.5811 | 58.447 | 185.7 | 0.4817 (tap2) | 0.5082 (tap7) | 0.4817 (tap2) | 0 (tap0) |
| tt_125 | 3.0015 | 21.492 | 199.9 | 0.4918 (tap2) | 0.5315 (tap8) | 0.5315 (tap8) | 0 (tap0) |
| ss_-40 | 2.8762 | 78.48 | 185.19 | 0.4832 (tap2) | 0.5084 (tap7) | 0.4832 (tap2) | 0 (tap0) |
| ss_27 | 3.077 | 40.737 | 187.87 | 0.4863 (tap2) | 0.515 (tap7) | 0.515 (tap7) | 0 (tap0) |
| ss_125 | 3.3204 | 24.406 | 195.76 | 0.4943 (tap2) | 0.5351 (tap8) | 0.5351 (tap8) | 0 (tap0) |
| ff_-40 | 2.3121 | 44.44 | 186.5 | 0.4793 (tap2) | 0.5084 (tap7) | 0.4793 (tap2) | 0 (tap0) |
| ff_27 | 2.4956 | 27.647 | 191.36 | 0.4813 (tap2) | 0.5135 (tap7) | 0.4813 (tap2) | 0 (tap0) |
| ff_125 | 2.7322 | 19.132 | 206.69 | 0.4897 (tap2) | 0.5295 (tap8) | 0.5295 (tap8) | 0 (tap0) |
| sf_-40 | 2.6659 | 39.69 | 186.27 | 0.4777 (tap2) | 0.4991 (tap7) | 0.4777 (tap2) | 0 (tap0) |
| sf_27 | 2.7942 | 25.366 | 189.07 | 0.4767 (tap3) | 0.5002 (tap7) | 0.4767 (tap3) | 0 (tap0) |
| sf_125 | 2.9629 | 17.993 | 198.92 | 0.4803 (tap3) | 0.5085 (tap8) | 0.4803 (tap3) | 0 (tap0) |
| fs_-40 | 2.513 | 94.613 | 185.04 | 0.4888 (tap2) | 0.524 (tap7) | 0.524 (tap7) | 0 (tap0) |
| fs_27 | 2.7421 | 45.771 | 189.09 | 0.495 (tap2) | 0.5401 (tap8) | 0.5401 (tap8) | 0 (tap0) |
| fs_125 | 3.0436 | 26.511 | 201.14 | 0.5105 (tap0) | 0.5855 (tap8) | 0.5855 (tap8) | 0 (tap0) |

High fraction per tap (the value farthest from 0.5 over both frequencies and every counted period; row D.tap_high_time):

| point | tap0 | tap1 | tap2 | tap3 | tap4 | tap5 | tap6 | tap7 | tap8 |
|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 0.4964 | 0.4897 | 0.4839 | 0.4848 | 0.4911 | 0.49575 | 0.5063 | 0.5135 | 0.5127 |
| tt_-40 | 0.49525 | 0.4877 | 0.4817 | 0.4829 | 0.48675 | 0.48825 | 0.49 | 0.4915 | 0.4895 |
| tt_125 | 0.50325 | 0.4966 | 0.4918 | 0.4936 | 0.507 | 0.51225 | 0.521 | 0.5306 | 0.5315 |
| ss_-40 | 0.49575 | 0.4884 | 0.4832 | 0.4849 | 0.48975 | 0.491 | 0.49275 | 0.5084 | 0.493 |
| ss_27 | 0.4973 | 0.4913 | 0.4863 | 0.4879 | 0.494 | 0.5007 | 0.5081 | 0.515 | 0.5146 |
| ss_125 | 0.5035 | 0.50375 | 0.4943 | 0.508 | 0.51325 | 0.51925 | 0.52575 | 0.5335 | 0.5351 |
| ff_-40 | 0.4943 | 0.4858 | 0.4793 | 0.4801 | 0.48525 | 0.48725 | 0.48925 | 0.49125 | 0.48925 |
| ff_27 | 0.4949 | 0.4877 | 0.4813 | 0.4821 | 0.489 | 0.49375 | 0.5055 | 0.5135 | 0.5128 |
| ff_125 | 0.5035 | 0.4948 | 0.4897 | 0.4916 | 0.5035 | 0.5092 | 0.5193 | 0.5288 | 0.5295 |
| sf_-40 | 0.493 | 0.4847 | 0.4777 | 0.4778 | 0.4822 | 0.484 | 0.48525 | 0.48625 | 0.484 |
| sf_27 | 0.4925 | 0.4846 | 0.4773 | 0.4767 | 0.4815 | 0.4872 | 0.49 | 0.49175 | 0.4905 |
| sf_125 | 0.4945 | 0.4876 | 0.4808 | 0.4803 | 0.486 | 0.4933 | 0.50225 | 0.5084 | 0.5085 |
| fs_-40 | 0.49825 | 0.493 | 0.4888 | 0.491 | 0.4935 | 0.5071 | 0.5158 | 0.524 | 0.5233 |
| fs_27 | 0.5025 | 0.4984 | 0.495 | 0.4988 | 0.5084 | 0.5185 | 0.5292 | 0.539 | 0.5401 |
| fs_125 | 0.5126 | 0.513 | 0.5127 | 0.5195 | 0.5346 | 0.551 | 0.568 | 0.5813 | 0.5855 |

## Monte Carlo (mismatch)

Each sample: the kit's mismatch section of the point's corner at the point's temperature, a fixed seed (seeds 1 to 40, one per sample), the line locked at the point's frequency. Figures over every sample, every tap and every counted period.
Limits: mc_tap_high_fraction 0.25 .. 0.75 T (row D.mc_tap_high_time); mc_tap_missing_pulses <= 0 count (row D.mc_tap_pulses); mc_samples_measured 40 .. 40 count (row D.mc_samples).

| point | frequency (MHz) | samples measured | high fraction farthest from 0.5 | most missing pulses |
|---|---|---|---|---|
| sf_mm_-40 | 100 | 40 | 0.4653 | 0 |
| fs_mm_125 | 250 | 40 | 0.57 | 0 |

Informative figures of the same samples (the benches' informative file, as written):

| figure | item | point | value |
|---|---|---|---|
| mc_lock_vctrl_least_v | - | sf_mm_-40 | 0.84344 |
| mc_lock_vctrl_greatest_v | - | sf_mm_-40 | 0.84613 |
| mc_tap_high_fraction_least | - | sf_mm_-40 | 0.4653 |
| mc_tap_high_fraction_greatest | - | sf_mm_-40 | 0.5144 |
| mc_step_worst_error_ps | - | sf_mm_-40 | 42 |
| mc_period_ns | - | sf_mm_-40 | 10 |
| mc_cpu_s | - | sf_mm_-40 | 3250.2 |
| mc_lock_vctrl_least_v | - | fs_mm_125 | 1.0834 |
| mc_lock_vctrl_greatest_v | - | fs_mm_125 | 1.0882 |
| mc_tap_high_fraction_least | - | fs_mm_125 | 0.50525 |
| mc_tap_high_fraction_greatest | - | fs_mm_125 | 0.57 |
| mc_step_worst_error_ps | - | fs_mm_125 | 13 |
| mc_period_ns | - | fs_mm_125 | 4 |
| mc_cpu_s | - | fs_mm_125 | 16327 |

## More figures of the same run (informative)

| point | line_delay_rise_at_vctrl_max_ns (ns) | line_delay_fall_at_vctrl_max_ns (ns) | line_delay_rise_at_vctrl_min_ns (ns) | line_delay_fall_at_vctrl_min_ns (ns) | lock_vctrl_v (f250mhz) (V) | lock_line_delay_rise_ns (f250mhz) (ns) | lock_line_delay_fall_ns (f250mhz) (ns) | lock_vctrl_v (f100mhz) (V) | lock_line_delay_rise_ns (f100mhz) (ns) | lock_line_delay_fall_ns (f100mhz) (ns) | line_supply_current_f100mhz_ua (uA) | in -> tap0 rise / fall at the 250 MHz lock point (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 2.4909 | 2.761 | 33.263 | 34.64 | 1.0795 | 4.001 | 4.0137 | 0.8407 | 10.001 | 10.162 | 76.646 | 0.483 / 0.47237 |
| tt_-40 | 2.3251 | 2.5811 | 58.447 | 62.255 | 1.0741 | 3.9973 | 3.975 | 0.86577 | 10.002 | 10.106 | 73.184 | 0.487 / 0.468 |
| tt_125 | 2.6238 | 3.0015 | 21.492 | 22.36 | 1.0764 | 4.001 | 4.085 | 0.80968 | 9.999 | 10.299 | 90.508 | 0.467 / 0.48 |
| ss_-40 | 2.5722 | 2.8762 | 78.48 | 89.26 | 1.1159 | 4 | 3.989 | 0.88938 | 10.003 | 10.109 | 72.622 | 0.478 / 0.461 |
| ss_27 | 2.7527 | 3.077 | 40.737 | 42.74 | 1.125 | 4.001 | 4.0328 | 0.86293 | 10.007 | 10.179 | 74.774 | 0.475 / 0.467 |
| ss_125 | 2.8761 | 3.3204 | 24.406 | 25.618 | 1.1196 | 4 | 4.1253 | 0.82691 | 10.007 | 10.333 | 84.855 | 0.465 / 0.47863 |
| ff_-40 | 2.1002 | 2.3121 | 44.44 | 46.187 | 1.0369 | 3.999 | 3.975 | 0.84335 | 10.001 | 10.124 | 74.251 | 0.494 / 0.475 |
| ff_27 | 2.2587 | 2.4956 | 27.647 | 28.292 | 1.0416 | 4.001 | 4.007 | 0.82076 | 9.9996 | 10.178 | 79.558 | 0.488 / 0.476 |
| ff_125 | 2.4005 | 2.7322 | 19.132 | 19.772 | 1.0436 | 4.0004 | 4.063 | 0.7946 | 9.998 | 10.28 | 98.019 | 0.464 / 0.478 |
| sf_-40 | 2.419 | 2.6659 | 39.69 | 40.57 | 1.0647 | 4 | 3.9636 | 0.84469 | 10.002 | 10.036 | 73.444 | 0.491 / 0.46363 |
| sf_27 | 2.569 | 2.7942 | 25.51 | 25.366 | 1.0721 | 4.001 | 3.9882 | 0.82099 | 9.9998 | 10.06 | 76.437 | 0.489 / 0.464 |
| sf_125 | 2.6827 | 2.9629 | 17.995 | 17.993 | 1.0705 | 4 | 4.035 | 0.79109 | 9.999 | 10.139 | 89.015 | 0.475 / 0.464 |
| fs_-40 | 2.2603 | 2.513 | 94.613 | 135.27 | 1.0862 | 3.999 | 4.0057 | 0.88647 | 10.003 | 10.239 | 72.966 | 0.484 / 0.477 |
| fs_27 | 2.4384 | 2.7421 | 45.771 | 59.1 | 1.09 | 3.999 | 4.057 | 0.86012 | 10 | 10.374 | 76.918 | 0.478 / 0.485 |
| fs_125 | 2.5906 | 3.0436 | 26.511 | 32.336 | 1.0853 | 4.001 | 4.1744 | 0.82786 | 10.01 | 10.734 | 92.04 | 0.459 / 0.501 |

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
PASS D.delay_fast_end - tt_-40 2.58109 <=4.0
PASS D.delay_fast_end - tt_27 2.76099 <=4.0
PASS D.delay_fast_end - tt_125 3.0015 <=4.0
PASS D.delay_fast_end - ss_-40 2.87624 <=4.0
PASS D.delay_fast_end - ss_27 3.077 <=4.0
PASS D.delay_fast_end - ss_125 3.3204 <=4.0
PASS D.delay_fast_end - ff_-40 2.31214 <=4.0
PASS D.delay_fast_end - ff_27 2.49559 <=4.0
PASS D.delay_fast_end - ff_125 2.73217 <=4.0
PASS D.delay_fast_end - sf_-40 2.66587 <=4.0
PASS D.delay_fast_end - sf_27 2.79425 <=4.0
PASS D.delay_fast_end - sf_125 2.96287 <=4.0
PASS D.delay_fast_end - fs_-40 2.513 <=4.0
PASS D.delay_fast_end - fs_27 2.7421 <=4.0
PASS D.delay_fast_end - fs_125 3.04364 <=4.0
PASS D.delay_slow_end - tt_-40 58.447 >=10.0
PASS D.delay_slow_end - tt_27 33.2627 >=10.0
PASS D.delay_slow_end - tt_125 21.4917 >=10.0
PASS D.delay_slow_end - ss_-40 78.48 >=10.0
PASS D.delay_slow_end - ss_27 40.7367 >=10.0
PASS D.delay_slow_end - ss_125 24.406 >=10.0
PASS D.delay_slow_end - ff_-40 44.44 >=10.0
PASS D.delay_slow_end - ff_27 27.647 >=10.0
PASS D.delay_slow_end - ff_125 19.1323 >=10.0
PASS D.delay_slow_end - sf_-40 39.69 >=10.0
PASS D.delay_slow_end - sf_27 25.366 >=10.0
PASS D.delay_slow_end - sf_125 17.9927 >=10.0
PASS D.delay_slow_end - fs_-40 94.613 >=10.0
PASS D.delay_slow_end - fs_27 45.771 >=10.0
PASS D.delay_slow_end - fs_125 26.511 >=10.0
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
PASS D.tap_high_time tap0 tt_-40 0.49525 >=0.25,<=0.75
PASS D.tap_high_time tap0 tt_27 0.4964 >=0.25,<=0.75
PASS D.tap_high_time tap0 tt_125 0.50325 >=0.25,<=0.75
PASS D.tap_high_time tap0 ss_-40 0.49575 >=0.25,<=0.75
PASS D.tap_high_time tap0 ss_27 0.4973 >=0.25,<=0.75
PASS D.tap_high_time tap0 ss_125 0.5035 >=0.25,<=0.75
PASS D.tap_high_time tap0 ff_-40 0.4943 >=0.25,<=0.75
PASS D.tap_high_time tap0 ff_27 0.4949 >=0.25,<=0.75
PASS D.tap_high_time tap0 ff_125 0.5035 >=0.25,<=0.75
PASS D.tap_high_time tap0 sf_-40 0.493 >=0.25,<=0.75
PASS D.tap_high_time tap0 sf_27 0.4925 >=0.25,<=0.75
PASS D.tap_high_time tap0 sf_125 0.4945 >=0.25,<=0.75
PASS D.tap_high_time tap0 fs_-40 0.49825 >=0.25,<=0.75
PASS D.tap_high_time tap0 fs_27 0.5025 >=0.25,<=0.75
PASS D.tap_high_time tap0 fs_125 0.5126 >=0.25,<=0.75
PASS D.tap_high_time tap1 tt_-40 0.4877 >=0.25,<=0.75
PASS D.tap_high_time tap1 tt_27 0.4897 >=0.25,<=0.75
PASS D.tap_high_time tap1 tt_125 0.4966 >=0.25,<=0.75
PASS D.tap_high_time tap1 ss_-40 0.4884 >=0.25,<=0.75
PASS D.tap_high_time tap1 ss_27 0.4913 >=0.25,<=0.75
PASS D.tap_high_time tap1 ss_125 0.50375 >=0.25,<=0.75
PASS D.tap_high_time tap1 ff_-40 0.4858 >=0.25,<=0.75
PASS D.tap_high_time tap1 ff_27 0.4877 >=0.25,<=0.75
PASS D.tap_high_time tap1 ff_125 0.4948 >=0.25,<=0.75
PASS D.tap_high_time tap1 sf_-40 0.4847 >=0.25,<=0.75
PASS D.tap_high_time tap1 sf_27 0.4846 >=0.25,<=0.75
PASS D.tap_high_time tap1 sf_125 0.4876 >=0.25,<=0.75
PASS D.tap_high_time tap1 fs_-40 0.493 >=0.25,<=0.75
PASS D.tap_high_time tap1 fs_27 0.4984 >=0.25,<=0.75
PASS D.tap_high_time tap1 fs_125 0.513 >=0.25,<=0.75
PASS D.tap_high_time tap2 tt_-40 0.4817 >=0.25,<=0.75
PASS D.tap_high_time tap2 tt_27 0.4839 >=0.25,<=0.75
PASS D.tap_high_time tap2 tt_125 0.4918 >=0.25,<=0.75
PASS D.tap_high_time tap2 ss_-40 0.4832 >=0.25,<=0.75
PASS D.tap_high_time tap2 ss_27 0.4863 >=0.25,<=0.75
PASS D.tap_high_time tap2 ss_125 0.4943 >=0.25,<=0.75
PASS D.tap_high_time tap2 ff_-40 0.4793 >=0.25,<=0.75
PASS D.tap_high_time tap2 ff_27 0.4813 >=0.25,<=0.75
PASS D.tap_high_time tap2 ff_125 0.4897 >=0.25,<=0.75
PASS D.tap_high_time tap2 sf_-40 0.4777 >=0.25,<=0.75
PASS D.tap_high_time tap2 sf_27 0.4773 >=0.25,<=0.75
PASS D.tap_high_time tap2 sf_125 0.4808 >=0.25,<=0.75
PASS D.tap_high_time tap2 fs_-40 0.4888 >=0.25,<=0.75
PASS D.tap_high_time tap2 fs_27 0.495 >=0.25,<=0.75
PASS D.tap_high_time tap2 fs_125 0.5127 >=0.25,<=0.75
PASS D.tap_high_time tap3 tt_-40 0.4829 >=0.25,<=0.75
PASS D.tap_high_time tap3 tt_27 0.4848 >=0.25,<=0.75
PASS D.tap_high_time tap3 tt_125 0.4936 >=0.25,<=0.75
PASS D.tap_high_time tap3 ss_-40 0.4849 >=0.25,<=0.75
PASS D.tap_high_time tap3 ss_27 0.4879 >=0.25,<=0.75
PASS D.tap_high_time tap3 ss_125 0.508 >=0.25,<=0.75
PASS D.tap_high_time tap3 ff_-40 0.4801 >=0.25,<=0.75
PASS D.tap_high_time tap3 ff_27 0.4821 >=0.25,<=0.75
PASS D.tap_high_time tap3 ff_125 0.4916 >=0.25,<=0.75
PASS D.tap_high_time tap3 sf_-40 0.4778 >=0.25,<=0.75
PASS D.tap_high_time tap3 sf_27 0.4767 >=0.25,<=0.75
PASS D.tap_high_time tap3 sf_125 0.4803 >=0.25,<=0.75
PASS D.tap_high_time tap3 fs_-40 0.491 >=0.25,<=0.75
PASS D.tap_high_time tap3 fs_27 0.4988 >=0.25,<=0.75
PASS D.tap_high_time tap3 fs_125 0.5195 >=0.25,<=0.75
PASS D.tap_high_time tap4 tt_-40 0.48675 >=0.25,<=0.75
PASS D.tap_high_time tap4 tt_27 0.4911 >=0.25,<=0.75
PASS D.tap_high_time tap4 tt_125 0.507 >=0.25,<=0.75
PASS D.tap_high_time tap4 ss_-40 0.48975 >=0.25,<=0.75
PASS D.tap_high_time tap4 ss_27 0.494 >=0.25,<=0.75
PASS D.tap_high_time tap4 ss_125 0.51325 >=0.25,<=0.75
PASS D.tap_high_time tap4 ff_-40 0.48525 >=0.25,<=0.75
PASS D.tap_high_time tap4 ff_27 0.489 >=0.25,<=0.75
PASS D.tap_high_time tap4 ff_125 0.5035 >=0.25,<=0.75
PASS D.tap_high_time tap4 sf_-40 0.4822 >=0.25,<=0.75
PASS D.tap_high_time tap4 sf_27 0.4815 >=0.25,<=0.75
PASS D.tap_high_time tap4 sf_125 0.486 >=0.25,<=0.75
PASS D.tap_high_time tap4 fs_-40 0.4935 >=0.25,<=0.75
PASS D.tap_high_time tap4 fs_27 0.5084 >=0.25,<=0.75
PASS D.tap_high_time tap4 fs_125 0.5346 >=0.25,<=0.75
PASS D.tap_high_time tap5 tt_-40 0.48825 >=0.25,<=0.75
PASS D.tap_high_time tap5 tt_27 0.49575 >=0.25,<=0.75
PASS D.tap_high_time tap5 tt_125 0.51225 >=0.25,<=0.75
PASS D.tap_high_time tap5 ss_-40 0.491 >=0.25,<=0.75
PASS D.tap_high_time tap5 ss_27 0.5007 >=0.25,<=0.75
PASS D.tap_high_time tap5 ss_125 0.51925 >=0.25,<=0.75
PASS D.tap_high_time tap5 ff_-40 0.48725 >=0.25,<=0.75
PASS D.tap_high_time tap5 ff_27 0.49375 >=0.25,<=0.75
PASS D.tap_high_time tap5 ff_125 0.5092 >=0.25,<=0.75
PASS D.tap_high_time tap5 sf_-40 0.484 >=0.25,<=0.75
PASS D.tap_high_time tap5 sf_27 0.4872 >=0.25,<=0.75
PASS D.tap_high_time tap5 sf_125 0.4933 >=0.25,<=0.75
PASS D.tap_high_time tap5 fs_-40 0.5071 >=0.25,<=0.75
PASS D.tap_high_time tap5 fs_27 0.5185 >=0.25,<=0.75
PASS D.tap_high_time tap5 fs_125 0.551 >=0.25,<=0.75
PASS D.tap_high_time tap6 tt_-40 0.49 >=0.25,<=0.75
PASS D.tap_high_time tap6 tt_27 0.5063 >=0.25,<=0.75
PASS D.tap_high_time tap6 tt_125 0.521 >=0.25,<=0.75
PASS D.tap_high_time tap6 ss_-40 0.49275 >=0.25,<=0.75
PASS D.tap_high_time tap6 ss_27 0.5081 >=0.25,<=0.75
PASS D.tap_high_time tap6 ss_125 0.52575 >=0.25,<=0.75
PASS D.tap_high_time tap6 ff_-40 0.48925 >=0.25,<=0.75
PASS D.tap_high_time tap6 ff_27 0.5055 >=0.25,<=0.75
PASS D.tap_high_time tap6 ff_125 0.5193 >=0.25,<=0.75
PASS D.tap_high_time tap6 sf_-40 0.48525 >=0.25,<=0.75
PASS D.tap_high_time tap6 sf_27 0.49 >=0.25,<=0.75
PASS D.tap_high_time tap6 sf_125 0.50225 >=0.25,<=0.75
PASS D.tap_high_time tap6 fs_-40 0.5158 >=0.25,<=0.75
PASS D.tap_high_time tap6 fs_27 0.5292 >=0.25,<=0.75
PASS D.tap_high_time tap6 fs_125 0.568 >=0.25,<=0.75
PASS D.tap_high_time tap7 tt_-40 0.4915 >=0.25,<=0.75
PASS D.tap_high_time tap7 tt_27 0.5135 >=0.25,<=0.75
PASS D.tap_high_time tap7 tt_125 0.5306 >=0.25,<=0.75
PASS D.tap_high_time tap7 ss_-40 0.5084 >=0.25,<=0.75
PASS D.tap_high_time tap7 ss_27 0.515 >=0.25,<=0.75
PASS D.tap_high_time tap7 ss_125 0.5335 >=0.25,<=0.75
PASS D.tap_high_time tap7 ff_-40 0.49125 >=0.25,<=0.75
PASS D.tap_high_time tap7 ff_27 0.5135 >=0.25,<=0.75
PASS D.tap_high_time tap7 ff_125 0.5288 >=0.25,<=0.75
PASS D.tap_high_time tap7 sf_-40 0.48625 >=0.25,<=0.75
PASS D.tap_high_time tap7 sf_27 0.49175 >=0.25,<=0.75
PASS D.tap_high_time tap7 sf_125 0.5084 >=0.25,<=0.75
PASS D.tap_high_time tap7 fs_-40 0.524 >=0.25,<=0.75
PASS D.tap_high_time tap7 fs_27 0.539 >=0.25,<=0.75
PASS D.tap_high_time tap7 fs_125 0.5813 >=0.25,<=0.75
PASS D.tap_high_time tap8 tt_-40 0.4895 >=0.25,<=0.75
PASS D.tap_high_time tap8 tt_27 0.5127 >=0.25,<=0.75
PASS D.tap_high_time tap8 tt_125 0.5315 >=0.25,<=0.75
PASS D.tap_high_time tap8 ss_-40 0.493 >=0.25,<=0.75
PASS D.tap_high_time tap8 ss_27 0.5146 >=0.25,<=0.75
PASS D.tap_high_time tap8 ss_125 0.5351 >=0.25,<=0.75
PASS D.tap_high_time tap8 ff_-40 0.48925 >=0.25,<=0.75
PASS D.tap_high_time tap8 ff_27 0.5128 >=0.25,<=0.75
PASS D.tap_high_time tap8 ff_125 0.5295 >=0.25,<=0.75
PASS D.tap_high_time tap8 sf_-40 0.484 >=0.25,<=0.75
PASS D.tap_high_time tap8 sf_27 0.4905 >=0.25,<=0.75
PASS D.tap_high_time tap8 sf_125 0.5085 >=0.25,<=0.75
PASS D.tap_high_time tap8 fs_-40 0.5233 >=0.25,<=0.75
PASS D.tap_high_time tap8 fs_27 0.5401 >=0.25,<=0.75
PASS D.tap_high_time tap8 fs_125 0.5855 >=0.25,<=0.75
PASS D.line_current - tt_-40 185.699 <=250
PASS D.line_current - tt_27 189.07 <=250
PASS D.line_current - tt_125 199.897 <=250
PASS D.line_current - ss_-40 185.194 <=250
PASS D.line_current - ss_27 187.869 <=250
PASS D.line_current - ss_125 195.764 <=250
PASS D.line_current - ff_-40 186.505 <=250
PASS D.line_current - ff_27 191.364 <=250
PASS D.line_current - ff_125 206.694 <=250
PASS D.line_current - sf_-40 186.268 <=250
PASS D.line_current - sf_27 189.075 <=250
PASS D.line_current - sf_125 198.92 <=250
PASS D.line_current - fs_-40 185.043 <=250
PASS D.line_current - fs_27 189.093 <=250
PASS D.line_current - fs_125 201.139 <=250
PASS D.line_area - - 0.003571 <=0.006
PASS D.mc_tap_high_time - sf_mm_-40 0.4653 >=0.25,<=0.75
PASS D.mc_tap_high_time - fs_mm_125 0.57 >=0.25,<=0.75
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
WORST PASS D.delay_fast_end worst 3.3204 at - ss_125, limit <=4.0 ns; 0 of 15 figures fail or are missing
WORST PASS D.delay_slow_end worst 17.9927 at - sf_125, limit >=10.0 ns; 0 of 15 figures fail or are missing
WORST PASS D.tap_pulses worst 0 at tap0 tt_-40, limit <=0 count; 0 of 135 figures fail or are missing
WORST PASS D.tap_high_time worst 0.5855 at tap8 fs_125, limit >=0.25,<=0.75 T; 0 of 135 figures fail or are missing
WORST PASS D.line_current worst 206.694 at - ff_125, limit <=250 uA; 0 of 15 figures fail or are missing
WORST PASS D.line_area worst 0.003571 at - -, limit <=0.006 mm2; 0 of 1 figures fail or are missing
WORST PASS D.mc_tap_high_time worst 0.57 at - fs_mm_125, limit >=0.25,<=0.75 T; 0 of 2 figures fail or are missing
WORST PASS D.mc_tap_pulses worst 0 at - sf_mm_-40, limit <=0 count; 0 of 2 figures fail or are missing
WORST PASS D.mc_samples worst 40 at - sf_mm_-40, limit >=40,<=40 count; 0 of 2 figures fail or are missing
check: size 8, form full, 15 gating rows, 328 figures PASS, 0 FAIL (missing counted as FAIL); 25 rows not built; files: build/line8/signoff/drc.fig, build/line8/signoff/klayout.fig, build/line8/signoff/lvs.fig, build/line8/signoff/pex.fig, build/line8/signoff/guard.fig, build/line8/signoff/joined.fig, build/line8/bench/figures.txt
check: PASS
```

## Not run for these figures

- The phase-step row under mismatch: the Monte Carlo here judges high time and pulses only; trim loads and the trim controller are not built.
- Jitter: no noise sources in these benches.
- Lock: no closed loop (phase detector, charge pump, loop filter are not built); the 'lock point' is a control voltage found by searching the line's delay with the delay-locked loop open (the line's own duty-cycle loop is closed).
- Supply variation (only vdd = 1.8 V).
- Resistance extraction (the post-layout netlist, when used, has capacitances only).
- Benches of N = 4 and N = 16 lines (their DRC and LVS run in tests/compiler.test).
