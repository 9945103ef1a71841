# CI time on two cores

`taskset -c 0,1 bash .ci/run` ran on a clean clone of main at commit e3708a3, with CI=true and an empty HOME, on this 8-core machine while nothing else ran. The workers follow the cores the process may use, so characterisation ran on 2 workers.

| step | figure |
|---|---|
| whole run, wall time | 16 min 57 s (31 min 10 s user) |
| sample characterisation, 5 cells at tt, ff, ss, tt_a10y and ss_a10y | 4,958 points, 1,686 s of ngspice CPU, 14.4 min wall |
| unit tests | 410 passed |
| sign-off | SIGNOFF PASS, three planted faults caught |

The design's budget for the whole CI on 2 cores is 50 minutes, and the specification's CI limit is 60 minutes.
