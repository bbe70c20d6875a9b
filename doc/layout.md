# KOBOLD-TANK layout

Each block of the core is drawn by its own Magic Tcl script in `layout/`. This page gives each drawn block's size, its ports and the checks that were run on it outside the sign-off. Coordinates are in µm about each block's own origin.

## kt_pair

kt_pair is 95.26 µm wide and 87.80 µm tall, from (−47.63, −53.30) to (47.63, 34.50) µm about the centre of the pair array.

M1 and M2 share one diffusion of 124 gates of 5 µm. Each device has 30 two-finger units, in ABBA order, and two dummy gates at each end have their gate, source and drain on CS. A p-tap ring on VSS surrounds the array, and the keeper MK sits in its own ring below it. Four bands on metal2 and metal3 run over the active area and collect the stripes (CS, TP, TN and CS from the top), so TP and TN each lie between the other drain and a band of CS. TP and TN rise on metal4 over the left and right halves of the array straight into the top plates of C1B and C1A and on to the top edge. CS leaves on a metal4 plate to two straps below the array. Each gate has a metal2 track on one row of gate contacts and a metal1 track beyond the other, and the rows swap between G1 and G2. G1 is gathered at the right end and G2 at the left end, where a hub on metal2 and metal3 joins the bottom plate of C1, the top plate of C2 and R_g. CSA and CSB, the 2f0 ground of the tail's cascode, sit below the keeper on either side of the axis, with their bottom-plate strips facing out. Their side is one variable in the script (35 µm today). Each top plate is on CS and takes one CS strap, and CS goes on through the top plates to the bottom edge. The bottom plates reach VSS through via stacks at their outer edges and a metal1 line to the keeper's ring. CT and ENB run down between the two capacitors, whose plates keep the 1.34 µm that a MIM needs from unrelated metal3. Apart from the array, whose ABBA order is symmetric in itself, the left half is the mirror image of the right half with the sides exchanged.

| Port | Layer | Place (µm) |
|---|---|---|
| TP | metal4 | top edge, x from −26 to −2 |
| TN | metal4 | top edge, x from 2 to 26 |
| CS | metal4 | bottom edge, x from −14 to −4 and from 4 to 14, on the top plates of CSA and CSB |
| CT | metal3 | bottom edge, x from −1.2 to 1.2 |
| ENB | metal2 | bottom edge, x from −1.95 to −1.45 |
| VG | metal2 | line at y from −6.8 to −6.2 across the block, labelled at the right edge |
| VSS | metal1 | guard ring of the pair, labelled at its lower left corner |

The checks below were run on kt_pair outside the sign-off, because no configuration lists the block alone. DRC and LVS used `signoff run --only drc,lvs` on a scratch configuration whose schematic is the kt_pair netlist. Two altered copies of that schematic (CSA 34 µm wide, the top plate of CSB on CT) each failed the comparison.

| Check | Result |
|---|---|
| Magic DRC, full rules (`drc(full)`) | 0 errors |
| KLayout DRC, the kit's deck with front end, back end and off-grid rules, one thread | 0 errors |
| LVS against the schematic | match (11 devices, 7 ports) |
| Density rules | not run, they apply to a finished tile |

The extracted wiring capacitance shows how closely the two sides match.

| Between | Side A (fF) | Side B (fF) |
|---|---|---|
| drain and CS (TP, TN) | 75.8 | 75.9 |
| gate and the opposite drain (G1 to TN, G2 to TP) | 68.1 | 67.7 |
| gate and its own drain (G1 to TP, G2 to TN) | 6.1 | 5.8 |
| gate and CS | 12.7 | 13.0 |
| gate and VSS | 47.4 | 45.8 |

CS sees 241.0 fF to VSS, most of it Magic's count of metal4 over metal3 inside CSA and CSB.

## kt_band

kt_band is 127.65 µm wide and 24.23 µm tall, from (−33.73, −13.93) to (93.93, 10.30) µm about the centre of the switch. The core places it upside down.

