# PAUK primitives

A primitive is a Python function of its parameters that returns a `Cell` (pauk.cell). The cell holds its layout as a KLayout cell, its ports (pin, layer and box) and its SPICE subcircuit. Every device comes from the kit's SG13_dev PCells through `pcell.device`, and the primitive adds only wiring, taps, wells, nBuLay and implants around it. Parameters are in um. A count may be a Python or numpy integer, and a size any Python or numpy number. A numpy float is read as the shortest decimal that gives it back, so numpy.float32(0.13) is taken as 0.13 um. A bool, a numpy.bool_, a float count (1.0 too), a string or None is refused by name. Each primitive checks its parameters before it draws anything. A value outside its limit raises `ParameterError` with the message `<parameter> = <value> is outside its limit (<limit>)`. `python3 -m pauk.build` draws every cell before it writes any file, so a refusal leaves build/ as it was.

Every cell is drawn into a fresh layout of its own, and `Cell.label` puts pin shapes (datatype 2) and labels (datatype 25) on the ports of the top cell only. A subcell therefore never carries a label that LVS could mistake for a port. Our subcircuits never use `m=`. An array is written as one device line per unit, so the schematic counts the same devices as the layout.

Each cell also states an abutment boundary (`cell.boundary`) and, in `cell.shared`, the pins that abutment joins. A pin marked "substrate" becomes net SUB in an abutted cell. A pin marked "self" keeps its name, and so joins, only when a cell is placed beside its own copy. All other pins stay apart as LEFT_ and RIGHT_ (or BOTTOM_ and TOP_) nets.

## mos

`mos(layout, kind, w, l, fingers, tap=True)` places one `nmos` or `pmos` PCell (models sg13_lv_nmos and sg13_lv_pmos) with `ng = fingers` and wires it for routing on Metal2. A Via1 pad on each drain strip lands on a Metal2 drain bar across the middle of the device. The gates are extended up into a GatPoly bar with Cont, Metal1, Via1 and Metal2. The source strips are extended down on Metal1 to a Metal2 source bar. Below it lies the body tap, an Activ strip with Cont, Metal1, Via1 and Metal2, which has pSD for an NMOS and is plain n+ Activ for a PMOS. A PMOS gets an NWell 0.31 um past its Activ and tap. The gate and source bars are at least 0.50 um long, for the Metal2 minimum area. LVS sees the single line `XM1 D G S B sg13_lv_<kind> w= l= ng=`. With `tap=False` the cell has no body tap and is named with `_notap`. Only unit rows use that form, as a subcell.

| Parameter | Limit | Source | Grid (points 0 to 3) |
|---|---|---|---|
| kind | nmos or pmos | sg13_lv models | nmos, pmos, nmos, pmos |
| w | at least 0.15 um | kit minimum width | 0.15, 0.15, 1.0, 4.0 |
| l | at least 0.13 um, a multiple of 5 nm | kit minimum length, 5 nm grid | 0.13, 0.13, 0.5, 2.0 |
| fingers | a whole number, at least 1 | | 1, 1, 2, 4 |
| w / fingers | at least 0.15 um | kit minimum width | |
| w / fingers below 0.30 um | a multiple of 10 nm | the PCell draws such a finger without contacts (dog bone) | |
| w / fingers from 0.30 um | a multiple of 5 nm | 5 nm grid | |

| Pin | Layer | Is |
|---|---|---|
| D | Metal2 | drain bar over the drain strips |
| G | Metal2 | gate bar above the device |
| S | Metal2 | source bar below the device |
| B | Metal2 | body tap strip below the source bar |

The abutment boundary is the cell's bounding box enlarged by 0.90 um, which is half of NW.b1, so that wells on other nets may abut. An NMOS with its tap shares B as "substrate". A PMOS shares nothing, so two PMOS cells keep their wells on separate nets.

![mos](images/mos_nmos_w1_l0p5_f2.png)

The picture shows grid point 2 (nmos, w = 1.0, l = 0.5, fingers = 2).

## switch_pair and isolated_switch_pair

