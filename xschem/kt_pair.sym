v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -160 60 -160 {}
L 4 -60 160 60 160 {}
L 4 -60 -160 -60 160 {}
L 4 60 -160 60 160 {}
L 4 -60 -120 -80 -120 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=TP dir=inout}
T {TP} -55 -126 0 0 0.2 0.2 {}
L 4 -60 -80 -80 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=TN dir=inout}
T {TN} -55 -86 0 0 0.2 0.2 {}
L 4 -60 -40 -80 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=CT dir=inout}
T {CT} -55 -46 0 0 0.2 0.2 {}
L 4 -60 0 -80 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CS dir=inout}
T {CS} -55 -6 0 0 0.2 0.2 {}
L 4 -60 40 -80 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VG dir=in}
T {VG} -55 34 0 0 0.2 0.2 {}
L 4 -60 80 -80 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=ENB dir=in}
T {ENB} -55 74 0 0 0.2 0.2 {}
L 4 -60 120 -80 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=VSS dir=inout}
T {VSS} -55 114 0 0 0.2 0.2 {}
T {@symname} -60 -190 0 0 0.3 0.3 {}
T {@name} -60 165 0 0 0.3 0.3 {}
