# Optimiser

charge_pump (clock_buffer_recycling, pump_core and the reservoir) is sized by pymoo's NSGA-II against two objectives, the area of charge_pump and the worst supply current over the conditions below. Each candidate is drawn by PAUK at its sizes and simulated with a short form of the driver bench on the schematic charge_pump. The fitted pump model (doc/model.md) seeds the first population and screens the candidates that it shows far outside a row. The code is pauk/optimiser.py, and studies/optimiser/run.py runs it.

## Variables

The optimiser codes every variable on 0 to 1 and rounds it to its grid, so that NSGA-II's crossover and mutation treat the whole box alike. A capacitor's units are those of one kind, so that its area is a count of units.

| Variable | Box | Grid | Sets |
|---|---|---|---|
| frequency | 5 to 40 MHz | 0.5 MHz | [clock] frequency, read by every bench |
| flying_kind | mim, mos, mos_mim | | C1 and C2 |
| flying_rows, flying_columns | 1 to 3, 1 to 4 | 1 | units of each flying capacitor |
| reservoir_kind | mim, mos, mos_mim | | the reservoir |
| reservoir_rows, reservoir_columns | 1 to 6, 1 to 6 | 1 | units of the reservoir |
| pmos_finger, pmos_fingers | 0.5 to 5 um, 1 to 10 | 0.05 um, 1 | MP1 and MP2, L 0.13 um |
| nmos_finger, nmos_fingers | 0.5 to 5 um, 1 to 10 | 0.05 um, 1 | MN1 and MN2, L 0.13 um |
| last_scale | 0.25 to 1.5 | 0.05 | last stages and soft-start pass gates, of 40/120 um (5 and 10 um fingers) |
| chain_scale | 0.25 to 2 | 0.05 | the stage before them, the NAND and the NOR, of 3/8, 8/12 and 4/8 um |
| s3_scale | 0.25 to 3 | 0.05 | S3, of 10/30 um |
| delay_length | 2 to 40 um | 0.5 um | the rppd of the recycling delay, 0.5 um wide |

A MIM unit is one cap_cmim of 40.8 um (2.50 pF typical). A MOS unit is one lv PMOS capacitor of w = 70 um, l = 3 um and 7 fingers (210 um2 of gate), and a mos_mim unit is the same with a cap_cmim stacked over it (section MOS capacitors below). The widths that the scales multiply are those of the first sizing, held in pauk/optimiser.py, so that a scale does not depend on what designs/switch_driver.toml holds.

## Layout across the box

Every point of the box must draw clean, so that a pick never lands where the layout code breaks. `studies/optimiser/run.py --box build/box` draws both ends of the box in each capacitor kind, and signoff/box.toml checks pump_core, clock_buffer_recycling and the reservoir there:

    signoff run signoff/box.toml -D end=smallest_mim --only drc,lvs,pex

All six ends pass DRC, LVS and PEX. Between the ends, clock_buffer_recycling alone was drawn with pauk.optimiser.sizes on top of designs/switch_driver.toml and run through DRC, LVS and PEX at the 213 points below, and every one passed. Where a variable moves alone, the others stand at a scale of 1 and a delay_length of 10 um, which is the sizing file's own buffer.

| Points | Values | Count |
|---|---|---|
| s3_scale, with last_scale and chain_scale at both ends and delay_length at 2 and 40 um | 0.25, 0.3, 0.35, 0.5, 0.55, 0.75, 1, 1.05, 1.5, 2, 2.05, 2.5, 3 | 104 |
| the same at delay_length 5 um | s3_scale 0.25 and 3 | 8 |
| last_scale alone | 0.25, 0.3, 0.35, 0.5, 0.75, 1.25, 1.5 | 7 |
| chain_scale alone | 0.25, 0.3, 0.4, 0.5, 0.75, 1.25, 1.5, 1.75, 2 | 9 |
| delay_length alone | every grid value from 2 to 40 um, some twice | 84 |
| the sizing file's buffer | | 1 |

That sweep was drawn with S3 on A and B. S3 now joins a4 and b4 (section S3 behind the soft start). All six ends passed DRC, LVS and PEX again with the cells of commit 1a4eac4 (`make box`), and the rewired cell alone was run through the same checks at 96 points: s3_scale at 0.25, 0.3, 0.5, 0.55, 1.05, 1.5, 2.05 and 3 with last_scale at 0.25 and 1.5 (chain_scale 1, delay_length 10 um), the same s3_scale values with last_scale at 0.25 and 1.5, chain_scale at 0.25 and 2 and delay_length at 2 and 40 um, and last_scale at 0.3, 0.35, 0.75 and 1.25 with s3_scale at 1, 1.05, 2 and 3. Every one passed, and a further 624 points drew without error.

