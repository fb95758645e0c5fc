v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -400 160 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=VOCM}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=FAST}
C {devices/ipin.sym} -400 280 0 0 {name=p7 lab=PB}
C {devices/ipin.sym} -400 320 0 0 {name=p8 lab=NB}
C {devices/iopin.sym} -400 360 0 0 {name=p9 lab=VDDA}
C {devices/iopin.sym} -400 400 0 0 {name=p10 lab=VSSA}
T {speed select} 300 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 140 0 0 {name=MFI1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l1 lab=FASTB}
C {devices/lab_pin.sym} 280 140 0 0 {name=l2 lab=FAST}
C {devices/lab_pin.sym} 320 110 0 0 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 320 140 0 0 {name=l4 lab=VDDA}
T {inverter} 350 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 140 0 0 {name=MFI2 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 110 0 0 {name=l5 lab=FASTB}
C {devices/lab_pin.sym} 700 140 0 0 {name=l6 lab=FAST}
C {devices/lab_pin.sym} 740 170 0 0 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 740 140 0 0 {name=l8 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1140 140 0 0 {name=MGP1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 110 0 0 {name=l9 lab=PB}
C {devices/lab_pin.sym} 1120 140 0 0 {name=l10 lab=FAST}
C {devices/lab_pin.sym} 1160 170 0 0 {name=l11 lab=PBF}
C {devices/lab_pin.sym} 1160 140 0 0 {name=l12 lab=VSSA}
T {PB to the fast legs} 1190 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 140 0 0 {name=MGP2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 170 0 0 {name=l13 lab=PB}
C {devices/lab_pin.sym} 1540 140 0 0 {name=l14 lab=FASTB}
C {devices/lab_pin.sym} 1580 110 0 0 {name=l15 lab=PBF}
C {devices/lab_pin.sym} 1580 140 0 0 {name=l16 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1980 140 0 0 {name=MGP3 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 170 0 0 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 1960 140 0 0 {name=l18 lab=FAST}
C {devices/lab_pin.sym} 2000 110 0 0 {name=l19 lab=PBF}
C {devices/lab_pin.sym} 2000 140 0 0 {name=l20 lab=VDDA}
T {fast legs off in slow} 2030 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MGN1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l21 lab=NB}
C {devices/lab_pin.sym} 280 400 0 0 {name=l22 lab=FAST}
C {devices/lab_pin.sym} 320 430 0 0 {name=l23 lab=NBF}
C {devices/lab_pin.sym} 320 400 0 0 {name=l24 lab=VSSA}
T {NB to the fast legs} 350 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=MGN2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 430 0 0 {name=l25 lab=NB}
C {devices/lab_pin.sym} 700 400 0 0 {name=l26 lab=FASTB}
C {devices/lab_pin.sym} 740 370 0 0 {name=l27 lab=NBF}
C {devices/lab_pin.sym} 740 400 0 0 {name=l28 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1140 400 0 0 {name=MGN3 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 370 0 0 {name=l29 lab=NBF}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l30 lab=FASTB}
C {devices/lab_pin.sym} 1160 430 0 0 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 1160 400 0 0 {name=l32 lab=VSSA}
T {fast legs off in slow} 1190 440 0 0 0.25 0.25 {}
T {input stage} 300 560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 660 0 0 {name=MT1 W=5 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 690 0 0 {name=l33 lab=TAIL}
C {devices/lab_pin.sym} 280 660 0 0 {name=l34 lab=PB}
C {devices/lab_pin.sym} 320 630 0 0 {name=l35 lab=VDDA}
C {devices/lab_pin.sym} 320 660 0 0 {name=l36 lab=VDDA}
T {tail 5 uA, 1:1 with the PB diode} 350 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 660 0 0 {name=MT2 W=15 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 690 0 0 {name=l37 lab=TAIL}
C {devices/lab_pin.sym} 700 660 0 0 {name=l38 lab=PBF}
C {devices/lab_pin.sym} 740 630 0 0 {name=l39 lab=VDDA}
C {devices/lab_pin.sym} 740 660 0 0 {name=l40 lab=VDDA}
T {fast leg 15 uA} 770 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 660 0 0 {name=MIP W=18 L=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 690 0 0 {name=l41 lab=FP}
C {devices/lab_pin.sym} 1120 660 0 0 {name=l42 lab=INP}
C {devices/lab_pin.sym} 1160 630 0 0 {name=l43 lab=TAIL}
C {devices/lab_pin.sym} 1160 660 0 0 {name=l44 lab=VDDA}
T {low threshold, so the tail keeps 0.4 V at ss_n40C_1v62; body on VDDA lifts the threshold most at ff_125C_1v98, which keeps the pair saturated above FP there; L = 0.6 keeps small the gate capacitance that the reset and chopper switches drive, which sets the phase margin in reset} 1190 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 660 0 0 {name=MIN W=18 L=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 690 0 0 {name=l45 lab=FN}
C {devices/lab_pin.sym} 1540 660 0 0 {name=l46 lab=INN}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l47 lab=TAIL}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l48 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1980 660 0 0 {name=MLP1 W=1 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l49 lab=FP}
C {devices/lab_pin.sym} 1960 660 0 0 {name=l50 lab=NB}
C {devices/lab_pin.sym} 2000 690 0 0 {name=l51 lab=VSSA}
C {devices/lab_pin.sym} 2000 660 0 0 {name=l52 lab=VSSA}
T {fixed load 1.2 uA, long for gain} 2030 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 920 0 0 {name=MLP2 W=4.4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 890 0 0 {name=l53 lab=FP}
C {devices/lab_pin.sym} 280 920 0 0 {name=l54 lab=NBF}
C {devices/lab_pin.sym} 320 950 0 0 {name=l55 lab=VSSA}
C {devices/lab_pin.sym} 320 920 0 0 {name=l56 lab=VSSA}
T {fast leg 6 uA, sized so that the CMFB sits mid-range at tt and the output common mode stays within 70 mV of VOCM over the corners} 350 960 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 920 0 0 {name=MLP3 W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 890 0 0 {name=l57 lab=FP}
C {devices/lab_pin.sym} 700 920 0 0 {name=l58 lab=CMC}
C {devices/lab_pin.sym} 740 950 0 0 {name=l59 lab=VSSA}
C {devices/lab_pin.sym} 740 920 0 0 {name=l60 lab=VSSA}
T {CM-controlled quarter, short to keep the CMC pole high} 770 960 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 920 0 0 {name=MLN1 W=1 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 890 0 0 {name=l61 lab=FN}
C {devices/lab_pin.sym} 1120 920 0 0 {name=l62 lab=NB}
C {devices/lab_pin.sym} 1160 950 0 0 {name=l63 lab=VSSA}
C {devices/lab_pin.sym} 1160 920 0 0 {name=l64 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1560 920 0 0 {name=MLN2 W=4.4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 890 0 0 {name=l65 lab=FN}
C {devices/lab_pin.sym} 1540 920 0 0 {name=l66 lab=NBF}
C {devices/lab_pin.sym} 1580 950 0 0 {name=l67 lab=VSSA}
C {devices/lab_pin.sym} 1580 920 0 0 {name=l68 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1980 920 0 0 {name=MLN3 W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 890 0 0 {name=l69 lab=FN}
C {devices/lab_pin.sym} 1960 920 0 0 {name=l70 lab=CMC}
C {devices/lab_pin.sym} 2000 950 0 0 {name=l71 lab=VSSA}
C {devices/lab_pin.sym} 2000 920 0 0 {name=l72 lab=VSSA}
T {output stage} 300 1080 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1180 0 0 {name=MDP W=15 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1150 0 0 {name=l73 lab=OUTP}
C {devices/lab_pin.sym} 280 1180 0 0 {name=l74 lab=FP}
C {devices/lab_pin.sym} 320 1210 0 0 {name=l75 lab=VSSA}
C {devices/lab_pin.sym} 320 1180 0 0 {name=l76 lab=VSSA}
T {driver 85 uA fast and 22 uA slow at tt, low threshold to keep FP under the pair's drain limit; L = 0.5 for little gate capacitance on FP, which sets the second pole} 350 1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1180 0 0 {name=MDN W=15 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 1150 0 0 {name=l77 lab=OUTN}
C {devices/lab_pin.sym} 700 1180 0 0 {name=l78 lab=FN}
C {devices/lab_pin.sym} 740 1210 0 0 {name=l79 lab=VSSA}
C {devices/lab_pin.sym} 740 1180 0 0 {name=l80 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1180 0 0 {name=MOP1 W=7.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 1210 0 0 {name=l81 lab=OUTP}
C {devices/lab_pin.sym} 1120 1180 0 0 {name=l82 lab=PB}
C {devices/lab_pin.sym} 1160 1150 0 0 {name=l83 lab=VDDA}
C {devices/lab_pin.sym} 1160 1180 0 0 {name=l84 lab=VDDA}
T {load 22 uA; L = 0.5 for little drain capacitance on the output} 1190 1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1180 0 0 {name=MOP2 W=22.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1210 0 0 {name=l85 lab=OUTP}
C {devices/lab_pin.sym} 1540 1180 0 0 {name=l86 lab=PBF}
C {devices/lab_pin.sym} 1580 1150 0 0 {name=l87 lab=VDDA}
C {devices/lab_pin.sym} 1580 1180 0 0 {name=l88 lab=VDDA}
T {fast leg 63 uA, L = 0.5 as the load} 1610 1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 1180 0 0 {name=MON1 W=7.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1210 0 0 {name=l89 lab=OUTN}
C {devices/lab_pin.sym} 1960 1180 0 0 {name=l90 lab=PB}
C {devices/lab_pin.sym} 2000 1150 0 0 {name=l91 lab=VDDA}
C {devices/lab_pin.sym} 2000 1180 0 0 {name=l92 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 300 1440 0 0 {name=MON2 W=22.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l93 lab=OUTN}
C {devices/lab_pin.sym} 280 1440 0 0 {name=l94 lab=PBF}
C {devices/lab_pin.sym} 320 1410 0 0 {name=l95 lab=VDDA}
C {devices/lab_pin.sym} 320 1440 0 0 {name=l96 lab=VDDA}
T {Miller compensation} 300 1600 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 300 1700 0 0 {name=RZP W=0.35 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1670 0 0 {name=l97 lab=FP}
C {devices/lab_pin.sym} 300 1730 0 0 {name=l98 lab=ZP}
C {devices/lab_pin.sym} 280 1700 0 0 {name=l99 lab=VSSA}
T {nulling, about 6.6 kOhm: a left-half-plane zero near the crossover in reset; longer put too much lead at slow, cold corners with high resistors, shorter too little with low ones} 350 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1700 0 0 {name=CCP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1670 0 0 {name=l100 lab=ZP}
C {devices/lab_pin.sym} 720 1730 0 0 {name=l101 lab=OUTP}
T {Miller cap 100 fF, bottom plate on the output} 770 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1140 1700 0 0 {name=RZN W=0.35 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 1670 0 0 {name=l102 lab=FN}
C {devices/lab_pin.sym} 1140 1730 0 0 {name=l103 lab=ZN}
C {devices/lab_pin.sym} 1120 1700 0 0 {name=l104 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 1700 0 0 {name=CCN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1670 0 0 {name=l105 lab=ZN}
C {devices/lab_pin.sym} 1560 1730 0 0 {name=l106 lab=OUTN}
T {common-mode feedback} 300 1860 0 0 0.4 0.4 {}
T {PMOS sense pairs, since VOCM sits at VDDA/4 where an NMOS pair has no room for its tail. When the outputs rise, CMC falls and the first-stage loads sink less.} 300 1820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1960 0 0 {name=MSP W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1990 0 0 {name=l107 lab=CMC}
C {devices/lab_pin.sym} 280 1960 0 0 {name=l108 lab=OUTP}
C {devices/lab_pin.sym} 320 1930 0 0 {name=l109 lab=CS1}
C {devices/lab_pin.sym} 320 1960 0 0 {name=l110 lab=CS1}
T {low threshold and weak inversion, tail headroom at VDDA/4} 350 2000 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1960 0 0 {name=MRP W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 1990 0 0 {name=l111 lab=CY}
C {devices/lab_pin.sym} 700 1960 0 0 {name=l112 lab=VOCM}
C {devices/lab_pin.sym} 740 1930 0 0 {name=l113 lab=CS1}
C {devices/lab_pin.sym} 740 1960 0 0 {name=l114 lab=CS1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 1960 0 0 {name=MSN W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 1990 0 0 {name=l115 lab=CMC}
C {devices/lab_pin.sym} 1120 1960 0 0 {name=l116 lab=OUTN}
C {devices/lab_pin.sym} 1160 1930 0 0 {name=l117 lab=CS2}
C {devices/lab_pin.sym} 1160 1960 0 0 {name=l118 lab=CS2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1960 0 0 {name=MRN W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 1990 0 0 {name=l119 lab=CY}
C {devices/lab_pin.sym} 1540 1960 0 0 {name=l120 lab=VOCM}
C {devices/lab_pin.sym} 1580 1930 0 0 {name=l121 lab=CS2}
C {devices/lab_pin.sym} 1580 1960 0 0 {name=l122 lab=CS2}
C {sky130_fd_pr/pfet_01v8.sym} 1980 1960 0 0 {name=MC1 W=0.6 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1990 0 0 {name=l123 lab=CS1}
C {devices/lab_pin.sym} 1960 1960 0 0 {name=l124 lab=PB}
C {devices/lab_pin.sym} 2000 1930 0 0 {name=l125 lab=VDDA}
C {devices/lab_pin.sym} 2000 1960 0 0 {name=l126 lab=VDDA}
T {tail 1.4 uA, narrow device above the PB ratio} 2030 2000 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2220 0 0 {name=MC2 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2250 0 0 {name=l127 lab=CS1}
C {devices/lab_pin.sym} 280 2220 0 0 {name=l128 lab=PBF}
C {devices/lab_pin.sym} 320 2190 0 0 {name=l129 lab=VDDA}
C {devices/lab_pin.sym} 320 2220 0 0 {name=l130 lab=VDDA}
T {fast leg 1.1 uA} 350 2260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 2220 0 0 {name=MC3 W=0.6 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 2250 0 0 {name=l131 lab=CS2}
C {devices/lab_pin.sym} 700 2220 0 0 {name=l132 lab=PB}
C {devices/lab_pin.sym} 740 2190 0 0 {name=l133 lab=VDDA}
C {devices/lab_pin.sym} 740 2220 0 0 {name=l134 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1140 2220 0 0 {name=MC4 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 2250 0 0 {name=l135 lab=CS2}
C {devices/lab_pin.sym} 1120 2220 0 0 {name=l136 lab=PBF}
C {devices/lab_pin.sym} 1160 2190 0 0 {name=l137 lab=VDDA}
C {devices/lab_pin.sym} 1160 2220 0 0 {name=l138 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2220 0 0 {name=MCX W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2190 0 0 {name=l139 lab=CMC}
C {devices/lab_pin.sym} 1540 2220 0 0 {name=l140 lab=CMC}
C {devices/lab_pin.sym} 1580 2250 0 0 {name=l141 lab=VSSA}
C {devices/lab_pin.sym} 1580 2220 0 0 {name=l142 lab=VSSA}
T {diode 1:1 to MLP3 and MLN3, pole near 250 MHz} 1610 2260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 2220 0 0 {name=MCY W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 2190 0 0 {name=l143 lab=CY}
C {devices/lab_pin.sym} 1960 2220 0 0 {name=l144 lab=CY}
C {devices/lab_pin.sym} 2000 2250 0 0 {name=l145 lab=VSSA}
C {devices/lab_pin.sym} 2000 2220 0 0 {name=l146 lab=VSSA}
T {matches the CMC diode} 2030 2260 0 0 0.25 0.25 {}
T {input-range clamp} 300 2380 0 0 0.4 0.4 {}
T {In reset the OTA runs in unity gain, so its input common mode follows its output. Without these devices a high output common mode starves the input pair, FP and FN fall, the outputs stay high and the CMFB can't act: a second operating point. Here the tail current passes to FP and FN whenever the inputs rise above VOCM, so the CMFB keeps control.} 300 2340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2480 0 0 {name=MCL1 W=1.2 L=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2510 0 0 {name=l147 lab=FP}
C {devices/lab_pin.sym} 280 2480 0 0 {name=l148 lab=VOCM}
C {devices/lab_pin.sym} 320 2450 0 0 {name=l149 lab=TAIL}
C {devices/lab_pin.sym} 320 2480 0 0 {name=l150 lab=VDDA}
T {same device and body as the pair, gate at VOCM: 7% of the tail in normal use} 350 2520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 2480 0 0 {name=MCL2 W=1.2 L=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 2510 0 0 {name=l151 lab=FN}
C {devices/lab_pin.sym} 700 2480 0 0 {name=l152 lab=VOCM}
C {devices/lab_pin.sym} 740 2450 0 0 {name=l153 lab=TAIL}
C {devices/lab_pin.sym} 740 2480 0 0 {name=l154 lab=VDDA}
