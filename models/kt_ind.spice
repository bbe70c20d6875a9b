* KOBOLD-TANK differential tank inductor
* Lumped model defined by inductance and Q alone: L = 2 * 0.625n * (1 + 0.6) = 2.0 nH,
* Q = 2*pi*2.44G * 2.0n / (2 * 1.533) = 10.0. No substrate network, no temperature coefficient.
.subckt kt_ind p n ct
lp p xp 0.625n
rp xp ct 1.533
ln ct xn 0.625n
rn xn n 1.533
kpn lp ln 0.6
.ends kt_ind
