# Pump model study

The dissertation's charge-pump analysis (section 3.6, equations 5 to 13) is coded in pauk/model.py for our one-stage negative pump, as doc/model.md derives it, and fitted to batch-ngspice sweeps of the schematic pump_core. The fitted model then draws the region of C against W where the vneg and supply rows are met, as in the dissertation's figure 29.

The sweeps, the fit, the boundary check and the cross-check come from the code of commit ea05d57, run from the repository root on 5 workers of an 8-core machine. The joint-variation study and the speed figure come from the code of commit d0ac3f1, and the redrawn map (the same values, with the fitted ranges drawn on it) from commit 6d266ef, each run on 2 workers pinned to 2 cores of the same machine (`taskset -c 2,3`).

| Command | Made |
|---|---|
| `python3 studies/model/sweep.py --workers 5` | sweeps.csv, 216 rows from 180 runs in 288 s |
| `python3 -m pauk.fit studies/model/sweeps.csv --out studies/model` | fit.json, error_table.csv |
| `python3 studies/model/feasible_map.py --workers 2` | feasible_map.csv, boundary.csv, feasible_map.png |
| `python3 studies/model/benchmark.py` | the speed ratio below |
| `python3 studies/model/across.py` | the errors of one condition's constants on another's rows |
| `python3 studies/model/joint.py --workers 2` | joint.csv and the joint-variation tables below |
| `python3 studies/model/joint.py --recheck --workers 2` | the second simulation of the worst joint points |
| `signoff sim signoff/studies.toml pump_point --corner ss_cold [--schematic]` | the cross-check below |

`make studies` runs the model study's commands in this order, on 2 workers, except `signoff sim`. The short form in `make test` (tests/test_model_study.py) simulates the starting point at each of the six fitted conditions and holds each within 10 % of the committed fit, and compares the runner with `signoff sim` at ss_cold.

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

The model's VNEG boundary is pessimistic by up to 2.4 % and its supply boundary optimistic by 5.5 %, which the optimiser's 10 % margin on every binding row covers at these four points (the joint-variation study below finds larger errors elsewhere). The map leaves out the layout's own alpha and beta. It reaches past the fitted ranges of C and W (the dotted box, 2 to 20 pF drawn and 2 to 200 um), and the supply boundary point at W = 202 um lies 1 % past the widest fitted W. No point of the map is overloaded, since 20 uA at 20 MHz overloads only below 0.46 pF, but the map masks overloaded points explicitly, because the model refuses them. At the starting point the extracted pump_core gives 45.4 uA and -1.0147 V against 41.2 uA and -1.0182 V for the schematic (signoff sim at ss_cold, below).

## Joint variation

The sweeps vary one input at a time about the starting point, so the fit has never seen two inputs away from it together. studies/model/joint.py draws a Latin hypercube (scipy.stats.qmc.LatinHypercube, seed 1) of 40 points over C, W, Iout, alpha, beta and f jointly, inside the fitted ranges. C (drawn, 2 to 20 pF), W (2 to 200 um), Iout (5 to 80 uA) and f (5 to 40 MHz) are drawn on a log scale, alpha (0 to 0.2) and beta (0 to 0.4) on a linear one, and each value is rounded (0.01 pF, 0.1 um, 0.1 uA, 0.001, 0.1 MHz). Every point runs at all six conditions on the bench of the sweeps (240 runs), and is compared with the model at that condition's constants in fit.json and at the C that the corner simulates. The constants were not refitted, so the 240 runs are new to the fit. Every point has both alpha and beta above 0, so none lies on a sweep line.

A point is in the domain when `pauk.model.domain` returns no reason at its condition (doc/model.md, section Domain). Every point lies inside the fitted ranges of the inputs. The domain also ends at the sweeps' largest load loss Iout/(2 C f), 0.278 V, and at the overload, so 72 of the 240 runs lie outside it: 2 overloaded and 70 past the fitted load loss. They were simulated and are listed, but they are kept out of the worst errors below. A run that fails (ngspice, a missing measure or a drift over 1 %) gets no errors and never passes. joint.csv holds every run with its inputs, Iout/(2 C f) (load_v), the simulated and modelled VNEG and supply, both errors, the domain flag and its reasons, the pass flag at 10 % and the run's status.

The first run, before the domain held the load loss, took 947 s on 2 workers (1,893 s of ngspice). `python3 studies/model/joint.py --workers 2` at commit 2f5a375, with the load-loss bound, took 934 s (1,866 s of ngspice) and gave the same simulated and modelled figures in every run, so only the domain flags and the run times changed. The command exits with status 1 only when a run inside the domain fails, and here it exits with 0. Of the 240 runs, 168 are in the domain, 15 failed on drift (all outside the domain), and 19 of the 225 that were compared miss 10 %, one of them in the domain.

