* KOBOLD-TANK supply step record
.include ../../spice/kt_vco.spice
.param band=1 vtune=0.9 vref=0.1

* supply steps by 10 mV at 1.5 us; EN and BAND stay at the first level
vsup vsup 0 pwl(0 {vdd} 1.5u {vdd} 1.5001u {vdd+0.01})
rsup vsup vdd 1
ven en_drive 0 pwl(0 0 50n 0 50.1n {vdd})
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

ikick xdut.tp xdut.tn dc 0 pwl(0 0 70n 0 70.1n 1m 70.3n 1m 70.4n 0)

.control
set num_threads=1
save xdut.tp xdut.tn
tran 4p 2.5u 0 4p
let d = xdut.tp - xdut.tn
meas tran before trig d val=0 rise=1 td=1.3u targ d val=0 rise=401 td=1.3u
meas tran just_after trig d val=0 rise=1 td=1.51u targ d val=0 rise=101 td=1.51u
meas tran late trig d val=0 rise=1 td=2.3u targ d val=0 rise=401 td=2.3u
let step_fast_mhz = (100 / just_after - 400 / before) / 1e6
let step_late_mhz = (400 / late - 400 / before) / 1e6
print step_fast_mhz step_late_mhz
.endc
