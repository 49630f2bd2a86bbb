<!-- # run: tclsh benches/independent/check.tcl -bench {build/line8/bench} -netlist {build/line8/signoff/sledtaps_line8_pex.spice} -out {build/line8/independent} -jobs 6; netlist build/line8/signoff/sledtaps_line8_pex.spice; commit 9ccfc21; date 2026-12-18T11:38:39Z
# build: gds sha256 7b313abbef7140069c31400584961373d39fa384b440b787944e2455c25419a2 sledtaps_line8.gds -->

64 deck runs, wall 253 s (6 at a time).

| deck runs | count | without a CPU time (failed) | ngspice CPU s |
|---|---|---|---|
| fast | 15 | 0 | 290 |
| slow | 15 | 0 | 489 |
| lock250 | 15 | 0 | 290 |
| lock100 | 15 | 0 | 274 |
| mc100 | 2 | 0 | 35 |
| mc250 | 2 | 0 | 36 |
| all | 64 | | 1413 |

Largest difference per point and kind, as a share of its tolerance:

| point | range_end_delay | lock_delay | tap0_delay | current | missing_pulses | high_fraction | mc_sample |
|---|---|---|---|---|---|---|---|
| tt_27 | 0.08 | 0.15 | 0.21 | 0.11 | 0.0 | 0.49 | - |
| tt_-40 | 0.27 | 0.09 | 0.23 | 0.06 | 0.0 | 0.09 | - |
| tt_125 | 0.12 | 0.15 | 0.31 | 0.08 | 0.0 | 0.16 | - |
| ss_-40 | 0.05 | 0.11 | 0.17 | 0.12 | 0.0 | 0.08 | - |
| ss_27 | 0.08 | 0.16 | 0.12 | 0.06 | 0.0 | 0.06 | - |
| ss_125 | 0.4 | 0.15 | 0.14 | 0.06 | 0.0 | 0.1 | - |
| ff_-40 | 0.13 | 0.16 | 0.38 | 0.04 | 0.0 | 0.09 | - |
| ff_27 | 0.31 | 0.18 | 0.47 | 0.03 | 0.0 | 0.14 | - |
| ff_125 | 0.1 | 0.26 | 0.5 | 0.07 | 0.0 | 0.25 | - |
| sf_-40 | 0.07 | 0.19 | 0.17 | 0.03 | 0.0 | 0.43 | - |
| sf_27 | 0.16 | 0.18 | 0.15 | 0.04 | 0.0 | 0.07 | - |
| sf_125 | 0.07 | 0.1 | 0.18 | 0.07 | 0.0 | 0.09 | - |
| fs_-40 | 0.39 | 0.19 | 0.37 | 0.03 | 0.0 | 0.12 | - |
| fs_27 | 0.1 | 0.23 | 0.32 | 0.03 | 0.0 | 0.17 | - |
| fs_125 | 0.11 | 0.09 | 0.31 | 0.06 | 0.0 | 0.24 | - |
| sf_mm_-40 | - | - | - | - | - | - | 0.49 |
| fs_mm_125 | - | - | - | - | - | - | 0.29 |