`switch_pair(layout, kind, w, l, fingers)` places the same `mos` cell twice, 1.60 um apart Activ to Activ, as a cross-coupled pair. M1 runs from N1 to S with its gate on N2, and M2 runs from N2 to S with its gate on N1. N1 joins the drain of M1 to the gate of M2 through a Metal3 wire in the gap between the devices. N2 joins the gate of M1 to the drain of M2 through Via2 pads 0.60 um outside the Activ and a Metal3 bridge over the top. Sources and bodies are joined on Metal2, and a PMOS pair gets an NWell fill between the two wells. LVS sees two instances of the mos subcircuit, each with `w`, `l` and `fingers` as given. The pair has no limits of its own, because `mos` checks every parameter.

`isolated_switch_pair(layout, w, l, fingers, ring_width)` draws an NMOS switch_pair and puts it in an isolated p-well, exactly as isolated_nmos does below. It adds pin VDD and the limits of the ring.

| Parameter | Limit | Source | switch_pair grid (points 0 to 3) | isolated_switch_pair grid (points 0 to 2) |
|---|---|---|---|---|
| kind | nmos or pmos | mos | nmos, pmos, pmos, nmos | no parameter, always nmos |
| w | as mos, for each device | mos | 0.15, 1.0, 20.0, 4.0 | 10.0, 0.15, 4.0 |
| l | as mos | mos | 0.13, 0.5, 0.13, 2.0 | 0.13, 0.5, 2.0 |
| fingers | as mos, for each device | mos | 1, 2, 10, 4 | 5, 1, 4 |
| ring_width | as isolated_nmos | nmosi.d and a contacted tie | | 1.0, 0.78, 1.5 |

| Pin | Layer | Is |
|---|---|---|
| N1 | Metal3 | M1 drain and M2 gate, wire in the gap |
| N2 | Metal3 | M1 gate and M2 drain, bridge over the top |
| S | Metal2 | common source bar |
| B | Metal2 | common body bar |
| VDD | Metal1 | isolated_switch_pair only, bottom side of the tie ring |

The boundary of switch_pair is its bounding box enlarged by 0.90 um (half of NW.b1), as for mos, and it shares B exactly as its mos cell does ("substrate" for NMOS). The isolated pair takes the boundary of isolated_nmos and shares nothing.

![switch_pair](images/switch_pair_pmos_w1_l0p5_f2.png)

The picture shows switch_pair grid point 1 (pmos, w = 1.0, l = 0.5, fingers = 2). isolated_switch_pair has no picture.

## isolated_nmos

`isolated_nmos(layout, w, l, fingers, ring_width)` draws an NMOS `mos` with its tap and puts it in a p-well isolated by nBuLay. An NWell ring of width `ring_width` is placed 0.60 um from the Activ of the device (nmosi.c asks 0.39), and nBuLay covers the whole ring, so it encloses the device Activ by at least the 1.24 um of nmosi.b. The ring is tied to pin VDD through an Activ and Metal1 ring with one row of Cont, set 0.24 um inside the NWell on each side (NW.e). The same `isolate` step serves isolated_switch_pair. LVS sees the subcircuit of the inner cell and one more pin, VDD, which carries no device of its own. `make check-isolation` checks the ring and the nBuLay floor under its hole on every drawn cell. It judges each NMOS diffusion (Activ not under pSD) as drawn, so a diffusion that NWell covers in part, such as a bar across it, fails and is named with its box.

| Parameter | Limit | Source | Grid (points 0 to 2) |
|---|---|---|---|
| w | as mos, kind nmos | mos | 0.15, 1.0, 4.0 |
| l | as mos | mos | 0.13, 0.5, 2.0 |
| fingers | as mos | mos | 1, 2, 4 |
| ring_width | at least 0.78 um | nmosi.d (0.62 um), and a contacted tie of 0.30 um with NW.e (0.24 um) on both sides | 0.78, 1.0, 1.5 |
| isolated p-well area per tap | at least one p+ tap, and at most 50 um2 for each | layout rules, section 6.5 (nmosi), note 4 | |

The p-well area is the device Activ enlarged by 0.60 um, and the taps are counted as Activ under pSD.

| Pin | Layer | Is |
|---|---|---|
| D, G, S | Metal2 | as mos |
| B | Metal2 | body tap of the isolated p-well |
| VDD | Metal1 | bottom side of the tie ring, on the NWell ring and nBuLay |

