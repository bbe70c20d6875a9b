* KOBOLD-TANK tail bench
.include ../spice/kt_vco.spice
.param band=1 vtune=0.9 vref=0.1
.options sparse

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
iref vdd iref dc 100u ac 1u
rrefp vdd iref 1meg

xdut vdd 0 en band vtune vref iref outp outn kt_vco

* divider input load, 100 fF of MIM each side
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1

.control
set num_threads=1

* transfer from IREF to the tail current through the centre tap
ac dec 40 1k 100meg
let itail = l.xdut.xind.ln#branch - l.xdut.xind.lp#branch
let gain = abs(itail) / abs(itail[0])
meas ac corner when gain=0.70710678 fall=1
let filter_corner_khz = corner / 1e3
let mirror_gain = abs(itail[0]) / 1u
let rcm_eff = abs(xdut.ct[0]) / abs(itail[0])
let gate_follow = abs(v(xdut.xcore.xvar.ga)) / abs(v(xdut.ct))
meas ac gate_per_ct_1mhz find gate_follow at=1meg
print filter_corner_khz mirror_gain rcm_eff
set rcm = "$&rcm_eff"

* tail transconductance, from the tail current per volt of the mirror's gate at 1 kHz
* Net voltages serve the extracted core as well as the schematic, whose devices are renumbered.
let nb_per_iref = abs(v(xdut.xcore.xtail.nb)[0])
let gm_tail_ms = abs(itail[0]) / nb_per_iref * 1e3
print gm_tail_ms

* noise at the centre tap and in the tail current at 1 MHz
noise v(xdut.ct) iref lin 1 1meg 1meg 1
let ct_noise_nv = onoise_spectrum * 1e9
let tail_noise_pa = onoise_spectrum / $rcm * 1e12
print ct_noise_nv tail_noise_pa
.endc
