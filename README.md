# KOBOLD-TANK

KOBOLD-TANK is a fully differential 2.4 GHz LC VCO hard macro on SKY130 for the frequency synthesizer of a wireless microcontroller. A cross-coupled nfet_01v8 pair is driven from the opposite tank nodes through a cap_mim_m3_1 divider of ratio n, which is chosen to minimise the active circuit's noise factor while keeping a start-up loop gain of at least two at the slow, cold corner. The tank is a 2 nH differential inductor (a lumped model with Q = 10 at 2.44 GHz, outside the drawn core), a pair of AC-coupled pfet_01v8 varactors on VTUNE and a one-bit MIM bank on BAND. A cascode nfet mirror with an RC filter sets the tail current from IREF, two MIM capacitors hold the pair's common source at twice the carrier, and a pseudo-differential common-source buffer drives the 100 fF input of the synthesizer's divider.

The core (pair, divider, varactors with their coupling capacitors, band bank, fixed capacitance, tail and RCM) is drawn in Magic Tcl around the inductor's port, is DRC and LVS clean, and every row of the specification that names extracted transistors is simulated on the extracted core with the inductor model attached. Magic's extraction misses two things, and both are computed and simulated here: the tank rails' inductance between the port and each block (a network computed from the drawn rails), and the metal4-over-metal3 capacitance that Magic counts inside every MIM (a corrected copy of the extraction). The buffer stays a schematic with estimated wire loads. The VREF filter, the Python model and the datasheet come next, and what is not met or not built stands in `signoff/pending`.

## Block diagram

```
   VDD ──RCM 139 Ω──┬── CT
                    │
        ┌──── kt_ind: 2.0 nH differential, Q 10 at 2.44 GHz ────┐
        TP                                                      TN
        ├── kt_varactor: Cc 6.96 pF ─ pfet (S, D, n-well on VTUNE) ─ Cc ┤  gates on VREF through 1 kΩ
        ├── kt_band:     C_b 0.50 pF ─ nfet switch on BAND ─ C_b ───────┤  off bias from CT
        ├── kt_fixed:    CX 5.6 pF ─ nfet MOS capacitor (290 µm, gate at 0.78 VDD) per node, about 1.0 pF in series
        ├── kt_pair:     M1, M2 300 µm; C1 1.46 pF to the opposite gate, C2 to VSS; R_g 5 kΩ from VG
        │                CSA, CSB 2.5 pF each from CS to VSS; keeper nfet from CT to CS, gate on ENK
        │   kt_tail:     long-channel IREF mirror (L 7.5 µm), RC filter in its gates, filtered cascode bias,
        │                cascode, BAND slice into CS (band 1) or through the nfet MSB into CT (band 0), band
        │                inverter and MBC, EN inverter; gives VG, NBIAS, ENB
        │   keeper gate: ENK follows ENB through RK 59 kΩ and CK 0.98 pF; nfet diode MKD from ENB to ENK
        └── kt_buffer:   input MIM divider, CS nfet pair on NBIAS, poly loads ── OUTP / OUTN (100 fF each)
```

## Results

The rows of the specification that name extracted transistors are judged on the extracted core (`make extract`, fingers merged) with the inductor model attached and the buffer's schematic. The figures below come from `make signoff`, which runs `signoff run` on each configuration, on this machine (the tree of commit 93ea993, with the nfet MSB, its band inverter and MBC, and the seeded start-up source), at the corners of the specification: tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, −40 °C, res and cap high) and ff_hot (ff, 1.98 V, 85 °C, res and cap low). Where a row holds at several points, the worst is given.

| Row | Limit | Worst figure | Where | Bench | Status |
|---|---|---|---|---|---|
| function_typical | 2.2 to 2.7 GHz | 2.3429 GHz (band 1), 2.4604 GHz (band 0) | tt, VTUNE 0.9 V | osc | met |
| function_corners | 2.2 to 2.7 GHz | 2.2357 GHz (highest 2.6058 GHz) | ss_cold, band 1, VTUNE 1.6 V | osc | met |
| startup_ns | at most 1000 ns | 49.8 ns | ss_cold, band 1, VTUNE 1.6 V | osc | met |
| spur_dbc | at most −40 dBc | −73.6 dBc | ff_hot, band 0, VTUNE 0.2 V | osc | met |
| startup_ns_mismatch, spur_dbc_mismatch | as above, 10 samples a band | 49.3 ns (band 1), −71.9 dBc (band 0) (20 samples) | tt, VTUNE 0.9 V | osc | met |
| loop_gain | at least 2 | 2.433 (band 0, VTUNE 1.6 V) | ss_cold | loopgain | met |
| modes | exactly 1 | 1 | every corner, band and VTUNE end | loopgain | met |
| f_low_ghz | at most 2.36 GHz | 2.3150 GHz | ff_hot | tuning | met |
| f_high_ghz | at least 2.50 GHz | 2.5636 GHz | ss_cold | tuning | met |
| overlap_mhz | at least 20 MHz | 60.8 MHz | ss_cold | tuning | met |
| swing_mv | at least 300 mV | 774 mV | ff_hot, band 0, VTUNE 1.6 V | osc | met |
| idd_ma | at most 8 mA at tt | 6.78 mA | tt, band 1, VTUNE 0.2 V | osc | met |
| pushing_mhz_per_v | at most 30 MHz/V | 9.3 MHz/V | ss_cold, band 1 | pushing | met |
| vmax_v | at most 1.98 V at 1.98 V | 1.9776 V (BGT against BGN across the band inverter's nfet, 32 ns after EN falls; the tank's own peak stays lower, see below) | ss_cold, 1.98 V, band 0, VTUNE 0.2 V | osc | met |
| filter_corner_khz | at least 300 kHz | 325 kHz in band 1, the deck's own band (324 kHz in band 0, project's row filter_corner_bands_khz below) | ff_hot | tail | met |
| pn_1mhz_dbc | at most −114 dBc/Hz | not built | | model | pending |
| freq_error_pct | at most 1 % | not built | | model | pending |
| f_db (stretch) | at most 3 dB at tt | 5.05 dB | tt, band 0, VTUNE 0.9 V | noise | printed, unmet |
| pn_1mhz_dbc_stretch | at most −119 dBc/Hz | not built | | model | printed |