The tank part lies in one row, mirrored about the axis: ROA, CBA, the switch MS in its guard ring, CBB and ROB. The gate network (CG, RD2 and RD1) carries no RF current and sits right of ROB, so the block is no taller than CG. The switch lies on its side, so its source and drain stripes run across the vertical axis. The six SA stripes take their vias over the left half of the device and the seven SB stripes over the right half, and each half is gathered by a band on metal2 and metal3 that runs straight into the bottom plate of its own C_b. TP and TN rise on metal4 from the top plates to the top edge. MPA and MPB sit below the switch in its guard ring, with their drains on the bands. The gate is contacted on both sides of the switch, and the two rails meet below it, where a via stack takes BG down to metal2. BG runs along the bottom of the block to RD2, RD1 and a stack left of CG that rises to metal4 and onto CG's top plate, 1.34 µm clear of the MIM. ROA and ROB stand beside CBA and CBB. Their upper heads join the bottom plates on metal3, and their lower heads meet on a metal3 line along the bottom that leaves at the left edge as CT. RD1 leaves at the right edge as BAND, and the other head of RD2 is tied to the outer ring at the top. The bottom plate of CG is tied to the outer ring through a stack in its bottom-plate strip, because a via2 must keep 0.1 µm from the MIM.

Apart from the switch, whose odd number of stripes puts SB on both outer stripes, the left half of the tank wiring is the mirror image of the right half with SA and SB exchanged. The gate network (CG, RD1, RD2) and the CT and BAND exits are not mirrored, because they carry no RF current.

Magic extracts a snake resistor a little away from the sum of its segments, so ROA and ROB are drawn as eleven segments of 18.44 µm and extract at 199.98 µm, and RD1 as two segments of 12 µm, which extract at 19.97 µm. RD2 has 35 segments of 20 µm and extracts at 700.26 µm.

| Port | Layer | Place (µm) |
|---|---|---|
| TP | metal4 | top edge, x from −22.2 to −7.7 |
| TN | metal4 | top edge, x from 7.7 to 22.2 |
| BAND | metal2 | right edge, y from −11.95 to −11.25 |
| CT | metal3 | left edge, y from −12.15 to −10.95 |
| VSS | metal1 | outer ring, labelled at its lower left corner |

The checks below were run on kt_band outside the sign-off, in the same way as for kt_pair. Three altered copies of its schematic (ROA at 210 µm, the gate of MPB on BAND, CBA 0.2 µm shorter) each failed the comparison.

| Check | Result |
|---|---|
| Magic DRC, full rules (`drc(full)`) | 0 errors |
| KLayout DRC, the kit's deck with front end, back end and off-grid rules, one thread | 0 errors |
| LVS against the schematic | match (10 devices, 5 ports) |
| Density rules | not run, they apply to a finished tile |

The extracted wiring capacitance of the two halves is given below (`signoff extract` on the same scratch configuration). Magic also puts 22.9 fF between the plates of each C_b, because it counts the overlap of metal4 on metal3 inside the MIM. A lone cap_mim_m3_1 of 15.6 by 15.6 µm extracts with 22.2 fF of the same kind, so every MIM of the core gains roughly 4 to 5 % of its value in the extracted netlist. The differential admittance of this drawing was not compared with the schematic.

| Between | Side A (fF) | Side B (fF) |
|---|---|---|
| tank node and its bottom plate (TP to SA, TN to SB) | 22.9 | 22.9 |
| bottom plate and VSS | 9.4 | 10.0 |
| bottom plate and BG | 2.1 | 2.7 |
| tank node and VSS | 2.2 | 2.2 |
| SA and SB | 12.6 | |

## kt_varactor

kt_varactor is 127.0 µm wide and 202.0 µm tall, from (−63.5, −124.0) to (63.5, 78.0) µm about the centre of the varactor arrays. The tap implant of its ring reaches 0.125 µm beyond every edge.

CCA and CCB sit side by side at the top, and TP and TN rise from their top plates to the top edge, where their pads reach to 1.5 µm from the axis. Below them, each side has its varactors in four rows of 82 gates of 5 µm, and both sides share one n-well on VTUNE with an n-tap ring and a centre tap. Side A on the left is the mirror image of side B on the right. CR fills the lower part of the block. The generator contacts alternate gates at alternate ends, so the script adds the missing poly contact one pad row further out, and every gate finger is contacted at both ends. Neighbouring rows share these gate bars, which are strapped in local interconnect and metal1 to metal3. The bars of each side are joined at both ends of the rows and widen at the top into the bottom plate of Cc. Every source and drain stripe has a via to a metal2 band over its row, and the bands of both sides meet on a metal2 spine on the axis, which takes VTUNE under CR to the bottom edge. R_b sits beside each array, between a metal3 arm of the gate net and a metal4 strap into the top plate of CR. A p-tap ring on VSS surrounds the block, and the bottom plate of CR is tied to it at the bottom edge.

