# CI time on two cores

`taskset -c 0,1 bash .ci/run` ran on a clean clone of main at commit a35e6d8, with CI=true and an empty HOME, on this 8-core machine. The workers follow the cores the process may use, so characterisation, playback and the sign-off faults ran on 2 workers. The whole run shared the machine with a playback of the whole fresh library (`make library CORNER=tt`, then ff and ss), pinned to the other six cores with `taskset -c 2-7`. The times of the steps come from the run's log and from the times at which it wrote its files.

| step | figure |
|---|---|
| whole run, wall time | 31 min 18 s |
| unit tests | 781 passed in 17 s |
| sample characterisation, 5 cells at tt, ff, ss, tt_a10y and ss_a10y, each edge from its own operating point | 9,916 points, 2,147 s of ngspice CPU, 18.7 min wall |
| ECSM playback, 130 timing groups and edges at 3 points each and 130 state-change cells, each point with the capacitor run, and the state's own group at the 44 state-change cells that missed | 3 min 11 s |
| merges, check points, shift proof, INVx1 chain, playback verdict, Yosys mapping | 1 min 17 s |
| post-build comparisons (`sample_tests/`) | 16 passed and 1 listed miss in 69 s |
| `signoff run signoff/baselinedrift.toml` | SIGNOFF PASS, the four planted faults caught in 307 s |
| `signoff run signoff/ecsm.toml` | SIGNOFF PASS in 20 s |

The design's budget for the whole CI on 2 cores is 50 minutes, and the specification's CI limit is 60 minutes. The run at 207fac9, with both edges of an arc point in one transient and playback at 2 points, took 28 min 15 s. No grid of the CI sample was refined by playback in this run. The plan's refinement at every state-change miss, tried on the CI sample before the state's own group was played, took 16 minutes on 8 workers for playback and its two rounds of refinement, against 6 minutes for the whole characterisation, which by the ratio of workers is about an hour on 2 for playback alone (`doc/design.md`).

The findings of the sample were added to `make checks` after this run, and the whole run has not been timed on 2 cores since. The step alone (`python3 -m baselinedrift.cli findings --config config/sample.toml`, on the CI build of 6a9dc18 with the code of f9be6e5) took 20 s on one core, most of it in reading the shipped Liberty files.