Other figures of the same runs:

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Band 1 (low band), VTUNE 1.6 to 0.2 V | 2.2742 to 2.4556 GHz | 2.2358 to 2.4134 GHz | 2.3150 to 2.4805 GHz | tuning |
| Band 0 (high band), VTUNE 1.6 to 0.2 V | 2.3820 to 2.5945 GHz | 2.3526 to 2.5636 GHz | 2.4145 to 2.6059 GHz | tuning |
| Knee of the tuning curve (knee_v) | 0.2 V | 0.5 V | 0.2 V | tuning |
| Peak KVCO | 324 MHz/V | 385 MHz/V | 275 MHz/V | tuning |
| Tail transconductance, band 1 | 43.0 mS | 49.9 mS | 38.6 mS | tail |
| Tail transconductance, band 0 (without the slice) | 34.4 mS | 40.0 mS | 30.9 mS | tail |
| Tail current noise at 1 MHz, band 1 | 99.7 pA/√Hz | 95.7 pA/√Hz | 105.2 pA/√Hz | tail |
| Varactor gate per volt of CT at 1 MHz | 0.133 | 0.152 | 0.115 | tail |
| Start-up loop gain, EN low (loop_gain_off) | below 0.001 | below 0.001 | below 0.001 | loopgain |

signoff's own table calls these rows met "on the schematic" because the buffer is still simulated from its schematic. The core is the extracted one.

The project's own rows:

| Row | Bound | Worst figure | Where | Bench | Status |
|---|---|---|---|---|---|
| fm_tail_dbc (`kobold_tank.toml`) | at most −124 dBc/Hz, the plan's budget | −123.26 dBc/Hz | tt, band 1, VTUNE 0.9 V | fm | unmet, pending |
| tail_2f0_pair_pa | at most 12 pA/√Hz | 10.99 pA/√Hz | ff_hot, band 1, VTUNE 0.9 V | tail2f0 | met |
| low_edge_margin_ghz | 2.21 to 2.35 GHz | 2.2357 (ss_cold) to 2.3152 GHz (ff_hot) | band 1, VTUNE 1.6 V | osc | met |
| high_edge_margin_ghz | 2.51 to 2.69 GHz | 2.5637 (ss_cold) to 2.6058 GHz (ff_hot) | band 0, VTUNE 0.2 V | osc | met |
| rails_modes | exactly 1 | 1 | every corner, band and VTUNE end | rails | met |
| rails_shift_pct | at most 0.5 % | 0.332 % | tt, band 1, VTUNE 1.6 V | rails | met |
| filter_corner_bands_khz | at least 300 kHz | 324.4 kHz (327.7 kHz at ss_cold in band 0) | ff_hot, band 0 | tail | met |
| swing_typical_mv | at least 300 mV | 939 mV | tt, band 1, VTUNE 0.9 V | osc | met |
| core_loop_gain (`kt_core.toml`, locked) | at least 2 | 2.433 (band 0, VTUNE 1.6 V) | ss_cold | loopgain on kt_core | met |
| corrected_function (`kt_corrected.toml`) | 2.2 to 2.7 GHz | 2.2476 to 2.6172 GHz | every corner, band and VTUNE end | osc | met |
| corrected_low_edge_ghz, corrected_high_edge_ghz | 2.21 to 2.35 GHz, 2.51 to 2.69 GHz | 2.2476 to 2.3313 GHz, 2.5717 to 2.6172 GHz | ss_cold to ff_hot | osc | met |
| crossing_loop_gain (`kt_crossings.toml`) | at least 1.5 | 1.76 | ff, 85 °C, 1.62 V, band 0, VTUNE 1.6 V | loopgain | met |
| crossing_filter_corner_khz, both bands | at least 300 kHz | 302.3 kHz (308.8 kHz in band 1) | ss, 85 °C, 1.62 V, res and cap low, band 0 | tail | met |
| crossing_low_edge_ghz, crossing_high_edge_ghz | 2.2 to 2.36 GHz, 2.5 to 2.7 GHz | 2.2322 to 2.3269 GHz, 2.5569 to 2.6301 GHz | the seven crossings | osc | met |
| crossing swing rows | at least 300 mV | 723 mV | ff, 85 °C, 1.62 V, band 0, VTUNE 0.2 V | osc | met |
| crossing_function_fast_cold_ghz | 2.2 to 2.7 GHz | 2.3269 to 2.6301 GHz | ff, −40 °C, 1.98 V, res and cap low, both bands and VTUNE ends | osc | met |
| crossing vmax rows, with crossing_vmax_fast_cold_v at ff, −40 °C, 1.98 V, res and cap low in both bands at both VTUNE ends | at most 1.98 V | 1.9776 V (the EN pin; BGT against BGN at ss, −40 °C in band 0) | ff, −40 °C, 1.98 V, res and cap high; ss, −40 °C, 1.98 V, res and cap high | osc | met |