The boundary is the outer edge of the nBuLay enlarged by 1.60 um, which is half of NBL.c between nBuLay regions on other nets. The cell shares no pin, so the isolated B and VDD of two copies stay apart.

![isolated_nmos](images/isolated_nmos_w1_l0p5_f2_r1.png)

The picture shows grid point 1 (w = 1.0, l = 0.5, fingers = 2, ring_width = 1.0).

## cap_array

`cap_array(layout, unit, rows, columns)` places a `cmim` PCell (model cap_cmim) of `unit` by `unit` as an array of rows by columns at a pitch of unit + 2.00 um. MIM.b asks 0.60 um, and the 2.00 um keeps the TopMetal1 plates 1.64 um apart (TM1.b). One Metal5 plate under the whole array, 0.60 um past it (MIM.c), joins every bottom plate to B. One TopMetal1 plate over the whole array joins every top plate to T. LVS sees rows × columns lines `XCn T B cap_cmim w= l=` in parallel. The cell's `capacitance` attribute gives the typical value from 1.5 fF/um2 and 0.04 fF/um of perimeter.

| Parameter | Limit | Source | Grid (points 0 to 2) |
|---|---|---|---|
| unit | at least 1.64 um | TM1.a on the top plate (MIM.a asks 1.14) | 1.64, 10.0, 40.8 |
| unit | unit × unit at most 5625 um2 | MIM.g | |
| unit | a multiple of 5 nm | 5 nm grid | |
| rows | a whole number, at least 1 | | 1, 2, 3 |
| columns | a whole number, at least 1 | | 1, 3, 2 |

| Pin | Layer | Is |
|---|---|---|
| T | TopMetal1 | top plate of every unit |
| B | Metal5 | bottom plate of every unit |

The boundary is the bounding box enlarged by 0.50 um, which keeps the Metal5 plates of two arrays 1.0 um apart (Mn.f asks 0.6 beside wide metal). The cell shares no pin.

![cap_array](images/cap_array_u10_r2_c3.png)

The picture shows grid point 1 (unit = 10.0, rows = 2, columns = 3).

## guard_ring, guard_ring_pair and ringed

`guard_ring(layout, kind, width, height, ring)` draws a closed tie ring around a clear box of width by height, whose lower-left corner is the origin. It comes from no PCell and holds no device. The ring is an Activ band and a Metal1 band of width `ring`, with a pSD band reaching 0.03 um past both edges (pSD.c1) for a substrate ring, or an NWell band reaching 0.24 um past both edges (NW.e) for an n-well ring. Cont are placed on every side, one centred in each corner square, at Cnt.b spacing. A single row of Via1 lands the bottom side on Metal2. The subcircuit has its one pin (VSS or VDD) and no device line, so signoff's analog LVS refuses the bare ring (see the sign-off section).

`guard_ring_pair` places two equal rings at a pitch of width + ring, so that the right side of the first is the left side of the second. `ringed(layout, inner, kind, ring=0.50, margin=1.0)` draws a guard ring 1.0 um clear of the bounding box of another primitive and connects that primitive's pin B to the ring's pin. An n-well ring also gets an NWell fill over its clear box, which joins the inner well to the ring. The inner cell's devices give LVS something to match on the ring's net, which is why the grid carries ringed cells. `ringed` refuses an inner cell whose body (`cell.body`) is not of the ring's kind, such as an NMOS in an n-well ring or a cap_array, whose B is its bottom plate, in any ring.

| Parameter | Limit | Source | guard_ring grid (points 0 to 3) |
|---|---|---|---|
| kind | substrate (pin VSS) or nwell (pin VDD) | | substrate, nwell, substrate, nwell |
| ring | at least 0.30 um, a multiple of 5 nm, 0.50 um by default | one Cont in its Activ (Cnt.a, Cnt.c) | 0.3, 0.3, 0.5, 1.0 |
| width, height (substrate) | at least 1.00 um, a multiple of 5 nm | chosen, above Act.e | |
| width, height (nwell) | at least 1.10 um, a multiple of 5 nm | NW.b (0.62 um) with NW.e (0.24 um) on both sides, so the NWell hole stays NW.b wide | |
| width | | | 1.0, 1.1, 5.0, 20.0 |
| height | | | 1.0, 1.1, 3.0, 10.0 |