| Port | Layer | Place (µm) |
|---|---|---|
| TP | metal4 | top edge, x from −56 to −1.5 |
| TN | metal4 | top edge, x from 1.5 to 56 |
| VTUNE | metal2 | bottom edge, x from −2 to 2 |
| VREF | metal4 | bottom edge, x from −10 to −4 |
| VSS | metal1 | ring around the block, labelled at its lower left corner |

These checks were run outside the sign-off in the same way as for kt_pair.

| Check | Result |
|---|---|
| Magic DRC, full rules (`drc(full)`) | 0 errors |
| KLayout DRC, the kit's deck with front end, back end and off-grid rules, one thread | 0 errors |
| LVS against the schematic | match (seven devices after parallel merging, seven nets) |
| Density rules | not run, they apply to a finished tile |

The extracted capacitance of the two sides is equal, and most of the gate net's wiring capacitance goes to VTUNE. Magic also reports capacitance between the two plates of each Cc, from metal4 over metal3, which the extracted netlist adds to Cc.

| Between | Side A (fF) | Side B (fF) |
|---|---|---|
| gate net and VTUNE (GA, GB) | 197.3 | 197.3 |
| gate net and VSS | 62.1 | 62.1 |
| plates of Cc (TP to GA, TN to GB) | 303.1 | 303.1 |

## kt_fixed

kt_fixed is 138.25 µm wide and 56.40 µm tall, from (−69.125, −0.125) to (69.125, 56.275) µm about the bottom edge of its ring on the axis.

CXA and CXB fill the block, each over the two rows of its own MOS capacitor, so the block is no taller than CX. TP and TN rise from the top plates to the top edge. Each MOS capacitor is drawn as two rows of 29 gates of 5 µm at L = 0.5 µm (MFA0 and MFA1, MFB0 and MFB1), and the generator contacts every gate at both ends. The gate pads are joined by bars on metal1 and metal2, one below, one between and one above the rows. No via2 may lie under a MIM, so the bars reach the bottom plate of CX through via2 in its bottom-plate strip, which faces the axis. Every source and drain stripe has a via to a metal2 band on VSS over its row. The bands run across the whole block and end on the ring at both sides, and over the axis they widen into a plate that reaches down to the ring and up over MBF, because the tank current of one side returns through the other side's array. Side A on the left is the mirror image of side B on the right.

The divider lies on the axis between the two capacitors. RGA and RGB lie on their sides between the VSS bands, their BF ends are joined on metal1, and their other ends rise to metal3 and into the bottom plates. MBF sits above them, with its gate pads joined in a ring of metal1 on BF, and a p-tap strip on each side of it keeps its diffusion within 15 µm of a tap. RT and RB stand above MBF as snakes with both heads at the bottom, where they meet on BF. The VSS end of RB drops to the plate on metal2, and the VDD end of RT goes down to the bottom edge on metal3. A p-tap ring on VSS surrounds the block.

RT is drawn as four segments of 24.69 µm and extracts at 94.99 µm. RB is drawn as twelve segments of 28.23 µm and extracts at 336.03 µm.

| Port | Layer | Place (µm) |
|---|---|---|
| TP | metal4 | top edge, x from −67 to −15 |
| TN | metal4 | top edge, x from 15 to 67 |
| VDD | metal3 | bottom edge, x from −5.095 to −4.395 |
| VSS | metal1 | ring around the block, labelled at its lower left corner |

These checks were run outside the sign-off in the same way as for kt_pair, on the drawing with 29 gates a row. An altered copy of the schematic with MFA and MFB at 280 µm failed the comparison, and so did three altered copies (RB at 320 µm, the gate of MFB on GFA, CXA 0.9 µm narrower) on the earlier drawing with 37 gates a row. Magic warns that each of the 120 gates misses a terminal, because its source and drain are one net, and it joins both to VSS as the schematic does.

