<!-- # run: tclsh benches/independent/check.tcl -bench {build/line8/bench} -netlist {build/line8/signoff/sledtaps_line8_pex.spice} -out {build/line8/independent} -jobs 6; netlist build/line8/signoff/sledtaps_line8_pex.spice; commit fa7d293; date 2026-12-18T13:51:46Z
# build: gds sha256 b37f708008298590cfcce87a086501551aeba2d0a06a12d3a85ad2e2b0f219bb sledtaps_line8.gds -->

64 deck runs, wall 194 s (6 at a time).

| deck runs | count | without a CPU time (failed) | ngspice CPU s |
|---|---|---|---|
| fast | 15 | 0 | 220 |
| slow | 15 | 0 | 380 |
| lock250 | 15 | 0 | 220 |
| lock100 | 15 | 0 | 209 |
| mc100 | 2 | 0 | 28 |
| mc250 | 2 | 0 | 30 |
| all | 64 | | 1087 |

Largest difference per point and kind, as a share of its tolerance:

| point | range_end_delay | lock_delay | tap0_delay | current | missing_pulses | high_fraction | mc_sample |
|---|---|---|---|---|---|---|---|
| tt_27 | 0.08 | 0.16 | 0.21 | 0.11 | 0.0 | 0.49 | - |
| tt_-40 | 0.27 | 0.1 | 0.21 | 0.06 | 0.0 | 0.04 | - |
| tt_125 | 0.12 | 0.15 | 0.29 | 0.08 | 0.0 | 0.16 | - |
| ss_-40 | 0.05 | 0.12 | 0.15 | 0.12 | 0.0 | 0.07 | - |
| ss_27 | 0.06 | 0.13 | 0.1 | 0.06 | 0.0 | 0.04 | - |
| ss_125 | 0.4 | 0.17 | 0.16 | 0.06 | 0.0 | 0.11 | - |
| ff_-40 | 0.11 | 0.14 | 0.41 | 0.04 | 0.0 | 0.08 | - |
| ff_27 | 0.31 | 0.19 | 0.5 | 0.03 | 0.0 | 0.15 | - |
| ff_125 | 0.1 | 0.26 | 0.48 | 0.07 | 0.0 | 0.24 | - |
| sf_-40 | 0.07 | 0.19 | 0.16 | 0.03 | 0.0 | 0.44 | - |
| sf_27 | 0.16 | 0.2 | 0.14 | 0.04 | 0.0 | 0.07 | - |
| sf_125 | 0.07 | 0.1 | 0.19 | 0.07 | 0.0 | 0.08 | - |
| fs_-40 | 0.39 | 0.17 | 0.38 | 0.03 | 0.0 | 0.1 | - |
| fs_27 | 0.1 | 0.21 | 0.33 | 0.03 | 0.0 | 0.17 | - |
| fs_125 | 0.11 | 0.11 | 0.33 | 0.06 | 0.0 | 0.24 | - |
| sf_mm_-40 | - | - | - | - | - | - | 0.5 |
| fs_mm_125 | - | - | - | - | - | - | 0.15 |

