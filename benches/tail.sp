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
let gate_follow = abs(xdut.xcore.xvar.ga) / abs(xdut.ct)
meas ac gate_per_ct_1mhz find gate_follow at=1meg
print filter_corner_khz mirror_gain rcm_eff
set rcm = "$&rcm_eff"

* tail transconductance at the operating point, summed over the tail and slice devices
op
let gm_sum = 0
let gm_terms = 0
foreach probe @m.xdut.xcore.xtail.xmt1.msky130_fd_pr__nfet_01v8[gm]
+ @m.xdut.xcore.xtail.xmt2.msky130_fd_pr__nfet_01v8[gm]
+ @m.xdut.xcore.xtail.xmt3.msky130_fd_pr__nfet_01v8[gm]
+ @m.xdut.xcore.xtail.xmt4.msky130_fd_pr__nfet_01v8[gm]
+ @m.xdut.xcore.xtail.xmt5.msky130_fd_pr__nfet_01v8[gm]
+ @m.xdut.xcore.xtail.xmt6.msky130_fd_pr__nfet_01v8[gm]
+ @m.xdut.xcore.xtail.xmt7.msky130_fd_pr__nfet_01v8[gm]
+ @m.xdut.xcore.xtail.xmt8.msky130_fd_pr__nfet_01v8[gm]
+ @m.xdut.xcore.xtail.xmts1.msky130_fd_pr__nfet_01v8[gm]
+ @m.xdut.xcore.xtail.xmts2.msky130_fd_pr__nfet_01v8[gm]
  let gm_device = 0
  let gm_device = $probe
  if gm_device > 0
    let gm_sum = gm_sum + gm_device
    let gm_terms = gm_terms + 1
  end
end

* Define gm_tail_ms only when all ten devices answered, because a probe that ngspice cannot find leaves gm_device at zero
if gm_terms = 10
  let gm_tail_ms = gm_sum * 1e3
end
print gm_tail_ms

* noise at the centre tap and in the tail current at 1 MHz
noise v(xdut.ct) iref lin 1 1meg 1meg 1
let ct_noise_nv = onoise_spectrum * 1e9
let tail_noise_pa = onoise_spectrum / $rcm * 1e12
print ct_noise_nv tail_noise_pa
.endc
