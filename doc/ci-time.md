# CI simulation time

Core time of each sign-off simulation in the run of `.ci/run` on a clean clone of commit 868c08f with an empty
HOME, on this project's 8-core build machine, read from its run folders by `python3 tools/ci_time.py
build/signoff/iguram/spec`. The whole of `.ci/run` took 18 min 9 s. The macro's sign-off step took 983 s with
eight simulations at once, so each run's time is a loaded one, and its three planted faults another 86 s. Runs
of a bench at several corners, temperatures or mismatch samples are summed in the first table. The model bench
and the sequencer's testbench and flow are command benches, timed from their command line to their log's last
write.

The simulation took 122.3 core-minutes, within the 150 aimed at, against 136.9 in the run of commit e323e95 (20
min 18 s). No bench was made cheaper and no corner, temperature or sample was dropped: the lean column has 114
devices against 149 and the timer fewer clock devices, so every bench that places them runs faster, holdread
15.7 core-minutes against 18.3, mismatch 35.9 against 39.3, access 9.4 against 12.0. On a machine of 2 cores the
sign-off step would take about 61 minutes at this run's speed, within CI's limit of 120; that figure is an
estimate from the core time, not a run.

| Bench | Runs | Core minutes | Longest run (min) |
|---|---|---|---|
| access | 7 | 9.4 | 1.5 |
| decoder | 5 | 2.4 | 0.5 |
| flow | 1 | 1.2 | 1.2 |
| hold | 45 | 0.4 | 0.0 |
| holdread | 45 | 15.7 | 0.4 |
| march | 5 | 11.2 | 2.4 |
| mismatch | 40 | 35.9 | 1.1 |
| model | 5 | 13.4 | 2.9 |
| power | 1 | 5.6 | 5.6 |
| retention | 10 | 8.6 | 0.9 |
| seqbench | 1 | 0.0 | 0.0 |
| shortpd | 5 | 4.4 | 0.9 |
| sleep | 2 | 5.5 | 3.0 |
| wake | 5 | 8.5 | 1.7 |

Total: 122.3 core-minutes of simulation.

| Bench | Run | Seconds |
|---|---|---|
| access | ff_hot | 77 |
| access | fs_cold | 84 |
| access | sf_cold | 83 |
| access | ss_cold | 84 |
| access | ss_cold_temp_0 | 78 |
| access | ss_cold_temp_70 | 72 |
| access | tt | 87 |
| decoder | ff_hot | 27 |
| decoder | fs_cold | 28 |
| decoder | sf_cold | 27 |
| decoder | ss_cold | 28 |
| decoder | tt | 33 |
| flow | tt | 73 |
| hold | ff_hot | 0 |
| hold | fs_cold | 0 |
| hold | fs_cold_sample_1 | 0 |
| hold | fs_cold_sample_10 | 1 |
| hold | fs_cold_sample_11 | 0 |
| hold | fs_cold_sample_12 | 0 |
| hold | fs_cold_sample_13 | 0 |
| hold | fs_cold_sample_14 | 1 |
| hold | fs_cold_sample_15 | 1 |
| hold | fs_cold_sample_16 | 0 |
| hold | fs_cold_sample_17 | 1 |
| hold | fs_cold_sample_18 | 1 |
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
| holdread | ff_hot | 22 |
| holdread | fs_cold | 23 |
| holdread | sf_cold | 21 |
| holdread | sf_cold_sample_1 | 24 |
| holdread | sf_cold_sample_10 | 23 |
| holdread | sf_cold_sample_11 | 21 |
| holdread | sf_cold_sample_12 | 21 |
| holdread | sf_cold_sample_13 | 21 |
| holdread | sf_cold_sample_14 | 20 |
| holdread | sf_cold_sample_15 | 20 |
| holdread | sf_cold_sample_16 | 21 |
| holdread | sf_cold_sample_17 | 21 |
| holdread | sf_cold_sample_18 | 19 |
| holdread | sf_cold_sample_19 | 21 |
| holdread | sf_cold_sample_2 | 21 |
| holdread | sf_cold_sample_20 | 20 |
| holdread | sf_cold_sample_3 | 18 |
| holdread | sf_cold_sample_4 | 24 |
| holdread | sf_cold_sample_5 | 24 |
| holdread | sf_cold_sample_6 | 23 |
| holdread | sf_cold_sample_7 | 24 |
| holdread | sf_cold_sample_8 | 25 |
| holdread | sf_cold_sample_9 | 22 |
| holdread | ss_cold | 19 |
| holdread | ss_cold_sample_1 | 20 |
| holdread | ss_cold_sample_10 | 19 |
| holdread | ss_cold_sample_11 | 19 |
| holdread | ss_cold_sample_12 | 21 |
| holdread | ss_cold_sample_13 | 21 |
| holdread | ss_cold_sample_14 | 20 |
| holdread | ss_cold_sample_15 | 21 |
| holdread | ss_cold_sample_16 | 20 |
| holdread | ss_cold_sample_17 | 21 |
| holdread | ss_cold_sample_18 | 19 |
| holdread | ss_cold_sample_19 | 21 |
| holdread | ss_cold_sample_2 | 20 |
| holdread | ss_cold_sample_20 | 21 |
| holdread | ss_cold_sample_3 | 20 |
| holdread | ss_cold_sample_4 | 22 |
| holdread | ss_cold_sample_5 | 19 |
| holdread | ss_cold_sample_6 | 18 |
| holdread | ss_cold_sample_7 | 21 |
| holdread | ss_cold_sample_8 | 19 |
| holdread | ss_cold_sample_9 | 21 |
| holdread | tt | 20 |
| march | ff_hot | 130 |
| march | fs_cold | 126 |
| march | sf_cold | 133 |
| march | ss_cold | 138 |
| march | tt | 144 |
| mismatch | ff_hot_sample_1 | 48 |
| mismatch | ff_hot_sample_10 | 54 |
| mismatch | ff_hot_sample_11 | 52 |
| mismatch | ff_hot_sample_12 | 53 |
| mismatch | ff_hot_sample_13 | 58 |
| mismatch | ff_hot_sample_14 | 51 |
| mismatch | ff_hot_sample_15 | 52 |
| mismatch | ff_hot_sample_16 | 54 |
| mismatch | ff_hot_sample_17 | 51 |
| mismatch | ff_hot_sample_18 | 60 |
| mismatch | ff_hot_sample_19 | 60 |
| mismatch | ff_hot_sample_2 | 49 |
| mismatch | ff_hot_sample_20 | 54 |
| mismatch | ff_hot_sample_3 | 50 |
| mismatch | ff_hot_sample_4 | 55 |
| mismatch | ff_hot_sample_5 | 55 |
| mismatch | ff_hot_sample_6 | 58 |
| mismatch | ff_hot_sample_7 | 51 |
| mismatch | ff_hot_sample_8 | 48 |
| mismatch | ff_hot_sample_9 | 51 |
| mismatch | ss_cold_sample_1 | 60 |
| mismatch | ss_cold_sample_10 | 66 |
| mismatch | ss_cold_sample_11 | 52 |
| mismatch | ss_cold_sample_12 | 48 |
| mismatch | ss_cold_sample_13 | 55 |
| mismatch | ss_cold_sample_14 | 49 |
| mismatch | ss_cold_sample_15 | 48 |
| mismatch | ss_cold_sample_16 | 46 |
| mismatch | ss_cold_sample_17 | 50 |
| mismatch | ss_cold_sample_18 | 48 |
| mismatch | ss_cold_sample_19 | 47 |
| mismatch | ss_cold_sample_2 | 59 |
| mismatch | ss_cold_sample_20 | 50 |
| mismatch | ss_cold_sample_3 | 53 |
| mismatch | ss_cold_sample_4 | 57 |
| mismatch | ss_cold_sample_5 | 61 |
| mismatch | ss_cold_sample_6 | 60 |
| mismatch | ss_cold_sample_7 | 64 |
| mismatch | ss_cold_sample_8 | 63 |
| mismatch | ss_cold_sample_9 | 57 |
| model | ff_hot | 148 |
| model | fs_cold | 173 |
| model | sf_cold | 167 |
| model | ss_cold | 157 |
| model | tt | 159 |
| power | tt | 336 |
| retention | ff_hot_temp_0 | 54 |
| retention | ff_hot_temp_70 | 52 |
| retention | fs_cold_temp_0 | 51 |
| retention | fs_cold_temp_70 | 53 |
| retention | sf_cold_temp_0 | 54 |
| retention | sf_cold_temp_70 | 56 |
| retention | ss_cold_temp_0 | 52 |
| retention | ss_cold_temp_70 | 47 |
| retention | tt_temp_0 | 52 |
| retention | tt_temp_70 | 49 |
| seqbench | tt | 0 |
| shortpd | ff_hot | 51 |
| shortpd | fs_cold | 54 |
| shortpd | sf_cold | 52 |
| shortpd | ss_cold | 52 |
| shortpd | tt | 51 |
| sleep | ff_hot | 180 |
| sleep | tt | 148 |
| wake | ff_hot | 105 |
| wake | fs_cold | 105 |
| wake | sf_cold | 101 |
| wake | ss_cold | 101 |
| wake | tt | 101 |
