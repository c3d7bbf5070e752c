# Start-up junction bias of pump_core

In pump_core a rising A lifts N1 through C1, and a falling B pulls N2 down through C2. While VNEG is still near 0 V, N1 can rise above VSS, which forward biases the p+ drain of MP1 against its n-well at VSS, and N2 can fall below VNEG, which forward biases the n+ of MN2 against its isolated p-well. The next half period does the same to MP2 and MN1. This study measures both junctions from VNEG at 0 V with a real inverter buffer on A and B.

## Testbench

The deck is `startup.sp`, a template that `run.py` fills in for each case and runs through `pauk.spice.simulate` in a temporary folder with the kit's `.spiceinit`, so an ngspice error line or a missing measure fails the run. Only the WHEN and TRIG measures of the 0.5 V crossings may come back empty, because a node that never crosses is a result. No waveform is kept.

- The schematic netlist `build/spice/pump_core.spice` is included as written by `.venv/bin/python -m pauk.build build`. No extracted parasitics are present.
- Models are `cornerMOSlv.lib` and `cornerCAP.lib` of ihp-sg13g2 at the corner of each case.
- CLK and its complement come from two ideal pulse sources of opposite phase (20 MHz, 50 % duty, 100 ps edges, first edge at t = 0). Each drives the same two-inverter chain of sg13_lv devices (L = 0.13 um). The first stage is 10/20 um (NMOS/PMOS), and the last stage sets the edge rate.
- VNEG is loaded by an ideal 40 pF reservoir to VSS and 20 uA flowing from VSS into VNEG. The ideal capacitor and sources are acceptable for a study bench.
- VDD is up at t = 0, and VNEG, N1 and N2 start at 0 V (`.ic`). The transient runs 4 us with a 50 ps maximum step on one ngspice thread.
- Every figure is a `.meas` result, taken on unloaded behavioural sources that form each difference. Forward bias of the p+ junction is V(N1) - V(VSS) and V(N2) - V(VSS). Forward bias of the n+ junction is V(VNEG) - V(N1) and V(VNEG) - V(N2).
- The junction currents are the model's own forward junction current (PSP output `ijs`) of MP1, MP2, MN1 and MN2. The parasitic npn of the isolated NMOS (n+, isolated p-well, nBuLay at VDD) is not in the models, so its collector current is not included.
- The settled window is the last 0.5 us (3.5 to 4 us).

## Conditions

| Case | MOS | MIM | Temperature | VDD | Last stage NMOS/PMOS |
| --- | --- | --- | --- | --- | --- |
| ff_cold_fast | mos_ff | cap_bcs (low) | -40 C | 1.32 V | 40/120 um, 8/12 fingers |
| ff_cold_slow | mos_ff | cap_bcs (low) | -40 C | 1.32 V | 7/21 um, 1/3 fingers |
| tt_fast | mos_tt | cap_typ | 27 C | 1.20 V | 40/120 um, 8/12 fingers |
| ff_hot_slow | mos_ff | cap_wcs (high) | 125 C | 1.32 V | 7/21 um, 1/3 fingers |

ff_hot_slow is a fourth case, added because the junction current at a given forward bias rises steeply with temperature, and the cold corner alone understates the current with slow edges.

## Results

All figures below were made by `python3 studies/startup_junctions/run.py`, run from the repository root on the pump_core netlist of commit 66c6428, and are also in `results.csv`. A rerun through `pauk.spice` (the commit that moved the study onto it) reproduced every figure to the last printed digit, with run times of 9.6 to 11.0 s. Times are from t = 0, where the first CLK edge starts.

| Quantity | ff_cold_fast | ff_cold_slow | tt_fast | ff_hot_slow |
| --- | --- | --- | --- | --- |
| Largest V(N1) - V(VSS) | 0.997 V | 0.668 V | 0.928 V | 0.651 V |
| Largest V(N2) - V(VSS) | 0.794 V | 0.528 V | 0.731 V | 0.503 V |
| Time of the p+ peak | 0.137 ns | 0.107 ns | 0.162 ns | 0.116 ns |
| p+ above 0.5 V on the first edge | 0.74 ns | 0.90 ns | 1.11 ns | 1.08 ns |
| Last p+ excursion above 0.5 V | 75 ns | 25 ns | 75 ns | 25 ns |
| Peak p+ junction current | 1.83 mA | 0.17 nA | 1.15 mA | 19.8 uA |
| p+ junction charge, whole run | 95 fC | under 1 aC | 87 fC | 5.5 fC |
| Largest V(VNEG) - V(N1) | 0.757 V | 0.419 V | 0.642 V | 0.406 V |
| Largest V(VNEG) - V(N2) | 0.967 V | 0.495 V | 0.875 V | 0.503 V |
| Time of the n+ peak | 0.167 ns | 0.143 ns | 0.229 ns | 0.148 ns |
| n+ above 0.5 V on the first edge | 0.55 ns | never | 0.67 ns | 0.10 ns |
| Last n+ excursion above 0.5 V | 75 ns | never | 50 ns | 0.14 ns |
| Peak n+ junction current | 0.42 mA | 0.16 pA | 0.19 mA | 0.23 uA |
| n+ junction charge, whole run | 16 fC | under 1 aC | 14 fC | 0.17 fC |
| Largest abs(V(N1) - V(N2)) | 1.973 V | 1.300 V | 1.795 V | 1.302 V |
| Time of the N1 to N2 peak | 0.167 ns | 3100 ns (settled) | 0.229 ns | 600 ns (settled) |
| Settled p+ forward bias | 44 mV | 31 mV | 40 mV | 26 mV |
| Settled n+ forward bias | 52 mV | 30 mV | 45 mV | 25 mV |
| Settled abs(V(N1) - V(N2)) | 1.339 V | 1.300 V | 1.219 V | 1.302 V |
| Final VNEG (mean, 3.5 to 4 us) | -1.251 V | -1.248 V | -1.141 V | -1.259 V |
| Run time, one thread | 15.9 s | 12.2 s | 14.2 s | 13.2 s |

