# Recycling time

The recycling clock buffer (clock_buffer_recycling) is the conventional buffer with its last stages switched off for a dead time t_r after every CLK edge, while the pass gate S3 joins A and B so that they share charge near VDD/2. On each side the dead time comes from an rppd resistor (XRAD, XRBD) into a one-unit MIM at net ADC or BDC, and a NAND and a NOR of a2 and its delayed copy drive the last-stage gates (PGA, NGA, PGB, NGB). EN, the NOR of the two NMOS gates, drives the NMOS half of S3, and ENB, the NAND of the two PMOS gates, drives the PMOS half.

The dissertation puts the optimum t_r near one RC of S3 and the buffer output capacitance ("A CMOS Radio-Frequency Front-End for Multi-Standard Wireless Communications", section 4.2, equation 18). With our cross-coupled core, MP1 and MN2 stay on during EN, so S3 also closes the loop GND, MP1, C1, A, S3, B, C2, MN2, VNEG (design review, finding R3). We therefore state two time constants:

- tau_share = R_S3 C_A / 2, the sharing of A and B through S3.
- tau_reversion = (R_S3 + R_MP + R_MN) times C1, C2 and the reservoir in series, the loop through which S3 returns charge from VNEG to GND.

## Method

Every run is the buffers bench (pauk/buffers_bench.py). It simulates the conventional and the recycling buffer, each on its own pump_core, reservoir, supply and 20 uA load, and measures over ten clock periods after sixteen of settling. run.py copies the recycling netlist, rewrites it and adds measurements of one EN pulse to the deck.

| Runs | Conditions | Netlist change |
|---|---|---|
| Sweep | tt (1.20 V), ss_hot (1.08 V), ff_cold (1.32 V) | l of both delay resistors at 0.5, 1, 2, 5, 10, 20, 40, 80 and 160 um, w kept |
| S3 open | the same three | the design's own l, NMOS gates of S3 to VSS and PMOS gates to VDD |
| Delays | the nine corners of the limits file, each at its own VDD | none |

ss_hot has both passives high and the longest delay, and ff_cold has both low and the shortest.

- t_r is the width of EN above VDD/2, taken on the pulse after the first rising CLK edge in the second half of the window, while A rises. A is read at the start and at the end of that pulse.
- Supply, VNEG and ripple are the bench's figures. saving_pct is the recycling copy's saving against the conventional copy, and vneg_difference_mv is the recycling VNEG less the conventional one, so a positive value is VNEG lost.
- The delay resistors are the rppd instances with a terminal on ADC or BDC, exactly one on each. S3 is every MOS device whose drain and source are A and B, one gate net for the NMOS devices and another for the PMOS devices. Extraction renames the devices but keeps the net names, so both are found by their nets.

The time constants come from short runs of the same netlists at each condition.

| Figure | Run |
|---|---|
| R_S3 | DC on the S3 instance lines alone, with A and B 5 mV either side of VDD/2, EN at VDD and ENB at 0 V |
| C_A | AC at 100 MHz into A (DC at VDD/2, B held at VDD/2) of the recycling buffer alone, with PGA and PGB tied to VDD, NGA and NGB to VSS, S3 open, RELEASE high, CLK low and VNEG at its settled value, plus the C lines at A in pump_core's netlist |
| R_MP, R_MN | DC on pump_core with 10 mV across MP1 (gate at VNEG) and across MN2 (gate at GND), VNEG taken from the condition's run at the design's own l |
| C1, C2, reservoir | cap_cmim area and perimeter in the netlists, with the area term scaled by the corner's MIM factor |

The C lines between A and N1 are in parallel with C1 and are counted in it. Those between A and N2 lie in the reversion loop, so they are left out of C_A. The schematic pump_core has no C lines.

Each run uses one ngspice thread. Every worker has its own folder under build/recycling_time, and every run's log is kept in build/recycling_time/logs under the run's name.

## Results

<!-- report: source -->
The sweep, the time constants and the hand check below come from the extracted netlists, through `python3 studies/recycling_time/run.py --workers 4`, which wrote results.csv, time_constants.csv and recycling_time.png. The delays at every corner come from the extracted netlists, through `python3 studies/recycling_time/run.py --delays --workers 4`, which wrote delays.csv. `python3 studies/recycling_time/run.py --report` rewrites these tables from the CSV files.
<!-- report end -->