| Condition | Worst VNEG error in the domain (%) | Point | Worst supply error in the domain (%) | Point |
|---|---|---|---|---|
| tt, 1.20 V | -5.29 | 17 | -8.66 | 17 |
| ss_cold, 1.08 V | +3.31 | 11 | +6.11 | 14 |
| ss_hot, 1.08 V | -5.13 | 17 | -8.60 | 17 |
| ss_cold, 1.32 V | -4.78 | 17 | -8.06 | 17 |
| ff_hot, 1.32 V | -8.23 | 17 | -10.83 | 17 |
| ff_cold, 1.32 V | -5.93 | 17 | -8.75 | 17 |

The worst errors inside the domain are -8.23 % on VNEG and -10.83 % on supply, both at point 17 at ff_hot, 1.32 V. These are taken over the compared runs only. By the rule of "PAUK switch driver architecture", section Studies, the optimiser's screening margin must be wider than these, and it is 15 % (studies/optimiser/README.md).

Every miss but one, and every failed run, has a load loss Iout/(2 C f) of 0.405 V or more, against at most 0.278 V in the sweeps (doc/model.md, section Overload). Near the overload bound the simulated pump can collapse before it. At ss_hot, 1.08 V, point 26 carries 1.035 V and ngspice settles VNEG at +1.21 V, while the model gives -0.039 V, and at ff_hot, 1.32 V, point 1 carries 1.029 V and still gives -0.235 V. Between 0.3 and 0.75 V of load loss the model is mostly pessimistic, with VNEG errors from -4.5 to +15.0 % and supply errors from +0.2 to +20.8 %, and the 15 failed runs, all at 0.586 V or more, did not settle within 1 % in 60 periods. Taken with the overload as the only bound, the worst errors were -103.6 % on VNEG (point 26 at tt, 1.20 V, +1.503 V simulated against -0.054 V modelled) and +20.8 % on supply (point 39 at ff_cold, 1.32 V), which would have left no screening on VNEG. This is why the domain ends at the fitted load loss.

The only miss inside the domain is point 17 at ff_hot, 1.32 V (11.6 pF, 104.5 um, 29.5 uA, alpha 0.006, beta 0.393, 33.5 MHz). The model gives -1.195 V and 551.9 uA against -1.104 V and 618.9 uA simulated. Of the modelled supply, 403 uA is the bottom-plate term 2 β C VDD f. We take the missing 67 uA to be crossover current of the buffer, which drives 4.6 pF of beta and the switch gates at 33.5 MHz and is fitted only about the starting point, but no run has separated it. It is the same kind of point as the fault reported at ff_hot with C 14 pF, W 120 um and beta 0.2 (13.6 % on supply), which we did not simulate. A screening margin inside the domain must therefore be wider than 8.2 % on VNEG and 10.8 % on supply, so the 10 % margin of the constraints does not cover the model's supply.

Every run that misses 10 %:

