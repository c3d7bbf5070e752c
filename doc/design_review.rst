Design review record
====================

We keep one row here for every finding of the design review of the plan, with the failing case that the review gives, the fix or the reason for none, and the test or run that covers it. A finding counts as covered only when that test or run exists and passes, so the last column gives the status as it stands.

The first issue contains the PAUK primitives mos, switch_pair, isolated_nmos and cap_array, and the cell pump_core, which is drawn and taken through DRC, LVS and PEX by the signoff command. It also contains the layout isolation check, which proves that every NMOS over nBuLay lies inside a closed NWell and nBuLay ring at least 0.62 um wide, and its fault isolation_ring_dropped. None of these runs a transient, so no finding is covered by a simulation yet. The locked rows and corners changed by R6, R9 and R10 are in place in the locked limits file, but nothing measures them until the driver and latch benches exist.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 14 12 27 22 20

   * - ID
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - Level-shifter cascode overstressed at every CON transition
     - Breaks the stress row and blocks the design.
     - In a PG pull-down stack with 2 pF on the output, the cascode (gate at GND) sees VDD plus the magnitude of VNEG while the output is still at VDD. Schematic checks gave 2.1 to 2.3 V at 1.32 V and 1.7 to 1.9 V at 1.08 V, at tt, ss and ff, for any sizes.
     - Every PG and SG transition passes through GND, break-before-make, timed from the output. Dynamic cascode bias is the alternative.
     - The latch bench's stress over both CON toggles with 50 ps edges, in studies/level_shifter at all nine corners on the extracted level_shifter. Every PG and SG transition passes through VSS, timed from the output through the cascode's middle node, and the output cascodes stay below 1.65 V. At 1.32 V with VNEG held at -1.25 V the translators' input stacks reach 1.710 V (ss_cold) and 1.678 V (fs_cold), so the case is not met yet (pauk:miss:level_shifter_stress). The stress row itself comes with the driver bench on switch_driver.
   * - R2
     - Pump core overstressed and junctions forward biased at start-up
     - Breaks the stress row at 1.32 V and weakens the latch-up argument.
     - From VNEG at 0 V, N1 to N2 reaches 2 VDD minus the magnitude of VNEG(t), which at 1.32 V gave 2.08 V with 0.3 ns edges, 1.71 V with 1 ns and 1.34 V with 2 ns. The isolated NMOS n+ sits 0.79 V below its p-well at the first edge, and the settled core still reaches 1.43 to 1.55 V.
     - The buffer edge rate is a stress parameter, and a soft start is expected. Stress and junction forward bias are taken over the whole run, and the optimiser runs a start-up from 0 V at ff_cold, 1.32 V.
     - The stress row with start-up, the forward-bias figure and the optimiser's start-up condition. The soft start of clock_buffer and the driver bench's stress and junction figures are in place, run on charge_pump_conventional at all 18 conditions (section Clock buffer and the driver bench below): stress 1.53 V and junction 0.495 V at worst. The rows themselves stay pending until switch_driver exists, and the start-up condition comes with the optimiser.
   * - R3
     - The recycling pulse runs a reverse loop through the pump
     - Breaks ripple and vneg for a weak S3, and weakens the t_r study and the stretch row.
     - During EN the core keeps MP1 and MN2 on, so S3 closes the loop GND, MP1, C1, A, S3, B, C2, MN2, VNEG. At tt, 1.08 V, S3 at 1 kOhm with t_r of 0.3 ns raised supply by 19 % and lost 46 mV of VNEG, and a 0.5 ns VDD/2 plateau at ff_hot, 1.32 V raised ripple from 18 to 29 mV.
     - S3 much stronger than the pump switches (100 Ohm with t_r of 0.05 to 0.25 ns cut supply by 18 % for a loss of 6 to 10 mV), and t_r near the sharing time constant and under the reversion one, both stated. Gating the pump switches off during EN stays a design option.
     - studies/recycling_time/README.md, on the extracted cells of commit b5a9eae, where S3 joins a4 and b4 behind the soft start: the sharing path through S3 and both soft-start pass gates is 237 to 1033 Ohm against 59 to 162 Ohm for MP1 and MN2, tau_share is 54 to 228 ps and tau_reversion 1.5 to 6.4 ns at tt, ss_hot and ff_cold. The reversion loop costs 12 to 44 mV of VNEG over the t_r sweep and at most 2.3 mV with S3 open, so the case stands and is not fixed: the recycling pump loses 10.9 to 30.0 mV against the conventional one at the design's own t_r over the nine corners (pauk:miss:buffers_equal_vneg). Holding the pump switches off during EN is not built. The earlier figures, from commit 5bb7bb6 with S3 across A and B, were 159 to 707 Ohm, 36 to 157 ps and 1.2 to 4.8 ns.
   * - R4
     - A and B skew breaks ripple and supply
     - Breaks the ripple and supply rows.
     - At ss_cold, 1.32 V, B late by 0.5 ns (1 % of the period) raised ripple from 16 to 66 mV and supply from 57 to 130 uA, and ripple reached 74 mV at ff_hot. A skew of 100 ps cost about 1 mV.
     - Skew under about 100 ps both ways at every corner after extraction, from matched paths off one CLK edge. Letting each falling edge lead was rejected, because with both phases low MP1 empties C1 into ground.
     - The skew figures printed by the driver bench (settled 7.9 ps and first edge 15.9 ps at worst, extracted, every finger as extracted), and tests/test_driver_bench.py::test_deliberate_skew_shows_both_ways. The run in studies/pump_bench/skew_bound.py tightens the bound to 25 ps for our design (section Clock buffer and the driver bench below).
   * - R5
     - The driver bench and CI do not fit in time
     - Blocks CI.
     - Four devices at a 20 ps step took 17.6 s for 4 us, and 64 devices about 540 us per time point before parasitics. An 8 us fine-step run takes over 200 s, so 45 driver runs need about 80 minutes on 2 cores before fault rebuilds are counted.
     - The driver bench runs in phases (coarse start-up, fine settled window from the start-up state, transitions), the fine step comes from a convergence run, the fault rebuilds are counted, and the first measured times go into doc/ci_budget.md.
     - The convergence run (studies/pump_bench/convergence.py, 100 ps keeps ripple within 1.7 % of a 10 ps run) and the phase times in doc/ci_budget.md. The bench takes 56 s on the schematic and 266 s on the extracted netlist on one core, against 45 s, so the budget is not met (pauk:miss:driver_bench_time).
   * - R6
     - The start-up figure passes a slow or dead pump
     - Weakens a proof.
     - Taken against the mean of a window inside the run, a pump with a 20 us time constant reached 90 % of a -0.35 V mean at 5.7 us and passed. A pump dead at 1.32 V passed every 1.32 V row, because vneg was judged at 1.08 V only.
     - The run fails when VNEG still moves by more than 1 % at its end, and the vneg row holds at 1.32 V too.
     - The locked rows (vneg at 1.08 and 1.32 V, and a startup row that fails a VNEG still moving by more than 1 %), and tests/test_driver_bench.py::test_slow_pump_fails and test_dead_pump_fails on a stand-in pump.
   * - R7
     - A quarter-width charge-transfer PMOS is unlikely to fail vneg
     - Weakens a proof.
     - MP1 and MP2 only reset N1 and N2 to ground, with a time constant of a few nanoseconds against a 25 ns half period. At ss_cold, 1.08 V, a quarter of 20 um gave -1.015 V and a quarter of 25 um gave -1.004 V, and the row fails only below about 0.6 um.
     - None to the design, which is never weakened to catch a fault. The pick reports the model's VNEG for a quarter width, and an uncaught fault is listed as a miss.
     - The fault transfer_pmos_quarter in every signoff run, and the pick's budget table. Not built: the fault comes with switch_driver and the driver bench (it must fail spec:vneg), and the model's figure with the optimiser. The model study's W sweep already shows the case on the schematic pump: at ss_cold, 1.08 V, W = 5 um gives -1.024 V against -1.018 V at 20 um (studies/model/README.md), with MN scaled along.
   * - R8
     - The optimiser looked at 4 of 18 conditions, and the wrong four
     - Weakens a proof.
     - Ripple binds at ss at 1.32 V (18 mV at the starting point with ideal edges), and with recycling ff_hot loses more VNEG than ss_cold (-0.891 V against -0.931 V at 1.08 V). Neither condition was among the four, and the pick was never checked at the others.
     - Five named conditions (ss_cold and ss_hot at 1.08 V, and ss_cold, ff_hot and ff_cold from 0 V at 1.32 V), with the finalists checked at all 18 before the pick.
     - The optimiser report. Not built: comes with the optimiser.
   * - R9
     - The locked corners could not show the recycling delay spread
     - Weakens a proof.
     - rppd runs 234 to 286 Ohm/sq and the MIM 0.9 to 1.1 times nominal. With high resistance paired with low MIM and the reverse, an RC delay stayed within 1 % of nominal at every corner, while its real spread is 0.81 to 1.21.
     - The locked corners pair both passives high at ss_hot and both low at ff_cold, and the crossings run adds hot at 1.08 V with both high.
     - The locked corners, which are in place (ss_hot with resistor and MIM at wcs, ff_cold with both at bcs), and the delay of clock_buffer_recycling at all nine corners (studies/recycling_time/README.md, section Delay at every corner, commit b5a9eae, extracted): t_r is 248 to 560 ps, and the rppd and MIM make only about a fifth of it, so ss_cold and ss_hot differ by 15 ps while the MOS corners and VDD move t_r by a factor of 2.3. The crossings run is not built (pauk:study:corner_crossings).
   * - R10
     - The mismatch row and the plan disagreed on the held VNEG
     - Breaks a row.
     - The plan held VNEG at -0.85 V and the locked row at -1.08 V, so a bench built from the plan would have measured under a condition the row does not name.
     - The locked row holds VNEG at -0.85 V, the weakest VNEG that the vneg row allows.
     - The latch bench (pauk/latch_bench.py) holds VNEG at -0.85 V, and the row rails_mismatch passed in a `signoff run` of the latch bench on the extracted level_shifter with 20 mismatch samples at tt, 1.08 V (rail errors 1.51 to 1.60 mV). It runs in every `signoff run`.

