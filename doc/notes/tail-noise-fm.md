# The tail's low-frequency noise frequency-modulated the carrier

The first circuit's tail current carried 345 to 518 pA/√Hz at 1 MHz (fm bench, both bands, three corners, schematic), and a 1 MHz current injected at CS during oscillation moved the carrier by 5 to 14 MHz/mA. Together they gave an FM term of −108 to −115 dBc/Hz at 1 MHz, above the −114 dBc/Hz that the phase-noise row allows in all. Of the 66 nV/√Hz at CT (tt, band 1), 52 nV was the flicker noise of the reference diode MR (10 by 0.5 µm, mirrored 45 times), which a filter with a corner of 300 kHz or more cuts only threefold at 1 MHz. The filter resistor's thermal noise came next, then MN2's flicker, which reached the tail through the cascode gate VC because MT sat at the edge of saturation.

Scratch runs at tt, band 0, VTUNE 0.9 V (decks not kept in the project) split the sensitivity. With CT held by an ideal 1 µF it rose from 9.9 to 12.1 MHz/mA, so the path from CT through R_CM, Cc and R_b into the varactor gates lowers it. With the varactors replaced by linear capacitors as well it was 7.8 MHz/mA, so about 4 MHz/mA is the varactors' amplitude-to-frequency conversion and the rest comes from the pair. Holding VREF ideal changed it by less than 2 %. The sensitivity is a property of the topology, so the fix went into the noise.

## Fix

The mirror is built from one long unit (nfet_01v8, 95 µm as ten fingers, L = 7.5 µm). MR is two units, MN2 four, MT 64 and MTS 16. The long channel cuts the flicker noise of every mirror device, and the 300 pF of their gates is the filter's capacitance, so the 50 pF MIM is gone and RF is a short res_high_po (2.85 by 1.4 µm, about 300 Ω at tt with its contact heads: 188 Ω of body and 115 Ω of heads in an operating-point run of the extracted core). VC reaches the cascode gates through 93 kΩ with a 20 pF MOS capacitor (a pole near 80 kHz), so the pfet mirror's noise no longer reaches the tail. The cascode bias comes from a diode at a low current density in place of a poly resistor, which leaves the tail at least 0.038 V of V_DS over V_DSsat at tt, ss_cold and ff_hot and at the hot crossings (operating-point runs of the schematic; 0.047 V at tt on the extracted core); at ss, 85 °C and 1.62 V the cascode has none left, an open item.

## Attempts on the FM term

