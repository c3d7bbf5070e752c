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

At commit 99327af the same two steps were timed again in a clean clone with an empty HOME, on 2 cores (`taskset -c 0,1`):

| Step | Measured | Budget | Contents at 99327af |
|---|---|---|---|
| make test | 67.5 s | 5 min | 584 tests, with the model study's short form at six conditions (27 s), the driver bench on a stand-in pump (45 s on 2 workers) and one signoff sim |
| make signoff (drc, lvs, pex of 57 cells, spec, one fault) | 22.5 s | 8 min + 10 min + 18 min | the driver bench does not run in sign-off yet |
| whole `.ci/run` (8 cores, fresh venv) | 93 s | 60 min | |

The grid adds 48 cells to the seven of commit 66c6428, and sign-off of all 55 took 19.7 to 25.8 s on 2 cores in two runs, against 13.7 s for seven.

mos_capacitor adds eight grid cells. DRC and LVS of all 67 cells (`signoff run signoff/switch_driver.toml --only drc,lvs`) took 21.3 s at commit a48e945 and 22.0 s at commit 18705af on 2 cores, against 20.1 s for the 59 cells of commit 3afcd46 on the same cores. Its tests (tests/test_mos_capacitor.py and tests/test_mos_capacitor_study.py) take about 3 s, with two ngspice runs.

## Driver bench

The driver bench exists for its pump phases, and runs on charge_pump_conventional outside the sign-off run until switch_driver is built, so CI does not run it yet. One run at ss_cold, 1.08 V was timed on one core (taskset to one core of an 8-core machine with nothing else running), from the code of commit 39a275c. The phase times are ngspice's own analysis times.

| Phase | Simulated | Step | Schematic | Extracted | Plan |
|---|---|---|---|---|---|
| start-up | 13 us, 240 clock periods | 1 ns | 29.6 s | 145.1 s | 12 s |
| stop | 10 us, no clock | 50 ns | 0.3 s | 1.6 s | 10 s with the restart |
| restart | 3 us, 60 periods | 1 ns | 7.3 s | 35.4 s | |
| settled window | 2 us, 40 periods | 100 ps | 17.3 s | 84.2 s | 9 s |
| whole run | | | 56 s | 266 s | 45 s budget |

The schematic netlist holds 50 MOS devices. The extracted one holds 170 fingers, which the bench simulates as extracted, and 866 wiring capacitors, which make each time point about five times as costly. The extracted column was timed again from the code of commit 5bb7bb6 (`python3 studies/pump_bench/extracted.py --netlists build/extracted --budget`), after the bench stopped merging parallel fingers, which was not exact for the PSP devices; with merging it took 229 s. The number of time points hardly depends on the maximum step, because the clock edges set it: doubling both steps saved 12 to 14 % in the convergence run. The bench is therefore six times over its budget on the extracted netlist, and 18 runs would take about 40 minutes on 2 cores for the spec rows alone. This is listed as pauk:miss:driver_bench_time. The ways left are a shorter start-up phase (the pump settles in 0.5 us, so 4 us of clock would pass the same drift check but fail a legal pump that settles after 3 us), fewer settled periods, and fewer devices in the detector.

At commit cd831a8 the bench runs with `.options klu` and ends its start-up once VNEG has settled, in pieces of about 1 us (three pieces at ss_cold, 1.08 V). The same run, timed the same way, gave the same figures within 1 mV.

| Phase | Simulated | Schematic | Extracted |
|---|---|---|---|
| start-up | 4 us, three pieces | 10.3 s | 20.8 s |
| stop | 10 us, no clock | 1.0 s | 0.7 s |
| restart | 3 us | 9.9 s | 18.3 s |
| settled window | 2 us, 40 periods | 16.2 s | 40.9 s |
| whole run | | 39 s (wall) | 81 s of analysis |

The extracted run is still over its 45 s, so pauk:miss:driver_bench_time stays, with these figures. Wire resistance and the level shifter are not in it yet.

The tests of the bench (tests/test_driver_bench.py) run it on a stand-in pump of eight devices, seven runs in 45 s on 2 workers.

## Buffers bench

The buffers bench runs in `signoff run` at all 18 conditions on the extracted netlists, for the stretch row recycling_saving. One run simulates both buffers, each with its own pump_core and reservoir, over 16 clock periods of settling and 10 periods of window at a 100 ps step. At ss_cold, 1.08 V it took 141 s on one core (`python3 studies/buffer_comparison/run.py --netlists build/extracted --budget`, code of commit 5bb7bb6, one core of an 8-core machine with other runs on the remaining cores), against the plan's 20 s. The 18 runs therefore add about 21 minutes on 2 cores, and the whole sign-off run took 1023 s for the spec step on 4 cores at the same commit. This is listed as pauk:miss:buffers_bench_time. The bench cannot start from a settled state of the extracted pumps, because its .ic reaches only VNEG, so most of the time is the settling.

At commit bbf4748, with the cells of b5a9eae (S3 between a4 and b4), the same run took 416 s on one core of an otherwise idle 8-core machine (`python3 studies/buffer_comparison/run.py --budget`), nearly three times the figure above. The deck does not set `.options klu`. The 18 runs make most of the spec step below.

A whole `.ci/run` on a fresh clone of bbf4748 with an empty HOME (`env -i`, `taskset -c 0,1`) ended with exit 0 after 70 min 2 s, over the 60 minutes:

| Step | Measured |
|---|---|
| make test (1200 tests) | 278 s |
| signoff drc, 67 cells | 77 s |
| signoff lvs, 67 cells | 97 s |
| signoff pex, 67 cells | 97 s |
| signoff spec (18 buffers runs, 20 latch samples) | 3848 s |
| signoff faults | 12 s |
| whole `.ci/run` | 4202 s |

This is listed with pauk:miss:buffers_bench_time.

## Latch bench

The latch bench runs once for each of the 20 mismatch samples of the row rails_mismatch, on the extracted level_shifter. In a `signoff run` of the latch bench alone (a scratch configuration with level_shifter as its only cell) the spec step took 60 to 66 s for the 20 samples on 2 cores with 300 ns toggle windows, and 36 s on 4 cores with the 600 ns windows of the commit that adds the bench to the sign-off configuration (taskset to cores of an 8-core machine), against the plan's 20 samples at 5 s. On the schematic one run takes 5.1 s of wall time on one core.

The model study's full sweeps (`make studies`, outside CI) took 318 s for 90 ngspice runs on 2 workers, about 6 s a run.