Second review of the plan
-------------------------

A second review of the plan was made by reading it, and nothing was simulated. Its four cases are entered below. A part that is not built carries the rule it must follow when it lands.

.. list-table::
   :header-rows: 1
   :widths: 14 14 36 36

   * - Case
     - Where in the plan
     - Failing case
     - Status
   * - 1. On-path and off-path body bias swapped
     - Block, CON truth table and bias rule, and the rails row.
     - At CON = 0 the off P path has PG at VNEG and PB at GND. The case holds that an RF swing below about -0.6 V on the off switch's drain forward biases its n+ to p-body junction and clips, and that the on path's body at VNEG raises its threshold and puts 2.6 V from gate to body at 1.32 V, against 1.65 V. The rails row measures against the same table, so it would pass. The case proposes on-path body at GND and off-path body at VNEG and attributes that rule to the paper.
     - Wrong. The paper gives the plan's rule and the plan's CON = 0 row (see below). The proposed on-path body at GND is in neither reference, the 1.65 V limit binds the block's own devices and not the antenna switch, and the CON table is part of the locked specification, which the project cannot change.
   * - 2. A timed soft start does not cover a late or restarted clock
     - Pump core start-up, and the start-up phase of the driver bench.
     - With the pump settled at 1.32 V, CLK stops and iload (20 uA) empties 45 pF from 1.3 V in about 3 us. When CLK returns, VNEG is near 0 V but a soft start timed from VDD or from the first edge has expired, so full edges put up to 2.08 V across MN1 and MP2. The bench starts once with CLK from t = 0, so the stress row passes.
     - Met on charge_pump_conventional. The soft start of clock_buffer is released by the level of VNEG and engages again below 0.48 VDD, and the driver bench has a first CLK edge 1 us after VDD and a 10 us stop followed by a restart, with stress_v and junction_v over both. At all 18 conditions stress_v is at most 1.533 V (schematic) and 1.526 V (extracted), and the restart is the worst phase of junction_v (section Clock buffer and the driver bench below). The recycling buffer must keep the same soft start. The added simulated time counts against the bench's 45 s, which is not met.
   * - 3. No bench checks the latch power-up state
     - Level shifter, and the driver and latch benches.
     - The plan requires the latch to resolve to CON from any start, because VNEG is at 0 V at power-up. The latch bench holds VNEG at -0.85 V throughout, and the driver bench measures the rails only after CON has toggled, which forces the latch. A latch that powers up in the wrong state and recovers only on a toggle passes both.
     - Not met. The bench's preset to the other state gives the translators an input edge. At ss_cold and sf_cold with VNEG held at -0.85 V, a latch started in either state stays there until a CON edge.
   * - 4. The pump PMOS junctions conduct at start-up
     - Pump core (PMOS wells at GND) and the forward-bias figure of the driver bench.
     - With VNEG near 0 V, a rising A lifts N1 on an empty C1 to about 1.28 V above GND. The p+ of MP1 at N1 is then above its n-well at GND, the junction conducts and the parasitic vertical pnp injects into the substrate. MP2 at N2 is the same on the other phase. The forward-bias figure watches only the isolated NMOS junctions.
     - Not built yet (the forward-bias figure comes with the driver bench). The figure must include the p+ to n-well junctions of MP1 and MP2, with a limit of 0.5 V that the soft start must hold. The start-up simulation below shows the case on the schematic pump_core: with 0.3 ns edges the p+ of MP1 reaches 1.00 V above its n-well (1.8 mA) at ff_cold, 1.32 V. With the soft start of clock_buffer, junction_v covers the p+ of MP1 and MP2 and the n+ of MN1 and MN2, and stays at or below 0.495 V (schematic) and 0.493 V (extracted) at all 18 conditions, so the listed miss is closed. The margin is only 5 to 7 mV, at sf_cold, 1.32 V in the restart after a stop. The VSS p+ substrate ring surrounds clock_buffer, and the one around the pump comes with charge_pump.

