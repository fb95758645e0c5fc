v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 80 -140 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -140 {}
L 4 -100 -120 -80 -120 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -120 100 -120 {}
L 4 80 -100 100 -100 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=TAP dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=CK dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=EN dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=ISO dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=JOIN dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=XFR dir=in}
B 5 97.5 -122.5 102.5 -117.5 {name=BUS dir=inout}
B 5 97.5 -102.5 102.5 -97.5 {name=JP dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=JN dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=JTP dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=JTN dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=VCM_B dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=VSSA dir=inout}
B 5 -102.5 97.5 -97.5 102.5 {name=VDDD dir=inout}
B 5 -102.5 117.5 -97.5 122.5 {name=VDDA dir=inout}
T {@symname} -40 -160 0 0 0.3 0.3 {}
T {@name} 40 145 0 0 0.2 0.2 {}
T {TAP} -75 -126 0 0 0.2 0.2 {}
T {CK} -75 -106 0 0 0.2 0.2 {}
T {EN} -75 -86 0 0 0.2 0.2 {}
T {ISO} -75 -66 0 0 0.2 0.2 {}
T {JOIN} -75 -46 0 0 0.2 0.2 {}
T {XFR} -75 -26 0 0 0.2 0.2 {}
T {BUS} 75 -126 0 1 0.2 0.2 {}
T {JP} 75 -106 0 1 0.2 0.2 {}
T {JN} 75 -86 0 1 0.2 0.2 {}
T {JTP} 75 -66 0 1 0.2 0.2 {}
T {JTN} 75 -46 0 1 0.2 0.2 {}
T {VCM_B} -75 54 0 0 0.2 0.2 {}
T {VSSA} -75 74 0 0 0.2 0.2 {}
T {VDDD} -75 94 0 0 0.2 0.2 {}
T {VDDA} -75 114 0 0 0.2 0.2 {}
