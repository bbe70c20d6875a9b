# KOBOLD-TANK layout

Each block of the core is drawn by its own Magic Tcl script in `layout/`. This page gives each drawn block's size, its ports and the checks that were run on it outside the sign-off. Coordinates are in µm about each block's own origin.

## kt_pair

kt_pair is 95.26 µm wide and 51.10 µm tall, from (−47.63, −16.60) to (47.63, 34.50) µm about the centre of the pair array. The tap implant of the keeper's ring reaches 0.125 µm below the bottom edge.

M1 and M2 share one diffusion of 124 gates of 5 µm. Each device has 30 two-finger units, in ABBA order, and two dummy gates at each end have their gate, source and drain on CS. A p-tap ring on VSS surrounds the array, and the keeper MK sits in its own ring below it. Four bands on metal2 and metal3 run over the active area and collect the stripes (CS, TP, TN and CS from the top), so TP and TN each lie between the other drain and a band of CS. TP and TN rise on metal4 over the left and right halves of the array straight into the top plates of C1B and C1A and on to the top edge. CS leaves on a metal4 plate to two straps at the bottom edge. Each gate has a metal2 track on one row of gate contacts and a metal1 track beyond the other, and the rows swap between G1 and G2. G1 is gathered at the right end and G2 at the left end, where a hub on metal2 and metal3 joins the bottom plate of C1, the top plate of C2 and R_g. Apart from the array, whose ABBA order is symmetric in itself, the left half is the mirror image of the right half with the sides exchanged.

| Port | Layer | Place (µm) |
|---|---|---|
| TP | metal4 | top edge, x from −26 to −2 |
| TN | metal4 | top edge, x from 2 to 26 |
| CS | metal4 and metal3 | bottom edge, x from −14 to −4 and from 4 to 14 |
| CT | metal3 and metal2 | bottom edge, x from −1.2 to 1.2 |
| ENB | metal2 | bottom edge, x from −1.95 to −1.45 |
| VG | metal2 | line at y from −6.8 to −6.2 across the block, labelled at the left edge |
| VSS | metal1 | guard ring of the pair, labelled at its lower left corner |

The checks below were run on kt_pair outside the sign-off, because no configuration lists the block yet. LVS used `signoff extract` on a scratch configuration whose schematic is the kt_pair netlist without CP1A and CP1B. Those two capacitors are wire-load estimates of C1's bottom plate, and the extracted layout takes their place.

| Check | Result |
|---|---|
| Magic DRC, full rules (`drc(full)`) | 0 errors |
| KLayout DRC, the kit's deck with front end, back end and off-grid rules, one thread | 0 errors |
| LVS against the schematic | match (nine devices, nine nets) |
| Density rules | not run, they apply to a finished tile |

The extracted wiring capacitance shows how closely the two sides match.

| Between | Side A (fF) | Side B (fF) |
|---|---|---|
| drain and CS (TP, TN) | 75.8 | 75.9 |
| gate and the opposite drain (G1 to TN, G2 to TP) | 68.1 | 67.7 |
| gate and its own drain (G1 to TP, G2 to TN) | 6.1 | 5.8 |
| gate and CS | 12.7 | 13.0 |
| gate and VSS | 47.4 | 45.8 |

## kt_band

kt_band is 49.00 µm wide and 70.20 µm tall, from (−24.50, −59.90) to (24.50, 10.30) µm about the centre of the switch.

The switch MS lies on its side in the middle of the top row, between CBA on the left and CBB on the right, so its source and drain stripes run across the vertical axis. The six SA stripes take their vias over the left half of the device and the seven SB stripes over the right half, and each half is gathered by a band on metal2 and metal3 that runs straight into the bottom plate of its own C_b. TP and TN rise on metal4 from the top plates to the top edge. MPA and MPB sit below the switch in its guard ring, with their drains on the bands. The gate is contacted on both sides of the switch, and the two rails meet below it, where a via stack takes BG up to metal4 and down onto the top plate of CG. ROA and ROB hang below CBA and CBB, with the SA and SB ends at the top and the CT ends on a metal3 line below CG. RD2 lies under that line and RD1 to its right, and a metal2 line joins both to BG. An outer p-tap ring on VSS surrounds the block, and the bottom plate of CG is tied to the guard ring of the switch.

Apart from the switch, whose odd number of stripes puts SB on both outer stripes, the left half of the tank wiring is the mirror image of the right half with SA and SB exchanged. The gate network (CG, RD1, RD2) and the CT and BAND exits are not mirrored, because they carry no RF current.