| Check | Result |
|---|---|
| Magic DRC, full rules (`drc(full)`) | 0 errors |
| KLayout DRC, the kit's deck with front end, back end and off-grid rules, one thread | 0 errors |
| LVS against the schematic | match (9 devices after parallel merging, 4 ports) |
| Density rules | not run, they apply to a finished tile |

The extracted capacitance of the two sides is equal. Magic also puts 243.5 fF between the plates of each CX, from metal4 over metal3, which the extracted netlist adds to CX. The differential admittance of this drawing was not compared with the schematic.

| Between | Side A (fF) | Side B (fF) |
|---|---|---|
| plates of CX (TP to GFA, TN to GFB) | 243.5 | 243.5 |
| gate net and VSS (GFA, GFB) | 153.8 | 153.8 |
| tank node and VSS | 8.2 | 8.2 |

## kt_tail

kt_tail is 298.65 µm wide and 453.50 µm tall, from (−149.325, −218.5) to (149.325, 235.0) µm about the centre of the mirror array. The tap implant of its ring reaches 0.125 µm beyond every edge.

The long-channel mirror is an array of 297 identical units of 38 µm (four fingers of 9.5 µm, L = 7.5 µm), 9 columns by 33 rows at a pitch of 33.0 by 11.4 µm, all in the same orientation. The inner 7 by 31 units carry MR (5 units), MN2 (10), MT (160) and MTS (40) after a map in the script that is symmetric about both axes, so every device has its centroid at the origin. MR sits at the centre, MN2 around it, and MTS is spread over the whole array. Two spare units at the ends of the middle column and a ring of units around the array are dummies with gate, source and drain on VSS. Each unit takes its sources to a metal2 band over its lower half, which runs across the whole row into the ring, and its drains to a metal2 band over its upper half. A rail above each unit joins its gates, and the rails of neighbouring units on NB are bridged, so NB forms a grid with its metal3 tracks. MR is a diode, so its rail is merged with its drain band. Over every column, metal3 tracks for X, XS, PD, NB and IREF pick up the drains and rails of the units below them, and wide VSS tracks between the columns strap the source bands. The drain tracks end in metal2 buses for PD, XS and X above the array, and the NB and IREF tracks in buses below it. A p-tap row runs under every row of units, because Magic's latch-up rule wants every n-diffusion within 15 µm of a tap.

Above the array, MC1, MCS and MC2 share one row. Their sources take the lower band and their drains the upper band. MC1 and MC2 run down on metal2 into the X bus and MCS on a metal3 stub into the XS bus. MSW sits above MCS, with its sources (YS) dropping on metal2 to the drain band of MCS. CS is a metal4 plate over the drains of MC1, MC2 and MSW, which leaves the top edge 10 µm wide. MSB, the nfet that steers the slice's current into CT in the high band, sits right of the CS riser above that plate, with a p-tap at its left that climbs on metal2 to MCV's VSS plate. Its YS stripes drop on metal2 to the drain band of MCS, its CT stripes rise on metal3 to the top edge as CT, and its gate rails, joined at their right end, take BGN on metal2 from the band inverter. The inverter (MBP in a small n-well below MBN) and the MOS capacitor MBC sit right of MSB: BGT comes on metal1 from MSW's upper gate rail to the inverter's gates and on metal2 to MBC's stripes, MBN's source and a p-tap climb to MCV's VSS plate, and VDD reaches MBP's n-tap on metal3 from the n-well ring of the bias pfets. The cascode gates are railed above and below and joined at both ends of the row to VCF risers, which climb to the gate rail of MCV. MCV spans the top of the block as two devices of ten fingers, and all its stripes are on one metal2 plate that is tied to the ring. RVC, the bias nfets and the pfet mirror in its n-well with a VDD ring sit right of the cascodes, above a second tap row. VG and ENB run on metal3 over MCV to the top edge, and NBIAS and VDD leave at the right edge. The region left of the cascodes is empty.

Below the array, RF joins the middle NB track to the middle IREF track, which leaves at the bottom edge as IREF. The EN divider (RE1, RE2, CE) sits right of RF and the BAND divider (RT1, RT2, CT1) is its mirror image on the left. The top plates of CE and CT1 rise on metal4 over the dummy columns, ENG to the EN inverter and BGT to the gate of MSW, the band inverter and MBC. ENG reaches the inverter's gates through a short metal5 jumper (x from 129 to 131 µm, y from 203 to 211 µm), because the metal4 line and the top plate of CE would otherwise exceed the metal4 antenna ratio of those small gates. This jumper is the block's only metal5.

