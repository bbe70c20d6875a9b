v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Band capacitor bank} 0 -220 0 0 0.5 0.5 {}
T {0.50 pF, sets the band step} 20 60 0 0 0.25 0.25 {}
T {matches CBA} 1500 60 0 1 0.25 0.25 {}
T {190 kohm, reverse-biases
the off switch from CT} 420 20 0 0 0.25 0.25 {}
T {matches ROA} 1100 20 0 1 0.25 0.25 {}
T {under 10 ohm on, keeps the
switched branch's Q near 20} 800 120 0 0 0.25 0.25 {}
T {holds SA at VSS
when on} 380 395 0 0 0.25 0.25 {}
T {holds SB at VSS
when on} 1140 395 0 1 0.25 0.25 {}
T {gate divider, 60 mV
below the pin} 300 500 0 0 0.25 0.25 {}
T {lower leg of the
gate divider} 470 630 0 0 0.25 0.25 {}
T {0.8 pF holds the switch gate
against the tank's coupling} 880 650 0 0 0.25 0.25 {}
N 0 0 240 0 {lab=TP}
N 240 0 240 120 {lab=TP}
N 1280 0 1520 0 {lab=TN}
N 1280 0 1280 120 {lab=TN}
N 240 180 240 240 {lab=SA}
N 240 240 320 240 {lab=SA}
N 320 240 400 240 {lab=SA}
N 400 240 500 240 {lab=SA}
N 500 240 730 240 {lab=SA}
N 400 180 400 240 {lab=SA}
N 500 240 500 330 {lab=SA}
N 1280 180 1280 240 {lab=SB}
N 1200 240 1280 240 {lab=SB}
N 1120 240 1200 240 {lab=SB}
N 1020 240 1120 240 {lab=SB}
N 790 240 1020 240 {lab=SB}
N 1120 180 1120 240 {lab=SB}
N 1020 240 1020 330 {lab=SB}
N 400 -60 400 120 {lab=CT}
N 400 -60 760 -60 {lab=CT}
N 760 -60 1120 -60 {lab=CT}
N 1120 -60 1120 120 {lab=CT}
N 760 -140 760 -60 {lab=CT}
N 760 280 760 360 {lab=BG}
N 540 360 660 360 {lab=BG}
N 660 360 760 360 {lab=BG}
N 760 360 980 360 {lab=BG}
N 660 360 660 480 {lab=BG}
N 610 480 660 480 {lab=BG}
N 660 480 660 520 {lab=BG}
N 660 520 660 560 {lab=BG}
N 660 520 840 520 {lab=BG}
N 840 520 840 560 {lab=BG}
N 200 480 550 480 {lab=BAND}
N 760 200 760 240 {lab=VSS}
N 460 360 500 360 {lab=VSS}
N 1020 360 1060 360 {lab=VSS}
C {devices/iopin.sym} 0 0 0 1 {name=p1 lab=TP}
C {devices/iopin.sym} 1520 0 0 0 {name=p2 lab=TN}
C {devices/ipin.sym} 200 480 0 0 {name=p3 lab=BAND}
C {devices/iopin.sym} 760 -140 3 0 {name=p4 lab=CT}
C {devices/iopin.sym} 0 720 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 150 0 0 {name=CBA
model=cap_mim_m3_1
W=15.6
L=15.6
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 150 0 0 {name=CBB
model=cap_mim_m3_1
W=15.6
L=15.6
MF=1
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 260 3 0 {name=MS
W=60
L=0.15
nf=12
mult=1
ad=8.7
pd=63.48
as=10.15
ps=74.06
nrd=0.00483333
nrs=0.00483333
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 360 0 1 {name=MPA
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
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 360 0 0 {name=MPB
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
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 400 150 0 0 {name=ROA
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1120 150 0 1 {name=ROB
W=0.35
L=200
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 580 480 3 0 {name=RD1
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 660 590 0 0 {name=RD2
W=0.35
L=700
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 590 0 0 {name=CG
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 760 200 1 0 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 460 360 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 1060 360 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 500 390 3 0 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 1020 390 3 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 380 150 0 0 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 1140 150 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 580 500 3 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 640 590 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 660 620 3 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 840 620 3 0 {name=l11 lab=VSS}
C {devices/lab_wire.sym} 680 240 0 0 {name=l14 lab=SA}
C {devices/lab_wire.sym} 880 240 0 0 {name=l15 lab=SB}
C {devices/lab_wire.sym} 880 360 0 0 {name=l16 lab=BG}