Case 1 against the references
-----------------------------

The paper "A Low Power Antenna Switch Controller IC Adopting Input-coupled Current Starved Ring Oscillator and Hardware Efficient Level Shifter", section II, states the bias rule directly. In translation, for the antenna switch to sit in its correct operating region, the on-state FET's gate must be biased at +VDD and its body at -VDD, and the off-state FET's gate at -VDD and its body at GND. Its worked example of the level shifter gives the same table. With CON at GND, PG and SB go to -VDD, while SG and PB go to +VDD and GND. This is the plan's CON = 0 row, so the plan and the rails row follow the paper exactly, and the case's reading of the paper is wrong.

The dissertation "A CMOS Radio-Frequency Front-End for Multi-Standard Wireless Communications" takes a different rule for its own SOI switch. Section 5.2, table 3, holds the body of every switch FET at -2 V in every state, with the gate at 2.5 V when on and -2 V when off. Its on path therefore has a negative body, as in the plan, and neither reference puts the on-path body at GND.

The device physics of the case is partly sound.

- Off path. An off NMOS whose body is held at GND does forward bias its n+ to p-body junction when its drain swings below about -0.6 V, and the dissertation (section 2.3.1.3) describes the same clipping for a grounded body. Whether a real switch clips depends on its stack depth and body network, because a stack divides the swing among its off FETs (paper, section I). Both belong to the antenna switch, which is outside the block and every bench.
- On path. A body at VNEG raises the threshold and the on-resistance, a cost that the paper accepts. With the channel inverted, the extra reverse body bias drops mostly across the depletion layer, and the oxide carries about VGS. The 1.65 V limit of the stress row binds the thin-oxide devices of the block, and the antenna switch is not one of them. The dissertation's own switch runs 4.5 V from gate to body on its on path.

