* KOBOLD-TANK noise bench
.include ../spice/kt_vco.spice
.param band=0 vtune=0.9 vref=0.1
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
iref vdd iref 100u
rrefp vdd iref 1meg

xdut vdd 0 en band vtune vref iref outp outn kt_vco

* divider input load, 100 fF of MIM each side
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1

* differential test current, and a noiseless short across the tank that the noise runs switch in
itest xdut.tn xdut.tp dc 0 ac 1
rshort xdut.tp short 1e12 noisy=0
vshort short xdut.tn dc 0
hsense sense 0 vshort 1

.control
set num_threads=1

* divider as drawn
let c1 = @c.xdut.xcore.xpair.xc1a.c1[capacitance]
let c2 = @c.xdut.xcore.xpair.xc2a.c1[capacitance]
set c1 = "$&c1"
set c2 = "$&c2"

* sum the tail transconductance over the tail and slice devices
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
echo "$&gm_tail_ms" > gm_tail.txt
echo "target n lg r_ohm f0_ghz" > noise_points.txt

* sweep C2 for n from 1.3 to 3; target 0 is the drawn divider, which gives the gate capacitance
foreach target 0 1.3 1.4 1.5 1.6 1.8 2.0 2.2 2.5 2.8 3.0
  let c2new = $c2
  if $target > 0
    let c2new = ($target - 1) * $c1 - $cg
  end
  if c2new < 20f
    echo "n $target needs C2 below 20 fF, skipped"
  else
    alter @c.xdut.xcore.xpair.xc2a.c1[capacitance] = $&c2new
    alter @c.xdut.xcore.xpair.xc2b.c1[capacitance] = $&c2new

    * resonance, divider ratio and loop gain with the short open, then the tank alone
    alter rshort = 1e12
    ac lin 701 1.8g 3.2g
    let y = 1 / (xdut.tp - xdut.tn)
    let b = imag(y)
    let g = real(y)
    let ratio = abs(xdut.tp - xdut.tn) / abs(xdut.xcore.xpair.g2 - xdut.xcore.xpair.g1)
    meas ac f0 when b=0 rise=1
    meas ac gon find g at=f0
    meas ac n find ratio at=f0
    set f0 = "$&f0"
    set gon = "$&gon"
    set n = "$&n"
    alter iref dc = 0
    ac lin 701 1.8g 3.2g
    let g = real(1 / (xdut.tp - xdut.tn))
    meas ac gtank find g at=$f0
    set gtank = "$&gtank"
    alter iref dc = 100u
    if $target = 0
      let cg = ($n - 1) * $c1 - $c2
      set cg = "$&cg"
      echo "drawn divider: n $n, gate capacitance $cg F"
    end

    * short-circuit noise into the tank at f0, every contribution to a file of its own
    alter rshort = 1m
    noise v(sense) itest lin 1 $f0 $f0 1
    print all > noise_t$target
    let lg = -($gon - $gtank) / $gtank
    let r = 1 / $gtank
    let f0g = $f0 / 1e9
    echo "$target $n $&lg $&r $&f0g" >> noise_points.txt
  end
end
.endc
