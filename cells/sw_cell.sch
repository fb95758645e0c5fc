v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {One sampling cell. The replicas and the reference are five copies of it, so every device here is drawn once and matched by construction.} 0 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=TAP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=CK}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=ISO}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=JOIN}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=XFR}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=BUS}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=JP}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=JN}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=VCM_B}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=VSSA}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=VDDD}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=JTP}
C {devices/iopin.sym} -400 520 0 0 {name=p14 lab=JTN}
C {devices/iopin.sym} -400 560 0 0 {name=p15 lab=VDDA}

T {sampling capacitors} 0 -80 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CP model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=TP}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=B}
T {50 fF, a tenth of the channel} 50 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CN model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l3 lab=TN}
C {devices/lab_pin.sym} 400 30 0 0 {name=l4 lab=B}
T {track-switch gate: the clock passes only while EN is high, through a gate whose resistance and the switches' gates delay it by 25 ps, so the switches open after MS and stay open through the transfer} 800 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MTGN W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l5 lab=CK}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l7 lab=CKD}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l109 lab=VSSA}
T {sets the 25 ps with the track gates} 850 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MTGP W=8 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l110 lab=CK}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l111 lab=ENB}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l112 lab=CKD}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l113 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MPD W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=l114 lab=CKD}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l115 lab=ENB}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=l116 lab=VSSA}
C {devices/lab_pin.sym} 1620 -100 0 0 {name=l117 lab=VSSA}
T {holds the track gates off while EN is low} 1650 -70 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RVL W=5.73 L=17.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l104 lab=VCM_B}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l105 lab=VL}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l106 lab=VSSA}
T {1 k at 100 um2 for matching; 20 ns with CVL, well inside a cycle} 1650 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=CVL W=1200 L=2 nf=240 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l200 lab=VL}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l201 lab=VDDA}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l202 lab=VL}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l203 lab=VSSA}
T {local sampling reference, 20 pF of gate held in inversion from VDDA: the cell's own tracking charge (about 4 fC) moves it by 0.2 mV, and no other cell's edge reaches it} 2050 -10 0 0 0.25 0.25 {}

T {bottom-plate sampling} 0 120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MS W=40 L=0.15 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l8 lab=W}
C {devices/lab_pin.sym} -20 200 0 0 {name=l9 lab=CK}
C {devices/lab_pin.sym} 20 230 0 0 {name=l10 lab=VL}
C {devices/lab_pin.sym} 20 200 0 0 {name=l11 lab=VSSA}
T {W L = 6 um2 for threshold matching} 50 230 0 0 0.25 0.25 {}
T {No dummy on W: B floats when MS opens, so its charge leaves through VL, and a dummy here would read the tops' motion in the track window, where the other cell's edge arrives.} 400 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MWC W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l12 lab=W}
C {devices/lab_pin.sym} 380 200 0 0 {name=l13 lab=ISOB}
C {devices/lab_pin.sym} 420 230 0 0 {name=l14 lab=VL}
C {devices/lab_pin.sym} 420 200 0 0 {name=l15 lab=VSSA}
T {holds W while ISO is open, so the later clock pulses can't swing it against B} 450 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MDIP W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l16 lab=VDDD}
C {devices/lab_pin.sym} 780 200 0 0 {name=l17 lab=CKD}
C {devices/lab_pin.sym} 820 230 0 0 {name=l18 lab=CKDB}
C {devices/lab_pin.sym} 820 200 0 0 {name=l19 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MDIN W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l20 lab=CKDB}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l21 lab=CKD}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l22 lab=VSSA}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l23 lab=VSSA}
T {drives the top dummies} 1250 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MEIP W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l118 lab=VDDD}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l119 lab=EN}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l120 lab=ENB}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l121 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MEIN W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l122 lab=ENB}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l123 lab=EN}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l124 lab=VSSA}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l125 lab=VSSA}