Three breaks were found and mended in pauk/cells/clock_buffer_recycling.py before the first sweep. An S3 NMOS of an odd finger count (one finger up to s3_scale 0.5, three from 1.05 to 1.5, five from 2.05 to 2.5) ends in a drain, and B's riser crossed it and shorted A to B. An S3 PMOS of two or three fingers (up to s3_scale 0.5) has a gate bar shorter than the ENB riser's offset, which left that Via2 off Metal2 (V2.c1). A delay_length of 4.5 to 5.5 um puts the delay resistor's near head within a cut pitch of the a2 landing on the trunk (V2.a, M2.b). pump_core and the reservoir were checked at the ends only.

## S3 behind the soft start

The first sizing, run in the short form at the start-up conditions before the optimiser was started, broke the junction_v constraint in the start-up from 0 V itself, not in the restart. S3 then joined A and B, so at every edge the charge sharing moved half of the swing at full strength past the soft-start resistors that the soft start relies on. S3 now joins a4 and b4, the outputs of the last stages ahead of those resistors, so that while the soft start is engaged the sharing passes through them like the last stages do, and once released it passes through the soft-start pass gates. The circuit is otherwise unchanged.

| S3 between | sf_cold, 1.32 V | ss_cold, 1.32 V | ff_cold, 1.32 V | Worst phase | Run |
|---|---|---|---|---|---|
| A and B | 0.548 V | 0.508 V | 0.486 V | start-up, n+ of MN2 | hand_s3_on_outputs.csv: cells of commit 34ba1be, run code of 8dd8783 |
| a4 and b4 | 0.494 V | 0.458 V | 0.401 V | restart, n+ of MN2 | hand.csv, commit b5a9eae |

Both come from `python3 studies/optimiser/run.py --hand FILE`, which runs the first sizing as a candidate, so it stops after its start-up conditions. The first sizing still breaks the 0.48 V constraint in the restart, while many candidates of both runs stay below it (section Runs), so no further repair came before the runs.

## Objectives and constraints

The area is that of the three cells drawn by PAUK at the candidate's sizes (their bounding boxes), plus an allowance of 15 % for the VSS ring around them and the wiring between them, since charge_pump is not laid out yet. The next issue compares it with the laid-out cell.

| Constraint | Bound | From |
|---|---|---|
| vneg_v | at most -0.935 V | vneg row, -0.85 V, with a 10 % margin |
| supply_ua | at most 108 uA | supply row, 120 uA, with a 10 % margin |
| ripple_mv | at most 18 mV | ripple row, 20 mV, with a 10 % margin |
| startup_us | at most 9 us | startup row, 10 us, with a 10 % margin |
| stress_v | at most 1.63 V | stress row, 1.65 V, less 20 mV |
| junction_v | at most 0.48 V | the project's junction_v row, 0.5 V, less 20 mV |

The bounds are read from the locked limits and the project's configuration with the margins of "PAUK switch driver architecture", section Studies. Each constraint is the worst figure over the conditions, normalised by its bound. A candidate whose drawing fails or any of whose runs fails (an ngspice error, time-step trouble, a missing measure, a pump that has not settled) is infeasible with every constraint broken, and never passes.

The settled and first-edge skew of A and B are recorded for every candidate but bound none, which departs from the 25 and 30 ps of studies/pump_bench. Those bounds were derived on the conventional buffer, and the same method run again on charge_pump shows that the skew read at VDD/2 does not rank the harm once S3 shares A and B at every edge (studies/pump_bench/README.md, section Skew bound of the recycling buffer). There the hand sizing reads 34 ps of settled skew at ss_cold, 1.08 V with every row met, and 63 ps with a 1 kOhm delay in one chain's gate lines still meets every row, while at sf_cold, 1.32 V a 700 Ohm delay breaks the ripple row at a reading of 42 ps. A bound of half that reading would refuse the undelayed hand sizing for no loss of any row. The rows that skew costs (ripple, supply, stress and junction_v) are constrained themselves at their worst conditions.

## Conditions