`guard_ring_pair` takes the same limits. `ringed` checks its ring as a guard_ring whose width and height are those of the inner bounding box plus twice the margin.

| Pin | Layer | Is |
|---|---|---|
| VSS or VDD | Metal1 and Metal2 | bottom side of the ring |
| pins of the inner cell except B | as the inner cell | ringed only |

Beside its own copy a guard ring is stepped by width + ring in x and height + ring in y (`cell.self_pitch`), so that the two share one side. Against a neighbour its boundary is the outer edge of its Activ enlarged by the NWell overhang of 0.24 um plus 0.90 um (half of NW.b1) for an n-well ring, or by the pSD overhang of 0.03 um plus 0.31 um (pSD.b) for a substrate ring. VSS is shared as "substrate" and VDD as "self". A ringed cell takes the boundary of its ring and shares no pin.

![guard_ring](images/guard_ring_substrate_w5_h3_r0p5.png)

The picture shows guard_ring grid point 2 (substrate, width = 5.0, height = 3.0, ring = 0.5). guard_ring_pair and ringed have no picture.

## resistor

`resistor(layout, w, l, segments)` places `segments` copies of the `rppd` PCell of width w and length l side by side. The pitch is w + 0.82 um, which is the 0.20 um SalBlock overhang of the PCell on each side plus the 0.42 um needed to keep the SalBlocks Sal.b apart. The segments are joined in series on Metal1, alternately over the top heads and under the bottom heads. A p+ substrate tap (Activ, pSD, Cont and Metal1) is placed left of the first segment, 0.31 um (EXTB.c) plus the 0.03 um pSD enclosure from its EXTBlock. LVS sees one `XRn a b B rppd w= l=` line per segment, in series through the internal nets n1, n2 and so on.

| Parameter | Limit | Source | Grid (points 0 to 2) |
|---|---|---|---|
| w | at least 0.50 um, a multiple of 5 nm | Rppd.a, the PCell's Wmin | 0.5, 1.0, 2.0 |
| l | at least 0.50 um, a multiple of 5 nm | Rppd.e, the PCell's Lmin | 0.5, 4.0, 20.0 |
| segments | a whole number, at least 1 | | 1, 2, 3 |

| Pin | Layer | Is |
|---|---|---|
| PLUS | Metal1 | bottom head of the first segment |
| MINUS | Metal1 | head of the last segment, the top one for an odd count and the bottom one for an even count |
| B | Metal1 | p+ substrate tap |

The boundary is the bounding box enlarged by 0.60 um, so that the EXTBlock and a neighbour's pSD keep EXTB.c apart. B is shared as "substrate".

![resistor](images/resistor_w1_l4_s2.png)

The picture shows grid point 1 (w = 1.0, l = 4.0, segments = 2).

## matched_pair

`matched_pair(layout, kind, w, l, fingers, pattern, dummies)` builds two devices A and B of the same size, each of `fingers` fingers of w / fingers, in one row. Each finger is a single-finger `mos` subcell without a tap, and the order is AB repeated for "interdigitated" or ABBA repeated for "common_centroid". `dummies` extra fingers at each end have drain, gate and source strapped to the tap on Metal2, so LVS drops them as shorted devices and the schematic lists none. Four Metal4 tracks run along the row, DA, GA, GB and DB from the bottom up, so that A and B mirror each other. Every finger carries both Metal3 stubs across all tracks whatever its nets, so that A and B see the same Metal3, and Via3 only at its own tracks. The sources share a Metal2 bar and the whole row shares one tap strip. An NMOS row gets pSD over the tap out to the boundary. A PMOS row gets pSD across the boundary and an NWell over the whole boundary, which reaches past it where the Activ needs 0.31 um of enclosure (NW.c). LVS sees 2 × fingers lines `XMAn DA GA S B` and `XMBn DB GB S B`, each with `w = w / fingers` and `ng=1`.

