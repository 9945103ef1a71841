# CI time on two cores

`taskset -c 0,1 bash .ci/run` ran on a clean clone of main at commit 207fac9, with CI=true and an empty HOME, on this 8-core machine. The workers follow the cores the process may use, so characterisation, playback and the sign-off faults ran on 2 workers. For most of the characterisation other runs (a playback probe and a sign-off of the whole library's ECSM files) used the other six cores, pinned to them with `taskset -c 2-7`. The times of the steps come from the run's log and from the times at which it wrote its files.

| step | figure |
|---|---|
| whole run, wall time | 28 min 15 s (49 min 24 s user) |
| unit tests | 554 passed in 19 s |
| sample characterisation, 5 cells at tt, ff, ss, tt_a10y and ss_a10y | 5,013 points, 2,042 s of ngspice CPU, 17.7 min wall |
| ECSM playback, 130 timing groups and edges at 2 points each | 1 min 40 s |
| merges, check points, shift proof, INVx1 chain, playback verdict from the cache, Yosys mapping | 1 min 27 s |
| post-build comparisons (`sample_tests/`) | 11 passed in 45 s |
| `signoff run signoff/baselinedrift.toml` | SIGNOFF PASS, the four planted faults caught in 268 s |
| `signoff run signoff/ecsm.toml` | SIGNOFF PASS in 23 s |

The design's budget for the whole CI on 2 cores is 50 minutes, and the specification's CI limit is 60 minutes. The run before playback, the ECSM sign-off and the ECSM fault took 16 min 57 s at e3708a3. The later commits of this issue add a few unit tests and an expected failure in `sample_tests/` that plays back NOR3x1 and INVx1 at one corner (about 5 s on 8 cores), and change no other step.