Magic extracts a snake resistor a few microns away from nx times l, so RVC is drawn as five segments of 20.73 µm and extracts at 100.01 µm, and RE2 and RT2 have 35 segments of 20 µm and extract at 700.26 µm. MREP has twelve fingers of 4.43 µm (53.16 µm against 53.2 µm), because 53.2/12 µm is off the 5 nm grid.

| Port | Layer | Place (µm) |
|---|---|---|
| CS | metal4 | top edge, x from −5 to 5 |
| VG | metal3 | top edge, x from 12 to 13 |
| ENB | metal3 | top edge, x from 16 to 17 |
| CT | metal3 | top edge, x from 7 to 9 |
| NBIAS | metal3 | right edge, y from 207.6 to 208.4 |
| VDD | metal3 | right edge, y from 214.3 to 215.7, on the n-tap ring of the pfets |
| IREF | metal3 | bottom edge, x from 11.1 to 13.7 |
| EN | metal2 | bottom edge, x from 69.7 to 70.3 |
| BAND | metal2 | bottom edge, x from −70.3 to −69.7 |
| VSS | metal1 | ring around the block, labelled at its lower left corner |

The checks below were run on kt_tail outside the sign-off, in the same way as for kt_pair, on a scratch configuration whose schematic is the kt_tail netlist with the L = 7.5 µm mirror (MT as eight devices of 760 µm, MTS as two), which this layout follows. DRC, LVS and extraction were run on this drawing, with the nfet MSB, the band inverter and MBC (`signoff run --only drc,lvs,pex`). The antenna check, Magic's `antennacheck` on a flattened copy of the block, and the four altered copies of the schematic (XMTS2 at 700 µm, the gate of XMPD on EN, XRVC at 98 µm, XMR at L = 7.4 µm), each of which failed the comparison, were run on the drawing before MSB was added and not again.

| Check | Result |
|---|---|
| Magic DRC, full rules (`drc(full)`) | 0 errors |
| KLayout DRC, the kit's deck with front end, back end and off-grid rules, one thread | 0 errors |
| LVS against the schematic | match (41 devices after parallel merging, 10 ports) |
| Magic antenna check | no violations, before MSB was added |
| Density rules | not run, they apply to a finished tile |

The largest wiring capacitances in the extracted netlist of this drawing (`signoff extract` on the same scratch configuration) are given below. They do not include the devices' own capacitance. Most of X's share comes from its tracks and drain bands, which lie beside the NB tracks and rails over the whole array.

| Net | Total (fF) | Largest parts (fF) |
|---|---|---|
| NB | 10396 | 6529 to VSS, 2598 to X, 693 to XS |
| X | 5597 | 2598 to NB, 1911 to VSS, 543 to XS, 224 to CS |
| XS | 2249 | 693 to NB, 658 to VSS, 543 to X |
| PD | 1290 | 407 to NB, 402 to VSS |
| IREF | 730 | 421 to VSS, 167 to NB |
| VCF | 385 | 289 to VSS |
| CS | 312 | 224 to X, 33 to VCF, 26 to VSS |

## kt_core

kt_core is 311.4 µm wide and 705.5 µm tall, from (−155.4, −222.5) to (156.0, 483.0) µm about the tail's origin, 0.220 mm² in all. The inductor's port is at the middle of the top edge. TP and TN leave it on two metal5 rails side by side, 14 µm wide with a gap of 2 µm, and every tank block joins them within 72 µm of the port. The tank blocks sit on both sides of the rails and kt_tail below them.

| Block | Place | Origin (µm) |
|---|---|---|
| kt_fixed | left of the rails, top edge 5.5 µm below the port | (−86.25, 421.35) |
| kt_pair | left of the rails under kt_fixed, right edge at x = 10 µm | (−37.6, 377.2) |
| kt_band | right of the rails at the top edge, upside down | (50.85, 469.075) |
| kt_varactor | right of the rails under kt_band | (80.75, 365.8) |
| kt_tail | below both columns | (0, 0) |
| RCM | below kt_pair, left of the keeper | (−80.0, 308.7) |
| RK | above the tail, right of the VDD line | (−87.0, 252.0) |
| MKD | right of RK | (−83.0, 246.0) |
| CK | between RK and the CS plate | (−66.0, 276.0) |