At 1.98 V the largest terminal voltage at every corner of the specification and every crossing is 1.9768 to 1.9776 V: the EN pin against the substrate, which the bench drives to the supply through 1 kΩ, or, in band 0 at ss, the band inverter's input BGT against its output BGN, which sits at VDD, about 30 ns after EN falls, when CS's step pulls BGT a few millivolts below VSS (MBC holds the pair; note on the filter corner in band 0). The records `vmax_hv.txt` (tt, ss_cold and ff_hot, each with its own passives, at 1.98 V and −40, 27 and 85 °C, both bands, both VTUNE ends) and `crossings_corrected_osc.txt` (the crossings on the MIM-corrected copy) give at most 1.9776 V at every 1.98 V point; they were run on this drawing with a trnoise start-up source, noise that no seed reproduces, and not again with the deck's seeded source. The tank's own peak is highest at ff, −40 °C, 1.98 V with res and cap low, where the centre tap sits highest and the swing is largest: 1.939 V in band 1 at VTUNE 0.2 V at start-up and 1.934 V in steady oscillation, and 1.905 V in band 0 (scratch osc runs of that corner on the kit's extraction that kept their raw files, with the trnoise source). At ss, 85 °C, 1.98 V with res and cap low, band 0, VTUNE 0.2 V, the tank's peak on the corrected copy is 1.876 V (the same kind of scratch run).

The bands keep at least 10 MHz from every edge on both netlists. On the kit's extraction the bottom of the low band lies between 2.2357 GHz (ss_cold) and 2.3152 GHz (ff_hot), against 2.2 and 2.36 GHz, and the top of the high band between 2.5637 and 2.6058 GHz, against 2.5 and 2.7 GHz. On the corrected copy, with the MIM overlap removed, every edge sits 0.3 to 0.7 % higher: 2.2476 to 2.3313 GHz and 2.5717 to 2.6172 GHz. The rails' inductance, which neither netlist holds, takes another 0.30 to 0.37 % off the carrier and 15 to 33 mV off the swing (record `rails_osc.txt`, kit's extraction), which leaves the bottom of the low band at 2.2277 GHz at ss_cold.

The FM figures at VTUNE 0.9 V (fm bench, same runs):

| FM figure | Band | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Tail current noise at 1 MHz (tail_noise_pa) | 0 | 79 pA/√Hz | 76 pA/√Hz | 82 pA/√Hz |
| | 1 | 100 pA/√Hz | 96 pA/√Hz | 105 pA/√Hz |
| FM sensitivity at 1 MHz (df_di_1mhz_mhz_per_ma) | 0 | 12.1 MHz/mA | 8.9 MHz/mA | 9.7 MHz/mA |
| | 1 | 9.7 MHz/mA | 8.5 MHz/mA | 7.8 MHz/mA |
| Tail FM term at 1 MHz (fm_tail_dbc) | 0 | −123.4 dBc/Hz | −126.4 dBc/Hz | −125.0 dBc/Hz |
| | 1 | −123.3 dBc/Hz | −124.8 dBc/Hz | −124.8 dBc/Hz |

The tail's noise at 1 MHz fell from 345 to 518 pA/√Hz on the first circuit to 76 to 105 pA/√Hz, so the tail's FM term lies 8 dB or more below the −114 dBc/Hz that the specification allows for the whole phase noise. It misses the plan's own budget of −124 dBc/Hz at tt by up to 0.7 dB, and stays pending after three recorded attempts. In band 0 the bench's tail noise includes the slice, whose current MSB passes into CT. The sensitivity is 7.8 to 12.1 MHz/mA, against 8.3 to 15.4 MHz/mA on the stacked core, whose worst term was −121.4 dBc/Hz. Scratch runs on the stacked core's extraction (note on the tail's noise) show why the term is hard to lower: the tail's noise at 1 MHz is mostly the mirror's channel thermal noise, within about 0.5 dB of what a first-order filter with a corner of 300 kHz or more allows with IREF at 100 µA and the tail's V_DS, and at tt the carrier follows the current-limited amplitude.

The tail's noise at twice the carrier reaches the pair's sources (tail2f0 bench, same runs, VTUNE 0.9 V). The bench holds CS at its operating point for one figure and lets it free for the other, and keeps only the tail stack's share of the .noise current:

| Tail noise current at 2f0 | Band | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Into CS held at its operating point (tail_held_pa) | 0 | 38.5 pA/√Hz | 35.9 pA/√Hz | 40.5 pA/√Hz |
| | 1 | 42.6 pA/√Hz | 39.6 pA/√Hz | 44.7 pA/√Hz |
| Into the pair's sources, CS free (tail_pair_pa) | 0 | 9.3 pA/√Hz | 9.0 pA/√Hz | 9.6 pA/√Hz |
| | 1 | 10.4 pA/√Hz | 9.9 pA/√Hz | 11.0 pA/√Hz |

Without CSA and CSB, on the stacked core's extraction, 22.0 pA/√Hz entered the pair at tt in band 0 and 24.6 pA/√Hz in band 1 (the same bench), so at tt the capacitors cut it by 7.5 dB in band 0 and 7.4 dB in band 1. Their cost was taken in scratch osc runs of the stacked core's extraction with the two capacitors added to the netlist (the osc deck of the time with its 1.0 to 2.0 µs window, run in ngspice directly rather than through signoff, decks not kept): at ss_cold, band 1, VTUNE 1.6 V the swing rose from 798 to 854 mV, start-up stayed at 74 ns, the carrier fell 8.5 MHz, the spur stayed below −89 dBc and vmax at 1.98 V stayed at 1.9774 V; at ff_hot, band 0, VTUNE 0.2 V the swing rose from 827 to 874 mV and vmax stayed at 1.9770 V. Twice the capacitance raised vmax to 1.9793 V at ff_hot, so 2.5 pF a side was drawn.

## Pins of kt_vco

| Pin | Kind | Range | Bench source |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | 1 Ω series resistance |
| EN | static input | 0 or VDD, high oscillates | 1 kΩ, 100 ps edges |
| BAND | static input | 0 or VDD, high selects the low band | 1 kΩ |
| VTUNE | analog input | 0.2 to 1.6 V | 1 kΩ |
| VREF | bias input | 0.1 V | 1 kΩ (50 Ω in the tuning bench, see Benches) |
| IREF | bias input | 100 µA into the pin, 0 powers the macro down | current source from VDD, 1 MΩ in parallel |
| OUTP, OUTN | outputs | differential swing at least 300 mV peak | 100 fF MIM each to VSS |

EN is a fast enable, not a power-down. While EN is low, ENB pulls VG to VSS so the pair is off and its loop gain is zero, and a keeper nfet from CT to the pair's common source carries the tail current, so CT stays where it runs. Removing IREF powers the macro down. The tail settles through its filter and the cascode bias through its own (a time constant of about 2 µs), so EN must rise only after IREF has been applied for at least 10 µs (see the power-up record). The keeper's gate follows ENB through about 58 ns (RK and CK), so when EN rises it lets go of CS only after VG and the pair's gates have risen, and the diode MKD lifts its gate to 1 V within about 15 ns when EN falls (scratch osc run at ss, 85 °C, 1.98 V). The carrier and the swing still relax through the tail filter after EN: from 250 ns after EN to 2 µs the carrier moves by −0.20 MHz at tt (band 1, VTUNE 0.9 V) and +0.87 MHz at ss_cold (band 1, VTUNE 0.5 V), in scratch osc runs of 2.1 µs on the extracted core (note on the tail's settling after EN).

