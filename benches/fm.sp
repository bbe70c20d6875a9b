* KOBOLD-TANK fm bench
.include ../spice/kt_vco.spice
.param band=0 vtune=0.9 vref=0.1
.param imod=45u fmod=1meg tinject=300n
.options sparse

* supply and pins
vsup vsup 0 {vdd}
rsup vsup vdd 1
* EN takes its dc value in .ac and .noise and its pwl value from the transient's start, so the noise runs see EN high
ven en_drive 0 dc {vdd} pwl(0 0 50n 0 50.1n {vdd})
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

* a constant current across the tank
* trrandom held for 10 ps under the deck's 4 ps step keeps one value for the whole run, a few nA
* that add no noise; the oscillation starts from EN's step, and the 45 uA injection at 1 MHz then
* modulates it.
ikick xdut.tp xdut.tn dc 0 trrandom(2 10p 0 3n 0)

* tail modulation from CS to VSS, starting at zero phase once the carrier has settled
iinj xdut.xcore.cs 0 dc 0 sin(0 {imod} {fmod} {tinject})

.control
set num_threads=1

* CT per ampere of tail current at 1 MHz
ac lin 1 1meg 1meg
let itail = l.xdut.xind.ln#branch - l.xdut.xind.lp#branch
let ct_per_itail = abs(xdut.ct) / abs(itail)
print ct_per_itail
set transfer = "$&ct_per_itail"

* tail current noise at 1 MHz
noise v(xdut.ct) iref lin 1 1meg 1meg 1
print all > fm_noise.txt
let tail_noise_pa = onoise_spectrum / $transfer * 1e12
print tail_noise_pa
echo "ct_per_itail_ohm tail_noise_pa" > fm_tail.txt
echo "$transfer $&tail_noise_pa" >> fm_tail.txt

* oscillation with the tail modulated
save xdut.tp xdut.tn l.xdut.xind.lp#branch l.xdut.xind.ln#branch @iinj[current]
tran 4p 2.5u 0 4p
set filetype=binary
write fm.raw
.endc