The conditions are the worst of each figure in the latest 18-condition table, that of the conventional pump in studies/pump_bench, as finding S6 of the design review asks. They are chosen again after each check of the finalists (section Finalists).

| Condition | Form | Worst there |
|---|---|---|
| ss_cold, 1.08 V | settled window | VNEG |
| ss_hot, 1.08 V | settled window | VNEG with recycling (finding R8) |
| ff_cold, 1.32 V | settled window | ripple |
| tt, 1.32 V | settled window | settled stress |
| ff_hot, 1.32 V | settled window | supply current |
| sf_cold, 1.32 V | start-up, stop and restart | junction_v (0.493 V extracted) |
| ss_cold, 1.32 V | start-up, stop and restart | junction_v (0.481 V) |
| ff_cold, 1.32 V | start-up, stop and restart | start-up stress |

The short bench is the driver bench (pauk/driver_bench.py) run in one of two forms, each one ngspice process with `.options klu` on the schematic charge_pump:

- The settled window starts from the model's VNEG at that condition (N1 at VNEG, N2 at ground), settles at the 1 ns step for eight of the pump's output time constants C_reservoir / (2 C f), at least 1 us, and then runs the bench's own settled phase: 1 us and 20 periods at the 100 ps step. It gives vneg_v, supply_ua, ripple_mv, the settled skew, and the stress and junction figures of the settled phase.
- The start-up runs the bench's start-up from 0 V (pieces of 1 us until VNEG moves by less than 1 % from one piece to the next, at most 12), its 10 us clock stop and its 3 us restart. It gives startup_us, the first-edge skew, and the stress and junction figures of all three phases.

The start-up runs of every new candidate of a generation are made first. A candidate whose start-up runs fail, or break the start-up, stress or junction_v constraint, is not simulated further. It is recorded as stopped, infeasible, with the violations of its start-up figures and none for the figures it did not run, and it counts against the budget like any simulated candidate.

## Model seeding and screening

The seeded run draws 300 points of a Latin hypercube over the box (seed 15), evaluates the model at its settled conditions that have fitted constants (ss_cold and ss_hot at 1.08 V, ff_cold and ff_hot at 1.32 V), and lets NSGA-II's own survival choose the first 30: the model's worst VNEG and the hand ripple Iout / (2 f C_reservoir) at the low MIM corner are its constraints, and area and the model's worst supply its objectives. A point outside the model's stated domain at any of those conditions is not chosen.

Each candidate of the seeded run is screened before it is simulated. It is screened out when, at a condition inside the model's domain, the model's VNEG lies above -0.935 V by more than the screening margin (above -0.935 x (1 - m)), or the model's supply floor lies above 108 uA by more than the margin. The supply floor is the model's supply with the buffer's own switching left out, a lower bound for any buffer, because the model was fitted with one fixed buffer while the optimiser sizes it. A screened candidate takes the model's figures as its constraints and counts as infeasible, and it is not counted in the budget of simulated candidates. The margin m is 0.15, wider than the model's worst error inside its domain on the joint-variation points (studies/model/README.md).

The unseeded run starts from pymoo's Latin hypercube with the same seed and screens nothing. Both runs have the same budget.

## MOS capacitors

mos_capacitor (doc/primitives.md, studies/mos_capacitor) is an lv PMOS array with its gate on T and its source, drain and n-well on B, optionally under a cap_cmim stack on the same nets. A flying capacitor of kind mos puts its gate on N1 or N2 and its well on A or B, and the reservoir puts its gate on VNEG and its well on VSS, so the gate sits about VDD or |VNEG| below its channel and the device stays in inversion.

| Unit | Footprint (um) | C (pF) | Each further unit of an array adds |
|---|---|---|---|
| MIM, cap_cmim of 40.8 um | 42.00 x 42.00 | 2.503 typical | 42.8 x 42.8 um (1,832 um2) |
| MOS, w = 70 um, l = 3 um, 7 fingers | 27.60 x 11.365 | 2.570 at -1.08 V, tt | 24.17 x 11.425 um (276 um2) |
| MOS under MIM (one 23.76 x 10.165 um MIM) | 27.60 x 11.365 | 2.935 | the same |

