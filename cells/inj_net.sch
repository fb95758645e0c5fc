v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=VINP}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=VINN}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=VCM_IN}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=INJ}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=PB_INJ}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=NB_INJ}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VDDA}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CCP_P1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=VINP}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=INP}
T {1 pF unit} 50 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 0 0 0 {name=CCP_P2 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 -30 0 0 {name=l3 lab=VINP}
C {devices/lab_pin.sym} 160 30 0 0 {name=l4 lab=INP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=CCP_P3 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=VINP}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 lab=INP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=CCP_P4 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l7 lab=VINP}
C {devices/lab_pin.sym} 480 30 0 0 {name=l8 lab=INP}
T {C_CP P: 4 x 1 pF, top plates on VINP (input high-pass near 1 MHz with R_CM)} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CCP_N1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l9 lab=VINN}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l10 lab=INN}
T {1 pF unit} 1450 -10 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=CCP_N2 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -30 0 0 {name=l11 lab=VINN}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l12 lab=INN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 0 0 0 {name=CCP_N3 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l13 lab=VINN}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l14 lab=INN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 0 0 0 {name=CCP_N4 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -30 0 0 {name=l15 lab=VINN}
C {devices/lab_pin.sym} 1880 30 0 0 {name=l16 lab=INN}
T {C_CP N: 4 x 1 pF, top plates on VINN (input high-pass near 1 MHz with R_CM)} 1400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RCM_P W=5.73 L=705 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l17 lab=VINP}
C {devices/lab_pin.sym} 0 330 0 0 {name=l18 lab=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l19 lab=VSSA}
T {40 k, 4040 um2 so the pair matches to 0.05%} 50 290 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 300 0 0 {name=CS_P model=cap_mim_m3_1 W=16.44 L=16.44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 270 0 0 {name=l20 lab=VINP}
C {devices/lab_pin.sym} 500 330 0 0 {name=l21 lab=X}
T {C_S 0.55 pF} 550 290 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1400 300 0 0 {name=RCM_N W=5.73 L=705 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l22 lab=VINN}
C {devices/lab_pin.sym} 1400 330 0 0 {name=l23 lab=X}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l24 lab=VSSA}
T {40 k, 4040 um2 so the pair matches to 0.05%} 1450 290 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 300 0 0 {name=CS_N model=cap_mim_m3_1 W=16.44 L=16.44 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 270 0 0 {name=l25 lab=VINN}
C {devices/lab_pin.sym} 1900 330 0 0 {name=l26 lab=X}
T {C_S 0.55 pF} 1950 290 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CINJ1 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l27 lab=X}
C {devices/lab_pin.sym} 0 630 0 0 {name=l28 lab=D}
T {C_INJ 2 pF unit: large against C_S, so D sees about 0.85 pF} 50 590 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 600 0 0 {name=CINJ2 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 570 0 0 {name=l29 lab=X}
C {devices/lab_pin.sym} 160 630 0 0 {name=l30 lab=D}
C {sky130_fd_pr/res_high_po.sym} 500 800 0 0 {name=RB W=1.41 L=170 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 770 0 0 {name=l31 lab=X}
C {devices/lab_pin.sym} 500 830 0 0 {name=l32 lab=VCM_IN}
C {devices/lab_pin.sym} 480 800 0 0 {name=l33 lab=VSSA}
T {R_B 40 k: 4% of I_INJ lost during the ramp} 550 790 0 0 0.3 0.3 {}
T {driver} 0 820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MP_IN W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l34 lab=INJ_B}
C {devices/lab_pin.sym} -20 900 0 0 {name=l35 lab=INJ}
C {devices/lab_pin.sym} 20 870 0 0 {name=l36 lab=VDDA}
C {devices/lab_pin.sym} 20 900 0 0 {name=l37 lab=VDDA}
T {drives 40 fF of switch gates} 50 890 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MN_IN W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l38 lab=INJ_B}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l39 lab=INJ}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l40 lab=VSSA}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l41 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 700 900 0 0 {name=MP_SRC W=76 L=2 nf=38 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 930 0 0 {name=l42 lab=PU}
C {devices/lab_pin.sym} 680 900 0 0 {name=l43 lab=PB_INJ}
C {devices/lab_pin.sym} 720 870 0 0 {name=l44 lab=VDDA}
C {devices/lab_pin.sym} 720 900 0 0 {name=l45 lab=VDDA}
T {source: 38 bias units, about 380 uA, extra units make up for the rising edge's lost headroom} 750 890 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1100 0 0 {name=MP_SW W=16 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1130 0 0 {name=l46 lab=D}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l47 lab=INJ_B}
C {devices/lab_pin.sym} 720 1070 0 0 {name=l48 lab=PU}
C {devices/lab_pin.sym} 720 1100 0 0 {name=l49 lab=VDDA}
T {switch: under 100 mV drop} 750 1090 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1300 0 0 {name=MN_SW W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1270 0 0 {name=l50 lab=D}
C {devices/lab_pin.sym} 680 1300 0 0 {name=l51 lab=INJ_B}
C {devices/lab_pin.sym} 720 1330 0 0 {name=l52 lab=PD}
C {devices/lab_pin.sym} 720 1300 0 0 {name=l53 lab=VSSA}
T {switch: under 100 mV drop} 750 1290 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1500 0 0 {name=MN_SRC W=66 L=2 nf=33 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1470 0 0 {name=l54 lab=PD}
C {devices/lab_pin.sym} 680 1500 0 0 {name=l55 lab=NB_INJ}
C {devices/lab_pin.sym} 720 1530 0 0 {name=l56 lab=VSSA}
C {devices/lab_pin.sym} 720 1500 0 0 {name=l57 lab=VSSA}
T {sink: 33 bias units, about 330 uA} 750 1490 0 0 0.3 0.3 {}
T {Ramp current is 10 uA per bias unit (W 2, L 2, one finger each). Keep W = 2 nf when the count changes.} 700 1650 0 0 0.3 0.3 {}