## Blocks

Each leaf block is an xschem schematic in `xschem/`, drawn with wires in the usual topology and with the reason for each device's size written beside it. The schematics are the sources, and you change a size by editing W, L and nf of a transistor or W and L of a MIM capacitor in xschem. Because the netlist carries the junction areas and perimeters of each MOS (ad, as, pd, ps, nrd, nrs) as plain numbers, you must update them whenever you change W or nf, using the formulas in the kit's symbol. `tests/test_schematics.py` checks them against W and nf. Keep each block's symbol and its pin order, because the blocks above and the benches depend on them. `xschem/netlist.sh` netlists kt_core and kt_buffer into `build/netlist/`, and `spice/kt_vco.spice` joins the core, the buffer and the inductor model `models/kt_ind.spice`. No schematic holds estimated capacitors, because every row runs on the extracted core; the route from the tank to the buffer, which is not drawn, is estimated in `spice/kt_vco.spice` as 100 fF each side.

| Block | Contents |
|---|---|
| kt_pair | M1, M2, divider C1 and C2 per side, gate bias R_g, common-source capacitors CSA and CSB, keeper from CT to the common source |
| kt_tail | long-channel mirror of one 95 µm unit (reference diode, tail, band slice, pfet-mirror feed), filter resistor, cascodes, cascode bias with its RC filter, band-slice switches (MSW into CS in band 1, the nfet MSB into CT in band 0), the band inverter that drives MSB's gate and the MOS capacitor MBC across its input and output, VG replica fed from a pfet mirror, EN divider and inverter |
| kt_varactor | Cc per side, two pfet_01v8 varactors per side (L = 0.15 µm), R_b, VREF decoupling |
| kt_band | C_b per side, nfet switch and pull-downs, gate divider from BAND, off-state bias to CT |
| kt_fixed | fixed tank capacitance: per node a coupling MIM and an nfet MOS capacitor (290 µm at L = 0.5 µm) in strong inversion, gates biased at 0.78 VDD |
| kt_core | the five blocks, RCM, and the keeper's gate network (RK, CK and the diode MKD) |
| kt_buffer | input MIM divider, CS nfet pair biased from NBIAS, res_high_po loads |

## Divider ratio

