# Recycling time

The recycling clock buffer (clock_buffer_recycling) is the conventional buffer with its last stages switched off for a dead time t_r after every CLK edge, while the pass gate S3 lets the two outputs share charge and meet near VDD/2. On each side the dead time comes from an rppd resistor (XRAD, XRBD) into a one-unit MIM at net ADC or BDC, and a NAND and a NOR of a2 and its delayed copy drive the last-stage gates (PGA, NGA, PGB, NGB). EN, the NOR of the two NMOS gates, drives the NMOS half of S3, and ENB, the NAND of the two PMOS gates, drives the PMOS half.

S3 (MS3N, MS3P) sits behind the soft start. It joins a4 and b4, the outputs of the last stages (XMA3SN and XMA3SP drive a4, XMB3SN and XMB3SP drive b4). The soft-start resistor RA runs from a4 to A and RB from b4 to B, and across each lies a soft-start pass gate (XMA3XN and XMA3XP, XMB3XN and XMB3XP, gated by RELEASE and SOFT) that is on while the soft start is released. In normal running the charge that S3 shares therefore passes through S3 and both pass gates. Up to commit 5bb7bb6 S3 joined A and B directly, and commit b5a9eae moved it.

The dissertation puts the optimum t_r near one RC of the sharing switch and the buffer output capacitance ("A CMOS Radio-Frequency Front-End for Multi-Standard Wireless Communications", section 4.2, equation 18). With our cross-coupled core, MP1 and MN2 stay on during EN, so the sharing path also closes the loop GND, MP1, C1, A, the sharing path, B, C2, MN2, VNEG (design review, finding R3). We therefore state two time constants:

- tau_share = R_share C_A / 2, the sharing of A and B.
- tau_reversion = (R_share + R_MP + R_MN) times C1, C2 and the reservoir in series, the loop through which the sharing path returns charge from VNEG to GND.

| Symbol | Meaning |
|---|---|
| R_S3 | S3 alone between a4 and b4, both halves on |
| R_share | the whole path from A to B during EN with the soft start released, which is A's pass gate with RA across it, S3, and B's pass gate with RB across it |
| C_A | one side of the buffer seen at A, which is A and a4 joined by the released pass gate, with the last stages off and S3 open, plus the wiring capacitance at A in pump_core's netlist |
| R_MP, R_MN | MP1 and MN2 of pump_core, on at the settled VNEG |

In the earlier runs R_S3 was the whole path and tau_share used it. C_A is the same node as before, because a4 was already joined to A through the pass gate, and only S3's own drain capacitance has moved from A to a4.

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

Extraction renames the devices but keeps the net names, so run.py finds every device it changes or measures by its nets.

- The delay resistors are the rppd instances with a terminal on ADC or BDC, exactly one on each.
- The soft-start resistors are the rppd instances with a terminal on A or on B. Their far ends must be one net on each side, and that net must be the drain of a last stage, with its NMOS gated by one net from VSS and its PMOS by one net from VDD. This gives a4, b4 and the four last-stage gate nets.
- S3 is every MOS device whose drain and source are the two last-stage outputs, with one gate net for the NMOS devices and another for the PMOS devices.
- The soft-start pass gates are the MOS devices between each pin and its last-stage output. The NMOS devices must be gated by RELEASE, and both sides must share their gate nets.

A missing or ambiguous device stops the run with the net it was looked for on, and so does an S3 still across A and B. run.py reads flat netlists only. The built netlist in build/spice puts every device in a subcircuit of its own, and run.py refuses it because it finds no rppd on ADC and BDC.

The time constants come from short runs of the same netlists at each condition.

