* Stand-in for kt_vco with level-1 MOSFETs in place of the pair, tail and cascode devices that the
* crossing record reads at its operating point, a test input for that record's measurements.
* Every node that a device touches is held by an ideal source, so each device's bias is known:
* pair M1 and M2: V_GS 0.6 V, V_DS 0.9 V; tail MT1: V_GS 0.7 V, V_DS 0.25 V; cascode MC1: V_GS 0.65 V,
* V_DS 0.05 V; with V_T 0.5 V, KP 200 uA/V^2, lambda 0.1 /V and W/L 10. The tank nodes are sines of
* 0.3 V about 1.2 V at 2.4 GHz, and CS is held at 0.3 V.

.model stubn nmos level=1 vto=0.5 kp=200u lambda=0.1

.subckt kt_ind p n ct
lp p ct 1n
ln ct n 1n
.ends kt_ind

.subckt kt_vco VDD VSS EN BAND VTUNE VREF IREF OUTP OUTN
xcore VDD IREF TP TN CT stub_core
xind TP TN CT kt_ind
rop OUTP 0 1meg
ron OUTN 0 1meg
.ends kt_vco

.subckt stub_core vdd iref tp tn ct
rref iref 0 1k
rct vdd ct 1meg
btp tp 0 v = 1.2 + 0.3 * sin(6.283185307179586e9 * 2.4 * time)
btn tn 0 v = 1.2 - 0.3 * sin(6.283185307179586e9 * 2.4 * time)
vcs cs 0 0.3
xpair tp tn cs stub_pair
xtail cs stub_tail
.ends stub_core

.subckt stub_pair tp tn cs
vg g 0 0.9
xm1 tp g cs stub_nfet
xm2 tn g cs stub_nfet
.ends stub_pair

.subckt stub_tail cs
vx x 0 0.25
vgt gt 0 0.7
vgc gc 0 0.9
xmt1 x gt 0 stub_nfet
xmc1 cs gc x stub_nfet
.ends stub_tail

.subckt stub_nfet d g s
msky130_fd_pr__nfet_01v8 d g s 0 stubn W=10u L=1u
.ends stub_nfet
