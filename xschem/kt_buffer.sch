v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output buffer} 0 -160 0 0 0.5 0.5 {}
T {0.2 pF input divider,
halves the tank swing} 480 60 0 1 0.25 0.25 {}
T {matches CIA} 720 60 0 0 0.25 0.25 {}
T {lower leg of the
input divider} 360 420 0 0 0.25 0.25 {}
T {matches CDA} 840 420 0 1 0.25 0.25 {}
T {19 kohm gate bias} 300 420 0 1 0.25 0.25 {}
T {matches RBA} 900 420 0 0 0.25 0.25 {}
T {0.8 mA, eight times MBB} -20 400 0 0 0.25 0.25 {}
T {matches MA} 1080 400 0 0 0.25 0.25 {}
T {820 ohm load} 20 90 0 0 0.25 0.25 {}
T {matches RLA} 1100 90 0 0 0.25 0.25 {}
N 160 180 160 220 {lab=OUTP}
N 160 220 160 270 {lab=OUTP}
N 0 220 160 220 {lab=OUTP}
N 1040 180 1040 220 {lab=OUTN}
N 1040 220 1040 270 {lab=OUTN}
N 1040 220 1200 220 {lab=OUTN}
N 500 40 500 210 {lab=TN}
N 700 40 700 210 {lab=TP}
N 200 300 320 300 {lab=GA}
N 320 300 500 300 {lab=GA}
N 500 270 500 300 {lab=GA}
N 500 300 500 330 {lab=GA}
N 320 300 320 330 {lab=GA}
N 880 300 1000 300 {lab=GB}
N 700 300 880 300 {lab=GB}
N 700 270 700 300 {lab=GB}
N 700 300 700 330 {lab=GB}
N 880 300 880 330 {lab=GB}
N 320 390 320 480 {lab=NBIAS}
N 320 480 600 480 {lab=NBIAS}
N 600 480 880 480 {lab=NBIAS}
N 880 390 880 480 {lab=NBIAS}
N 600 480 600 560 {lab=NBIAS}
N 120 300 160 300 {lab=VSS}
N 1040 300 1080 300 {lab=VSS}
C {devices/ipin.sym} 500 40 1 0 {name=p1 lab=TN}
C {devices/ipin.sym} 700 40 1 0 {name=p2 lab=TP}
C {devices/opin.sym} 0 220 0 1 {name=p3 lab=OUTP}
C {devices/opin.sym} 1200 220 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} 600 560 3 0 {name=p5 lab=NBIAS}
C {devices/iopin.sym} -40 620 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} -40 680 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 240 0 0 {name=CIA
model=cap_mim_m3_1
W=10
L=10
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 240 0 0 {name=CIB
model=cap_mim_m3_1
W=10
L=10
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 360 0 0 {name=CDA
model=cap_mim_m3_1
W=10
L=10
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 360 0 0 {name=CDB
model=cap_mim_m3_1
W=10
L=10
MF=1
spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 320 360 2 1 {name=RBA
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 880 360 2 0 {name=RBB
W=0.35
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 180 300 0 1 {name=MA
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
C {sky130_fd_pr/nfet_01v8.sym} 1020 300 0 0 {name=MB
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
C {sky130_fd_pr/res_high_po.sym} 160 150 0 0 {name=RLA
W=1.41
L=2.5
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1040 150 0 1 {name=RLB
W=1.41
L=2.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 160 120 1 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 1040 120 1 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 140 150 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 1060 150 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 120 300 0 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 1080 300 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 160 330 3 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 1040 330 3 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 500 390 3 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 700 390 3 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 300 360 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 900 360 0 1 {name=l12 lab=VSS}
C {devices/lab_wire.sym} 260 300 0 0 {name=l13 lab=GA}
C {devices/lab_wire.sym} 940 300 0 0 {name=l14 lab=GB}