The divider ratio n is the noise-matching knob of the reference thesis (Monolithic RF LC voltage-controlled oscillator, §3.2, equations 3.5 to 3.12). The noise bench sweeps C2 at the DC operating point with EN high (band 0, VTUNE 0.9 V), measures n as the ratio of tank to gate swing at resonance, the start-up loop gain LG and the tank's loss resistance R by .ac, and the short-circuit noise current of the active circuit into the tank by .noise. F = 1 + R s_other/4kT + R s_pair/(4kT LG), where s_pair is the pair's channel noise and s_other the rest of the pair, the tail and RCM. The tail's own term, γ(4/9) g_m,tail R after Rael and Abidi (CICC 2000), is printed beside F. The table comes from `make noise-sweep` on the revised circuit (record `doc/records/noise.txt`, schematic netlists).

| n (tt) | F at tt | LG at tt | F at ss_cold | LG at ss_cold |
|---|---|---|---|---|
| 1.40 | 4.85 dB | 2.38 | 5.09 dB | 2.66 |
| 1.49 (drawn) | 5.05 dB | 2.18 | 5.22 dB | 2.52 |
| 1.61 | 5.27 dB | 1.99 | 5.51 dB | 2.23 |
| 1.82 | 5.67 dB | 1.70 | 5.91 dB | 1.91 |
| 2.03 | 6.04 dB | 1.48 | 6.28 dB | 1.67 |
| 2.24 | 6.40 dB | 1.31 | 6.63 dB | 1.48 |
| 2.55 | 6.89 dB | 1.11 | 7.12 dB | 1.26 |
| 3.08 | 7.65 dB | 0.88 | 7.86 dB | 1.00 |

At the drawn n the tail's term is 4.04 at tt and 4.62 at ss_cold, so F with the tail's upconverted noise counted is 8.6 dB at tt and 9.0 dB at ss_cold. The ss_cold column's n is that corner's own (1.46 drawn).

The pair's noise dominates, and for an ideal pair it grows as γn, so F rises with n over the whole range. The MOS pair's input noise current is small, so the thesis's optimum lies below n = 1.3, which the drawn C1 cannot reach (C2 would fall below 20 fF). n = 1.5 sits at the lower bound that the voltage plan sets: at ss_cold, 1.62 V, band 1 and VTUNE 1.6 V the on device keeps only 0.13 V of V_DS at the tank's trough (`doc/records/crossing.txt`), and a smaller n raises the gate swing and drives it further into triode for 0.2 dB of F. The upper bound, a loop gain of 2 at ss_cold, lies near n = 1.75 in band 0. The row for F (3 dB at tt) is a stretch row and is not met.

## Layout

Each block of the core is drawn by a short Magic Tcl script, `layout/BLOCK.tcl`, which calls the kit's device generators with the sizes typed in it and paints its own wires and vias. The few drawing procs that the scripts share are in `layout/common.tcl`. `make layout` runs every script with Magic in batch and writes `build/layout/BLOCK.mag`, with the generated device cells beside it. The build stops when Magic reports an error on its error stream or a script writes no cell. `doc/plots/kt_core_layout.png` shows the core, and `doc/layout.md` describes each block, its ports and its extracted wiring capacitance.

kt_core is laid out around the inductor's port at the middle of its top edge. TP and TN leave the port on two metal5 rails side by side, 14 µm wide with a 2 µm gap. kt_fixed and kt_pair sit left of the rails, kt_band (upside down) and kt_varactor right of them, and each block joins the rails through a TP and a TN strap along its pad edge, one over the other on metal5 and metal4, within 72 µm of the port. The tail, RCM and the bias sit below and reach the tank blocks only through CS and CT. CT runs on metal3 in the corridor under the rails.

| Block | Size (µm) | Magic DRC | KLayout DRC | LVS |
|---|---|---|---|---|
| kt_pair | 95.26 × 87.80 | 0 errors | 0 errors | match |
| kt_band | 127.65 × 24.23 | 0 errors | 0 errors | match |
| kt_varactor | 127.0 × 202.0 | 0 errors | 0 errors | match |
| kt_fixed | 138.25 × 56.40 | 0 errors | 0 errors | match |
| kt_tail | 298.65 × 453.50 | 0 errors | 0 errors | match |
| kt_core | 311.4 × 705.5 (0.220 mm²) | 0 errors | 0 errors | match (`signoff run signoff/kt_core.toml`) |

The blocks other than kt_core were checked alone, outside the sign-off, with `signoff run --only drc,lvs` on scratch configurations whose schematic is the block's netlist; kt_tail's row is from this drawing, with the nfet MSB, its band inverter and MBC. The core is checked by the sign-off itself.

Magic extracts no inductance, so `layout/kt_core.tcl` records every metal5 and metal4 bar that carries TP or TN between the port and a block's pad, with each block's taps, in `build/layout/kt_core.rails`. `make rails` (run by `make extract`) turns it into an R-L-K network with `scripts/tank_rails.py`: partial self-inductances of rectangular bars and mutual inductances of parallel bars at their geometric mean distance, both after Grover's formulas (Inductance Calculations: Working Formulas and Tables), and the kit's metal resistance. Each block's loop from the port, with its own taps shorted and the others open:

| Tank block | Loop L from the port at 2.44 GHz | Loop R at DC, 27 °C, typical |
|---|---|---|
| kt_pair | 44.1 pH | 0.456 Ω |
| kt_band | 29.0 pH | 0.340 Ω |
| kt_fixed | 28.3 pH | 0.474 Ω |
| kt_varactor | 30.7 pH | 0.464 Ω |

