v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tail mirror, filter and bias} 0 -160 0 0 0.5 0.5 {}
T {reference, 100 uA} 20 860 0 0 0.25 0.25 {}
T {6.9 kohm with its heads, corner
above 300 kHz at ss, -40 C} 280 620 0 0 0.25 0.25 {}
T {50 pF, corner 334 kHz
at ss, -40 C} 240 950 0 0 0.25 0.25 {}
T {tail, 36 times
the reference} 560 850 0 0 0.25 0.25 {}
T {cascode of MT, wide
for a small V_DSsat} 560 600 0 0 0.25 0.25 {}
T {band slice, 9 times
the reference} 860 850 0 0 0.25 0.25 {}
T {cascode of MTS} 870 740 0 0 0.25 0.25 {}
T {slice switch, on
in the low band} 640 470 0 0 0.25 0.25 {}
T {gate divider, 60 mV
below the pin} 990 400 0 0 0.25 0.25 {}
T {lower leg of the
gate divider} 990 530 0 0 0.25 0.25 {}
T {0.8 pF holds the switch
gate when CS steps} 1000 760 0 0 0.25 0.25 {}
T {200 uA into the
pfet mirror} 1340 850 0 0 0.25 0.25 {}
T {pfet mirror input} 1100 160 0 0 0.25 0.25 {}
T {100 uA into the
cascode bias} 1560 150 0 0 0.25 0.25 {}
T {the cascode's current density,
so VC tracks its VGS} 1540 300 0 0 0.25 0.25 {}
T {2.7 kohm, leaves about
0.27 V for MT's drain} 1540 580 0 0 0.25 0.25 {}
T {400 uA, charges the pair's
gates within 50 ns of EN} 1840 140 0 0 0.25 0.25 {}
T {the pair's current density,
so VG tracks its VGS} 1840 300 0 0 0.25 0.25 {}
T {1.0 kohm, puts CS
near 0.4 V} 1840 580 0 0 0.25 0.25 {}
T {turns the pair off
while EN is low} 2080 470 0 0 0.25 0.25 {}
T {100 uA into the
buffer bias} 2360 140 0 0 0.25 0.25 {}
T {one eighth of a
buffer device} 2340 450 0 0 0.25 0.25 {}
T {21 kohm, with CE slows the EN
edge so ENB cannot kick above VDD} 2480 40 0 0 0.25 0.25 {}
T {keeps the inverter gate
60 mV below the pin} 2560 330 0 0 0.25 0.25 {}
T {0.5 pF, a 10 ns edge at ENG,
so ENB does not dip below VSS} 2780 380 0 0 0.25 0.25 {}
T {enable inverter} 3000 30 0 0 0.25 0.25 {}
T {enable inverter, holds
ENB firmly at VSS} 3000 300 0 0 0.25 0.25 {}
N 0 700 180 700 {lab=IREF}
N 180 700 180 770 {lab=IREF}
N 180 700 260 700 {lab=IREF}
N 260 700 260 800 {lab=IREF}
N 220 800 260 800 {lab=IREF}
N 260 800 290 800 {lab=IREF}
N 350 800 400 800 {lab=NB}
N 400 800 440 800 {lab=NB}
N 440 800 480 800 {lab=NB}
N 400 800 400 830 {lab=NB}
N 440 800 440 920 {lab=NB}
N 440 920 740 920 {lab=NB}
N 740 800 740 920 {lab=NB}
N 740 800 780 800 {lab=NB}
N 740 920 1200 920 {lab=NB}
N 1200 800 1200 920 {lab=NB}
N 1200 800 1240 800 {lab=NB}
N 520 140 520 220 {lab=CS}
N 520 220 820 220 {lab=CS}
N 520 220 520 650 {lab=CS}
N 820 220 820 530 {lab=CS}
N 520 710 520 770 {lab=X}
N 820 710 820 770 {lab=XS}
N 820 590 820 650 {lab=YS}
N 960 300 960 450 {lab=BAND}
N 960 510 960 560 {lab=BGT}
N 860 560 960 560 {lab=BGT}
N 960 560 960 600 {lab=BGT}
N 960 600 1100 600 {lab=BGT}
N 1100 600 1100 620 {lab=BGT}
N 440 680 480 680 {lab=VC}
N 740 680 780 680 {lab=VC}
N 1200 0 1280 0 {lab=VDD}
N 1280 0 1520 0 {lab=VDD}
N 1520 0 1820 0 {lab=VDD}
N 1820 0 2320 0 {lab=VDD}
N 2320 0 2980 0 {lab=VDD}
N 1280 0 1280 70 {lab=VDD}
N 1520 0 1520 70 {lab=VDD}
N 1820 0 1820 70 {lab=VDD}
N 2320 0 2320 70 {lab=VDD}
N 2980 0 2980 70 {lab=VDD}
N 1280 130 1280 180 {lab=PD}
N 1280 180 1280 770 {lab=PD}
N 1280 180 1400 180 {lab=PD}
N 1400 100 1400 180 {lab=PD}
N 1320 100 1400 100 {lab=PD}
N 1400 100 1480 100 {lab=PD}
N 1740 100 1780 100 {lab=PD}
N 2240 100 2280 100 {lab=PD}
N 1520 130 1520 300 {lab=VC}
N 1460 300 1520 300 {lab=VC}
N 1460 300 1460 400 {lab=VC}
N 1460 400 1480 400 {lab=VC}
N 1520 300 1520 370 {lab=VC}
N 1520 430 1520 470 {lab=SCB}
N 1820 130 1820 220 {lab=VG}
N 1820 220 2060 220 {lab=VG}
N 2060 220 2120 220 {lab=VG}
N 2060 220 2060 370 {lab=VG}
N 1820 220 1820 300 {lab=VG}
N 1760 300 1820 300 {lab=VG}
N 1760 300 1760 400 {lab=VG}
N 1760 400 1780 400 {lab=VG}
N 1820 300 1820 370 {lab=VG}
N 1820 430 1820 470 {lab=SREP}
N 1980 400 2020 400 {lab=ENB}
N 2320 130 2320 220 {lab=NBIAS}
N 2320 220 2400 220 {lab=NBIAS}
N 2320 220 2320 300 {lab=NBIAS}
N 2260 300 2320 300 {lab=NBIAS}
N 2260 300 2260 400 {lab=NBIAS}
N 2260 400 2280 400 {lab=NBIAS}
N 2320 300 2320 370 {lab=NBIAS}
N 2500 180 2550 180 {lab=EN}
N 2610 180 2680 180 {lab=ENG}
N 2680 180 2860 180 {lab=ENG}
N 2860 180 2940 180 {lab=ENG}
N 2680 180 2680 220 {lab=ENG}
N 2860 180 2860 220 {lab=ENG}
N 2940 100 2940 180 {lab=ENG}
N 2940 180 2940 260 {lab=ENG}
N 2980 130 2980 180 {lab=ENB}
N 2980 180 2980 230 {lab=ENB}
N 2980 180 3080 180 {lab=ENB}
N 140 800 180 800 {lab=VSS}
N 520 800 560 800 {lab=VSS}
N 520 680 560 680 {lab=VSS}
N 820 800 860 800 {lab=VSS}
N 820 680 860 680 {lab=VSS}
N 780 560 820 560 {lab=VSS}
N 1280 800 1320 800 {lab=VSS}
N 1520 400 1560 400 {lab=VSS}
N 1820 400 1860 400 {lab=VSS}
N 2060 400 2100 400 {lab=VSS}
N 2320 400 2360 400 {lab=VSS}
N 2980 260 3020 260 {lab=VSS}
N 1240 100 1280 100 {lab=VDD}
N 1520 100 1560 100 {lab=VDD}
N 1820 100 1860 100 {lab=VDD}
N 2320 100 2360 100 {lab=VDD}
N 2980 100 3020 100 {lab=VDD}
C {devices/iopin.sym} 1200 0 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 1000 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 700 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} 2500 180 0 0 {name=p4 lab=EN}
C {devices/ipin.sym} 960 300 1 0 {name=p5 lab=BAND}
C {devices/iopin.sym} 520 140 3 0 {name=p6 lab=CS}
C {devices/opin.sym} 2120 220 0 0 {name=p7 lab=VG}
C {devices/opin.sym} 2400 220 0 0 {name=p8 lab=NBIAS}
C {devices/opin.sym} 3080 180 0 0 {name=p9 lab=ENB}
C {sky130_fd_pr/res_high_po.sym} 2580 180 3 0 {name=RE1
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 2680 250 0 0 {name=RE2
W=0.35
L=700
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2860 250 0 0 {name=CE
model=cap_mim_m3_1
W=16
L=16
MF=1
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2960 100 0 0 {name=MIP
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
C {sky130_fd_pr/nfet_01v8.sym} 2960 260 0 0 {name=MIN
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
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 320 800 3 0 {name=RF
W=0.35
L=6
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 860 0 0 {name=CF
model=cap_mim_m3_1
W=158
L=158
MF=1
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MP4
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
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MCB
W=20
L=0.15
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
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1520 500 0 0 {name=RCB
W=1.41
L=10.5
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MT
W=360
L=0.5
nf=72
mult=1
ad=52.2
pd=380.88
as=53.65
ps=391.46
nrd=0.000805556
nrs=0.000805556
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 680 0 0 {name=MC
W=720
L=0.15
nf=144
mult=1
ad=104.4
pd=761.76
as=105.85
ps=772.34
nrd=0.000402778
nrs=0.000402778
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MTS
W=90
L=0.5
nf=18
mult=1
ad=13.05
pd=95.22
as=14.5
ps=105.8
nrd=0.00322222
nrs=0.00322222
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 680 0 0 {name=MCS
W=180
L=0.15
nf=36
mult=1
ad=26.1
pd=190.44
as=27.55
ps=201.02
nrd=0.00161111
nrs=0.00161111
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 560 0 1 {name=MSW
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
C {sky130_fd_pr/res_high_po.sym} 960 480 0 0 {name=RT1
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 960 630 0 0 {name=RT2
W=0.35
L=700
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 650 0 0 {name=CT1
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 800 0 0 {name=MN2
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
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 1 {name=MP1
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
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=MP2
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
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MREP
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
C {sky130_fd_pr/res_high_po.sym} 1820 500 0 0 {name=RREP
W=1.41
L=3.13
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2040 400 0 0 {name=MPD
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
C {sky130_fd_pr/pfet_01v8.sym} 2300 100 0 0 {name=MP3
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
C {sky130_fd_pr/nfet_01v8.sym} 2300 400 0 0 {name=MBB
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
C {devices/lab_pin.sym} 560 800 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 560 680 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 860 800 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 860 680 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 780 560 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 1560 400 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 1860 400 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 2100 400 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 2360 400 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 3020 260 0 1 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 1240 100 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1560 100 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 1860 100 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 2360 100 0 1 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 3020 100 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 180 830 3 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 520 830 3 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 820 830 3 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 1280 830 3 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 2060 430 3 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 2320 430 3 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2980 290 3 0 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 320 820 3 0 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 940 480 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 940 630 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1500 500 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 1800 500 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 2580 200 3 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 2660 250 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 400 890 3 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 960 660 3 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 1100 680 3 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 1520 530 3 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1820 530 3 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 2680 280 3 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 2860 280 3 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 440 680 0 0 {name=l39 lab=VC}
C {devices/lab_pin.sym} 740 680 0 0 {name=l40 lab=VC}
C {devices/lab_pin.sym} 1740 100 0 0 {name=l41 lab=PD}
C {devices/lab_pin.sym} 2240 100 0 0 {name=l42 lab=PD}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l43 lab=ENB}
C {devices/lab_wire.sym} 640 920 0 0 {name=l44 lab=NB}
C {devices/lab_wire.sym} 520 750 0 0 {name=l45 lab=X}
C {devices/lab_wire.sym} 820 750 0 0 {name=l46 lab=XS}
C {devices/lab_wire.sym} 820 630 0 0 {name=l47 lab=YS}
C {devices/lab_wire.sym} 920 560 0 0 {name=l48 lab=BGT}
C {devices/lab_wire.sym} 1280 480 0 0 {name=l49 lab=PD}
C {devices/lab_wire.sym} 1520 220 0 0 {name=l50 lab=VC}
C {devices/lab_wire.sym} 1520 450 0 0 {name=l51 lab=SCB}
C {devices/lab_wire.sym} 1820 450 0 0 {name=l52 lab=SREP}
C {devices/lab_wire.sym} 2780 180 0 0 {name=l53 lab=ENG}