Each block joins the rails through a pair of straps along its pad edge, one over the other. A block left of the rails takes TP on a metal5 strap that joins the TP rail, and TN on a metal4 strap right under it, which passes under the TP rail and rises by via4 into the TN rail. Right of the rails, kt_band and kt_varactor share one TN strap on metal5 over one TP strap on metal4, which passes under the TN rail. That TP strap widens up into the band bank's TP pad and down into the varactors' TP pad, and the band bank's TN pad drops to the TN strap on a metal4 tab above it. Each strap meets its pad at the pad's inner end, next to the block's axis. The far pad (TP on the left, TN on the right) takes its strap through a via4 array on a metal4 tab above the MIM, because Magic refuses a via4 that overlaps a subcell's via3. Over its own pad and top plate a near strap widens into the block. Wherever no strap of the other net crosses under it, each rail carries metal4 of its own net under its metal5, tied by via4 over its whole length, which lowers the rails' resistance by about a third. That metal4 stops 1 µm short of each rail's inner edge, so it stays off the metal3 of the CT corridor.

`make layout` also writes `build/layout/kt_core.rails`, for the rails' inductance, which Magic does not extract. It lists each metal5 and metal4 bar that carries TP or TN between the port and a block's pad (`bar NET LAYER x1 y1 x2 y2`), the two ports (`port NET x y`) and each block's taps (`tap BLOCK NET x y`), in µm about the tail's origin. The ports sit on the rails' centre lines at the top edge, and each tap on the centre line of the bar that meets the block's pad. The lengths below run along the bars' centre lines from the port.

| Block | Net | Tap (µm) | Down the rail (µm) | Along the straps (µm) |
|---|---|---|---|---|
| kt_fixed | TP | (−105.25, 468.0) | 4.75 | 97.25 |
| kt_fixed | TN | (−71.25, 472.25) | 4.75 | 79.25 |
| kt_band | TP | (43.15, 464.0) | 32.15 | 51.15 |
| kt_band | TN | (61.3, 451.5) | 31.5 | 53.3 |
| kt_varactor | TP | (79.25, 445.25) | 32.15 | 87.25 |
| kt_varactor | TN | (83.75, 451.5) | 31.5 | 75.75 |
| kt_pair | TP | (−43.6, 417.85) | 65.15 | 35.6 |
| kt_pair | TN | (−35.6, 411.35) | 67.3 | 43.6 |

A strap pair that overlaps more has less inductance and puts more capacitance across the tank. kt_fixed's straps are both 9.5 µm wide and overlap over their whole width, and TP widens over the block's centre. The shared TN strap is 14 µm wide, and the TP strap under it is 9.7 µm wide up to the varactors and overlaps it by 11.2 µm over the varactors' pad. kt_pair's TP strap is 8.3 µm wide and lies over its TN strap for 6 µm. `make rails` computes each block's loop from the port from the recorded bars (`scripts/tank_rails.py`, Grover's formulas for parallel bars, with via4 left out) and writes the table below to `build/rails/kt_rails.md`. The pair hangs lowest and is allowed 50 pH, every other block 32 pH, and each loop about 0.5 Ω.

| Tank block | Loop L from the port at 2.44 GHz (pH) | Loop R at DC, 27 °C, typical (Ω) |
|---|---|---|
| kt_pair | 44.1 | 0.456 |
| kt_band | 29.0 | 0.340 |
| kt_fixed | 28.3 | 0.474 |
| kt_varactor | 30.7 | 0.464 |

With the R-L-K network that `make rails` also writes (`build/rails/kt_rails.spice`) added to the extracted core, the rails bench (`signoff sim signoff/kobold_tank.toml rails` at tt, ss_cold and ff_hot, both bands, VTUNE 0.2 and 1.6 V) finds one mode at every point and lowers the main mode by 0.27 to 0.33 %.

