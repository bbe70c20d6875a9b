# The tail filter's corner fell below 300 kHz in band 0 when cold

The tail bench in band 0 on the kit's extraction of the drawing with the pfet MSB (commit 8649a1e) put filter_corner_khz at 269.9 kHz at ss_cold, against at least 300 kHz. Band 1 gave 329.3 kHz at the same corner, and band 0 gave 326.1 kHz at tt and 323.7 kHz at ff_hot. At the crossings band 0 fell to 229.8 kHz at ff, −40 °C, 1.62 V with res and cap high and to 298.5 kHz at ss, 85 °C, 1.62 V with res and cap low, and in scratch runs of the same deck to 237.2 kHz at tt, −40 °C, 1.62 V and 234.5 kHz at ss, −40 °C, 1.62 V with res and cap low.

## Why no row saw it

The tail deck runs in band 1 unless told otherwise (its `.param`), and neither the specification's row nor the crossings' row named a band, so band 0 never ran. The note on the tank's peak at the highest supply said that MSB passed less than half of the slice at ss, −40 °C, 1.62 V, but the filter was not rerun there. The project's row filter_corner_bands_khz and the crossings' row now run both bands.

## Cause

MSB was a pfet from YS to CT with its gate on BGT, which is 0 V in band 0, so its only gate drive was CT itself, about 1.09 V at ss_cold. It passed only part of the slice's 0.8 mA, and YS and XS fell to 41 and 37 mV (operating point of the tail deck at ss_cold, band 0). The slice mirror MTS and its cascode MCS then sat in triode under a drain that MSB held at a high impedance, and their gates loaded NB with their whole channel and with gain. NB carries the mirror's gate capacitance, which with the 1/g_m of MR sets the filter's corner, so the corner fell. A wider pfet does not help when cold at 1.62 V: CT falls as more current passes, and the pfet's drive falls with it.

## Fix

