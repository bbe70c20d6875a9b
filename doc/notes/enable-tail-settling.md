# The carrier settles through the tail filter for about 1.5 µs after EN

When EN rises, the keeper turns off while VG is still charging, so for some tens of nanoseconds CS and the tail's drain X fall to about 57 mV (10 to 20 ns after EN at tt) and the tail devices leave saturation. Their gate node NB is pulled down by 44 mV, comes back with a small overshoot, and then relaxes through the tail filter with its time constant of about 0.48 µs. The tail current follows, and with it the supply current, the swing and the carrier. The numbers below come from osc runs of the extracted core that kept their raw files (scratch runs of the bench's own deck, 2.1 µs long, EN at 50 ns), read in 100 ns pieces.

| Point | From 250 ns after EN to 2 µs | Fitted time constant |
|---|---|---|
| tt, band 1, VTUNE 0.9 V | carrier −0.86 MHz, swing −20 mV, supply current −0.12 mA | 0.48 µs |
| ss_cold, band 1, VTUNE 1.6 V | carrier +0.16 MHz by 600 ns after EN and back to +0.02 MHz, swing −31 mV | 0.48 µs |
| ss_cold, band 1, VTUNE 0.5 V | carrier +2.7 MHz, swing −21 mV | |
| ff_hot, band 0, VTUNE 0.2 V, 1.98 V | carrier within 0.01 MHz, swing +2.1 mV | |

The enable record, which puts the carrier within 0.1 MHz of its final value 250 ns after EN, was taken on the first circuit and does not hold for the extracted core.

## What the benches do about it

The osc bench reads its figures from 1.0 to 1.4 µs, that is from 950 ns after EN, where the window of the earlier 2.1 µs bench (1.0 to 2.0 µs) also started. A window that ended at 0.8 µs would read the swing 8 to 13 mV high and the carrier up to 0.58 MHz high at tt and ss_cold. Even the earlier bench's figures lie above the fitted final values, by up to 1.2 mV of swing and 0.11 MHz of carrier.

The tuning bench reads each band in one transient, so its first point (VTUNE 1.6 V, 350 ns after EN) carries the same offset as before, and each later step is read further from EN. The earlier tuning bench, one transient per point, read every point 350 ns after EN, and at ss_cold, band 1, VTUNE 0.5 V it lay 1.8 MHz below the osc bench's figure. The stepped bench drives VREF stiff, because through the pin's 1 kΩ the charge of each VTUNE step leaves VREF with a time constant near 60 ns and the carrier is still 0.7 MHz off 70 ns after the step.

The pushing bench still reads each supply 350 ns after EN, and the fm bench fits from 450 ns after EN, so both carry part of this relaxation. Moving the fm bench's fit window 100 ns earlier changes df_di_1mhz_mhz_per_ma by 0.7 %, five times its fit's standard error, so neither was shortened.

## With the keeper's release delayed

The keeper's gate now follows ENB through about 58 ns (RK and CK, note on the tank's peak at the highest supply), so it lets go of CS only after the pair's gates have risen. At tt CS dips to 0.20 V 20 to 40 ns after EN, and NB is pulled down by 9 mV. The carrier still relaxes through the tail filter, by a quarter to a half of what it did. The figures come from the same 2.1 µs scratch runs of the osc deck, on the extraction of the drawing with MSB and the keeper's gate network and, for comparison, on the extraction before them.

| Point | From 250 ns after EN to 2 µs, keeper delayed | The same runs before |
|---|---|---|
| tt, band 1, VTUNE 0.9 V | carrier −0.20 MHz, swing −4.1 mV, supply current −0.03 mA | carrier −0.85 MHz, swing −19.6 mV, supply current −0.13 mA |
| ss_cold, band 1, VTUNE 0.5 V | carrier +0.87 MHz, swing −8.1 mV, supply current −0.13 mA | carrier +1.86 MHz, swing −11 mV, supply current −0.22 mA |

Here the swing is half the tank's differential peak-to-peak. The osc bench keeps its window from 950 ns after EN.
