# Charge-pump model

pump_core is one negative cross-coupled stage. Each phase has a flying capacitor C from a buffer output (A or B) to a pump node (N1 or N2), MP1 and MP2 (PMOS, width W) reset the pump nodes to GND, and MN1 and MN2 (isolated NMOS, width W/2) connect them to VNEG. The analytic model in `pauk/model.py` gives VNEG and the VDD current of the pump with its clock buffer as functions of C, W, Iout, f, VDD, alpha and beta. It follows section 3.6 of the dissertation "A CMOS Radio-Frequency Front-End for Multi-Standard Wireless Communications" (equations 5 to 13), rewritten for one stage with its input at GND. Six constants are fitted per condition to ngspice sweeps by `pauk/fit.py`. The feasible map and the optimiser's screening use the fitted model, as planned in "PAUK switch driver architecture", section Studies.

## Equations as coded

With C_T = C + αC + C'W:

    |VNEG| = [C VDD - (k' + k'' Iout) C VDD exp(-W / (2 R' C_T f)) - Iout / (2 f)] / C_T

    I_VDD = Iout + 2 β C VDD f + 2 (αC + C'W) (C / C_T) VDD f + C_buf VDD f + I_leak

`vneg()` returns VNEG as a negative number. Beta does not enter VNEG, because the buffer drives the bottom-plate parasitic and it shares no charge with the pump node.

| Term | As coded | Dissertation | Equation |
|---|---|---|---|
| top-plate parasitic | αC + C'W | C_PT | 7 |
| stage gain | VDD C / C_T | V_GAIN, without V_T | 4 |
| input | 0 (GND) | V_IN = V_DD, without V_T | 3 |
| load loss | Iout / (2 C_T f) | ΔV_I | 6 |
| RC loss | (k' + k'' Iout) VDD (C / C_T) exp(-W / (2 R' C_T f)) | ΔV_RC, with k = k' + k'' I_OUT and R_ON = R'/W | 8 |
| output | VNEG = -(gain - load loss - RC loss) | V_OUT with N = 1 | 5, 9 |
| load current from VDD | Iout | (N + 1) I_OUT | 10 |
| bottom-plate current | 2 β C VDD f | I_CLK | 11 |
| top-plate current | 2 (αC + C'W) (C / C_T) VDD f | I_ST | 12, 13 |
| buffer current | C_buf VDD f | none | |
| leakage | I_leak | none | |

## Derivation for one negative stage

Output voltage:

- While A is high, MP1 holds N1 at GND, so C1 holds VDD with its top plate at 0 V. When A falls by VDD, the charge is shared with C_PT and N1 falls by V_GAIN = VDD C / C_T. The switches are driven by the opposite pump node, which swings fully, so there is no threshold drop, as the dissertation notes for this topology.
- The input of the stage is GND, so V_IN = 0 in equation 5, and the stage moves the output below the input. With N = 1 equation 5 becomes VNEG = -(V_GAIN - ΔV_I - ΔV_RC).
- Each branch delivers Iout / (2f) from VNEG in its half period, taken from C_T, which gives ΔV_I = Iout / (2 C_T f) (equation 6).
- N1 settles through R_ON = R'/W on C_T during a half period 1/(2f), so the fraction exp(-W / (2 R' C_T f)) of the swing is lost, scaled by k = k' + k'' Iout (equation 8).
- Multiplying out over C_T gives the coded form. It is equation 9 with N = 1, the leading V_DD (the input) replaced by 0 and the sign reversed.

Supply current:

- While A is low, MN1 passes the charge q = Iout / (2f) from VNEG onto N1, and the bottom plate passes the same charge to GND through the buffer's NMOS, with no VDD current. When A rises, MP1 returns q from N1 to GND and the buffer's PMOS draws q from VDD to lift the bottom plate. The two branches draw 2q per period, so the load costs Iout from VDD.
- The dissertation's (N + 1) I_OUT holds for a positive pump whose input is VDD, because the input switch draws one more I_OUT from VDD. Our input is GND, so that share comes from GND and the term is N Iout = Iout.
- Each period the buffer charges βC to VDD once in each phase, which gives I_CLK. The rising bottom plate also recharges C_PT through C by the swing V_GAIN of the pump node, which gives I_ST with ΔV_n = V_GAIN, as in equation 12.
- The supply benches measure the whole VDD current, so the buffer's own switching and crossover current is added as C_buf VDD f. It is fitted per condition, since crossover charge depends on the corner and supply.
- Current that does not scale with f (the leakage of the buffer and the switches) is added as I_leak. Without it the f sweep at ff_hot, 125 C leaves 2 uA that C_buf cannot take.

