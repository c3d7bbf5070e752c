# Pump model study

The dissertation's charge-pump analysis (section 3.6, equations 5 to 13) is coded in pauk/model.py for our one-stage negative pump, as doc/model.md derives it, and fitted to batch-ngspice sweeps of the schematic pump_core. The fitted model then draws the region of C against W where the vneg and supply rows are met, as in the dissertation's figure 29.

Every figure here comes from the code of commit ea05d57, run from the repository root on 5 workers of an 8-core machine.

| Command | Made |
|---|---|
| `python3 studies/model/sweep.py --workers 5` | sweeps.csv, 216 rows from 180 runs in 288 s |
| `python3 -m pauk.fit studies/model/sweeps.csv --out studies/model` | fit.json, error_table.csv |
| `python3 studies/model/feasible_map.py --workers 2` | feasible_map.csv, boundary.csv, feasible_map.png |
| `python3 studies/model/benchmark.py` | the speed ratio below |
| `python3 studies/model/across.py` | the errors of one condition's constants on another's rows |
| `signoff sim signoff/studies.toml pump_point --corner ss_cold [--schematic]` | the cross-check below |

`make studies` runs the first four in order, on 2 workers. The short form in `make test` (tests/test_model_study.py) simulates the starting point at each of the six fitted conditions and holds each within 10 % of the committed fit, and compares the runner with `signoff sim` at ss_cold.

## Testbench

benches/pump_point.sp is the only deck. `signoff sim` runs it as written, and studies/model/bench.py sets its parameters by name (period, c_flying, alpha, beta, reservoir, step, window and start) and adds the corner's libraries, temperature and supply. It drives pump_core from opposite-phase ideal CLK pulses (100 ps edges) through two-stage sg13_lv inverter chains with a 40/120 um last stage. VNEG has an ideal 40 pF reservoir and iload flowing from VSS into VNEG. Alpha and beta are ideal capacitors of alpha C from N1 and N2 to VSS and beta C from A and B to VSS, because the kit's cap_cmim carries no plate parasitics. The ideal parts are for this study bench only. Each run starts VNEG at -(VDD - Iout/(2 C f)), settles for 60 clock periods and measures over the next 20 at a 100 ps maximum step. A point whose VNEG moves by more than 1 % of its value between the two halves of the window fails. The largest drift in the sweeps was 0.30 mV (C = 2 pF at ff_cold, 1.32 V).

C per phase is a 2 by 2 array of cap_cmim units sized from the swept value at typical MIM. Every row then carries the C that its corner simulates (c_pf), which cornerCAP.lib sets to 0.9 times the area term at cap_bcs (ss_cold, ff_cold) and 1.1 times at cap_wcs (ss_hot, ff_hot), with the perimeter term unchanged. The swept value stays in c_set_pf. The MIM's temperature coefficient (3.6 ppm/K) is left out, since it moves C by under 0.04 %. W is the width of MP1 and MP2, with 2 um fingers, and MN1 and MN2 are W/2 wide.

Runs go to build/sweeps/worker_N, one folder a worker, and every run's log is kept in build/sweeps/logs under the run's name.

## Conditions

