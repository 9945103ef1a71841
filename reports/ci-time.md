# CI time on two cores

`taskset -c 0,1 bash .ci/run` ran on a clean clone at commit 23a110f, with CI=true and an empty HOME, on this 8-core machine. The workers follow the cores the process may use, so characterisation, playback and the sign-off faults ran on 2 workers. The whole run shared the machine with the characterisation of the whole library at ff_a1y and then ff_a10y, pinned to cores 2 to 7 with 6 workers. The times of the steps come from the run's log, its timing file and the times at which it wrote its files.

| step | figure |
|---|---|
| whole run, wall time | 35 min 11 s |
| unit tests | 1,039 passed in 23 s |
| sample characterisation, 5 cells at tt, ff, ss, tt_a10y and ss_a10y, each edge from its own operating point | 9,916 arc points, 1,308 s of ngspice CPU, 11.3 min wall |
| receiver decks of the sample, every sensitising state at the check slews of two to four rounds | 3,638 points, 476 s of ngspice CPU, 4.1 min wall |
| ECSM playback, 130 timing groups and edges at 3 points each and the state-change cells, each point with the receiver model run and the NLDM run, and the state's own group where a state-change cell missed | 3 min 43 s |
| merges, check points, shift proof, chains, playback verdict, findings | 54 s |
| Yosys mapping | 6 s |
| post-build comparisons (`sample_tests/`) | 72 passed and 1 listed miss in 7 min 55 s |
| `signoff run signoff/baselinedrift.toml` | SIGNOFF PASS, the four planted faults caught in 335 s |
| `signoff run signoff/ecsm.toml` | SIGNOFF PASS |

The design's budget for the whole CI on 2 cores is 50 minutes, and the specification's CI limit is 60 minutes. Against the run at 37395f8 (23 min 6 s), the receiver model added its decks (4.1 min), the two further circuits of each playback point (about 1.2 min) and the second simulation of every `ecsm_capacitance` entry of the sample, which runs its decks one after the other on one core (about 7 min of the post-build comparisons).