Magic extracts a snake resistor of a few segments a few microns shorter than its segments add up to, so ROA and ROB are drawn as nine segments of 22.57 µm and extract at 200.01 µm. RD2 has 35 segments of 20 µm and extracts at 700.26 µm.

| Port | Layer | Place (µm) |
|---|---|---|
| TP | metal4 | top edge, x from −22.2 to −7.7 |
| TN | metal4 | top edge, x from 7.7 to 22.2 |
| BAND | metal2 | bottom edge, x from 15.65 to 16.35 |
| CT | metal3 | bottom edge, x from −0.6 to 0.6 |
| VSS | metal1 | outer ring, labelled at its lower left corner |

The checks below were run on kt_band outside the sign-off, in the same way as for kt_pair. LVS used `signoff extract` on a scratch configuration whose schematic is the kt_band netlist without CPA and CPB, the estimates of the bottom plates that the extracted layout replaces. Three altered copies of that schematic (ROA at 210 µm, the gate of MPB on BAND, CBA 0.2 µm shorter) each failed the comparison.

| Check | Result |
|---|---|
| Magic DRC, full rules (`drc(full)`) | 0 errors |
| KLayout DRC, the kit's deck with front end, back end and off-grid rules, one thread | 0 errors |
| LVS against the schematic | match (ten devices, eight nets) |
| Density rules | not run, they apply to a finished tile |

The extracted wiring capacitance of the two halves is given below. Magic also puts 22.9 fF between the plates of each C_b, because it counts the overlap of metal4 on metal3 inside the MIM. A lone cap_mim_m3_1 of 15.6 by 15.6 µm extracts with 22.2 fF of the same kind, so every MIM of the core will gain roughly 4 to 5 % of its value in the extracted netlist.

| Between | Side A (fF) | Side B (fF) |
|---|---|---|
| tank node and its bottom plate (TP to SA, TN to SB) | 22.9 | 22.9 |
| bottom plate and VSS | 10.3 | 11.0 |
| bottom plate and BG | 2.1 | 2.4 |
| tank node and VSS | 2.2 | 2.3 |
| SA and SB | 12.7 | |

The figures of this section come from the first drawing, with 47 gates a row, and were not taken again for 37. The differential admittance between TP and TN was compared at 2.44 GHz and tt, with CT at 0.8 V, in a scratch .ac deck that is not kept in the project. The schematic includes CPA and CPB (20 fF each).

| BAND | Netlist | Capacitance (fF) | Q |
|---|---|---|---|
| high (switch on) | schematic | 247.1 | 18.0 |
| high (switch on) | extracted | 259.8 | 20.4 |
| low (switch off) | schematic | 27.0 | 142 |
| low (switch off) | extracted | 35.6 | 266 |

The band step grows from 220.1 fF to 224.2 fF in the extracted netlist.

## kt_varactor

kt_varactor is 127.0 µm wide and 202.0 µm tall, from (−63.5, −124.0) to (63.5, 78.0) µm about the centre of the varactor arrays. The tap implant of its ring reaches 0.125 µm beyond every edge.

CCA and CCB sit side by side at the top, and TP and TN rise from their top plates to the top edge. Below them, each side has its varactors in four rows of 82 gates of 5 µm, and both sides share one n-well on VTUNE with an n-tap ring and a centre tap. Side A on the left is the mirror image of side B on the right. CR fills the lower part of the block. The generator contacts alternate gates at alternate ends, so the script adds the missing poly contact one pad row further out, and every gate finger is contacted at both ends. Neighbouring rows share these gate bars, which are strapped in local interconnect and metal1 to metal3. The bars of each side are joined at both ends of the rows and widen at the top into the bottom plate of Cc. Every source and drain stripe has a via to a metal2 band over its row, and the bands of both sides meet on a metal2 spine on the axis, which takes VTUNE under CR to the bottom edge. R_b sits beside each array, between a metal3 arm of the gate net and a metal4 strap into the top plate of CR. A p-tap ring on VSS surrounds the block, and the bottom plate of CR is tied to it at the bottom edge.

| Port | Layer | Place (µm) |
|---|---|---|
| TP | metal4 | top edge, x from −56 to −6 |
| TN | metal4 | top edge, x from 6 to 56 |
| VTUNE | metal2 | bottom edge, x from −2 to 2 |
| VREF | metal4 | bottom edge, x from −10 to −4 |
| VSS | metal1 | ring around the block, labelled at its lower left corner |

These checks were run outside the sign-off in the same way as for kt_pair. The LVS schematic is the kt_varactor netlist without CPA and CPB, the wire-load estimates of the bottom plates of Cc.

