# Level shifter

level_shifter takes CON in the VSS to VDD domain and drives the gate outputs PG and SG to VDD or VNEG and the body outputs PB and SB to VSS or VNEG, by the truth table of PAUK switch driver architecture, section Block.

| CON | PG | PB | SG | SB |
|---|---|---|---|---|
| 0 | VNEG | VSS | VDD | VNEG |
| 1 | VDD | VNEG | VNEG | VSS |

| Port | Domain | Function |
|---|---|---|
| CON | VSS to VDD | input |
| PG, SG | VNEG to VDD | gate outputs, 2 pF and 1 MOhm loads in the benches |
| PB, SB | VNEG to VSS | body outputs |
| VDD, VSS, VNEG | | supplies, VNEG from the pump |

## Circuit

No thin-oxide device may see more than 1.65 V, while a gate output swings by VDD + |VNEG|, up to 2.6 V. Each gate output therefore has two stacks, and every transition passes through VSS (finding R1 of the design review).

- The pull-up stack is a PMOS switch PS from VDD to the node U and a PMOS cascode PC, gate at VSS, from U to the output. The pull-down stack is an NMOS cascode NC, gate at VSS, from the output to the node M and an NMOS switch NS to VNEG. U is clamped to VSS by a weak NMOS (UG) whenever PS is off, and M by a weak PMOS (MG) whenever NS is off, so in either static state each device sees at most VDD or |VNEG|.
- Going from VDD to VNEG, PS turns off and UG pulls U down. U follows the output through PC until the output is within a PMOS threshold of VSS, where PC stops conducting and U falls to 0 V. A detector on U with a low trip point then lets the request into the low domain, NS turns on and the output follows M down through NC. The transition is timed from the output itself.
- Going from VNEG to VDD, the request is withdrawn at once, NS turns off and MG pulls M up. M follows the output through NC until the output is within an NMOS threshold of VSS. A detector on M with its trip point near VSS sends a ready signal up into the high domain, and only then does PS turn on.
- Each gate output has a down translator (request, high to low) and an up translator (ready, low to high). The down translator is a latch of two weak NMOS and two weak PMOS between VSS and VNEG, set by a PMOS and NMOS stack from each input with both gates at VSS (the architecture's PMOS input devices) and by two MIM capacitors from each input to the stack's middle node and to the latch node. The stack sets the latch to the input's state only while |VNEG| exceeds about two NMOS thresholds. At ss_cold and sf_cold with VNEG held at -0.85 V it does not, so a latch that starts in either state stays there until a CON edge. The block relies on charge_pump taking VNEG beyond that level. The capacitors move the latch node with the input edge, so the input PMOS never sees the input's full swing on top of VNEG. The up translator is its mirror image, with its input PMOS in n-wells tied to their own sources so that their threshold stays low at the slow corners.
- PB follows the down translator of SG and SB that of PG, so each body output goes to VNEG when the other path's gate does.

## Method

Every run is the latch bench (pauk/latch_bench.py), which `signoff run` calls for the locked row rails_mismatch. One ngspice process runs two power-ups from VNEG at 0 V, with CON held at 0 and at 1 and every latch net preset to the other state, and two CON toggles with 50 ps edges in between. VNEG is driven by the bench. rail_error_mv is the largest distance of any output from its rail over the four settled states, stress_v is the largest |VGS|, |VGD|, |VGB| or |VDS| of every MOS device over the toggles, and the VNEG charge of each transition is taken less the settled current.

run.py runs the bench at all nine corners at 1.08 V with VNEG held at -0.85 V (the rails_mismatch row's condition), and at 1.32 V with VNEG held at -1.25 V, the most negative settled VNEG of the extracted conventional pump over the 18 conditions (-1.248 V at ss_hot, 1.32 V, studies/pump_bench/results_extracted.csv). The nominal loads of the corner (cload, rload) are used.

## Results

The table comes from `python3 studies/level_shifter/run.py --netlist build/extracted/level_shifter.spice --workers 6`, where the netlist is the one that `signoff run` extracted (C only) from the layout drawn by the code of the commit that adds this file, and `--report` wrote it from results.csv. Devices in an extracted netlist are renumbered, so the stress column names the extracted instance.

<!-- table: begin -->
| Corner | VDD (V) | VNEG held (V) | rail error (mV) | stress (V) | where | VNEG charge, CON rise (pC) | VNEG charge, CON fall (pC) |
|---|---|---|---|---|---|---|---|
| tt | 1.08 | -0.85 | 1.53 | 1.250 | xdut.x44 ds in the toggles phase | 5.69 | 5.73 |
| ss_cold | 1.08 | -0.85 | 1.67 | 1.317 | xdut.x27 ds in the toggles phase | 5.67 | 5.75 |
| ss_hot | 1.08 | -0.85 | 1.94 | 1.251 | xdut.x101 gs in the toggles phase | 5.72 | 5.75 |
| ff_cold | 1.08 | -0.85 | 1.13 | 1.252 | xdut.x44 ds in the toggles phase | 5.69 | 5.73 |
| ff_hot | 1.08 | -0.85 | 1.33 | 1.221 | xdut.x101 gs in the toggles phase | 5.73 | 5.77 |
| sf_cold | 1.08 | -0.85 | 1.27 | 1.271 | xdut.x123 ds in the toggles phase | 5.72 | 5.76 |
| sf_hot | 1.08 | -0.85 | 1.46 | 1.243 | xdut.x101 gs in the toggles phase | 5.62 | 5.65 |
| fs_cold | 1.08 | -0.85 | 1.54 | 1.296 | xdut.x27 ds in the toggles phase | 5.70 | 5.76 |
| fs_hot | 1.08 | -0.85 | 1.81 | 1.229 | xdut.x101 gs in the toggles phase | 5.70 | 5.74 |
| tt | 1.32 | -1.25 | 1.47 | 1.621 | xdut.x27 ds in the toggles phase | 8.21 | 8.28 |
| ss_cold | 1.32 | -1.25 | 1.54 | 1.710 | xdut.x7 ds in the toggles phase | 8.10 | 8.19 |
| ss_hot | 1.32 | -1.25 | 1.87 | 1.600 | xdut.x27 ds in the toggles phase | 8.28 | 8.33 |
| ff_cold | 1.32 | -1.25 | 1.09 | 1.614 | xdut.x27 ds in the toggles phase | 8.20 | 8.26 |
| ff_hot | 1.32 | -1.25 | 1.32 | 1.554 | xdut.x78 ds in the toggles phase | 8.66 | 8.74 |
| sf_cold | 1.32 | -1.25 | 1.21 | 1.635 | xdut.x7 ds in the toggles phase | 8.16 | 8.22 |
| sf_hot | 1.32 | -1.25 | 1.46 | 1.528 | xdut.x27 ds in the toggles phase | 8.28 | 8.34 |
| fs_cold | 1.32 | -1.25 | 1.44 | 1.678 | xdut.x7 ds in the toggles phase | 8.23 | 8.31 |
| fs_hot | 1.32 | -1.25 | 1.76 | 1.588 | xdut.x27 ds in the toggles phase | 8.43 | 8.49 |

Rail error at most 1.94 mV (ss_hot, 1.08 V) against 50 mV, in both power-ups with the latches preset to the other state and after both toggles.
Stress at most 1.710 V (ss_cold, 1.32 V, xdut.x7 ds in the toggles phase) against 1.65 V, and 1.317 V at 1.08 V (ss_cold).
Each CON transition draws at most 8.74 pC from VNEG.
<!-- table: end -->

- The outputs sit within 2 mV of their rails at every corner, after both toggles and after both power-ups from the bench's own start, with every latch net preset to the other state, whose first step gives the translators an input edge. With the latch nets in CON's own state, as at a power-up of the block, PG's down latch does not resolve at ss_cold and sf_cold with VNEG held at -0.85 V (second review, case 3). The locked row rails_mismatch passed in a `signoff run` of the latch bench alone (20 mismatch samples at tt, 1.08 V, extracted), with rail errors of 1.51 to 1.60 mV.
- At 1.08 V with VNEG at -0.85 V the stress stays under 1.32 V. At 1.32 V with VNEG at -1.25 V it exceeds 1.65 V at two of the nine corners (1.710 V at ss_cold and 1.678 V at fs_cold), and the worst devices are the input stacks of the translators, the PMOS of an up translator from its middle node to its latch node at those two corners. The wiring of the layout (23 to 52 fF on each latch and middle node) shares the coupled charge, so the latch node moves less with the input edge than in the schematic, where the same circuit with 9 um capacitors stayed at 1.58 V in runs of the bench that were not kept. This is listed as pauk:miss:level_shifter_stress.
- While charge_pump builds VNEG, the output that CON holds at VDD or VSS can swing towards VNEG for a few hundred nanoseconds before the latch resolves.
- A CON transition draws 5.6 to 5.8 pC from VNEG at 1.08 V and up to 8.7 pC at 1.32 V, once the settled current is taken off. On the 40 pF reservoir of the conventional pump this is a droop of about 0.14 to 0.22 V, which the driver bench will show with its recovery.

## Stress attempts

Each attempt changed the coupling capacitors in section [level_shifter] of designs/switch_driver.toml, was drawn and extracted again (DRC, LVS and PEX clean), and ran through the latch bench at 1.32 V with VNEG at -1.25 V at the listed corners (pauk.latch_bench.study, one run each, not kept).

| Down capacitor (um) | Up capacitor (um) | Area (um2) | Worst stress (V) | Where |
|---|---|---|---|---|
| 9 | 9 | 12,568 | 1.882 | ss_cold, down translator NMOS (table run at all corners) |
| 12 | 9 | 14,521 | 1.749 | ss_cold, up translator PMOS |
| 15 | 9 | 15,813 | 1.749 | ss_cold, up translator PMOS |
| 15 | 12 | 17,808 | 1.710 | ss_cold, up translator PMOS (this cell, the table above at all corners) |

Larger capacitors help less each time, because the middle node of each stack and its input PMOS or NMOS take the rest of the swing. The ways left are capacitors on the middle nodes sized apart from those on the latch nodes, and a third device in each input stack.
