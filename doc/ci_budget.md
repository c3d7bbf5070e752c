# CI budget

CI must end within 60 minutes on a machine with 2 cores. The table holds the measured time of each step of `.ci/run` against the plan's budget. The figures come from a clean clone of commit 75b8203 with an empty HOME, each step run as `env -i HOME=<empty> PATH=$PATH taskset -c 0,1 make <step>`, so on 2 cores of an 8-core machine. The venv step installed from pip's cache on this machine, so a first install on a fresh runner takes longer.

| Step | Measured | Budget | Contents at 75b8203 |
|---|---|---|---|
| install (apt check, venv, pip) | 16.1 s | 3 min | klayout, numpy, scipy, pytest |
| make gds | 0.6 s | 3 min | pump_core and 54 grid cells |
| make test | 24.3 s | 5 min | 238 tests, with the model study's short form (three ngspice points and one signoff sim) |
| make check-isolation | 0.8 s | | 55 GDS files |
| make signoff (drc, lvs, pex of 55 cells, spec, one fault) | 19.7 s | 8 min + 10 min + 18 min | no bench yet, isolation_ring_dropped |
| whole `.ci/run` (8 cores, fresh venv, at 77fbe29) | 39 s | 60 min | |

The grid adds 48 cells to the seven of commit 66c6428, and sign-off of all 55 took 19.7 to 25.8 s on 2 cores in two runs, against 13.7 s for seven. The driver, latch and buffers benches do not exist yet, so the specification's simulations and the simulated faults have not been timed. Their budget (45 s a driver run on one core) is still a plan figure.

The model study's full sweeps (`make studies`, outside CI) took 318 s for 90 ngspice runs on 2 workers, about 6 s a run.
