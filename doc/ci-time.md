# CI simulation time

Core time of each sign-off simulation in the run of `.ci/run` on a clean clone of commit e323e95 with an empty
HOME, on this project's 8-core build machine, read from its run folders by `python3 tools/ci_time.py
build/signoff/iguram/spec`. The whole of `.ci/run` took 20 min 18 s. The macro's sign-off step took 1091 s with
eight simulations at once, so each run's time is a loaded one, and its three planted faults another 108 s. Runs
of a bench at several corners, temperatures or mismatch samples are summed in the first table. The model bench
and the sequencer's testbench and flow are command benches, timed from their command line to their log's last
write.

The simulation took 136.9 core-minutes, within the 150 aimed at, against 250.9 in the run of commit e9c93da (39
min 39 s) and 230.6 in the run of commit 0cbfc81 (36 min 29 s). The changes are in the failure notes, section
12. The power-down bench integrates by Gear's method, with time points every 20 ps over the clock edges of its
averaging window only: 37.0 core-minutes in the run of commit 0cbfc81, 6.3 here. holdread, retention and
shortpd start from preset cells, and holdread and retention run their transient twice, the second time on the
complements, instead of writing the second values: holdread fell from 42.4 to 18.3 core-minutes, retention from
18.2 to 10.1 and shortpd from 8.3 to 3.5. The power bench averages one write-read pair of each word (12.5 to
6.5). wake, shortpd and march take steps of up to 10 ns where nothing moves.

The machine's speed varied from run to run. A mismatch sample, a bench that none of these changes touched, took
71 s on average in the run of commit 0cbfc81, 83 s in that of commit c9c8b9c, 75 s in that of commit 5134df4
and 59 s here, and the other benches followed. At the slowest of those speeds this run's simulations would have
taken about 190 core-minutes and `.ci/run` about 29 minutes; on a machine of 2 cores the sign-off step would
take about 70 minutes at this run's speed and about 100 at the slowest, within CI's limit of 120. These three
figures are estimates from the core time and the mismatch runs' ratio, not runs. A second `.ci/run`, on a clean
clone of commit 9ee86e5, which changes only documents and the wording of the pending row, took 20 min 5 s and
137.0 core-minutes, with the same figures in every row. A third, on commit 9c5095a (a change to the stimulus
generator that leaves every generated file as it was), took 25 min 25 s and 174.0 core-minutes, over the 150
aimed at, with the same figures; the mismatch sample took 68 s on average that day.

| Bench | Runs | Core minutes | Longest run (min) |
|---|---|---|---|
| access | 7 | 12.0 | 2.0 |
| decoder | 5 | 2.8 | 0.6 |
| flow | 1 | 1.1 | 1.1 |
| hold | 45 | 0.5 | 0.0 |
| holdread | 45 | 18.3 | 0.5 |
| march | 5 | 13.0 | 2.7 |
| mismatch | 40 | 39.3 | 1.2 |
| model | 5 | 12.7 | 2.6 |
| power | 1 | 6.5 | 6.5 |
| retention | 10 | 10.1 | 1.4 |
| seqbench | 1 | 0.0 | 0.0 |
| shortpd | 5 | 3.5 | 0.7 |
| sleep | 2 | 6.3 | 3.2 |
| wake | 5 | 10.7 | 2.2 |

Total: 136.9 core-minutes of simulation.

| Bench | Run | Seconds |
|---|---|---|
| access | ff_hot | 96 |
| access | fs_cold | 95 |
| access | sf_cold | 99 |
| access | ss_cold | 101 |
| access | ss_cold_temp_0 | 118 |
| access | ss_cold_temp_70 | 118 |
| access | tt | 96 |
| decoder | ff_hot | 33 |
| decoder | fs_cold | 36 |
| decoder | sf_cold | 34 |
| decoder | ss_cold | 32 |
| decoder | tt | 32 |
| flow | tt | 67 |
| hold | ff_hot | 1 |
| hold | fs_cold | 0 |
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
| hold | fs_cold_sample_2 | 0 |
| hold | fs_cold_sample_20 | 0 |
| hold | fs_cold_sample_3 | 1 |
| hold | fs_cold_sample_4 | 0 |
| hold | fs_cold_sample_5 | 1 |
| hold | fs_cold_sample_6 | 1 |
| hold | fs_cold_sample_7 | 1 |
| hold | fs_cold_sample_8 | 1 |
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
| hold | tt | 1 |
| holdread | ff_hot | 23 |
| holdread | fs_cold | 23 |
| holdread | sf_cold | 25 |
| holdread | sf_cold_sample_1 | 24 |
| holdread | sf_cold_sample_10 | 25 |
| holdread | sf_cold_sample_11 | 23 |
| holdread | sf_cold_sample_12 | 24 |
| holdread | sf_cold_sample_13 | 22 |
| holdread | sf_cold_sample_14 | 25 |
| holdread | sf_cold_sample_15 | 22 |
| holdread | sf_cold_sample_16 | 23 |
| holdread | sf_cold_sample_17 | 25 |
| holdread | sf_cold_sample_18 | 21 |
| holdread | sf_cold_sample_19 | 23 |
| holdread | sf_cold_sample_2 | 24 |
| holdread | sf_cold_sample_20 | 25 |
| holdread | sf_cold_sample_3 | 25 |
| holdread | sf_cold_sample_4 | 24 |
| holdread | sf_cold_sample_5 | 24 |
| holdread | sf_cold_sample_6 | 25 |
| holdread | sf_cold_sample_7 | 24 |
| holdread | sf_cold_sample_8 | 24 |
| holdread | sf_cold_sample_9 | 24 |
| holdread | ss_cold | 27 |
| holdread | ss_cold_sample_1 | 23 |
| holdread | ss_cold_sample_10 | 27 |
| holdread | ss_cold_sample_11 | 26 |
| holdread | ss_cold_sample_12 | 24 |
| holdread | ss_cold_sample_13 | 24 |
| holdread | ss_cold_sample_14 | 24 |
| holdread | ss_cold_sample_15 | 25 |
| holdread | ss_cold_sample_16 | 24 |
| holdread | ss_cold_sample_17 | 24 |
| holdread | ss_cold_sample_18 | 25 |
| holdread | ss_cold_sample_19 | 24 |
| holdread | ss_cold_sample_2 | 23 |
| holdread | ss_cold_sample_20 | 24 |
| holdread | ss_cold_sample_3 | 25 |
| holdread | ss_cold_sample_4 | 26 |
| holdread | ss_cold_sample_5 | 26 |
| holdread | ss_cold_sample_6 | 24 |
| holdread | ss_cold_sample_7 | 25 |
| holdread | ss_cold_sample_8 | 26 |
| holdread | ss_cold_sample_9 | 24 |
| holdread | tt | 26 |
| march | ff_hot | 165 |
| march | fs_cold | 165 |
| march | sf_cold | 162 |
| march | ss_cold | 141 |
| march | tt | 146 |
| mismatch | ff_hot_sample_1 | 59 |
| mismatch | ff_hot_sample_10 | 53 |
| mismatch | ff_hot_sample_11 | 61 |
| mismatch | ff_hot_sample_12 | 58 |
| mismatch | ff_hot_sample_13 | 62 |
| mismatch | ff_hot_sample_14 | 66 |
| mismatch | ff_hot_sample_15 | 63 |
| mismatch | ff_hot_sample_16 | 56 |
| mismatch | ff_hot_sample_17 | 55 |
| mismatch | ff_hot_sample_18 | 55 |
| mismatch | ff_hot_sample_19 | 55 |
| mismatch | ff_hot_sample_2 | 56 |
| mismatch | ff_hot_sample_20 | 56 |
| mismatch | ff_hot_sample_3 | 55 |
| mismatch | ff_hot_sample_4 | 53 |
| mismatch | ff_hot_sample_5 | 61 |
| mismatch | ff_hot_sample_6 | 61 |
| mismatch | ff_hot_sample_7 | 61 |
| mismatch | ff_hot_sample_8 | 54 |
| mismatch | ff_hot_sample_9 | 56 |
| mismatch | ss_cold_sample_1 | 65 |
| mismatch | ss_cold_sample_10 | 59 |
| mismatch | ss_cold_sample_11 | 64 |
| mismatch | ss_cold_sample_12 | 58 |
| mismatch | ss_cold_sample_13 | 62 |
| mismatch | ss_cold_sample_14 | 58 |
| mismatch | ss_cold_sample_15 | 59 |
| mismatch | ss_cold_sample_16 | 62 |
| mismatch | ss_cold_sample_17 | 62 |
| mismatch | ss_cold_sample_18 | 55 |
| mismatch | ss_cold_sample_19 | 61 |
| mismatch | ss_cold_sample_2 | 64 |
| mismatch | ss_cold_sample_20 | 52 |
| mismatch | ss_cold_sample_3 | 53 |
| mismatch | ss_cold_sample_4 | 51 |
| mismatch | ss_cold_sample_5 | 57 |
| mismatch | ss_cold_sample_6 | 72 |
| mismatch | ss_cold_sample_7 | 71 |
| mismatch | ss_cold_sample_8 | 68 |
| mismatch | ss_cold_sample_9 | 54 |
| model | ff_hot | 153 |
| model | fs_cold | 148 |
| model | sf_cold | 156 |
| model | ss_cold | 155 |
| model | tt | 150 |
| power | tt | 392 |
| retention | ff_hot_temp_0 | 85 |
| retention | ff_hot_temp_70 | 64 |
| retention | fs_cold_temp_0 | 64 |
| retention | fs_cold_temp_70 | 63 |
| retention | sf_cold_temp_0 | 47 |
| retention | sf_cold_temp_70 | 59 |
| retention | ss_cold_temp_0 | 57 |
| retention | ss_cold_temp_70 | 65 |
| retention | tt_temp_0 | 46 |
| retention | tt_temp_70 | 58 |
| seqbench | tt | 0 |
| shortpd | ff_hot | 40 |
| shortpd | fs_cold | 42 |
| shortpd | sf_cold | 43 |
| shortpd | ss_cold | 42 |
| shortpd | tt | 42 |
| sleep | ff_hot | 188 |
| sleep | tt | 191 |
| wake | ff_hot | 130 |
| wake | fs_cold | 133 |
| wake | sf_cold | 118 |
| wake | ss_cold | 129 |
| wake | tt | 133 |