If a switch needs its off-path body at VNEG, the table must change, and that is a change to the locked specification, not to the driver.

Start-up simulation of pump_core
--------------------------------

The schematic pump_core was started from VNEG at 0 V, driven from opposite-phase ideal CLK pulses through two-stage sg13_lv inverter chains, with an ideal 40 pF reservoir and 20 uA from VSS into VNEG, for 4 us at a 50 ps maximum step. The figures come from ``python3 studies/startup_junctions/run.py`` (studies/startup_junctions/README.md holds the whole table, and a 10 ps rerun moved every voltage by 4 mV or less).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Quantity
     - ff_cold, 0.3 ns
     - ff_cold, 2 ns
     - tt, 0.4 ns
     - ff_hot, 3 ns
   * - Peak p+ forward bias, MP1 / MP2
     - 0.997 / 0.794 V
     - 0.668 / 0.528 V
     - 0.928 / 0.731 V
     - 0.651 / 0.503 V
   * - Peak p+ junction current
     - 1.83 mA
     - 0.17 nA
     - 1.15 mA
     - 19.8 uA
   * - Peak n+ forward bias below the isolated p-well, MN1 / MN2
     - 0.757 / 0.967 V
     - 0.419 / 0.495 V
     - 0.642 / 0.875 V
     - 0.406 / 0.503 V
   * - Largest abs(N1 - N2), settled value
     - 1.973 V (1.339 V)
     - 1.300 V (1.300 V)
     - 1.795 V (1.219 V)
     - 1.302 V (1.302 V)