The project holds the term at −124 dBc/Hz or below at every corner (fm_tail_dbc, a row of the project's own). Figures are from the fm bench on the schematic, VTUNE 0.9 V.

| Attempt | Change | tail_noise_pa | fm_tail_dbc, worst |
|---|---|---|---|
| first circuit | | 316 to 518 | −108.1 (ss_cold, band 1) |
| 1 | long-channel mirror, filter capacitance in the mirror's gates, filtered cascode bias; tail 3.1 and 3.9 mA at tt | 78 to 107 | −120.6 (ss_cold, band 1), −123.0 at tt in band 0, from scratch runs of the same injection on these netlists |
| 2 | gate resistors of the fixed capacitor's MOS devices from 100 kΩ to 2 kΩ, so their gates no longer follow CT at 1 MHz | 78 to 107 | −120.07 (ss_cold, band 1); −122.84 and −123.56 at tt; −125.3 to −126.8 at ff_hot and in band 0 at ss_cold |

On the extracted core (clean-clone sign-off, after RCM went to 139 Ω) the tail noise is 75 to 105 pA/√Hz and the sensitivity 8.3 to 15.4 MHz/mA, so the term is −121.37 dBc/Hz at worst (tt, band 0) and is met only in band 0 at ss_cold (−126.9) and in band 1 at ff_hot (−124.2).

## Where the remaining term comes from (extracted core)

Scratch runs of the fm bench's own deck on the extracted, finger-merged netlist of the clean-clone sign-off (decks not kept; each change is named below) split both factors at the worst point, tt in band 0, and at ss_cold in band 1.

Noise. Of the 10.9 nV/√Hz at CT (78 pA/√Hz in the tail) at tt in band 0, 8.7 nV is MR, and 8.4 nV of that is its channel's thermal noise, not its flicker noise; MT's own thermal noise gives 4.3 nV, RF 3.3 nV, and the cascode bias (MCB's flicker noise 2.0 nV, RVC 1.5 nV) reaches the tail because MT keeps only about 0.05 V of V_DS over V_DSsat, so its g_ds is 1.2 mS. A longer or wider reference therefore does not help. A first-order filter of corner f_c driven by a resistance R leaves sqrt(4kTR)·f_c/f at the mirror's gates, and R C is fixed by f_c, so the noise falls only with more capacitance and less resistance. R cannot fall below MR's 1/g_m (0.92 kΩ at tt from an operating-point run; RF adds about 0.3 kΩ, and the mirror's gates are 373 pF), and g_m of MR is MT's g_m divided by the mirror ratio, so with IREF fixed at 100 µA the mirror's term scales as sqrt(ratio · g_m,tail) and falls only with a lower g_m,tail, that is with more V_DS for the tail than the common source leaves. With MCV quadrupled as in the third attempt below, shorting RF to 20 Ω and adding 150 mirror fingers as gate capacitance, which leaves the corner at 313 to 362 kHz, took the tail noise in band 1 only from 99.6 to 94.6 pA/√Hz at tt (tail bench, scratch). Taking MR and RF out of the sum altogether would give −126.9 dBc/Hz at tt in band 0 (from the same .noise contributions, not a run); cutting their power to 37 %, which is what −124 needs with the rest unchanged, takes a mirror ratio near 12 (IREF near 270 µA) together with 2.7 times the filter capacitance (about 1 nF), since the capacitance can grow only as far as MR's 1/g_m falls.

Sensitivity, tt in band 0 (15.44 MHz/mA, in phase with the current within 21°): with CT held by an ideal 1 µF it is 13.98 MHz/mA; with VREF driven ideally 16.01; with CT held and the varactors replaced by linear capacitors of their capacitance at the operating point (1.53 pF each) 9.03; with CT held and the fixed capacitor's MOS gates driven from an ideal 1.8 V 13.79; with CT held and the band bank's two MIM capacitors taken out 14.10. So at tt the carrier follows the amplitude, which is current-limited there: about 5 MHz/mA through the varactors and about 9 MHz/mA through what is left, which is not the band bank or the fixed capacitor's MOS gates and is taken to be the pair (the buffer's input was not split off). In band 1 at ss_cold (10.61 MHz/mA) holding CT leaves 1.13 MHz/mA and an ideal VREF 7.12, so there the amplitude barely moves (the low band runs nearly voltage-limited when slow and cold) and the path through CT and the varactor gates dominates. Running the same deck with the injected sine negated and with 1 nA gave 14.92 MHz/mA from half the difference and a residual deviation of 24 kHz, so the fit's drift does not make up the figure.

## Third attempt

The cascode bias filter's MOS capacitor MCV doubled and then quadrupled (pole near 40 and 20 kHz), with 30 to 60 mirror fingers added at the mirror's gates as a MOS capacitor so that the filter corner stays at 300 kHz or above (tail bench: 328, 344 and 310 kHz at tt, ss_cold and ff_hot with MCV quadrupled and 60 fingers, against 330, 329 and 325 kHz). Made as edits to the extracted netlist, run with the fm bench's decks at the six points:

| Change | tail_noise_pa, band 1 | fm_tail_dbc |
|---|---|---|
| none (clean-clone sign-off) | 99.6 (tt), 95.6 (ss_cold), 105.1 (ff_hot) | −121.37 (tt, band 0), −121.84 (tt, band 1), −122.89 (ss_cold, band 1), −123.13 (ff_hot, band 0), −124.23 (ff_hot, band 1), −126.89 (ss_cold, band 0) |
| MCV × 4, 60 fingers at the gates | 95.2, 92.0, 98.3 | −121.55 (tt, band 0), −122.22 (tt, band 1), −123.77 (ss_cold, band 1), −123.41 (ff_hot, band 0), −124.70 (ff_hot, band 1), −126.99 (ss_cold, band 0) |

It gains 0.2 to 0.9 dB, as the analysis above expects, and the worst point moves by 0.18 dB. The change is not drawn: it costs about 11,500 µm² of MOS capacitance and a new layout for a fraction of a decibel. A variant that also scaled MCB by four in width and length moved the cascode bias, put MT further into triode and dropped the filter corner to 168 to 254 kHz, so the cascode bias must keep its voltage in any later change.

## Result

After three attempts the row stays unmet at −121.37 dBc/Hz (tt, band 0, extracted core, clean-clone sign-off) and stays in `signoff/pending` with that figure. The analysis shows why: the tail's noise at 1 MHz sits within about 0.5 dB of what a first-order filter of at least 300 kHz allows with IREF at 100 µA and the tail's V_DS, and at tt the sensitivity is the amplitude's, which a current-limited oscillator has. The whole phase-noise row of the specification (−114 dBc/Hz) keeps the term 7 dB below its limit, and the model adds it to the Leeson estimate.