| Parameter | Limit | Source | Grid (points 0 to 2) |
|---|---|---|---|
| kind | as mos | mos | nmos, pmos, nmos |
| w | as mos, with w / fingers the width of one finger | mos | 0.15, 4.0, 6.0 |
| l | as mos | mos | 0.13, 0.5, 2.0 |
| fingers | as mos | mos | 1, 4, 6 |
| pattern | interdigitated or common_centroid | | interdigitated, common_centroid, interdigitated |
| fingers (common_centroid) | an even number | ABBA order | |
| dummies | a whole number, at least 0 | | 0, 1, 2 |

| Pin | Layer | Is |
|---|---|---|
| DA, DB | Metal4 | drain tracks of A and B |
| GA, GB | Metal4 | gate tracks of A and B |
| S | Metal2 | source bar over the fingers of A and B |
| B | Metal2 | tap strip under the whole row |

The boundary is built layer by layer. The extent of every layer is enlarged by half its space, and the union is rounded outward to 5 nm. Because the implants and the well reach the boundary, copies placed boundary to boundary merge them and keep every other space. B is shared as "substrate" for NMOS and as "self" for PMOS. For a PMOS row this box is the step between copies (`cell.self_pitch`), and the boundary against a neighbour is the union of that box and the NWell, enlarged by 0.90 um (half of NW.b1), so that a well on another net keeps its space.

| Layer | Space (um) | Rule |
|---|---|---|
| Activ | 0.21 | Act.b |
| GatPoly | 0.18 | Gat.b |
| Cont | 0.18 | Cnt.b |
| Metal1 | 0.22 | M1.e |
| Via1 | 0.22 | V1.b |
| Metal2 | 0.24 | Mn.e |
| Via2 | 0.22 | Vn.b |
| Metal3, Metal4 | 0.24 | |
| Via3 | 0.22 | |

![matched_pair](images/matched_pair_pmos_w4_l0p5_f4_abba_d1.png)

The picture shows grid point 1 (pmos, w = 4.0, l = 0.5, fingers = 4, common_centroid, dummies = 1).

## current_mirror

`current_mirror(layout, kind, w, l, fingers, ratio, dummies)` uses the same unit row as matched_pair. A diode-connected reference of `fingers` fingers on pin IN sits in the middle. Each output has ratio × fingers fingers, split about the reference with the first output innermost, and an odd finger goes to the shorter side. A list of ratios gives outputs OUT1, OUT2 and so on, while a single number gives OUT. The Metal4 tracks are IN and then the outputs, from the bottom up. LVS sees `XMRn IN IN S B` for the reference and `XMOn OUT IN S B` (or `XMOk_n OUTk IN S B`) for the outputs, each with `w = w / fingers` and `ng=1`.

| Parameter | Limit | Source | Grid (points 0 to 2) |
|---|---|---|---|
| kind | as mos | mos | nmos, pmos, nmos |
| w | as mos, with w / fingers the width of one finger | mos | 0.15, 2.0, 4.0 |
| l | as mos | mos | 0.13, 0.5, 2.0 |
| fingers | as mos | mos | 1, 2, 4 |
| ratio | a whole number, at least 1, or a non-empty list of them | | 1, 2, 4 |
| dummies | a whole number, at least 0 | | 0, 1, 2 |

| Pin | Layer | Is |
|---|---|---|
| IN | Metal4 | reference drain and every gate |
| OUT or OUT1, OUT2 and so on | Metal4 | output drains |
| S | Metal2 | source bar |
| B | Metal2 | tap strip under the whole row |

The boundary and the shared B are those of matched_pair.

![current_mirror](images/current_mirror_pmos_w2_l0p5_f2_r2_d1.png)

The picture shows grid point 1 (pmos, w = 2.0, l = 0.5, fingers = 2, ratio = 2, dummies = 1).

## mos_capacitor

