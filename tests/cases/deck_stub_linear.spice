* Linear stand-in for kt_vco, a test input for the measurements written inside the benches' decks.
* Every figure that the tail, fm and noise decks compute has a known answer on it: the reference
* resistor stub_rd is the only noisy element, the tail current is stub_gm times the filtered gate
* voltage, CT sits behind stub_rcm, the varactor gate follows CT by stub_follow, the divider is
* stub_c1 over stub_c2, and the pair is a transconductance stub_gp that IREF switches on.

.subckt kt_ind p n ct
lp p ct {stub_l}
ln ct n {stub_l}
.ends kt_ind

.subckt kt_vco VDD VSS EN BAND VTUNE VREF IREF OUTP OUTN
xcore VDD IREF TP TN CT stub_core
xind TP TN CT kt_ind
* DC paths for the buffer outputs, which the decks load with MIM capacitors
rop OUTP 0 1meg noisy=0
ron OUTN 0 1meg noisy=0
.ends kt_vco

.subckt stub_core vdd iref tp tn ct
rcm vdd ct {stub_rcm} noisy=0
ctp tp 0 {stub_ctank}
ctn tn 0 {stub_ctank}
rp tp tn {stub_rp} noisy=0
rcs cs 0 1k noisy=0
xtail iref tp tn stub_tail
xvar ct stub_var
xpair tp tn iref stub_pair
.ends stub_core

.subckt stub_tail iref tp tn
rd iref 0 {stub_rd}
rf iref nb {stub_rf} noisy=0
cf nb 0 {stub_cf}
gtp tp 0 nb 0 {stub_gm / 2}
gtn tn 0 nb 0 {stub_gm / 2}
.ends stub_tail

.subckt stub_var ct
ega ga 0 ct 0 {stub_follow}
.ends stub_var

.subckt stub_pair tp tn iref
c1a tn g1 {stub_c1}
c1b tp g2 {stub_c1}
c2a g1 0 {stub_c2}
c2b g2 0 {stub_c2}
rga g1 0 1g noisy=0
rgb g2 0 1g noisy=0
b1 tp 0 i = {stub_gp} * u(v(iref) - 0.05) * v(g1)
b2 tn 0 i = {stub_gp} * u(v(iref) - 0.05) * v(g2)
.ends stub_pair