The runs were made from commit 5bb7bb6 with `--netlists build/extracted`, a folder holding copies of the four netlists that `signoff run signoff/switch_driver.toml --only drc,lvs,pex` extracted at that commit (RC parasitics, every finger as extracted). The earlier schematic figures of this study, made with weaker turn-off gates in the NAND and NOR, are replaced by these.

### Time constants

<!-- report: constants -->
| Condition | VNEG (V) | R_S3 (Ohm) | C_A buffer (fF) | C_A pump (fF) | C_A (fF) | tau_share (ps) | R_MP (Ohm) | R_MN (Ohm) | C1, C2 (pF) | reservoir (pF) | in series (pF) | tau_reversion (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V | -1.104 | 337 | 388 | 60 | 448 | 75.5 | 110 | 76 | 10.04, 10.01 | 40.1 | 4.45 | 2330 |
| ss_hot, 1.08 V | -0.999 | 707 | 382 | 60 | 442 | 156.5 | 162 | 117 | 11.03, 11.01 | 44.1 | 4.90 | 4828 |
| ff_cold, 1.32 V | -1.202 | 159 | 394 | 60 | 454 | 36.1 | 73 | 59 | 9.04, 9.02 | 36.1 | 4.01 | 1169 |
<!-- report end -->

### Sweep

<!-- report: sweep -->
| Condition | l (um) | t_r (ps) | A at EN start (V) | A at EN end (V) | supply conv. (uA) | supply rec. (uA) | saving (%) | VNEG conv. (V) | VNEG rec. (V) | VNEG diff. (mV) | ripple rec. (mV) | note |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V | 0.5 | 280 | 0.005 | 1.164 | 90.1 | 89.3 | 0.9 | -1.1237 | -1.1071 | 16.6 | 16.6 |  |
| tt, 1.2 V | 1 | 284 | 0.006 | 1.159 | 89.1 | 89.3 | -0.2 | -1.1241 | -1.1068 | 17.3 | 16.6 |  |
| tt, 1.2 V | 2 | 293 | 0.005 | 1.157 | 89.0 | 89.0 | -0.0 | -1.1242 | -1.1064 | 17.8 | 16.7 |  |
| tt, 1.2 V | 5 | 320 | 0.002 | 1.155 | 89.9 | 88.8 | 1.3 | -1.1238 | -1.1053 | 18.6 | 16.5 |  |
| tt, 1.2 V | 10 | 361 | 0.002 | 1.148 | 89.8 | 88.2 | 1.9 | -1.1239 | -1.1036 | 20.2 | 16.6 |  |
| tt, 1.2 V | 20 | 445 | 0.003 | 1.113 | 89.8 | 87.8 | 2.2 | -1.1239 | -1.1013 | 22.6 | 16.6 |  |
| tt, 1.2 V | 40 | 610 | 0.003 | 0.958 | 89.9 | 88.7 | 1.3 | -1.1239 | -1.0984 | 25.4 | 17.0 |  |
| tt, 1.2 V | 80 | 965 | 0.003 | 0.895 | 89.8 | 93.3 | -3.9 | -1.1235 | -1.0952 | 28.3 | 19.2 |  |
| tt, 1.2 V | 160 | 1793 | 0.001 | 0.748 | 89.3 | 108.8 | -21.9 | -1.1238 | -1.0908 | 33.0 | 25.2 |  |
| tt, 1.2 V | 10 (S3 open) | 355 | -0.009 | 0.844 | 89.9 | 96.6 | -7.4 | -1.1239 | -1.1214 | 2.5 | 15.9 |  |
| ss_hot, 1.08 V | 0.5 | 446 | 0.006 | 1.044 | 80.0 | 79.7 | 0.4 | -1.0119 | -1.0007 | 11.2 | 13.1 |  |
| ss_hot, 1.08 V | 1 | 453 | 0.006 | 1.051 | 80.1 | 79.6 | 0.7 | -1.0117 | -1.0006 | 11.1 | 13.1 |  |
| ss_hot, 1.08 V | 2 | 463 | 0.000 | 1.048 | 80.1 | 79.5 | 0.8 | -1.0116 | -1.0004 | 11.2 | 13.1 |  |
| ss_hot, 1.08 V | 5 | 493 | 0.002 | 1.049 | 80.1 | 79.2 | 1.1 | -1.0117 | -0.9997 | 11.9 | 13.1 |  |
| ss_hot, 1.08 V | 10 | 548 | 0.003 | 1.058 | 80.3 | 78.6 | 2.0 | -1.0114 | -0.9986 | 12.8 | 13.1 |  |
| ss_hot, 1.08 V | 20 | 647 | 0.005 | 0.999 | 80.4 | 78.2 | 2.7 | -1.0131 | -0.9971 | 16.0 | 13.1 |  |
| ss_hot, 1.08 V | 40 | 858 | 0.006 | 0.951 | 79.9 | 78.2 | 2.1 | -1.0122 | -0.9946 | 17.6 | 13.2 |  |
| ss_hot, 1.08 V | 80 | 1297 | 0.005 | 0.831 | 80.0 | 80.4 | -0.6 | -1.0120 | -0.9917 | 20.4 | 13.8 |  |
| ss_hot, 1.08 V | 160 | 2308 | 0.003 | 0.666 | 79.5 | 88.5 | -11.4 | -1.0136 | -0.9877 | 25.9 | 16.5 |  |
| ss_hot, 1.08 V | 10 (S3 open) | 540 | -0.012 | 0.839 | 80.2 | 86.2 | -7.4 | -1.0121 | -1.0124 | -0.3 | 13.0 |  |
| ff_cold, 1.32 V | 0.5 | 186 | -0.006 | 1.259 | 101.4 | 101.5 | -0.0 | -1.2283 | -1.2078 | 20.4 | 20.6 |  |
| ff_cold, 1.32 V | 1 | 188 | -0.005 | 1.261 | 101.4 | 101.3 | 0.1 | -1.2273 | -1.2072 | 20.1 | 20.5 |  |
| ff_cold, 1.32 V | 2 | 196 | -0.004 | 1.277 | 101.0 | 101.2 | -0.1 | -1.2279 | -1.2066 | 21.3 | 20.5 |  |
| ff_cold, 1.32 V | 5 | 215 | -0.003 | 1.253 | 101.1 | 100.8 | 0.4 | -1.2277 | -1.2044 | 23.3 | 20.6 |  |
| ff_cold, 1.32 V | 10 | 249 | -0.001 | 1.248 | 101.3 | 100.3 | 0.9 | -1.2276 | -1.2019 | 25.7 | 20.6 |  |
| ff_cold, 1.32 V | 20 | 312 | -0.000 | 1.139 | 101.7 | 101.0 | 0.6 | -1.2279 | -1.1987 | 29.2 | 21.5 |  |
| ff_cold, 1.32 V | 40 | 462 | -0.000 | 1.050 | 101.2 | 106.7 | -5.4 | -1.2275 | -1.1946 | 32.9 | 22.8 |  |
| ff_cold, 1.32 V | 80 | 721 | -0.001 | 0.897 | 101.2 | 116.6 | -15.2 | -1.2276 | -1.1895 | 38.2 | 27.5 |  |
| ff_cold, 1.32 V | 160 | 1421 | -0.004 | 0.826 | 101.4 | 143.7 | -41.7 | -1.2273 | -1.1843 | 43.0 | 42.2 |  |
| ff_cold, 1.32 V | 10 (S3 open) | 247 | -0.017 | 1.020 | 101.3 | 108.7 | -7.3 | -1.2282 | -1.2272 | 0.9 | 19.2 |  |
<!-- report end -->

The lowest supply of the recycling copy at each condition, against both time constants:

<!-- report: optimum -->
| Condition | l (um) | t_r (ps) | saving (%) | VNEG diff. (mV) | t_r / tau_share | t_r / tau_reversion |
|---|---|---|---|---|---|---|
| tt, 1.2 V | 20 | 445 | 2.2 | 22.6 | 5.9 | 0.19 |
| ss_hot, 1.08 V | 20 | 647 | 2.7 | 16.0 | 4.1 | 0.13 |
| ff_cold, 1.32 V | 10 | 249 | 0.9 | 25.7 | 6.9 | 0.21 |
<!-- report end -->

recycling_time.png plots supply, VNEG and ripple against t_r, one trace a condition, with the conventional copy dashed, the S3-open run as a cross, tau_share dotted and tau_reversion dash-dotted.

The extracted run gives these results.

- The recycling copy saves at most 2.7 % (ss_hot, l = 20 um), 2.2 % at tt and 0.9 % at ff_cold, against the stretch row's 15 %.
- Supply falls with t_r down to a broad minimum at 4 to 7 tau_share, 0.13 to 0.21 tau_reversion, and rises beyond it. At the longest t_r the recycling copy draws 11 to 42 % more than the conventional copy.
- The shortest pulse that the cell can make (l = 0.5 um) is already 2.9 tau_share at ss_hot, 3.7 at tt and 5.2 at ff_cold, because the NAND, NOR and EN gates take most of t_r. t_r near one tau_share is therefore out of the sweep's reach.
- VNEG has no optimum. The recycling copy loses 11 to 21 mV at the shortest t_r and more at every longer one, up to 26 to 43 mV at l = 160 um. Ripple stays near the conventional copy's up to about 500 ps and then grows with t_r.
- With S3 open the recycling copy keeps VNEG within 2.5 mV of the conventional copy and draws 7.4 % more current. The VNEG loss is therefore the reversion through S3, and the dead time alone costs 7.4 %, which S3 must win back before anything is saved.

### Dead time

With S3 open, A still reaches 0.84 V (tt), 0.84 V (ss_hot) and 1.02 V (ff_cold) by the end of EN at the design's own l, so A's PMOS conducts during part of the EN pulse. EN is the NOR of the NMOS gates and ends when B's NMOS turns on, which happens with the same delayed a2 that turns A's PMOS on, so the pulse as measured includes the first part of the PMOS turn-on. The stronger turn-off devices (NAND PMOS 12 um, NOR NMOS 4 um, section [clock_buffer_recycling] of designs/switch_driver.toml) took ENB down to 0 V in a schematic run at tt, 1.08 V, where the weaker ones left it above 1.06 V, but they did not make the last stages fully off for the whole pulse.

## Hand check

At tt, the charge that S3 recycles is C_A times A's move during EN, at both outputs once a period. It is compared with the supply difference of the S3-open run against the run at the design's own l.

<!-- report: hand -->
| Quantity | Value |
|---|---|
| C_A (fF) | 448 |
| A's move during EN with S3 (V) | 1.146 |
| A's move during EN with S3 open (V) | 0.853 |
| recycled current, 2 f C_A times A's move with S3 (uA) | 20.51 |
| the same, of the move that S3 adds (uA) | 5.24 |
| supply with S3 open less supply with S3 (uA) | 8.45 |
| ratio of the supply difference to the first estimate | 0.41 |
| ratio of the supply difference to the second estimate | 1.61 |
<!-- report end -->

Taking A's whole move during EN as shared charge overestimates the saving by a factor of 2.4, because the last stage moves A by part of it. The move that S3 adds over the S3-open run gives 5.2 uA, against a simulated supply difference of 8.5 uA (a factor of 1.6). We have not separated the remaining gap, which includes the current that the last stages draw when S3 has not moved A first.

## Answer

The dissertation's optimum near one RC ("A CMOS Radio-Frequency Front-End for Multi-Standard Wireless Communications", section 4.2, equation 18) is the sharing RC, R_S3 times the output capacitance. For our circuit it is refuted as stated.

- Supply is least at 4 to 7 tau_share, which is 0.13 to 0.21 tau_reversion. The minimum is broad (within 2 % of its value from the shortest pulse up to about 8 tau_share) and lies where the reversion loop is still short of one tenth to one fifth of its own RC.
- One tau_share cannot be reached with this cell, since its shortest pulse is 3 to 5 tau_share. Whether the dissertation's optimum holds below that is not tested here.
- VNEG is best at the shortest t_r and worsens steadily with it, because the reversion loop loses VNEG as soon as S3 closes. The rise of the output towards the optimum in the dissertation's figure 39 is not seen.

## Delay at every corner

run.py --delays runs the bench at the design's own l at all nine corners, each at its own VDD, and the three short runs of the time constants at each. It reads nothing of the sweep, but --report needs both sets of CSV files, so the sweep is run first.

<!-- report: delays -->
| Corner | VDD (V) | t_r (ps) | A at EN end (V) | saving (%) | VNEG diff. (mV) | tau_share (ps) | t_r / tau_share | tau_reversion (ps) | t_r / tau_reversion | note |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2 | 361 | 1.148 | 1.9 | 20.2 | 75.5 | 4.8 | 2330 | 0.15 |  |
| ss_cold | 1.08 | 561 | 1.060 | 3.2 | 9.1 | 1159.6 | 0.5 | 23356 | 0.02 |  |
| ss_hot | 1.08 | 548 | 1.058 | 2.0 | 12.8 | 156.5 | 3.5 | 4828 | 0.11 |  |
| ff_cold | 1.32 | 249 | 1.248 | 0.9 | 25.7 | 36.1 | 6.9 | 1169 | 0.21 |  |
| ff_hot | 1.32 | 266 | 1.210 | -1.3 | 28.1 | 27.7 | 9.6 | 1399 | 0.19 |  |
| sf_cold | 1.08 | 449 | 1.060 | -0.5 | 16.0 | 212.6 | 2.1 | 5238 | 0.09 |  |
| sf_hot | 1.08 | 422 | 0.997 | -1.0 | 20.6 | 74.2 | 5.7 | 2519 | 0.17 |  |
| fs_cold | 1.08 | 462 | 1.057 | -0.5 | 14.2 | 254.7 | 1.8 | 6245 | 0.07 |  |
| fs_hot | 1.08 | 437 | 1.041 | -0.4 | 17.4 | 83.3 | 5.2 | 2787 | 0.16 |  |
<!-- report end -->

The delay line does not hold t_r near the sharing time constant.

- t_r spans 249 to 561 ps over the nine corners (a factor of 2.3), while tau_share spans 28 to 1160 ps (a factor of 42). t_r / tau_share runs from 0.5 at ss_cold to 9.6 at ff_hot.
- tau_share moves with R_S3, not with C_A (442 to 454 fF). At VDD/2 both halves of S3 see a gate drive of only VDD/2, so R_S3 rises steeply at 1.08 V and at the cold slow corners.
- t_r follows VDD and the MOS corner more than the rppd and MIM. ss_cold (high rppd, low MIM) and ss_hot (both high) give 561 and 548 ps, and l = 0.5 um already gives 446 ps of the 548 ps at ss_hot, so the rppd and MIM make about a fifth of t_r and the gates the rest. The pairing of the passives in the locked corners (finding R9) therefore moves t_r much less than the MOS corners do.
- ss_cold has t_r under one tau_share, so A and B do not share fully within the pulse there. It still shows the largest saving (3.2 %), for a reason that was not separated.

## Checks of our own code

tests/test_recycling_time.py covers the following.

- The delay resistors and S3 are found in an extracted-style netlist (fingers in either orientation, an unrelated rppd) and in the schematic, and netlists with none or with three delay resistors, without S3, with S3 fingers on two gate nets or with S3 tied to a stray net are refused.
- The length rewrite changes only the two delay resistors, and the S3-open and forced-off rewrites tie the gates to the right rails.
- tau_share, tau_reversion, the series capacitance, the recycled current and the capacitances read from a stand-in pump_core and reservoir are held to hand values, and a missing, empty or garbled EN value fails.
- Short runs on stand-ins: R_MP and R_MN of resistors (50 and 80 Ohm), C_A of a 200 fF capacitor within 3 %, and R_S3 halved by a second finger on each half.

## Limits of these figures

- The conventional copy's supply moves by up to 0.3 uA between runs with the same conventional netlist, because both copies share one set of time steps. Differences in saving under about 0.3 % are within this spread.
- R_S3 is taken with both halves of S3 on, at VDD/2. The halves do not switch at the same instant (EN and ENB come from different gates), so the real sharing RC can be longer than tau_share.
