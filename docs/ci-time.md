# CI simulation time

Core time of each sign-off simulation, from the run folders of `signoff run signoff/iguram.toml` on commit 645135c
(8 cores, 8 runs at once), written by `python3 tools/ci_time.py build/signoff/iguram/spec`. Runs of a bench with mismatch samples are summed into one line per corner.

| Bench | Runs | Core minutes | Longest run (min) |
|---|---|---|---|
| access | 3 | 5.1 | 1.8 |
| decoder | 5 | 2.5 | 0.5 |
| hold | 45 | 0.4 | 0.0 |
| march | 5 | 31.6 | 6.5 |
| mismatch | 40 | 10.5 | 0.3 |
| power | 1 | 2.7 | 2.7 |
| retention | 10 | 39.5 | 4.4 |
| wake | 5 | 8.0 | 1.6 |

Total: 100.7 core-minutes of simulation without `sleep`. The version of `sleep` in that run (16 writes, 3 us asleep, a
100 ns window at 20 ps) was stopped after 19 minutes at ff_hot; it was replaced by the present bench (power-down
from reset, 860 ns), whose time is not yet in a whole run. The planted fault reruns `hold` at five corners, a few
seconds.

| Bench | Run | Seconds |
|---|---|---|
| access | ff_hot | 108 |
| access | ss_cold_temp_0 | 99 |
| access | ss_cold_temp_70 | 98 |
| decoder | ff_hot | 30 |
| decoder | fs_cold | 30 |
| decoder | sf_cold | 29 |
| decoder | ss_cold | 31 |
| decoder | tt | 30 |
| hold | ff_hot | 0 |
| hold | fs_cold | 0 |
| hold | fs_cold_sample_1 | 0 |
| hold | fs_cold_sample_10 | 0 |
| hold | fs_cold_sample_11 | 0 |
| hold | fs_cold_sample_12 | 0 |
| hold | fs_cold_sample_13 | 0 |
| hold | fs_cold_sample_14 | 0 |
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
| march | ff_hot | 390 |
| march | fs_cold | 369 |
| march | sf_cold | 391 |
| march | ss_cold | 369 |
| march | tt | 376 |
| mismatch | ff_hot_sample_1 | 16 |
| mismatch | ff_hot_sample_10 | 17 |
| mismatch | ff_hot_sample_11 | 17 |
| mismatch | ff_hot_sample_12 | 16 |
| mismatch | ff_hot_sample_13 | 16 |
| mismatch | ff_hot_sample_14 | 16 |
| mismatch | ff_hot_sample_15 | 16 |
| mismatch | ff_hot_sample_16 | 16 |
| mismatch | ff_hot_sample_17 | 16 |
| mismatch | ff_hot_sample_18 | 16 |
| mismatch | ff_hot_sample_19 | 17 |
| mismatch | ff_hot_sample_2 | 15 |
| mismatch | ff_hot_sample_20 | 17 |
| mismatch | ff_hot_sample_3 | 15 |
| mismatch | ff_hot_sample_4 | 15 |
| mismatch | ff_hot_sample_5 | 16 |
| mismatch | ff_hot_sample_6 | 15 |
| mismatch | ff_hot_sample_7 | 16 |
| mismatch | ff_hot_sample_8 | 16 |
| mismatch | ff_hot_sample_9 | 16 |
| mismatch | ss_cold_sample_1 | 16 |
| mismatch | ss_cold_sample_10 | 16 |
| mismatch | ss_cold_sample_11 | 15 |
| mismatch | ss_cold_sample_12 | 15 |
| mismatch | ss_cold_sample_13 | 15 |
| mismatch | ss_cold_sample_14 | 15 |
| mismatch | ss_cold_sample_15 | 15 |
| mismatch | ss_cold_sample_16 | 15 |
| mismatch | ss_cold_sample_17 | 14 |
| mismatch | ss_cold_sample_18 | 14 |
| mismatch | ss_cold_sample_19 | 14 |
| mismatch | ss_cold_sample_2 | 17 |
| mismatch | ss_cold_sample_20 | 14 |
| mismatch | ss_cold_sample_3 | 16 |
| mismatch | ss_cold_sample_4 | 19 |
| mismatch | ss_cold_sample_5 | 16 |
| mismatch | ss_cold_sample_6 | 16 |
| mismatch | ss_cold_sample_7 | 16 |
| mismatch | ss_cold_sample_8 | 15 |
| mismatch | ss_cold_sample_9 | 16 |
| power | tt | 162 |
| retention | ff_hot_temp_0 | 239 |
| retention | ff_hot_temp_70 | 231 |
| retention | fs_cold_temp_0 | 244 |
| retention | fs_cold_temp_70 | 224 |
| retention | sf_cold_temp_0 | 265 |
| retention | sf_cold_temp_70 | 246 |
| retention | ss_cold_temp_0 | 229 |
| retention | ss_cold_temp_70 | 226 |
| retention | tt_temp_0 | 231 |
| retention | tt_temp_70 | 236 |
| wake | ff_hot | 96 |
| wake | fs_cold | 96 |
| wake | sf_cold | 97 |
| wake | ss_cold | 93 |
| wake | tt | 99 |