The first rising edge lifts N1 until MP1's p+ junction clamps it, so the peak stays near 1.0 V rather than the 1.28 V that the case takes unclamped. The case holds: with fast edges both junction kinds conduct milliamperes during the first 75 ns. A weak last stage does not stop the first jump of about 0.6 V, because until MP1 conducts the buffer only charges the node's own parasitics, so the soft start must limit the swing or the buffer current. We take 0.5 V as the forward-bias limit that the soft start must hold (20 uA already flows at 0.65 V and 125 C). The settled N1 to N2 stress of 1.30 to 1.34 V is below the 1.43 to 1.55 V that finding R2 gives, and the n+ reaches 0.97 V below its p-well at ff_cold, more than the 0.79 V that R2 gives.

Repairs from the review of the landed parts
-------------------------------------------

A review of the landed parts ran the isolation check on layout variants of the isolated cells, called the primitives with bad parameters, and ran the fitted pump model at points and corners it was not fitted on. Each finding was fixed at its cause.

.. list-table::
   :header-rows: 1
   :widths: 34 38 28

   * - Case
     - Fix
     - Test
   * - nBuLay hole under half a gate inside its ring, or under the whole device, or an nBuLay island apart from the ring's, passed the isolation check
     - Every ring hole that holds an NMOS diffusion must lie wholly over nBuLay, and the uncovered area is reported
     - tests/test_isolation.py: test_nbulay_gap_in_ring_hole (down to a 1 nm gap), test_nbulay_hole_under_whole_device, test_nbulay_island_in_ring_hole
   * - An NMOS whose diffusion but no gate lies over nBuLay was not counted
     - The check counts NMOS diffusions, not gates
     - test_nmos_diffusion_over_nbulay_outside_ring, 1 nm either side of the nBuLay edge
   * - A ring rotated by 30 or 45 degrees read 0.001 um wide from merge slivers
     - The width is the narrowest band that keeps a hole apart, found by erosion on a grid ten times finer than the layout's
     - test_rotated_ring_width (30, 45 degrees and atan(3/4), with a ring just under 0.62 um failing)
   * - w or a ring of 1e6 um ran for minutes, and a resistor of 1e6 um drew a metre-long cell
     - Every size and count has a ceiling (the PCell's range, or a PAUK maximum with its reason), refused by name before anything is drawn
     - tests/test_parameters.py, a value just past each ceiling
   * - A string for w, unit or ring_width failed with a TypeError that did not name the parameter
     - Non-numbers (str, None, bool, NaN, infinity) are refused by name
     - tests/test_parameters.py
   * - ring_width 1.0025 and 0.7825 were drawn snapped to 1.000 and 0.780 um under the unsnapped names
     - Every size off the 5 nm grid is refused
     - tests/test_parameters.py, both values and one more parameter of each primitive
   * - The model bench reported typical C at the cap_bcs and cap_wcs corners, about 10 % off
     - The bench reads the corner's area factor from the kit's cornerCAP.lib, and every row carries the C that its run simulated
     - test_corner_capacitance_in_the_deck, and the MIM corner tests of tests/test_spice.py
   * - A point at a supply other than its corner's was not flagged
     - Every row names its corner, vdd and the corner's own supply, and the fit refuses a condition name that does not match them
     - test_condition_must_name_its_corner_and_supply
   * - Constants fitted at one condition missed the supply current at another by more than 10 %
     - A leakage term, and constants for each of the optimiser's five conditions and tt (216 points, all within 10 %, studies/model/README.md)
     - test_supply_leakage, and the short form at all six conditions in tests/test_model_study.py
   * - Two copies of the pump bench deck
     - benches/pump_point.sp is the only deck, and the study sets its parameters by name
     - test_study_sets_the_signoff_deck_by_name, test_unknown_deck_parameter_fails
   * - Sweep runs wrote to a fixed folder outside the repository
     - Runs go to build/sweeps, one folder a worker, with every log kept by name
     - test_batch_runs_in_one_folder_a_worker
   * - The miss for the start-up junctions had two names
     - pauk:miss:pump_junction_startup in both places
     - none (a name)

Clock buffer and the driver bench's pump phases
-----------------------------------------------

clock_buffer drives pump_core from two tapered chains off one CLK edge, with cross-coupled pairs at each level, and a soft start that puts about 1.65 kOhm (rppd) in series with each last stage until |VNEG| passes 0.55 VDD (studies/softstart_detector/README.md). The driver bench (benches/driver.py) runs its start-up, stop, restart and settled phases on charge_pump_conventional, the schematic composition of clock_buffer, pump_core and a 40 pF MIM reservoir. The figures below come from studies/pump_bench/README.md, where the schematic ran through `signoff sim` and the extracted parts of the three cells ran through the same bench, at all nine corners and both supplies. The extracted runs were repeated at commit 5bb7bb6 with every finger simulated as extracted, because the earlier merging of parallel fingers was not exact for the PSP devices and read about 10 % less supply current.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - ID
     - Test or run
     - Result
   * - R2
     - Stress and junction figures of the driver bench over every phase, at 18 conditions, schematic and extracted
     - stress_v 1.533 V (schematic, ss_cold, 1.32 V) and 1.526 V (extracted, tt, 1.32 V). junction_v 0.495 V and 0.493 V, both at sf_cold, 1.32 V in the restart after the stop. Met, with 5 to 7 mV of margin on the 0.5 V row.
   * - R4
     - Settled skew figure at 18 conditions, tests/test_driver_bench.py::test_deliberate_skew_shows_both_ways, and studies/pump_bench/skew_bound.py
     - Settled skew 3.9 ps (schematic) and 7.9 ps (extracted) at worst. The skew run found that 52 ps of settled skew already raises ripple to 21.8 mV and stress to 1.85 V at sf_cold, 1.32 V, so the bound for this design is 25 ps, not 100 ps.
   * - R5
     - studies/pump_bench/convergence.py and the phase times in doc/ci_budget.md
     - A 100 ps step keeps ripple within 1.7 % of a 10 ps run, and the coarse step moves no other figure. The bench does not fit its 45 s (pauk:miss:driver_bench_time).
   * - R6
     - tests/test_driver_bench.py::test_slow_pump_fails and test_dead_pump_fails
     - A stand-in pump with a 20 us time constant and a dead one both fail the run.
   * - S1
     - Stop phase with the leakage load, and tests/test_driver_bench.py::test_load_that_overshoots_in_the_stop_is_refused
     - VNEG stays within 1 mV of ground in the stop at every condition. A stand-in with an ideal 60 uA push into VNEG is refused.
   * - S2
     - First-edge skew figure after the first edge and after the stop, and the skew run
     - First-edge skew 6.4 ps (schematic) and 15.9 ps (extracted) at worst. A first edge with A 66 ps late raised the junction to 0.516 V, so the bound is 30 ps.
   * - S3
     - studies/softstart_detector/run.py at 18 conditions, and bounds.py for a full-strength restart
     - Release at 0.597 to 0.602 V (1.08 V) and 0.729 to 0.734 V (1.32 V), engage at 0.520 to 0.524 V and 0.634 to 0.638 V, 5.4 mV of spread. A full-strength restart from the engage level gives 0.387 V (1.08 V) and 0.481 V (1.32 V) on the junctions.
   * - S4
     - Phase times of the bench on one core
     - Over budget on the extracted netlist, see doc/ci_budget.md.

Start-up budget
^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1
   :widths: 45 30 25

   * - Quantity
     - Measured
     - Bound
   * - Release level, 1.08 V
     - 0.597 to 0.602 V
     - under 0.78 V
   * - Release level, 1.32 V
     - 0.729 to 0.734 V
     - under the weak pump's reach at every corner (the bench releases at all 18)
   * - Engage level, 1.08 and 1.32 V
     - 0.520 to 0.524 V and 0.634 to 0.638 V
     - above 0.32 V, and a full-strength restart from it within 0.5 V
   * - Detector spread over the corners
     - 5.4 mV
     - well inside the window
   * - Start-up time
     - 0.45 us (schematic), 0.48 us (extracted), ss_hot, 1.08 V
     - 10 us
   * - Junction forward bias
     - 0.495 V (schematic), 0.493 V (extracted), sf_cold, 1.32 V
     - 0.5 V (own row)

The weak pump's reach above the release level is shown only by the bench releasing at every condition. A direct measurement with the soft start held engaged for 5 us did not converge at one to four of the 18 conditions in each of six tries (the time step collapsed at the comparator's tail and output, or at VNEG), so no reach figure is given (pauk:miss:weak_reach_measurement). An earlier sizing (2 kOhm, release at 0.67 VDD) stalled at -0.78 V without releasing at ff_hot, 1.32 V in a `signoff sim` run of the bench over the 18 conditions, which is why the resistor went down to 1.65 kOhm and the release level to 0.55 VDD.

