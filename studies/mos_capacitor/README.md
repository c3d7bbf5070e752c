# MOS capacitor

mos_capacitor uses sg13_lv_pmos as a capacitor, with the gate on T and the source, drain and n-well on B. In the pump both uses keep the gate below the well. A flying capacitor has its gate on N1 or N2 and its well on A or B, so the gate sits about VDD below its channel in both phases. The reservoir has its gate on VNEG and its well on VSS, so the gate sits |VNEG| below. The figures that matter are therefore the capacitance per um2 of gate at a gate-to-well bias of -1.08 V and -1.32 V, and the gate current at the largest bias, which the pump must carry as load.

## Method

Every run is one ngspice process on the kit's models through pauk.spice (one thread a run, `.options klu`), with the well, source and drain at 0 V and the gate at the bias. Two devices are simulated side by side, the optimiser's unit (w = 70 um, l = 3 um, ng = 7) and a 10 x 10 um device (ng = 1). Both have rfmode = 0, as extracted devices do, so the channel's series resistance is left out (design review, finding S9).

- Capacitance. An AC source of 1 V at 1 MHz rides on the DC bias, and a CCCS copies the gate current into a 1 nF reference capacitor on 1 MOhm. The real part of the reference's voltage is then the device's capacitance over 1 nF, and the gate current's conductance only adds an imaginary part. The bias is stepped from 0 V to -1.32 V by 30 mV, one run a point, at all nine locked corners.
- Second measure. At tt and -1.08 V the unit's gate is stepped by 10 mV in 10 ns, and the charge that flows is integrated over 30 ns, less the gate current of the two end states. This gives C as charge over voltage, independently of the AC method.
- Gate current. A DC sweep of the gate from 0 V to -1.335 V gives the current out of each gate at -1.08 V and -1.32 V, at every corner.
- Hand figure. Cox is eps0 epsroxo / toxo of sg13g2_lv_pmos_psp, read from the kit's sg13g2_moslv_parm.lib (toxo = 1.9704 nm times the corner's sg13g2_lv_pmos_toxo from cornerMOSlv.lib, epsroxo = 3.9).
- Area and edge terms. C = c_area W L + c_edge W is solved on the two devices, whose L differ (3 um and 10 um), at each corner at -1.08 V.

## Results

Capacitance in fF/um2 of drawn gate area, Cox in fF/um2, gate current in nA/um2 of gate.

<!-- table: begin -->
| Corner | T (C) | unit, -1.08 V | unit, -1.32 V | 10 x 10, -1.08 V | 10 x 10, -1.32 V | area term, -1.08 V | edge term, -1.08 V (fF/um) | Cox (hand) | gate current, -1.32 V (nA/um2) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 12.24 | 12.21 | 12.22 | 12.19 | 12.22 | 0.079 | 17.53 | 0.1138 |
| ss_cold | -40 | 12.06 | 12.03 | 12.04 | 12.01 | 12.04 | 0.072 | 16.85 | 0.02732 |
| ss_hot | 125 | 11.71 | 11.74 | 11.70 | 11.73 | 11.69 | 0.068 | 16.85 | 0.05439 |
| ff_cold | -40 | 12.73 | 12.64 | 12.71 | 12.61 | 12.70 | 0.093 | 18.26 | 0.2101 |
| ff_hot | 125 | 12.38 | 12.35 | 12.36 | 12.33 | 12.36 | 0.083 | 18.26 | 0.4912 |
| sf_cold | -40 | 12.56 | 12.48 | 12.54 | 12.46 | 12.53 | 0.087 | 17.88 | 0.1301 |
| sf_hot | 125 | 12.21 | 12.20 | 12.20 | 12.18 | 12.19 | 0.078 | 17.88 | 0.2873 |
| fs_cold | -40 | 12.22 | 12.18 | 12.21 | 12.16 | 12.20 | 0.077 | 17.18 | 0.0468 |
| fs_hot | 125 | 11.88 | 11.89 | 11.86 | 11.88 | 11.86 | 0.071 | 17.18 | 0.09556 |

| Reservoir units | C at -1.32 V, tt (pF) | gate current at ff, 125 C, 1.32 V (nA) |
|---|---|---|
| 1 | 2.6 | 103.2 |
| 2 | 5.1 | 206.3 |
| 4 | 10.3 | 412.6 |
| 9 | 23.1 | 928.4 |
| 16 | 41.0 | 1650.5 |
| 25 | 64.1 | 2578.9 |
| 36 | 92.3 | 3713.7 |

