# CI simulation time

Core time of each sign-off simulation in the run of `.ci/run` on a clean clone of commit dc4b671 with an empty HOME,
on this project's 8-core build machine, read from its run folders by
`python3 tools/ci_time.py build/signoff/iguram/spec`. The sign-off step took 1157 s of wall time with eight
simulations at once. Runs of a bench at several corners, temperatures or mismatch samples are summed in the
first table.

| Bench | Runs | Core minutes | Longest run (min) |
|---|---|---|---|
| access | 7 | 10.8 | 1.7 |
| decoder | 5 | 2.7 | 0.6 |
| hold | 45 | 0.4 | 0.0 |
| holdread | 45 | 8.2 | 0.2 |
| march | 5 | 29.7 | 6.1 |
| mismatch | 40 | 9.9 | 0.3 |
| power | 1 | 2.5 | 2.5 |
| retention | 10 | 38.1 | 4.0 |
| shortpd | 5 | 12.2 | 2.5 |
| sleep | 2 | 11.7 | 6.0 |
| wake | 5 | 21.5 | 4.4 |

Total: 147.7 core-minutes of simulation, against a budget of 150; on a machine of 2 cores the sign-off step
would take about 75 minutes. The planted fault reruns `hold` at five corners in 2 s. Two later clean-clone
runs with the same benches took 155.5 core-minutes and 1227 s of sign-off (commit 2052db1) and 164.4
core-minutes and 1292 s (commit d50557b), over the 150 core-minutes aimed at: the budget has no room left, and retention (38 core-minutes) and march (30) are the
places to find it.