MSB is now an nfet of the same size, W = 40 µm, from CT to YS, with its gate on BGN, the output of a band inverter (MBP and MBN, the EN inverter's sizes) whose input is BGT. In band 0 BGN sits at VDD, so the gate drive is VDD less YS, and the slice's whole 0.8 mA passes with YS at 0.628 V at ss_cold (V_GS about 0.98 V, MCS's V_DS 0.44 V). In band 1 BGN is at 0 V and MSB is off, as before. The structure the specification names is unchanged.

The inverter puts BGN at VDD opposite BGT at 0 V, and that pair broke the 1.98 V rule. On the drawing with the nfet MSB and the inverter alone, the osc bench at ff, −40 °C, 1.98 V with res and cap low, band 0, VTUNE 0.2 V gave vmax_v = 1.9816 V across MBN from BGT to BGN, 16 ns after EN fell, and 1.9815 V at ss_cold at 1.98 V in band 0. BGN rippled up to 1.9803 V at twice the carrier, coupled from CT through MSB's gate-drain capacitance into the small inverter's output, and BGT dipped to −4.4 mV when CS fell after EN, coupled through MSW's gate-drain overlap. Scratch runs of that point with elements added to the extraction (ngspice on the run's own deck):

| Added to the extraction | BGT, lowest | BGN, highest | Largest BGN − BGT |
|---|---|---|---|
| nothing | −4.4 mV | 1.9803 V | 1.9816 V |
| 0.5 pF from BGN to VSS | −4.4 mV | 1.9741 V | 1.9785 V |
| the same, and 0.8 pF more from BGT to VSS | −2.6 mV | 1.9741 V | 1.9767 V |
| 0.8 pF from BGN to BGT | −2.3 mV | 1.9740 V | 1.9759 V |
| 1.2 pF from BGN to BGT | −1.9 mV | 1.9738 V | 1.9753 V |
| nfet MOS capacitor W = 10 µm, L = 10 µm, gate on BGN, source and drain on BGT | −2.1 mV | 1.9740 V | 1.9757 V |

One capacitor across the pair does the work of two to ground: it adds to BGT's capacitance while MBP holds BGN at VDD, and it divides the ripple that MSB couples into BGN. MBC, the MOS capacitor of the last row, is drawn beside the inverter. In band 0 its channel is inverted (V_GS = VDD), about 0.8 pF from BGN to BGT; in band 1 its gate is at 0 V, its channel is off, and only its overlap capacitance remains.

## Start-up stimulus

The osc deck's start-up source was trrandom with a 10 ps hold under the deck's 4 ps step, which keeps one value for the whole run: a constant current of a few µA across the tank, so every osc run started from EN's step alone, including those of the note on the tank's peak at the highest supply. The first replacement, trnoise(3u 10p 0 0), is noise, but ngspice draws its white noise from a pool seeded by the process, which no seed of the deck reaches: a clean-clone CI run of the same circuit and decks gave figures that differed from `make signoff` in the sixth digit of the carrier and by up to a few nanoseconds of start-up. The source is now trrandom(2 100p 0 1u 0): Gaussian samples of 1 µA rms, each held for 100 ps, 14.1 pA/√Hz one-sided at low frequency and 12.5 to 12.8 pA/√Hz from 2.4 to 2.7 GHz, above the thermal noise of the tank's own loss (at most 9.2 pA/√Hz), and the same for the same seed. Every new sample is a breakpoint of the transient: a hold of 8 ps gave 2.5 times the time points and twice the CPU time of one osc run, 40 ps about 20 % more, and 100 ps about 5 % more than trnoise (osc deck at tt, band 1, VTUNE 0.9 V, runs side by side on this machine). A test runs each deck's source alone into 1 kΩ under the deck's own step and refuses a constant source, a source at half or twice the level, and one that two runs with the same seed do not repeat. The fm deck keeps its constant current of a few nA, and its comment says so.

The records `vmax_hv.txt`, `crossings_osc.txt`, `crossings_corrected_osc.txt` and `rails_osc.txt` and the scratch runs of the tank's peak below were run with trnoise on this drawing and were not rerun with the seeded source.

## Result

On the kit's extraction of the drawing with the nfet MSB, the inverter and MBC (DRC and LVS clean), `make signoff` on the tree of commit 93ea993, with the seeded start-up source, gives filter_corner_bands_khz 324.4 kHz at its worst (ff_hot, band 0) and 327.7 kHz at ss_cold in band 0, and the crossings' row 302.3 kHz at its worst (ss, 85 °C, 1.62 V with res and cap low, band 0; 308.8 kHz in band 1 there). At 1.98 V vmax_v is 1.9768 to 1.9776 V at every point of the specification's corners and of the crossings, and of the record `vmax_hv.txt` (36 points over −40 to 85 °C, trnoise source); the largest pair is the EN pin against the substrate, or, in band 0 when slow, BGT against BGN across MBN about 30 ns after EN falls (1.9776 V at ss, −40 °C). With the trnoise source the tank's own peak was 1.939 V at ff, −40 °C, 1.98 V with res and cap low, band 1, VTUNE 0.2 V, at start-up (1.934 V in steady oscillation), and 1.876 V on the MIM-corrected copy at ss, 85 °C, 1.98 V with res and cap low, band 0 (scratch osc runs that kept their raw files).

Every other row holds where it held. Start-up from noise takes 45.4 to 49.8 ns at the specification's corners (70.7 ns at most from EN's step alone before), and the largest non-harmonic line, now read against the stimulus's own noise in the spectrum, is −73.6 dBc at its highest. Because the slice now passes whole into CT in band 0 at ss_cold too, CT sits lower there, and the start-up loop gain at ss_cold falls from 2.441 to 2.433 (band 0, VTUNE 1.6 V). The listed misses barely move: the tail's FM term is −123.26 dBc/Hz at its worst (tt, band 1; −123.28 before) and F stays 5.05 dB. In band 0 at ss_cold the fm bench's tail noise at 1 MHz falls from 93 to 76 pA/√Hz, and the FM sensitivity there rises from 4.3 to 8.9 MHz/mA, so that band's term goes from −131.1 to −126.4 dBc/Hz, still the lowest of the six.