| Check | Result |
|---|---|
| Magic DRC, full rules (`drc(full)`) | 0 errors |
| KLayout DRC, the kit's deck with front end, back end and off-grid rules, one thread | 0 errors |
| LVS against the schematic | match (seven devices after parallel merging, seven nets) |
| Density rules | not run, they apply to a finished tile |

The extracted capacitance of the two sides is equal. The gate net sees less capacitance to VSS than CPA and CPB estimate (280 fF), and most of its wiring capacitance goes to VTUNE. Magic also reports capacitance between the two plates of each Cc, from metal4 over metal3, which the extracted netlist adds to Cc.

| Between | Side A (fF) | Side B (fF) |
|---|---|---|
| gate net and VTUNE (GA, GB) | 197.3 | 197.3 |
| gate net and VSS | 62.1 | 62.1 |
| plates of Cc (TP to GA, TN to GB) | 302.9 | 302.9 |

## kt_fixed

kt_fixed is 138.0 µm wide and 71.6 µm tall, from (−69.0, −9.0) to (69.0, 62.6) µm about a point on the axis level with the gate bars between the two rows of each array. The tap implant of its ring reaches 0.125 µm beyond every edge.

CXA and CXB fill the upper part of the block, and TP and TN rise from their top plates to the top edge. Under each CX its MOS capacitor is drawn as two rows of 37 gates of 5 µm at L = 0.5 µm (470 µm of gate in the first drawing, 370 µm since the bands were re-centred for the extracted tank) (MFA0 and MFA1, MFB0 and MFB1), and the generator contacts every gate at both ends. The gate pads are joined by bars on metal1, metal2 and metal3, one below, one between and one above the rows, and a metal3 sheet over both rows joins the bars and runs straight up into the bottom plate of CX. Every source and drain stripe has a via to a metal2 band on VSS over its row. The bands run across the whole block and end on the ring at both sides, and over the axis they widen into a plate that reaches down to the ring and up over MBF, because the tank current of one side returns through the other side's array. Side A on the left is the mirror image of side B on the right.

The divider lies on the axis between the two arrays. RGA and RGB lie on their sides between the VSS bands, their BF ends are joined on metal1, and their other ends rise to the gate sheets on metal3. MBF sits above them, with its gate pads joined in a ring of metal1 on BF, and a p-tap strip on each side of it keeps its diffusion within 15 µm of a tap. RT and RB hang above MBF as snakes with both heads at the bottom, where they meet on BF. The VSS end of RB drops to the plate on metal2, and the VDD end of RT goes down to the bottom edge on metal3. A p-tap ring on VSS surrounds the block.

RT is drawn as four segments of 24.69 µm and extracts at 94.99 µm. RB is drawn as eight segments of 42.4 µm and extracts at 335.95 µm.

| Port | Layer | Place (µm) |
|---|---|---|
| TP | metal4 | top edge, x from −65 to −15 |
| TN | metal4 | top edge, x from 15 to 65 |
| VDD | metal3 | bottom edge, x from −4.595 to −3.895 |
| VSS | metal1 | ring around the block, labelled at its lower left corner |

These checks were run outside the sign-off in the same way as for kt_pair. The LVS schematic is the kt_fixed netlist without CPXA and CPXB, the estimates of the bottom plates of CX. Three altered copies of that schematic (RB at 320 µm, the gate of MFB on GFA, CXA 0.9 µm narrower) each failed the comparison. Magic warns that each of the 192 gates misses a terminal, because its source and drain are one net, and it joins both to VSS as the schematic does.

| Check | Result |
|---|---|
| Magic DRC, full rules (`drc(full)`) | 0 errors |
| KLayout DRC, the kit's deck with front end, back end and off-grid rules, one thread | 0 errors |
| LVS against the schematic | match (nine devices after parallel merging, seven nets) |
| Density rules | not run, they apply to a finished tile |

The extracted capacitance of the two sides is equal. The gate net sees 176.6 fF to VSS, less than the 279.8 fF of CPXA and CPXB. Magic also puts 244.6 fF between the plates of each CX, from metal4 over metal3, which the extracted netlist adds to CX.

| Between | Side A (fF) | Side B (fF) |
|---|---|---|
| plates of CX (TP to GFA, TN to GFB) | 244.6 | 244.6 |
| gate net and VSS (GFA, GFB) | 176.6 | 176.6 |
| tank node and VSS | 5.9 | 5.9 |
| gate net and BF | 0.06 | 0.06 |