| Figure | Run |
|---|---|
| R_S3 | DC on the S3 instance lines alone, with a4 and b4 5 mV either side of VDD/2, EN at VDD and ENB at 0 V |
| R_share | DC on the instance lines of S3, both pass gates and both soft-start resistors, with A and B 5 mV either side of VDD/2, EN and RELEASE at VDD, ENB and SOFT at 0 V |
| C_A | AC at 100 MHz into A (DC at VDD/2, B held at VDD/2) of the recycling buffer alone, with both last stages held off by sources on their gate nets, S3 open, RELEASE high, CLK low and VNEG at its settled value, plus the C lines at A in pump_core's netlist |
| R_MP, R_MN | DC on pump_core with 10 mV across MP1 (gate at VNEG) and across MN2 (gate at GND), VNEG taken from the condition's run at the design's own l |
| C1, C2, reservoir | cap_cmim area and perimeter in the netlists, with the area term scaled by the corner's MIM factor |

The C lines between A and N1 are in parallel with C1 and are counted in it. Those between A and N2 lie in the reversion loop, so they are left out of C_A. The schematic pump_core has no C lines.

Each run uses one ngspice thread. Every worker has its own folder under build/recycling_time, and every run's log is kept in build/recycling_time/logs under the run's name. A failed bench run is kept in the CSV files with its error as the note, and run.py then exits with an error without rewriting the README. A failed short run stops it at once.

## Results

<!-- report: source -->
The sweep, the time constants and the hand check below come from the extracted netlists, through `python3 studies/recycling_time/run.py --netlists FOLDER`, which wrote results.csv, time_constants.csv and recycling_time.png. The delays at every corner come from the extracted netlists, through `python3 studies/recycling_time/run.py --netlists FOLDER --delays`, which wrote delays.csv. FOLDER held copies of the four netlists that `signoff run signoff/switch_driver.toml --only drc,lvs,pex` extracted. `python3 studies/recycling_time/run.py --report` rewrites these tables from the CSV files.
<!-- report end -->

The figures come from commit b5a9eae's cells with the study code of the work tree. HEAD moved to commits eab2f07 and 7f186a5 during the runs, and neither changes pauk/, designs/, benches/ or signoff/. The cells were drawn with `make gds` and extracted with `signoff run signoff/switch_driver.toml --only drc,lvs,pex` (every finger as extracted). The netlists carry wiring capacitance and no wiring resistance, because no cell sets parasitics = "rc". The earlier runs were described as having RC parasitics, but no file of the project set parasitics at commit 5bb7bb6 either. DRC and PEX passed, and LVS passed for all four cells, its only open items being the bare guard rings of the pending list. FOLDER was build/recycling_time/extracted, which held copies of the four netlists from build/signoff/switch_driver/netlists. Every step ran on cores 6 and 7 of an 8-core machine, with other runs on the remaining six. The check that stops run.py after a failed bench run was added after these runs. No run failed, so it changes no figure.

| Step | Command | Wall time |
|---|---|---|
| Drawing | `taskset -c 6,7 make gds` | 1.3 s |
| Extraction | `taskset -c 6,7 signoff run signoff/switch_driver.toml --only drc,lvs,pex` | 26 s |
| Sweep and time constants | `taskset -c 6,7 .venv/bin/python studies/recycling_time/run.py --netlists build/recycling_time/extracted --workers 2` | 43 min 55 s |
| Delays | `taskset -c 6,7 .venv/bin/python studies/recycling_time/run.py --netlists build/recycling_time/extracted --delays --workers 2` | 14 min 47 s |

The earlier figures of this study were made from commit 5bb7bb6, with S3 across A and B, on netlists extracted in the same way. They are compared with these in the section Against S3 across A and B.

### Time constants