| kind | point | lines | not agreeing | largest difference | item | runner | deck | tolerance |
|---|---|---|---|---|---|---|---|---|
| range_end_delay | tt_27 | 6 | 0 | 0.042 % | fast rise | 2.4926 | 2.49156 | 0.5 % |
| lock_delay | tt_27 | 4 | 0 | 0.037 % | f100 rise | 10.0018 | 9.99814 | 0.25 % |
| tap0_delay | tt_27 | 4 | 0 | 0.003173 | f100 in->tap0 fall | 1.2232 | 1.22003 | 0.015 |
| current | tt_27 | 3 | 0 | 0.054 % | f100 | 76.6475 | 76.6893 | 0.5 % |
| missing_pulses | tt_27 | 27 | 0 | 0 | f250 tap0 | 0 | 0 | equal |
| high_fraction | tt_27 | 45 | 0 | 0.001975 | f100 tap8 least | 0.5115 | 0.513475 | 0.004 |
| range_end_delay | tt_-40 | 6 | 0 | 0.134 % | slow fall | 61.9317 | 62.0148 | 0.5 % |
| lock_delay | tt_-40 | 4 | 0 | 0.022 % | f100 fall | 10.107 | 10.1048 | 0.25 % |
| tap0_delay | tt_-40 | 4 | 0 | 0.003461 | f100 in->tap0 rise | 1.275 | 1.27154 | 0.015 |
| current | tt_-40 | 3 | 0 | 0.031 % | f100 | 73.2029 | 73.2258 | 0.5 % |
| missing_pulses | tt_-40 | 27 | 0 | 0 | f250 tap0 | 0 | 0 | equal |
| high_fraction | tt_-40 | 45 | 0 | 0.0003762 | f250 tap2 least | 0.48525 | 0.485626 | 0.004 |
| range_end_delay | tt_125 | 6 | 0 | 0.059 % | slow fall | 22.3603 | 22.3734 | 0.5 % |
| lock_delay | tt_125 | 4 | 0 | 0.039 % | f100 fall | 10.293 | 10.297 | 0.25 % |
| tap0_delay | tt_125 | 4 | 0 | 0.004616 | f100 in->tap0 fall | 1.195 | 1.19038 | 0.015 |
| current | tt_125 | 3 | 0 | 0.039 % | f100 | 90.5002 | 90.5352 | 0.5 % |
| missing_pulses | tt_125 | 27 | 0 | 0 | f250 tap0 | 0 | 0 | equal |
| high_fraction | tt_125 | 45 | 0 | 0.000633 | f100 tap0 least | 0.5017 | 0.501067 | 0.004 |
| range_end_delay | ss_-40 | 6 | 0 | 0.027 % | fast rise | 2.5733 | 2.5726 | 0.5 % |
| lock_delay | ss_-40 | 4 | 0 | 0.028 % | f100 fall | 10.111 | 10.1138 | 0.25 % |
| tap0_delay | ss_-40 | 4 | 0 | 0.002611 | f100 in->tap0 rise | 1.2572 | 1.25981 | 0.015 |
| current | ss_-40 | 3 | 0 | 0.059 % | f100 | 72.6111 | 72.6539 | 0.5 % |
| missing_pulses | ss_-40 | 27 | 0 | 0 | f250 tap0 | 0 | 0 | equal |
| high_fraction | ss_-40 | 45 | 0 | 0.0003091 | f100 tap0 greatest | 0.4965 | 0.496191 | 0.004 |
| range_end_delay | ss_27 | 6 | 0 | 0.038 % | fast fall | 3.06844 | 3.06726 | 0.5 % |
| lock_delay | ss_27 | 4 | 0 | 0.040 % | f250 fall | 4.03313 | 4.03152 | 0.25 % |
| tap0_delay | ss_27 | 4 | 0 | 0.001874 | f100 in->tap0 fall | 1.234 | 1.23213 | 0.015 |
| current | ss_27 | 3 | 0 | 0.031 % | f100 | 74.783 | 74.8063 | 0.5 % |
| missing_pulses | ss_27 | 27 | 0 | 0 | f250 tap0 | 0 | 0 | equal |
| high_fraction | ss_27 | 45 | 0 | 0.0002591 | f250 tap0 least | 0.4975 | 0.497759 | 0.004 |
| range_end_delay | ss_125 | 6 | 0 | 0.198 % | slow fall | 25.6177 | 25.6686 | 0.5 % |
| lock_delay | ss_125 | 4 | 0 | 0.038 % | f100 rise | 10.006 | 10.0022 | 0.25 % |
| tap0_delay | ss_125 | 4 | 0 | 0.002031 | f100 in->tap0 rise | 1.202 | 1.20403 | 0.015 |
| current | ss_125 | 3 | 0 | 0.030 % | f100 | 84.8564 | 84.8819 | 0.5 % |
| missing_pulses | ss_125 | 27 | 0 | 0 | f250 tap0 | 0 | 0 | equal |
| high_fraction | ss_125 | 45 | 0 | 0.0003832 | f250 tap6 least | 0.52425 | 0.524633 | 0.004 |
| range_end_delay | ff_-40 | 6 | 0 | 0.067 % | fast fall | 2.30045 | 2.29892 | 0.5 % |
| lock_delay | ff_-40 | 4 | 0 | 0.039 % | f250 fall | 3.97663 | 3.97506 | 0.25 % |
| tap0_delay | ff_-40 | 4 | 0 | 0.00568 | f100 in->tap0 fall | 1.225 | 1.21932 | 0.015 |
| current | ff_-40 | 3 | 0 | 0.021 % | f100 | 74.2796 | 74.2955 | 0.5 % |
| missing_pulses | ff_-40 | 27 | 0 | 0 | f250 tap0 | 0 | 0 | equal |
| high_fraction | ff_-40 | 45 | 0 | 0.0003726 | f100 tap2 greatest | 0.4796 | 0.479227 | 0.004 |
| range_end_delay | ff_27 | 6 | 0 | 0.157 % | slow fall | 28.2917 | 28.2474 | 0.5 % |
| lock_delay | ff_27 | 4 | 0 | 0.045 % | f100 rise | 9.997 | 9.9925 | 0.25 % |
| tap0_delay | ff_27 | 4 | 0 | 0.00711 | f100 in->tap0 fall | 1.194 | 1.18689 | 0.015 |
| current | ff_27 | 3 | 0 | 0.016 % | f100 | 79.5799 | 79.5929 | 0.5 % |
| missing_pulses | ff_27 | 27 | 0 | 0 | f250 tap0 | 0 | 0 | equal |
| high_fraction | ff_27 | 45 | 0 | 0.0005793 | f100 tap0 least | 0.495 | 0.494421 | 0.004 |
| range_end_delay | ff_125 | 6 | 0 | 0.050 % | fast rise | 2.40256 | 2.40136 | 0.5 % |
| lock_delay | ff_125 | 4 | 0 | 0.064 % | f100 fall | 10.275 | 10.2816 | 0.25 % |
| tap0_delay | ff_125 | 4 | 0 | 0.007494 | f100 in->tap0 fall | 1.161 | 1.15351 | 0.015 |
| current | ff_125 | 3 | 0 | 0.036 % | f100 | 97.9976 | 98.0325 | 0.5 % |
| missing_pulses | ff_125 | 27 | 0 | 0 | f250 tap0 | 0 | 0 | equal |
| high_fraction | ff_125 | 45 | 0 | 0.001018 | f100 tap0 least | 0.501 | 0.499982 | 0.004 |
| range_end_delay | sf_-40 | 6 | 0 | 0.037 % | fast fall | 2.6569 | 2.65592 | 0.5 % |
| lock_delay | sf_-40 | 4 | 0 | 0.048 % | f100 fall | 10.035 | 10.0302 | 0.25 % |
| tap0_delay | sf_-40 | 4 | 0 | 0.002479 | f100 in->tap0 fall | 1.2132 | 1.21568 | 0.015 |
| current | sf_-40 | 3 | 0 | 0.014 % | f250 | 186.257 | 186.283 | 0.5 % |
| missing_pulses | sf_-40 | 27 | 0 | 0 | f250 tap0 | 0 | 0 | equal |
| high_fraction | sf_-40 | 45 | 0 | 0.001718 | f100 tap8 greatest | 0.4983 | 0.496582 | 0.004 |
| range_end_delay | sf_27 | 6 | 0 | 0.081 % | slow fall | 25.366 | 25.3865 | 0.5 % |
| lock_delay | sf_27 | 4 | 0 | 0.045 % | f100 fall | 10.065 | 10.0605 | 0.25 % |
| tap0_delay | sf_27 | 4 | 0 | 0.002221 | f100 in->tap0 rise | 1.273 | 1.27078 | 0.015 |
| current | sf_27 | 3 | 0 | 0.022 % | f100 | 76.4712 | 76.4882 | 0.5 % |
| missing_pulses | sf_27 | 27 | 0 | 0 | f250 tap0 | 0 | 0 | equal |
| high_fraction | sf_27 | 45 | 0 | 0.0002663 | f100 tap5 greatest | 0.4877 | 0.487966 | 0.004 |
| range_end_delay | sf_125 | 6 | 0 | 0.037 % | fast rise | 2.6837 | 2.6827 | 0.5 % |
| lock_delay | sf_125 | 4 | 0 | 0.024 % | f100 rise | 9.998 | 9.99559 | 0.25 % |
| tap0_delay | sf_125 | 4 | 0 | 0.002695 | f100 in->tap0 fall | 1.151 | 1.14831 | 0.015 |
| current | sf_125 | 3 | 0 | 0.035 % | f100 | 89.0166 | 89.0475 | 0.5 % |
| missing_pulses | sf_125 | 27 | 0 | 0 | f250 tap0 | 0 | 0 | equal |
| high_fraction | sf_125 | 45 | 0 | 0.0003768 | f250 tap8 least | 0.50525 | 0.505627 | 0.004 |
| range_end_delay | fs_-40 | 6 | 0 | 0.193 % | slow rise | 94.613 | 94.4311 | 0.5 % |
| lock_delay | fs_-40 | 4 | 0 | 0.047 % | f100 rise | 10.007 | 10.0023 | 0.25 % |
| tap0_delay | fs_-40 | 4 | 0 | 0.005622 | f100 in->tap0 fall | 1.262 | 1.25638 | 0.015 |
| current | fs_-40 | 3 | 0 | 0.015 % | f250 | 185.045 | 185.072 | 0.5 % |
| missing_pulses | fs_-40 | 27 | 0 | 0 | f250 tap0 | 0 | 0 | equal |
| high_fraction | fs_-40 | 45 | 0 | 0.000464 | f100 tap1 greatest | 0.4932 | 0.492736 | 0.004 |
| range_end_delay | fs_27 | 6 | 0 | 0.050 % | slow fall | 59.103 | 59.0733 | 0.5 % |
| lock_delay | fs_27 | 4 | 0 | 0.058 % | f100 rise | 10.002 | 9.99616 | 0.25 % |
| tap0_delay | fs_27 | 4 | 0 | 0.004734 | f100 in->tap0 fall | 1.266 | 1.26127 | 0.015 |
| current | fs_27 | 3 | 0 | 0.016 % | f100 | 76.9319 | 76.9442 | 0.5 % |
| missing_pulses | fs_27 | 27 | 0 | 0 | f250 tap0 | 0 | 0 | equal |
| high_fraction | fs_27 | 45 | 0 | 0.0006992 | f100 tap0 least | 0.5027 | 0.502001 | 0.004 |
| range_end_delay | fs_125 | 6 | 0 | 0.053 % | slow fall | 32.3807 | 32.3634 | 0.5 % |
| lock_delay | fs_125 | 4 | 0 | 0.022 % | f100 rise | 10.002 | 9.99982 | 0.25 % |
| tap0_delay | fs_125 | 4 | 0 | 0.004685 | f100 in->tap0 rise | 1.152 | 1.15668 | 0.015 |
| current | fs_125 | 3 | 0 | 0.028 % | f100 | 91.9653 | 91.9908 | 0.5 % |
| missing_pulses | fs_125 | 27 | 0 | 0 | f250 tap0 | 0 | 0 | equal |
| high_fraction | fs_125 | 45 | 0 | 0.0009608 | f100 tap1 least | 0.512 | 0.511039 | 0.004 |
| mc_sample | sf_mm_-40 | 26 | 0 | 1.475 | seed 36 step tap4->tap5 | 1220.0 | 1221.48 | 3.0 |
| mc_sample | fs_mm_125 | 26 | 0 | 0.8594 | seed 29 step tap2->tap3 | 504.0 | 503.141 | 3.0 |

agree 1387 of 1387