The figures of this section come from the first drawing, with 47 gates a row, and were not taken again for 37. The differential admittance between TP and TN was compared at 2.44 GHz and tt, with VDD at 1.8 V and the tank nodes at 0.9 V, in a scratch .ac deck that is not kept in the project. Magic extracts capacitance only, so the Q of the extracted netlist leaves out the resistance of the wiring.

| Netlist | Capacitance (fF) | Q |
|---|---|---|
| schematic, with CPXA and CPXB | 803.5 | 108 |
| extracted | 788.6 | 119 |

## kt_tail

kt_tail is 298.65 µm wide and 453.50 µm tall, from (−149.325, −218.5) to (149.325, 235.0) µm about the centre of the mirror array. The tap implant of its ring reaches 0.125 µm beyond every edge.

The long-channel mirror is an array of 297 identical units of 38 µm (four fingers of 9.5 µm, L = 7.5 µm), 9 columns by 33 rows at a pitch of 33.0 by 11.4 µm, all in the same orientation. The inner 7 by 31 units carry MR (5 units), MN2 (10), MT (160) and MTS (40) after a map in the script that is symmetric about both axes, so every device has its centroid at the origin. MR sits at the centre, MN2 around it, and MTS is spread over the whole array. Two spare units at the ends of the middle column and a ring of units around the array are dummies with gate, source and drain on VSS. Each unit takes its sources to a metal2 band over its lower half, which runs across the whole row into the ring, and its drains to a metal2 band over its upper half. A rail above each unit joins its gates, and the rails of neighbouring units on NB are bridged, so NB forms a grid with its metal3 tracks. MR is a diode, so its rail is merged with its drain band. Over every column, metal3 tracks for X, XS, PD, NB and IREF pick up the drains and rails of the units below them, and wide VSS tracks between the columns strap the source bands. The drain tracks end in metal2 buses for PD, XS and X above the array, and the NB and IREF tracks in buses below it. A p-tap row runs under every row of units, because Magic's latch-up rule wants every n-diffusion within 15 µm of a tap.

Above the array, MC1, MCS and MC2 share one row. Their sources take the lower band and their drains the upper band. MC1 and MC2 run down on metal2 into the X bus and MCS on a metal3 stub into the XS bus. MSW sits above MCS, with its sources (YS) dropping on metal2 to the drain band of MCS. CS is a metal4 plate over the drains of MC1, MC2 and MSW, which leaves the top edge 10 µm wide. The cascode gates are railed above and below and joined at both ends of the row to VCF risers, which climb to the gate rail of MCV. MCV spans the top of the block as two devices of ten fingers, and all its stripes are on one metal2 plate that is tied to the ring. RVC, the bias nfets and the pfet mirror in its n-well with a VDD ring sit right of the cascodes, above a second tap row. VG and ENB run on metal3 over MCV to the top edge, and NBIAS and VDD leave at the right edge. The region left of the cascodes is empty.

Below the array, RF joins the middle NB track to the middle IREF track, which leaves at the bottom edge as IREF. The EN divider (RE1, RE2, CE) sits right of RF and the BAND divider (RT1, RT2, CT1) is its mirror image on the left. The top plates of CE and CT1 rise on metal4 over the dummy columns, ENG to the inverter and BGT to the gate of MSW. ENG reaches the inverter's gates through a short metal5 jumper (x from 129 to 131 µm, y from 203 to 211 µm), because the metal4 line and the top plate of CE would otherwise exceed the metal4 antenna ratio of those small gates. This jumper is the block's only metal5.

Magic extracts a snake resistor a few microns away from nx times l, so RVC is drawn as five segments of 20.73 µm and extracts at 100.01 µm, and RE2 and RT2 have 35 segments of 20 µm and extract at 700.26 µm. MREP has twelve fingers of 4.43 µm (53.16 µm against 53.2 µm), because 53.2/12 µm is off the 5 nm grid.

| Port | Layer | Place (µm) |
|---|---|---|
| CS | metal4 | top edge, x from −5 to 5 |
| VG | metal3 | top edge, x from 12 to 13 |
| ENB | metal3 | top edge, x from 16 to 17 |
| NBIAS | metal3 | right edge, y from 207.6 to 208.4 |
| VDD | metal3 | right edge, y from 214.3 to 215.7, on the n-tap ring of the pfets |
| IREF | metal3 | bottom edge, x from 11.1 to 13.7 |
| EN | metal2 | bottom edge, x from 69.7 to 70.3 |
| BAND | metal2 | bottom edge, x from −70.3 to −69.7 |
| VSS | metal1 | ring around the block, labelled at its lower left corner |

