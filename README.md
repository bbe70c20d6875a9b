# KOBOLD-TANK

KOBOLD-TANK is a fully differential 2.4 GHz LC VCO hard macro on SKY130 for the frequency synthesizer of a wireless microcontroller. A cross-coupled nfet_01v8 pair is driven from the opposite tank nodes through a cap_mim_m3_1 divider of ratio n, which is chosen to minimise the active circuit's noise factor while keeping a start-up loop gain of at least two at the slow, cold corner. The tank is a 2 nH differential inductor (a lumped model with Q = 10 at 2.44 GHz, outside the drawn core), a pair of AC-coupled pfet_01v8 varactors on VTUNE and a one-bit MIM bank on BAND. A cascode nfet mirror with an RC filter sets the tail current from IREF, and a pseudo-differential common-source buffer drives the 100 fF input of the synthesizer's divider.

The core (pair, divider, varactors with their coupling capacitors, band bank, fixed capacitance, tail and RCM) is drawn in Magic Tcl, is DRC and LVS clean, and every row of the specification that names extracted transistors is simulated on the extracted core with the inductor model attached. The buffer stays a schematic with estimated wire loads. The Python model and the datasheet come next, and what is not met or not built stands in `signoff/pending`.

## Block diagram

```
   VDD ──RCM 139 Ω──┬── CT
                    │
        ┌──── kt_ind: 2.0 nH differential, Q 10 at 2.44 GHz ────┐
        TP                                                      TN
        ├── kt_varactor: Cc 6.96 pF ─ pfet (S, D, n-well on VTUNE) ─ Cc ┤  gates on VREF through 1 kΩ
        ├── kt_band:     C_b 0.50 pF ─ nfet switch on BAND ─ C_b ───────┤  off bias from CT
        ├── kt_fixed:    CX 5.6 pF ─ nfet MOS capacitor (gate at 0.78 VDD) per node, about 1.1 pF in series
        ├── kt_pair:     M1, M2 300 µm; C1 1.46 pF to the opposite gate, C2 to VSS; R_g 5 kΩ from VG
        │                keeper nfet from CT to CS, on while EN is low
        │   kt_tail:     long-channel IREF mirror (L 7.5 µm), RC filter in its gates, filtered cascode bias,
        │                cascode, BAND slice, EN inverter; gives VG, NBIAS, ENB
        └── kt_buffer:   input MIM divider, CS nfet pair on NBIAS, poly loads ── OUTP / OUTN (100 fF each)
```

## Results

The rows of the specification that name extracted transistors are judged on the extracted core (`make extract`, fingers merged) with the inductor model attached and the buffer's schematic. The figures below come from the sign-off run of `.ci/run` on a clean clone of commit 92ab930 (the same figures as the earlier clean-clone run of 3bc2128), at the corners of the specification: tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, −40 °C, res and cap high) and ff_hot (ff, 1.98 V, 85 °C, res and cap low). Where a row holds at several points, the worst is given.

