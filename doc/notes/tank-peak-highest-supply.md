# The tank's peak passed 1.98 V at the highest supply when fast and cold

At ff, −40 °C, 1.98 V with res and cap low, a corner that no configuration ran, the osc bench on the kit's extraction put vmax_v at 2.029 V in band 0 at VTUNE 0.2 V: TN against the substrate (drain to bulk of M2), 39 ns after EN. In steady oscillation the tank's peak was still 1.992 V. Every run of the configurations held each process at its own temperature, and the crossings ran no process at −40 °C and 1.98 V with res and cap low.

## Cause

The centre tap sits at VDD less RCM times the tail current. In band 0 the band slice is off, so RCM carried 0.8 mA less than in band 1 and CT sat near 1.60 V where band 1's sat near 1.51 V. With res low RCM is 12 % low, and band 0's largest swing (VTUNE 0.2 V, cold) rose 0.40 V above CT. The swing is current-limited, so it grows with the tail current about as fast as CT falls, and a change of the tail current alone moves the peak very little.

At start-up it was worse. When EN rose, the keeper let go of CS within a few nanoseconds, while VG and the pair's gates took about 30 ns to rise. CS fell to 33 mV, the tail left saturation and its gate node NB dropped 39 mV, CT rose from 1.60 to 1.96 V within 12 ns, and the swing then overshot its settled value by about a fifth.

The osc deck's start-up source was then trrandom with a 10 ps hold, which under the deck's 4 ps step keeps one value for the whole run: a constant current, whatever its level (3 nA, and 2 or 3 µA in the runs below). Every run of this note therefore started from the step that EN gives the tank, not from noise. In scratch runs with the level at 2 µA on the old circuit, the figure stayed at 2.029 V at this corner, and the listed crossing (ss, 85 °C, 1.98 V, res and cap low, band 0, VTUNE 0.2 V) gave 1.9784 V on the kit's extraction and 1.9798 V on the MIM-corrected copy. The deck's source is now noise that changes through the run (note on the filter corner in band 0).

## Fix

- MSB, a pfet W = 40 µm beside the slice switch MSW, takes the slice's current into CT when BAND is low, with its gate on the switch's gate divider BGT and its n-well on CT. At 1.98 V, where the rule binds, RCM then carries the same current in both bands and CT sits at band 1's level in band 0 too. At ss, −40 °C, 1.62 V its gate drive is only CT itself, about 1 V, and band 0 draws 0.45 mA less than band 1 there (record `rails_osc.txt`), so it passes less than half of the slice's 0.8 mA. RCM is unchanged, so band 1, where the tail's FM term and the pushing are worst, keeps its operating point.
- The keeper's gate (net ENK) follows ENB through RK (res_high_po, 60 µm) and CK (22 × 22 µm MIM), about 58 ns, so the keeper lets go of CS only after the pair's gates have risen. The nfet diode MKD across RK lifts ENK to 1 V within about 15 ns when EN falls (ss, 85 °C, 1.98 V, band 1, VTUNE 1.6 V), so the keeper takes the tail current before CT rises far: CT rose from about 1.35 to 1.67 V there in the scratch run of the last row of the table below, against 1.93 V without MKD.

Scratch runs at the failing corner, with the devices added to the kit's extraction by hand (osc deck with its constant start-up source, so each run started from EN's step; band 0 at VTUNE 0.2 V unless named):

| Change | vmax_v | Tank peak in steady oscillation |
|---|---|---|
| none | 2.029 V (TN) | 1.992 V |
| keeper RC alone | 2.004 V (TN) | 1.992 V |
| MSB alone | 1.9777 V in band 1 at VTUNE 0.2 V (a band MIM, TN to SB, at start-up), 1.9768 V (EN pin) in band 0 | 1.896 V |
| both, without MKD | 1.9768 V (EN pin) here, but 1.995 V at ss, 85 °C, 1.98 V with res and cap high in band 1: CT rose to 1.93 V after EN fell and lifted kt_fixed's gate bias | 1.896 V |
| both, with MKD | 1.9768 V (EN pin) | 1.896 V |

MSB was 10 µm wide in the runs of the third row and in those of the fourth at this corner, and 40 µm in the fourth row's run at ss, 85 °C, in the last row and in the drawing. RK was 26 µm long (about 25 ns) in the second row's run and 60 µm in the others.

## Result

On the extraction of the drawing with the pfet MSB and the keeper's gate network, with the osc deck's constant start-up source, the EN pin against the substrate (1.9768 to 1.9776 V, set by the bench's source) was the largest terminal voltage at every point of the record `vmax_hv.txt` as then run (tt, ss_cold and ff_hot with their own passives at 1.98 V and −40, 27 and 85 °C, both bands, both VTUNE ends) and at every 1.98 V point of the crossing configuration, on the kit's extraction and on the MIM-corrected copy. At the failing corner the tank's own peak was then 1.902 V in band 0 at VTUNE 0.2 V (1.897 V in steady oscillation) and 1.938 V in band 1 at VTUNE 0.2 V (1.934 V steady), the highest of the scratch runs, and the band MIM from TN to SB saw at most 1.952 V (scratch osc runs at that corner with their raw files kept; the drawing with the nfet MSB is in the note on the filter corner in band 0).

In `make signoff` on the same drawing every row holds where it held before. The cost is in band 0: the supply current rises by the slice's current, about 0.8 mA, to band 1's (6.69 to 6.78 mA at tt over both bands and both VTUNE ends, against the limit of 8 mA), and the start-up loop gain falls slightly in band 0, from 1.94 to 1.91 at ff_hot at VTUNE 1.6 V and from 1.80 to 1.76 at ff, 85 °C, 1.62 V, because band 0's pair now sees band 1's lower centre tap. The tail's FM term improved from −122.74 to −123.28 dBc/Hz at its worst point (tt, band 1), and F moved from 4.97 to 5.05 dB.
