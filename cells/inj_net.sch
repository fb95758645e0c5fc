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
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=CMT_R}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=CMT_F}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=VCM_IN}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=VCM_B}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=INJ}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=INJ_EN}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=PB_INJ}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=NB_INJ}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=VDDA}
C {devices/iopin.sym} -400 520 0 0 {name=p14 lab=VSSA}
T {A clock on INJ ramps node D, and through C_INJ and C_S the common mode of VINP and VINN, around the channels' sampling instant. The replicas and the reference see that ramp on two taps of their own, CMT_R and CMT_F, which sit at VCM_B.} 0 -260 0 0 0.4 0.4 {}
T {Input coupling, 14 pF a side in 2 pF units. Bottom plates on INP and INN, the driven side.} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CCP_P1 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=VINP}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=INP}
T {C_CP sets the differential transfer against the taps' 4 pF} 50 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 0 0 0 {name=CCP_P2 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 -30 0 0 {name=l3 lab=VINP}
C {devices/lab_pin.sym} 160 30 0 0 {name=l4 lab=INP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=CCP_P3 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=VINP}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 lab=INP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=CCP_P4 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l7 lab=VINP}
C {devices/lab_pin.sym} 480 30 0 0 {name=l8 lab=INP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=CCP_P5 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l9 lab=VINP}
C {devices/lab_pin.sym} 640 30 0 0 {name=l10 lab=INP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CCP_P6 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l11 lab=VINP}
C {devices/lab_pin.sym} 800 30 0 0 {name=l12 lab=INP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=CCP_P7 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l13 lab=VINP}
C {devices/lab_pin.sym} 960 30 0 0 {name=l14 lab=INP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CCP_N1 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l15 lab=VINN}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l16 lab=INN}
T {same as the P side} 1450 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=CCP_N2 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -30 0 0 {name=l17 lab=VINN}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l18 lab=INN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1720 0 0 0 {name=CCP_N3 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l19 lab=VINN}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l20 lab=INN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 0 0 0 {name=CCP_N4 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -30 0 0 {name=l21 lab=VINN}
C {devices/lab_pin.sym} 1880 30 0 0 {name=l22 lab=INN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 0 0 0 {name=CCP_N5 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -30 0 0 {name=l23 lab=VINN}
C {devices/lab_pin.sym} 2040 30 0 0 {name=l24 lab=INN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 0 0 0 {name=CCP_N6 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l25 lab=VINN}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l26 lab=INN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 0 0 0 {name=CCP_N7 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2360 -30 0 0 {name=l27 lab=VINN}
C {devices/lab_pin.sym} 2360 30 0 0 {name=l28 lab=INN}
T {Common-mode path} 0 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=RCM_P W=0.69 L=3000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l29 lab=VINP}
C {devices/lab_pin.sym} 0 330 0 0 {name=l30 lab=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l31 lab=VSSA}
T {1.38 M, 2070 um2 for pair matching} 50 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=RCM_N W=0.69 L=3000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l32 lab=VINN}
C {devices/lab_pin.sym} 400 330 0 0 {name=l33 lab=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=l34 lab=VSSA}
T {as RCM_P} 450 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=CS_P model=cap_mim_m3_1 W=29.4 L=29.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 0 {name=l35 lab=VINP}
C {devices/lab_pin.sym} 800 330 0 0 {name=l36 lab=X}
T {C_S 1.75 pF, with C_INJ sets the ramp's length at VIN} 850 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=CS_N model=cap_mim_m3_1 W=29.4 L=29.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l37 lab=VINN}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l38 lab=X}
T {as CS_P} 1250 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=CINJ1 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 470 0 0 {name=l39 lab=X}
C {devices/lab_pin.sym} 0 530 0 0 {name=l40 lab=D}
T {C_INJ 12 pF in 2 pF units, keeps D's swing near rail to rail} 50 490 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 500 0 0 {name=CINJ2 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 470 0 0 {name=l41 lab=X}
C {devices/lab_pin.sym} 160 530 0 0 {name=l42 lab=D}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 500 0 0 {name=CINJ3 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 0 {name=l43 lab=X}
C {devices/lab_pin.sym} 320 530 0 0 {name=l44 lab=D}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 500 0 0 {name=CINJ4 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 470 0 0 {name=l45 lab=X}
C {devices/lab_pin.sym} 480 530 0 0 {name=l46 lab=D}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 660 0 0 {name=CINJ5 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 630 0 0 {name=l313 lab=X}
C {devices/lab_pin.sym} 0 690 0 0 {name=l314 lab=D}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 660 0 0 {name=CINJ6 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 630 0 0 {name=l315 lab=X}
C {devices/lab_pin.sym} 160 690 0 0 {name=l316 lab=D}
C {sky130_fd_pr/res_high_po.sym} 800 500 0 0 {name=RB W=0.69 L=728 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 470 0 0 {name=l47 lab=X}
C {devices/lab_pin.sym} 800 530 0 0 {name=l48 lab=VCM_IN}
C {devices/lab_pin.sym} 780 500 0 0 {name=l49 lab=VSSA}
T {R_B 336 k, see below} 850 490 0 0 0.25 0.25 {}
T {R_B C_INJ is set about two thirds above R_CM C_S. At equality a zero cancels the faster pole of VIN's common mode and leaves a single high-pass near 30 us. The extra R_B pushes VIN up slowly after each step, which offsets the droop of the taps' own high-pass. The ratio is of like parts, so it holds over corners.} 800 600 0 0 0.25 0.25 {}
C {devices/capa.sym} 1200 500 0 0 {name=CPX value=85f m=1}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l50 lab=X}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l51 lab=VSSA}
T {bottom plates of C_S and wire, estimate} 1250 490 0 0 0.25 0.25 {}
C {devices/capa.sym} 1600 500 0 0 {name=CPD value=300f m=1}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l52 lab=D}
C {devices/lab_pin.sym} 1600 530 0 0 {name=l53 lab=VSSA}
T {bottom plates of C_INJ and wire, estimate} 1650 490 0 0 0.25 0.25 {}
T {Common-mode taps. Each C_T is 1000 um2, top plate on the tap.} 0 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CT_RP model=cap_mim_m3_1 W=31.63 L=31.63 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 870 0 0 {name=l54 lab=CMT_R}
C {devices/lab_pin.sym} 0 930 0 0 {name=l55 lab=VINP}
T {2 pF, its mismatch lets the tone onto the tap} 50 890 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 900 0 0 {name=CT_RN model=cap_mim_m3_1 W=31.63 L=31.63 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 870 0 0 {name=l56 lab=CMT_R}
C {devices/lab_pin.sym} 400 930 0 0 {name=l57 lab=VINN}
T {as CT_RP} 450 890 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 900 0 0 {name=CT_FP model=cap_mim_m3_1 W=31.63 L=31.63 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 870 0 0 {name=l58 lab=CMT_F}
C {devices/lab_pin.sym} 800 930 0 0 {name=l59 lab=VINP}
T {as CT_RP} 850 890 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=CT_FN model=cap_mim_m3_1 W=31.63 L=31.63 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l60 lab=CMT_F}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l61 lab=VINN}
T {as CT_RP} 1250 890 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 1100 0 0 {name=RT_R W=0.35 L=2200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l62 lab=CMT_R}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l63 lab=VCM_B}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l64 lab=VSSA}
T {R_T 2 M, tap high-pass near 8 us} 50 1090 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 400 1100 0 0 {name=RT_F W=0.35 L=2200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1070 0 0 {name=l65 lab=CMT_F}
C {devices/lab_pin.sym} 400 1130 0 0 {name=l66 lab=VCM_B}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l67 lab=VSSA}
T {as RT_R} 450 1090 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 800 1100 0 0 {name=RL W=1.41 L=21 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1070 0 0 {name=l68 lab=CMT_R}
C {devices/lab_pin.sym} 800 1130 0 0 {name=l69 lab=CMT_F}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l70 lab=VSSA}
T {R_L 5 k, ties the taps' DC in 10 ns} 850 1090 0 0 0.25 0.25 {}
T {Driver} 0 1300 0 0 0.4 0.4 {}
T {With INJ_EN low both switches are open and D is parked at mid-supply, so the first step after INJ_EN rises is half a step.} 0 1340 0 0 0.25 0.25 {}
T {The ramp starts on INJ delayed by R_DLY C_DLY, so t_s falls on its straight part, past the step with which it begins. That delay follows the transistor and passive corners, so it is kept short against the ramp. Between an INJ edge and the delayed one the current that is about to drive D runs into a dump switch instead, so its drain node already sits at its driving level when it is steered onto D.} 0 1380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MP_I1 W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l71 lab=VDDA}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l72 lab=INJ}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l73 lab=N1}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l74 lab=VDDA}
T {input, about an eighth of R_DLY} 50 1490 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1650 0 0 {name=MN_I1 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1620 0 0 {name=l75 lab=N1}
C {devices/lab_pin.sym} -20 1650 0 0 {name=l76 lab=INJ}
C {devices/lab_pin.sym} 20 1680 0 0 {name=l77 lab=VSSA}
C {devices/lab_pin.sym} 20 1650 0 0 {name=l78 lab=VSSA}
T {input} 50 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 400 1500 0 0 {name=R_DLY W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l79 lab=N1}
C {devices/lab_pin.sym} 400 1530 0 0 {name=l80 lab=N2}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l81 lab=VSSA}
T {8.5 k, with C_DLY starts the ramp 1.6 ns before t_s at tt} 450 1490 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1650 0 0 {name=C_DLY model=cap_mim_m3_1 W=3.87 L=3.87 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 1620 0 0 {name=l83 lab=N2}
C {devices/lab_pin.sym} 400 1680 0 0 {name=l84 lab=VSSA}
T {30 fF, about 8 times the load of MP_I3 and MN_I3} 450 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=MP_I3 W=1.6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l87 lab=VDDA}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l88 lab=N2}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l89 lab=N3}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l90 lab=VDDA}
T {threshold near mid-supply, equal delays both ways} 850 1490 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1650 0 0 {name=MN_I3 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1620 0 0 {name=l91 lab=N3}
C {devices/lab_pin.sym} 780 1650 0 0 {name=l92 lab=N2}
C {devices/lab_pin.sym} 820 1680 0 0 {name=l93 lab=VSSA}
C {devices/lab_pin.sym} 820 1650 0 0 {name=l94 lab=VSSA}
T {as MP_I3} 850 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MP_I4 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l95 lab=VDDA}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l96 lab=N3}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l97 lab=N4}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l98 lab=VDDA}
T {complement for the dump gates} 1250 1490 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1650 0 0 {name=MN_I4 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1620 0 0 {name=l99 lab=N4}
C {devices/lab_pin.sym} 1180 1650 0 0 {name=l100 lab=N3}
C {devices/lab_pin.sym} 1220 1680 0 0 {name=l101 lab=VSSA}
C {devices/lab_pin.sym} 1220 1650 0 0 {name=l102 lab=VSSA}
T {complement for the dump gates} 1250 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=MP_EN W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l103 lab=VDDA}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l104 lab=INJ_EN}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l105 lab=EN_B}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l106 lab=VDDA}
T {enable inverter} 1650 1490 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1650 0 0 {name=MN_EN W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1620 0 0 {name=l107 lab=EN_B}
C {devices/lab_pin.sym} 1580 1650 0 0 {name=l108 lab=INJ_EN}
C {devices/lab_pin.sym} 1620 1680 0 0 {name=l109 lab=VSSA}
C {devices/lab_pin.sym} 1620 1650 0 0 {name=l110 lab=VSSA}
T {enable inverter} 1650 1640 0 0 0.25 0.25 {}
T {Pull-up gate: NAND of the delayed INJ and INJ_EN, then two inverters} 0 1800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=MP_NA1 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l111 lab=VDDA}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l112 lab=N3}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l113 lab=UA}
C {devices/lab_pin.sym} 20 1900 0 0 {name=l114 lab=VDDA}
T {NAND} 50 1890 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1900 0 0 {name=MP_NA2 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1870 0 0 {name=l115 lab=VDDA}
C {devices/lab_pin.sym} 380 1900 0 0 {name=l116 lab=INJ_EN}
C {devices/lab_pin.sym} 420 1930 0 0 {name=l117 lab=UA}
C {devices/lab_pin.sym} 420 1900 0 0 {name=l118 lab=VDDA}
T {NAND} 450 1890 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2050 0 0 {name=MN_NA1 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2020 0 0 {name=l119 lab=UA}
C {devices/lab_pin.sym} -20 2050 0 0 {name=l120 lab=N3}
C {devices/lab_pin.sym} 20 2080 0 0 {name=l121 lab=UM}
C {devices/lab_pin.sym} 20 2050 0 0 {name=l122 lab=VSSA}
T {NAND, INJ input next to the output} 50 2040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2050 0 0 {name=MN_NA2 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2020 0 0 {name=l123 lab=UM}
C {devices/lab_pin.sym} 380 2050 0 0 {name=l124 lab=INJ_EN}
C {devices/lab_pin.sym} 420 2080 0 0 {name=l125 lab=VSSA}
C {devices/lab_pin.sym} 420 2050 0 0 {name=l126 lab=VSSA}
T {NAND} 450 2040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1900 0 0 {name=MP_U1 W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1870 0 0 {name=l127 lab=VDDA}
C {devices/lab_pin.sym} 780 1900 0 0 {name=l128 lab=UA}
C {devices/lab_pin.sym} 820 1930 0 0 {name=l129 lab=UB}
C {devices/lab_pin.sym} 820 1900 0 0 {name=l130 lab=VDDA}
T {taper x2} 850 1890 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2050 0 0 {name=MN_U1 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2020 0 0 {name=l131 lab=UB}
C {devices/lab_pin.sym} 780 2050 0 0 {name=l132 lab=UA}
C {devices/lab_pin.sym} 820 2080 0 0 {name=l133 lab=VSSA}
C {devices/lab_pin.sym} 820 2050 0 0 {name=l134 lab=VSSA}
T {taper x2} 850 2040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1900 0 0 {name=MP_U2 W=12 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1870 0 0 {name=l135 lab=VDDA}
C {devices/lab_pin.sym} 1180 1900 0 0 {name=l136 lab=UB}
C {devices/lab_pin.sym} 1220 1930 0 0 {name=l137 lab=GUP}
C {devices/lab_pin.sym} 1220 1900 0 0 {name=l138 lab=VDDA}
T {drives the 60 um switch gate} 1250 1890 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2050 0 0 {name=MN_U2 W=6 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2020 0 0 {name=l139 lab=GUP}
C {devices/lab_pin.sym} 1180 2050 0 0 {name=l140 lab=UB}
C {devices/lab_pin.sym} 1220 2080 0 0 {name=l141 lab=VSSA}
C {devices/lab_pin.sym} 1220 2050 0 0 {name=l142 lab=VSSA}
T {turns the pull-up on} 1250 2040 0 0 0.25 0.25 {}
T {Pull-down gate: NOR of the delayed INJ and EN_B, then two inverters} 0 2200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2300 0 0 {name=MP_NO1 W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2270 0 0 {name=l143 lab=VDDA}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l144 lab=EN_B}
C {devices/lab_pin.sym} 20 2330 0 0 {name=l145 lab=DM}
C {devices/lab_pin.sym} 20 2300 0 0 {name=l146 lab=VDDA}
T {NOR, series pair twice the width} 50 2290 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2300 0 0 {name=MP_NO2 W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2270 0 0 {name=l147 lab=DM}
C {devices/lab_pin.sym} 380 2300 0 0 {name=l148 lab=N3}
C {devices/lab_pin.sym} 420 2330 0 0 {name=l149 lab=DA}
C {devices/lab_pin.sym} 420 2300 0 0 {name=l150 lab=VDDA}
T {NOR, INJ input next to the output} 450 2290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2450 0 0 {name=MN_NO1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2420 0 0 {name=l151 lab=DA}
C {devices/lab_pin.sym} -20 2450 0 0 {name=l152 lab=N3}
C {devices/lab_pin.sym} 20 2480 0 0 {name=l153 lab=VSSA}
C {devices/lab_pin.sym} 20 2450 0 0 {name=l154 lab=VSSA}
T {NOR} 50 2440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2450 0 0 {name=MN_NO2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2420 0 0 {name=l155 lab=DA}
C {devices/lab_pin.sym} 380 2450 0 0 {name=l156 lab=EN_B}
C {devices/lab_pin.sym} 420 2480 0 0 {name=l157 lab=VSSA}
C {devices/lab_pin.sym} 420 2450 0 0 {name=l158 lab=VSSA}
T {NOR} 450 2440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2300 0 0 {name=MP_D1 W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2270 0 0 {name=l159 lab=VDDA}
C {devices/lab_pin.sym} 780 2300 0 0 {name=l160 lab=DA}
C {devices/lab_pin.sym} 820 2330 0 0 {name=l161 lab=DB}
C {devices/lab_pin.sym} 820 2300 0 0 {name=l162 lab=VDDA}
T {taper x2} 850 2290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2450 0 0 {name=MN_D1 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2420 0 0 {name=l163 lab=DB}
C {devices/lab_pin.sym} 780 2450 0 0 {name=l164 lab=DA}
C {devices/lab_pin.sym} 820 2480 0 0 {name=l165 lab=VSSA}
C {devices/lab_pin.sym} 820 2450 0 0 {name=l166 lab=VSSA}
T {taper x2} 850 2440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2300 0 0 {name=MP_D2 W=6 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2270 0 0 {name=l167 lab=VDDA}
C {devices/lab_pin.sym} 1180 2300 0 0 {name=l168 lab=DB}
C {devices/lab_pin.sym} 1220 2330 0 0 {name=l169 lab=GDN}
C {devices/lab_pin.sym} 1220 2300 0 0 {name=l170 lab=VDDA}
T {turns the pull-down on} 1250 2290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2450 0 0 {name=MN_D2 W=3 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2420 0 0 {name=l171 lab=GDN}
C {devices/lab_pin.sym} 1180 2450 0 0 {name=l172 lab=DB}
C {devices/lab_pin.sym} 1220 2480 0 0 {name=l173 lab=VSSA}
C {devices/lab_pin.sym} 1220 2450 0 0 {name=l174 lab=VSSA}
T {drives the 24 um switch gate} 1250 2440 0 0 0.25 0.25 {}
T {Source dump gate: NAND of INJ, the delayed INJ's complement and INJ_EN, then two inverters} 1600 1800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1900 0 0 {name=MP_VA1 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1870 0 0 {name=l225 lab=VDDA}
C {devices/lab_pin.sym} 1580 1900 0 0 {name=l226 lab=INJ}
C {devices/lab_pin.sym} 1620 1930 0 0 {name=l227 lab=VA}
C {devices/lab_pin.sym} 1620 1900 0 0 {name=l228 lab=VDDA}
T {NAND3} 1650 1890 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1900 0 0 {name=MP_VA2 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1870 0 0 {name=l229 lab=VDDA}
C {devices/lab_pin.sym} 1980 1900 0 0 {name=l230 lab=N4}
C {devices/lab_pin.sym} 2020 1930 0 0 {name=l231 lab=VA}
C {devices/lab_pin.sym} 2020 1900 0 0 {name=l232 lab=VDDA}
T {NAND3} 2050 1890 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1900 0 0 {name=MP_VA3 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1870 0 0 {name=l233 lab=VDDA}
C {devices/lab_pin.sym} 2380 1900 0 0 {name=l234 lab=INJ_EN}
C {devices/lab_pin.sym} 2420 1930 0 0 {name=l235 lab=VA}
C {devices/lab_pin.sym} 2420 1900 0 0 {name=l236 lab=VDDA}
T {NAND3} 2450 1890 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2050 0 0 {name=MN_VA1 W=3 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2020 0 0 {name=l237 lab=VA}
C {devices/lab_pin.sym} 1580 2050 0 0 {name=l238 lab=INJ}
C {devices/lab_pin.sym} 1620 2080 0 0 {name=l239 lab=VM1}
C {devices/lab_pin.sym} 1620 2050 0 0 {name=l240 lab=VSSA}
T {NAND3, stack of three, INJ next to the output} 1650 2040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2050 0 0 {name=MN_VA2 W=3 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2020 0 0 {name=l241 lab=VM1}
C {devices/lab_pin.sym} 1980 2050 0 0 {name=l242 lab=N4}
C {devices/lab_pin.sym} 2020 2080 0 0 {name=l243 lab=VM2}
C {devices/lab_pin.sym} 2020 2050 0 0 {name=l244 lab=VSSA}
T {NAND3} 2050 2040 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2050 0 0 {name=MN_VA3 W=3 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 2020 0 0 {name=l245 lab=VM2}
C {devices/lab_pin.sym} 2380 2050 0 0 {name=l246 lab=INJ_EN}
C {devices/lab_pin.sym} 2420 2080 0 0 {name=l247 lab=VSSA}
C {devices/lab_pin.sym} 2420 2050 0 0 {name=l248 lab=VSSA}
T {NAND3} 2450 2040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1900 0 0 {name=MP_V1 W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1870 0 0 {name=l249 lab=VDDA}
C {devices/lab_pin.sym} 2780 1900 0 0 {name=l250 lab=VA}
C {devices/lab_pin.sym} 2820 1930 0 0 {name=l251 lab=VB}
C {devices/lab_pin.sym} 2820 1900 0 0 {name=l252 lab=VDDA}
T {taper x2} 2850 1890 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2050 0 0 {name=MN_V1 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 2020 0 0 {name=l253 lab=VB}
C {devices/lab_pin.sym} 2780 2050 0 0 {name=l254 lab=VA}
C {devices/lab_pin.sym} 2820 2080 0 0 {name=l255 lab=VSSA}
C {devices/lab_pin.sym} 2820 2050 0 0 {name=l256 lab=VSSA}
T {taper x2} 2850 2040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1900 0 0 {name=MP_V2 W=12 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1870 0 0 {name=l257 lab=VDDA}
C {devices/lab_pin.sym} 3180 1900 0 0 {name=l258 lab=VB}
C {devices/lab_pin.sym} 3220 1930 0 0 {name=l259 lab=GVU}
C {devices/lab_pin.sym} 3220 1900 0 0 {name=l260 lab=VDDA}
T {as MP_U2} 3250 1890 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 2050 0 0 {name=MN_V2 W=6 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 2020 0 0 {name=l261 lab=GVU}
C {devices/lab_pin.sym} 3180 2050 0 0 {name=l262 lab=VB}
C {devices/lab_pin.sym} 3220 2080 0 0 {name=l263 lab=VSSA}
C {devices/lab_pin.sym} 3220 2050 0 0 {name=l264 lab=VSSA}
T {turns the source dump on, as MN_U2} 3250 2040 0 0 0.25 0.25 {}
T {Sink dump gate: NOR of INJ, the delayed INJ's complement and EN_B, then two inverters} 1600 2200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2300 0 0 {name=MP_WA1 W=6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2270 0 0 {name=l265 lab=WM1}
C {devices/lab_pin.sym} 1580 2300 0 0 {name=l266 lab=INJ}
C {devices/lab_pin.sym} 1620 2330 0 0 {name=l267 lab=WA}
C {devices/lab_pin.sym} 1620 2300 0 0 {name=l268 lab=VDDA}
T {NOR3, stack of three at three times the width, INJ next to the output} 1650 2290 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2300 0 0 {name=MP_WA2 W=6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2270 0 0 {name=l269 lab=WM2}
C {devices/lab_pin.sym} 1980 2300 0 0 {name=l270 lab=N4}
C {devices/lab_pin.sym} 2020 2330 0 0 {name=l271 lab=WM1}
C {devices/lab_pin.sym} 2020 2300 0 0 {name=l272 lab=VDDA}
T {NOR3} 2050 2290 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2300 0 0 {name=MP_WA3 W=6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 2270 0 0 {name=l273 lab=VDDA}
C {devices/lab_pin.sym} 2380 2300 0 0 {name=l274 lab=EN_B}
C {devices/lab_pin.sym} 2420 2330 0 0 {name=l275 lab=WM2}
C {devices/lab_pin.sym} 2420 2300 0 0 {name=l276 lab=VDDA}
T {NOR3} 2450 2290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2450 0 0 {name=MN_WA1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2420 0 0 {name=l277 lab=WA}
C {devices/lab_pin.sym} 1580 2450 0 0 {name=l278 lab=INJ}
C {devices/lab_pin.sym} 1620 2480 0 0 {name=l279 lab=VSSA}
C {devices/lab_pin.sym} 1620 2450 0 0 {name=l280 lab=VSSA}
T {NOR3} 1650 2440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2450 0 0 {name=MN_WA2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2420 0 0 {name=l281 lab=WA}
C {devices/lab_pin.sym} 1980 2450 0 0 {name=l282 lab=N4}
C {devices/lab_pin.sym} 2020 2480 0 0 {name=l283 lab=VSSA}
C {devices/lab_pin.sym} 2020 2450 0 0 {name=l284 lab=VSSA}
T {NOR3} 2050 2440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2450 0 0 {name=MN_WA3 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 2420 0 0 {name=l285 lab=WA}
C {devices/lab_pin.sym} 2380 2450 0 0 {name=l286 lab=EN_B}
C {devices/lab_pin.sym} 2420 2480 0 0 {name=l287 lab=VSSA}
C {devices/lab_pin.sym} 2420 2450 0 0 {name=l288 lab=VSSA}
T {NOR3} 2450 2440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2300 0 0 {name=MP_W1 W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 2270 0 0 {name=l289 lab=VDDA}
C {devices/lab_pin.sym} 2780 2300 0 0 {name=l290 lab=WA}
C {devices/lab_pin.sym} 2820 2330 0 0 {name=l291 lab=WB}
C {devices/lab_pin.sym} 2820 2300 0 0 {name=l292 lab=VDDA}
T {taper x2} 2850 2290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2450 0 0 {name=MN_W1 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 2420 0 0 {name=l293 lab=WB}
C {devices/lab_pin.sym} 2780 2450 0 0 {name=l294 lab=WA}
C {devices/lab_pin.sym} 2820 2480 0 0 {name=l295 lab=VSSA}
C {devices/lab_pin.sym} 2820 2450 0 0 {name=l296 lab=VSSA}
T {taper x2} 2850 2440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 2300 0 0 {name=MP_W2 W=6 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 2270 0 0 {name=l297 lab=VDDA}
C {devices/lab_pin.sym} 3180 2300 0 0 {name=l298 lab=WB}
C {devices/lab_pin.sym} 3220 2330 0 0 {name=l299 lab=GVD}
C {devices/lab_pin.sym} 3220 2300 0 0 {name=l300 lab=VDDA}
T {turns the sink dump on, as MP_D2} 3250 2290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 2450 0 0 {name=MN_W2 W=3 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 2420 0 0 {name=l301 lab=GVD}
C {devices/lab_pin.sym} 3180 2450 0 0 {name=l302 lab=WB}
C {devices/lab_pin.sym} 3220 2480 0 0 {name=l303 lab=VSSA}
C {devices/lab_pin.sym} 3220 2450 0 0 {name=l304 lab=VSSA}
T {as MN_D2} 3250 2440 0 0 0.25 0.25 {}
T {Local bias. A low-overdrive copy of PB_INJ and NB_INJ keeps the source and sink saturated to within about 0.25 V of the rails.} 0 2600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=MN_BP W=2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l175 lab=PBL}
C {devices/lab_pin.sym} -20 2700 0 0 {name=l176 lab=NB_INJ}
C {devices/lab_pin.sym} 20 2730 0 0 {name=l177 lab=VSSA}
C {devices/lab_pin.sym} 20 2700 0 0 {name=l178 lab=VSSA}
T {one 10 uA bias unit} 50 2690 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2700 0 0 {name=MP_BD W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2670 0 0 {name=l179 lab=VDDA}
C {devices/lab_pin.sym} 380 2700 0 0 {name=l180 lab=PBL}
C {devices/lab_pin.sym} 420 2730 0 0 {name=l181 lab=PBL}
C {devices/lab_pin.sym} 420 2700 0 0 {name=l182 lab=VDDA}
T {diode, 1/99 of the source} 450 2690 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2700 0 0 {name=CPBL model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 2670 0 0 {name=l183 lab=PBL}
C {devices/lab_pin.sym} 800 2730 0 0 {name=l184 lab=VDDA}
T {2 pF, holds PBL through the pull-up's kick} 850 2690 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2900 0 0 {name=MP_BN W=2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2870 0 0 {name=l185 lab=VDDA}
C {devices/lab_pin.sym} -20 2900 0 0 {name=l186 lab=PB_INJ}
C {devices/lab_pin.sym} 20 2930 0 0 {name=l187 lab=NBL}
C {devices/lab_pin.sym} 20 2900 0 0 {name=l188 lab=VDDA}
T {one 10 uA bias unit} 50 2890 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2900 0 0 {name=MN_BD W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2870 0 0 {name=l189 lab=NBL}
C {devices/lab_pin.sym} 380 2900 0 0 {name=l190 lab=NBL}
C {devices/lab_pin.sym} 420 2930 0 0 {name=l191 lab=VSSA}
C {devices/lab_pin.sym} 420 2900 0 0 {name=l192 lab=VSSA}
T {diode, 1/90 of the sink} 450 2890 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2900 0 0 {name=CNBL model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 2870 0 0 {name=l193 lab=NBL}
C {devices/lab_pin.sym} 800 2930 0 0 {name=l194 lab=VSSA}
T {2 pF, holds NBL through the pull-down's kick} 850 2890 0 0 0.25 0.25 {}
T {Current-starved output stage, about 1.3 mA each way, sink trimmed to the source's current at tt} 0 3100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3200 0 0 {name=MP_SRC W=396 L=0.5 nf=66 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3170 0 0 {name=l195 lab=VDDA}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l196 lab=PBL}
C {devices/lab_pin.sym} 20 3230 0 0 {name=l197 lab=PU}
C {devices/lab_pin.sym} 20 3200 0 0 {name=l198 lab=VDDA}
T {source, sets the rising slope} 50 3190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3400 0 0 {name=MP_SW W=60 L=0.15 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3370 0 0 {name=l199 lab=PU}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l200 lab=GUP}
C {devices/lab_pin.sym} 20 3430 0 0 {name=l201 lab=D}
C {devices/lab_pin.sym} 20 3400 0 0 {name=l202 lab=VDDA}
T {switch, about 50 mV drop} 50 3390 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3600 0 0 {name=MN_SW W=24 L=0.15 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3570 0 0 {name=l203 lab=D}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l204 lab=GDN}
C {devices/lab_pin.sym} 20 3630 0 0 {name=l205 lab=PD}
C {devices/lab_pin.sym} 20 3600 0 0 {name=l206 lab=VSSA}
T {switch, about 50 mV drop} 50 3590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3800 0 0 {name=MN_SRC W=180 L=0.5 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3770 0 0 {name=l207 lab=PD}
C {devices/lab_pin.sym} -20 3800 0 0 {name=l208 lab=NBL}
C {devices/lab_pin.sym} 20 3830 0 0 {name=l209 lab=VSSA}
C {devices/lab_pin.sym} 20 3800 0 0 {name=l210 lab=VSSA}
T {sink, sets the falling slope} 50 3790 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3400 0 0 {name=MP_DU W=60 L=0.15 nf=12 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3370 0 0 {name=l305 lab=PU}
C {devices/lab_pin.sym} 380 3400 0 0 {name=l306 lab=GVU}
C {devices/lab_pin.sym} 420 3430 0 0 {name=l307 lab=VSSA}
C {devices/lab_pin.sym} 420 3400 0 0 {name=l308 lab=VDDA}
T {source dump, equal to MP_SW so PU holds its level} 450 3390 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3600 0 0 {name=MN_DD W=24 L=0.15 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3570 0 0 {name=l309 lab=VDDA}
C {devices/lab_pin.sym} 380 3600 0 0 {name=l310 lab=GVD}
C {devices/lab_pin.sym} 420 3630 0 0 {name=l311 lab=PD}
C {devices/lab_pin.sym} 420 3600 0 0 {name=l312 lab=VSSA}
T {sink dump, equal to MN_SW so PD holds its level} 450 3590 0 0 0.25 0.25 {}
T {Park at mid-supply while INJ_EN is low, 1.8 uA} 800 3100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 3200 0 0 {name=MP_PK W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 3170 0 0 {name=l211 lab=VDDA}
C {devices/lab_pin.sym} 780 3200 0 0 {name=l212 lab=INJ_EN}
C {devices/lab_pin.sym} 820 3230 0 0 {name=l213 lab=PKP}
C {devices/lab_pin.sym} 820 3200 0 0 {name=l214 lab=VDDA}
T {minimum, in series with 500 k} 850 3190 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 800 3400 0 0 {name=RPK_P W=0.35 L=551 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 3370 0 0 {name=l215 lab=PKP}
C {devices/lab_pin.sym} 800 3430 0 0 {name=l216 lab=D}
C {devices/lab_pin.sym} 780 3400 0 0 {name=l217 lab=VSSA}
T {500 k, matched to RPK_N to park D within a few mV of mid-supply} 850 3390 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 800 3600 0 0 {name=RPK_N W=0.35 L=551 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 3570 0 0 {name=l218 lab=D}
C {devices/lab_pin.sym} 800 3630 0 0 {name=l219 lab=PKN}
C {devices/lab_pin.sym} 780 3600 0 0 {name=l220 lab=VSSA}
T {as RPK_P} 850 3590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3800 0 0 {name=MN_PK W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 3770 0 0 {name=l221 lab=PKN}
C {devices/lab_pin.sym} 780 3800 0 0 {name=l222 lab=EN_B}
C {devices/lab_pin.sym} 820 3830 0 0 {name=l223 lab=VSSA}
C {devices/lab_pin.sym} 820 3800 0 0 {name=l224 lab=VSSA}
T {minimum, in series with 500 k} 850 3790 0 0 0.25 0.25 {}