### Edge times

The first edge is the loaded one, because C1 and C2 are clamped by the switches while VNEG charges. Settled edges are much faster, because once VNEG has settled the pump nodes follow A and B and little charge moves at an edge. The buffer then drives only the node parasitics. Skew is measured at VDD/2 between rising A and falling B.

| Edge (10 to 90 %) | ff_cold_fast | ff_cold_slow | tt_fast | ff_hot_slow |
| --- | --- | --- | --- | --- |
| A rise, first edge | 0.280 ns | 1.94 ns | 0.443 ns | 2.92 ns |
| B fall, first edge | 0.292 ns | 1.86 ns | 0.405 ns | 3.01 ns |
| A rise, settled | 25 ps | 34 ps | 36 ps | 38 ps |
| A fall, settled | 21 ps | 29 ps | 31 ps | 34 ps |
| B rise, settled | 25 ps | 34 ps | 36 ps | 38 ps |
| B fall, settled | 21 ps | 29 ps | 33 ps | 34 ps |
| A to B skew, first edge | 19 ps | 258 ps | 32 ps | 368 ps |
| A to B skew, settled | 8 ps | 4 ps | 13 ps | 5 ps |

At the first edge A is clamped by MP1 to VSS and B by MN2 into the empty reservoir. The two chains are identical but their loads are not, which gives the larger first-edge skew with the weak last stage.

The last stages were sized on the first edge at ff_cold. The same fast stage gives 0.40 to 0.44 ns at tt, 1.20 V.

## Hand check

The settled output of a one-stage pump is -(VDD - Iout / (2 C f)). With the nominal 10 pF this is -(1.32 - 20 uA / (2 x 10 pF x 20 MHz)) = -1.27 V. At cap_bcs each flying capacitor is 9.02 pF (four 40.8 um squares at 1.35 fF/um2 plus the sidewall term), which gives -(1.32 - 0.055) = -1.265 V. The simulated ff_cold_fast value is -1.251 V, which is 14 mV (1.1 %) less negative. At tt, with 10.0 pF, the hand value is -(1.20 - 0.050) = -1.150 V against -1.141 V simulated.

The remaining 14 mV is mostly charge sharing with the pump-node parasitics. `python3 studies/startup_junctions/run.py ff_cold_fast --iload 0 --csv /tmp/noload.csv` gives -1.300 V without load. Setting VDD x C / (C + C_node) = 1.300 V puts C_node at about 0.14 pF. The 20 uA load then moves VNEG by 49 mV against 55 mV by hand.

The same C_node bounds the first edge. Unclamped, a rising A would lift N1 by VDD x C / (C + C_node) = 1.30 V. The simulated peak is 1.00 V, because MP1, whose gate N2 is falling at the same time, starts to conduct and takes the last 0.3 V together with the p+ junction.

## Checks of the bench

- The load sign was checked with `python3 studies/startup_junctions/run.py ff_cold_fast --iload=-20u --csv /tmp/reversed.csv`. The reversed load gives -1.349 V, beyond the unloaded -1.300 V, while the 20 uA load of the study gives -1.251 V, so the load pulls VNEG towards 0 V as intended.
- The step was checked with `python3 studies/startup_junctions/run.py ff_cold_fast --step 10p --csv /tmp/step10p.csv` (60 s on one thread). Every voltage moved by 4 mV or less and every peak time by 13 ps or less. The peak junction currents moved by 2 % (p+) and 8 % (n+), and the junction charges by 2 % and 6 %.

## Conclusion

- The MP1 and MP2 p+ junctions are forward biased at start-up. With 0.3 ns edges at ff_cold, 1.32 V, the p+ of MP1 rises 1.00 V above its n-well 0.14 ns after the first CLK edge and carries 1.8 mA of junction current. It stays above 0.5 V for 0.74 ns, and the excursion returns on every rising edge, alternating between MP1 and MP2, up to 75 ns (the fourth edge), while VNEG is still small. At tt, 1.20 V, the peak is 0.93 V and 1.1 mA.
- With 2 ns edges the peak falls to 0.67 V at -40 C and 0.65 V at 125 C, above 0.5 V on the first two edges only (up to 25 ns). The junction current is negligible cold (0.17 nA) but reaches 20 uA at 125 C.
- A weaker last stage does not slow the start of the step. N1 peaks 0.11 ns after the CLK edge in the slow runs, as early as in the fast runs, because until MP1 conducts the buffer only charges the node parasitics through C1. The peak is then set by the current that MP1 must sink from the buffer. Holding the p+ below about 0.5 V therefore needs a soft start that limits the swing or the buffer current, which this bench does not test.
- The isolated NMOS n+ is forward biased as well. With 0.3 ns edges at ff_cold the n+ of MN2 falls 0.97 V below its p-well at the first edge (0.88 V at tt), with 0.42 mA of junction current, and excursions above 0.5 V continue up to 75 ns. The parasitic npn to the nBuLay at VDD is not in the models, and its current would add to this. With 2 ns edges the n+ stays at or below 0.50 V, and the junction current is under 0.3 uA.
- In the settled state both junctions stay below 55 mV of forward bias in every case.
- The N1 to N2 stress reaches 1.97 V at ff_cold with 0.3 ns edges and 1.80 V at tt, above the 1.65 V limit. With 2 ns edges it is 1.30 V, the settled value, and start-up adds nothing.