| Bench | Run | Seconds |
|---|---|---|
| access | ff_hot | 93 |
| access | fs_cold | 88 |
| access | sf_cold | 88 |
| access | ss_cold | 101 |
| access | ss_cold_temp_0 | 97 |
| access | ss_cold_temp_70 | 84 |
| access | tt | 95 |
| decoder | ff_hot | 37 |
| decoder | fs_cold | 32 |
| decoder | sf_cold | 29 |
| decoder | ss_cold | 31 |
| decoder | tt | 30 |
| hold | ff_hot | 0 |
| hold | fs_cold | 0 |
| hold | fs_cold_sample_1 | 0 |
| hold | fs_cold_sample_10 | 0 |
| hold | fs_cold_sample_11 | 1 |
| hold | fs_cold_sample_12 | 1 |
| hold | fs_cold_sample_13 | 0 |
| hold | fs_cold_sample_14 | 0 |
| hold | fs_cold_sample_15 | 0 |
| hold | fs_cold_sample_16 | 0 |
| hold | fs_cold_sample_17 | 0 |
| hold | fs_cold_sample_18 | 0 |
| hold | fs_cold_sample_19 | 0 |
| hold | fs_cold_sample_2 | 0 |
| hold | fs_cold_sample_20 | 1 |
| hold | fs_cold_sample_3 | 0 |
| hold | fs_cold_sample_4 | 0 |
| hold | fs_cold_sample_5 | 1 |
| hold | fs_cold_sample_6 | 1 |
| hold | fs_cold_sample_7 | 0 |
| hold | fs_cold_sample_8 | 0 |
| hold | fs_cold_sample_9 | 0 |
| hold | sf_cold | 0 |
| hold | ss_cold | 1 |
| hold | ss_cold_sample_1 | 1 |
| hold | ss_cold_sample_10 | 1 |
| hold | ss_cold_sample_11 | 1 |
| hold | ss_cold_sample_12 | 1 |
| hold | ss_cold_sample_13 | 1 |
| hold | ss_cold_sample_14 | 1 |
| hold | ss_cold_sample_15 | 1 |
| hold | ss_cold_sample_16 | 1 |
| hold | ss_cold_sample_17 | 1 |
| hold | ss_cold_sample_18 | 1 |
| hold | ss_cold_sample_19 | 1 |
| hold | ss_cold_sample_2 | 1 |
| hold | ss_cold_sample_20 | 1 |
| hold | ss_cold_sample_3 | 1 |
| hold | ss_cold_sample_4 | 1 |
| hold | ss_cold_sample_5 | 1 |
| hold | ss_cold_sample_6 | 1 |
| hold | ss_cold_sample_7 | 1 |
| hold | ss_cold_sample_8 | 1 |
| hold | ss_cold_sample_9 | 1 |
| hold | tt | 0 |
| holdread | ff_hot | 11 |
| holdread | fs_cold | 11 |
| holdread | sf_cold | 10 |
| holdread | sf_cold_sample_1 | 11 |
| holdread | sf_cold_sample_10 | 11 |
| holdread | sf_cold_sample_11 | 11 |
| holdread | sf_cold_sample_12 | 11 |
| holdread | sf_cold_sample_13 | 11 |
| holdread | sf_cold_sample_14 | 11 |
| holdread | sf_cold_sample_15 | 10 |
| holdread | sf_cold_sample_16 | 10 |
| holdread | sf_cold_sample_17 | 10 |
| holdread | sf_cold_sample_18 | 10 |
| holdread | sf_cold_sample_19 | 10 |
| holdread | sf_cold_sample_2 | 11 |
| holdread | sf_cold_sample_20 | 10 |
| holdread | sf_cold_sample_3 | 11 |
| holdread | sf_cold_sample_4 | 11 |
| holdread | sf_cold_sample_5 | 12 |
| holdread | sf_cold_sample_6 | 11 |
| holdread | sf_cold_sample_7 | 11 |
| holdread | sf_cold_sample_8 | 11 |
| holdread | sf_cold_sample_9 | 11 |
| holdread | ss_cold | 11 |
| holdread | ss_cold_sample_1 | 10 |
| holdread | ss_cold_sample_10 | 13 |
| holdread | ss_cold_sample_11 | 12 |
| holdread | ss_cold_sample_12 | 12 |
| holdread | ss_cold_sample_13 | 12 |
| holdread | ss_cold_sample_14 | 11 |
| holdread | ss_cold_sample_15 | 12 |
| holdread | ss_cold_sample_16 | 11 |
| holdread | ss_cold_sample_17 | 11 |
| holdread | ss_cold_sample_18 | 11 |
| holdread | ss_cold_sample_19 | 10 |
| holdread | ss_cold_sample_2 | 11 |
| holdread | ss_cold_sample_20 | 11 |
| holdread | ss_cold_sample_3 | 11 |
| holdread | ss_cold_sample_4 | 11 |
| holdread | ss_cold_sample_5 | 11 |
| holdread | ss_cold_sample_6 | 11 |
| holdread | ss_cold_sample_7 | 11 |
| holdread | ss_cold_sample_8 | 11 |
| holdread | ss_cold_sample_9 | 12 |
| holdread | tt | 12 |
| march | ff_hot | 368 |
| march | fs_cold | 362 |
| march | sf_cold | 351 |
| march | ss_cold | 358 |
| march | tt | 345 |
| mismatch | ff_hot_sample_1 | 15 |
| mismatch | ff_hot_sample_10 | 16 |
| mismatch | ff_hot_sample_11 | 16 |
| mismatch | ff_hot_sample_12 | 15 |
| mismatch | ff_hot_sample_13 | 16 |
| mismatch | ff_hot_sample_14 | 16 |
| mismatch | ff_hot_sample_15 | 16 |
| mismatch | ff_hot_sample_16 | 16 |
| mismatch | ff_hot_sample_17 | 15 |
| mismatch | ff_hot_sample_18 | 15 |
| mismatch | ff_hot_sample_19 | 16 |
| mismatch | ff_hot_sample_2 | 15 |
| mismatch | ff_hot_sample_20 | 16 |
| mismatch | ff_hot_sample_3 | 15 |
| mismatch | ff_hot_sample_4 | 16 |
| mismatch | ff_hot_sample_5 | 16 |
| mismatch | ff_hot_sample_6 | 16 |
| mismatch | ff_hot_sample_7 | 16 |
| mismatch | ff_hot_sample_8 | 15 |
| mismatch | ff_hot_sample_9 | 16 |
| mismatch | ss_cold_sample_1 | 14 |
| mismatch | ss_cold_sample_10 | 14 |
| mismatch | ss_cold_sample_11 | 14 |
| mismatch | ss_cold_sample_12 | 14 |
| mismatch | ss_cold_sample_13 | 14 |
| mismatch | ss_cold_sample_14 | 14 |
| mismatch | ss_cold_sample_15 | 14 |
| mismatch | ss_cold_sample_16 | 14 |
| mismatch | ss_cold_sample_17 | 14 |
| mismatch | ss_cold_sample_18 | 14 |
| mismatch | ss_cold_sample_19 | 14 |
| mismatch | ss_cold_sample_2 | 14 |
| mismatch | ss_cold_sample_20 | 14 |
| mismatch | ss_cold_sample_3 | 14 |
| mismatch | ss_cold_sample_4 | 15 |
| mismatch | ss_cold_sample_5 | 15 |
| mismatch | ss_cold_sample_6 | 14 |
| mismatch | ss_cold_sample_7 | 15 |
| mismatch | ss_cold_sample_8 | 14 |
| mismatch | ss_cold_sample_9 | 14 |
| power | tt | 150 |
| retention | ff_hot_temp_0 | 237 |
| retention | ff_hot_temp_70 | 236 |
| retention | fs_cold_temp_0 | 224 |
| retention | fs_cold_temp_70 | 241 |
| retention | sf_cold_temp_0 | 231 |
| retention | sf_cold_temp_70 | 204 |
| retention | ss_cold_temp_0 | 237 |
| retention | ss_cold_temp_70 | 212 |
| retention | tt_temp_0 | 231 |
| retention | tt_temp_70 | 233 |
| shortpd | ff_hot | 153 |
| shortpd | fs_cold | 141 |
| shortpd | sf_cold | 140 |
| shortpd | ss_cold | 146 |
| shortpd | tt | 151 |
| sleep | ff_hot | 340 |
| sleep | tt | 359 |
| wake | ff_hot | 266 |
| wake | fs_cold | 259 |
| wake | sf_cold | 252 |
| wake | ss_cold | 250 |
| wake | tt | 262 |
