# Driver bench, pump phases

benches/driver.py is the driver bench as a command bench. It runs on any cell that holds one pump_core, here charge_pump_conventional (clock_buffer, pump_core and the 16-unit MIM reservoir, 40 pF) and charge_pump (the same with clock_buffer_recycling), and will run on switch_driver once that exists. One ngspice process runs four phases with `.options klu`, each restarted from the node voltages that the phase before it left (alterparam and reset, with .ic on VNEG, N1 and N2). The clock period is that of the design frequency, [clock] frequency of designs/switch_driver.toml.

| Phase | Run | Step | Prints |
|---|---|---|---|
| start-up | VNEG from 0 V, first CLK edge 1 us after VDD, in pieces of about 1 us until settled, 12 at most | 1 ns | startup_us, first-edge skew |
| stop | CLK held low for 10 us from the settled state | 50 ns | the highest VNEG, which must stay under +10 mV |
| restart | CLK returns for 3 us | 1 ns | first-edge skew after the stop |
| settled | from the start-up's end, 1 us of settling and 20 periods | 100 ps | vneg_v, supply_ua, ripple_mv, settled skew |

The start-up pauses at the end of each piece (a whole number of periods near 1 us, ending in the middle of a low half period) and resumes until the mean VNEG of the last piece moves by less than 1 % against the piece before. The figures in the tables below came from the earlier form with 240 periods of start-up and the default solver; on the schematic charge_pump_conventional at tt and ss_cold, 1.08 V, the pieces and KLU gave the same figures as the table, stress within 1 mV and every other figure to its printed digit, with the start-up ended after three pieces, and the run at ss_cold took 39 s on one core against 56 s (code of commit cd831a8).

The optimiser (studies/optimiser) runs two short forms of the same deck: the start-up with its stop and a 1 us restart, and the settled window alone after a preset phase that starts from an estimated VNEG and settles at the coarse step.

stress_v (the largest |VGS|, |VGD|, |VGB| or |VDS| of every MOS device) and junction_v (the largest forward bias of a drain or source junction of MP1, MP2, MN1 and MN2, p+ above its n-well or n+ below its isolated p-well) cover all four phases. ngspice keeps only their maxima, so no waveform is written.

- startup_us runs from the first CLK edge to the first time VNEG reaches 90 % of the mean of the start-up's last piece. If that mean still moves by more than 1 % against the piece before after 12 pieces, or VNEG ends above -0.1 V, the bench fails the run instead of printing a start-up time.
- iload is a leakage load, iload tanh(-VNEG/5 mV). It is iload from VSS into VNEG once |VNEG| passes a few tens of mV and reverses above 0 V, so it cannot drive VNEG positive when the clock stops. A stop phase in which VNEG still passes +10 mV is refused.
- The first edge after the clock returns (A rising, B falling) is timed where each output has left its rail by 10 % of VDD, because with the limit engaged both outputs then slow down on the flying capacitors at rates that depend on the pump's state. Settled edges are timed at VDD/2 both ways. skew_first_ps and skew_settled_ps are the largest magnitudes.
- Extraction gives every finger its own device, and the bench simulates every finger as extracted. An earlier version merged parallel fingers into one device with the widths, finger counts and junction areas summed. That is not exact for the kit's PSP devices: eight 5 um fingers merged into one showed 20 % less gate and 26 % less drain capacitance, and the merged runs read about 10 % less supply current than signoff's own run of the same netlists.
- cload and rload are read from the corner and will load the level-shifter outputs of switch_driver.

## Results at every corner and supply

The schematic runs come from `python3 studies/pump_bench/run.py`, which calls `signoff sim signoff/pump_bench.toml driver --schematic --at vdd=1.08,1.32` and writes results.csv. The extracted runs come from `python3 studies/pump_bench/extracted.py --netlists build/extracted --workers 4`, which puts signoff's extracted netlists of clock_buffer, pump_core and reservoir into the schematic composition and writes results_extracted.csv. build/extracted held copies of the netlists that `signoff run signoff/switch_driver.toml --only drc,lvs,pex` extracted at commit 5bb7bb6, and the extracted runs used that commit's code, with every finger as extracted. The schematic runs are those of commit 39a275c. signoff sim exits 1 for this configuration, because the locked rows name switch_driver, and run.py reads its figures from every condition instead.

