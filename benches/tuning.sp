* KOBOLD-TANK tuning bench
.include ../spice/kt_vco.spice
.param vref=0.1

* supply and pins
vsup vsup 0 {vdd}
rsup vsup vdd 1
ven en_drive 0 pwl(0 0 2n 0 2.1n {vdd})
ren en_drive en 1k
vband band_drive 0 0
rband band_drive band 1k
vvt vt_drive 0 0.2
rvt vt_drive vtune 1k
vvref vref_drive 0 {vref}
rvref vref_drive vref 1k
iref vdd iref 100u
rrefp vdd iref 1meg

xdut vdd 0 en band vtune vref iref outp outn kt_vco

* divider input load, 100 fF of MIM each side
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1

* kick once the pair is on, because the balanced circuit would not start by itself; 1 mA for 0.3 ns is far above the tank's noise, so it settles sooner
ikick xdut.tp xdut.tn dc 0 pwl(0 0 20n 0 20.1n 1m 20.3n 1m 20.4n 0)

.control
set num_threads=1
save vsup xdut.tp xdut.tn l.xdut.xind.lp#branch l.xdut.xind.ln#branch
echo "band vtune freq_ghz" > tuning.txt
op
let supply = v(vsup)
set supply = "$&supply"

* sweep both bands, 0.2 to 1.6 V in 0.1 V steps; 120 periods after 350 ns, once VG and VREF have settled from EN
* Reset before each alter, because an operating point taken after a transient can converge to a false state with CT above VDD.
foreach band 0 1
  let level = $band * $supply
  set level = "$&level"
  foreach vt 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6
    reset
    alter vband dc = $level
    alter vvt dc = $vt
    tran 4p 410n 0 4p
    let d = xdut.tp - xdut.tn
    * A failed measure leaves span at 0, and the point is written as 0 GHz, which the post rejects
    let span = 0
    meas tran span trig d val=0 rise=1 td=350n targ d val=0 rise=121 td=350n
    let freq_ghz = 0
    if span > 0
      let freq_ghz = 120 / span / 1e9
    else
      echo "band $band, VTUNE $vt V: no 120 periods after 350 ns, written as 0 GHz"
    end
    echo "$band $vt $&freq_ghz" >> tuning.txt
  end
end
.endc
