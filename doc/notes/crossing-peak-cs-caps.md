# The tank's start-up peak reaches 1.98 V at one crossing on the corrected copy

After CSA and CSB were drawn, the crossing configuration's osc bench on the MIM-corrected copy (`make doc/records/crossings_corrected_osc.txt`) put vmax_v at 1.9800 V at ss, 85 °C, 1.98 V with res and cap low, in band 0 at VTUNE 0.2 V. The log names TN against the substrate at 104 ns, during the start-up overshoot, so the tank's peak and not the EN pin (1.9776 V) sets it there. On the kit's extraction the same point gives 1.9784 V, which the crossing configuration's row holds in CI.

The capacitors hold CS at 2f0, which raised the swing by 50 to 70 mV in the scratch runs that sized them, and the point has the highest tank resistance (top of the high band, hot) and the highest centre tap (res low, so RCM is 12 % low).

Scratch runs of that point on the corrected copy, with the schematic edited to match (osc bench), and of the pushing bench at ss_cold in band 1 on the kit's extraction:

| Change | vmax_v | pushing_mhz_per_v |
|---|---|---|
| none (RCM 139 Ω, CSA and CSB 2.5 pF) | 1.9800 V | 12.7 |
| RCM 144 Ω (l = 1.25 µm) | 1.9768 V | 18.2 |
| RCM 150 Ω (l = 1.35 µm) | 1.9768 V | 25.2 |
| CSA and CSB 1.95 pF | 1.9768 V | 13.6 |

A whole sign-off run with RCM at 144 Ω (drawn, DRC and LVS clean) met every row, but the tail's FM term at ss_cold in band 1 fell from −124.1 to −121.9 dBc/Hz, because the lower centre tap drives the pair deeper into triode at 1.62 V, where the carrier follows the tail current more. Smaller capacitors would let more of the tail's 2f0 noise into the pair. With the rails' network added to the corrected copy (the rails bench's osc mode on a scratch configuration at that crossing), the swing falls from 893 to 867 mV and vmax_v is 1.9768 V, set by the EN pin again. So RCM stays at 139 Ω and the capacitors at 2.5 pF, and the case stays listed as a margin of the project's own.

The point no longer sets vmax. Once the band slice was steered into CT in band 0, band 0's centre tap sits as low as band 1's, and with the keeper's release delayed the start-up overshoot is gone; on the corrected copy the point now gives the EN pin's 1.9768 V (record `crossings_corrected_osc.txt`, note on the tank's peak at the highest supply). RCM stays at 139 Ω and the capacitors at 2.5 pF.
