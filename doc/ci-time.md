# CI simulation time

Core time of each sign-off simulation in the run of `.ci/run` on a clean clone of commit e9c93da with an empty
HOME, on this project's 8-core build machine, read from its run folders by `python3 tools/ci_time.py
build/signoff/iguram/spec`. The whole of `.ci/run` took 39 min 39 s, over the 30 minutes aimed at. The macro's
sign-off step took 2222 s with eight simulations at once, so each run's time is a loaded one, and its three
planted faults another 134 s. Runs of a bench at several corners, temperatures or mismatch samples are summed in
the first table. The model bench and the sequencer's testbench and flow are command benches, timed from their
command line to their log's last write.

The simulation took 250.9 core-minutes, against 183.7 in the run of commit 1072d8c (24 min 23 s). The model
bench added 19.5 core-minutes and the flow 1.4. The wake bench, now at ngspice's default trtol, fell from 25.0
to 12.9. The sleep bench rose from 18.7 to 41.8 core-minutes, its longest run from 9.4 to 21.5 minutes: with the
input buffers in the macro, KLU stalled on it, so it now solves under Sparse 1.3 (failure notes, 10.2). One
sleep run at ff_hot, started 2 minutes into the sign-off, and the other at tt, started 17 minutes in, set the
step's length. The other benches took 17 to 39% more core time than in the run of commit 1072d8c (the decoder
alike), the machine being fully loaded throughout.

The aim of 30 minutes on 8 cores and 150 core-minutes is missed. On a machine of 2 cores the sign-off step would
take about 130 minutes, over CI's limit of 120 (an estimate from the loaded core time, not run). Outside CI, the
power-down bench's whole run at ff_hot took 11.1 minutes under Sparse 1.3 with six other simulations on the
machine, and 10.1 minutes under KLU with the supply meters taken out of the macro and at most two other jobs, so
the load explains most of the 21.5 minutes here. Its two runs and the power run (15.2 minutes) set the step's
length, with the mismatch (52.6 core-minutes) and holdread (42.0) rows filling the other cores. Shortening the
power-down bench's 800 ns of settling before its averaging window, and fewer runs of the rows that repeat a
corner, are the next places to look.

| Bench | Runs | Core minutes | Longest run (min) |
|---|---|---|---|
| access | 7 | 15.0 | 2.4 |
| decoder | 5 | 3.5 | 0.8 |
| flow | 1 | 1.4 | 1.4 |
| hold | 45 | 0.5 | 0.0 |
| holdread | 45 | 42.0 | 1.1 |
| march | 5 | 19.4 | 4.2 |
| mismatch | 40 | 52.6 | 1.6 |
| model | 5 | 19.5 | 4.2 |
| power | 1 | 15.2 | 15.2 |
| retention | 10 | 18.9 | 2.2 |
| seqbench | 1 | 0.0 | 0.0 |
| shortpd | 5 | 8.3 | 2.0 |
| sleep | 2 | 41.8 | 21.5 |
| wake | 5 | 12.9 | 2.7 |

Total: 250.9 core-minutes of simulation.

| Bench | Run | Seconds |
|---|---|---|
| access | ff_hot | 140 |
| access | fs_cold | 127 |
| access | sf_cold | 144 |
| access | ss_cold | 126 |
| access | ss_cold_temp_0 | 123 |
| access | ss_cold_temp_70 | 110 |
| access | tt | 128 |
| decoder | ff_hot | 42 |
| decoder | fs_cold | 50 |
| decoder | sf_cold | 39 |
| decoder | ss_cold | 38 |
| decoder | tt | 41 |
| flow | tt | 83 |
| hold | ff_hot | 0 |
| hold | fs_cold | 1 |
| hold | fs_cold_sample_1 | 1 |
| hold | fs_cold_sample_10 | 1 |
| hold | fs_cold_sample_11 | 1 |
| hold | fs_cold_sample_12 | 1 |
| hold | fs_cold_sample_13 | 1 |
| hold | fs_cold_sample_14 | 1 |
| hold | fs_cold_sample_15 | 1 |
| hold | fs_cold_sample_16 | 1 |
| hold | fs_cold_sample_17 | 1 |
| hold | fs_cold_sample_18 | 1 |
| hold | fs_cold_sample_19 | 1 |
| hold | fs_cold_sample_2 | 1 |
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
| holdread | ff_hot | 65 |
| holdread | fs_cold | 53 |
| holdread | sf_cold | 48 |
| holdread | sf_cold_sample_1 | 51 |
| holdread | sf_cold_sample_10 | 55 |
| holdread | sf_cold_sample_11 | 60 |
| holdread | sf_cold_sample_12 | 63 |
| holdread | sf_cold_sample_13 | 66 |
| holdread | sf_cold_sample_14 | 48 |
| holdread | sf_cold_sample_15 | 66 |
| holdread | sf_cold_sample_16 | 63 |
| holdread | sf_cold_sample_17 | 61 |
| holdread | sf_cold_sample_18 | 67 |
| holdread | sf_cold_sample_19 | 58 |
| holdread | sf_cold_sample_2 | 55 |
| holdread | sf_cold_sample_20 | 58 |
| holdread | sf_cold_sample_3 | 63 |
| holdread | sf_cold_sample_4 | 52 |
| holdread | sf_cold_sample_5 | 61 |
| holdread | sf_cold_sample_6 | 53 |
| holdread | sf_cold_sample_7 | 55 |
| holdread | sf_cold_sample_8 | 53 |
| holdread | sf_cold_sample_9 | 65 |
| holdread | ss_cold | 63 |
| holdread | ss_cold_sample_1 | 49 |
| holdread | ss_cold_sample_10 | 56 |
| holdread | ss_cold_sample_11 | 51 |
| holdread | ss_cold_sample_12 | 48 |
| holdread | ss_cold_sample_13 | 51 |
| holdread | ss_cold_sample_14 | 50 |
| holdread | ss_cold_sample_15 | 58 |
| holdread | ss_cold_sample_16 | 53 |
| holdread | ss_cold_sample_17 | 56 |
| holdread | ss_cold_sample_18 | 49 |
| holdread | ss_cold_sample_19 | 51 |
| holdread | ss_cold_sample_2 | 46 |
| holdread | ss_cold_sample_20 | 46 |
| holdread | ss_cold_sample_3 | 61 |
| holdread | ss_cold_sample_4 | 55 |
| holdread | ss_cold_sample_5 | 54 |
| holdread | ss_cold_sample_6 | 55 |
| holdread | ss_cold_sample_7 | 58 |
| holdread | ss_cold_sample_8 | 49 |
| holdread | ss_cold_sample_9 | 55 |
| holdread | tt | 66 |
| march | ff_hot | 240 |
| march | fs_cold | 252 |
| march | sf_cold | 242 |
| march | ss_cold | 212 |
| march | tt | 219 |
| mismatch | ff_hot_sample_1 | 89 |
| mismatch | ff_hot_sample_10 | 94 |
| mismatch | ff_hot_sample_11 | 82 |
| mismatch | ff_hot_sample_12 | 94 |
| mismatch | ff_hot_sample_13 | 88 |
| mismatch | ff_hot_sample_14 | 93 |
| mismatch | ff_hot_sample_15 | 97 |
| mismatch | ff_hot_sample_16 | 86 |
| mismatch | ff_hot_sample_17 | 91 |
| mismatch | ff_hot_sample_18 | 76 |
| mismatch | ff_hot_sample_19 | 93 |
| mismatch | ff_hot_sample_2 | 81 |
| mismatch | ff_hot_sample_20 | 86 |
| mismatch | ff_hot_sample_3 | 69 |
| mismatch | ff_hot_sample_4 | 82 |
| mismatch | ff_hot_sample_5 | 79 |
| mismatch | ff_hot_sample_6 | 87 |
| mismatch | ff_hot_sample_7 | 80 |
| mismatch | ff_hot_sample_8 | 99 |
| mismatch | ff_hot_sample_9 | 86 |
| mismatch | ss_cold_sample_1 | 65 |
| mismatch | ss_cold_sample_10 | 78 |
| mismatch | ss_cold_sample_11 | 82 |
| mismatch | ss_cold_sample_12 | 72 |
| mismatch | ss_cold_sample_13 | 74 |
| mismatch | ss_cold_sample_14 | 72 |
| mismatch | ss_cold_sample_15 | 93 |
| mismatch | ss_cold_sample_16 | 70 |
| mismatch | ss_cold_sample_17 | 66 |
| mismatch | ss_cold_sample_18 | 84 |
| mismatch | ss_cold_sample_19 | 76 |
| mismatch | ss_cold_sample_2 | 66 |
| mismatch | ss_cold_sample_20 | 74 |
| mismatch | ss_cold_sample_3 | 63 |
| mismatch | ss_cold_sample_4 | 65 |
| mismatch | ss_cold_sample_5 | 65 |
| mismatch | ss_cold_sample_6 | 67 |
| mismatch | ss_cold_sample_7 | 59 |
| mismatch | ss_cold_sample_8 | 69 |
| mismatch | ss_cold_sample_9 | 71 |
| model | ff_hot | 253 |
| model | fs_cold | 228 |
| model | sf_cold | 226 |
| model | ss_cold | 224 |
| model | tt | 238 |
| power | tt | 910 |
| retention | ff_hot_temp_0 | 129 |
| retention | ff_hot_temp_70 | 106 |
| retention | fs_cold_temp_0 | 127 |
| retention | fs_cold_temp_70 | 122 |
| retention | sf_cold_temp_0 | 115 |
| retention | sf_cold_temp_70 | 112 |
| retention | ss_cold_temp_0 | 107 |
| retention | ss_cold_temp_70 | 94 |
| retention | tt_temp_0 | 112 |
| retention | tt_temp_70 | 107 |
| seqbench | tt | 0 |
| shortpd | ff_hot | 104 |
| shortpd | fs_cold | 101 |
| shortpd | sf_cold | 117 |
| shortpd | ss_cold | 84 |
| shortpd | tt | 89 |
| sleep | ff_hot | 1289 |
| sleep | tt | 1218 |
| wake | ff_hot | 149 |
| wake | fs_cold | 154 |
| wake | sf_cold | 159 |
| wake | ss_cold | 158 |
| wake | tt | 156 |
