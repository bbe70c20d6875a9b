# Pushing at the lowest supply with a 4.4 mA tail

An intermediate tail with a mirror ratio of 36 + 9, which gives the plan's 4.4 mA in band 1 at tt now that the long mirror devices no longer lose current to channel-length modulation, pushed the carrier by 53 MHz/V between 1.62 and 1.80 V at tt (band 1, VTUNE 0.9 V, scratch transients, schematic). At 1.62 V the lower centre tap put the on device of the pair into triode at the trough (0.55 V at the drain against 0.37 V at CS), so the amplitude and the frequency followed the supply.

Fix: the mirror ratio went back to 32 + 8, which is the current the first circuit actually ran (3.1 and 3.9 mA at tt). The same transients then gave 8.7 MHz/V at tt and 20.4 MHz/V at ss_cold.