`mos_capacitor(layout, w, l, fingers, rows, columns, mim=False)` places rows × columns units, each one `pmos` PCell (model sg13_lv_pmos) with `ng = fingers`, and uses them as a capacitor with the gate on T and the source, drain and n-well on B. The units of a row stand 0.21 um apart (Act.b). Below each row lies an n+ tap strip, 0.03 um clear of the PCell's pSD (pSD.d1), and every source and drain strip runs down to it on Metal1. Above each row the gates are carried up to a GatPoly bar with Cont, as in mos. Both the tap strip and the gate bar run the length of the row on Metal1 to Metal4, with a row of cuts on each level, and the rows repeat at the finger width plus 1.425 um for fingers of 0.30 um and wider. One NWell covers every unit and tap. The gate bars end on a T spine at the left edge (Metal2 to TopMetal1, 1.64 um wide for TM1.a), and the tap strips on a B spine at the right edge (Metal2 to Metal5, 1.00 um wide). Metal5 and TopMetal1 wider than 30 um need slits unless a MIM lies under them (Slt.c), so the bare cell has spines and no plates. Its T port is a TopMetal1 pad of 4.0 by 2.0 um at the lower left, where a 2 um strip from below may land, as pump_core's landings do 1 to 3 um in from the left edge. A strip landing beside the bare spine would leave a neck under TM1.a.

With `mim=True` a Metal5 plate on B covers the cell from 1.00 um right of the T spine (Mn.f asks 0.60) to the right edge, and a TopMetal1 plate on T covers the whole cell. The MIM then takes as much of the footprint as the rules allow: `cmim` PCells (model cap_cmim) fill the Metal5 plate less 0.60 um on each side (MIM.c), split into the fewest equal tiles of at most 75 um a side (MIM.g) at 0.60 um spacing (MIM.b). `mim=True` is refused when a tile would be under 1.64 um in x or y, as a cap_array unit would.

LVS sees rows × columns lines `XMk B T B B sg13_lv_pmos w= l= ng=` and, with the MIM, one `XCk T B cap_cmim w= l=` line a tile. The cell's `gate_area` is rows × columns × w × l in um2. Its `capacitance` (pF) is the gate area at 12.24 fF/um2, which the unit w = 70, l = 3, fingers = 7 gives at a gate 1.08 V below its well at tt and 27 C (studies/mos_capacitor), plus the MIM at cap_array's typical densities. It is an estimate at bias: C is 11.7 to 12.7 fF/um2 over the locked corners at 1.08 and 1.32 V, and falls to about 2.5 fF/um2 near 0 V.

| Parameter | Limit | Source | Grid (points 0 to 4) |
|---|---|---|---|
| w | as mos, kind pmos | mos | 0.15, 4.0, 70.0, 70.0, 1.0 |
| l | at least 0.13 um and at most 3.0 um, a multiple of 5 nm | kit minimum, and design review finding S9 (about 220 Ohm of channel in a unit 3 um long) | 0.13, 1.0, 3.0, 3.0, 0.5 |
| fingers | as mos | mos | 1, 2, 7, 7, 1 |
| w / fingers | as mos, 0.15 to 10 um | mos | |
| rows | a whole number, 1 to 16 | 256 units, seven times the largest reservoir the optimiser takes | 1, 2, 1, 1, 3 |
| columns | a whole number, 1 to 16 | as rows | 1, 3, 1, 1, 2 |
| rows × columns × fingers | at most 4000 | the transistors that signoff's Magic extracts in 2 to 3 minutes | 1, 12, 7, 7, 6 |
| mim | True or False, and True only with MIM tiles of at least 1.64 um in x and y | as cap_array | false, true, false, true, false |

| Pin | Layer | Is |
|---|---|---|
| T | TopMetal1 | every gate, the pad at the lower left (bare) or the top plate (mim) |
| B | Metal5 | every source, drain, tap and the n-well, the B spine (bare) or the bottom plate (mim) |

The boundary is the bounding box enlarged by 0.90 um, which is half of NW.b1, so the wells of two copies on other nets may abut. The cell shares no pin, and its body is "nwell".

The optimiser's area objective is built from the footprints below, measured on the cells as drawn at commit 18705af. In an array the MOS unit adds 24.17 by 11.425 um (276.1 um2) and the MIM unit 42.8 by 42.8 um (1831.8 um2), and the spines are drawn once.

| Cell | Footprint (um) | Area (um2) | C (pF) | C per footprint (fF/um2) |
|---|---|---|---|---|
| mos_capacitor_w70_l3_f7_r1_c1 | 27.60 × 11.365 | 313.7 | 2.570 | 8.19 |
| mos_capacitor_w70_l3_f7_r1_c1_mim | 27.60 × 11.365 | 313.7 | 2.935 (one MIM of 23.76 × 10.165 um gives 0.365) | 9.36 |
| cap_array_u40p8_r1_c1 | 42.00 × 42.00 | 1764.0 | 2.503 | 1.42 |

