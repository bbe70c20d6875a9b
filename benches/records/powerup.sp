* KOBOLD-TANK power-up record
.include ../../spice/kt_vco.spice
.param band=1 vtune=1.6 vref=0.1

* supply and pins; IREF ramps from 0 to 100 uA with EN low
vsup vsup 0 {vdd}
rsup vsup vdd 1
ven en_drive 0 0
ren en_drive en 1k
vband band_drive 0 {band*vdd}
rband band_drive band 1k
vvt vt_drive 0 {vtune}
rvt vt_drive vtune 1k
vvref vref_drive 0 {vref}
rvref vref_drive vref 1k
iref vdd iref pwl(0 0 10u 0 11u 100u)
rrefp vdd iref 1meg

xdut vdd 0 en band vtune vref iref outp outn kt_vco

* divider input load, 100 fF of MIM each side
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1

.control
set num_threads=1
tran 1n 300u 0 20n
meas tran ct_final find xdut.ct at=299u
meas tran ct_start find xdut.ct at=9u

* time from IREF reaching 100 uA (11 us) until CT is within 1 % of its fall; a fall under 10 mV means
* that the tail never came up, and then no time is printed
let ct_target = ct_final + 0.01 * (ct_start - ct_final)
if ct_start - ct_final > 0.01
  meas tran ct_settled when xdut.ct = $&ct_target fall=last
  let iref_to_ct_settled_us = (ct_settled - 11u) * 1e6
  print iref_to_ct_settled_us
else
  echo "power-up: CT fell by less than 10 mV, so the tail did not come up"
end
set filetype=binary
write powerup.raw
.endc
