# CI simulation time

Core time of each sign-off simulation in the run of `.ci/run` on a clean clone of commit 1072d8c with an empty
HOME, on this project's 8-core build machine, read from its run folders by
`python3 tools/ci_time.py build/signoff/iguram/spec`. The whole of `.ci/run` took 24 min 23 s; the macro's
sign-off step took 1442 s with eight simulations at once, so each run's time is a loaded one. Runs of a bench at
several corners, temperatures or mismatch samples are summed in the first table.

The run before it, on commit c8d59cb with the bit-judging benches still at trtol 2, took 39 min 7 s (2320 s of
sign-off, 300.6 core-minutes): mismatch 84.3 core-minutes, holdread 60.9, retention 36.2 and march 26.7. The
try before that (commit 7e49b95) ended CI red after 4764 s, its p_active missed and not listed, with the
supply meters stalling KLU in access, march, wake and power (failure notes, 7.4).

The simulation is still over the 150 core-minutes aimed at: 183.7 here. On a machine of 2 cores the sign-off
step would take about 92 minutes, inside CI's 120. The longest runs are power (10.9 min, the full macro under
Sparse 1.3) and sleep at ff_hot (9.4 min, the full macro); wake (25.0 core-minutes at trtol 1) and mismatch
(42.2) are the next places to look.

| Bench | Runs | Core minutes | Longest run (min) |
|---|---|---|---|
| access | 7 | 12.6 | 2.0 |
| decoder | 5 | 3.5 | 0.8 |
| hold | 45 | 0.5 | 0.0 |
| holdread | 45 | 32.1 | 0.9 |
| march | 5 | 16.6 | 3.5 |
| mismatch | 40 | 42.2 | 1.3 |
| power | 1 | 10.9 | 10.9 |
| retention | 10 | 15.6 | 1.7 |
| shortpd | 5 | 6.3 | 1.3 |
| sleep | 2 | 18.7 | 9.4 |
| wake | 5 | 25.0 | 5.3 |

Total: 183.7 core-minutes of simulation.

