* KOBOLD-TANK crossing record
.include ../../spice/kt_vco.spice
.param band=1 vtune=1.6 vref=0.1

* supply and pins
vsup vsup 0 {vdd}
rsup vsup vdd 1
ven en_drive 0 {vdd}
ren en_drive en 1k
vband band_drive 0 {band*vdd}
rband band_drive band 1k
vvt vt_drive 0 {vtune}
rvt vt_drive vtune 1k
vvref vref_drive 0 {vref}
rvref vref_drive vref 1k
iref vdd iref 100u
rrefp vdd iref 1meg

xdut vdd 0 en band vtune vref iref outp outn kt_vco

* divider input load, 100 fF of MIM each side
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1

ikick xdut.tp xdut.tn dc 0 pwl(0 0 20n 0 20.1n 1m 20.3n 1m 20.4n 0)

.control
set num_threads=1

* pair devices at the DC operating point with EN high
op
let m1_gm_ms = @m.xdut.xcore.xpair.xm1.msky130_fd_pr__nfet_01v8[gm] * 1e3
let m1_gds_ms = @m.xdut.xcore.xpair.xm1.msky130_fd_pr__nfet_01v8[gds] * 1e3
let m2_gm_ms = @m.xdut.xcore.xpair.xm2.msky130_fd_pr__nfet_01v8[gm] * 1e3
let m2_gds_ms = @m.xdut.xcore.xpair.xm2.msky130_fd_pr__nfet_01v8[gds] * 1e3
let m1_id_ma = @m.xdut.xcore.xpair.xm1.msky130_fd_pr__nfet_01v8[id] * 1e3
print m1_gm_ms m1_gds_ms m2_gm_ms m2_gds_ms m1_id_ma

* tail and cascode headroom
let mt_margin_v = @m.xdut.xcore.xtail.xmt1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xtail.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
let mc_margin_v = @m.xdut.xcore.xtail.xmc1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xtail.xmc1.msky130_fd_pr__nfet_01v8[vdsat]
print mt_margin_v mc_margin_v

* on device's drain-source voltage at the tank's trough, kicked from the operating point above
save xdut.tp xdut.tn xdut.xcore.cs xdut.ct
tran 4p 450n 0 4p
let vds1 = xdut.tp - xdut.xcore.cs
meas tran vds_trough_v min vds1 from=350n to=450n
meas tran tp_trough_v min xdut.tp from=350n to=450n
meas tran ct_v avg xdut.ct from=350n to=450n
print vds_trough_v tp_trough_v ct_v
.endc