CT leaves the top edge on metal3 between the rails and meets the band bank's CT 2 µm below the port. It runs down the corridor under the rails, crossing under the metal4 straps, turns left under the bottom edge of kt_fixed just above the pair's straps, and runs down the left side of the pair to RCM. The keeper's CT joins RCM's upper head from the right, and VDD reaches its lower head. From that head CT also runs right, below the pair, and drops on metal3 (x from 7 to 9 µm) to the tail's CT pin. VDD enters at the right edge with the tail's VDD, crosses over the tail on metal2 and climbs on metal3 left of the pair to RCM and kt_fixed. CS is a metal4 plate from the pair's two pins down to the tail's pin. VG rises on metal3 in the gap between kt_pair and kt_varactor into the pair's gate line. ENB crosses over the tail on metal2 to the lower head of RK and to the drain and gate of MKD. ENK leaves RK's upper head, MKD's source and CK's top plate, which comes down to it on metal4, on a metal2 line, and rises on metal2 to the keeper's gate. CK's bottom plate reaches the tail's ring through a via stack at its right edge. No metal4 of another net lies over CK, whose bottom-plate strip keeps 2.5 µm from the CS plate. VTUNE and VREF leave the varactors' bottom edge for the right edge. BAND runs from the band bank down the core's right edge on metal4 and under the tail to the tail's BAND pin and the bottom edge. Metal1 straps tie each block's VSS ring to the tail's ring.

RK is drawn as three segments of 21.3 µm and extracts at 60.0 µm. MKD lies about 10 µm from the tail's ring, so it needs no tap of its own for Magic's latch-up rule.

| Port | Layer | Place (µm) |
|---|---|---|
| TP | metal5 | top edge, x from −15 to −1 |
| TN | metal5 | top edge, x from 1 to 15 |
| CT | metal3 | top edge, x from −2 to 2 |
| BAND | metal2 | bottom edge, x from −70.35 to −69.65 |
| EN | metal2 | bottom edge, x from 69.7 to 70.3 |
| IREF | metal3 | bottom edge, x from 11.1 to 13.7 |
| VSS | metal1 | bottom edge, x from −40 to −30 |
| NBIAS | metal3 | right edge, y from 207.6 to 208.4 |
| VDD | metal3 | right edge, y from 214.3 to 219.3 |
| VREF | metal3 | right edge, y from 237.5 to 238.5 |
| VTUNE | metal2 | right edge, y from 239.0 to 240.0 |

The core is signed off alone by `signoff run signoff/kt_core.toml`: Magic's and KLayout's DRC, LVS against the schematic (82 devices after parallel merging, 11 ports), extraction with capacitance only (20.85 pF of wiring in all), and the core's start-up loop gain with the inductor model and the buffer as its load. Every check passes on this drawing, and the loop-gain row gives 2.433 at ss_cold, band 0, VTUNE 1.6 V, its lowest of the four points (`make signoff` on the tree of commit f566c59, with the nfet MSB, its band inverter and MBC). The planted layout fault moves the via4 array of the right-hand TP strap under the TN rail, which shorts TP to TN, and LVS finds it. `doc/plots/kt_core_layout.png` shows the whole core.

The straps add capacitance across the tank. In the extracted core TP and TN are coupled by 184.2 fF, against 115.6 fF with the straps side by side and 25.8 fF when the blocks were stacked on the axis, while the rails no longer pass over CR, which gave each tank node about 66 fF to VREF. The straps of the two nets are not alike, so TP sees 54.3 fF to VSS and TN 43.8 fF. With these straps and 37 gates a row in kt_fixed, the osc bench put the bottom of the low band (band 1, VTUNE 1.6 V) at 2.1866 GHz at ss_cold, below the 2.21 GHz that the project keeps, so kt_fixed's MOS capacitors went to 29 gates a row, which moves both bands up together.

Magic's extraction keeps every transistor finger apart (about 2,500 of them), which makes a transient of the extracted core several times slower than the schematic's. `make extract` therefore merges the parallel fingers of equal length, width and nets into one device of one finger's width, multiplied by m (`scripts/merge_fingers.py`), so that the model's bins and narrow-width terms still see the drawn fingers and mult scales the mismatch to the whole gate. It also gives the flattened nets their schematic names back (`xvar_ga` becomes `xvar.ga`), and the models configuration simulates that netlist. The parasitic capacitors are kept unchanged.

`python3 -m measure.tank_capacitance build/extracted/kt_core.spice` prints the extracted wiring capacitance of each tank node and of the bottom-plate nodes against the estimates that the schematic carried before the core was drawn. Its record is `doc/records/tank_capacitance.txt`, taken on this drawing.
