# PAUK

PAUK (Primitives And Unit Kit) is a Python library of parameterised SG13G2 layout primitives, and the blocks built from them. Every device comes from the kit's SG13_dev PCells, and every cell writes its own SPICE subcircuit for LVS. The first block is a negative bias generator and antenna-switch driver for RF front ends: a single-stage cross-coupled negative charge pump that makes VNEG of about -VDD, a clock buffer with shared-charge recycling, and a three-state level shifter that drives an antenna-switch channel with +VDD, GND or VNEG. It works from 1.08 to 1.32 V and from -40 to 125 C. Sizes come from one file, designs/switch_driver.toml, which the layout, the netlists and the benches all read, the design frequency of CLK among them. Each capacitor in it is one table with a kind (mim, mos or mos_mim).

This release has the primitives mos, switch_pair, isolated_nmos, cap_array, guard_ring, resistor, matched_pair, current_mirror and mos_capacitor (an lv PMOS capacitor, optionally under a MIM, studies/mos_capacitor), each proved over a grid of its parameters alone and abutted (designs/grid.toml, doc/primitives.md), the cells pump_core, clock_buffer (the conventional buffer with its soft start), clock_buffer_recycling (the shared-charge recycling buffer), reservoir and level_shifter (the three-state level shifter, studies/level_shifter), the schematic compositions charge_pump_conventional and charge_pump (with the recycling buffer), and the layout isolation check. The NSGA-II optimiser of charge_pump's sizes (pauk/optimiser.py, studies/optimiser) runs short forms of the driver bench on the schematic charge_pump, seeded and screened by the fitted pump model (pauk/model.py, studies/model); no run of it is committed yet, and designs/switch_driver.toml holds the plan's starting point. The driver bench (benches/driver.py, with its code in pauk/driver_bench.py) runs its pump phases on charge_pump_conventional through `signoff sim signoff/pump_bench.toml driver` (studies/pump_bench). The buffers bench (deck benches/buffers.sp, code in pauk/buffers_bench.py) runs both buffers on their own copies of pump_core in `signoff run` for the stretch row recycling_saving (studies/buffer_comparison, studies/recycling_time). The latch bench (benches/latch.py, code in pauk/latch_bench.py) holds VNEG at -0.85 V and runs the level shifter's power-ups and CON toggles for the row rails_mismatch. What is not built yet is listed in signoff/pending, which every sign-off run prints.

## Use

    make          # creates the venv, draws every cell, writes the netlists and runs sign-off
    make test     # runs the tests

| Target | Does |
|---|---|
| make gds | draws every cell into build/gds and writes its netlist into build/spice |
| make grid | rewrites signoff/grid.toml, the sign-off cell list of the primitive grid, from designs/grid.toml |
| make images | draws the pictures of doc/primitives.md from build/gds |
| make check-isolation | proves that every NMOS diffusion over nBuLay lies inside a closed NWell-and-nBuLay ring at least 0.62 um wide, that every ring hole holding an NMOS lies wholly over nBuLay, and that no NWell covers part of such a diffusion |
| make signoff | draws the cells, runs `signoff run signoff/switch_driver.toml` and prints signoff/pending |
| make box | draws the cells that the optimiser sizes at both ends of its box, in every capacitor kind, and runs signoff's DRC, LVS and PEX on them (signoff/box.toml) |
| make studies | runs every study, the optimiser among them, outside CI |
| make lock | copies the locked specification from the shared folder while developing |

## Tools

The project needs the SG13G2 kit (ihp-sg13g2 under PDK_ROOT, /opt/pdk by default), Python 3.11, KLayout's Python module, Magic, Netgen, ngspice and the sign-off command `signoff`. `signoff` runs DRC, LVS, extraction and the specification's benches, and judges the faults. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Repository

| Path | Contents |
|---|---|
| pauk/ | PCell access, the cell object and netlist writer, primitives, cells, checks |
| designs/ | sizing file and the primitive grid |
| benches/ | ngspice decks and the driver bench |
| signoff/ | sign-off configuration, the locked limits, the pending list, and the configurations of `signoff sim` runs outside sign-off |
| studies/ | study decks and their short reports |
| tests/ | pytest, faults/ (patches that sign-off plants) |
| doc/ | primitives, design review record, CI budget |
