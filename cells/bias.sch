v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=IREF}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=FAST}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=PB}
C {devices/opin.sym} -400 160 0 0 {name=p4 lab=NB}
C {devices/opin.sym} -400 200 0 0 {name=p5 lab=PB_INJ}
C {devices/opin.sym} -400 240 0 0 {name=p6 lab=NB_INJ}
C {devices/opin.sym} -400 280 0 0 {name=p7 lab=VOCM}
C {devices/opin.sym} -400 320 0 0 {name=p8 lab=VCM_B}
C {devices/iopin.sym} -400 360 0 0 {name=p9 lab=VDDA}
C {devices/iopin.sym} -400 400 0 0 {name=p10 lab=VSSA}
T {input mirror} 300 40 0 0 0.4 0.4 {}
T {FAST is not used here, the OTA switches its own legs. IREF drives every branch open loop, so there is no zero-current state and no start-up circuit.} 300 30 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 140 0 0 {name=MR1 W=2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 110 0 0 {name=l1 lab=IREF}
C {devices/lab_pin.sym} 280 140 0 0 {name=l2 lab=IREF}
C {devices/lab_pin.sym} 320 170 0 0 {name=l3 lab=VSSA}
C {devices/lab_pin.sym} 320 140 0 0 {name=l4 lab=VSSA}
T {diode unit 2.5 uA, NB = this gate} 350 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 140 0 0 {name=MR2 W=2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 110 0 0 {name=l5 lab=IREF}
C {devices/lab_pin.sym} 700 140 0 0 {name=l6 lab=IREF}
C {devices/lab_pin.sym} 740 170 0 0 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 740 140 0 0 {name=l8 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1140 140 0 0 {name=MR3 W=2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 110 0 0 {name=l9 lab=IREF}
C {devices/lab_pin.sym} 1120 140 0 0 {name=l10 lab=IREF}
C {devices/lab_pin.sym} 1160 170 0 0 {name=l11 lab=VSSA}
C {devices/lab_pin.sym} 1160 140 0 0 {name=l12 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1560 140 0 0 {name=MR4 W=2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 110 0 0 {name=l13 lab=IREF}
C {devices/lab_pin.sym} 1540 140 0 0 {name=l14 lab=IREF}
C {devices/lab_pin.sym} 1580 170 0 0 {name=l15 lab=VSSA}
C {devices/lab_pin.sym} 1580 140 0 0 {name=l16 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 140 0 0 {name=CNB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 110 0 0 {name=l17 lab=NB}
C {devices/lab_pin.sym} 1980 170 0 0 {name=l18 lab=VSSA}
T {NB filter 0.2 pF} 2030 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 300 400 0 0 {name=RNB W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 370 0 0 {name=l19 lab=IREF}
C {devices/lab_pin.sym} 300 430 0 0 {name=l20 lab=NB}
C {devices/lab_pin.sym} 280 400 0 0 {name=l21 lab=VSSA}
T {isolates the reference from OTA kickback} 350 340 0 0 0.25 0.25 {}
T {PB diode} 300 560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 660 0 0 {name=MN1 W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 630 0 0 {name=l22 lab=PB}
C {devices/lab_pin.sym} 280 660 0 0 {name=l23 lab=IREF}
C {devices/lab_pin.sym} 320 690 0 0 {name=l24 lab=VSSA}
C {devices/lab_pin.sym} 320 660 0 0 {name=l25 lab=VSSA}
T {5 uA} 350 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 660 0 0 {name=MP1 W=5 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 690 0 0 {name=l26 lab=PB}
C {devices/lab_pin.sym} 700 660 0 0 {name=l27 lab=PB}
C {devices/lab_pin.sym} 740 630 0 0 {name=l28 lab=VDDA}
C {devices/lab_pin.sym} 740 660 0 0 {name=l29 lab=VDDA}
T {PB diode: 1 uA per um of W at L = 1} 770 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 660 0 0 {name=CPB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 630 0 0 {name=l30 lab=VDDA}
C {devices/lab_pin.sym} 1140 690 0 0 {name=l31 lab=PB}
T {PB filter 0.2 pF} 1190 600 0 0 0.25 0.25 {}
T {injection driver bias} 300 820 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 920 0 0 {name=MN2 W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 890 0 0 {name=l32 lab=PB_INJ}
C {devices/lab_pin.sym} 280 920 0 0 {name=l33 lab=IREF}
C {devices/lab_pin.sym} 320 950 0 0 {name=l34 lab=VSSA}
C {devices/lab_pin.sym} 320 920 0 0 {name=l35 lab=VSSA}
T {5 uA} 350 960 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 920 0 0 {name=MP2 W=1 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 950 0 0 {name=l36 lab=PB_INJ}
C {devices/lab_pin.sym} 700 920 0 0 {name=l37 lab=PB_INJ}
C {devices/lab_pin.sym} 740 890 0 0 {name=l38 lab=VDDA}
C {devices/lab_pin.sym} 740 920 0 0 {name=l39 lab=VDDA}
T {diode 1/2 at 5 uA: a 2/2 unit of the driver carries 10 uA} 770 960 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 920 0 0 {name=CPBI model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 890 0 0 {name=l40 lab=VDDA}
C {devices/lab_pin.sym} 1140 950 0 0 {name=l41 lab=PB_INJ}
T {kickback filter 0.5 pF} 1190 860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 920 0 0 {name=MP3 W=5 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 950 0 0 {name=l42 lab=NB_INJ}
C {devices/lab_pin.sym} 1540 920 0 0 {name=l43 lab=PB}
C {devices/lab_pin.sym} 1580 890 0 0 {name=l44 lab=VDDA}
C {devices/lab_pin.sym} 1580 920 0 0 {name=l45 lab=VDDA}
T {5 uA} 1610 960 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 920 0 0 {name=MN3 W=1 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 890 0 0 {name=l46 lab=NB_INJ}
C {devices/lab_pin.sym} 1960 920 0 0 {name=l47 lab=NB_INJ}
C {devices/lab_pin.sym} 2000 950 0 0 {name=l48 lab=VSSA}
C {devices/lab_pin.sym} 2000 920 0 0 {name=l49 lab=VSSA}
T {diode 1/2 at 5 uA: a 2/2 unit of the driver carries 10 uA} 2030 960 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1180 0 0 {name=CNBI model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1150 0 0 {name=l50 lab=NB_INJ}
C {devices/lab_pin.sym} 300 1210 0 0 {name=l51 lab=VSSA}
T {kickback filter 0.5 pF} 350 1120 0 0 0.25 0.25 {}
T {VOCM divider, 3 + 1 units of 100 k} 300 1340 0 0 0.4 0.4 {}
T {VOCM is drawn equal to VCM_B, since the integrator's reset puts its summing nodes at VOCM and the output chopper's NMOS switches need a low level. It keeps its own divider, so the cells' dumps on VCM_B stay out of the CMFB.} 300 1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 300 1440 0 0 {name=RO1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1410 0 0 {name=l52 lab=VDDA}
C {devices/lab_pin.sym} 300 1470 0 0 {name=l53 lab=VO1}
C {devices/lab_pin.sym} 280 1440 0 0 {name=l54 lab=VSSA}
T {unit 100 k} 350 1380 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 720 1440 0 0 {name=RO2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1410 0 0 {name=l55 lab=VO1}
C {devices/lab_pin.sym} 720 1470 0 0 {name=l56 lab=VO2}
C {devices/lab_pin.sym} 700 1440 0 0 {name=l57 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1140 1440 0 0 {name=RO3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 1410 0 0 {name=l58 lab=VO2}
C {devices/lab_pin.sym} 1140 1470 0 0 {name=l59 lab=VOCM}
C {devices/lab_pin.sym} 1120 1440 0 0 {name=l60 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1560 1440 0 0 {name=RO4 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 1410 0 0 {name=l61 lab=VOCM}
C {devices/lab_pin.sym} 1560 1470 0 0 {name=l62 lab=VSSA}
C {devices/lab_pin.sym} 1540 1440 0 0 {name=l63 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 1440 0 0 {name=CO1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1410 0 0 {name=l64 lab=VOCM}
C {devices/lab_pin.sym} 1980 1470 0 0 {name=l65 lab=VSSA}
T {1 pF, 75 ns with the 75 k source} 2030 1380 0 0 0.25 0.25 {}
T {VCM_B divider, 3 + 1 units of 100 k} 300 1600 0 0 0.4 0.4 {}
T {Each injection cycle dumps a few tens of fC on VCM_B. We keep it passive with 4 pF of MIM, about 4 mV per dump, recovering with the 75 k source in 300 ns. A buffer can replace it if the disturbance matters.} 300 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 300 1700 0 0 {name=RB1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1670 0 0 {name=l66 lab=VDDA}
C {devices/lab_pin.sym} 300 1730 0 0 {name=l67 lab=VB1}
C {devices/lab_pin.sym} 280 1700 0 0 {name=l68 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 720 1700 0 0 {name=RB2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1670 0 0 {name=l69 lab=VB1}
C {devices/lab_pin.sym} 720 1730 0 0 {name=l70 lab=VB2}
C {devices/lab_pin.sym} 700 1700 0 0 {name=l71 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1140 1700 0 0 {name=RB3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 1670 0 0 {name=l72 lab=VB2}
C {devices/lab_pin.sym} 1140 1730 0 0 {name=l73 lab=VCM_B}
C {devices/lab_pin.sym} 1120 1700 0 0 {name=l74 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 1560 1700 0 0 {name=RB4 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 1670 0 0 {name=l75 lab=VCM_B}
C {devices/lab_pin.sym} 1560 1730 0 0 {name=l76 lab=VSSA}
C {devices/lab_pin.sym} 1540 1700 0 0 {name=l77 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 1700 0 0 {name=CB1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1670 0 0 {name=l78 lab=VCM_B}
C {devices/lab_pin.sym} 1980 1730 0 0 {name=l79 lab=VSSA}
T {decoupling 1 pF unit} 2030 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1960 0 0 {name=CB2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1930 0 0 {name=l80 lab=VCM_B}
C {devices/lab_pin.sym} 300 1990 0 0 {name=l81 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1960 0 0 {name=CB3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1930 0 0 {name=l82 lab=VCM_B}
C {devices/lab_pin.sym} 720 1990 0 0 {name=l83 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 1960 0 0 {name=CB4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1930 0 0 {name=l84 lab=VCM_B}
C {devices/lab_pin.sym} 1140 1990 0 0 {name=l85 lab=VSSA}
