v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VCO core} 0 -640 0 0 0.5 0.5 {}
T {139 ohm at tt: CT keeps the pair out of deep triode
at 1.62 V (pushing row), and no terminal pair
exceeds 1.98 V at the top of the high band (vmax row)} 970 280 0 1 0.25 0.25 {}
T {59 kohm and 0.98 pF in the kit's models at tt,
about 58 ns, so the keeper lets go of CS only
after VG and the pair's gates have risen} 2000 310 0 0 0.25 0.25 {}
T {2 um lifts ENK to 1 V within about 15 ns
of EN's fall, so the keeper takes the tail
current before CT rises far} 1900 390 0 0 0.25 0.25 {}
N 0 -400 220 -400 {lab=TP}
N 220 -400 460 -400 {lab=TP}
N 460 -400 720 -400 {lab=TP}
N 460 -400 460 240 {lab=TP}
N 460 240 520 240 {lab=TP}
N 720 -400 1120 -400 {lab=TP}
N 1120 -400 1560 -400 {lab=TP}
N 720 -400 720 -80 {lab=TP}
N 720 -80 800 -80 {lab=TP}
N 1120 -400 1120 -80 {lab=TP}
N 1120 -80 1220 -80 {lab=TP}
N 1560 -400 1560 -120 {lab=TP}
N 1560 -120 1720 -120 {lab=TP}
N 300 -260 420 -260 {lab=TN}
N 420 -260 520 -260 {lab=TN}
N 420 -260 420 280 {lab=TN}
N 420 280 520 280 {lab=TN}
N 520 -260 680 -260 {lab=TN}
N 680 -260 1080 -260 {lab=TN}
N 1080 -260 1520 -260 {lab=TN}
N 680 -260 680 -40 {lab=TN}
N 680 -40 800 -40 {lab=TN}
N 1080 -260 1080 -40 {lab=TN}
N 1080 -40 1220 -40 {lab=TN}
N 1520 -260 1520 -80 {lab=TN}
N 1520 -80 1720 -80 {lab=TN}
N 760 0 800 0 {lab=VTUNE}
N 760 40 800 40 {lab=VREF}
N 1140 40 1220 40 {lab=CT}
N 1140 40 1140 160 {lab=CT}
N 900 160 1000 160 {lab=CT}
N 1000 160 1140 160 {lab=CT}
N 1140 160 1600 160 {lab=CT}
N 1600 -40 1600 160 {lab=CT}
N 1600 -40 1720 -40 {lab=CT}
N 1000 160 1000 200 {lab=CT}
N 1260 500 1400 500 {lab=CS}
N 1260 200 1260 500 {lab=CS}
N 1260 200 1640 200 {lab=CS}
N 1640 0 1640 200 {lab=CS}
N 1640 0 1720 0 {lab=CS}
N 1600 360 1660 360 {lab=VG}
N 1660 40 1660 360 {lab=VG}
N 1660 40 1720 40 {lab=VG}
N 1600 440 1760 440 {lab=ENB}
N 1760 440 1820 440 {lab=ENB}
N 1820 440 1860 440 {lab=ENB}
N 1760 400 1760 440 {lab=ENB}
N 1860 400 1860 440 {lab=ENB}
N 1820 370 1820 440 {lab=ENB}
N 1700 80 1720 80 {lab=ENK}
N 1700 80 1700 300 {lab=ENK}
N 1700 300 1760 300 {lab=ENK}
N 1760 300 1860 300 {lab=ENK}
N 1860 300 1960 300 {lab=ENK}
N 1760 300 1760 340 {lab=ENK}
N 1860 300 1860 340 {lab=ENK}
N 1860 370 1900 370 {lab=VSS}
N 1600 480 1640 480 {lab=CT}
N 1600 400 1610 400 {lab=NBIAS}
N 1360 380 1400 380 {lab=IREF}
N 1360 420 1400 420 {lab=EN}
N 1360 460 1400 460 {lab=BAND}
C {devices/iopin.sym} 0 -400 0 1 {name=p1 lab=TP}
C {devices/iopin.sym} 300 -260 0 1 {name=p2 lab=TN}
C {devices/ipin.sym} 760 0 0 0 {name=p3 lab=VTUNE}
C {devices/ipin.sym} 760 40 0 0 {name=p4 lab=VREF}
C {devices/iopin.sym} 900 160 0 1 {name=p5 lab=CT}
C {devices/ipin.sym} 1360 380 0 0 {name=p6 lab=IREF}
C {devices/ipin.sym} 1360 420 0 0 {name=p7 lab=EN}
C {devices/ipin.sym} 1360 460 0 0 {name=p8 lab=BAND}
C {devices/opin.sym} 1610 400 0 0 {name=p9 lab=NBIAS}
C {devices/iopin.sym} 0 600 0 1 {name=p10 lab=VDD}
C {devices/iopin.sym} 0 660 0 1 {name=p11 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 230 2 0 {name=RCM
W=5.73
L=1.15
model=res_high_po
spiceprefix=X
mult=1}
C {kt_pair.sym} 1800 0 0 0 {name=XPAIR}
C {kt_varactor.sym} 900 0 0 0 {name=XVAR}
C {kt_band.sym} 1300 0 0 0 {name=XBAND}
C {kt_tail.sym} 1500 400 0 0 {name=XTAIL}
C {kt_fixed.sym} 600 300 0 0 {name=XFIX}
C {sky130_fd_pr/res_high_po.sym} 1760 370 0 0 {name=RK
W=0.35
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 330 0 0 {name=CK
model=cap_mim_m3_1
W=22
L=22
MF=1
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1840 370 2 1 {name=MKD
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
C {devices/lab_pin.sym} 1000 260 3 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 800 80 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l8 lab=BAND}
C {devices/lab_pin.sym} 1220 80 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 1720 120 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 1400 300 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1400 340 0 0 {name=l12 lab=VSS}
C {devices/lab_wire.sym} 1380 200 0 0 {name=l13 lab=CS}
C {devices/lab_wire.sym} 1640 360 0 0 {name=l14 lab=VG}
C {devices/lab_wire.sym} 1670 440 0 0 {name=l15 lab=ENB}
C {devices/lab_pin.sym} 520 320 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 520 360 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 1740 370 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1900 370 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1960 360 3 0 {name=l20 lab=VSS}
C {devices/lab_wire.sym} 1920 300 0 0 {name=l21 lab=ENK}
C {devices/lab_pin.sym} 1640 480 0 1 {name=l22 lab=CT}
