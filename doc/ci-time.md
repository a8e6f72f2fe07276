# CI simulation time

Core time of each sign-off simulation in the run of `.ci/run` on a clean clone of commit b29a391 with an empty
HOME, on this project's 8-core build machine, read from its run folders by `python3 tools/ci_time.py
build/signoff/iguram/spec`. The whole of `.ci/run` took 15 min 54 s. The macro's sign-off step took 867 s with
eight simulations at once, so each run's time is a loaded one, and its three planted faults another 70 s. Runs
of a bench at several corners, temperatures or mismatch samples are summed in the first table. The model bench
and the sequencer's testbench and flow are command benches, timed from their command line to their log's last
write.

The simulation took 108.7 core-minutes, within the 150 aimed at, against 122.3 in the run of commit 868c08f (18
min 9 s). No corner, temperature or sample was dropped. The power bench now presets every word and places the
sequencer's kit cells as extracted, and took 4.9 core-minutes against 5.6. The benches that changed least ran
faster too (mismatch 34.7 against 35.9), so part of the difference is the machine's speed. On a machine of 2
cores the sign-off step would take about 55 minutes at this run's speed, within CI's limit of 120; that figure
is an estimate from the core time, not a run.

| Bench | Runs | Core minutes | Longest run (min) |
|---|---|---|---|
| access | 7 | 7.4 | 1.3 |
| decoder | 5 | 2.2 | 0.4 |
| flow | 1 | 1.1 | 1.1 |
| hold | 45 | 0.4 | 0.0 |
| holdread | 45 | 13.5 | 0.3 |
| march | 5 | 9.5 | 2.4 |
| mismatch | 40 | 34.7 | 1.1 |
| model | 5 | 11.7 | 2.4 |
| power | 1 | 4.9 | 4.9 |
| retention | 10 | 8.1 | 1.0 |
| seqbench | 1 | 0.0 | 0.0 |
| shortpd | 5 | 3.4 | 0.7 |
| sleep | 2 | 4.9 | 2.6 |
| wake | 5 | 6.9 | 1.5 |

Total: 108.7 core-minutes of simulation.

| Bench | Run | Seconds |
|---|---|---|
| access | ff_hot | 60 |
| access | fs_cold | 62 |
| access | sf_cold | 56 |
| access | ss_cold | 59 |
| access | ss_cold_temp_0 | 70 |
| access | ss_cold_temp_70 | 75 |
| access | tt | 62 |
| decoder | ff_hot | 26 |
| decoder | fs_cold | 26 |
| decoder | sf_cold | 26 |
| decoder | ss_cold | 26 |
| decoder | tt | 27 |
| flow | tt | 64 |
| hold | ff_hot | 0 |
| hold | fs_cold | 0 |
| hold | fs_cold_sample_1 | 0 |
| hold | fs_cold_sample_10 | 0 |
| hold | fs_cold_sample_11 | 0 |
| hold | fs_cold_sample_12 | 1 |
| hold | fs_cold_sample_13 | 1 |
| hold | fs_cold_sample_14 | 1 |
| hold | fs_cold_sample_15 | 0 |
| hold | fs_cold_sample_16 | 0 |
| hold | fs_cold_sample_17 | 0 |
| hold | fs_cold_sample_18 | 0 |
| hold | fs_cold_sample_19 | 0 |
| hold | fs_cold_sample_2 | 0 |
| hold | fs_cold_sample_20 | 0 |
| hold | fs_cold_sample_3 | 0 |
| hold | fs_cold_sample_4 | 0 |
| hold | fs_cold_sample_5 | 1 |
| hold | fs_cold_sample_6 | 1 |
| hold | fs_cold_sample_7 | 1 |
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
| holdread | ff_hot | 18 |
| holdread | fs_cold | 18 |
| holdread | sf_cold | 19 |
| holdread | sf_cold_sample_1 | 18 |
| holdread | sf_cold_sample_10 | 18 |
| holdread | sf_cold_sample_11 | 19 |
| holdread | sf_cold_sample_12 | 18 |
| holdread | sf_cold_sample_13 | 19 |
| holdread | sf_cold_sample_14 | 18 |
| holdread | sf_cold_sample_15 | 20 |
| holdread | sf_cold_sample_16 | 20 |
| holdread | sf_cold_sample_17 | 19 |
| holdread | sf_cold_sample_18 | 19 |
| holdread | sf_cold_sample_19 | 19 |
| holdread | sf_cold_sample_2 | 17 |
| holdread | sf_cold_sample_20 | 21 |
| holdread | sf_cold_sample_3 | 18 |
| holdread | sf_cold_sample_4 | 17 |
| holdread | sf_cold_sample_5 | 18 |
| holdread | sf_cold_sample_6 | 19 |
| holdread | sf_cold_sample_7 | 19 |
| holdread | sf_cold_sample_8 | 18 |
| holdread | sf_cold_sample_9 | 18 |
| holdread | ss_cold | 19 |
| holdread | ss_cold_sample_1 | 17 |
| holdread | ss_cold_sample_10 | 17 |
| holdread | ss_cold_sample_11 | 17 |
| holdread | ss_cold_sample_12 | 18 |
| holdread | ss_cold_sample_13 | 18 |
| holdread | ss_cold_sample_14 | 16 |
| holdread | ss_cold_sample_15 | 17 |
| holdread | ss_cold_sample_16 | 18 |
| holdread | ss_cold_sample_17 | 17 |
| holdread | ss_cold_sample_18 | 18 |
| holdread | ss_cold_sample_19 | 17 |
| holdread | ss_cold_sample_2 | 18 |
| holdread | ss_cold_sample_20 | 17 |
| holdread | ss_cold_sample_3 | 17 |
| holdread | ss_cold_sample_4 | 18 |
| holdread | ss_cold_sample_5 | 17 |
| holdread | ss_cold_sample_6 | 18 |
| holdread | ss_cold_sample_7 | 16 |
| holdread | ss_cold_sample_8 | 17 |
| holdread | ss_cold_sample_9 | 18 |
| holdread | tt | 18 |
| march | ff_hot | 105 |
| march | fs_cold | 103 |
| march | sf_cold | 114 |
| march | ss_cold | 108 |
| march | tt | 143 |
| mismatch | ff_hot_sample_1 | 57 |
| mismatch | ff_hot_sample_10 | 50 |
| mismatch | ff_hot_sample_11 | 51 |
| mismatch | ff_hot_sample_12 | 50 |
| mismatch | ff_hot_sample_13 | 49 |
| mismatch | ff_hot_sample_14 | 50 |
| mismatch | ff_hot_sample_15 | 50 |
| mismatch | ff_hot_sample_16 | 48 |
| mismatch | ff_hot_sample_17 | 50 |
| mismatch | ff_hot_sample_18 | 49 |
| mismatch | ff_hot_sample_19 | 48 |
| mismatch | ff_hot_sample_2 | 63 |
| mismatch | ff_hot_sample_20 | 50 |
| mismatch | ff_hot_sample_3 | 59 |
| mismatch | ff_hot_sample_4 | 53 |
| mismatch | ff_hot_sample_5 | 55 |
| mismatch | ff_hot_sample_6 | 47 |
| mismatch | ff_hot_sample_7 | 55 |
| mismatch | ff_hot_sample_8 | 50 |
| mismatch | ff_hot_sample_9 | 52 |
| mismatch | ss_cold_sample_1 | 45 |
| mismatch | ss_cold_sample_10 | 50 |
| mismatch | ss_cold_sample_11 | 50 |
| mismatch | ss_cold_sample_12 | 49 |
| mismatch | ss_cold_sample_13 | 55 |
| mismatch | ss_cold_sample_14 | 53 |
| mismatch | ss_cold_sample_15 | 64 |
| mismatch | ss_cold_sample_16 | 58 |
| mismatch | ss_cold_sample_17 | 51 |
| mismatch | ss_cold_sample_18 | 53 |
| mismatch | ss_cold_sample_19 | 58 |
| mismatch | ss_cold_sample_2 | 48 |
| mismatch | ss_cold_sample_20 | 53 |
| mismatch | ss_cold_sample_3 | 50 |
| mismatch | ss_cold_sample_4 | 50 |
| mismatch | ss_cold_sample_5 | 50 |
| mismatch | ss_cold_sample_6 | 46 |
| mismatch | ss_cold_sample_7 | 56 |
| mismatch | ss_cold_sample_8 | 54 |
| mismatch | ss_cold_sample_9 | 56 |
| model | ff_hot | 141 |
| model | fs_cold | 140 |
| model | sf_cold | 134 |
| model | ss_cold | 139 |
| model | tt | 147 |
| power | tt | 296 |
| retention | ff_hot_temp_0 | 60 |
| retention | ff_hot_temp_70 | 50 |
| retention | fs_cold_temp_0 | 43 |
| retention | fs_cold_temp_70 | 45 |
| retention | sf_cold_temp_0 | 41 |
| retention | sf_cold_temp_70 | 40 |
| retention | ss_cold_temp_0 | 43 |
| retention | ss_cold_temp_70 | 52 |
| retention | tt_temp_0 | 59 |
| retention | tt_temp_70 | 53 |
| seqbench | tt | 0 |
| shortpd | ff_hot | 41 |
| shortpd | fs_cold | 38 |
| shortpd | sf_cold | 41 |
| shortpd | ss_cold | 41 |
| shortpd | tt | 43 |
| sleep | ff_hot | 157 |
| sleep | tt | 135 |
| wake | ff_hot | 87 |
| wake | fs_cold | 86 |
| wake | sf_cold | 88 |
| wake | ss_cold | 74 |
| wake | tt | 79 |
