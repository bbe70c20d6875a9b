# The tail's low-frequency noise frequency-modulated the carrier

The first circuit's tail current carried 345 to 518 pA/√Hz at 1 MHz (fm bench, both bands, three corners, schematic), and a 1 MHz current injected at CS during oscillation moved the carrier by 5 to 14 MHz/mA. Together they gave an FM term of −108 to −115 dBc/Hz at 1 MHz, above the −114 dBc/Hz that the phase-noise row allows in all. Of the 66 nV/√Hz at CT (tt, band 1), 52 nV was the flicker noise of the reference diode MR (10 by 0.5 µm, mirrored 45 times), which a filter with a corner of 300 kHz or more cuts only threefold at 1 MHz. The filter resistor's thermal noise came next, then MN2's flicker, which reached the tail through the cascode gate VC because MT sat at the edge of saturation.

Scratch runs at tt, band 0, VTUNE 0.9 V (decks not kept in the project) split the sensitivity. With CT held by an ideal 1 µF it rose from 9.9 to 12.1 MHz/mA, so the path from CT through R_CM, Cc and R_b into the varactor gates lowers it. With the varactors replaced by linear capacitors as well it was 7.8 MHz/mA, so about 4 MHz/mA is the varactors' amplitude-to-frequency conversion and the rest comes from the pair. Holding VREF ideal changed it by less than 2 %. The sensitivity is a property of the topology, so the fix went into the noise.

## Fix

The mirror is built from one long unit (nfet_01v8, 95 µm as ten fingers, L = 7.5 µm). MR is two units, MN2 four, MT 64 and MTS 16. The long channel cuts the flicker noise of every mirror device, and the 300 pF of their gates is the filter's capacitance, so the 50 pF MIM is gone and RF is about 160 Ω. VC reaches the cascode gates through 93 kΩ with a 20 pF MOS capacitor (a pole near 80 kHz), so the pfet mirror's noise no longer reaches the tail. The cascode bias comes from a diode at a low current density in place of a poly resistor, which gives both the tail and the cascode at least 40 mV of V_DS margin at every corner.

## Attempts on the FM term

The project holds the term at −124 dBc/Hz or below at every corner (fm_tail_dbc, a row of the project's own). Figures are from the fm bench on the schematic, VTUNE 0.9 V.

| Attempt | Change | tail_noise_pa | fm_tail_dbc, worst |
|---|---|---|---|
| first circuit | | 316 to 518 | −108.1 (ss_cold, band 1) |
| 1 | long-channel mirror, filter capacitance in the mirror's gates, filtered cascode bias; tail 3.1 and 3.9 mA at tt | 78 to 107 | −120.6 (ss_cold, band 1), −123.0 at tt in band 0, from scratch runs of the same injection on these netlists |
| 2 | gate resistors of the fixed capacitor's MOS devices from 100 kΩ to 2 kΩ, so their gates no longer follow CT at 1 MHz | 78 to 107 | −120.07 (ss_cold, band 1); −122.84 and −123.56 at tt; −125.3 to −126.8 at ff_hot and in band 0 at ss_cold |

On the extracted core (clean-clone sign-off, after RCM went to 139 Ω) the tail noise is 75 to 105 pA/√Hz and the sensitivity 8.3 to 15.4 MHz/mA, so the term is −121.37 dBc/Hz at worst (tt, band 0) and is met only in band 0 at ss_cold (−126.9) and in band 1 at ff_hot (−124.2). The row stays in `signoff/pending` with that figure. At ss_cold in band 1 the FM lags the injected current by about 140°, so there the path through CT and the varactor gates dominates (the gates follow CT by 0.15 at 1 MHz, mostly through VREF's 1 kΩ source shared by both gates). At tt in band 0 the FM is nearly in phase with the current, so there the amplitude dominates. A third attempt has to lower the tail noise further (more gate capacitance in the mirror at the same corner) or the CT path (VREF's source impedance at 1 MHz), and neither has been tried yet.