| Row | Limit | Worst figure | Where | Bench | Status |
|---|---|---|---|---|---|
| function_typical | 2.2 to 2.7 GHz | 2.3622 GHz (band 1), 2.4853 GHz (band 0) | tt, VTUNE 0.9 V | osc | met |
| function_corners | 2.2 to 2.7 GHz | 2.2522 GHz | ss_cold, band 1, VTUNE 1.6 V | osc | met |
| startup_ns | at most 1000 ns | 74.4 ns | ss_cold, band 1, VTUNE 1.6 V | osc | met |
| spur_dbc | at most −40 dBc | −89.8 dBc | ff_hot, band 1, VTUNE 0.2 V | osc | met |
| startup_ns_mismatch, spur_dbc_mismatch | as above, 10 samples a band | 67.7 ns, −89.1 dBc (20 samples) | tt, VTUNE 0.9 V | osc | met |
| loop_gain | at least 2 | 2.47 (band 0, VTUNE 1.6 V) | ss_cold | loopgain | met |
| modes | exactly 1 | 1 | every corner, band and VTUNE end | loopgain | met |
| f_low_ghz | at most 2.36 GHz | 2.3330 GHz | ff_hot | tuning | met |
| f_high_ghz | at least 2.50 GHz | 2.5952 GHz | ss_cold | tuning | met |
| overlap_mhz | at least 20 MHz | 58.2 MHz | ss_cold | tuning | met |
| swing_mv | at least 300 mV | 744 mV | ff_hot, band 0, VTUNE 1.6 V | osc | met |
| idd_ma | at most 8 mA at tt | 6.77 mA | tt, band 1, VTUNE 0.2 V | osc | met |
| pushing_mhz_per_v | at most 30 MHz/V | 20.0 MHz/V | ss_cold, band 1 | pushing | met |
| vmax_v | at most 1.98 V at 1.98 V | 1.9774 V (the EN pin against the substrate) | ss_cold, 1.98 V | osc | met |
| filter_corner_khz | at least 300 kHz | 325 kHz | ff_hot | tail | met |
| pn_1mhz_dbc | at most −114 dBc/Hz | not built | | model | pending |
| freq_error_pct | at most 1 % | not built | | model | pending |
| f_db (stretch) | at most 3 dB at tt | 4.97 dB | tt, band 0, VTUNE 0.9 V | noise | printed, unmet |
| pn_1mhz_dbc_stretch | at most −119 dBc/Hz | not built | | model | printed |

Other figures of the same run:

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Band 1 (low band), VTUNE 1.6 to 0.2 V | 2.2917 to 2.4800 GHz | 2.2522 to 2.4342 GHz | 2.3330 to 2.5046 GHz | tuning |
| Band 0 (high band), VTUNE 1.6 to 0.2 V | 2.4044 to 2.6248 GHz | 2.3760 to 2.5952 GHz | 2.4376 to 2.6362 GHz | tuning |
| Knee of the tuning curve (knee_v) | 0.2 V | 0.5 V | 0.2 V | tuning |
| Peak KVCO | 339 MHz/V | 404 MHz/V | 287 MHz/V | tuning |
| Tail transconductance, band 1 | 43.0 mS | 49.9 mS | 38.6 mS | tail |
| Tail current noise at 1 MHz, band 1 | 100 pA/√Hz | 96 pA/√Hz | 105 pA/√Hz | tail |
| Varactor gate per volt of CT at 1 MHz | 0.134 | 0.153 | 0.116 | tail |
| Start-up loop gain, EN low (loop_gain_off) | below 0.001 | below 0.001 | below 0.001 | loopgain |

signoff's own table calls these rows met "on the schematic" because the buffer is still simulated from its schematic. The core is the extracted one, as its log notes.

The project's own rows:

| Row | Bound | Worst figure | Where | Bench | Status |
|---|---|---|---|---|---|
| fm_tail_dbc (`kobold_tank.toml`) | at most −124 dBc/Hz, the plan's budget | −121.4 dBc/Hz | tt, band 0, VTUNE 0.9 V | fm | unmet, pending |
| core_loop_gain (`kt_core.toml`, locked) | at least 2 | 2.47 (band 0, VTUNE 1.6 V) | ss_cold | loopgain on kt_core | met |
| crossing_loop_gain (`kt_crossings.toml`) | at least 1.5 | 1.83 | ff, 85 °C, 1.62 V, band 0, VTUNE 1.6 V | loopgain | met |
| crossing_filter_corner_khz | at least 300 kHz | 309 kHz | ss, 85 °C, 1.62 V, res and cap low | tail | met |
| crossing_low_edge_ghz, crossing_high_edge_ghz | 2.2 to 2.36 GHz, 2.5 to 2.7 GHz | 2.2422 to 2.3388 GHz, 2.5845 to 2.6599 GHz | the six crossings | osc | met |
| crossing swing and vmax rows | at least 300 mV, at most 1.98 V | 692 mV, 1.9776 V | ff, 85 °C, 1.62 V; ff, −40 °C, 1.98 V | osc | met |

The FM figures at VTUNE 0.9 V:

