v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=REP}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=REF}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=SUM_P}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=SUM_N}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=OUTP}
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=OUTN}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=AIP}
C {devices/iopin.sym} -400 320 0 0 {name=p8 lab=AIN}
C {devices/iopin.sym} -400 360 0 0 {name=p9 lab=AOP}
C {devices/iopin.sym} -400 400 0 0 {name=p10 lab=AON}
C {devices/ipin.sym} -400 440 0 0 {name=p11 lab=POL}
C {devices/ipin.sym} -400 480 0 0 {name=p12 lab=CHOP}
C {devices/ipin.sym} -400 520 0 0 {name=p13 lab=RST}
C {devices/iopin.sym} -400 560 0 0 {name=p14 lab=VCM_B}
C {devices/iopin.sym} -400 600 0 0 {name=p15 lab=VOCM}
C {devices/iopin.sym} -400 640 0 0 {name=p16 lab=VDDA}
C {devices/iopin.sym} -400 680 0 0 {name=p17 lab=VSSA}
T {The reset closes each Cf on itself, so the OTA settles in unity gain with its outputs at VOCM and its inputs at the same level. VOCM is made equal to VCM_B in the bias cell, which puts the summing nodes at VCM_B. Neither net is used here.} -420 740 0 0 0.3 0.3 {}
T {gate inverters} 300 40 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 140 0 0 {name=MIV1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l1 lab=CHOPI}
C {devices/lab_pin.sym} 280 140 0 0 {name=l2 lab=CHOP}
C {devices/lab_pin.sym} 320 110 0 0 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 320 140 0 0 {name=l4 lab=VDDA}
T {minimum inverter} 350 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 140 0 0 {name=MIV2 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 110 0 0 {name=l5 lab=CHOPI}
C {devices/lab_pin.sym} 700 140 0 0 {name=l6 lab=CHOP}
C {devices/lab_pin.sym} 740 170 0 0 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 740 140 0 0 {name=l8 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1140 140 0 0 {name=MIV3 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 170 0 0 {name=l9 lab=POLI}
C {devices/lab_pin.sym} 1120 140 0 0 {name=l10 lab=POL}
C {devices/lab_pin.sym} 1160 110 0 0 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 1160 140 0 0 {name=l12 lab=VDDA}
T {minimum inverter} 1190 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 140 0 0 {name=MIV4 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 110 0 0 {name=l13 lab=POLI}
C {devices/lab_pin.sym} 1540 140 0 0 {name=l14 lab=POL}
C {devices/lab_pin.sym} 1580 170 0 0 {name=l15 lab=VSSA}
C {devices/lab_pin.sym} 1580 140 0 0 {name=l16 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1980 140 0 0 {name=MIV5 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2000 170 0 0 {name=l17 lab=RSTB}
C {devices/lab_pin.sym} 1960 140 0 0 {name=l18 lab=RST}
C {devices/lab_pin.sym} 2000 110 0 0 {name=l19 lab=VDDA}
C {devices/lab_pin.sym} 2000 140 0 0 {name=l20 lab=VDDA}
T {minimum inverter} 2030 180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 140 0 0 {name=MIV6 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 110 0 0 {name=l21 lab=RSTB}
C {devices/lab_pin.sym} 2380 140 0 0 {name=l22 lab=RST}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 2420 140 0 0 {name=l24 lab=VSSA}
T {phase drivers} 300 300 0 0 0.4 0.4 {}
T {Every switch gate rises slowly through a weak pull-up and falls fast, so a switch always opens before its partner closes. An overlap would join the SUM_P and SUM_N islands and trade charge in proportion to the OTA offset.} 300 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MPH1 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 430 0 0 {name=l25 lab=PC}
C {devices/lab_pin.sym} 280 400 0 0 {name=l26 lab=CHOPI}
C {devices/lab_pin.sym} 320 370 0 0 {name=l27 lab=VDDA}
C {devices/lab_pin.sym} 320 400 0 0 {name=l28 lab=VDDA}
T {weak pull-up, about 1 ns rise} 350 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=MPH2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 370 0 0 {name=l29 lab=PC}
C {devices/lab_pin.sym} 700 400 0 0 {name=l30 lab=CHOPI}
C {devices/lab_pin.sym} 740 430 0 0 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 740 400 0 0 {name=l32 lab=VSSA}
T {fast fall} 770 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 400 0 0 {name=MPH3 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 430 0 0 {name=l33 lab=PCB}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l34 lab=CHOP}
C {devices/lab_pin.sym} 1160 370 0 0 {name=l35 lab=VDDA}
C {devices/lab_pin.sym} 1160 400 0 0 {name=l36 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1560 400 0 0 {name=MPH4 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 370 0 0 {name=l37 lab=PCB}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l38 lab=CHOP}
C {devices/lab_pin.sym} 1580 430 0 0 {name=l39 lab=VSSA}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l40 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 300 660 0 0 {name=MPH5 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 690 0 0 {name=l41 lab=PP}
C {devices/lab_pin.sym} 280 660 0 0 {name=l42 lab=POLI}
C {devices/lab_pin.sym} 320 630 0 0 {name=l43 lab=VDDA}
C {devices/lab_pin.sym} 320 660 0 0 {name=l44 lab=VDDA}
T {weak pull-up, lighter load} 350 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 660 0 0 {name=MPH6 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 630 0 0 {name=l45 lab=PP}
C {devices/lab_pin.sym} 700 660 0 0 {name=l46 lab=POLI}
C {devices/lab_pin.sym} 740 690 0 0 {name=l47 lab=VSSA}
C {devices/lab_pin.sym} 740 660 0 0 {name=l48 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1140 660 0 0 {name=MPH7 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 690 0 0 {name=l49 lab=PPB}
C {devices/lab_pin.sym} 1120 660 0 0 {name=l50 lab=POL}
C {devices/lab_pin.sym} 1160 630 0 0 {name=l51 lab=VDDA}
C {devices/lab_pin.sym} 1160 660 0 0 {name=l52 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1560 660 0 0 {name=MPH8 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l53 lab=PPB}
C {devices/lab_pin.sym} 1540 660 0 0 {name=l54 lab=POL}
C {devices/lab_pin.sym} 1580 690 0 0 {name=l55 lab=VSSA}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l56 lab=VSSA}
T {polarity switches} 300 820 0 0 0.4 0.4 {}
T {Each summing node sees one PP and one PPB switch of the same size, so their channel charges cancel and the two sides match.} 300 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 920 0 0 {name=MS1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 890 0 0 {name=l57 lab=REP}
C {devices/lab_pin.sym} 280 920 0 0 {name=l58 lab=PP}
C {devices/lab_pin.sym} 320 950 0 0 {name=l59 lab=SUM_P}
C {devices/lab_pin.sym} 320 920 0 0 {name=l60 lab=VSSA}
T {about 1.5 k at 0.45 V, 0.15 ns with 100 fF} 350 960 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 920 0 0 {name=MS2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 890 0 0 {name=l61 lab=REF}
C {devices/lab_pin.sym} 700 920 0 0 {name=l62 lab=PP}
C {devices/lab_pin.sym} 740 950 0 0 {name=l63 lab=SUM_N}
C {devices/lab_pin.sym} 740 920 0 0 {name=l64 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1140 920 0 0 {name=MS3 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 890 0 0 {name=l65 lab=REP}
C {devices/lab_pin.sym} 1120 920 0 0 {name=l66 lab=PPB}
C {devices/lab_pin.sym} 1160 950 0 0 {name=l67 lab=SUM_N}
C {devices/lab_pin.sym} 1160 920 0 0 {name=l68 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1560 920 0 0 {name=MS4 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 890 0 0 {name=l69 lab=REF}
C {devices/lab_pin.sym} 1540 920 0 0 {name=l70 lab=PPB}
C {devices/lab_pin.sym} 1580 950 0 0 {name=l71 lab=SUM_P}
C {devices/lab_pin.sym} 1580 920 0 0 {name=l72 lab=VSSA}
T {input chopper} 300 1080 0 0 0.4 0.4 {}
T {CHOP low: SUM_N to AIP and SUM_P to AIN. CHOP high: SUM_P to AIP and SUM_N to AIN. Each summing node sees one PC and one PCB switch of the same size, which act as each other's dummy.} 300 1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1180 0 0 {name=MCI1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1150 0 0 {name=l73 lab=SUM_P}
C {devices/lab_pin.sym} 280 1180 0 0 {name=l74 lab=PCB}
C {devices/lab_pin.sym} 320 1210 0 0 {name=l75 lab=AIN}
C {devices/lab_pin.sym} 320 1180 0 0 {name=l76 lab=VSSA}
T {about 1.5 k, pole near 1 GHz with the OTA gate} 350 1220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1180 0 0 {name=MCI2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1150 0 0 {name=l77 lab=SUM_N}
C {devices/lab_pin.sym} 700 1180 0 0 {name=l78 lab=PCB}
C {devices/lab_pin.sym} 740 1210 0 0 {name=l79 lab=AIP}
C {devices/lab_pin.sym} 740 1180 0 0 {name=l80 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1180 0 0 {name=MCI3 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 1150 0 0 {name=l81 lab=SUM_P}
C {devices/lab_pin.sym} 1120 1180 0 0 {name=l82 lab=PC}
C {devices/lab_pin.sym} 1160 1210 0 0 {name=l83 lab=AIP}
C {devices/lab_pin.sym} 1160 1180 0 0 {name=l84 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1180 0 0 {name=MCI4 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1150 0 0 {name=l85 lab=SUM_N}
C {devices/lab_pin.sym} 1540 1180 0 0 {name=l86 lab=PC}
C {devices/lab_pin.sym} 1580 1210 0 0 {name=l87 lab=AIN}
C {devices/lab_pin.sym} 1580 1180 0 0 {name=l88 lab=VSSA}
T {output chopper} 300 1340 0 0 0.4 0.4 {}
T {CHOP low: AOP to OUTP and AON to OUTN. CHOP high: AOP to OUTN and AON to OUTP. With the OTA's OUTP following INP, the loop is negative in both states.} 300 1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1440 0 0 {name=MCO1 W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1410 0 0 {name=l89 lab=AOP}
C {devices/lab_pin.sym} 280 1440 0 0 {name=l90 lab=PCB}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l91 lab=OUTP}
C {devices/lab_pin.sym} 320 1440 0 0 {name=l92 lab=VSSA}
T {about 400 ohm at VOCM, pole above 2 GHz with the load} 350 1480 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1440 0 0 {name=MCO2 W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1410 0 0 {name=l93 lab=AON}
C {devices/lab_pin.sym} 700 1440 0 0 {name=l94 lab=PCB}
C {devices/lab_pin.sym} 740 1470 0 0 {name=l95 lab=OUTN}
C {devices/lab_pin.sym} 740 1440 0 0 {name=l96 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1440 0 0 {name=MCO3 W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 1410 0 0 {name=l97 lab=AOP}
C {devices/lab_pin.sym} 1120 1440 0 0 {name=l98 lab=PC}
C {devices/lab_pin.sym} 1160 1470 0 0 {name=l99 lab=OUTN}
C {devices/lab_pin.sym} 1160 1440 0 0 {name=l100 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1440 0 0 {name=MCO4 W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1410 0 0 {name=l101 lab=AON}
C {devices/lab_pin.sym} 1540 1440 0 0 {name=l102 lab=PC}
C {devices/lab_pin.sym} 1580 1470 0 0 {name=l103 lab=OUTP}
C {devices/lab_pin.sym} 1580 1440 0 0 {name=l104 lab=VSSA}
T {feedback caps} 300 1600 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1700 0 0 {name=CFP model=cap_mim_m3_1 W=3.73 L=3.73 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1670 0 0 {name=l105 lab=SUM_P}
C {devices/lab_pin.sym} 300 1730 0 0 {name=l106 lab=OUTP}
T {30 fF, bottom plate on the output} 350 1640 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1700 0 0 {name=CFN model=cap_mim_m3_1 W=3.73 L=3.73 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 1670 0 0 {name=l107 lab=SUM_N}
C {devices/lab_pin.sym} 720 1730 0 0 {name=l108 lab=OUTN}
T {reset} 300 1860 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1960 0 0 {name=MR1 W=3 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1930 0 0 {name=l109 lab=SUM_P}
C {devices/lab_pin.sym} 280 1960 0 0 {name=l110 lab=RST}
C {devices/lab_pin.sym} 320 1990 0 0 {name=l111 lab=OUTP}
C {devices/lab_pin.sym} 320 1960 0 0 {name=l112 lab=VSSA}
T {shorts Cf; 3 um keeps its resistance in the unity-gain loop of reset low at ss and cold, for the OTA's phase margin} 350 2000 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1960 0 0 {name=MR2 W=3 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1930 0 0 {name=l113 lab=SUM_N}
C {devices/lab_pin.sym} 700 1960 0 0 {name=l114 lab=RST}
C {devices/lab_pin.sym} 740 1990 0 0 {name=l115 lab=OUTN}
C {devices/lab_pin.sym} 740 1960 0 0 {name=l116 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1140 1960 0 0 {name=MD1 W=1.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 1930 0 0 {name=l117 lab=SUM_P}
C {devices/lab_pin.sym} 1120 1960 0 0 {name=l118 lab=RSTB}
C {devices/lab_pin.sym} 1160 1990 0 0 {name=l119 lab=SUM_P}
C {devices/lab_pin.sym} 1160 1960 0 0 {name=l120 lab=VSSA}
T {half-size dummy takes the summing side's share} 1190 2000 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1960 0 0 {name=MD2 W=1.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1930 0 0 {name=l121 lab=SUM_N}
C {devices/lab_pin.sym} 1540 1960 0 0 {name=l122 lab=RSTB}
C {devices/lab_pin.sym} 1580 1990 0 0 {name=l123 lab=SUM_N}
C {devices/lab_pin.sym} 1580 1960 0 0 {name=l124 lab=VSSA}