- The gate gives 12.24 fF/um2 at -1.08 V and 12.21 fF/um2 at -1.32 V (tt, 27 C), 11.71 to 12.73 fF/um2 over the nine corners. The hand figure from the model card's oxide (toxo = 1.9704 nm, epsroxo = 3.9) is Cox = 17.53 fF/um2, and the simulated figure is 70 % of it, the rest being poly depletion and the inversion layer's own series term (studies/mos_capacitor/README.md). Near 0 V the gate gives about 2.5 fF/um2, which only matters at start-up.
- The gate current is largest at ff, 125 C and 1.32 V: 0.491 nA/um2, 103 nA a unit. A MOS reservoir of the box's 1 to 36 units adds 0.1 to 3.7 uA of load to VNEG there, and the benches simulate it, so it is in the candidates' supply and VNEG.
- Finger length is held to 3 um (finding S9). The devices carry rfmode=0, so the channel's series resistance is left out of every run here; the pick, if it uses a MOS capacitor, is run once with rfmode=1 (section Pick).
- For the model, a MOS capacitor is taken at 12.24 fF/um2 of gate at every condition, and only its MIM part follows the corner's MIM scale.

## The short bench against the full bench

The settled form was run against the full driver bench on the schematic charge_pump at the design's first sizing, with the bench code of commit de3ea07 and KLU in both. The short form started from -0.95 V (1.08 V) or -1.15 V (1.32 V) with 1 us of preset settling.

| Condition | Figure | Full bench | Short form | Difference |
|---|---|---|---|---|
| ss_cold, 1.08 V | vneg_v | -0.9955 V | -0.9956 V | 0.01 % |
| | supply_ua | 71.3727 uA | 71.3723 uA | 0.001 % |
| | ripple_mv | 14.354 mV | 14.359 mV | 0.03 % |
| ff_cold, 1.32 V | vneg_v | -1.2082 V | -1.2082 V | 0 |
| | supply_ua | 96.8096 uA | 96.8102 uA | 0.001 % |
| | ripple_mv | 19.413 mV | 19.425 mV | 0.06 % |
| sf_cold, 1.32 V | junction_v, restart of 1 us against 3 us | 0.5477 V | 0.5477 V | 0 |

Both agree within the 2 % that the plan asks on VNEG and supply. tests/test_driver_bench.py holds the same comparison on a stand-in pump (within 2 % from a preset 5 % off) in every `make test`.

## Run

| Setting | Value |
|---|---|
| seed | 15 |
| population | 30 |
| budget | 300 simulated candidates; the generation that reaches it is finished |
| generations | 100 at most, should screening leave too few candidates to simulate |
| workers | 2, one ngspice thread and one run folder each, on 2 cores |

    python3 studies/optimiser/run.py --run seeded --workers 2
    python3 studies/optimiser/run.py --run unseeded --workers 2

Each run appends every finished condition of a candidate to its journal (seeded_journal.jsonl, unseeded_journal.jsonl) as the run ends, and writes its candidate and condition tables after each generation. The same command started again reads the journal back, replays the same sequence of candidates without simulating what the journal holds, and goes on from there. A last line cut short by a stop is run again, and any other garbled line fails the run. The worker count does not change the sequence.

## Pick rule

This rule was written before the runs.

1. The finalists are the nondominated feasible candidates of both runs, in area and worst supply. If there are more than five, five are taken spread along the front by area, its two ends among them.
2. Each finalist is run with the full driver bench on the schematic charge_pump at all 18 conditions (nine corners at 1.08 and 1.32 V), in the bench's full form with its settled window after the start-up.
3. A finalist qualifies when its worst figures over the 18 conditions meet every constraint above.
4. Of the qualifying finalists, the pick is the one with the least worst supply among those with an area estimate of at most 48,000 um2, which leaves a fifth of the area row to the laid-out floorplan beyond the allowance. If none is that small, the pick is the qualifying finalist with the least area.
5. If no finalist qualifies, nothing is picked, the sizing stays, and the report says which constraint each finalist broke and where.

The pick is written into designs/switch_driver.toml, with its budget table recomputed.

## Runs

The tables between the markers below are written by `python3 studies/optimiser/run.py --report` from the runs' CSV and summary files.

<!-- runs: begin -->
<!-- runs: end -->

![Pareto front of both runs](pareto.png)

![Hypervolume against simulated candidates](convergence.png)

## Finalists

<!-- finalists: begin -->
<!-- finalists: end -->

The settled short form of each finalist beside the full bench at the same condition:

<!-- short: begin -->
<!-- short: end -->

## Pick

<!-- budget: begin -->
<!-- budget: end -->