| kind | point | lines | not agreeing | largest difference | item | runner | deck | tolerance |
|---|---|---|---|---|---|---|---|---|
| range_end_delay | tt_27 | 6 | 0 | 0.040 % | fast rise | 2.49256 | 2.49157 | 0.5 % |
| lock_delay | tt_27 | 4 | 0 | 0.040 % | f100 rise | 10.0021 | 9.99814 | 0.25 % |
| tap0_delay | tt_27 | 4 | 0 | 0.003223 | f100 in->tap0 fall | 1.22325 | 1.22003 | 0.015 |
| current | tt_27 | 3 | 0 | 0.054 % | f100 | 76.6475 | 76.6893 | 0.5 % |
| missing_pulses | tt_27 | 27 | 0 | 0 | f250 tap0 | 0 | 0 | equal |
| high_fraction | tt_27 | 45 | 0 | 0.001977 | f100 tap8 least | 0.511498 | 0.513475 | 0.004 |
| range_end_delay | tt_-40 | 6 | 0 | 0.134 % | slow fall | 61.9318 | 62.0148 | 0.5 % |
| lock_delay | tt_-40 | 4 | 0 | 0.024 % | f100 fall | 10.1072 | 10.1048 | 0.25 % |
| tap0_delay | tt_-40 | 4 | 0 | 0.003161 | f100 in->tap0 rise | 1.2747 | 1.27154 | 0.015 |
| current | tt_-40 | 3 | 0 | 0.031 % | f100 | 73.2028 | 73.2258 | 0.5 % |
| missing_pulses | tt_-40 | 27 | 0 | 0 | f250 tap0 | 0 | 0 | equal |
| high_fraction | tt_-40 | 45 | 0 | 0.0001792 | f250 tap2 least | 0.485447 | 0.485626 | 0.004 |
| range_end_delay | tt_125 | 6 | 0 | 0.058 % | slow fall | 22.3605 | 22.3734 | 0.5 % |
| lock_delay | tt_125 | 4 | 0 | 0.039 % | f100 fall | 10.293 | 10.297 | 0.25 % |
| tap0_delay | tt_125 | 4 | 0 | 0.004386 | f100 in->tap0 fall | 1.19477 | 1.19038 | 0.015 |
| current | tt_125 | 3 | 0 | 0.039 % | f100 | 90.5002 | 90.5352 | 0.5 % |
| missing_pulses | tt_125 | 27 | 0 | 0 | f250 tap0 | 0 | 0 | equal |
| high_fraction | tt_125 | 45 | 0 | 0.000651 | f100 tap0 least | 0.501718 | 0.501067 | 0.004 |
| range_end_delay | ss_-40 | 6 | 0 | 0.026 % | fast rise | 2.57326 | 2.5726 | 0.5 % |
| lock_delay | ss_-40 | 4 | 0 | 0.029 % | f100 fall | 10.1109 | 10.1138 | 0.25 % |
| tap0_delay | ss_-40 | 4 | 0 | 0.002301 | f100 in->tap0 rise | 1.25751 | 1.25981 | 0.015 |
| current | ss_-40 | 3 | 0 | 0.059 % | f100 | 72.6111 | 72.6539 | 0.5 % |
| missing_pulses | ss_-40 | 27 | 0 | 0 | f250 tap0 | 0 | 0 | equal |
| high_fraction | ss_-40 | 45 | 0 | 0.0002929 | f100 tap0 least | 0.49648 | 0.496187 | 0.004 |
| range_end_delay | ss_27 | 6 | 0 | 0.032 % | fast fall | 3.06685 | 3.06586 | 0.5 % |
| lock_delay | ss_27 | 4 | 0 | 0.033 % | f250 fall | 4.03286 | 4.03153 | 0.25 % |
| tap0_delay | ss_27 | 4 | 0 | 0.001544 | f100 in->tap0 fall | 1.23367 | 1.23213 | 0.015 |
| current | ss_27 | 3 | 0 | 0.031 % | f100 | 74.783 | 74.8063 | 0.5 % |
| missing_pulses | ss_27 | 27 | 0 | 0 | f250 tap0 | 0 | 0 | equal |
| high_fraction | ss_27 | 45 | 0 | 0.0001559 | f250 tap8 greatest | 0.505905 | 0.505749 | 0.004 |
| range_end_delay | ss_125 | 6 | 0 | 0.198 % | slow fall | 25.6178 | 25.6686 | 0.5 % |
| lock_delay | ss_125 | 4 | 0 | 0.043 % | f100 rise | 10.0065 | 10.0022 | 0.25 % |
| tap0_delay | ss_125 | 4 | 0 | 0.002391 | f100 in->tap0 rise | 1.20164 | 1.20403 | 0.015 |
| current | ss_125 | 3 | 0 | 0.030 % | f100 | 84.8564 | 84.8819 | 0.5 % |
| missing_pulses | ss_125 | 27 | 0 | 0 | f250 tap0 | 0 | 0 | equal |
| high_fraction | ss_125 | 45 | 0 | 0.0004251 | f100 tap0 least | 0.502448 | 0.502023 | 0.004 |
| range_end_delay | ff_-40 | 6 | 0 | 0.057 % | fast rise | 2.10204 | 2.10083 | 0.5 % |
| lock_delay | ff_-40 | 4 | 0 | 0.035 % | f250 fall | 3.97645 | 3.97506 | 0.25 % |
| tap0_delay | ff_-40 | 4 | 0 | 0.0061 | f100 in->tap0 fall | 1.22542 | 1.21932 | 0.015 |
| current | ff_-40 | 3 | 0 | 0.021 % | f100 | 74.2796 | 74.2955 | 0.5 % |
| missing_pulses | ff_-40 | 27 | 0 | 0 | f250 tap0 | 0 | 0 | equal |
| high_fraction | ff_-40 | 45 | 0 | 0.0003357 | f100 tap2 least | 0.479552 | 0.479216 | 0.004 |
| range_end_delay | ff_27 | 6 | 0 | 0.156 % | slow fall | 28.2915 | 28.2474 | 0.5 % |
| lock_delay | ff_27 | 4 | 0 | 0.046 % | f100 rise | 9.99713 | 9.9925 | 0.25 % |
| tap0_delay | ff_27 | 4 | 0 | 0.00743 | f100 in->tap0 fall | 1.19432 | 1.18689 | 0.015 |
| current | ff_27 | 3 | 0 | 0.016 % | f100 | 79.5799 | 79.5929 | 0.5 % |
| missing_pulses | ff_27 | 27 | 0 | 0 | f250 tap0 | 0 | 0 | equal |
| high_fraction | ff_27 | 45 | 0 | 0.0005873 | f100 tap0 least | 0.495008 | 0.494421 | 0.004 |
| range_end_delay | ff_125 | 6 | 0 | 0.049 % | fast rise | 2.40256 | 2.40138 | 0.5 % |
| lock_delay | ff_125 | 4 | 0 | 0.065 % | f100 fall | 10.2749 | 10.2816 | 0.25 % |
| tap0_delay | ff_125 | 4 | 0 | 0.007244 | f100 in->tap0 fall | 1.16075 | 1.15351 | 0.015 |
| current | ff_125 | 3 | 0 | 0.036 % | f100 | 97.9976 | 98.0325 | 0.5 % |
| missing_pulses | ff_125 | 27 | 0 | 0 | f250 tap0 | 0 | 0 | equal |
| high_fraction | ff_125 | 45 | 0 | 0.0009684 | f100 tap0 greatest | 0.500951 | 0.499983 | 0.004 |
| range_end_delay | sf_-40 | 6 | 0 | 0.035 % | fast fall | 2.65612 | 2.6552 | 0.5 % |
| lock_delay | sf_-40 | 4 | 0 | 0.047 % | f100 fall | 10.0349 | 10.0302 | 0.25 % |
| tap0_delay | sf_-40 | 4 | 0 | 0.002449 | f100 in->tap0 fall | 1.21323 | 1.21568 | 0.015 |
| current | sf_-40 | 3 | 0 | 0.014 % | f250 | 186.257 | 186.283 | 0.5 % |
| missing_pulses | sf_-40 | 27 | 0 | 0 | f250 tap0 | 0 | 0 | equal |
| high_fraction | sf_-40 | 45 | 0 | 0.00175 | f100 tap8 greatest | 0.498332 | 0.496582 | 0.004 |
| range_end_delay | sf_27 | 6 | 0 | 0.081 % | slow fall | 25.3658 | 25.3865 | 0.5 % |
| lock_delay | sf_27 | 4 | 0 | 0.050 % | f100 fall | 10.0655 | 10.0605 | 0.25 % |
| tap0_delay | sf_27 | 4 | 0 | 0.002141 | f100 in->tap0 rise | 1.27292 | 1.27078 | 0.015 |
| current | sf_27 | 3 | 0 | 0.022 % | f100 | 76.4712 | 76.4882 | 0.5 % |
| missing_pulses | sf_27 | 27 | 0 | 0 | f250 tap0 | 0 | 0 | equal |
| high_fraction | sf_27 | 45 | 0 | 0.0002973 | f100 tap5 greatest | 0.487669 | 0.487966 | 0.004 |
| range_end_delay | sf_125 | 6 | 0 | 0.036 % | fast rise | 2.68365 | 2.68268 | 0.5 % |
| lock_delay | sf_125 | 4 | 0 | 0.024 % | f100 rise | 9.99804 | 9.99559 | 0.25 % |
| tap0_delay | sf_125 | 4 | 0 | 0.002925 | f100 in->tap0 fall | 1.15123 | 1.14831 | 0.015 |
| current | sf_125 | 3 | 0 | 0.035 % | f100 | 89.0166 | 89.0475 | 0.5 % |
| missing_pulses | sf_125 | 27 | 0 | 0 | f250 tap0 | 0 | 0 | equal |
| high_fraction | sf_125 | 45 | 0 | 0.0003142 | f100 tap0 least | 0.494537 | 0.494223 | 0.004 |
| range_end_delay | fs_-40 | 6 | 0 | 0.195 % | slow rise | 94.6156 | 94.4311 | 0.5 % |
| lock_delay | fs_-40 | 4 | 0 | 0.043 % | f100 rise | 10.0066 | 10.0023 | 0.25 % |
| tap0_delay | fs_-40 | 4 | 0 | 0.005722 | f100 in->tap0 fall | 1.2621 | 1.25638 | 0.015 |
| current | fs_-40 | 3 | 0 | 0.015 % | f250 | 185.045 | 185.072 | 0.5 % |
| missing_pulses | fs_-40 | 27 | 0 | 0 | f250 tap0 | 0 | 0 | equal |
| high_fraction | fs_-40 | 45 | 0 | 0.0004063 | f100 tap0 least | 0.499496 | 0.49909 | 0.004 |
| range_end_delay | fs_27 | 6 | 0 | 0.050 % | slow fall | 59.1027 | 59.0733 | 0.5 % |
| lock_delay | fs_27 | 4 | 0 | 0.051 % | f100 rise | 10.0013 | 9.99616 | 0.25 % |
| tap0_delay | fs_27 | 4 | 0 | 0.005024 | f100 in->tap0 fall | 1.26629 | 1.26127 | 0.015 |
| current | fs_27 | 3 | 0 | 0.016 % | f100 | 76.9319 | 76.9442 | 0.5 % |
| missing_pulses | fs_27 | 27 | 0 | 0 | f250 tap0 | 0 | 0 | equal |
| high_fraction | fs_27 | 45 | 0 | 0.0006882 | f100 tap0 greatest | 0.502692 | 0.502004 | 0.004 |
| range_end_delay | fs_125 | 6 | 0 | 0.054 % | slow fall | 32.3808 | 32.3634 | 0.5 % |
| lock_delay | fs_125 | 4 | 0 | 0.028 % | f250 rise | 4.00074 | 3.99961 | 0.25 % |
| tap0_delay | fs_125 | 4 | 0 | 0.004921 | f100 in->tap0 fall | 1.27448 | 1.26956 | 0.015 |
| current | fs_125 | 3 | 0 | 0.028 % | f100 | 91.9653 | 91.9908 | 0.5 % |
| missing_pulses | fs_125 | 27 | 0 | 0 | f250 tap0 | 0 | 0 | equal |
| high_fraction | fs_125 | 45 | 0 | 0.0009699 | f100 tap0 least | 0.512253 | 0.511283 | 0.004 |
| mc_sample | sf_mm_-40 | 26 | 0 | 1.498 | seed 36 step tap4->tap5 | 1219.97 | 1221.47 | 3.0 |
| mc_sample | fs_mm_125 | 26 | 0 | 0.0005975 | seed 36 greatest high fraction | 0.543245 | 0.543843 | 0.004 |

agree 1387 of 1387
