# Pump model study

The dissertation's charge-pump analysis (section 3.6, equations 5 to 13) is coded in pauk/model.py for our one-stage negative pump, as doc/model.md derives it, and fitted to batch-ngspice sweeps of the schematic pump_core. The fitted model then draws the region of C against W where the vneg and supply rows are met, as in the dissertation's figure 29.

Every figure here comes from the code of commit 0ec4330, run from the repository root.

| Command | Made |
|---|---|
| `python3 studies/model/sweep.py --workers 2` | sweeps.csv, 108 rows from 90 runs in 318 s on 2 workers |
| `python3 -m pauk.fit studies/model/sweeps.csv --out studies/model` | fit.json, error_table.csv |
| `python3 studies/model/feasible_map.py --workers 2` | feasible_map.csv, boundary.csv, feasible_map.png |
| `python3 studies/model/benchmark.py` | the speed ratio below |
| `signoff sim signoff/studies.toml pump_point --corner ss_cold [--schematic]` | the cross-check below |

`make studies` runs the first four in order. The short form in `make test` (tests/test_model_study.py) simulates the starting point at the three conditions and holds each within 10 % of the committed fit, and compares the runner with `signoff sim` at ss_cold.

## Testbench

studies/model/pump_point.sp drives pump_core from opposite-phase ideal CLK pulses (20 MHz, 100 ps edges) through two-stage sg13_lv inverter chains with a 40/120 um last stage. VNEG has an ideal 40 pF reservoir and iload flowing from VSS into VNEG. Alpha and beta are ideal capacitors of alpha C from N1 and N2 to VSS and beta C from A and B to VSS, because the kit's cap_cmim carries no plate parasitics. The ideal parts are for this study bench only. Each run starts VNEG at -(VDD - Iout/(2 C f)), settles for 60 clock periods and measures over the next 20 at a 100 ps maximum step. A point whose VNEG moves by more than 1 % of its value between the two halves of the window fails. The largest drift in the sweeps was 0.10 mV.

C per phase is a 2 by 2 array of cap_cmim units sized from C. W is the width of MP1 and MP2, with 2 um fingers, and MN1 and MN2 are W/2 wide.

## Sweeps

Each parameter was swept on its own about the starting point (C = 10 pF, W = 20 um, Iout = 20 uA, alpha = beta = 0, f = 20 MHz) at tt and ss_cold at 1.08 V and at ff_hot at 1.32 V. The load sweep was repeated at W = 2 um, where the RC loss is large enough to separate k' from k''.

| Sweep | Values |
|---|---|
| C | 2, 4, 6, 8, 10, 14, 20 pF |
| W | 2, 5, 10, 20, 40, 100, 200 um |
| Iout | 5, 10, 20, 40, 80 uA, and 5, 20, 80 uA at W = 2 um |
| alpha | 0, 0.02, 0.05, 0.1, 0.2 |
| beta | 0, 0.05, 0.1, 0.2, 0.4 |
| f | 5, 10, 20, 40 MHz |

At ss_cold, 1.08 V the starting point gives -1.018 V and 41.2 uA. VNEG rises monotonically with C and saturates above 10 pF, because the buffer is strong enough to show none of the roll-off of the dissertation's figure 28. Against W it peaks between 5 and 10 um and is weaker at 2 um and above 40 um, while supply grows by about 0.25 uA per um. A quarter of the starting width (5 um) therefore gives a more negative VNEG than 20 um, so the planned fault transfer_pmos_quarter (MP1 and MP2 at a quarter width) is expected not to fail the vneg row at this point, as the design review (finding R7) predicted. Supply rises by 0.98 uA per uA of load, which confirms the Iout term of doc/model.md against the dissertation's (N + 1) Iout. Three sweep points miss the -0.85 V row: C = 2 pF at tt and ss_cold, and alpha = 0.2 at ss_cold.

## Fit

All 108 points lie within 10 % of the simulated VNEG and supply current. doc/model.md lists the fitted constants.