The worst of each figure is the one nearest its limit, and the margin is its distance from it. The locked rows name switch_driver and stay pending until it exists, so these margins are those of the conventional pump alone, before the level shifter adds its load and its CON transitions.

| Figure | Row | Schematic worst | Where | Margin | Extracted worst | Where | Margin |
|---|---|---|---|---|---|---|---|
| vneg_v | vneg, max -0.85 V | -1.0013 | ff_cold, 1.08 V | 0.151 | -0.9976 | ff_cold, 1.08 V | 0.148 |
| supply_ua | supply, max 120 uA | 103.3 | ff_hot, 1.32 V | 16.7 | 107.0 | ff_hot, 1.32 V | 13.0 |
| ripple_mv | ripple, max 20 mV | 15.07 | ff_cold, 1.32 V | 4.93 | 15.18 | ff_cold, 1.32 V | 4.82 |
| startup_us | startup, max 10 us | 0.452 | ss_hot, 1.08 V | 9.55 | 0.477 | ss_hot, 1.08 V | 9.52 |
| stress_v | stress, max 1.65 V | 1.533 | ss_cold, 1.32 V | 0.117 | 1.526 | tt, 1.32 V | 0.124 |
| junction_v | junction_v (own), max 0.5 V | 0.495 | sf_cold, 1.32 V | 0.00486 | 0.493 | sf_cold, 1.32 V | 0.00672 |
| skew_first_ps | bound 30 ps (this study) | 6.4 | sf_hot, 1.08 V | 23.6 | 15.9 | ss_hot, 1.08 V | 14.1 |
| skew_settled_ps | bound 25 ps (this study) | 3.9 | sf_hot, 1.08 V | 21.1 | 7.9 | sf_hot, 1.08 V | 17.1 |

### Schematic, through `signoff sim`