The checks below were run on kt_tail outside the sign-off, in the same way as for kt_pair. LVS used `signoff extract` on a scratch configuration whose schematic is the kt_tail netlist with the L = 7.5 µm mirror (MT as eight devices of 760 µm, MTS as two), which this layout follows. Four altered copies of that schematic (XMTS2 at 700 µm, the gate of XMPD on EN, XRVC at 98 µm, XMR at L = 7.4 µm) each failed the comparison. The antenna check is Magic's `antennacheck` on a flattened copy of the block.

| Check | Result |
|---|---|
| Magic DRC, full rules (`drc(full)`) | 0 errors |
| KLayout DRC, the kit's deck with front end, back end and off-grid rules, one thread | 0 errors |
| LVS against the schematic | match (36 devices after parallel merging, 19 nets) |
| Magic antenna check | no violations |
| Density rules | not run, they apply to a finished tile |

The largest wiring capacitances in the extracted netlist are given below. They do not include the devices' own capacitance. Most of X's share comes from its tracks and drain bands, which lie beside the NB tracks and rails over the whole array.

| Net | Total (fF) | Largest parts (fF) |
|---|---|---|
| NB | 10396 | 6529 to VSS, 2598 to X, 693 to XS |
| X | 5597 | 2598 to NB, 1911 to VSS, 543 to XS, 224 to CS |
| XS | 2249 | 693 to NB, 658 to VSS, 543 to X |
| PD | 1290 | 407 to NB, 402 to VSS |
| IREF | 730 | 421 to VSS, 167 to NB |
| VCF | 382 | 291 to VSS |
| CS | 308 | 224 to X, 34 to VCF, 29 to VSS |

## kt_core

kt_core is 312.0 µm wide and 883.5 µm tall, from (−156.0, −222.5) to (156.0, 661.0) µm about the tail's origin, 0.276 mm² in all. The blocks are stacked on the vertical axis, from the bottom: kt_tail, kt_pair (its CS straps right above the tail's CS), kt_band, RCM beside the centre-tap rail, kt_fixed and kt_varactor. Two metal5 rails carry TP and TN over the stack at x from −22.2 to −15.0 and from 15.0 to 22.2 µm, the range that every block's TP and TN pads share, with via4 arrays down onto each pad. A third metal5 rail on the axis carries CT from the pair and the band bank to RCM and the top edge. The inductor attaches to TP, TN and CT at the top edge.

| Port | Layer | Place (µm) |
|---|---|---|
| TP | metal5 | top edge, x from −22.2 to −15.0 |
| TN | metal5 | top edge, x from 15.0 to 22.2 |
| CT | metal5 | top edge, x from −2.0 to 2.0 |
| BAND | metal2 | bottom edge, x from −70.3 to −69.7 |
| EN | metal2 | bottom edge, x from 69.7 to 70.3 |
| IREF | metal3 | bottom edge, x from 11.1 to 13.7 |
| VSS | metal1 | bottom edge, x from −40.0 to −30.0 |
| NBIAS | metal3 | right edge, y from 207.6 to 208.4 |
| VDD | metal3 | right edge, y from 214.3 to 219.3 |
| VTUNE | metal2 | left edge, y from 452.4 to 453.4 |
| VREF | metal3 | left edge, y from 454.2 to 455.6 |

The core is signed off alone by `signoff run signoff/kt_core.toml`: Magic's and KLayout's DRC, LVS against the schematic (74 devices after parallel merging, 11 ports), extraction with capacitance only (about 20.4 pF of wiring in all), and the core's start-up loop gain with the inductor model and the buffer as its load. `doc/plots/kt_core_layout.png` shows the whole core.

Magic's extraction keeps every transistor finger apart (about 2,500 of them), which makes a transient of the extracted core several times slower than the schematic's. `make extract` therefore merges the parallel fingers of equal length, width and nets into one device of one finger's width, multiplied by m (`scripts/merge_fingers.py`), so that the model's bins and narrow-width terms still see the drawn fingers and mult scales the mismatch to the whole gate. It also gives the flattened nets their schematic names back (`xvar_ga` becomes `xvar.ga`), and the models configuration simulates that netlist. The parasitic capacitors are kept unchanged.

`python3 -m measure.tank_capacitance build/extracted/kt_core.spice` prints the extracted wiring capacitance of each tank node and of the bottom-plate nodes against the estimates that the schematic carried before the core was drawn. Its record is `doc/records/tank_capacitance.txt`.