| Point | Condition | C (pF) | W (um) | Iout (uA) | alpha | beta | f (MHz) | Iout/(2 C f) (V) | VNEG error (%) | Supply error (%) | In domain |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | ss_cold_1v08 | 1.85 | 12.7 | 42.4 | 0.115 | 0.127 | 9.1 | 1.256 | -91.31 | +20.71 | no |
| 1 | ff_hot_1v32 | 2.26 | 12.7 | 42.4 | 0.115 | 0.127 | 9.1 | 1.029 | -7.12 | +10.32 | no |
| 17 | ff_hot_1v32 | 11.6 | 105 | 29.5 | 0.006 | 0.393 | 33.5 | 0.038 | -8.23 | -10.83 | yes |
| 21 | ff_hot_1v32 | 2.39 | 2 | 66.2 | 0.183 | 0.096 | 23.3 | 0.595 | -2.25 | +10.23 | no |
| 26 | tt_1v20 | 2.67 | 6 | 78.4 | 0.126 | 0.229 | 12.9 | 1.138 | -103.60 | +8.61 | no |
| 26 | ss_cold_1v08 | 2.4 | 6 | 78.4 | 0.126 | 0.229 | 12.9 | 1.264 | -91.02 | +19.71 | no |
| 26 | ss_hot_1v08 | 2.94 | 6 | 78.4 | 0.126 | 0.229 | 12.9 | 1.035 | -103.24 | +8.54 | no |
| 26 | ss_cold_1v32 | 2.4 | 6 | 78.4 | 0.126 | 0.229 | 12.9 | 1.264 | -102.92 | +7.91 | no |
| 34 | tt_1v20 | 2.5 | 54.9 | 15.6 | 0.098 | 0.132 | 7 | 0.446 | +6.67 | +11.16 | no |
| 34 | ss_cold_1v08 | 2.25 | 54.9 | 15.6 | 0.098 | 0.132 | 7 | 0.495 | +5.72 | +10.30 | no |
| 34 | ss_hot_1v08 | 2.75 | 54.9 | 15.6 | 0.098 | 0.132 | 7 | 0.405 | +6.17 | +10.16 | no |
| 34 | ss_cold_1v32 | 2.25 | 54.9 | 15.6 | 0.098 | 0.132 | 7 | 0.495 | +6.96 | +11.19 | no |
| 34 | ff_hot_1v32 | 2.75 | 54.9 | 15.6 | 0.098 | 0.132 | 7 | 0.405 | +3.52 | +10.39 | no |
| 34 | ff_cold_1v32 | 2.25 | 54.9 | 15.6 | 0.098 | 0.132 | 7 | 0.495 | +6.44 | +12.09 | no |
| 39 | tt_1v20 | 2.37 | 139 | 26 | 0.017 | 0.145 | 10.4 | 0.527 | +14.39 | +19.31 | no |
| 39 | ss_hot_1v08 | 2.61 | 139 | 26 | 0.017 | 0.145 | 10.4 | 0.480 | +13.08 | +17.61 | no |
| 39 | ss_cold_1v32 | 2.13 | 139 | 26 | 0.017 | 0.145 | 10.4 | 0.586 | +15.00 | +19.52 | no |
| 39 | ff_hot_1v32 | 2.61 | 139 | 26 | 0.017 | 0.145 | 10.4 | 0.480 | +9.34 | +17.56 | no |
| 39 | ff_cold_1v32 | 2.13 | 139 | 26 | 0.017 | 0.145 | 10.4 | 0.586 | +14.72 | +20.76 | no |

Points 1 and 26 at ss_cold, 1.08 V are overloaded (1.256 V and 1.264 V against 1.08 V) and are outside the domain. ngspice gives +1.757 V and +1.798 V there, and the model's equations, without the refusal, are 91 % off.

Every run that failed:

| Point | Condition | C (pF) | W (um) | Iout (uA) | alpha | beta | f (MHz) | Iout/(2 C f) (V) | In domain | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | tt_1v20 | 2.06 | 12.7 | 42.4 | 0.115 | 0.127 | 9.1 | 1.131 | no | drift 87.38 mV over 12.44 mV (1 % of \|vneg_v\|) |
| 1 | ss_hot_1v08 | 2.26 | 12.7 | 42.4 | 0.115 | 0.127 | 9.1 | 1.029 | no | drift 15.60 mV over 10.73 mV (1 % of \|vneg_v\|) |
| 1 | ss_cold_1v32 | 1.85 | 12.7 | 42.4 | 0.115 | 0.127 | 9.1 | 1.256 | no | drift 34.78 mV over 16.00 mV (1 % of \|vneg_v\|) |
| 1 | ff_cold_1v32 | 1.85 | 12.7 | 42.4 | 0.115 | 0.127 | 9.1 | 1.256 | no | drift 113.26 mV over 11.95 mV (1 % of \|vneg_v\|) |
| 19 | ss_cold_1v08 | 2.27 | 24.5 | 45.1 | 0.025 | 0.287 | 15.1 | 0.658 | no | drift 36.74 mV over 0.46 mV (1 % of \|vneg_v\|) |
| 21 | tt_1v20 | 2.17 | 2 | 66.2 | 0.183 | 0.096 | 23.3 | 0.655 | no | drift 31.01 mV over 0.91 mV (1 % of \|vneg_v\|) |
| 21 | ss_cold_1v08 | 1.95 | 2 | 66.2 | 0.183 | 0.096 | 23.3 | 0.727 | no | drift 128.89 mV over 11.93 mV (1 % of \|vneg_v\|) |
| 21 | ss_hot_1v08 | 2.39 | 2 | 66.2 | 0.183 | 0.096 | 23.3 | 0.595 | no | drift 56.85 mV over 3.38 mV (1 % of \|vneg_v\|) |
| 21 | ss_cold_1v32 | 1.95 | 2 | 66.2 | 0.183 | 0.096 | 23.3 | 0.727 | no | drift 57.14 mV over 0.42 mV (1 % of \|vneg_v\|) |
| 21 | ff_cold_1v32 | 1.95 | 2 | 66.2 | 0.183 | 0.096 | 23.3 | 0.727 | no | drift 5.15 mV over 3.99 mV (1 % of \|vneg_v\|) |
| 26 | ff_hot_1v32 | 2.94 | 6 | 78.4 | 0.126 | 0.229 | 12.9 | 1.035 | no | drift 7.88 mV over 0.32 mV (1 % of \|vneg_v\|) |
| 26 | ff_cold_1v32 | 2.4 | 6 | 78.4 | 0.126 | 0.229 | 12.9 | 1.264 | no | drift 62.25 mV over 15.89 mV (1 % of \|vneg_v\|) |
| 27 | ss_cold_1v08 | 7.09 | 10.7 | 48.5 | 0.131 | 0.336 | 5.6 | 0.610 | no | drift 30.19 mV over 3.86 mV (1 % of \|vneg_v\|) |
| 33 | ss_cold_1v08 | 5.27 | 29 | 60.5 | 0.138 | 0.106 | 9.6 | 0.598 | no | drift 27.91 mV over 0.75 mV (1 % of \|vneg_v\|) |
| 39 | ss_cold_1v08 | 2.13 | 139 | 26 | 0.017 | 0.145 | 10.4 | 0.586 | no | drift 6.82 mV over 3.29 mV (1 % of \|vneg_v\|) |

