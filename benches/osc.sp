* KOBOLD-TANK osc bench
.include ../spice/kt_vco.spice
.param band=1 vtune=0.9 vref=0.1

* supply and pins
* EN falls at the end of the settled window (1.0 to 1.4 us, measure/osc.py), and the run goes on
* 50 ns so that vmax sees the fall. The window starts 950 ns after EN because the tail current
* relaxes through its filter (time constant about 0.5 us) from the step EN gives it.
vsup vsup 0 {vdd}
rsup vsup vdd 1
ven en_drive 0 pwl(0 0 50n 0 50.1n {vdd} 1.4u {vdd} 1.4001u 0)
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

* start-up noise across the tank, seeded by the run's seed
* Gaussian samples of 1 uA rms, each held for 100 ps: 14.1 pA/rtHz one-sided at low frequency,
* 12.8 pA/rtHz at 2.4 GHz and 12.5 pA/rtHz at 2.7 GHz (the hold's sinc), 4.8 pA/rtHz at 3f0. The
* thermal noise of the tank's own loss is at most 9.2 pA/rtHz (236 ohm at 85 C in band 1 at VTUNE
* 1.6 V, loopgain bench of the crossings), so the oscillation grows from more than the tank's own
* noise near f0. trrandom follows the seed; trnoise's white noise follows no seed. Each new sample
* is a breakpoint: an 8 ps hold doubled the run's time, 100 ps adds about 5 %. A hold that is no
* multiple of the step (10 ps under 4 ps) keeps one value for the whole run.
ikick xdut.tp xdut.tn dc 0 trrandom(2 100p 0 1u 0)

.control
set num_threads=1
tran 4p 1.45u 0 4p
set filetype=binary
write osc.raw
.endc