![mos_capacitor](images/mos_capacitor_w1_l0p5_f1_r3_c2.png)

The picture shows grid point 4 (w = 1.0, l = 0.5, fingers = 1, rows = 3, columns = 2, bare), with the T spine and its pad at the left and the B spine at the right.

### Capacitor tables of the sizing file

pump_core's flying capacitors and the reservoir each take one table of designs/switch_driver.toml with a kind, `[pump_core] flying` and `[reservoir] capacitor`. `pauk.capacitor.capacitor` reads such a table and draws the cell. Kind "mim" takes unit, rows and columns and draws a cap_array. Kind "mos" takes w, l, fingers, rows and columns and draws a bare mos_capacitor, and "mos_mim" the same under its MIM. An unknown kind, a missing key or a key that the kind does not take is refused by name (for example `pump_core.flying.unit is not a key of kind mos`), and a limit of the primitive is named with the table's place (`reservoir.capacitor: l = 3.5 is outside its limit (at most 3 um)`). Either cell has T on TopMetal1 and B on Metal5. A flying capacitor puts T on N1 or N2 and B on A or B, and the reservoir puts T on VNEG and B on VSS.

## Grid and abutment cells

The parameter grid is designs/grid.toml. It has one array of points for each primitive, chosen for the extremes, with the kit's minimum among them, and an `[abutment]` table. `python3 -m pauk.grid` (or `make grid`) writes the cell names of the grid into signoff/grid.toml, which signoff/switch_driver.toml includes. `python3 -m pauk.grid --check` fails when that list is out of date. `make gds` draws the block cells (pump_core, clock_buffer, clock_buffer_recycling, reservoir and level_shifter) and every grid cell into build/gds, 67 layouts in all, and writes their netlists and that of the schematic composition charge_pump_conventional into build/spice.

The grid gives 62 cells:

- 35 primitive points, as listed in the tables above.
- 20 self-abutments. `abut` places point 0 of each of the ten primitives beside its own copy in x (`abut_x_<cell>`) and above it in y (`abut_y_<cell>`).
- 4 neighbour pairs, each placed in x boundary to boundary: switch_pair point 2 with cap_array point 1, isolated_nmos point 1 with guard_ring point 2, current_mirror point 2 with matched_pair point 2, and mos_capacitor point 3 with cap_array point 1.
- 3 ringed cells, each with a device on the ring's net: mos point 2 in a substrate ring, mos point 1 (PMOS) in an n-well ring, and resistor point 1 in a substrate ring.

`abut` places the second cell with its boundary against the first, bottoms aligned in x and left edges aligned in y. A guard ring beside its own copy is the exception and is stepped so that the copies share a side. The pins of the abutted cell follow `cell.shared` as described at the top. For example, abut_x_mos_nmos_w0p15_l0p13_f1 has pins LEFT_D, LEFT_G, LEFT_S, SUB, RIGHT_D, RIGHT_G and RIGHT_S.

| Cell | Grid points |
|---|---|
| abut_switch_pair_pmos_w20_l0p13_f10_with_cap_array_u10_r2_c3 | switch_pair 2, cap_array 1 |
| abut_isolated_nmos_w1_l0p5_f2_r1_with_guard_ring_substrate_w5_h3_r0p5 | isolated_nmos 1, guard_ring 2 |
| abut_current_mirror_nmos_w4_l2_f4_r4_d2_with_matched_pair_nmos_w6_l2_f6_ab_d2 | current_mirror 2, matched_pair 2 |
| abut_mos_capacitor_w70_l3_f7_r1_c1_mim_with_cap_array_u10_r2_c3 | mos_capacitor 3, cap_array 1 |
| ringed_substrate_mos_nmos_w1_l0p5_f2 | mos 2 |
| ringed_nwell_mos_pmos_w0p15_l0p13_f1 | mos 1 |
| ringed_substrate_resistor_w1_l4_s2 | resistor 1 |

The pictures are drawn from build/gds by `.venv/bin/python doc/images/render.py build/gds` (`make images`) after `make gds`.