Recycling clock buffer
----------------------

clock_buffer_recycling is the conventional buffer with each last stage driven by a NAND and a NOR of a2 and a2 delayed by an rppd and MIM line, so that both devices of a last stage are off for a dead time after every edge, while S3 joins the two last-stage outputs. It is DRC, LVS and PEX clean in `signoff run`. The runs below used the extracted netlists of commit 5bb7bb6, where S3 joined A and B. S3 now joins a4 and b4 behind the soft-start resistors (section Optimiser below), and these runs have not been made again on it.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - ID
     - Test or run
     - Result
   * - R3
     - studies/recycling_time/run.py, the t_r sweep at tt, ss_hot and ff_cold with R_S3, C_A, R_MP, R_MN and the series capacitance taken from the extracted netlists, and the S3-open runs
     - At commit b5a9eae (S3 behind the soft start) the sharing path is 1.5 to 4 times the resistance of MP1 and MN2 together. The saving stays within the conventional copy's own scatter of 1.7 % at every pulse up to 3.8 to 5.8 tau_share, so no optimum can be read, and the shortest pulse the cell makes is already 1.9 to 3.4 tau_share. VNEG is lost as soon as S3 closes: 12 to 21 mV at the shortest pulse, at most 2.3 mV with S3 open. The loss stands (pauk:miss:buffers_equal_vneg). At commit 5bb7bb6, with S3 across A and B, supply was least at 4 to 7 tau_share.
   * - R9
     - studies/recycling_time/run.py --delays, the EN width at all nine corners
     - t_r 248 to 560 ps at commit b5a9eae (249 to 561 ps at 5bb7bb6), mostly gate delay. The passive pairing of ss_hot and ff_cold moves it far less than the MOS corners do.
   * - Stretch row
     - The buffers bench in `signoff run` at 18 conditions, and studies/buffer_comparison/run.py on the same netlists
     - saving_pct -2.9 to 2.0 % at commit b5a9eae (-1.3 to 3.2 % at 5bb7bb6), against 15 %. The ceiling of perfect sharing is about 12 % for this buffer (studies/buffer_comparison/README.md, section Why the saving stays under 15 %).