## Units and constants

Every function takes and returns SI units (F, m, A, Hz, V). The sweep CSV and the error table keep the runner's units (pF, um, uA, MHz).

| Constant | Code | Unit | Meaning |
|---|---|---|---|
| k' | k1 | 1 | RC loss factor at no load |
| k'' | k2 | 1/A | rise of the RC loss factor with Iout |
| R' | r_unit | ohm m | switch on-resistance times width (1 kOhm um = 1e-3 ohm m) |
| C' | c_unit | F/m | switch capacitance on a pump node per unit W (1 fF/um = 1e-9 F/m) |
| C_buf | c_buffer | F | switched capacitance of the buffer itself, crossover included |
| I_leak | i_leak | A | supply current that does not scale with f |

R' and C' lump MP and MN at the fixed ratio of W to W/2, so a sweep that changes wn_um against w_um is not described by them. Alpha and beta are the explicit capacitors of the sweep benches, from N1 or N2 and from A or B to ground, as a ratio to C.

Any input that has no physical meaning (C, W, f or VDD not above 0, Iout, alpha or beta below 0, NaN or infinity) raises ValueError naming the input. The functions take numpy arrays, so a grid of C against W is one call.

## Domain

The constants are only known where the sweeps put them, so the model states its domain. A point is inside when every input lies in its fitted range, its load loss Iout / (2 C f) lies within the fitted 0.278 V, and the pump is not overloaded.

| Input | Fitted range | Set by |
|---|---|---|
| C as simulated | 1.80133 to 18.0026 pF at low MIM (ss_cold, ff_cold) | C sweep, 2 to 20 pF drawn |
| | 2.00018 to 19.9988 pF at typical MIM (tt) | |
| | 2.19904 to 21.995 pF at high MIM (ss_hot, ff_hot) | |
| W | 2 to 200 um | W sweep |
| Iout | 5 to 80 uA | Iout sweeps |
| f | 5 to 40 MHz | f sweep |
| alpha | 0 to 0.2 | alpha sweep |
| beta | 0 to 0.4 | beta sweep |
| VDD | 1.08, 1.20 and 1.32 V, each condition at its own supply | the six conditions |

Each range is the least and greatest value of its column over the 216 rows of studies/model/sweeps.csv, the data behind fit.json, and tests/test_model.py reads them back from that file. The CSV keeps six significant digits, so a bound is met within 1e-5 of its value. Across the six conditions C spans 1.80133 to 21.995 pF and VDD 1.08 to 1.32 V.

### Overload

The gain and the load loss share the denominator C_T, and the numerator of |VNEG| is C VDD - RC loss - Iout / (2f). C VDD is the charge that a flying capacitor hands over in one half period, and Iout / (2f) is the charge that the load takes in the same time. When Iout / (2 C f) exceeds VDD the numerator is negative even with no RC loss, so the model gives a positive VNEG that no constant of the fit can correct, and the pump no longer pumps. At the two overloaded points of the joint-variation study ngspice settles VNEG at +1.76 V and +1.80 V, and the model's equations are 91 % off. `vneg()` and `supply()` therefore raise `DomainError`, a ValueError subclass, for such a point. The message names the figure, the value of Iout / (2 C f) and the inputs c, iout, f and vdd, and for an array it names the first overloaded element and the count. One overloaded element refuses the whole call, so a grid that can reach the bound must mask it first with `overloaded(c, iout, f, vdd)`, as the feasible map does.