The stacked core of the first drawing had 423 pH to the pair, 333 pH to the band bank and 236 pH to kt_fixed. The rails bench puts the network into the extracted core and runs the loopgain deck with and without it: one mode from 0.1 to 20 GHz at every corner, band and VTUNE end, and a main-mode shift of 0.27 to 0.33 % (rails rows of the sign-off runs above). The straps that overlap to keep the inductance down put 184 fF between TP and TN in the extraction, against 26 fF in the stacked core, and kt_fixed's MOS capacitors went from 370 to 290 µm to take that back.

Magic's sky130A tech also counts metal4 over metal3 (84.03 aF/µm²) inside every MIM, through the capm plate that shields the two plates from each other, which adds about 4 % to each MIM in the extraction. `make extract` writes a copy of the merged extraction in which `scripts/mim_overlap.py` removes exactly the MIM's area times 84.03 aF/µm² between its two plates, and nothing else (`build/extracted/kt_core.corrected.spice`). The script fails when a plate pair's wiring capacitor is smaller than that. The sign-off stays on the kit's extraction, and `signoff/kt_corrected.toml` holds the function and band-edge rows on the copy.

## Using the project

You need the sign-off command `signoff` (installed on the project's machines), ngspice, xschem, Magic, netgen and the SKY130 kit under `PDK_ROOT`, and Python 3.11 with numpy, scipy, matplotlib and pytest. The Makefile installs the Python packages on first use.

| Command | What it does |
|---|---|
| `make` | netlists the schematics, runs the osc bench at typical (band 1, VTUNE 0.9 V) and prints frequency, swing and start-up, and plots the output spectrum into `doc/plots/spectrum_tt.png` |
| `make layout` | draws the layout blocks and the core with Magic into `build/layout/`, with the core's rails in `build/layout/kt_core.rails` (see Layout) |
| `make rails` | computes the tank rails' network `build/rails/kt_rails.spice` and its loop table `build/rails/kt_rails.md` |
| `make extract` | extracts the drawn core with `signoff extract`, merges its fingers into `build/extracted/kt_core.merged.spice`, the netlist that the benches simulate, and writes the MIM-corrected copy `build/extracted/kt_core.corrected.spice` |
| `make layout-plot` | plots the core's layout into `doc/plots/kt_core_layout.png` (needs `PYTHON_EXE` with the klayout module) |
| `make test` | runs the tests in `tests/`, then `signoff run` on every configuration in `signoff/` |
| `make records` | runs the records outside CI into `doc/records/` (see Records) |

`make test` runs the models configuration `signoff/kobold_tank.toml` on every core and, beside it at a lower priority, the other configurations (`kt_core`, `kt_corrected`, `kt_crossings`) on three eighths of the cores each, so that they use what the models configuration leaves idle; it prints each log when all are done. The sign-off's last line is its verdict. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Benches

Every bench is a plain ngspice deck in `benches/`, with its measurement code in `measure/` and its tests in `tests/`. The rails and tail2f0 benches are command benches, which edit the extracted core before they run a deck. The times are for one run of the extracted core, from the run folders of the sign-off runs of commit 3a4edcf, where the configurations ran one after another and eight runs shared the machine. Run alone on this machine, one osc run (a scratch run of the deck at tt, band 1, VTUNE 0.9 V, on the drawing with the nfet MSB, its band inverter and MBC) took 95 CPU seconds with a trnoise start-up source and 99 CPU seconds with the earlier constant one; the seeded source now in the deck was not timed alone.

| Bench | Analysis | Figures | Runs in a sign-off | Time a run |
|---|---|---|---|---|
| osc | 1.45 µs transient from EN (low at 1.4 µs), 4 ps step, seeded start-up noise across the tank (Gaussian samples of 1 µA rms held for 100 ps, 12.5 to 12.8 pA/√Hz from 2.4 to 2.7 GHz) | freq_ghz, startup_ns, spur_dbc, drift_mhz, swing_mv, idd_ma, vmax_v | 46 | about 65 s |
| tuning | one transient of 1.63 µs per band, VTUNE stepping from 1.6 down to 0.2 V by 0.1 V every 90 ns | f_low_ghz, f_high_ghz, overlap_mhz, knee_v, kvco_peak_mhz_per_v | 3 | about 130 s |
| pushing | three transients at 1.62, 1.80 and 1.98 V | pushing_mhz_per_v | 6 | about 50 s |
| loopgain | .ac with EN high, with IREF at zero and with EN low | loop_gain, modes, loop_gain_off | 12 | about 1 s |
| rails | the loopgain deck on the extracted core with and without the rails' network | modes, shift_pct, main_f_ghz, second_f_ghz, second_loop_gain | 12 | about 3 s |
| tail | .ac from IREF to the tail current, .noise at CT | filter_corner_khz, gm_tail_ms | 3 | about 1 s |
| tail2f0 | .noise at 2f0 of the current into CS held by a probe, and into the pair's sources with CS free | tail_held_pa, tail_pair_pa, f2_ghz | 6 | about 2 s |
| noise | .ac and .noise over n | f_db | 1 | about 1 s |
| fm | .ac and .noise at CT with EN high, then a 2.5 µs transient from EN (4 ps step, a constant current of a few nA across the tank, so the oscillation starts from EN's step) with a 45 µA, 1 MHz sine from CS to VSS from 300 ns | tail_noise_pa, df_di_1mhz_mhz_per_ma, fm_tail_dbc, carrier_ghz, deviation_khz | 6 | about 155 s |

The osc bench also runs 12 times in `kt_corrected.toml` and 16 times in `kt_crossings.toml`, and the planted buffer fault reruns one typical point. A whole `.ci/run` (package installs, the tests, netlists, layout, extraction, and the four sign-off configurations with their planted faults) took 1459 to 1517 s on this machine's 8 cores and 9,052 to 9,600 CPU seconds (user plus system, which it prints at its end) on fresh clones of commits 4529a6a, 9c6ac4c and 8649a1e with an empty HOME, and 2254 s and 14,275 CPU seconds on a fresh clone of commit fc83018 (345 tests in 243 s), the drawing with the nfet MSB, its band inverter and MBC, whose osc deck then had a trnoise start-up source. That is 59 % over the 9,000 CPU seconds that the project holds CI to and 629 s over 25 minutes, and stays listed in `signoff/pending`. Side by side on this machine, one osc run took 88 CPU seconds on the drawing with the pfet MSB and 99 on this drawing (ff, −40 °C, 1.98 V, res and cap low, band 1, VTUNE 0.2 V), and the seeded source now in the deck adds about 5 % to a run.

The measurements written inside the decks themselves (the tail's corner, gain, g_m and noise, the fm bench's CT response, the noise bench's resonance, divider ratio and loop gain, the tuning bench's periods, the pushing bench's largest slope, the enable record's swing, periods and gate mean, the crossing record's device figures, margins and troughs, the supply-step record's frequency steps and the power-up record's settling time) are tested by `tests/test_decks.py`, which runs each deck unchanged on a stand-in for kt_vco with known answers (`tests/cases/deck_stub_linear.spice`, `tests/cases/deck_stub_oscillating.spice`, `tests/cases/deck_stub_devices.spice`). The tail2f0 bench is tested on a linear stand-in of its own (`tests/cases/tail_2f0_stub_core.spice`), whose tail is one noisy resistor, and the rails bench's netlist edit and network on small netlists. A point where the tank does not oscillate is written as 0 GHz by the tuning deck, which its post rejects, and leaves the pushing deck without a figure.

The osc bench reads the frequency from zero crossings over 1.0 to 1.4 µs, the spur from a Blackman-Harris FFT over the same window with the main lobes of the carrier and its harmonics left out, the swing as half the differential peak-to-peak over the last 100 ns of that window, and vmax_v as the largest voltage between any two terminals of any device in the macro over the whole run, naming the device in its log. The window starts 950 ns after EN, because the carrier and the swing relax through the tail filter after EN. Against the earlier 1.0 to 2.0 µs window, in scratch runs of both decks on the stacked core's extraction at five points and two mismatch samples (configurations and logs not kept), the frequency moved by at most 0.07 MHz, less than the earlier window's own drift, the swing by −0.2 to +3.0 mV and vmax not at all, and a −40 dBc line is still read within 0.5 dB from 13 MHz away from the carrier (2.5 MHz bins). The tuning bench takes each band's top as its lowest frequency between VTUNE = 0.2 V and its knee, because a synthesizer loop working on the falling branch can latch at the low rail above that. It reads each VTUNE step over 40 periods from 70 ns after the step, and drives VREF through 50 Ω so that the charge of each step leaves VREF within nanoseconds; no DC current flows into VREF, and with VREF driven stiff the settled frequencies agreed within 14 kHz with those through 1 kΩ. With VREF driven stiff, in scratch runs on the stacked core's extraction at tt and ss_cold (not kept), the stepped bench gave f_low and f_high within 0.5 MHz, the overlap within 1.7 MHz, the same knee and the peak KVCO within 1.5 MHz/V of the earlier bench, which ran one transient per point; the 50 Ω source was set afterwards and was not compared that way.

The fm bench measures how the tail current's noise at 1 MHz offset frequency-modulates the carrier. Its tail_noise_pa is the .noise density at CT divided by CT's response to the tail current at 1 MHz, from an .ac driven through IREF, and the log lists the devices that contribute most. In the transient, the period of every carrier cycle is taken from spline-interpolated rising zero crossings of the tank voltage, from 200 ns after the injection starts to the end of the run. A 1 MHz sine with an offset and a linear drift is fitted to the cycle frequencies, and its amplitude divided by the injected amplitude is df_di_1mhz_mhz_per_ma. The figure is a magnitude, and the log gives its phase against the injected current. With S_f = (df/dI · i_n)² the one-sided frequency noise, fm_tail_dbc = 10 log10(S_f / (2 f_m²)) at f_m = 1 MHz. Because ngspice's devices are silent in transient, this is an estimate from .noise. The injected 45 µA is 1.1 to 1.5 % of the tail current, which is 3.1 to 4.1 mA over the corners and bands. The bench fails when the tank does not oscillate through the whole fit window or an input is missing.

The tail2f0 bench moves the pair's sources from CS to a net of their own through a zero-volt probe, and puts a second probe in series with 1 F from CS to VSS, which holds CS at its operating point above a few hertz. At twice the tank's small-signal resonance it takes the .noise current through the hold probe, then, with the 1 F set to nothing, through the pair's probe, and keeps the share of the tail's devices (those on the tail's nets) in each. The small-signal loopgain bench cannot see CSA and CSB, because CS is a virtual ground for its differential drive.

## Records

The records outside CI are in `doc/records/`, each with the command that made it and the netlists it simulated.

| Record | What it shows | Result |
|---|---|---|
| `rails_osc.txt` | the osc bench with and without the rails' network at both bands and both VTUNE ends of tt, ss_cold and ff_hot (kit's extraction; trnoise start-up source, not rerun with the seeded one) | the rails lower the carrier by 0.30 to 0.37 % and the swing by 15 to 33 mV; with them the bottom of the low band lies at 2.2277 to 2.3068 GHz and the top of the high band at 2.5557 to 2.5980 GHz |
| `crossings_corrected_osc.txt` | the crossing configuration's osc bench at its seven corners on the MIM-corrected copy (trnoise start-up source, not rerun with the seeded one) | the bottom of the low band 2.2441 to 2.3431 GHz, the top of the high band 2.5649 to 2.6416 GHz, swing at least 727 mV, vmax at most 1.9776 V (the EN pin, or BGT against BGN in band 0 at ss) |
| `vmax_hv.txt` | the osc bench at 1.98 V at −40, 27 and 85 °C at tt, ss_cold and ff_hot, each with its own passives, both bands and both VTUNE ends (kit's extraction; trnoise start-up source, not rerun with the seeded one) | vmax 1.9768 to 1.9776 V at all 36 points, the EN pin, or BGT against BGN in band 0 at ss, −40 °C; its exit status is 1 because the edge-margin rows, each bound to one band end, are judged at every point of this run |
| `tank_capacitance.txt` | the extracted wiring capacitance of the tank and bottom-plate nodes against the estimates they replace (redrawn core, before MSB, the band inverter, MBC and the keeper's gate network, which do not touch the tank nodes; not rerun) | see below |
| `noise.txt` | the divider sweep at tt and ss_cold (schematic, before the core was drawn) | the table above |
| `crossing.txt` | band 1, VTUNE 1.6 V at tt, ss_cold and ff_hot: the pair's g_m and g_ds, the tail's and cascode's V_DS margins and the on device's V_DS at the trough (schematic, which it needs for the device probes) | at ss_cold: g_m 36.0 mS, g_ds 1.64 mS, V_DS 0.130 V at the trough; margins over V_DSsat of at least 0.045 V for the tail and 0.088 V for the cascode |
| `crossings_loopgain.txt`, `crossings_tail.txt`, `crossings_osc.txt` | the crossing configuration's benches at its seven corners (kit's extraction; the osc runs with a trnoise start-up source, not rerun with the seeded one; the crossing configuration's rows in CI give the seeded runs), the filter corner in both bands | every row met: loop gain at least 1.76, filter corner at least 302.3 kHz (ss, 85 °C, 1.62 V, res and cap low, band 0), the bottom of the low band 2.2322 to 2.3269 GHz, the top of the high band 2.5569 to 2.6301 GHz, swing at least 723 mV, vmax at most 1.9776 V |
| `powerup.txt` | IREF from 0 to 100 µA at 1.98 V, VTUNE 1.6 V, band 1, over 0.3 ms at every corner, with vmax and its device and the time until CT settles (stacked core's schematic, not rerun) | CT within 1 % of its fall 2.3 to 2.7 µs after IREF; vmax equals the supply |
| `enable.txt` | a kick 200 ns before EN, then 20 µs after EN with the varactor gate and the frequency (first circuit, not rerun) | no swing before EN; its claim that the carrier is within 0.1 MHz of its final value from 250 ns after EN does not hold for the extracted core (note on the tail's settling after EN) |
| `supply_step.txt` | a 10 mV step of VDD at 1.5 µs (first circuit, not rerun) | 0.83 MHz within 40 ns, 0.17 MHz after 0.8 µs |

The tank capacitance record shows where the drawn core differs from the capacitance plan. Each tank node carries 966 (TN) to 982 fF (TP) of wiring in all, against the 50 fF that the schematic estimated. Most of it lies in parallel with the coupling MIMs (304 fF from TP to the varactor gate and 247 fF to kt_fixed's gate), because Magic counts metal4 over metal3 inside each MIM as wiring, which the corrected copy removes. The overlapping straps put 184 fF between TP and TN, the pair's drain carries 76 fF to CS and 68 fF to the opposite gate, and TP and TN see 54 and 44 fF to VSS. The bottom plates of Cc carry 62 fF to VSS against the 280 fF estimated, and those of kt_fixed 153 fF against 280 fF.

## Status

The open items are in `signoff/pending`, which CI prints: the tail's FM term (unmet after three attempts, −123.26 dBc/Hz, best −123.28 dBc/Hz on the drawing with the pfet MSB), the model with its rows and its fault, the datasheet, the VREF filter, and four items of the project's own (the slice cascode's headroom at one crossing, the loop gain when hot, the settling after EN, and CI's CPU time, 59 % over its bound in the last clean-clone run). Two faults are planted, each a patch applied to a copy: the width of the buffer's two load resistors typed ten times too wide (`tests/faults/buffer_load_width_slip.patch`, which the swing_typical_mv row must catch on the schematic buffer), and the via4 array of the right-hand TP strap drawn under the TN rail (`tests/faults/tp_rail_vias_dropped.patch`, which LVS must catch as TP shorted to TN). Design failures met on the way are in `doc/notes/`, and the design review with its tests is in `doc/design_review.rst`.