T {isolation of B from the sampling switch} 0 320 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MI W=10 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l24 lab=B}
C {devices/lab_pin.sym} -20 400 0 0 {name=l25 lab=ISO}
C {devices/lab_pin.sym} 20 430 0 0 {name=l26 lab=W}
C {devices/lab_pin.sym} 20 400 0 0 {name=l27 lab=VSSA}
T {a quarter of MS: its charge lands on the summing nodes} 50 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MID W=5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l28 lab=B}
C {devices/lab_pin.sym} 380 400 0 0 {name=l29 lab=ISOB}
C {devices/lab_pin.sym} 420 430 0 0 {name=l30 lab=B}
C {devices/lab_pin.sym} 420 400 0 0 {name=l31 lab=VSSA}
T {half-size dummy} 450 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l32 lab=VDDD}
C {devices/lab_pin.sym} 780 400 0 0 {name=l33 lab=ISO}
C {devices/lab_pin.sym} 820 430 0 0 {name=l34 lab=ISOB}
C {devices/lab_pin.sym} 820 400 0 0 {name=l35 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MIN W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l36 lab=ISOB}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l37 lab=ISO}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l38 lab=VSSA}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l39 lab=VSSA}

T {track switches, tap side on EN, top side on the cell's own clock} 0 520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M1P W=16 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l40 lab=TAP}
C {devices/lab_pin.sym} -20 600 0 0 {name=l41 lab=EN}
C {devices/lab_pin.sym} 20 630 0 0 {name=l42 lab=MP}
C {devices/lab_pin.sym} 20 600 0 0 {name=l43 lab=VSSA}
T {tracking lag 17 ps at tt; wider adds charge on the tops} 50 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M2P W=16 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l44 lab=MP}
C {devices/lab_pin.sym} 380 600 0 0 {name=l45 lab=CKD}
C {devices/lab_pin.sym} 420 630 0 0 {name=l46 lab=TP}
C {devices/lab_pin.sym} 420 600 0 0 {name=l47 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M2DP W=8 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l48 lab=TP}
C {devices/lab_pin.sym} 780 600 0 0 {name=l49 lab=CKDB}
C {devices/lab_pin.sym} 820 630 0 0 {name=l50 lab=TP}
C {devices/lab_pin.sym} 820 600 0 0 {name=l51 lab=VSSA}
T {half-size dummy on the top} 850 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M1N W=16 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l52 lab=TAP}
C {devices/lab_pin.sym} -20 800 0 0 {name=l53 lab=EN}
C {devices/lab_pin.sym} 20 830 0 0 {name=l54 lab=MN}
C {devices/lab_pin.sym} 20 800 0 0 {name=l55 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M2N W=16 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l56 lab=MN}
C {devices/lab_pin.sym} 380 800 0 0 {name=l57 lab=CKD}
C {devices/lab_pin.sym} 420 830 0 0 {name=l58 lab=TN}
C {devices/lab_pin.sym} 420 800 0 0 {name=l59 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M2DN W=8 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l60 lab=TN}
C {devices/lab_pin.sym} 780 800 0 0 {name=l61 lab=CKDB}
C {devices/lab_pin.sym} 820 830 0 0 {name=l62 lab=TN}
C {devices/lab_pin.sym} 820 800 0 0 {name=l63 lab=VSSA}

T {join of the tops, P to P and N to N} 0 920 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MJP W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l64 lab=TP}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l65 lab=JOIN}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l66 lab=JP}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l67 lab=VSSA}
T {small: the joined tops move only by the skew signal} 50 1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MJN W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l68 lab=TN}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l69 lab=JOIN}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l70 lab=JN}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l71 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MJ2P W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l400 lab=TP}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l401 lab=JOIN}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l402 lab=JTP}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l403 lab=VSSA}
T {joins the bus copy too, so the J bus and the dummy bus leave every transfer at one level} 850 1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MJ2N W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l404 lab=TN}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l405 lab=JOIN}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l406 lab=JTN}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l407 lab=VSSA}

