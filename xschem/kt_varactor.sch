v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Varactor branch} 0 -160 0 0 0.5 0.5 {}
T {6.96 pF, three times
the largest varactor C} 290 30 0 0 0.25 0.25 {}
T {matches CCA} 1230 30 0 1 0.25 0.25 {}
T {minimum L keeps the knee at
0.2 to 0.5 V over corners} 540 290 0 0 0.25 0.25 {}
T {second half, the model has
no bin past 1000 um} 540 450 0 0 0.25 0.25 {}
T {matches MVA1} 980 290 0 1 0.25 0.25 {}
T {matches MVA2} 980 450 0 1 0.25 0.25 {}
T {1 kohm puts the gate pole near
10 MHz, above the 1 MHz offset} 270 730 0 0 0.25 0.25 {}
T {matches RBA} 1240 680 0 1 0.25 0.25 {}
T {20 pF holds VREF against
the gates' current} 800 760 0 0 0.25 0.25 {}
N 0 0 240 0 {lab=TP}
N 240 0 240 120 {lab=TP}
N 1280 0 1520 0 {lab=TN}
N 1280 0 1280 120 {lab=TN}
N 240 180 240 240 {lab=GA}
N 240 240 240 320 {lab=GA}
N 240 320 380 320 {lab=GA}
N 240 320 240 480 {lab=GA}
N 240 480 380 480 {lab=GA}
N 240 480 240 640 {lab=GA}
N 240 640 450 640 {lab=GA}
N 1280 180 1280 240 {lab=GB}
N 1280 240 1280 320 {lab=GB}
N 1140 320 1280 320 {lab=GB}
N 1280 320 1280 480 {lab=GB}
N 1140 480 1280 480 {lab=GB}
N 1280 480 1280 640 {lab=GB}
N 1070 640 1280 640 {lab=GB}
N 420 260 420 290 {lab=VTUNE}
N 420 290 420 320 {lab=VTUNE}
N 420 320 420 350 {lab=VTUNE}
N 420 350 420 450 {lab=VTUNE}
N 420 450 420 480 {lab=VTUNE}
N 420 480 420 510 {lab=VTUNE}
N 1100 260 1100 290 {lab=VTUNE}
N 1100 290 1100 320 {lab=VTUNE}
N 1100 320 1100 350 {lab=VTUNE}
N 1100 350 1100 450 {lab=VTUNE}
N 1100 450 1100 480 {lab=VTUNE}
N 1100 480 1100 510 {lab=VTUNE}
N 420 260 760 260 {lab=VTUNE}
N 760 260 1100 260 {lab=VTUNE}
N 760 100 760 260 {lab=VTUNE}
N 510 640 640 640 {lab=VREF}
N 640 640 760 640 {lab=VREF}
N 760 640 1010 640 {lab=VREF}
N 760 640 760 680 {lab=VREF}
N 640 640 640 800 {lab=VREF}
C {devices/iopin.sym} 0 0 0 1 {name=p1 lab=TP}
C {devices/iopin.sym} 1520 0 0 0 {name=p2 lab=TN}
C {devices/ipin.sym} 760 100 1 0 {name=p3 lab=VTUNE}
C {devices/ipin.sym} 640 800 3 0 {name=p4 lab=VREF}
C {devices/iopin.sym} 0 880 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 150 0 0 {name=CCA
model=cap_mim_m3_1
W=59
L=59
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 150 0 0 {name=CCB
model=cap_mim_m3_1
W=59
L=59
MF=1
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 320 0 0 {name=MVA1
W=820
L=0.15
nf=164
mult=1
ad=118.9
pd=867.56
as=120.35
ps=878.14
nrd=0.000353659
nrs=0.000353659
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 480 0 0 {name=MVA2
W=820
L=0.15
nf=164
mult=1
ad=118.9
pd=867.56
as=120.35
ps=878.14
nrd=0.000353659
nrs=0.000353659
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1120 320 0 1 {name=MVB1
W=820
L=0.15
nf=164
mult=1
ad=118.9
pd=867.56
as=120.35
ps=878.14
nrd=0.000353659
nrs=0.000353659
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1120 480 0 1 {name=MVB2
W=820
L=0.15
nf=164
mult=1
ad=118.9
pd=867.56
as=120.35
ps=878.14
nrd=0.000353659
nrs=0.000353659
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 480 640 1 0 {name=RBA
W=0.69
L=1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1040 640 3 1 {name=RBB
W=0.69
L=1
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 710 0 0 {name=CR
model=cap_mim_m3_1
W=100
L=100
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 480 620 1 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 1040 620 1 0 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 760 740 3 0 {name=l5 lab=VSS}
C {devices/lab_wire.sym} 320 640 0 0 {name=l6 lab=GA}
C {devices/lab_wire.sym} 1240 640 0 0 {name=l7 lab=GB}
