v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 40 0 0 {name=p1 lab=REP}
C {devices/iopin.sym} 0 80 0 0 {name=p2 lab=REF}
C {devices/iopin.sym} 0 120 0 0 {name=p3 lab=SUM_P}
C {devices/iopin.sym} 0 160 0 0 {name=p4 lab=SUM_N}
C {devices/iopin.sym} 0 200 0 0 {name=p5 lab=OUTP}
C {devices/iopin.sym} 0 240 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} 0 280 0 0 {name=p7 lab=POL}
C {devices/ipin.sym} 0 320 0 0 {name=p8 lab=RST}
C {devices/iopin.sym} 0 360 0 0 {name=p9 lab=VCM_B}
C {devices/iopin.sym} 0 400 0 0 {name=p10 lab=VOCM}
C {devices/iopin.sym} 0 440 0 0 {name=p11 lab=VDDA}
C {devices/iopin.sym} 0 480 0 0 {name=p12 lab=VSSA}
T {gate inverters} 300 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 140 0 0 {name=MIV1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l1 lab=POLB}
C {devices/lab_pin.sym} 280 140 0 0 {name=l2 lab=POL}
C {devices/lab_pin.sym} 320 110 0 0 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 320 140 0 0 {name=l4 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 720 140 0 0 {name=MIV2 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 110 0 0 {name=l5 lab=POLB}
C {devices/lab_pin.sym} 700 140 0 0 {name=l6 lab=POL}
C {devices/lab_pin.sym} 740 170 0 0 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 740 140 0 0 {name=l8 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1140 140 0 0 {name=MIV3 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 170 0 0 {name=l9 lab=RSTB}
C {devices/lab_pin.sym} 1120 140 0 0 {name=l10 lab=RST}
C {devices/lab_pin.sym} 1160 110 0 0 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 1160 140 0 0 {name=l12 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1560 140 0 0 {name=MIV4 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 110 0 0 {name=l13 lab=RSTB}
C {devices/lab_pin.sym} 1540 140 0 0 {name=l14 lab=RST}
C {devices/lab_pin.sym} 1580 170 0 0 {name=l15 lab=VSSA}
C {devices/lab_pin.sym} 1580 140 0 0 {name=l16 lab=VSSA}
T {polarity switches} 300 300 0 0 0.4 0.4 {}
T {Each summing node sees one POL and one POLB switch of the same size, so their channel charges cancel and the two sides match.} 300 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MS1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l17 lab=REP}
C {devices/lab_pin.sym} 280 400 0 0 {name=l18 lab=POL}
C {devices/lab_pin.sym} 320 430 0 0 {name=l19 lab=SUM_P}
C {devices/lab_pin.sym} 320 400 0 0 {name=l20 lab=VSSA}
T {about 1.5 k at 0.45 V, 0.15 ns with 100 fF} 350 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=MS2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 370 0 0 {name=l21 lab=REF}
C {devices/lab_pin.sym} 700 400 0 0 {name=l22 lab=POL}
C {devices/lab_pin.sym} 740 430 0 0 {name=l23 lab=SUM_N}
C {devices/lab_pin.sym} 740 400 0 0 {name=l24 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1140 400 0 0 {name=MS3 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 370 0 0 {name=l25 lab=REP}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l26 lab=POLB}
C {devices/lab_pin.sym} 1160 430 0 0 {name=l27 lab=SUM_N}
C {devices/lab_pin.sym} 1160 400 0 0 {name=l28 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1560 400 0 0 {name=MS4 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 370 0 0 {name=l29 lab=REF}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l30 lab=POLB}
C {devices/lab_pin.sym} 1580 430 0 0 {name=l31 lab=SUM_P}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l32 lab=VSSA}
T {feedback caps} 300 560 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 660 0 0 {name=CFP model=cap_mim_m3_1 W=3.73 L=3.73 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 630 0 0 {name=l33 lab=SUM_P}
C {devices/lab_pin.sym} 300 690 0 0 {name=l34 lab=OUTP}
T {30 fF} 350 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 660 0 0 {name=CFN model=cap_mim_m3_1 W=3.73 L=3.73 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 630 0 0 {name=l35 lab=SUM_N}
C {devices/lab_pin.sym} 720 690 0 0 {name=l36 lab=OUTN}
T {summing-plate reset} 300 820 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 920 0 0 {name=MR1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 890 0 0 {name=l37 lab=SUM_P}
C {devices/lab_pin.sym} 280 920 0 0 {name=l38 lab=RST}
C {devices/lab_pin.sym} 320 950 0 0 {name=l39 lab=VCM_B}
C {devices/lab_pin.sym} 320 920 0 0 {name=l40 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 720 920 0 0 {name=MR2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 890 0 0 {name=l41 lab=SUM_N}
C {devices/lab_pin.sym} 700 920 0 0 {name=l42 lab=RST}
C {devices/lab_pin.sym} 740 950 0 0 {name=l43 lab=VCM_B}
C {devices/lab_pin.sym} 740 920 0 0 {name=l44 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1140 920 0 0 {name=MD1 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 890 0 0 {name=l45 lab=SUM_P}
C {devices/lab_pin.sym} 1120 920 0 0 {name=l46 lab=RSTB}
C {devices/lab_pin.sym} 1160 950 0 0 {name=l47 lab=SUM_P}
C {devices/lab_pin.sym} 1160 920 0 0 {name=l48 lab=VSSA}
T {half-size dummy takes the reset charge} 1190 960 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 920 0 0 {name=MD2 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 890 0 0 {name=l49 lab=SUM_N}
C {devices/lab_pin.sym} 1540 920 0 0 {name=l50 lab=RSTB}
C {devices/lab_pin.sym} 1580 950 0 0 {name=l51 lab=SUM_N}
C {devices/lab_pin.sym} 1580 920 0 0 {name=l52 lab=VSSA}
T {output-plate reset} 300 1080 0 0 0.4 0.4 {}
T {The strong switch shorts OUTP to OUTN, so the OTA is not fought in common mode. The weak ties to VOCM (about 100 k) only hold Cf when the OTA is off, and no longer drag the divider.} 300 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1180 0 0 {name=MR3 W=0.42 L=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1150 0 0 {name=l53 lab=OUTP}
C {devices/lab_pin.sym} 280 1180 0 0 {name=l54 lab=RST}
C {devices/lab_pin.sym} 320 1210 0 0 {name=l55 lab=VOCM}
C {devices/lab_pin.sym} 320 1180 0 0 {name=l56 lab=VSSA}
T {weak tie, about 100 k at 0.9 V} 350 1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1180 0 0 {name=MR4 W=0.42 L=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1210 0 0 {name=l57 lab=OUTP}
C {devices/lab_pin.sym} 700 1180 0 0 {name=l58 lab=RSTB}
C {devices/lab_pin.sym} 740 1150 0 0 {name=l59 lab=VOCM}
C {devices/lab_pin.sym} 740 1180 0 0 {name=l60 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1180 0 0 {name=MR5 W=0.42 L=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 1150 0 0 {name=l61 lab=OUTN}
C {devices/lab_pin.sym} 1120 1180 0 0 {name=l62 lab=RST}
C {devices/lab_pin.sym} 1160 1210 0 0 {name=l63 lab=VOCM}
C {devices/lab_pin.sym} 1160 1180 0 0 {name=l64 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1180 0 0 {name=MR6 W=0.42 L=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1210 0 0 {name=l65 lab=OUTN}
C {devices/lab_pin.sym} 1540 1180 0 0 {name=l66 lab=RSTB}
C {devices/lab_pin.sym} 1580 1150 0 0 {name=l67 lab=VOCM}
C {devices/lab_pin.sym} 1580 1180 0 0 {name=l68 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 300 1380 0 0 {name=MR7 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1350 0 0 {name=l69 lab=OUTP}
C {devices/lab_pin.sym} 280 1380 0 0 {name=l70 lab=RST}
C {devices/lab_pin.sym} 320 1410 0 0 {name=l71 lab=OUTN}
C {devices/lab_pin.sym} 320 1380 0 0 {name=l72 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 720 1380 0 0 {name=MR8 W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1350 0 0 {name=l73 lab=OUTP}
C {devices/lab_pin.sym} 700 1380 0 0 {name=l74 lab=RSTB}
C {devices/lab_pin.sym} 740 1410 0 0 {name=l75 lab=OUTN}
C {devices/lab_pin.sym} 740 1380 0 0 {name=l76 lab=VDDA}
T {differential short, about 1.5 k} 350 1420 0 0 0.25 0.25 {}