T {transfer to the integrator bus} 0 1120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MX W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l72 lab=BUS}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l73 lab=XFR}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l74 lab=B}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l75 lab=VSSA}
T {B sits near VCM_B, 0.6 k is plenty for 80 ns} 50 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MXH W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l76 lab=BUS}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l77 lab=XFRB}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l78 lab=BUS}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l79 lab=VSSA}
T {half-size dummy on the bus side} 450 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MXP W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l80 lab=VDDD}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l81 lab=XFR}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l82 lab=XFRB}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l83 lab=VDDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MXN W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l84 lab=XFRB}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l85 lab=XFR}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l86 lab=VSSA}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l87 lab=VSSA}

T {J bus tracking, released with the cell's track switches} 0 1320 0 0 0.4 0.4 {}
T {The reference's pair holds the J bus on CMT_F and each replica's holds a copy of the bus on CMT_R, so both taps carry the same load and both clocks the same gates. Both buses start a track from the joined tops' level, so both taps give up the same charge at the clock's rising edge.} 0 1360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MJTP W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 0 {name=l204 lab=TAP}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l205 lab=CKD}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l206 lab=JTP}
C {devices/lab_pin.sym} 20 1440 0 0 {name=l207 lab=VSSA}
T {tracks with about the cells' lag on 6 fF of bus} 50 1470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1440 0 0 {name=MJTN W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1410 0 0 {name=l208 lab=TAP}
C {devices/lab_pin.sym} 380 1440 0 0 {name=l209 lab=CKD}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l210 lab=JTN}
C {devices/lab_pin.sym} 420 1440 0 0 {name=l211 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 1440 0 0 {name=MJTDP W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1410 0 0 {name=l212 lab=JTP}
C {devices/lab_pin.sym} 780 1440 0 0 {name=l213 lab=CKDB}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l214 lab=JTP}
C {devices/lab_pin.sym} 820 1440 0 0 {name=l215 lab=VSSA}
T {half-size dummy on the bus} 850 1470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1440 0 0 {name=MJTDN W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1410 0 0 {name=l216 lab=JTN}
C {devices/lab_pin.sym} 1180 1440 0 0 {name=l217 lab=CKDB}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l218 lab=JTN}
C {devices/lab_pin.sym} 1220 1440 0 0 {name=l219 lab=VSSA}
T {clock load while EN is low} 0 1560 0 0 0.4 0.4 {}
T {The clock passes to CKX while EN is low, so the channel carries the same gates whether its replica runs or not.} 0 1600 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1680 0 0 {name=MTXN W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1650 0 0 {name=l220 lab=CK}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l221 lab=ENB}
C {devices/lab_pin.sym} 20 1710 0 0 {name=l222 lab=CKX}
C {devices/lab_pin.sym} 20 1680 0 0 {name=l223 lab=VSSA}
T {as MTGN} 50 1710 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1680 0 0 {name=MTXP W=8 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1650 0 0 {name=l224 lab=CK}
C {devices/lab_pin.sym} 380 1680 0 0 {name=l225 lab=EN}
C {devices/lab_pin.sym} 420 1710 0 0 {name=l226 lab=CKX}
C {devices/lab_pin.sym} 420 1680 0 0 {name=l227 lab=VDDD}
T {as MTGP} 450 1710 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1680 0 0 {name=MXPD W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1650 0 0 {name=l228 lab=CKX}
C {devices/lab_pin.sym} 780 1680 0 0 {name=l229 lab=EN}
C {devices/lab_pin.sym} 820 1710 0 0 {name=l230 lab=VSSA}
C {devices/lab_pin.sym} 820 1680 0 0 {name=l231 lab=VSSA}
T {as MPD} 850 1710 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1680 0 0 {name=MCKX W=36 L=0.15 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1650 0 0 {name=l232 lab=VL}
C {devices/lab_pin.sym} 1180 1680 0 0 {name=l233 lab=CKX}
C {devices/lab_pin.sym} 1220 1710 0 0 {name=l234 lab=VL}
C {devices/lab_pin.sym} 1220 1680 0 0 {name=l235 lab=VSSA}
T {the gates on CKD: M2P, M2N, MJTP, MJTN and the dummy driver, channel near VCM_B as theirs} 1250 1710 0 0 0.25 0.25 {}