| Bench | Run | Seconds |
|---|---|---|
| access | ff_hot | 114 |
| access | fs_cold | 106 |
| access | sf_cold | 113 |
| access | ss_cold | 118 |
| access | ss_cold_temp_0 | 108 |
| access | ss_cold_temp_70 | 94 |
| access | tt | 105 |
| decoder | ff_hot | 38 |
| decoder | fs_cold | 39 |
| decoder | sf_cold | 46 |
| decoder | ss_cold | 37 |
| decoder | tt | 47 |
| hold | ff_hot | 0 |
| hold | fs_cold | 1 |
| hold | fs_cold_sample_1 | 1 |
| hold | fs_cold_sample_10 | 1 |
| hold | fs_cold_sample_11 | 1 |
| hold | fs_cold_sample_12 | 1 |
| hold | fs_cold_sample_13 | 1 |
| hold | fs_cold_sample_14 | 1 |
| hold | fs_cold_sample_15 | 0 |
| hold | fs_cold_sample_16 | 0 |
| hold | fs_cold_sample_17 | 1 |
| hold | fs_cold_sample_18 | 1 |
| hold | fs_cold_sample_19 | 1 |
| hold | fs_cold_sample_2 | 0 |
| hold | fs_cold_sample_20 | 1 |
| hold | fs_cold_sample_3 | 1 |
| hold | fs_cold_sample_4 | 0 |
| hold | fs_cold_sample_5 | 1 |
| hold | fs_cold_sample_6 | 1 |
| hold | fs_cold_sample_7 | 1 |
| hold | fs_cold_sample_8 | 1 |
| hold | fs_cold_sample_9 | 1 |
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
| holdread | ff_hot | 53 |
| holdread | fs_cold | 50 |
| holdread | sf_cold | 45 |
| holdread | sf_cold_sample_1 | 41 |
| holdread | sf_cold_sample_10 | 44 |
| holdread | sf_cold_sample_11 | 39 |
| holdread | sf_cold_sample_12 | 45 |
| holdread | sf_cold_sample_13 | 50 |
| holdread | sf_cold_sample_14 | 49 |
| holdread | sf_cold_sample_15 | 45 |
| holdread | sf_cold_sample_16 | 51 |
| holdread | sf_cold_sample_17 | 44 |
| holdread | sf_cold_sample_18 | 49 |
| holdread | sf_cold_sample_19 | 48 |
| holdread | sf_cold_sample_2 | 43 |
| holdread | sf_cold_sample_20 | 48 |
| holdread | sf_cold_sample_3 | 40 |
| holdread | sf_cold_sample_4 | 40 |
| holdread | sf_cold_sample_5 | 44 |
| holdread | sf_cold_sample_6 | 48 |
| holdread | sf_cold_sample_7 | 42 |
| holdread | sf_cold_sample_8 | 42 |
| holdread | sf_cold_sample_9 | 43 |
| holdread | ss_cold | 46 |
| holdread | ss_cold_sample_1 | 53 |
| holdread | ss_cold_sample_10 | 35 |
| holdread | ss_cold_sample_11 | 36 |
| holdread | ss_cold_sample_12 | 38 |
| holdread | ss_cold_sample_13 | 34 |
| holdread | ss_cold_sample_14 | 36 |
| holdread | ss_cold_sample_15 | 35 |
| holdread | ss_cold_sample_16 | 37 |
| holdread | ss_cold_sample_17 | 33 |
| holdread | ss_cold_sample_18 | 36 |
| holdread | ss_cold_sample_19 | 35 |
| holdread | ss_cold_sample_2 | 47 |
| holdread | ss_cold_sample_20 | 37 |
| holdread | ss_cold_sample_3 | 47 |
| holdread | ss_cold_sample_4 | 44 |
| holdread | ss_cold_sample_5 | 46 |
| holdread | ss_cold_sample_6 | 42 |
| holdread | ss_cold_sample_7 | 38 |
| holdread | ss_cold_sample_8 | 36 |
| holdread | ss_cold_sample_9 | 38 |
| holdread | tt | 52 |
| march | ff_hot | 198 |
| march | fs_cold | 204 |
| march | sf_cold | 211 |
| march | ss_cold | 181 |
| march | tt | 201 |
| mismatch | ff_hot_sample_1 | 61 |
| mismatch | ff_hot_sample_10 | 72 |
| mismatch | ff_hot_sample_11 | 68 |
| mismatch | ff_hot_sample_12 | 64 |
| mismatch | ff_hot_sample_13 | 61 |
| mismatch | ff_hot_sample_14 | 62 |
| mismatch | ff_hot_sample_15 | 66 |
| mismatch | ff_hot_sample_16 | 65 |
| mismatch | ff_hot_sample_17 | 63 |
| mismatch | ff_hot_sample_18 | 68 |
| mismatch | ff_hot_sample_19 | 70 |
| mismatch | ff_hot_sample_2 | 67 |
| mismatch | ff_hot_sample_20 | 78 |
| mismatch | ff_hot_sample_3 | 64 |
| mismatch | ff_hot_sample_4 | 70 |
| mismatch | ff_hot_sample_5 | 64 |
| mismatch | ff_hot_sample_6 | 59 |
| mismatch | ff_hot_sample_7 | 70 |
| mismatch | ff_hot_sample_8 | 62 |
| mismatch | ff_hot_sample_9 | 70 |
| mismatch | ss_cold_sample_1 | 57 |
| mismatch | ss_cold_sample_10 | 69 |
| mismatch | ss_cold_sample_11 | 69 |
| mismatch | ss_cold_sample_12 | 70 |
| mismatch | ss_cold_sample_13 | 67 |
| mismatch | ss_cold_sample_14 | 67 |
| mismatch | ss_cold_sample_15 | 61 |
| mismatch | ss_cold_sample_16 | 59 |
| mismatch | ss_cold_sample_17 | 51 |
| mismatch | ss_cold_sample_18 | 55 |
| mismatch | ss_cold_sample_19 | 55 |
| mismatch | ss_cold_sample_2 | 56 |
| mismatch | ss_cold_sample_20 | 57 |
| mismatch | ss_cold_sample_3 | 59 |
| mismatch | ss_cold_sample_4 | 61 |
| mismatch | ss_cold_sample_5 | 59 |
| mismatch | ss_cold_sample_6 | 69 |
| mismatch | ss_cold_sample_7 | 55 |
| mismatch | ss_cold_sample_8 | 55 |
| mismatch | ss_cold_sample_9 | 56 |
| power | tt | 652 |
| retention | ff_hot_temp_0 | 98 |
| retention | ff_hot_temp_70 | 103 |
| retention | fs_cold_temp_0 | 97 |
| retention | fs_cold_temp_70 | 93 |
| retention | sf_cold_temp_0 | 98 |
| retention | sf_cold_temp_70 | 88 |
| retention | ss_cold_temp_0 | 84 |
| retention | ss_cold_temp_70 | 91 |
| retention | tt_temp_0 | 89 |
| retention | tt_temp_70 | 93 |
| shortpd | ff_hot | 63 |
| shortpd | fs_cold | 80 |
| shortpd | sf_cold | 79 |
| shortpd | ss_cold | 75 |
| shortpd | tt | 81 |
| sleep | ff_hot | 567 |
| sleep | tt | 553 |
| wake | ff_hot | 289 |
| wake | fs_cold | 319 |
| wake | sf_cold | 303 |
| wake | ss_cold | 294 |
| wake | tt | 294 |