| Corner | VDD | VNEG (V) | supply (uA) | ripple (mV) | start-up (us) | stress (V) | junction (V) | first skew (ps) | settled skew (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.08 | -1.0107 | 76.6 | 11.40 | 0.401 | 1.250 | 0.393 | 2.2 | 2.1 |
| ss_cold | 1.08 | -1.0073 | 72.8 | 12.04 | 0.427 | 1.254 | 0.467 | 4.0 | 2.2 |
| ss_hot | 1.08 | -1.0177 | 74.1 | 9.64 | 0.452 | 1.252 | 0.380 | 6.3 | 2.4 |
| ff_cold | 1.08 | -1.0013 | 80.1 | 13.30 | 0.327 | 1.247 | 0.393 | 0.0 | 2.7 |
| ff_hot | 1.08 | -1.0127 | 84.9 | 10.70 | 0.354 | 1.227 | 0.330 | 1.7 | 2.6 |
| sf_cold | 1.08 | -1.0112 | 76.9 | 11.19 | 0.402 | 1.260 | 0.481 | 5.2 | 3.4 |
| sf_hot | 1.08 | -1.0092 | 79.1 | 11.35 | 0.378 | 1.245 | 0.410 | 6.4 | 3.9 |
| fs_cold | 1.08 | -1.0109 | 76.1 | 11.61 | 0.402 | 1.254 | 0.389 | 0.1 | 2.4 |
| fs_hot | 1.08 | -1.0093 | 77.6 | 11.39 | 0.378 | 1.246 | 0.332 | 1.8 | 2.7 |
| tt | 1.32 | -1.2435 | 92.9 | 13.01 | 0.351 | 1.518 | 0.406 | 1.8 | 1.6 |
| ss_cold | 1.32 | -1.2389 | 88.6 | 13.99 | 0.376 | 1.533 | 0.478 | 1.4 | 2.3 |
| ss_hot | 1.32 | -1.2513 | 89.8 | 11.18 | 0.401 | 1.524 | 0.398 | 0.7 | 2.2 |
| ff_cold | 1.32 | -1.2332 | 97.5 | 15.07 | 0.302 | 1.512 | 0.409 | 2.1 | 2.1 |
| ff_hot | 1.32 | -1.2460 | 103.3 | 12.16 | 0.351 | 1.485 | 0.349 | 1.2 | 2.5 |
| sf_cold | 1.32 | -1.2442 | 93.5 | 12.93 | 0.352 | 1.523 | 0.495 | 1.5 | 2.6 |
| sf_hot | 1.32 | -1.2419 | 96.1 | 12.89 | 0.351 | 1.508 | 0.429 | 0.5 | 3.6 |
| fs_cold | 1.32 | -1.2439 | 92.6 | 13.20 | 0.352 | 1.521 | 0.399 | 2.4 | 1.5 |
| fs_hot | 1.32 | -1.2425 | 94.1 | 12.93 | 0.351 | 1.498 | 0.355 | 0.7 | 2.1 |

### Extracted parts, through the same bench

| Corner | VDD | VNEG (V) | supply (uA) | ripple (mV) | start-up (us) | stress (V) | junction (V) | first skew (ps) | settled skew (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.08 | -1.0080 | 79.5 | 11.38 | 0.402 | 1.233 | 0.392 | 6.7 | 1.6 |
| ss_cold | 1.08 | -0.9993 | 79.6 | 12.67 | 0.451 | 1.217 | 0.469 | 15.6 | 4.8 |
| ss_hot | 1.08 | -1.0115 | 80.1 | 10.31 | 0.477 | 1.257 | 0.382 | 15.9 | 5.6 |
| ff_cold | 1.08 | -0.9976 | 84.9 | 13.25 | 0.351 | 1.208 | 0.394 | 8.0 | 4.0 |
| ff_hot | 1.08 | -1.0062 | 90.1 | 11.41 | 0.376 | 1.245 | 0.328 | 15.7 | 2.5 |
| sf_cold | 1.08 | -1.0091 | 80.3 | 11.16 | 0.426 | 1.235 | 0.480 | 10.3 | 1.5 |
| sf_hot | 1.08 | -1.0056 | 83.0 | 11.53 | 0.401 | 1.211 | 0.408 | 3.3 | 7.9 |
| fs_cold | 1.08 | -1.0087 | 79.0 | 11.59 | 0.426 | 1.238 | 0.396 | 5.3 | 1.9 |
| fs_hot | 1.08 | -1.0051 | 81.7 | 11.94 | 0.401 | 1.222 | 0.331 | 6.4 | 2.5 |
| tt | 1.32 | -1.2368 | 98.5 | 13.62 | 0.352 | 1.526 | 0.407 | 4.7 | 2.2 |
| ss_cold | 1.32 | -1.2351 | 94.3 | 14.07 | 0.376 | 1.507 | 0.481 | 4.5 | 1.4 |
| ss_hot | 1.32 | -1.2479 | 96.5 | 11.12 | 0.426 | 1.491 | 0.399 | 10.7 | 2.5 |
| ff_cold | 1.32 | -1.2283 | 101.5 | 15.18 | 0.326 | 1.465 | 0.410 | 3.7 | 2.1 |
| ff_hot | 1.32 | -1.2413 | 107.0 | 12.45 | 0.351 | 1.475 | 0.347 | 7.3 | 3.3 |
| sf_cold | 1.32 | -1.2379 | 98.9 | 13.51 | 0.353 | 1.491 | 0.493 | 6.1 | 2.5 |
| sf_hot | 1.32 | -1.2372 | 102.0 | 13.22 | 0.352 | 1.504 | 0.427 | 9.2 | 5.4 |
| fs_cold | 1.32 | -1.2388 | 97.5 | 13.19 | 0.376 | 1.483 | 0.405 | 3.7 | 3.6 |
| fs_hot | 1.32 | -1.2371 | 100.3 | 13.86 | 0.352 | 1.479 | 0.352 | 7.0 | 4.3 |

Every condition meets every locked row and the junction row. The junction row has the least margin, 5 mV on the schematic and 7 mV on the extracted parts, in the restart after the clock stop at sf_cold, 1.32 V. There the stop leaves one pump node about 0.4 V below VNEG, so the first restart edge drives the other node's n+ below its p-well before MN2 turns on. The start-up from 0 V gives at most 0.454 V and the stop itself 0.394 V (the junction values of each phase in the run logs). The extracted parts draw more supply current than the schematic (107.0 against 103.3 uA at ff_hot, 1.32 V), from the wiring capacitance at A, B and inside the buffer. The earlier extracted figures, which read less than the schematic, came from the finger merging described above.

The reservoir (16 cap_cmim units of 40.8 um, 40 pF typical) holds ripple to 14.2 mV at ss_cold, 1.32 V extracted, where the sizing asked for 20 mV with margin. The worst ripple, 15.1 mV, is at ff_cold, 1.32 V, where the MIM is low and the edges fastest.

## Convergence

`python3 studies/pump_bench/convergence.py --workers 2` ran the bench at ss_cold and ff_cold at 1.32 V with three step pairs and wrote convergence.csv.

| Condition | Coarse / fine step | Ripple (mV) | Against the 10 ps run | Junction (V) | Stress (V) | Run time (s) |
|---|---|---|---|---|---|---|
| ss_cold, 1.32 V | 0.2 ns / 10 ps | 13.758 | | 0.478 | 1.533 | 233 |
| ss_cold, 1.32 V | 1 ns / 100 ps | 13.992 | +1.7 % | 0.478 | 1.533 | 55 |
| ss_cold, 1.32 V | 2 ns / 200 ps | 14.367 | +4.4 % | 0.478 | 1.533 | 47 |
| ff_cold, 1.32 V | 0.2 ns / 10 ps | 14.892 | | 0.409 | 1.512 | 220 |
| ff_cold, 1.32 V | 1 ns / 100 ps | 15.070 | +1.2 % | 0.409 | 1.512 | 52 |
| ff_cold, 1.32 V | 2 ns / 200 ps | 15.229 | +2.3 % | 0.409 | 1.512 | 46 |

The bench uses 1 ns and 100 ps, which keep ripple within 1.7 % of the 10 ps run. 200 ps stays within 5 % too, but with little margin. The coarse step moves no other figure, because the clock edges set the time points.

## Skew bound

`python3 studies/pump_bench/skew_bound.py --workers 3` put a resistor into the gate line of one last stage of clock_buffer, on a copy of the netlist, and ran the bench at sf_cold, 1.32 V, where the junction figure is worst. skew_bound.csv holds the runs.

| Delay | First-edge skew (ps) | Settled skew (ps) | junction_v (V) | stress_v (V) | ripple_mv | supply_ua |
|---|---|---|---|---|---|---|
| none | 1.5 | 2.6 | 0.495 | 1.523 | 12.9 | 93.5 |
| B, 300 Ohm | 88.3 | 52.3 | 0.492 | 1.850 | 21.8 | 97.8 |
| B, 1 kOhm | 241.3 | 158.8 | 0.571 | 1.908 | 39.3 | 121.8 |
| A, 300 Ohm | 65.9 | 54.7 | 0.516 | 1.857 | 22.2 | 97.9 |
| A, 1 kOhm | 186.6 | 163.6 | 0.599 | 1.908 | 39.9 | 122.5 |

About 50 ps of settled skew already breaks the ripple and stress rows, so the 100 ps of the plan is too loose for this design. A first edge with A 66 ps late breaks the junction row, while B 88 ps late does not. We take half of each as the bound that the bench's figures are held to in run.py: 30 ps at the first edge and 25 ps settled. The worst extracted figures are 15.9 and 7.9 ps.

### Skew bound of the recycling buffer

`python3 studies/pump_bench/skew_bound.py --cell charge_pump --workers 2` ran the same method on the schematic charge_pump at commit b5a9eae's cells, with S3 between a4 and b4. The recycling buffer drives each last stage from a NOR and a NAND, so the resistor goes into both gate lines of one last stage. It ran at sf_cold, 1.32 V and at ss_cold, 1.08 V, where the undelayed pump reads its largest settled skew, and skew_bound_recycling.csv holds the runs.

| Delay | sf_cold 1.32 V: settled skew (ps) | first-edge skew (ps) | ripple_mv | junction_v (V) | ss_cold 1.08 V: settled skew (ps) | first-edge skew (ps) | ripple_mv | junction_v (V) |
|---|---|---|---|---|---|---|---|---|
| none | 14.5 | 20.6 | 16.84 | 0.494 | 34.5 | 47.0 | 14.46 | 0.449 |
| B, 300 Ohm | 19.2 | 28.0 | 17.41 | 0.493 | 44.4 | 33.8 | 14.38 | 0.448 |
| B, 500 Ohm | 28.7 | 88.2 | 18.52 | 0.492 | 41.0 | 23.8 | 14.59 | 0.445 |
| B, 700 Ohm | 42.2 | 165.2 | 20.32 | 0.491 | 53.0 | 14.9 | 14.92 | 0.442 |
| B, 1 kOhm | 69.7 | 203.6 | 23.16 | 0.508 | 58.7 | 13.3 | 15.28 | 0.438 |
| A, 300 Ohm | 32.9 | 27.7 | 17.74 | 0.496 | 48.9 | 58.4 | 14.70 | 0.456 |
| A, 500 Ohm | 37.7 | 30.7 | 18.97 | 0.498 | 45.1 | 63.6 | 14.91 | 0.465 |
| A, 700 Ohm | 49.0 | 30.9 | 20.81 | 0.503 | 56.8 | 66.3 | 15.26 | 0.475 |
| A, 1 kOhm | 71.2 | 15.1 | 23.63 | 0.514 | 63.4 | 67.7 | 15.74 | 0.490 |

At sf_cold, 1.32 V the ripple row breaks with 700 Ohm in either chain, at settled readings of 42 and 49 ps. At ss_cold, 1.08 V the undelayed pump already reads 34.5 ps, and 63 ps with 1 kOhm still meets every row. S3 pulls A and B toward VDD/2 at every edge, so their VDD/2 crossings mark where the share ends rather than a mismatch of the chains, and the reading does not rank the harm across conditions. The first-edge reading does not even grow with the delay (A with 1 kOhm breaks the junction row at sf_cold, 1.32 V with 15 ps). Half of the settled reading at the first break, as taken for the conventional buffer, would be 21 ps, which the undelayed pump exceeds at ss_cold, 1.08 V with every row met. No bound is therefore taken for the recycling buffer. The optimiser records both skew figures and constrains the rows that skew costs (studies/optimiser/README.md, section Objectives and constraints). The 25 and 30 ps bounds stay those of charge_pump_conventional.

## Checks of our own figures

- Stress and junction against a hand calculation on a two-device deck (a stand-in pump_core whose N1 and N2 are held by sources), in both device orders: tests/test_driver_bench.py.
- A deliberate skew both ways, a slow and a dead pump, a load that overshoots in the stop, a garbled or repeated value, a missing value, a failed run and a garbled netlist: tests/test_driver_bench.py.
- The worst-of-18 pick against a max and a min in both orders, a case just past a limit, and a missing, garbled or repeated condition: tests/test_pump_bench_report.py.
- The same bench through `signoff sim` and through driver.run with our own header agree to every printed digit at ss_cold, 1.08 V (-1.0073 V, 72.812 uA, 12.037 mV, results.csv against the single-core run of doc/ci_budget.md) and at ss_cold, 1.32 V (13.992 mV of ripple, results.csv against convergence.csv).
