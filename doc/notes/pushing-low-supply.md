# Pushing at the lowest supply with a 4.4 mA tail

An intermediate tail with a mirror ratio of 36 + 9, which gives the plan's 4.4 mA in band 1 at tt now that the long mirror devices no longer lose current to channel-length modulation, pushed the carrier by 53 MHz/V between 1.62 and 1.80 V at tt (band 1, VTUNE 0.9 V, scratch transients, schematic). At 1.62 V the lower centre tap put the on device of the pair into triode at the trough (0.55 V at the drain against 0.37 V at CS), so the amplitude and the frequency followed the supply.

Fix: the mirror ratio went back to 32 + 8, which is the current the first circuit actually ran (3.1 and 3.9 mA at tt). The same transients then gave 8.7 MHz/V at tt and 20.4 MHz/V at ss_cold.

The extracted core showed the same mechanism at ss_cold: 64 MHz/V in band 1 between 1.62 and 1.80 V (pushing bench, VTUNE 0.9 V), against 27.6 MHz/V on the schematic. Its pair devices are simulated finger by finger, as drawn, so they need more V_GS than the schematic's multi-finger devices, and a VG replica that had been raised by 20 mV for the cascode's headroom left the on device in deep triode at the trough. RCM went from 154 to 139 Ω at tt (155 Ω at ss_cold, tail bench), which raises the centre tap by about 60 mV at ss_cold and the drain's peak at ff_hot to about 1.94 V, and the VG replica's resistor went back to 1.0 kΩ. Scratch transients of the extracted core then gave 16.5 MHz/V at ss_cold in band 1.