| Sweep | Condition | Points | Worst VNEG error (%) | Worst supply error (%) |
|---|---|---|---|---|
| C | tt, 1.08 V | 7 | 2.50 | 4.38 |
| W | tt, 1.08 V | 7 | 0.66 | 0.81 |
| Iout | tt, 1.08 V | 5 | 2.15 | 1.42 |
| alpha | tt, 1.08 V | 5 | 0.56 | 1.17 |
| beta | tt, 1.08 V | 5 | 0.82 | 3.30 |
| f | tt, 1.08 V | 4 | 2.45 | 1.38 |
| Iout at W = 2 um | tt, 1.08 V | 3 | 0.49 | 0.47 |
| C | ss_cold, 1.08 V | 7 | 1.34 | 4.18 |
| W | ss_cold, 1.08 V | 7 | 0.98 | 1.20 |
| Iout | ss_cold, 1.08 V | 5 | 0.43 | 1.70 |
| alpha | ss_cold, 1.08 V | 5 | 1.99 | 3.02 |
| beta | ss_cold, 1.08 V | 5 | 1.28 | 2.92 |
| f | ss_cold, 1.08 V | 4 | 0.09 | 1.27 |
| Iout at W = 2 um | ss_cold, 1.08 V | 3 | 0.96 | 0.23 |
| C | ff_hot, 1.32 V | 7 | 3.95 | 3.17 |
| W | ff_hot, 1.32 V | 7 | 0.91 | 6.48 |
| Iout | ff_hot, 1.32 V | 5 | 3.27 | 1.49 |
| alpha | ff_hot, 1.32 V | 5 | 1.93 | 2.25 |
| beta | ff_hot, 1.32 V | 5 | 1.09 | 2.83 |
| f | ff_hot, 1.32 V | 4 | 3.31 | 4.82 |
| Iout at W = 2 um | ff_hot, 1.32 V | 3 | 0.08 | 4.10 |

The first fit had the W sweep end at 40 um, and its supply boundary at C = 10 pF lay at W = 285 um, where ngspice gave 155.8 uA against the model's 120 uA (-23 %). The W sweep was then extended to 200 um and the fit repeated, which gives the figures here.

## Feasible map

![feasible map](feasible_map.png)

The shaded region meets VNEG of -0.85 V or lower at ss_cold, 1.08 V and a supply of 120 uA or less at ff_hot, 1.32 V, with Iout = 20 uA, f = 20 MHz and alpha = beta = 0. Four points on its boundary were simulated.

| Boundary | Condition | C (pF) | W (um) | Model | ngspice | Error (%) |
|---|---|---|---|---|---|---|
| vneg | ss_cold, 1.08 V | 2.216 | 2 | -0.850 V | -0.829 V | -2.58 |
| vneg | ss_cold, 1.08 V | 2.574 | 20 | -0.850 V | -0.842 V | -0.95 |
| vneg | ss_cold, 1.08 V | 4.178 | 100 | -0.850 V | -0.853 V | 0.30 |
| supply | ff_hot, 1.32 V | 10.0 | 206.5 | 120.0 uA | 128.6 uA | -6.66 |

The model's boundary is optimistic by up to 2.6 % in VNEG and 6.7 % in supply, which the optimiser's 10 % margin on every binding row covers. The map leaves out the layout's own alpha and beta. At the starting point the extracted pump_core gives 45.4 uA and -1.0147 V against 41.2 uA and -1.0182 V for the schematic (signoff sim at ss_cold, below).

## Checks of our own figures

- Model against the hand calculation -(VDD - Iout/(2 C f)) at alpha = beta = 0 and k' = k'' = 0: tests/test_model.py (doc/model.md, section Checks).
- Runner against `signoff sim` of the same bench at ss_cold on the schematic pump_core: -1.0182 V and 41.228 uA from signoff sim against the runner's starting point at ss_cold, 1.08 V in sweeps.csv (-1.018 V, 41.2 uA). tests/test_model_study.py repeats this in every `make test`, within 2 mV and 2 %.
- Worst-point pick with unequal errors in both orders, a sweep file with a garbled line, a missing column, a failed row and a failed measure: tests/test_fit.py and tests/test_spice.py.

## Speed

One evaluation of VNEG and supply takes 151 us in Python, against a median of 6.35 s for one ngspice point at ss_cold, 20 MHz (two runs at a time), a ratio of 42,000. The goal was at least 10,000.