The overload bound is the loosest that the load term allows. With RC loss or a top-plate parasitic the model's VNEG reaches 0 V at a lower load, and the sweeps only reach Iout / (2 C f) = 0.278 V (the C sweep's 1.80 pF at low MIM, 20 uA, 20 MHz, LOAD_LOSS_MAXIMUM in pauk/model.py). Between that and VDD the joint-variation study (studies/model/README.md, section Joint variation) finds the model up to 104 % off on VNEG and 21 % on supply, and the simulated pump collapsing to a positive VNEG at 1.035 V of load loss at 1.08 V, against 8.2 % and 10.8 % at most up to 0.278 V. `domain()` therefore flags a load loss above the fitted 0.278 V, while `vneg()` and `supply()` refuse only the overload.

### Domain check

`domain(c, w, iout, f, vdd, alpha, beta, condition=None)` returns the reasons why one point is outside, and an empty list inside. It never raises for a point: NaN, a value that is not one real number, each range, the load loss and the overload each give a reason that starts with the input's name (or "Iout/(2 C f)" or "overloaded"). With a condition name such as ss_cold_1v08, C and VDD are held to that condition's own range, and without one to the span of the six conditions. A condition with no fitted constants raises ValueError. The optimiser calls it with each of its conditions and screens a candidate only when every list is empty.

`vneg()` and `supply()` refuse only the overload. Outside the fitted ranges they still answer, because the feasible map reaches past the ranges and the fit's own tests use other values, so a caller that needs the ranges asks `domain()`. `pauk.fit` stops on a good sweep row that is overloaded, naming its line, and lists a failed one without model values.

## Fit

`python3 -m pauk.fit studies/model/sweeps.csv --out studies/model/` reads the sweeps, fits one set of constants per condition, and writes fit.json and error_table.csv. It prints the constants, every failed row, the worst point and the count of points outside 10 %.

- A row whose status is empty or "ok" is fitted. Any other status is the reason the run failed, and the row is listed in the table as failed, with no simulated values and no pass flag.
- A missing file, a missing column or a bad number in a good row stops the fit with the file, line and column.
- The residuals are (model - simulated) / |simulated| for VNEG and for the supply current of every good row, with equal weight. `scipy.optimize.least_squares` (trf) minimises them.
- Every constant is bounded below by 0 (R' by 1e-9 ohm m). k' is capped at 1 and k'' at 1 / Iout, with Iout the largest load of the condition (at least 1 uA). Without the caps, a condition whose RC term is negligible lets k' grow while R' shrinks.
- The fit starts from k' = 0.1, k'' = 1000 /A, C' = 1 fF/um, C_buf = 1 pF and I_leak = 1 uA, with R' at 0.3, 3 and 30 kOhm um, and keeps the start with the lowest cost, so it is deterministic.
- A condition needs at least three good rows. Its name must be the corner and supply of every row (ss_cold_1v08 for ss_cold at 1.08 V), so a row at a supply that is not its condition's stops the fit.
- A row passes when both relative errors are within 10 %. A point outside stays in the table as a listed miss.

With `--constants fit.json` the command compares a sweep CSV (the short form, for example) against constants already fitted, and writes only error_table.csv.

Note that the constants are only as separable as the sweeps make them. k' and k'' separate only if the Iout sweep is taken at a W where the RC term is visible, R' needs W small enough for the exponential to matter, and C' is weak unless W reaches tens of um. The f sweep (5 to 40 MHz) separates the terms that scale with f (C_buf, C', beta) from the load and I_leak, which do not.

| Column of error_table.csv | Contents |
|---|---|
| line | line of the sweep CSV |
| sweep, condition, corner | as in the sweep CSV |
| vdd, c_pf, w_um, iout_ua, alpha, beta, f_mhz | inputs as written |
| vneg_sim_v, vneg_model_v, vneg_error_pct | simulated and modelled VNEG, relative error in % |
| supply_sim_ua, supply_model_ua, supply_error_pct | the same for the VDD current |
| passed | yes or no at 10 %, empty for a failed row |
| status | ok, or the reason of a failed run |

## Checks

The tests compare the model with hand calculations at VDD 1.08 V, Iout 20 uA, C 10 pF, W 10 um and f 20 MHz.

