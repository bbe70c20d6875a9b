v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tail mirror, filter and bias} 0 -160 0 0 0.5 0.5 {}
T {tail mirror reference, two
95 um units, 7.5 um long
for low flicker noise} 0 880 0 0 0.25 0.25 {}
T {with the 1/gm of MR and the mirror
gates, puts the filter corner at 330
to 365 kHz over the corners} 180 600 0 0 0.25 0.25 {}
T {tail, 64 units in all, 3.2 mA (BAND high adds
0.8 mA from MTS), the gates (about 300 pF)
are the capacitance of the filter} 500 960 0 0 0.25 0.25 {}
T {cascode, wide for a small V_DSsat,
keeps at least 40 mV of margin for
the tail and the cascode at every corner} 420 480 0 0 0.25 0.25 {}
T {matches MC1} 1360 620 0 0 0.25 0.25 {}
T {band slice, 16 units} 1800 960 0 0 0.25 0.25 {}
T {cascode of the slice,
a quarter of MC} 1900 695 0 1 0.25 0.25 {}
T {slice switch, on
in the low band} 1740 470 0 0 0.25 0.25 {}
T {steers the slice into CT in the high band
(BGN at VDD), off in the low band (BGN at 0 V);
an nfet, so its gate drive is VDD less YS:
40 um like MSW passes the slice's 0.8 mA with
YS at 0.63 V at ss, -40 C, 1.62 V, and MTS and
MCS stay saturated in both bands} 1720 520 0 1 0.25 0.25 {}
T {gate divider, 60 mV
below the pin} 2090 400 0 0 0.25 0.25 {}
T {lower leg of the
gate divider} 2090 530 0 0 0.25 0.25 {}
T {0.8 pF holds the switch
gate when CS steps} 2100 760 0 0 0.25 0.25 {}
T {four units, 200 uA
into the pfet mirror} 2440 850 0 0 0.25 0.25 {}
T {pfet mirror input} 2200 160 0 0 0.25 0.25 {}
T {100 uA into the
cascode bias} 2660 150 0 0 0.25 0.25 {}
T {cascode bias diode at a low current
density, so VC tracks the tail's V_DSsat
over process and temperature without
a poly resistor} 2440 470 0 0 0.25 0.25 {}
T {filter the cascode bias near
80 kHz, so the noise of the pfet
mirror does not reach the tail} 2940 300 0 0 0.25 0.25 {}
T {400 uA, charges the pair's
gates within 50 ns of EN} 3440 140 0 0 0.25 0.25 {}
T {the pair's current density,
so VG tracks its VGS} 3440 300 0 0 0.25 0.25 {}
T {1.0 kohm, puts CS near 0.4 V} 3440 580 0 0 0.25 0.25 {}
T {turns the pair off
while EN is low} 3680 470 0 0 0.25 0.25 {}
T {100 uA into the
buffer bias} 3960 140 0 0 0.25 0.25 {}
T {one eighth of a
buffer device} 3940 450 0 0 0.25 0.25 {}
T {21 kohm, with CE slows the EN
edge so ENB cannot kick above VDD} 4080 40 0 0 0.25 0.25 {}
T {keeps the inverter gate
60 mV below the pin} 4160 330 0 0 0.25 0.25 {}
T {0.5 pF, a 10 ns edge at ENG,
so ENB does not dip below VSS} 4380 380 0 0 0.25 0.25 {}
T {enable inverter} 4600 30 0 0 0.25 0.25 {}
T {enable inverter, holds
ENB firmly at VSS} 4600 300 0 0 0.25 0.25 {}
T {band inverter, BGN for MSB; the
sizes of the EN inverter, ample for
MSB's gate (under 0.1 pF) while BGT
moves slowly through its RC} 4880 -70 0 0 0.25 0.25 {}
T {band capacitor, about 0.8 pF from BGN to BGT
while the high band inverts it: holds
BGN - BGT to VDD against the 2f0 that
MSB's drain couples into BGN and the
step that CS couples into BGT at EN's fall} 4900 330 0 0 0.25 0.25 {}
N 0 700 180 700 {lab=IREF}
N 180 700 180 770 {lab=IREF}
N 180 700 260 700 {lab=IREF}
N 260 700 260 800 {lab=IREF}
N 220 800 260 800 {lab=IREF}
N 260 800 290 800 {lab=IREF}
N 350 800 440 800 {lab=NB}
N 440 800 480 800 {lab=NB}
N 440 800 440 920 {lab=NB}
N 440 920 620 920 {lab=NB}
N 620 920 780 920 {lab=NB}
N 780 920 940 920 {lab=NB}
N 940 920 1100 920 {lab=NB}
N 1100 920 1260 920 {lab=NB}
N 1260 920 1420 920 {lab=NB}
N 1420 920 1580 920 {lab=NB}
N 1580 920 1780 920 {lab=NB}
N 1780 920 1940 920 {lab=NB}
N 1940 920 2300 920 {lab=NB}
N 620 800 620 920 {lab=NB}
N 620 800 640 800 {lab=NB}
N 780 800 780 920 {lab=NB}
N 780 800 800 800 {lab=NB}
N 940 800 940 920 {lab=NB}
N 940 800 960 800 {lab=NB}
N 1100 800 1100 920 {lab=NB}
N 1100 800 1120 800 {lab=NB}
N 1260 800 1260 920 {lab=NB}
N 1260 800 1280 800 {lab=NB}
N 1420 800 1420 920 {lab=NB}
N 1420 800 1440 800 {lab=NB}
N 1580 800 1580 920 {lab=NB}
N 1580 800 1600 800 {lab=NB}
N 1780 800 1780 920 {lab=NB}
N 1780 800 1800 800 {lab=NB}
N 1940 800 1940 920 {lab=NB}
N 1940 800 1960 800 {lab=NB}
N 2300 800 2300 920 {lab=NB}
N 2300 800 2340 800 {lab=NB}
N 1080 140 1080 220 {lab=CS}
N 1080 220 1920 220 {lab=CS}
N 1080 220 1080 600 {lab=CS}
N 840 600 1080 600 {lab=CS}
N 1080 600 1320 600 {lab=CS}
N 840 600 840 650 {lab=CS}
N 1320 600 1320 650 {lab=CS}
N 1920 220 1920 530 {lab=CS}
N 520 740 680 740 {lab=X}
N 680 740 840 740 {lab=X}
N 840 740 1000 740 {lab=X}
N 1000 740 1160 740 {lab=X}
N 1160 740 1320 740 {lab=X}
N 1320 740 1480 740 {lab=X}
N 1480 740 1640 740 {lab=X}
N 520 740 520 770 {lab=X}
N 680 740 680 770 {lab=X}
N 840 740 840 770 {lab=X}
N 1000 740 1000 770 {lab=X}
N 1160 740 1160 770 {lab=X}
N 1320 740 1320 770 {lab=X}
N 1480 740 1480 770 {lab=X}
N 1640 740 1640 770 {lab=X}
N 840 710 840 740 {lab=X}
N 1320 710 1320 740 {lab=X}
N 1840 740 1920 740 {lab=XS}
N 1920 740 2000 740 {lab=XS}
N 1840 740 1840 770 {lab=XS}
N 2000 740 2000 770 {lab=XS}
N 1920 710 1920 740 {lab=XS}
N 1920 590 1920 620 {lab=YS}
N 1920 620 1920 650 {lab=YS}
N 1840 620 1920 620 {lab=YS}
N 1760 590 1800 590 {lab=BGN}
N 1700 520 1840 520 {lab=CT}
N 1840 520 1840 560 {lab=CT}
N 1840 590 1870 590 {lab=VSS}
N 2060 300 2060 450 {lab=BAND}
N 2060 510 2060 560 {lab=BGT}
N 1960 560 2060 560 {lab=BGT}
N 2060 560 2060 600 {lab=BGT}
N 2060 600 2200 600 {lab=BGT}
N 2200 600 2200 620 {lab=BGT}
N 760 680 800 680 {lab=VCF}
N 1240 680 1280 680 {lab=VCF}
N 1840 680 1880 680 {lab=VCF}
N 2300 0 2380 0 {lab=VDD}
N 2380 0 2620 0 {lab=VDD}
N 2620 0 3420 0 {lab=VDD}
N 3420 0 3920 0 {lab=VDD}
N 3920 0 4580 0 {lab=VDD}
N 2380 0 2380 70 {lab=VDD}
N 2620 0 2620 70 {lab=VDD}
N 3420 0 3420 70 {lab=VDD}
N 3920 0 3920 70 {lab=VDD}
N 4580 0 4580 70 {lab=VDD}
N 2380 130 2380 180 {lab=PD}
N 2380 180 2380 770 {lab=PD}
N 2380 180 2500 180 {lab=PD}
N 2500 100 2500 180 {lab=PD}
N 2420 100 2500 100 {lab=PD}
N 2500 100 2580 100 {lab=PD}
N 3340 100 3380 100 {lab=PD}
N 3840 100 3880 100 {lab=PD}
N 2620 130 2620 260 {lab=VC}
N 2620 260 2620 300 {lab=VC}
N 2620 260 2690 260 {lab=VC}
N 2750 260 2820 260 {lab=VCF}
N 2820 260 2820 400 {lab=VCF}
N 2820 400 2860 400 {lab=VCF}
N 2900 370 2900 400 {lab=VSS}
N 2900 400 2900 430 {lab=VSS}
N 2560 300 2620 300 {lab=VC}
N 2560 300 2560 400 {lab=VC}
N 2560 400 2580 400 {lab=VC}
N 2620 300 2620 370 {lab=VC}
N 3420 130 3420 220 {lab=VG}
N 3420 220 3660 220 {lab=VG}
N 3660 220 3720 220 {lab=VG}
N 3660 220 3660 370 {lab=VG}
N 3420 220 3420 300 {lab=VG}
N 3360 300 3420 300 {lab=VG}
N 3360 300 3360 400 {lab=VG}
N 3360 400 3380 400 {lab=VG}
N 3420 300 3420 370 {lab=VG}
N 3420 430 3420 470 {lab=SREP}
N 3580 400 3620 400 {lab=ENB}
N 3920 130 3920 220 {lab=NBIAS}
N 3920 220 4000 220 {lab=NBIAS}
N 3920 220 3920 300 {lab=NBIAS}
N 3860 300 3920 300 {lab=NBIAS}
N 3860 300 3860 400 {lab=NBIAS}
N 3860 400 3880 400 {lab=NBIAS}
N 3920 300 3920 370 {lab=NBIAS}
N 4100 180 4150 180 {lab=EN}
N 4210 180 4280 180 {lab=ENG}
N 4280 180 4460 180 {lab=ENG}
N 4460 180 4540 180 {lab=ENG}
N 4280 180 4280 220 {lab=ENG}
N 4460 180 4460 220 {lab=ENG}
N 4540 100 4540 180 {lab=ENG}
N 4540 180 4540 260 {lab=ENG}
N 4580 130 4580 180 {lab=ENB}
N 4580 180 4580 230 {lab=ENB}
N 4580 180 4680 180 {lab=ENB}
N 140 800 180 800 {lab=VSS}
N 520 800 560 800 {lab=VSS}
N 680 800 720 800 {lab=VSS}
N 840 800 880 800 {lab=VSS}
N 1000 800 1040 800 {lab=VSS}
N 1160 800 1200 800 {lab=VSS}
N 1320 800 1360 800 {lab=VSS}
N 1480 800 1520 800 {lab=VSS}
N 1640 800 1680 800 {lab=VSS}
N 1840 800 1880 800 {lab=VSS}
N 2000 800 2040 800 {lab=VSS}
N 840 680 880 680 {lab=VSS}
N 1320 680 1360 680 {lab=VSS}
N 1920 680 1960 680 {lab=VSS}
N 1880 560 1920 560 {lab=VSS}
N 2380 800 2420 800 {lab=VSS}
N 2620 400 2660 400 {lab=VSS}
N 3420 400 3460 400 {lab=VSS}
N 3660 400 3700 400 {lab=VSS}
N 3920 400 3960 400 {lab=VSS}
N 4580 260 4620 260 {lab=VSS}
N 2340 100 2380 100 {lab=VDD}
N 2620 100 2660 100 {lab=VDD}
N 3420 100 3460 100 {lab=VDD}
N 3920 100 3960 100 {lab=VDD}
N 4580 100 4620 100 {lab=VDD}
N 4580 0 4820 0 {lab=VDD}
N 4820 0 4820 70 {lab=VDD}
N 4780 100 4780 180 {lab=BGT}
N 4780 180 4780 260 {lab=BGT}
N 4740 180 4780 180 {lab=BGT}
N 4820 130 4820 180 {lab=BGN}
N 4820 180 4820 230 {lab=BGN}
N 4820 180 4880 180 {lab=BGN}
N 4820 100 4860 100 {lab=VDD}
N 4820 260 4860 260 {lab=VSS}
N 5020 120 5020 150 {lab=BGT}
N 5020 210 5020 240 {lab=BGT}
N 5020 180 5060 180 {lab=VSS}
N 4940 180 4980 180 {lab=BGN}
C {devices/iopin.sym} 2300 0 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 1000 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 700 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} 4100 180 0 0 {name=p4 lab=EN}
C {devices/ipin.sym} 2060 300 1 0 {name=p5 lab=BAND}
C {devices/iopin.sym} 1080 140 3 0 {name=p6 lab=CS}
C {devices/opin.sym} 3720 220 0 0 {name=p7 lab=VG}
C {devices/opin.sym} 4000 220 0 0 {name=p8 lab=NBIAS}
C {devices/opin.sym} 4680 180 0 0 {name=p9 lab=ENB}
C {devices/iopin.sym} 1700 520 0 1 {name=p10 lab=CT}
C {sky130_fd_pr/res_high_po.sym} 4180 180 3 0 {name=RE1
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 4280 250 0 0 {name=RE2
W=0.35
L=700
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4460 250 0 0 {name=CE
model=cap_mim_m3_1
W=16
L=16
MF=1
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4560 100 0 0 {name=MIP
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4560 260 0 0 {name=MIN
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 1 {name=MR
W=190
L=7.5
nf=20
mult=1
ad=27.55
pd=195.8
as=30.305
ps=215.38
nrd=0.00152632
nrs=0.00152632
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 320 800 3 0 {name=RF
W=2.85
L=1.4
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2600 100 0 0 {name=MP4
W=10
L=0.5
nf=2
mult=1
ad=1.45
pd=10.58
as=2.9
ps=21.16
nrd=0.029
nrs=0.029
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=MCB
W=2.3
L=0.25
nf=1
mult=1
ad=0.667
pd=5.18
as=0.667
ps=5.18
nrd=0.126087
nrs=0.126087
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2720 260 1 0 {name=RVC
W=0.35
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2880 400 0 0 {name=MCV
W=200
L=12
nf=20
mult=1
ad=29
pd=205.8
as=31.9
ps=226.38
nrd=0.00145
nrs=0.00145
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MT1
W=760
L=7.5
nf=80
mult=1
ad=110.2
pd=783.2
as=112.955
ps=802.78
nrd=0.000381579
nrs=0.000381579
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 800 0 0 {name=MT2
W=760
L=7.5
nf=80
mult=1
ad=110.2
pd=783.2
as=112.955
ps=802.78
nrd=0.000381579
nrs=0.000381579
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 800 0 0 {name=MT3
W=760
L=7.5
nf=80
mult=1
ad=110.2
pd=783.2
as=112.955
ps=802.78
nrd=0.000381579
nrs=0.000381579
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 800 0 0 {name=MT4
W=760
L=7.5
nf=80
mult=1
ad=110.2
pd=783.2
as=112.955
ps=802.78
nrd=0.000381579
nrs=0.000381579
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1140 800 0 0 {name=MT5
W=760
L=7.5
nf=80
mult=1
ad=110.2
pd=783.2
as=112.955
ps=802.78
nrd=0.000381579
nrs=0.000381579
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=MT6
W=760
L=7.5
nf=80
mult=1
ad=110.2
pd=783.2
as=112.955
ps=802.78
nrd=0.000381579
nrs=0.000381579
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1460 800 0 0 {name=MT7
W=760
L=7.5
nf=80
mult=1
ad=110.2
pd=783.2
as=112.955
ps=802.78
nrd=0.000381579
nrs=0.000381579
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1620 800 0 0 {name=MT8
W=760
L=7.5
nf=80
mult=1
ad=110.2
pd=783.2
as=112.955
ps=802.78
nrd=0.000381579
nrs=0.000381579
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 680 0 0 {name=MC1
W=540
L=0.15
nf=108
mult=1
ad=78.3
pd=571.32
as=79.75
ps=581.9
nrd=0.000537037
nrs=0.000537037
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 680 0 0 {name=MC2
W=540
L=0.15
nf=108
mult=1
ad=78.3
pd=571.32
as=79.75
ps=581.9
nrd=0.000537037
nrs=0.000537037
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 800 0 0 {name=MTS1
W=760
L=7.5
nf=80
mult=1
ad=110.2
pd=783.2
as=112.955
ps=802.78
nrd=0.000381579
nrs=0.000381579
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 800 0 0 {name=MTS2
W=760
L=7.5
nf=80
mult=1
ad=110.2
pd=783.2
as=112.955
ps=802.78
nrd=0.000381579
nrs=0.000381579
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 680 0 0 {name=MCS
W=270
L=0.15
nf=54
mult=1
ad=39.15
pd=285.66
as=40.6
ps=296.24
nrd=0.00107407
nrs=0.00107407
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1940 560 0 1 {name=MSW
W=40
L=0.15
nf=8
mult=1
ad=5.8
pd=42.32
as=7.25
ps=52.9
nrd=0.00725
nrs=0.00725
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 590 0 0 {name=MSB
W=40
L=0.15
nf=8
mult=1
ad=5.8
pd=42.32
as=7.25
ps=52.9
nrd=0.00725
nrs=0.00725
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2060 480 0 0 {name=RT1
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 2060 630 0 0 {name=RT2
W=0.35
L=700
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 650 0 0 {name=CT1
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2360 800 0 0 {name=MN2
W=380
L=7.5
nf=40
mult=1
ad=55.1
pd=391.6
as=57.855
ps=411.18
nrd=0.000763158
nrs=0.000763158
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2400 100 0 1 {name=MP1
W=20
L=0.5
nf=4
mult=1
ad=2.9
pd=21.16
as=4.35
ps=31.74
nrd=0.0145
nrs=0.0145
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3400 100 0 0 {name=MP2
W=40
L=0.5
nf=8
mult=1
ad=5.8
pd=42.32
as=7.25
ps=52.9
nrd=0.00725
nrs=0.00725
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3400 400 0 0 {name=MREP
W=53.2
L=0.15
nf=12
mult=1
ad=7.714
pd=56.68
as=8.99967
ps=66.1267
nrd=0.00545113
nrs=0.00545113
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 3420 500 0 0 {name=RREP
W=1.41
L=3.13
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 3640 400 0 0 {name=MPD
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3900 100 0 0 {name=MP3
W=10
L=0.5
nf=2
mult=1
ad=1.45
pd=10.58
as=2.9
ps=21.16
nrd=0.029
nrs=0.029
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3900 400 0 0 {name=MBB
W=2.5
L=0.15
nf=1
mult=1
ad=0.725
pd=5.58
as=0.725
ps=5.58
nrd=0.116
nrs=0.116
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 140 800 0 0 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 1960 680 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 1880 560 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 2660 400 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 3460 400 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 3700 400 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 3960 400 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 4620 260 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 2340 100 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 2660 100 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 3460 100 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 3960 100 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 4620 100 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 180 830 3 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 2380 830 3 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 3660 430 3 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 3920 430 3 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 4580 290 3 0 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 320 820 3 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 2040 480 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 2040 630 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 3400 500 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 4180 200 3 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 4260 250 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 2060 660 3 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 2200 680 3 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 3420 530 3 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 4280 280 3 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 4460 280 3 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 3340 100 0 0 {name=l41 lab=PD}
C {devices/lab_pin.sym} 3840 100 0 0 {name=l42 lab=PD}
C {devices/lab_pin.sym} 3580 400 0 0 {name=l43 lab=ENB}
C {devices/lab_wire.sym} 1920 630 0 0 {name=l47 lab=YS}
C {devices/lab_wire.sym} 2020 560 0 0 {name=l48 lab=BGT}
C {devices/lab_pin.sym} 1760 590 0 0 {name=l86 lab=BGN}
C {devices/lab_pin.sym} 1870 590 0 1 {name=l87 lab=VSS}
C {devices/lab_wire.sym} 2380 480 0 0 {name=l49 lab=PD}
C {devices/lab_wire.sym} 2620 220 0 0 {name=l50 lab=VC}
C {devices/lab_wire.sym} 3420 450 0 0 {name=l52 lab=SREP}
C {devices/lab_wire.sym} 4380 180 0 0 {name=l53 lab=ENG}
C {devices/lab_pin.sym} 560 800 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 720 800 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 880 800 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 1040 800 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1200 800 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 1360 800 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 1680 800 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1880 800 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 2040 800 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 520 830 3 0 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 680 830 3 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 840 830 3 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1000 830 3 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1160 830 3 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 1320 830 3 0 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 1480 830 3 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1640 830 3 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1840 830 3 0 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 2000 830 3 0 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 880 680 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 1360 680 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 760 680 0 0 {name=l76 lab=VCF}
C {devices/lab_pin.sym} 1240 680 0 0 {name=l77 lab=VCF}
C {devices/lab_pin.sym} 1840 680 0 0 {name=l78 lab=VCF}
C {devices/lab_pin.sym} 2620 430 3 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 2720 240 1 0 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 2900 430 3 0 {name=l81 lab=VSS}
C {devices/lab_wire.sym} 1680 920 0 0 {name=l82 lab=NB}
C {devices/lab_wire.sym} 920 740 0 0 {name=l83 lab=X}
C {devices/lab_wire.sym} 1960 740 0 0 {name=l84 lab=XS}
C {devices/lab_wire.sym} 2820 330 0 0 {name=l85 lab=VCF}
C {sky130_fd_pr/pfet_01v8.sym} 4800 100 0 0 {name=MBP
W=2
L=0.15
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145
nrs=0.145
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4800 260 0 0 {name=MBN
W=4
L=0.15
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725
nrs=0.0725
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4740 180 0 0 {name=l88 lab=BGT}
C {devices/lab_pin.sym} 4880 180 0 1 {name=l89 lab=BGN}
C {devices/lab_pin.sym} 4860 100 0 1 {name=l90 lab=VDD}
C {devices/lab_pin.sym} 4860 260 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 4820 290 3 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5000 180 0 0 {name=MBC
W=10
L=10
nf=2
mult=1
ad=1.45
pd=10.58
as=2.9
ps=21.16
nrd=0.029
nrs=0.029
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 4940 180 0 0 {name=l93 lab=BGN}
C {devices/lab_pin.sym} 5020 120 1 0 {name=l94 lab=BGT}
C {devices/lab_pin.sym} 5060 180 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 5020 240 3 0 {name=l96 lab=BGT}