| FM figure | Band | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Tail current noise at 1 MHz (tail_noise_pa) | 0 | 78 pA/√Hz | 75 pA/√Hz | 82 pA/√Hz |
| | 1 | 100 pA/√Hz | 96 pA/√Hz | 105 pA/√Hz |
| FM sensitivity at 1 MHz (df_di_1mhz_mhz_per_ma) | 0 | 15.4 MHz/mA | 8.5 MHz/mA | 12.1 MHz/mA |
| | 1 | 11.5 MHz/mA | 10.6 MHz/mA | 8.3 MHz/mA |
| Tail FM term at 1 MHz (fm_tail_dbc) | 0 | −121.4 dBc/Hz | −126.9 dBc/Hz | −123.1 dBc/Hz |
| | 1 | −121.8 dBc/Hz | −122.9 dBc/Hz | −124.2 dBc/Hz |

The tail's noise at 1 MHz fell by 12 to 14 dB from the first circuit (345 to 518 pA/√Hz), so the tail's FM term now lies 7 dB or more below the −114 dBc/Hz that the specification allows for the whole phase noise. It still misses the plan's own budget of −124 dBc/Hz by up to 2.6 dB, because the carrier's sensitivity to the tail current is 8 to 15 MHz/mA on the extracted core, and it stays pending after three recorded attempts. Scratch runs on the extracted netlist (note on the tail's noise) show why: the tail's noise at 1 MHz is mostly the mirror's channel thermal noise, within about 0.5 dB of what a first-order filter with a corner of 300 kHz or more allows with IREF at 100 µA and the tail's V_DS; and at tt the carrier follows the current-limited amplitude (about 5 MHz/mA through the varactors in band 0 and about 9 MHz/mA through the rest, taken to be the pair), while in band 1 at ss_cold it follows CT through the varactor gates. The third attempt, a four times larger cascode-bias filter capacitor with mirror fingers added as filter capacitance, gained 0.2 to 0.9 dB (worst −121.55 dBc/Hz) and was not drawn.

The bands keep their margins from the edges: the bottom of the low band lies between 2.2522 GHz (ss_cold) and 2.3330 GHz (ff_hot), against 2.2 and 2.36 GHz, and the top of the high band between 2.5947 and 2.6363 GHz, against 2.5 and 2.7 GHz (osc bench, VTUNE 1.6 V and 0.2 V).

## Pins of kt_vco

| Pin | Kind | Range | Bench source |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | 1 Ω series resistance |
| EN | static input | 0 or VDD, high oscillates | 1 kΩ, 100 ps edges |
| BAND | static input | 0 or VDD, high selects the low band | 1 kΩ |
| VTUNE | analog input | 0.2 to 1.6 V | 1 kΩ |
| VREF | bias input | 0.1 V | 1 kΩ |
| IREF | bias input | 100 µA into the pin, 0 powers the macro down | current source from VDD, 1 MΩ in parallel |
| OUTP, OUTN | outputs | differential swing at least 300 mV peak | 100 fF MIM each to VSS |

EN is a fast enable, not a power-down. While EN is low, ENB pulls VG to VSS so the pair is off and its loop gain is zero, and a keeper nfet from CT to the pair's common source carries the tail current, so CT stays where it runs. Removing IREF powers the macro down. The tail settles through its filter and the cascode bias through its own (a time constant of about 2 µs), so EN must rise only after IREF has been applied for at least 10 µs (see the power-up record).

## Blocks

Each leaf block is an xschem schematic in `xschem/`, drawn with wires in the usual topology and with the reason for each device's size written beside it. The schematics are the sources, and you change a size by editing W, L and nf of a transistor or W and L of a MIM capacitor in xschem. Because the netlist carries the junction areas and perimeters of each MOS (ad, as, pd, ps, nrd, nrs) as plain numbers, you must update them whenever you change W or nf, using the formulas in the kit's symbol. `tests/test_schematics.py` checks them against W and nf. Keep each block's symbol and its pin order, because the blocks above and the benches depend on them. `xschem/netlist.sh` netlists kt_core and kt_buffer into `build/netlist/`, and `spice/kt_vco.spice` joins the core, the buffer and the inductor model `models/kt_ind.spice`. No schematic holds estimated capacitors any more, because every row runs on the extracted core; the route from the tank to the buffer, which is not drawn, is estimated in `spice/kt_vco.spice` as 100 fF each side.

| Block | Contents |
|---|---|
| kt_pair | M1, M2, divider C1 and C2 per side, gate bias R_g, keeper from CT to the common source |
| kt_tail | long-channel mirror of one 95 µm unit (reference diode, tail, band slice, pfet-mirror feed), filter resistor, cascodes, cascode bias with its RC filter, band-slice switch, VG replica fed from a pfet mirror, EN divider and inverter |
| kt_varactor | Cc per side, two pfet_01v8 varactors per side (L = 0.15 µm), R_b, VREF decoupling |
| kt_band | C_b per side, nfet switch and pull-downs, gate divider from BAND, off-state bias to CT |
| kt_fixed | fixed tank capacitance: per node a coupling MIM and an nfet MOS capacitor in strong inversion, gates biased at 0.78 VDD |
| kt_core | the five blocks and RCM |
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

Each block of the core is drawn by a short Magic Tcl script, `layout/BLOCK.tcl`, which calls the kit's device generators with the sizes typed in it and paints its own wires and vias. The few drawing procs that the scripts share are in `layout/common.tcl`. `make layout` runs every script with Magic in batch and writes `build/layout/BLOCK.mag`, with the generated device cells beside it. The build stops when Magic reports an error on its error stream or a script writes no cell. kt_core places one subcell per block with RCM and paints the tank rails, the centre tap and the wiring between the blocks. `doc/plots/kt_core_layout.png` shows it.

| Block | Size (µm) | Magic DRC | KLayout DRC | LVS |
|---|---|---|---|---|
| kt_pair | 95.26 × 51.10 | 0 errors | 0 errors | match |
| kt_band | 49.00 × 70.20 | 0 errors | 0 errors | match |
| kt_varactor | 127.0 × 202.0 | 0 errors | 0 errors | match |
| kt_fixed | 138.0 × 71.6 | 0 errors | 0 errors | match |
| kt_tail | 298.65 × 453.50 | 0 errors | 0 errors | match |
| kt_core | 312.0 × 883.5 | 0 errors | 0 errors | match (`signoff run signoff/kt_core.toml`) |

The blocks were checked alone, outside the sign-off, with `signoff extract` on a scratch configuration whose schematic is the block's netlist without its estimated capacitors. The core is checked by the sign-off itself. `doc/layout.md` describes each block, its ports and its extracted wiring capacitance.

## Using the project

You need the sign-off command `signoff` (installed on the project's machines), ngspice, xschem, Magic and the SKY130 kit under `PDK_ROOT`, and Python 3.11 with numpy, scipy, matplotlib and pytest. The Makefile installs the Python packages on first use.

| Command | What it does |
|---|---|
| `make` | netlists the schematics, runs the osc bench at typical (band 1, VTUNE 0.9 V) and prints frequency, swing and start-up, and plots the output spectrum into `doc/plots/spectrum_tt.png` |
| `make layout` | draws the layout blocks and the core with Magic into `build/layout/` (see Layout) |
| `make extract` | extracts the drawn core with `signoff extract` and merges its fingers into `build/extracted/kt_core.merged.spice`, the netlist that the benches simulate |
| `make layout-plot` | plots the core's layout into `doc/plots/kt_core_layout.png` (needs `PYTHON_EXE` with the klayout module) |
| `make test` | runs the tests in `tests/`, then `signoff run` on every configuration in `signoff/` |
| `make records` | runs the records outside CI into `doc/records/` (divider sweep, enable, power-up, supply step, crossing, and the crossing configuration's benches) |

The sign-off's last line is its verdict. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Benches

Every bench is a plain ngspice deck in `benches/`, with its measurement code in `measure/` and its tests in `tests/`. The times are for one run of the extracted core on one core of this machine, from the run folders of the clean-clone sign-off, where eight runs shared the machine.

| Bench | Analysis | Figures | Runs in a sign-off | Time a run |
|---|---|---|---|---|
| osc | 2.1 µs transient from EN (low at 2.0 µs), 4 ps step, seeded noise across the tank | freq_ghz, startup_ns, spur_dbc, drift_mhz, swing_mv, idd_ma, vmax_v | 46 | about 180 s |
| tuning | 30 transients of 410 ns, VTUNE 0.2 to 1.6 V in 0.1 V steps in each band | f_low_ghz, f_high_ghz, overlap_mhz, knee_v, kvco_peak_mhz_per_v | 3 | about 875 s |
| pushing | three transients at 1.62, 1.80 and 1.98 V | pushing_mhz_per_v | 6 | about 110 s |
| loopgain | .ac with EN high, with IREF at zero and with EN low | loop_gain, modes, loop_gain_off | 12 | about 1 s |
| tail | .ac from IREF to the tail current, .noise at CT | filter_corner_khz, gm_tail_ms | 3 | about 1 s |
| noise | .ac and .noise over n | f_db | 1 | about 2 s |
| fm | .ac and .noise at CT with EN high, then a 2.5 µs transient from EN (4 ps step, seeded noise across the tank) with a 45 µA, 1 MHz sine from CS to VSS from 300 ns | tail_noise_pa, df_di_1mhz_mhz_per_ma, fm_tail_dbc, carrier_ghz, deviation_khz | 6 | about 175 s |

The measurements written inside the decks themselves (the tail's corner, gain, g_m and noise, the fm bench's CT response, the noise bench's resonance, divider ratio and loop gain, the tuning bench's periods, the pushing bench's largest slope, the enable record's swing, periods and gate mean, the crossing record's device figures, margins and troughs, the supply-step record's frequency steps and the power-up record's settling time) are tested by `tests/test_decks.py`, which runs each deck unchanged on a stand-in for kt_vco with known answers (`tests/cases/deck_stub_linear.spice`, `tests/cases/deck_stub_oscillating.spice`, `tests/cases/deck_stub_devices.spice`). A point where the tank does not oscillate is written as 0 GHz by the tuning deck, which its post rejects, and leaves the pushing deck without a figure.

A whole `.ci/run` (tests, netlists, layout, extraction, and the three sign-off configurations with their planted faults) took 2430 s on this machine's 8 cores, with one ngspice thread a run, on a fresh clone with an empty HOME: 282 s of tests, then 1343 s for the models configuration's rows and 276 s for its fault, and about 310 s for kt_core and 319 s for the crossings. That is above the 30 minutes that CI aims at. The rows and the mismatch samples are the specification's, and the extracted core runs about twice as slow as the schematic did: the models configuration's rows take 46 osc runs of about 180 s and 3 tuning runs of about 875 s (times with eight runs sharing the machine) besides the shorter benches, which kept the eight cores busy for the 1343 s above.

The osc bench reads the frequency from zero crossings over 1.0 to 2.0 µs, the spur from a Blackman-Harris FFT over the same window with the main lobes of the carrier and its harmonics left out, the swing as half the differential peak-to-peak over the last 100 ns of that window, and vmax_v as the largest voltage between any two terminals of any device in the macro over the whole run, naming the device in its log. The tuning bench takes each band's top as its lowest frequency between VTUNE = 0.2 V and its knee, because a synthesizer loop working on the falling branch can latch at the low rail above that.

The fm bench measures how the tail current's noise at 1 MHz offset frequency-modulates the carrier. Its tail_noise_pa is the .noise density at CT divided by CT's response to the tail current at 1 MHz, from an .ac driven through IREF, and the log lists the devices that contribute most. In the transient, the period of every carrier cycle is taken from spline-interpolated rising zero crossings of the tank voltage, from 200 ns after the injection starts to the end of the run. A 1 MHz sine with an offset and a linear drift is fitted to the cycle frequencies, and its amplitude divided by the injected amplitude is df_di_1mhz_mhz_per_ma. The figure is a magnitude, and the log gives its phase against the injected current. With S_f = (df/dI · i_n)² the one-sided frequency noise, fm_tail_dbc = 10 log10(S_f / (2 f_m²)) at f_m = 1 MHz. Because ngspice's devices are silent in transient, this is an estimate from .noise. The injected 45 µA is 1.1 to 1.5 % of the tail current, which is 3.1 to 4.1 mA over the corners and bands. The bench fails when the tank does not oscillate through the whole fit window or an input is missing.

## Records

The records outside CI are in `doc/records/`, each with the command that made it and the netlists it simulated.

| Record | What it shows | Result |
|---|---|---|
| `noise.txt` | the divider sweep at tt and ss_cold (schematic, before the core was drawn) | the table above |
| `crossing.txt` | band 1, VTUNE 1.6 V at tt, ss_cold and ff_hot: the pair's g_m and g_ds, the tail's and cascode's V_DS margins and the on device's V_DS at the trough (schematic, which it needs for the device probes) | at ss_cold: g_m 36.0 mS, g_ds 1.64 mS, V_DS 0.130 V at the trough; margins over V_DSsat of at least 0.045 V for the tail and 0.088 V for the cascode |
| `crossings_loopgain.txt`, `crossings_tail.txt`, `crossings_osc.txt` | the crossing configuration's benches at its six corners (schematic, before the core was drawn) | every row met: loop gain at least 1.71, filter corner at least 317 kHz, the bottom of the low band 2.2252 to 2.3421 GHz, the top of the high band 2.5643 to 2.6634 GHz, swing at least 538 mV, vmax at most 1.9776 V |
| `powerup.txt` | IREF from 0 to 100 µA at 1.98 V, VTUNE 1.6 V, band 1, over 0.3 ms at every corner, with vmax and its device and the time until CT settles | CT within 1 % of its fall 2.3 to 2.7 µs after IREF; vmax equals the supply |
| `tank_capacitance.txt` | the extracted wiring capacitance of the tank and bottom-plate nodes against the estimates they replace | see below |
| `enable.txt` | a kick 200 ns before EN, then 20 µs after EN with the varactor gate and the frequency (first circuit, not rerun) | no swing before EN; from 250 ns after EN the carrier is within 0.1 MHz of its final value |
| `supply_step.txt` | a 10 mV step of VDD at 1.5 µs (first circuit, not rerun) | 0.83 MHz within 40 ns, 0.17 MHz after 0.8 µs |

The tank capacitance record shows where the drawn core differs from the capacitance plan. Each tank node carries about 880 fF of wiring in all, against the 50 fF that the schematic estimated. Most of it lies in parallel with the coupling MIMs (307 fF from TP to the varactor gate and 247 fF to kt_fixed's gate), because Magic counts metal4 over metal3 inside each MIM as wiring, which raises every MIM by about 4 %. The rest is the pair's drain to CS (76 fF) and to the opposite gate (68 fF), the tank rails over VREF's capacitor (66 fF), and 41 fF to VSS. The bottom plates of Cc carry 62 fF to VSS against the 280 fF estimated, and those of kt_fixed 150 fF against 280 fF. The extracted tank is therefore heavier than the schematic. A scratch transient of the extracted core at tt, band 0, VTUNE 0.9 V (deck not kept) put the band about 2.8 % lower, which the smaller MOS capacitor of kt_fixed (370 µm in place of 470 µm) took back.

## Status

The open items are in `signoff/pending`, which CI prints: the tail's FM term (unmet after three attempts, best −121.37 dBc/Hz), the model with its rows and its fault, the datasheet, and two items of the project's own (the slice cascode's headroom at one crossing, and the loop gain when hot). Two faults are planted, each a patch applied to a copy: the width of the buffer's two load resistors typed ten times too wide (`tests/faults/buffer_load_width_slip.patch`, which the swing_mv row must catch on the schematic buffer), and the via4 arrays of the tank rails left out of the core's layout (`tests/faults/tp_rail_vias_dropped.patch`, which LVS must catch). Design failures met on the way are in `doc/notes/`, and the design review with its tests is in `doc/design_review.rst`.
