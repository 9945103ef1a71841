# CI time on two cores

`taskset -c 0,1 bash .ci/run` ran on a clean clone of main at commit 37395f8, with CI=true and an empty HOME, on this 8-core machine. The workers follow the cores the process may use, so characterisation, playback and the sign-off faults ran on 2 workers. The whole run shared the machine with the characterisation of the whole library at tt_a10y and then ss_a10y (`make library CORNER=...`), pinned to cores 1 to 7 with 7 workers, so core 1 was shared between the two. The times of the steps come from the run's log and from the times at which it wrote its files.

| step | figure |
|---|---|
| whole run, wall time | 23 min 6 s |
| unit tests | 835 passed in 20 s |
| sample characterisation, 5 cells at tt, ff, ss, tt_a10y and ss_a10y, each edge from its own operating point | 9,916 points, 1,357 s of ngspice CPU, 13.0 min wall |
| ECSM playback, 130 timing groups and edges at 3 points each and the state-change cells, each point with the capacitor run, and the state's own group where a state-change cell missed | 2 min 31 s |
| merges, check points, shift proof, INVx1 chain, playback verdict | 1 min 5 s |
| findings of the sample, tt and ss against tt_a10y and ss_a10y | 21 s |
| Yosys mapping | 7 s |
| post-build comparisons (`sample_tests/`) | 16 passed and 1 listed miss in 47 s |
| `signoff run signoff/baselinedrift.toml` | SIGNOFF PASS, the four planted faults caught in 234 s |
| `signoff run signoff/ecsm.toml` | SIGNOFF PASS |

The design's budget for the whole CI on 2 cores is 50 minutes, and the specification's CI limit is 60 minutes. The run at a35e6d8, before the findings, took 31 min 18 s while a playback of the whole library used the other six cores, and the run at 207fac9, with both edges of an arc point in one transient and playback at 2 points, took 28 min 15 s. The characterisation's ngspice CPU time differs between the runs (2,147 s for the same 9,916 points at a35e6d8), which shared the machine with different loads. The plan's refinement at every state-change miss, tried on the CI sample before the state's own group was played, took 16 minutes on 8 workers for playback and its two rounds of refinement, against 6 minutes for the whole characterisation, which by the ratio of workers is about an hour on 2 for playback alone (`doc/design.md`).