| Case | Expected |
|---|---|
| k' = k'' = 0, α = β = 0, C' = 0 | VNEG = -(1.08 - 0.05) = -1.030 V |
| as above, α = 0.05 | VNEG = -1.03 / 1.05 = -0.98095 V |
| k' = 0.1, k'' = 500 /A, R' = 0.025 ohm m (exponent 1) | VNEG = -(1.03 - 0.11 x 1.08 / e) = -0.98630 V |
| α = β = 0, C' = 0, C_buf = 0 | I_VDD = 20 uA |
| as above, β = 0.01 | I_VDD = 20 + 4.32 = 24.32 uA |
| as above, α = 0.05 instead | I_VDD = 20 + 20.571 = 40.571 uA |
| as above, C_buf = 2 pF instead | I_VDD = 20 + 43.2 = 63.2 uA |
| as above, C_buf = 0, I_leak = 1.5 uA, at 20 and 40 MHz | I_VDD = 21.5 uA at both |
| k' = k'' = 0, α = β = 0, C' = 0, C 2 pF, f 5 MHz, Iout 21.6 uA | Iout / (2 C f) = 1.08 V, VNEG = 0 V, the overload bound |
| as above, Iout 0.1 % higher | DomainError, Iout / (2 C f) = 1.081 V |

The first case is tight enough to catch a wrong factor on the load term (Iout / (4 C f) gives -1.055 V, Iout / (C f) gives -0.98 V). The load loss agrees with the 0.056 V of the VNEG budget in "PAUK switch driver architecture", section Budgets, which is the same term for 9 pF at the low MIM corner. The fit recovers known constants to 1e-3 from sweeps made by the model itself.

## Reading of the dissertation

- The caption of figure 26 refers to the terms of (4), and the text to the terms of (5). The terms are those of (5).
- Section 3.7 draws the lines of figure 29 from (8) and (12). The complete expressions are (9) and (13), which we use.
- Alpha and beta are described as the ratio between the charging capacitance and the parasitic, but are used as parasitic over C (C_PT = αC + C'W), which we follow.
- Equation 12 takes the unloaded swing V_GAIN. With the loaded swing |VNEG| the top-plate and load terms together are lower by Iout C_PT / C_T, about 1 uA at α = 0.05. We keep the dissertation's form.

The model has no term for A and B skew, the recycling buffer's reversion loop or a MOS reservoir's gate leakage. Their effect shows up as fit error or in the fitted constants.

## Fit results

The constants below come from `python3 -m pauk.fit studies/model/sweeps.csv --out studies/model` on the 216 sweep points of studies/model/sweeps.csv (studies/model/README.md names the run). Every point is within 10 % of its simulated VNEG and supply current, and the worst is the supply at W = 200 um, ff_hot, 1.32 V (126.3 uA simulated, 119.4 uA modelled, -5.45 %).

| Condition | k' | k'' (1/A) | R' (kOhm um) | C' (fF/um) | C_buf (pF) | I_leak (uA) |
|---|---|---|---|---|---|---|
| tt, 1.20 V | 0 | 12,500 | 1.40 | 6.59 | 0.812 | 0 |
| ss_cold, 1.08 V | 0 | 12,500 | 2.13 | 5.35 | 0.770 | 0 |
| ss_hot, 1.08 V | 0 | 12,500 | 1.99 | 6.17 | 0.775 | 0 |
| ss_cold, 1.32 V | 0 | 12,500 | 1.31 | 6.30 | 0.773 | 0 |
| ff_hot, 1.32 V | 0 | 12,500 | 1.14 | 7.42 | 1.070 | 2.1 |
| ff_cold, 1.32 V | 0 | 12,500 | 0.95 | 6.78 | 0.914 | 0 |

k' goes to its lower bound of 0 at every condition (fit.json holds values below 1e-69), and k'' sits at its upper bound of 1/(80 uA), so the RC term is fixed as a whole by the narrow-switch load sweep rather than split cleanly between its two factors. R' orders as the corners should, slowest at ss_cold, 1.08 V and fastest at ff_cold, 1.32 V. C' of 5 to 7 fF/um lumps the drain and gate capacitance of both switches on a pump node, and C_buf is the buffer's own switched capacitance, about 0.8 pF at 1.08 V. Only ff_hot has leakage (2.1 uA).
