# CI budget

CI must end within 60 minutes on a machine with 2 cores. The table holds the measured time of each step of `.ci/run` against the plan's budget. The figures come from a clean clone of commit 66c6428 with an empty HOME, each step run as `env -i HOME=<empty> PATH=$PATH PDK_ROOT=/opt/pdk taskset -c 0,1 make <step>`, so on 2 cores of an 8-core machine. The venv step installed from pip's cache on this machine, so a first install on a fresh runner takes longer.

| Step | Measured | Budget | Contents at 66c6428 |
|---|---|---|---|
| install (apt check, venv, pip) | 16.5 s | 3 min | klayout, numpy, scipy, pytest |
| make gds | 0.4 s | 3 min | pump_core and six primitive cells |
| make test | 2.0 s | 5 min | 44 tests |
| make check-isolation | 0.5 s | | seven GDS files |
| make signoff (drc, lvs, pex of all cells, spec, one fault) | 13.7 s | 8 min + 10 min + 18 min | seven cells, no bench yet, isolation_ring_dropped |
| whole `.ci/run` (8 cores, fresh venv) | 33 s | 60 min | |

The driver, latch and buffers benches do not exist yet, so the specification's simulations and the simulated faults have not been timed. Their budget (45 s a driver run on one core) is still a plan figure.
