* KOBOLD-TANK enable record
.include ../../spice/kt_vco.spice
.param band=1 vtune=0.9 vref=0.1

* supply and pins; the tank is kicked 200 ns before EN rises
vsup vsup 0 {vdd}
rsup vsup vdd 1
ven en_drive 0 pwl(0 0 250n 0 250.1n {vdd})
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

ikick xdut.tp xdut.tn dc 0 pwl(0 0 50n 0 50.1n 1m 50.3n 1m 50.4n 0)

.control
set num_threads=1
save xdut.tp xdut.tn xdut.xcore.xvar.ga xdut.ct
tran 10p 20u 0 10p
let d = xdut.tp - xdut.tn

* tank swing between the kick and EN
meas tran swing_before_en_mv pp d from=100n to=245n
let swing_before_en_mv = swing_before_en_mv * 1e3 / 2
print swing_before_en_mv

* frequency and the varactor gate's mean over 40 periods, at times after EN
* A failed measure leaves span at 0, so an earlier point's frequency is never printed again
foreach start 0.3u 0.5u 1u 2u 5u 10u 19.9u
  let span = 0
  meas tran span trig d val=0 rise=1 td=$start targ d val=0 rise=41 td=$start
  let stop = $start + 17n
  meas tran gate avg xdut.xcore.xvar.ga from=$start to=$&stop
  if span > 0
    let freq_ghz = 40 / span / 1e9
    echo "after $start: frequency $&freq_ghz GHz, varactor gate mean $&gate V"
  else
    echo "after $start: no 40 periods, varactor gate mean $&gate V"
  end
end
.endc