A condition is a corner at a supply, and both are named in every row (condition, corner, vdd and the corner's own supply, corner_vdd). The fit refuses a row whose condition name does not match its corner and vdd. The six conditions are the five that the optimiser simulates (PAUK switch driver architecture, section Studies) and tt at its own 1.20 V.

| Condition | MOS | MIM | Temperature |
|---|---|---|---|
| tt, 1.20 V | tt | typical | 27 C |
| ss_cold, 1.08 V | ss | low | -40 C |
| ss_hot, 1.08 V | ss | high | 125 C |
| ss_cold, 1.32 V | ss | low | -40 C |
| ff_hot, 1.32 V | ff | high | 125 C |
| ff_cold, 1.32 V | ff | low | -40 C |

## Sweeps

Each parameter was swept on its own about the starting point (C = 10 pF drawn, W = 20 um, Iout = 20 uA, alpha = beta = 0, f = 20 MHz) at every condition. The load sweep was repeated at W = 2 um, where the RC loss is large enough to separate k' from k''.

| Sweep | Values |
|---|---|
| C | 2, 4, 6, 8, 10, 14, 20 pF drawn |
| W | 2, 5, 10, 20, 40, 100, 200 um |
| Iout | 5, 10, 20, 40, 80 uA, and 5, 20, 80 uA at W = 2 um |
| alpha | 0, 0.02, 0.05, 0.1, 0.2 |
| beta | 0, 0.05, 0.1, 0.2, 0.4 |
| f | 5, 10, 20, 40 MHz |

At ss_cold, 1.08 V the starting point gives -1.018 V and 41.2 uA with 9.00 pF simulated. VNEG rises monotonically with C and saturates above 10 pF, because the buffer is strong enough to show none of the roll-off of the dissertation's figure 28. Against W it peaks between 5 and 10 um and is weaker at 2 um and above 40 um, while supply grows by about 0.25 uA per um. A quarter of the starting width (5 um) therefore gives a more negative VNEG than 20 um, so the planned fault transfer_pmos_quarter (MP1 and MP2 at a quarter width) is expected not to fail the vneg row at this point, as the design review (finding R7) predicted.

The f sweep shows both terms that depend on the clock. VNEG gains as f rises, because the load loss Iout/(2 C_T f) halves at each doubling, and at 5 MHz ss_cold, 1.08 V is left at -0.870 V, 20 mV from the row. Supply rises linearly with f, by 1.09 uA/MHz at ss_cold, 1.08 V and 1.78 uA/MHz at ff_hot, 1.32 V. Extrapolated to f = 0, supply is the 20 uA load at every condition except ff_hot, where 2.1 uA is left over. That is the leakage term of the model, which the fit puts at 2.1 uA at ff_hot and at 0 elsewhere.

## Fit

One set of constants is fitted for each condition, and all 216 points lie within 10 % of the simulated VNEG and supply current. The worst is the supply at W = 200 um, ff_hot, 1.32 V (126.3 uA simulated, 119.4 uA modelled, -5.45 %). doc/model.md lists the fitted constants. The table gives the worst error of each condition and the sweep where it lies.

| Condition | Points | Worst VNEG error (%) | Worst supply error (%) |
|---|---|---|---|
| tt, 1.20 V | 36 | 2.28 (C) | 4.20 (C) |
| ss_cold, 1.08 V | 36 | 2.54 (f) | 4.19 (C) |
| ss_hot, 1.08 V | 36 | 2.33 (C) | 4.27 (C) |
| ss_cold, 1.32 V | 36 | 2.50 (C) | 4.44 (C) |
| ff_hot, 1.32 V | 36 | 1.83 (W) | 5.45 (W) |
| ff_cold, 1.32 V | 36 | 1.98 (f) | 3.75 (C) |

error_table.csv holds every point. Constants do not carry from one condition to another. Taken with the constants of the other condition from the same sweeps, the worst supply error is 21.1 % from ff_cold to ff_hot at 1.32 V (the leakage that ff_cold lacks), 8.6 % from ss_cold to ss_hot at 1.08 V and 9.0 % from ss_cold at 1.08 V to 1.32 V. The optimiser must therefore evaluate each condition with its own constants, and pauk.model.load_fit gives them by condition name.

## Feasible map

![feasible map](feasible_map.png)

The shaded region meets VNEG of -0.85 V or lower at ss_cold, 1.08 V and a supply of 120 uA or less at ff_hot, 1.32 V, with Iout = 20 uA, f = 20 MHz and alpha = beta = 0. C on the map is the drawn C per phase at typical MIM, and each condition's MIM corner scales it before the model is evaluated. Four points on its boundary were simulated, and the model error is taken at the C that each run simulated.

| Boundary | Condition | Drawn C (pF) | Simulated C (pF) | W (um) | Model | ngspice | Error (%) |
|---|---|---|---|---|---|---|---|
| vneg | ss_cold, 1.08 V | 2.460 | 2.215 | 2 | -0.850 V | -0.853 V | 0.39 |
| vneg | ss_cold, 1.08 V | 2.855 | 2.571 | 20 | -0.850 V | -0.865 V | 1.67 |
| vneg | ss_cold, 1.08 V | 4.613 | 4.154 | 100 | -0.850 V | -0.871 V | 2.36 |
| supply | ff_hot, 1.32 V | 10.0 | 10.997 | 202 | 120.0 uA | 127.0 uA | -5.49 |

The model's VNEG boundary is pessimistic by up to 2.4 % and its supply boundary optimistic by 5.5 %, which the optimiser's 10 % margin on every binding row covers. The map leaves out the layout's own alpha and beta. At the starting point the extracted pump_core gives 45.4 uA and -1.0147 V against 41.2 uA and -1.0182 V for the schematic (signoff sim at ss_cold, below).

## Checks of our own figures

- Model against the hand calculation -(VDD - Iout/(2 C f)) at alpha = beta = 0 and k' = k'' = 0, and the leakage term against a constant current at two frequencies: tests/test_model.py (doc/model.md, section Checks).
- Runner against `signoff sim` of the same deck at ss_cold on the schematic pump_core: -1.0182 V and 41.228 uA from signoff sim against the runner's -1.01809 V and 41.2235 uA in sweeps.csv. tests/test_model_study.py repeats this in every `make test`, within 2 mV and 2 %.
- The corner's C against the kit's cornerCAP.lib, and an unknown, missing or garbled MIM corner: tests/test_spice.py and tests/test_model_study.py.
- Worst-point pick with unequal errors in both orders, a sweep file with a garbled line, a missing column, a failed row, a failed measure and a condition that does not name its corner and supply: tests/test_fit.py and tests/test_spice.py.

## Speed

One evaluation of VNEG and supply takes 158 us in Python, against a median of 5.47 s for one ngspice point at ss_cold, 20 MHz (five runs at a time), a ratio of 34,700. The goal was at least 10,000.