<!-- report: constants -->
| Condition | VNEG (V) | R_S3 (Ohm) | R_share (Ohm) | C_A buffer (fF) | C_A pump (fF) | C_A (fF) | tau_share (ps) | R_MP (Ohm) | R_MN (Ohm) | C1, C2 (pF) | reservoir (pF) | in series (pF) | tau_reversion (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V | -1.101 | 337 | 498 | 387 | 60 | 447 | 111.4 | 110 | 76 | 10.04, 10.01 | 40.1 | 4.45 | 3050 |
| ss_hot, 1.08 V | -0.997 | 707 | 1033 | 382 | 60 | 442 | 228.3 | 162 | 117 | 11.03, 11.01 | 44.1 | 4.90 | 6427 |
| ff_cold, 1.32 V | -1.199 | 159 | 237 | 393 | 60 | 453 | 53.7 | 73 | 59 | 9.04, 9.02 | 36.1 | 4.01 | 1483 |
<!-- report end -->

### Sweep

<!-- report: sweep -->
| Condition | l (um) | t_r (ps) | A at EN start (V) | A at EN end (V) | supply conv. (uA) | supply rec. (uA) | saving (%) | VNEG conv. (V) | VNEG rec. (V) | VNEG diff. (mV) | ripple rec. (mV) | note |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V | 0.5 | 280 | -0.002 | 1.166 | 89.3 | 90.6 | -1.5 | -1.1236 | -1.1059 | 17.8 | 16.8 |  |
| tt, 1.2 V | 1 | 282 | 0.004 | 1.162 | 89.2 | 90.6 | -1.6 | -1.1246 | -1.1055 | 19.1 | 16.7 |  |
| tt, 1.2 V | 2 | 290 | 0.004 | 1.159 | 90.1 | 90.4 | -0.3 | -1.1238 | -1.1051 | 18.7 | 16.7 |  |
| tt, 1.2 V | 5 | 317 | 0.000 | 1.165 | 89.9 | 90.2 | -0.3 | -1.1238 | -1.1034 | 20.4 | 16.7 |  |
| tt, 1.2 V | 10 | 360 | 0.001 | 1.156 | 88.5 | 89.5 | -1.1 | -1.1249 | -1.1011 | 23.8 | 16.8 |  |
| tt, 1.2 V | 20 | 444 | 0.001 | 1.068 | 89.8 | 89.4 | 0.5 | -1.1239 | -1.0979 | 25.9 | 16.8 |  |
| tt, 1.2 V | 40 | 609 | 0.001 | 0.957 | 89.9 | 89.9 | 0.0 | -1.1239 | -1.0946 | 29.3 | 17.2 |  |
| tt, 1.2 V | 80 | 964 | 0.001 | 0.911 | 89.2 | 95.0 | -6.5 | -1.1245 | -1.0917 | 32.8 | 19.5 |  |
| tt, 1.2 V | 160 | 1793 | -0.001 | 0.806 | 89.3 | 112.4 | -25.8 | -1.1238 | -1.0894 | 34.4 | 27.7 |  |
| tt, 1.2 V | 10 (S3 open) | 355 | -0.009 | 0.852 | 89.9 | 96.5 | -7.3 | -1.1239 | -1.1216 | 2.3 | 16.0 |  |
| ss_hot, 1.08 V | 0.5 | 444 | 0.004 | 1.049 | 80.0 | 80.7 | -0.9 | -1.0119 | -0.9998 | 12.1 | 13.2 |  |
| ss_hot, 1.08 V | 1 | 450 | 0.004 | 1.055 | 80.1 | 80.6 | -0.6 | -1.0117 | -0.9996 | 12.0 | 13.2 |  |
| ss_hot, 1.08 V | 2 | 460 | -0.001 | 1.053 | 80.1 | 80.5 | -0.5 | -1.0116 | -0.9993 | 12.3 | 13.2 |  |
| ss_hot, 1.08 V | 5 | 490 | 0.000 | 1.057 | 80.1 | 80.4 | -0.4 | -1.0117 | -0.9983 | 13.3 | 13.2 |  |
| ss_hot, 1.08 V | 10 | 545 | 0.002 | 1.047 | 80.1 | 79.9 | 0.1 | -1.0119 | -0.9968 | 15.1 | 13.2 |  |
| ss_hot, 1.08 V | 20 | 643 | 0.004 | 1.007 | 80.8 | 79.5 | 1.6 | -1.0114 | -0.9946 | 16.8 | 13.3 |  |
| ss_hot, 1.08 V | 40 | 857 | 0.004 | 0.945 | 79.9 | 79.7 | 0.3 | -1.0122 | -0.9915 | 20.7 | 13.3 |  |
| ss_hot, 1.08 V | 80 | 1296 | 0.003 | 0.835 | 80.0 | 81.5 | -1.9 | -1.0120 | -0.9883 | 23.7 | 13.9 |  |
| ss_hot, 1.08 V | 160 | 2306 | 0.002 | 0.683 | 79.5 | 89.5 | -12.6 | -1.0136 | -0.9853 | 28.3 | 17.1 |  |
| ss_hot, 1.08 V | 10 (S3 open) | 547 | -0.011 | 0.870 | 80.1 | 86.2 | -7.7 | -1.0119 | -1.0123 | -0.4 | 12.7 |  |
| ff_cold, 1.32 V | 0.5 | 182 | -0.006 | 1.272 | 101.4 | 102.8 | -1.4 | -1.2279 | -1.2066 | 21.2 | 20.7 |  |
| ff_cold, 1.32 V | 1 | 187 | -0.007 | 1.260 | 101.0 | 102.8 | -1.7 | -1.2280 | -1.2063 | 21.7 | 20.4 |  |
| ff_cold, 1.32 V | 2 | 194 | -0.006 | 1.272 | 101.0 | 102.7 | -1.6 | -1.2279 | -1.2050 | 22.9 | 20.7 |  |
| ff_cold, 1.32 V | 5 | 214 | -0.005 | 1.278 | 101.2 | 102.5 | -1.3 | -1.2277 | -1.2022 | 25.5 | 20.7 |  |
| ff_cold, 1.32 V | 10 | 248 | -0.003 | 1.249 | 101.3 | 102.0 | -0.7 | -1.2276 | -1.1988 | 28.7 | 20.8 |  |
| ff_cold, 1.32 V | 20 | 312 | -0.003 | 1.138 | 101.2 | 102.8 | -1.6 | -1.2275 | -1.1945 | 33.1 | 21.5 |  |
| ff_cold, 1.32 V | 40 | 466 | -0.003 | 1.116 | 101.2 | 109.1 | -7.8 | -1.2275 | -1.1904 | 37.2 | 23.7 |  |
| ff_cold, 1.32 V | 80 | 719 | -0.003 | 0.932 | 101.2 | 118.3 | -16.9 | -1.2276 | -1.1870 | 40.6 | 28.0 |  |
| ff_cold, 1.32 V | 160 | 1411 | -0.002 | 0.837 | 101.5 | 149.7 | -47.6 | -1.2281 | -1.1843 | 43.7 | 47.9 |  |
| ff_cold, 1.32 V | 10 (S3 open) | 245 | -0.015 | 0.799 | 101.2 | 109.1 | -7.8 | -1.2271 | -1.2261 | 1.0 | 19.2 |  |
<!-- report end -->

The lowest supply of the recycling copy at each condition, against both time constants:

<!-- report: optimum -->
| Condition | l (um) | t_r (ps) | saving (%) | VNEG diff. (mV) | t_r / tau_share | t_r / tau_reversion |
|---|---|---|---|---|---|---|
| tt, 1.2 V | 20 | 444 | 0.5 | 25.9 | 4.0 | 0.15 |
| ss_hot, 1.08 V | 20 | 643 | 1.6 | 16.8 | 2.8 | 0.10 |
| ff_cold, 1.32 V | 10 | 248 | -0.7 | 28.7 | 4.6 | 0.17 |
<!-- report end -->

recycling_time.png plots supply, VNEG and ripple against t_r, one trace a condition, with the conventional copy dashed, the S3-open run as a cross, tau_share dotted and tau_reversion dash-dotted.

The extracted run gives these results.

- The recycling copy saves at most 1.6 % (ss_hot, l = 20 um) and 0.5 % at tt, and at ff_cold it draws more than the conventional copy at every l. The conventional copy's supply scatters by up to 1.5 uA (1.7 %) over a condition's runs (section Limits of these figures), so these savings are within the scatter. Against the mean of each condition's ten conventional runs the best savings are 0.2 % (tt), 0.6 % (ss_hot) and -0.8 % (ff_cold).
- Supply stays flat within that scatter from the shortest pulse up to 3.8 to 5.8 tau_share (l = 20 to 40 um) and rises beyond. At the longest t_r the recycling copy draws 13 to 48 % more than the conventional copy.
- The shortest pulse that the cell can make (l = 0.5 um) is already 1.9 tau_share at ss_hot, 2.5 at tt and 3.4 at ff_cold, because the NAND, NOR and EN gates take most of t_r. t_r near one tau_share is therefore out of the sweep's reach.
- VNEG has no optimum. The recycling copy loses 12 to 21 mV at the shortest t_r and more at every longer one, up to 28 to 44 mV at l = 160 um. Ripple stays within 1 mV of its value at the shortest pulse up to 310 to 1300 ps and then grows with t_r.
- With S3 open the recycling copy keeps VNEG within 2.3 mV of the conventional copy and draws 7.3 to 7.8 % more current. The VNEG loss is therefore the reversion through the sharing path, and the dead time alone costs about 7.5 %, which S3 must win back before anything is saved.

### Against S3 across A and B

The S3-open runs match the earlier ones, which places the differences below on the new connection of S3. Their t_r is within 7 ps, their supply within 0.4 uA and their VNEG within 1.1 mV of the earlier runs.

| Figure | S3 across A and B (commit 5bb7bb6) | S3 between a4 and b4 (commit b5a9eae) |
|---|---|---|
| R_S3 or R_share at tt, ss_hot, ff_cold (Ohm) | 337, 707, 159 | 498, 1033, 237 |
| tau_share (ps) | 36 to 157 | 54 to 228 |
| tau_reversion (ns) | 1.2 to 4.8 | 1.5 to 6.4 |
| best saving in the sweep at tt, ss_hot, ff_cold (%) | 2.2, 2.7, 0.9 | 0.5, 1.6, -0.7 |
| VNEG lost at the design's own l at tt, ss_hot, ff_cold (mV) | 20.2, 12.8, 25.7 | 23.8, 15.1, 28.7 |
| saving at the nine corners (%) | -1.3 to 3.2 | -2.9 to 2.0 |
| supply with S3 open less supply with S3 at tt (uA) | 8.45 | 6.99 |

- R_share is 1.46 to 1.49 times R_S3, because each pass gate adds about a quarter of S3. R_S3 itself and C_A are unchanged (C_A within 1 fF), and so is t_r (within 10 ps).
- With S3 closed the recycling copy draws 1.0 to 2.4 uA more than before at every l from 0.5 to 80 um, at all three conditions. At l = 160 um it draws 1.0 (ss_hot), 3.6 (tt) and 6.1 uA (ff_cold) more. The conventional copy's mean supply over a condition's runs moved by at most 0.16 uA.
- The recycling copy loses 0.8 to 4.5 mV more VNEG at every l. A's move during EN is within 0.03 V of the earlier runs up to l = 10 um, so S3 still moves A as far, and we have not separated why the same move now costs more supply and VNEG.
- Ripple is within 0.9 mV of the earlier runs up to l = 80 um, and 0.6 to 5.6 mV higher at l = 160 um.

### Dead time

With S3 open, A still reaches 0.85 V (tt), 0.87 V (ss_hot) and 0.80 V (ff_cold) by the end of EN at the design's own l, so A's PMOS conducts during part of the EN pulse. EN is the NOR of the NMOS gates and ends when B's NMOS turns on, which happens with the same delayed a2 that turns A's PMOS on, so the pulse as measured includes the first part of the PMOS turn-on. The stronger turn-off devices (NAND PMOS 12 um, NOR NMOS 4 um, section [clock_buffer_recycling] of designs/switch_driver.toml) took ENB down to 0 V in a schematic run at tt, 1.08 V, where the weaker ones left it above 1.06 V, but they did not make the last stages fully off for the whole pulse.

## Hand check

At tt, the charge that S3 recycles is C_A times A's move during EN, at both outputs once a period. It is compared with the supply difference of the S3-open run against the run at the design's own l.

<!-- report: hand -->
| Quantity | Value |
|---|---|
| C_A (fF) | 447 |
| A's move during EN with S3 (V) | 1.155 |
| A's move during EN with S3 open (V) | 0.861 |
| recycled current, 2 f C_A times A's move with S3 (uA) | 20.67 |
| the same, of the move that S3 adds (uA) | 5.27 |
| supply with S3 open less supply with S3 (uA) | 6.99 |
| ratio of the supply difference to the first estimate | 0.34 |
| ratio of the supply difference to the second estimate | 1.33 |
<!-- report end -->

Taking A's whole move during EN as shared charge overestimates the saving by a factor of 3.0, because the last stage moves A by part of it. The move that S3 adds over the S3-open run gives 5.3 uA, against a simulated supply difference of 7.0 uA (a factor of 1.3). We have not separated the remaining gap, which includes the current that the last stages draw when S3 has not moved A first.

## Answer

The dissertation's optimum near one RC ("A CMOS Radio-Frequency Front-End for Multi-Standard Wireless Communications", section 4.2, equation 18) is the sharing RC, R_share times the output capacitance. For our circuit it can be neither confirmed nor refuted.

- Supply shows no optimum that stands out of the conventional copy's scatter. It is flat from the shortest pulse (1.9 to 3.4 tau_share) up to 3.8 to 5.8 tau_share, which is 0.13 to 0.21 tau_reversion, and rises beyond.
- One tau_share cannot be reached with this cell, since its shortest pulse is 1.9 to 3.4 tau_share. Whether the dissertation's optimum holds below that is not tested here.
- VNEG is best at the shortest t_r and worsens steadily with it, because the reversion loop loses VNEG as soon as S3 closes. The rise of the output towards the optimum in the dissertation's figure 39 is not seen.

With S3 across A and B the earlier runs put a broad minimum at 4 to 7 tau_share and refuted the optimum as stated. Moving S3 behind the soft start has cut the saving by 1 to 3 percentage points, which leaves that minimum within the scatter.

## Delay at every corner

run.py --delays runs the bench at the design's own l at all nine corners, each at its own VDD, and the four short runs of the time constants at each. It reads nothing of the sweep, but --report needs both sets of CSV files, so the sweep is run first.

<!-- report: delays -->
| Corner | VDD (V) | t_r (ps) | A at EN end (V) | saving (%) | VNEG diff. (mV) | tau_share (ps) | t_r / tau_share | tau_reversion (ps) | t_r / tau_reversion | note |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2 | 360 | 1.156 | -1.1 | 23.8 | 111.4 | 3.2 | 3050 | 0.12 |  |
| ss_cold | 1.08 | 560 | 1.065 | 2.0 | 10.9 | 1480.2 | 0.4 | 29659 | 0.02 |  |
| ss_hot | 1.08 | 545 | 1.047 | 0.1 | 15.1 | 228.3 | 2.4 | 6427 | 0.08 |  |
| ff_cold | 1.32 | 248 | 1.249 | -0.7 | 28.7 | 53.7 | 4.6 | 1483 | 0.17 |  |
| ff_hot | 1.32 | 264 | 1.219 | -2.9 | 30.0 | 41.3 | 6.4 | 1694 | 0.16 |  |
| sf_cold | 1.08 | 445 | 1.007 | -2.2 | 18.0 | 305.0 | 1.5 | 7136 | 0.06 |  |
| sf_hot | 1.08 | 421 | 0.993 | -2.8 | 22.4 | 109.8 | 3.8 | 3231 | 0.13 |  |
| fs_cold | 1.08 | 460 | 1.062 | -1.9 | 16.3 | 361.8 | 1.3 | 8480 | 0.05 |  |
| fs_hot | 1.08 | 434 | 1.049 | -1.9 | 19.2 | 122.8 | 3.5 | 3579 | 0.12 |  |
<!-- report end -->

The delay line does not hold t_r near the sharing time constant.

- t_r spans 248 to 560 ps over the nine corners (a factor of 2.3), while tau_share spans 41 to 1480 ps (a factor of 36). t_r / tau_share runs from 0.4 at ss_cold to 6.4 at ff_hot.
- tau_share moves with R_share, not with C_A (442 to 453 fF at the three conditions). At VDD/2 every half of S3 and of the pass gates sees a gate drive of only VDD/2, so R_share rises steeply at 1.08 V and at the cold slow corners.
- t_r follows VDD and the MOS corner more than the rppd and MIM. ss_cold (high rppd, low MIM) and ss_hot (both high) give 560 and 545 ps, and l = 0.5 um already gives 444 ps of the 545 ps at ss_hot, so the rppd and MIM make about a fifth of t_r and the gates the rest. The pairing of the passives in the locked corners (finding R9) therefore moves t_r much less than the MOS corners do.
- ss_cold has t_r under one tau_share, so A and B do not share fully within the pulse there. It still shows the largest saving (2.0 %), for a reason that was not separated.
- Against the runs with S3 across A and B, the saving fell by 1.1 to 3.0 percentage points at every corner and the VNEG loss grew by 1.8 to 3.6 mV.

## Checks of our own code

tests/test_recycling_time.py covers the following.

- The delay resistors, the soft-start resistors with their last stages, S3 between a4 and b4 and the pass gates are found in an extracted-style netlist (fingers in either orientation, an unrelated rppd) and in a flat schematic.
- Netlists are refused with none or three delay resistors, without S3, with S3 still across A and B, with S3 fingers on two gate nets or both halves on one, without a soft-start resistor, last stage or pass gate, with a soft-start resistor to two nets, with a last stage on two gate nets, with pass gates on different gates or off RELEASE, and with S3 or the path tied to a stray net.
- Garbled netlists are refused: a MOS or rppd line with too few nodes, an instance without nodes, a continuation line with nothing before it, and a cell without .ends.
- The length rewrite changes only the two delay resistors, the S3-open and forced-off rewrites tie the gates to the right rails, and the path is written onto the deck's nets.
- tau_share, tau_reversion, the series capacitance, the recycled current and the capacitances read from a stand-in pump_core and reservoir are held to hand values, and a missing, empty or garbled EN value fails.
- A failed bench run in the sweep or in the delays is written to the CSV file with its note and makes run.py exit with an error.
- Short runs on stand-ins: R_MP and R_MN of resistors (50 and 80 Ohm), C_A of a 200 fF capacitor within 3 %, R_S3 halved by a second finger on each half, R_share equal to R_S3 within 2 % with pass gates and soft-start resistors a thousand times wider, and R_share 1.25 to 1.5 times R_S3 with the design's pass gates.

## Limits of these figures

- The conventional copy's supply moves by up to 1.5 uA (1.7 %) over a condition's runs, although its netlist is the same in all of them, because both copies share one set of time steps. The bench is deterministic for a given pair of netlists (the delays runs at tt, ss_hot and ff_cold repeat the sweep's runs at l = 10 um exactly), so the scatter comes from the recycling netlist. Differences in saving under about 1.7 % are within it. The earlier runs scattered by 0.6 to 1.1 uA, not the 0.3 uA stated with them.
- R_S3 and R_share are taken with every half on, at VDD/2. The halves of S3 do not switch at the same instant (EN and ENB come from different gates), so the real sharing RC can be longer than tau_share.
- R_share holds for the soft start released. While it is engaged the pass gates are off and the path is S3 and both soft-start resistors, which this study does not run.