### Checks of the joint figures

The modelled figures of point 17 at ff_hot, 1.32 V were worked by hand from the constants of doc/model.md. C'W = 7.422 fF/um x 104.52 um = 0.776 pF and αC = 0.070 pF, so C_T = 12.448 pF. The exponent W / (2 R' C_T f) is 110, so the RC loss is nil. VNEG = -(11.603 pF x 1.32 V - 29.5 uA / 67 MHz) / 12.448 pF = -1.195 V. The supply is 29.5 uA of load, 403.3 uA of bottom plate, 2 x 0.846 pF x (11.603 / 12.448) x 1.32 V x 33.5 MHz = 69.7 uA of top plate, 1.070 pF x 1.32 V x 33.5 MHz = 47.3 uA of buffer and 2.1 uA of leakage, 551.9 uA in all. Both agree with joint.csv.

The simulated figures of the worst points were simulated again with 120 settling periods instead of 60 and a 50 ps step instead of 100 ps (`joint.py --recheck`).

| Point | Condition | VNEG in joint.csv | VNEG again | Supply in joint.csv (uA) | Supply again (uA) |
|---|---|---|---|---|---|
| 26 | tt, 1.20 V | +1.5027 V | +1.5125 V | 110.58 | 111.15 |
| 39 | ff_cold, 1.32 V | -0.59062 V | -0.59100 V | 54.188 | 54.198 |
| 17 | ff_hot, 1.32 V | -1.1041 V | -1.1045 V | 618.87 | 618.61 |

They agree within 0.7 %, so the errors above are the model's and not the bench's settling.

## Checks of our own figures

- Model against the hand calculation -(VDD - Iout/(2 C f)) at alpha = beta = 0 and k' = k'' = 0, and the leakage term against a constant current at two frequencies: tests/test_model.py (doc/model.md, section Checks).
- Runner against `signoff sim` of the same deck at ss_cold on the schematic pump_core: -1.0182 V and 41.228 uA from signoff sim against the runner's -1.01809 V and 41.2235 uA in sweeps.csv. tests/test_model_study.py repeats this in every `make test`, within 2 mV and 2 %.
- The corner's C against the kit's cornerCAP.lib, and an unknown, missing or garbled MIM corner: tests/test_spice.py and tests/test_model_study.py.
- Worst-point pick with unequal errors in both orders, a sweep file with a garbled line, a missing column, a failed row, a failed measure and a condition that does not name its corner and supply: tests/test_fit.py and tests/test_spice.py.
- The model's domain, each fitted range, the fitted load loss and the overload bound from both sides, with arrays, NaN and garbled inputs, and the ranges read back from sweeps.csv: tests/test_model.py. An overloaded sweep row: tests/test_fit.py.
- The joint study's bookkeeping on stand-in data: the worst pick in both orders, a failed run that never passes, an overloaded point kept apart, and a garbled result or table row that fails: tests/test_model_study.py.
- The modelled figures of point 17 at ff_hot, 1.32 V against a hand calculation, and the simulated figures of the worst joint points against a second simulation (section Joint variation).

## Speed

One evaluation of VNEG and supply, with the overload check, takes 132 us in Python on one core, against a median of 5.47 s for one ngspice point at ss_cold, 20 MHz (five runs at a time, from the sweeps), a ratio of 41,600. The goal was at least 10,000. At commit ea05d57, before the overload check, the same command gave 158 us on 5 busy cores.
