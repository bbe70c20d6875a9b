* Oscillating stand-in for kt_vco, a test input for the period measurements inside the tuning and
* pushing decks. The tank nodes are sines about 1.2 V at a frequency that is known from the pins:
* stub_f0 + stub_kv VTUNE + stub_kb BAND + stub_ks1 min(VDD - 1.8, 0) + stub_ks2 max(VDD - 1.8, 0)
* in GHz. The swing is 0.3 V while EN is high and stub_idle V while it is low, and it stops where
* VTUNE reaches stub_dead_vt or VDD reaches stub_dead_vdd, or from stub_dead_after seconds on. The varactor gate is VREF plus a sine.

.subckt kt_ind p n ct
lp p ct 1n
ln ct n 1n
.ends kt_ind

.subckt kt_vco VDD VSS EN BAND VTUNE VREF IREF OUTP OUTN
xcore VDD VTUNE BAND EN VREF IREF TP TN CT stub_core
xind TP TN CT kt_ind
* DC paths for the buffer outputs, which the decks load with MIM capacitors
rop OUTP 0 1meg noisy=0
ron OUTN 0 1meg noisy=0
.ends kt_vco

.subckt stub_core vdd vtune band en vref iref tp tn ct
rref iref 0 1k
rct vdd ct 1meg
bf fghz 0 v = {stub_f0} + {stub_kv} * v(vtune) + {stub_kb} * v(band)
+ + {stub_ks1} * min(v(vdd) - 1.8, 0) + {stub_ks2} * max(v(vdd) - 1.8, 0)
balive alive 0 v = u({stub_dead_vt} - v(vtune)) * u({stub_dead_vdd} - v(vdd)) * u({stub_dead_after} - time)
bswing swing 0 v = v(alive) * (0.3 * u(v(en) - 0.9) + {stub_idle} * u(0.9 - v(en)))
btp tp 0 v = 1.2 + v(swing) * sin(6.283185307179586e9 * v(fghz) * time)
btn tn 0 v = 1.2 - v(swing) * sin(6.283185307179586e9 * v(fghz) * time)
xvar vref tp tn stub_var
.ends stub_core

.subckt stub_var vref tp tn
bga ga 0 v = v(vref) + 0.25 * (v(tp) - v(tn))
.ends stub_var
