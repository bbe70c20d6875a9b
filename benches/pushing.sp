* KOBOLD-TANK pushing bench
.include ../spice/kt_vco.spice
.param band=1 vtune=0.9 vref=0.1

* supply and pins; EN and BAND follow the supply as it is stepped
vsup vsup 0 {vdd}
rsup vsup vdd 1
venable enable 0 pwl(0 0 2n 0 2.1n 1)
ben en_drive 0 v = v(vsup) * v(enable)
ren en_drive en 1k
bband band_drive 0 v = v(vsup) * {band}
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

* kick once the pair is on; 1 mA for 0.3 ns is far above the tank's noise
ikick xdut.tp xdut.tn dc 0 pwl(0 0 20n 0 20.1n 1m 20.3n 1m 20.4n 0)

.control
set num_threads=1
save xdut.tp xdut.tn

* measure 120 periods at each supply once VG and VREF have settled from EN
* Reset before each alter, because an operating point taken after a transient can converge to a false state with CT above VDD.
* A failed measure leaves span at 0; then no figure is printed, so the row fails
set dead = 0
foreach supply 1.62 1.80 1.98
  reset
  alter vsup dc = $supply
  tran 4p 410n 0 4p
  let d = xdut.tp - xdut.tn
  let span = 0
  meas tran span trig d val=0 rise=1 td=350n targ d val=0 rise=121 td=350n
  let freq_ghz = 0
  if span > 0
    let freq_ghz = 120 / span / 1e9
    echo "supply $supply V: $&freq_ghz GHz"
  else
    set dead = 1
    echo "supply $supply V: no 120 periods after 350 ns"
  end
  set f$supply = "$&freq_ghz"
end

* largest slope between adjacent supplies
if $dead = 0
  let low = abs($f1.80 - $f1.62) * 1e3 / 0.18
  let high = abs($f1.98 - $f1.80) * 1e3 / 0.18
  let pushing_mhz_per_v = low
  if high > low
    let pushing_mhz_per_v = high
  end
  print pushing_mhz_per_v
else
  echo "pushing: not measured, the tank did not oscillate at every supply"
end
.endc
