# Soft-start detector

The soft start of clock_buffer puts a resistor of about 1.65 kOhm (rppd, 2 by 12.5 um) in series with each last stage until the magnitude of VNEG passes a release level. A pass gate across each resistor (40 um NMOS on RELEASE, 120 um PMOS on SOFT) then closes. The level is set by two rppd dividers and a comparator, so it tracks VDD and moves little over the corners.

| Part | Sizes | Function |
|---|---|---|
| X divider | 2 units VDD to X, 3 units X to VNEG, 84 kOhm units | X = 0.6 VDD + 0.4 VNEG |
| Y divider | 13 units VDD to Y, 8 Y to H, 1 H to VSS, 21 kOhm units | Y = 8/21 VDD engaged (H shorted), 9/22 VDD released |
| hysteresis | NMOS 1/0.13 from H to VSS, gate SOFT | shorts the last Y unit while the limit is engaged |
| comparator | PMOS pair 4/1 (gates X and Y), tail PMOS 0.5/10, NMOS mirror 1/1 | X-side drain O rises when X falls below Y |
| second stage | NMOS 0.5/0.5 with a PMOS 0.5/10 load, then three inverters | S2, R1, SOFT and RELEASE |

RELEASE rises when X falls below Y, that is when |VNEG| passes VDD (p - m)/(1 - p), with p = 3/5 and m = 8/21, or 0.548 VDD. Released, Y moves up to 9/22 VDD, and the limit engages again below 0.477 VDD. Both levels come from resistor ratios only, so the rppd corner and temperature cancel. X stays between 0.6 VDD and about 0.1 V, so the comparator's inputs never go below ground and no device of the detector sees VNEG.

## Levels at every corner

`python3 studies/softstart_detector/run.py --workers 3` ramps VNEG from 0 V to -VDD in 20 us and back with CLK held low, on build/spice/clock_buffer.spice of commit 39a275c, and writes levels.csv. The tables give the magnitude of VNEG at each crossing of RELEASE through VDD/2.

| Supply | Release (V) | Engage (V) | Release spread (mV) | Hysteresis (V) | By the ratios alone (V) |
|---|---|---|---|---|---|
| 1.08 V | 0.597 to 0.602 | 0.520 to 0.524 | 5.4 | 0.077 to 0.079 | 0.591 and 0.515 |
| 1.32 V | 0.729 to 0.734 | 0.634 to 0.638 | 5.3 | 0.094 to 0.096 | 0.723 and 0.630 |

The simulated levels sit 1.0 to 1.3 % above the ratios alone, which is the comparator's offset and the rppd head resistance. The spread over the nine corners is 5.4 mV, against the 250 mV of a detector set by one MOS threshold (PAUK switch driver architecture, section Pump core). tests/test_softstart_detector.py holds every row of levels.csv within 3 % of the ratios, so a wrong divider count or a swapped string fails it.

The dividers draw 5.3 to 11.0 uA from VDD with VNEG at 0 V (ff_hot, 1.32 V is the highest), and the X divider carries 2.4 to 3.6 uA into VNEG while the pump is idle. The driver bench's leakage load takes that current back to VSS within a millivolt of ground. With no load at all on VNEG, the current would lift VNEG until the junctions of the isolated p-well conduct. This is listed as pauk:miss:detector_idle_injection.

## The window

The release level must lie below what the pump reaches with the limit engaged, at every corner, and the engage level must lie above the lowest |VNEG| from which a full-strength restart keeps the junctions within 0.5 V. The start-up budget of doc/design_review.rst names the window.

- The release level is below the pump's reach with the limit engaged, because the driver bench releases at all 18 conditions (studies/pump_bench). A direct measurement of that reach, with the limit held engaged for 5 us, did not converge at one to four of the 18 conditions in each of six tries, so no reach figure is given (pauk:miss:weak_reach_measurement).
- `python3 studies/softstart_detector/bounds.py --workers 6` ties the comparator's X input to VSS on a copy of the netlist, which holds the limit released, and starts the pump at full strength from VNEG levels between -0.50 and -0.65 V, with one node left 0.4 V below VNEG as a clock stop leaves it. strong_restart.csv holds the 48 runs at ss_cold, ss_hot, ff_cold and sf_cold.

| Supply | Restart from | Largest junction forward bias | Engage level |
|---|---|---|---|
| 1.08 V | -0.50 V | 0.401 V | 0.520 to 0.524 V |
| 1.08 V | -0.52 V | 0.387 V | |
| 1.32 V | -0.60 V | 0.505 V | 0.634 to 0.638 V |
| 1.32 V | -0.635 V | 0.481 V | |
| 1.32 V | -0.65 V | 0.471 V | |

A full-strength restart is safe from about -0.61 V at 1.32 V, and the limit engages again from 0.634 V, so a clock that stops only until VNEG decays to the engage level restarts within 0.5 V. The margin is small at 1.32 V (0.481 V from the engage level), and a restart from just above it, with the limit still released, is covered by the same runs.
