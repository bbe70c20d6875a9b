* KOBOLD-TANK loopgain bench
.include ../spice/kt_vco.spice
.param band=1 vtune=0.9 vref=0.1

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

* differential test current across the tank
itest xdut.tn xdut.tp dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.tp xdut.tn

* enable high, biased
ac dec 400 0.1g 20g
let zr = real(xdut.tp - xdut.tn)
let zi = imag(xdut.tp - xdut.tn)
wrdata lg_on.txt zr zi

* bias current off: the tank's own loss
alter iref dc = 0
ac dec 400 0.1g 20g
let zr = real(xdut.tp - xdut.tn)
let zi = imag(xdut.tp - xdut.tn)
wrdata lg_tank.txt zr zi

* enable low
alter iref dc = 100u
alter ven dc = 0
ac dec 400 0.1g 20g
let zr = real(xdut.tp - xdut.tn)
let zi = imag(xdut.tp - xdut.tn)
wrdata lg_off.txt zr zi
.endc
