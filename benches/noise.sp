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

* Sweep capacitors of the bench, zero for the drawn divider. A capacitor across C1 lowers n and
* one across C2 raises it, which leaves the netlist of the core untouched, drawn or not.
cup1 xdut.tn xdut.xcore.xpair.g1 0
cup2 xdut.tp xdut.xcore.xpair.g2 0
cdown1 xdut.xcore.xpair.g1 0 0
cdown2 xdut.xcore.xpair.g2 0 0

.control
set num_threads=1

* tail transconductance from a 1 % step of IREF at the operating point
op
let itail0 = l.xdut.xind.ln#branch - l.xdut.xind.lp#branch
let nb0 = v(xdut.xcore.xtail.nb)
set itail0 = "$&itail0"
set nb0 = "$&nb0"
alter iref dc = 101u
op
let itail1 = l.xdut.xind.ln#branch - l.xdut.xind.lp#branch
let nb1 = v(xdut.xcore.xtail.nb)
alter iref dc = 100u
let gm_tail_ms = abs(itail1 - $itail0) / abs(nb1 - $nb0) * 1e3
print gm_tail_ms
echo "$&gm_tail_ms" > gm_tail.txt
echo "target n lg r_ohm f0_ghz" > noise_points.txt

* sweep n from 1.3 to 3; target 0 is the drawn divider, and target -1 adds 100 fF across C2 to find C1
set c1 = 0
set cfix = 0
set n0 = 0
foreach target 0 -1 1.3 1.4 1.5 1.6 1.8 2.0 2.2 2.5 2.8 3.0
  let cup = 0
  let cdown = 0
  if $target = -1
    let cdown = 100f
  end
  if $c1 > 0
    if $target > $n0
      let cdown = ($target - $n0) * $c1
    else
      let cup = $cfix / ($target - 1) - $c1
    end
  end
  alter cup1 = $&cup
  alter cup2 = $&cup
  alter cdown1 = $&cdown
  alter cdown2 = $&cdown

  * resonance, divider ratio and loop gain with the short open, then the tank alone
  alter rshort = 1e12
  ac lin 701 1.8g 3.2g
  let y = 1 / (xdut.tp - xdut.tn)
  let b = imag(y)
  let g = real(y)
  let ratio = abs(v(xdut.tp) - v(xdut.tn)) / abs(v(xdut.xcore.xpair.g2) - v(xdut.xcore.xpair.g1))
  meas ac f0 when b=0 rise=1
  meas ac gon find g at=f0
  meas ac n find ratio at=f0
  set f0 = "$&f0"
  set gon = "$&gon"
  set n = "$&n"

  * C1 from the step of n that 100 fF across C2 gives, and C2 with the gate capacitance from n
  if $target = 0
    set n0 = "$n"
  end
  if $target = -1
    let c1 = 100f / ($n - $n0)
    let cfix = ($n0 - 1) * c1
    set c1 = "$&c1"
    set cfix = "$&cfix"
    echo "drawn divider: n $n0, C1 $c1 F, C2 with the gate $cfix F"
  else
    alter iref dc = 0
    ac lin 701 1.8g 3.2g
    let g = real(1 / (xdut.tp - xdut.tn))
    meas ac gtank find g at=$f0
    set gtank = "$&gtank"
    alter iref dc = 100u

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