## Sign-off of the grid

DRC, LVS and extraction were run over pump_core and the grid (55 cells, before clock_buffer and reservoir were added), from a build/gds freshly drawn by `make gds`, with this command:

    cd /work/main && signoff run signoff/switch_driver.toml --only drc,lvs,pex 2>&1 | grep -v "^        note"

| Check | Items passed | Result |
|---|---|---|
| DRC | 55 of 55 | PASS |
| LVS | 49 of 55 | OPEN |
| PEX | 55 of 55 | PASS |

The run ended with `SIGNOFF PARTIAL switch_driver (not signed off): 2 passed; open: lvs; not run: lock, lef, spec, rebuilt, goals, faults`, as every run with `--only` does. LVS listed six failures, each with the reason "the schematic holds no device":

- abut_x_guard_ring_substrate_w1_h1_r0p3
- abut_y_guard_ring_substrate_w1_h1_r0p3
- guard_ring_nwell_w1p1_h1p1_r0p3
- guard_ring_nwell_w20_h10_r1
- guard_ring_substrate_w1_h1_r0p3
- guard_ring_substrate_w5_h3_r0p5

These are the bare guard-ring cells, the four grid points and the two self-abutments of point 0. Their subcircuits hold no device, and signoff's analog LVS refuses such a schematic. The failures are covered by the `tool:` row `switch_driver:lvs:*guard_ring*` in signoff/pending, so they are open rather than failed. The three ringed_* cells stand in for them, because they put a MOS or resistor body on the ring's net, and all three passed LVS. The neighbour pair with guard_ring point 2 also passed, because it holds the NMOS of isolated_nmos point 1. DRC and extraction passed on the bare rings as well.

### mos_capacitor and the capacitor kinds

The grid with mos_capacitor was signed off for DRC and LVS at commit 18705af, from a build/gds freshly drawn by `make gds` (67 layouts), with `taskset -c 4,5 signoff run signoff/switch_driver.toml --only drc,lvs`. DRC passed on 67 of 67 cells and LVS on 61 of 67, and the six LVS failures are the bare guard rings above. All eight new cells passed both checks: the five grid points, the two self-abutments of point 0 and the stacked unit beside cap_array point 1. Extraction was not run for them.

The run took 22.0 s on 2 cores of a shared 8-core machine, against 20.1 s for the 59 cells before the primitive. A scratch configuration of six capacitor cells and three abutments alone took 11 s of DRC and 6 s of LVS.

pump_core and reservoir were signed off for DRC and LVS with each kind at commit 418976b, at one unit and at a large array. Each variant is a copy of designs/switch_driver.toml with the two tables replaced, drawn by `python3 -m pauk.build build/kinds/<variant> --sizes build/kinds/<variant>/sizes.toml`, and a scratch configuration that includes signoff/switch_driver.limits.toml and lists pump_core and reservoir from that folder, run as `taskset -c 4,5 signoff run build/kinds/kinds_<variant>.toml --only drc,lvs`. Neither the sizing files nor the configurations are kept.

| Variant | pump_core flying | reservoir capacitor | DRC | LVS |
|---|---|---|---|---|
| mim_small | mim, unit 40.8, 1 × 1 | mim, unit 40.8, 1 × 1 | 2 of 2 | 2 of 2 |
| mim_large | mim, unit 40.8, 3 × 4 | mim, unit 40.8, 6 × 6 | 2 of 2 | 2 of 2 |
| mos_small | mos, w 70, l 3, fingers 7, 1 × 1 | mos, the same unit, 1 × 1 | 2 of 2 | 2 of 2 |
| mos_large | mos, the same unit, 3 × 4 | mos, the same unit, 6 × 6 | 2 of 2 | 2 of 2 |
| mos_mim_small | mos_mim, the same unit, 1 × 1 | mos_mim, the same unit, 1 × 1 | 2 of 2 | 2 of 2 |
| mos_mim_large | mos_mim, the same unit, 3 × 4 | mos_mim, the same unit, 6 × 6 | 2 of 2 | 2 of 2 |

With the design's own tables (both mim) pump_core and reservoir are drawn as before: their layouts have the same cells, instances and shapes as at commit 3afcd46, and their netlists are the same to the byte.
