# Conventional and recycling clock buffers

The buffers bench (deck benches/buffers.sp, written and read by pauk/buffers_bench.py) drives two copies of pump_core in one ngspice run, one from clock_buffer and one from clock_buffer_recycling. Each copy has its own reservoir, its own VDD source and its own leakage load (iload tanh(-VNEG/5 mV), as in the driver bench), and both take the same CLK. Both soft starts are released, since both VNEG start from -(VDD - 75 mV).

| Step | Time | Step size |
|---|---|---|
| settling | 16 clock periods (0.8 us) | 100 ps |
| window | 10 clock periods (0.5 us) | 100 ps |

The bench prints, for each copy, the mean supply current over the window (supply_conventional_ua, supply_recycling_ua), the mean VNEG, the peak-to-peak ripple and the A to B skew, then saving_pct (the recycling buffer's current below the conventional one, in percent of the conventional) and vneg_difference_mv (the recycling VNEG less the conventional, positive when the recycling pump is weaker). It fails a run in which either VNEG ends above -0.1 V or moves by more than 2 mV between the two halves of the window.

- The skew is timed at the end of each swing, where A reaches 90 % of VDD against B reaching 10 % and the other way round, and the larger magnitude is printed. With recycling both outputs sit near VDD/2 after the sharing, so a crossing at VDD/2 says nothing about the drivers. The same timing is used for both buffers here, so the conventional figures differ from the driver bench's settled skew, which is timed at VDD/2.
- benches/buffers.sp is generated from the pins of the four cells by `python3 -m pauk.buffers_bench --deck benches/buffers.sp`, and a test holds the committed deck equal to a fresh one. signoff supplies the models, the parameters and every cell that the deck instantiates, and benches/buffers_post.py reads the printed values from the run's log and prints the figures.
- In `signoff run` the bench holds the stretch row recycling_saving (buffers.saving_pct, at least 15 %, gating nothing) on the extracted netlists at every corner and both supplies.

## Checks of the bench's own figures

- On the stand-in cells of tests/cases/buffers (inverter chains on a two-phase diode pump), the conventional buffer charges 1 pF more at A and at B on every edge. The hand figure for the supply difference is 2 x 1 pF x 1.2 V x 20 MHz = 48.0 uA, and the bench measures 47.6 uA (tests/test_buffers_bench.py, within 3 %).
- The conventional copy against the driver bench on the same schematic at tt, 1.08 V: 76.53 uA, -1.0107 V and 11.43 mV in a schematic run of the buffers bench from the code of commit 5bb7bb6 (`--netlists build/spice --suffix .spice`, not kept), against 76.64 uA, -1.0107 V and 11.40 mV in the driver bench's settled phase (studies/pump_bench/results.csv).
- The conventional copy against the driver bench on the same extracted netlists (commit 5bb7bb6): 79.5 uA, -1.0081 V and 11.4 mV at tt, 1.08 V in that commit's table, against 79.54 uA, -1.0080 V and 11.38 mV in the driver bench's settled phase (studies/pump_bench/results_extracted.csv), and 107.0 uA against 106.97 uA at ff_hot, 1.32 V.
- At commit 5bb7bb6 the saving of every condition agreed within 0.05 % with the one that `signoff run signoff/switch_driver.toml` printed for the stretch row on the same extracted netlists (for example -0.56 % at tt, 1.08 V and 3.16 % at ss_cold, 1.08 V). For the table below, the least and greatest saving (-2.879 % at ff_hot, 1.32 V and 2.045 % at ss_cold, 1.08 V) equal the range that the same row printed in `.ci/run` at commit bbf4748 on its own extraction (-2.879 to 2.0447 %, least at ff_hot, 1.32 V). Both run the same deck, so this checks the study's own code against signoff's handling of the deck, not the bench.
- The charge that S3 recycles is held to a hand figure in studies/recycling_time (section Hand check) at tt, 1.2 V: the move that S3 adds to A during EN, times C_A at both outputs once a period, gives 5.3 uA, against 7.0 uA between the S3-open and the normal run (5.2 against 8.5 uA at commit 5bb7bb6).

## Results at every corner and supply

The table comes from `python3 studies/buffer_comparison/run.py --workers 8` at commit bbf4748, whose cells last changed at b5a9eae (S3 between a4 and b4, behind the soft start), on the four netlists that `signoff run signoff/switch_driver.toml --only lvs,pex` extracted at that commit, and `--report` wrote it from results.csv. Each run took 425 to 474 s on one core of an 8-core machine with all eight cores busy.


<!-- table: begin -->
| Corner | VDD (V) | Conventional (uA) | Recycling (uA) | Saving (%) | VNEG conventional (V) | VNEG recycling (V) | Ripple conventional (mV) | Ripple recycling (mV) | Skew conventional (ps) | Skew recycling (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.08 | 80.3 | 81.1 | -1.0 | -1.0067 | -0.9896 | 12.9 | 15.3 | 2.9 | 24.1 |
| ss_cold | 1.08 | 79.3 | 77.7 | 2.0 | -1.0003 | -0.9893 | 12.6 | 15.7 | 3.3 | 43.4 |
| ss_hot | 1.08 | 80.1 | 79.9 | 0.1 | -1.0119 | -0.9968 | 10.3 | 13.2 | 1.6 | 33.4 |
| ff_cold | 1.08 | 84.3 | 83.9 | 0.6 | -0.9983 | -0.9790 | 13.3 | 16.9 | 1.5 | 24.6 |
| ff_hot | 1.08 | 89.8 | 90.3 | -0.5 | -1.0076 | -0.9883 | 11.3 | 14.6 | 3.1 | 32.1 |
| sf_cold | 1.08 | 79.6 | 81.4 | -2.2 | -1.0087 | -0.9906 | 11.2 | 14.3 | 2.3 | 22.0 |
| sf_hot | 1.08 | 82.2 | 84.5 | -2.8 | -1.0072 | -0.9848 | 11.1 | 14.9 | 7.4 | 31.0 |
| fs_cold | 1.08 | 78.9 | 80.4 | -1.9 | -1.0087 | -0.9925 | 11.6 | 15.2 | 4.3 | 32.1 |
| fs_hot | 1.08 | 81.3 | 82.8 | -1.9 | -1.0059 | -0.9867 | 11.7 | 15.9 | 4.2 | 25.8 |
| tt | 1.32 | 98.8 | 98.8 | 0.1 | -1.2368 | -1.2117 | 13.6 | 18.4 | 1.3 | 23.2 |
| ss_cold | 1.32 | 94.3 | 93.7 | 0.6 | -1.2349 | -1.2100 | 14.1 | 19.4 | 1.7 | 19.4 |
| ss_hot | 1.32 | 96.5 | 96.8 | -0.3 | -1.2480 | -1.2210 | 11.1 | 16.5 | 2.6 | 24.5 |
| ff_cold | 1.32 | 101.3 | 102.0 | -0.7 | -1.2276 | -1.1988 | 15.2 | 20.8 | 0.9 | 16.5 |
| ff_hot | 1.32 | 107.1 | 110.1 | -2.9 | -1.2420 | -1.2120 | 12.3 | 18.2 | 3.1 | -17.4 |
| sf_cold | 1.32 | 98.9 | 98.5 | 0.4 | -1.2389 | -1.2128 | 13.4 | 17.7 | 1.7 | 15.2 |
| sf_hot | 1.32 | 102.1 | 102.3 | -0.2 | -1.2374 | -1.2072 | 13.3 | 18.4 | -5.0 | 24.2 |
| fs_cold | 1.32 | 98.1 | 97.9 | 0.1 | -1.2386 | -1.2143 | 13.5 | 19.0 | 1.5 | 15.6 |
| fs_hot | 1.32 | 100.0 | 100.9 | -0.9 | -1.2376 | -1.2092 | 13.1 | 19.5 | 1.3 | 16.5 |

Saving from -2.9 % (ff_hot, 1.32 V) to 2.0 % (ss_cold, 1.08 V), against the stretch row's 15 %.
VNEG of the recycling pump differs by up to +30.2 mV (sf_hot, 1.32 V).
<!-- table: end -->

- The recycling buffer saves -2.9 to 2.0 %, against the stretch row's 15 %, so the row is missed at every condition by 12.9 % or more.
- Its pump loses 11 to 30 mV of VNEG against the conventional copy, not the few millivolts within which the two were meant to be compared, so the saving is quoted at a weaker VNEG.
- Its ripple is 2.4 to 6.3 mV higher, and reaches 20.8 mV at ff_cold, 1.32 V, above the ripple row's 20 mV, which charge_pump will have to hold with this buffer.
- Its A to B skew, timed at the end of each swing, is 15 to 43 ps against 1 to 7 ps. After sharing both outputs sit near VDD/2, so the last stages finish the swing from there and the end-of-swing timing measures their own mismatch in start time. The figure is not comparable with the 25 ps bound of studies/pump_bench/skew_bound.py, which is timed at VDD/2 on the conventional buffer.

## Why the saving stays under 15 %

Sharing can recycle at most half of each output's swing. With C_A the capacitance at A (and at B) and f the clock frequency, perfect sharing saves f C_A VDD of supply current. The recycling-time study measured C_A at 442 to 454 fF on the extracted netlists, of which 382 to 394 fF is the buffer's own last stage and routing and 60 fF is pump_core's side of A (the MIM's bottom-plate parasitic and its wiring). At 20 MHz this gives 9.5 uA at 1.08 V and 12.0 uA at 1.32 V, that is 12 % of the conventional buffer's 80.3 uA at tt, 1.08 V and 12 % of its 98.8 uA at tt, 1.32 V. Even a lossless S3 and dead time would stay under 15 %, because sharing does not touch the rest of the buffer's current (the charge that the flying capacitors pass towards VNEG, the earlier stages and the crossover current).

What the cell keeps of that ceiling is smaller again.

- The dead time and its logic cost current before S3 does anything. With S3 held open the recycling copy draws 7.3 to 7.8 % more than the conventional copy at tt, ss_hot and ff_cold (studies/recycling_time, S3-open runs), which is the delay lines, the NAND, NOR and enable gates, and the last stages that still conduct during part of EN.
- S3 wins back 7.0 uA at tt, 1.2 V, of which the hand figure of the charge it moves accounts for 5.3 uA, so the net saving is -1.1 % (studies/recycling_time, section Hand check).
- During EN the pump's own switches stay on, so S3 also closes the reversion loop GND, MP1, C1, A, S3, B, C2, MN2, VNEG (design review, finding R3). It costs 11 to 30 mV of VNEG and a few millivolts of ripple, and grows with t_r, so a longer pulse that would share more fully loses more VNEG (studies/recycling_time).

## Earlier attempts

| Attempt | Runs | Result |
|---|---|---|
| EN from an XNOR of CLK and its RC-delayed copy, last stages not gated | schematic, scratch scripts of an earlier session, not kept | 104 to 136 uA against about 77 uA conventional |
| NAND and NOR gating of the last stages, S3 from 5/15 to 40/120 um, t_r swept | schematic, scratch scripts of an earlier session, not kept | -1 to -8 %; ENB never fell below 1.06 V, so the PMOS half of S3 never conducted |
| the same with the turn-off devices strengthened | the table of commit 5bb7bb6, extracted | -1.3 to 3.2 % |
| the same with l of the delay resistors swept from 0.5 to 160 um | studies/recycling_time, extracted, commit 5bb7bb6 | at best 2.7 % (ss_hot, 1.08 V, l = 20 um) |
| S3 moved between a4 and b4, behind the soft start, for the start-up junctions (this cell, commit b5a9eae) | the table above, extracted | -2.9 to 2.0 % |

The stretch row recycling_saving stays missed and is listed in signoff/pending with its best figure. Holding the pump switches off during EN, the alternative that finding R3 names, would remove the reversion loss but not the dead-time overhead, and would not lift the ceiling above 12 %.
