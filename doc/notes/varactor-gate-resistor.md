# Varactor gate resistor let the centre tap modulate the carrier

With the planned R_b of about 2 Mohm the varactor gates float above a few kilohertz, so they follow the centre tap through Cc. A tail-current step of 0.15 mA during oscillation (tt, band 0, VTUNE 1.2 V, schematic, in a scratch transient deck that is not kept in the project) moved CT by 24 mV and the gates by 20 mV, and the carrier by -28 MHz, about -185 MHz/mA. Tail noise at 1 MHz offset reaches the carrier through R_CM this way.

Fix: R_b is now about 1 kohm, so the gate pole sits near 17 MHz and the gates stay at VREF at 1 MHz offset. VREF has 20 pF on chip. The gates settle in tens of nanoseconds, so the ENB bypass across R_b is no longer needed and was removed. The fm bench measures the carrier's sensitivity to a 1 MHz tail current during oscillation as df_di_1mhz_mhz_per_ma (9.8 MHz/mA at tt in band 0). The remaining path, CT through Cc into R_b and the VREF source, is printed by the tail bench as gate_per_ct_1mhz (0.13 at tt).