At tt, 27 C the unit gives 12.24 fF/um2 of gate at -1.08 V and 12.21 at -1.32 V, 70 % of the hand Cox of 17.53 fF/um2. The charge of a 10 mV step gives 12.24 fF/um2 at -1.08 V.
Over the nine corners the unit gives 11.71 (ss_hot) to 12.73 fF/um2 (ff_cold) at -1.08 V and 11.74 (ss_hot) to 12.64 fF/um2 (ff_cold) at -1.32 V.
The gate current at -1.32 V is largest at ff_hot, 0.491 nA/um2, and 103.2 nA a unit at ff_hot.
<!-- table: end -->

The C-V curve of the unit at every corner (cv.csv, 30 mV steps) is drawn in cv.png. At tt the unit gives 2.51 fF/um2 at 0 V and 2.41 fF/um2 at its lowest (-0.15 V), where the n-well surface is depleted. The inversion layer forms from about -0.25 V, and C reaches 11.5 fF/um2 at -0.6 V and stays between 12.21 and 12.24 fF/um2 from -0.96 V to -1.32 V. The hot corners invert earlier (ff_hot gives 8.8 fF/um2 at -0.3 V) and the cold slow ones later (ss_cold 2.3 fF/um2 at -0.3 V). The low capacitance near 0 V only matters at start-up, when VNEG and the pump nodes are near 0 V.

## Hand figure

The measured capacitance is 70 % of Cox at tt (12.24 against 17.53 fF/um2), and 68 to 72 % at the other corners. The 10 mV step gives 12.24 fF/um2 as well, so the AC method's figure stands on a second simulation. The difference from Cox has three parts.

- Poly depletion. The p+ gate depletes on its oxide side, since the gate holds the negative charge. Integrating the tt C-V curve from 0 V to -1.08 V gives a gate charge of 9.38 fC/um2, which depletes 0.46 nm of the card's gate doping (npo = 1.27e26 m^-3). That is 225 fF/um2 in series with Cox, or 16.3 fF/um2, about 7 % below Cox.
- Inversion layer. The hole layer's own charge centroid lies below the oxide (the card sets qmc = 1), and its charge rises with the surface potential at a finite rate. Both act as a capacitance in series. What is left to explain, 16.3 against 12.2 fF/um2, is a series term of about 49 fF/um2, which is 2.1 nm of silicon. This is the largest part, about 25 % of Cox.
- Overlap and fringe. These add per um of width and do not scale with area. The card's overlap (lov = 25.3 nm at each end over toxovo = 1.97 nm) would add 0.89 fF/um of width at Cox. The card's CV length correction (dlq = -95.9 nm, against lvaro = +97 nm and lap = 25.3 nm at each end) shortens the channel that the intrinsic charge sees by about as much. The two devices give a net edge term of only 0.07 to 0.09 fF/um, so the area term is 12.22 fF/um2 at tt. For the unit's 3 um fingers the edge term adds 0.2 % to C per um2.

These are hand estimates, made from the card's parameters and the measured curve. Only the total (the AC figure and the charge figure) was simulated.

## Gate current and the reservoir load

The kit's lv cards carry PSP's gate-current parameters (gc2o = 0.548, gc3o = -0.295 for sg13g2_lv_pmos_psp), so ngspice sees the gate current. It grows with temperature and the ff corner's thinner oxide, and is largest at ff, 125 C. At -1.32 V the unit there draws 103 nA, about 40 nA per pF. The table above lists the load of reservoirs of 1 to 36 units at ff, 125 C and -1.32 V. A 16-unit reservoir, the size of today's 40 pF MIM reservoir in capacitance, draws 1.65 uA, and 36 units draw 3.7 uA, against the 20 uA of the specification's load. A MOS flying capacitor carries the same current per unit between its pump node and its buffer output, which the buffer supplies and the pump node passes on to VNEG.

At tt, 27 C and -1.08 V the current is 0.051 nA/um2, ten times less than at ff_hot and -1.32 V. Every figure here is the model's, and no measured silicon backs it.

## Runs

Both runs were made from the code of commit 8ca64a5, on cores 4 and 5 of an 8-core machine shared with other runs:

    .venv/bin/python studies/mos_capacitor/run.py --workers 2    # 415 ngspice runs in 22 s, results.csv and cv.csv
    .venv/bin/python studies/mos_capacitor/run.py --report       # the tables above and cv.png

tests/test_mos_capacitor_study.py runs the charge deck again at tt and -1.08 V and compares it with the AC figure in results.csv and with the hand Cox. It also feeds a 2.5 pF capacitor to the AC deck and checks the 2.5 pF that comes back.
