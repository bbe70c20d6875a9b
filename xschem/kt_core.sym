v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -220 80 -220 {}
L 4 -80 220 80 220 {}
L 4 -80 -220 -80 220 {}
L 4 80 -220 80 220 {}
L 4 -80 -180 -100 -180 {}
B 5 -102.5 -182.5 -97.5 -177.5 {name=VDD dir=inout}
T {VDD} -75 -186 0 0 0.2 0.2 {}
L 4 -80 -140 -100 -140 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=VSS dir=inout}
T {VSS} -75 -146 0 0 0.2 0.2 {}
L 4 -80 -100 -100 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=EN dir=in}
T {EN} -75 -106 0 0 0.2 0.2 {}
L 4 -80 -60 -100 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=BAND dir=in}
T {BAND} -75 -66 0 0 0.2 0.2 {}
L 4 -80 -20 -100 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VTUNE dir=in}
T {VTUNE} -75 -26 0 0 0.2 0.2 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VREF dir=in}
T {VREF} -75 14 0 0 0.2 0.2 {}
L 4 -80 60 -100 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=IREF dir=in}
T {IREF} -75 54 0 0 0.2 0.2 {}
L 4 -80 100 -100 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=TP dir=inout}
T {TP} -75 94 0 0 0.2 0.2 {}
L 4 -80 140 -100 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=TN dir=inout}
T {TN} -75 134 0 0 0.2 0.2 {}
L 4 -80 180 -100 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=CT dir=inout}
T {CT} -75 174 0 0 0.2 0.2 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=NBIAS dir=out}
T {NBIAS} 75 -6 0 1 0.2 0.2 {}
T {@symname} -80 -250 0 0 0.3 0.3 {}
T {@name} -80 225 0 0 0.3 0.3 {}
