v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replicas 0 to 3 track CMT_R and the reference tracks CMT_F. Both taps carry equal loads, so CMT_F has copies of the three idle replicas' tap switches. While the reference tracks, its J-bus pair holds the J bus on CMT_F, and the active replica's pair holds the dummy bus JDP, JDN on CMT_R, so the two taps see the same bus. CMT_R, CMT_F and VCM_B must reach the five cells as matched stars.} 0 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -600 0 0 0 {name=p1 lab=CMT_R}
C {devices/iopin.sym} -600 40 0 0 {name=p2 lab=CMT_F}
C {devices/ipin.sym} -600 80 0 0 {name=p3 lab=PHI_SH0}
C {devices/ipin.sym} -600 120 0 0 {name=p4 lab=PHI_SH1}
C {devices/ipin.sym} -600 160 0 0 {name=p5 lab=PHI_SH2}
C {devices/ipin.sym} -600 200 0 0 {name=p6 lab=PHI_SH3}
C {devices/ipin.sym} -600 240 0 0 {name=p7 lab=PHI_REF}
C {devices/iopin.sym} -600 280 0 0 {name=p8 lab=VCM_B}
C {devices/ipin.sym} -600 320 0 0 {name=p9 lab=EN0}
C {devices/ipin.sym} -600 360 0 0 {name=p10 lab=EN1}
C {devices/ipin.sym} -600 400 0 0 {name=p11 lab=EN2}
C {devices/ipin.sym} -600 440 0 0 {name=p12 lab=EN3}
C {devices/ipin.sym} -600 480 0 0 {name=p13 lab=EN4}
C {devices/ipin.sym} -600 520 0 0 {name=p14 lab=ISO0}
C {devices/ipin.sym} -600 560 0 0 {name=p15 lab=ISO1}
C {devices/ipin.sym} -600 600 0 0 {name=p16 lab=ISO2}
C {devices/ipin.sym} -600 640 0 0 {name=p17 lab=ISO3}
C {devices/ipin.sym} -600 680 0 0 {name=p18 lab=ISO4}
C {devices/ipin.sym} -600 720 0 0 {name=p19 lab=JOIN0}
C {devices/ipin.sym} -600 760 0 0 {name=p20 lab=JOIN1}
C {devices/ipin.sym} -600 800 0 0 {name=p21 lab=JOIN2}
C {devices/ipin.sym} -600 840 0 0 {name=p22 lab=JOIN3}
C {devices/ipin.sym} -600 880 0 0 {name=p23 lab=JOIN4}
C {devices/ipin.sym} -600 920 0 0 {name=p24 lab=XFR0}
C {devices/ipin.sym} -600 960 0 0 {name=p25 lab=XFR1}
C {devices/ipin.sym} -600 1000 0 0 {name=p26 lab=XFR2}
C {devices/ipin.sym} -600 1040 0 0 {name=p27 lab=XFR3}
C {devices/ipin.sym} -600 1080 0 0 {name=p28 lab=XFR4}
C {devices/iopin.sym} -600 1120 0 0 {name=p29 lab=REP}
C {devices/iopin.sym} -600 1160 0 0 {name=p30 lab=REF}
C {devices/iopin.sym} -600 1200 0 0 {name=p31 lab=VDDA}
C {devices/iopin.sym} -600 1240 0 0 {name=p32 lab=VSSA}
C {devices/iopin.sym} -600 1280 0 0 {name=p33 lab=VDDD}

T {replicas 0 to 3} 0 -220 0 0 0.4 0.4 {}
C {sw_cell.sym} 0 0 0 0 {name=x0}
C {devices/lab_pin.sym} 100 -60 0 1 {name=l300 lab=JDP}
C {devices/lab_pin.sym} 100 -40 0 1 {name=l301 lab=JDN}
C {devices/lab_pin.sym} -100 120 0 0 {name=l302 lab=VDDA}
C {devices/lab_pin.sym} -100 -120 0 0 {name=l1 lab=CMT_R}
C {devices/lab_pin.sym} -100 -100 0 0 {name=l2 lab=PHI_SH0}
C {devices/lab_pin.sym} -100 -80 0 0 {name=l3 lab=EN0}
C {devices/lab_pin.sym} -100 -60 0 0 {name=l4 lab=ISO0}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l5 lab=JOIN0}
C {devices/lab_pin.sym} -100 -20 0 0 {name=l6 lab=XFR0}
C {devices/lab_pin.sym} 100 -120 0 1 {name=l7 lab=REP}
C {devices/lab_pin.sym} 100 -100 0 1 {name=l8 lab=JP}
C {devices/lab_pin.sym} 100 -80 0 1 {name=l9 lab=JN}
C {devices/lab_pin.sym} -100 60 0 0 {name=l10 lab=VCM_B}
C {devices/lab_pin.sym} -100 80 0 0 {name=l11 lab=VSSA}
C {devices/lab_pin.sym} -100 100 0 0 {name=l12 lab=VDDD}
C {sw_cell.sym} 600 0 0 0 {name=x1}
C {devices/lab_pin.sym} 700 -60 0 1 {name=l303 lab=JDP}
C {devices/lab_pin.sym} 700 -40 0 1 {name=l304 lab=JDN}
C {devices/lab_pin.sym} 500 120 0 0 {name=l305 lab=VDDA}
C {devices/lab_pin.sym} 500 -120 0 0 {name=l13 lab=CMT_R}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l14 lab=PHI_SH1}
C {devices/lab_pin.sym} 500 -80 0 0 {name=l15 lab=EN1}
C {devices/lab_pin.sym} 500 -60 0 0 {name=l16 lab=ISO1}
C {devices/lab_pin.sym} 500 -40 0 0 {name=l17 lab=JOIN1}
C {devices/lab_pin.sym} 500 -20 0 0 {name=l18 lab=XFR1}
C {devices/lab_pin.sym} 700 -120 0 1 {name=l19 lab=REP}
C {devices/lab_pin.sym} 700 -100 0 1 {name=l20 lab=JP}
C {devices/lab_pin.sym} 700 -80 0 1 {name=l21 lab=JN}
C {devices/lab_pin.sym} 500 60 0 0 {name=l22 lab=VCM_B}
C {devices/lab_pin.sym} 500 80 0 0 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 500 100 0 0 {name=l24 lab=VDDD}
C {sw_cell.sym} 1200 0 0 0 {name=x2}
C {devices/lab_pin.sym} 1300 -60 0 1 {name=l306 lab=JDP}
C {devices/lab_pin.sym} 1300 -40 0 1 {name=l307 lab=JDN}
C {devices/lab_pin.sym} 1100 120 0 0 {name=l308 lab=VDDA}
C {devices/lab_pin.sym} 1100 -120 0 0 {name=l25 lab=CMT_R}
C {devices/lab_pin.sym} 1100 -100 0 0 {name=l26 lab=PHI_SH2}
C {devices/lab_pin.sym} 1100 -80 0 0 {name=l27 lab=EN2}
C {devices/lab_pin.sym} 1100 -60 0 0 {name=l28 lab=ISO2}
C {devices/lab_pin.sym} 1100 -40 0 0 {name=l29 lab=JOIN2}
C {devices/lab_pin.sym} 1100 -20 0 0 {name=l30 lab=XFR2}
C {devices/lab_pin.sym} 1300 -120 0 1 {name=l31 lab=REP}
C {devices/lab_pin.sym} 1300 -100 0 1 {name=l32 lab=JP}
C {devices/lab_pin.sym} 1300 -80 0 1 {name=l33 lab=JN}
C {devices/lab_pin.sym} 1100 60 0 0 {name=l34 lab=VCM_B}
C {devices/lab_pin.sym} 1100 80 0 0 {name=l35 lab=VSSA}
C {devices/lab_pin.sym} 1100 100 0 0 {name=l36 lab=VDDD}
C {sw_cell.sym} 1800 0 0 0 {name=x3}
C {devices/lab_pin.sym} 1900 -60 0 1 {name=l309 lab=JDP}
C {devices/lab_pin.sym} 1900 -40 0 1 {name=l310 lab=JDN}
C {devices/lab_pin.sym} 1700 120 0 0 {name=l311 lab=VDDA}
C {devices/lab_pin.sym} 1700 -120 0 0 {name=l37 lab=CMT_R}
C {devices/lab_pin.sym} 1700 -100 0 0 {name=l38 lab=PHI_SH3}
C {devices/lab_pin.sym} 1700 -80 0 0 {name=l39 lab=EN3}
C {devices/lab_pin.sym} 1700 -60 0 0 {name=l40 lab=ISO3}
C {devices/lab_pin.sym} 1700 -40 0 0 {name=l41 lab=JOIN3}
C {devices/lab_pin.sym} 1700 -20 0 0 {name=l42 lab=XFR3}
C {devices/lab_pin.sym} 1900 -120 0 1 {name=l43 lab=REP}
C {devices/lab_pin.sym} 1900 -100 0 1 {name=l44 lab=JP}
C {devices/lab_pin.sym} 1900 -80 0 1 {name=l45 lab=JN}
C {devices/lab_pin.sym} 1700 60 0 0 {name=l46 lab=VCM_B}
C {devices/lab_pin.sym} 1700 80 0 0 {name=l47 lab=VSSA}
C {devices/lab_pin.sym} 1700 100 0 0 {name=l48 lab=VDDD}

T {reference} 2400 -220 0 0 0.4 0.4 {}
C {sw_cell.sym} 2400 0 0 0 {name=x4}
C {devices/lab_pin.sym} 2500 -60 0 1 {name=l312 lab=JP}
C {devices/lab_pin.sym} 2500 -40 0 1 {name=l313 lab=JN}
C {devices/lab_pin.sym} 2300 120 0 0 {name=l314 lab=VDDA}
C {devices/lab_pin.sym} 2300 -120 0 0 {name=l49 lab=CMT_F}
C {devices/lab_pin.sym} 2300 -100 0 0 {name=l50 lab=PHI_REF}
C {devices/lab_pin.sym} 2300 -80 0 0 {name=l51 lab=EN4}
C {devices/lab_pin.sym} 2300 -60 0 0 {name=l52 lab=ISO4}
C {devices/lab_pin.sym} 2300 -40 0 0 {name=l53 lab=JOIN4}
C {devices/lab_pin.sym} 2300 -20 0 0 {name=l54 lab=XFR4}
C {devices/lab_pin.sym} 2500 -120 0 1 {name=l55 lab=REF}
C {devices/lab_pin.sym} 2500 -100 0 1 {name=l56 lab=JP}
C {devices/lab_pin.sym} 2500 -80 0 1 {name=l57 lab=JN}
C {devices/lab_pin.sym} 2300 60 0 0 {name=l58 lab=VCM_B}
C {devices/lab_pin.sym} 2300 80 0 0 {name=l59 lab=VSSA}
C {devices/lab_pin.sym} 2300 100 0 0 {name=l60 lab=VDDD}

T {copies of the three idle replicas' tap switches on CMT_R, loading CMT_F alike} 0 780 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MTD1P W=16 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 0 {name=l101 lab=CMT_F}
C {devices/lab_pin.sym} -20 880 0 0 {name=l102 lab=VSSA}
C {devices/lab_pin.sym} 20 910 0 0 {name=l103 lab=VSSA}
C {devices/lab_pin.sym} 20 880 0 0 {name=l104 lab=VSSA}
T {drawn as M1P of a cell, gate held off} 50 910 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 880 0 0 {name=MTD1N W=16 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 850 0 0 {name=l105 lab=CMT_F}
C {devices/lab_pin.sym} 380 880 0 0 {name=l106 lab=VSSA}
C {devices/lab_pin.sym} 420 910 0 0 {name=l107 lab=VSSA}
C {devices/lab_pin.sym} 420 880 0 0 {name=l108 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 880 0 0 {name=MTD2P W=16 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 850 0 0 {name=l109 lab=CMT_F}
C {devices/lab_pin.sym} 780 880 0 0 {name=l110 lab=VSSA}
C {devices/lab_pin.sym} 820 910 0 0 {name=l111 lab=VSSA}
C {devices/lab_pin.sym} 820 880 0 0 {name=l112 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 880 0 0 {name=MTD2N W=16 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 850 0 0 {name=l113 lab=CMT_F}
C {devices/lab_pin.sym} 1180 880 0 0 {name=l114 lab=VSSA}
C {devices/lab_pin.sym} 1220 910 0 0 {name=l115 lab=VSSA}
C {devices/lab_pin.sym} 1220 880 0 0 {name=l116 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 880 0 0 {name=MTD3P W=16 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 850 0 0 {name=l117 lab=CMT_F}
C {devices/lab_pin.sym} 1580 880 0 0 {name=l118 lab=VSSA}
C {devices/lab_pin.sym} 1620 910 0 0 {name=l119 lab=VSSA}
C {devices/lab_pin.sym} 1620 880 0 0 {name=l120 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 880 0 0 {name=MTD3N W=16 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 850 0 0 {name=l121 lab=CMT_F}
C {devices/lab_pin.sym} 1980 880 0 0 {name=l122 lab=VSSA}
C {devices/lab_pin.sym} 2020 910 0 0 {name=l123 lab=VSSA}
C {devices/lab_pin.sym} 2020 880 0 0 {name=l124 lab=VSSA}

T {REF carries copies of the three idle replicas' XFR devices, so REP and REF match} 0 1020 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MXD1 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l125 lab=REF}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l126 lab=VSSA}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l127 lab=VCM_B}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l128 lab=VSSA}
T {as MX, held off} 50 1150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1120 0 0 {name=MXD2 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1090 0 0 {name=l129 lab=REF}
C {devices/lab_pin.sym} 380 1120 0 0 {name=l130 lab=VSSA}
C {devices/lab_pin.sym} 420 1150 0 0 {name=l131 lab=VCM_B}
C {devices/lab_pin.sym} 420 1120 0 0 {name=l132 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 1120 0 0 {name=MXD3 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1090 0 0 {name=l133 lab=REF}
C {devices/lab_pin.sym} 780 1120 0 0 {name=l134 lab=VSSA}
C {devices/lab_pin.sym} 820 1150 0 0 {name=l135 lab=VCM_B}
C {devices/lab_pin.sym} 820 1120 0 0 {name=l136 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1120 0 0 {name=MXHD1 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1090 0 0 {name=l137 lab=REF}
C {devices/lab_pin.sym} 1180 1120 0 0 {name=l138 lab=VDDD}
C {devices/lab_pin.sym} 1220 1150 0 0 {name=l139 lab=REF}
C {devices/lab_pin.sym} 1220 1120 0 0 {name=l140 lab=VSSA}
T {as MXH of an idle cell, channel on} 1250 1150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1120 0 0 {name=MXHD2 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1090 0 0 {name=l141 lab=REF}
C {devices/lab_pin.sym} 1580 1120 0 0 {name=l142 lab=VDDD}
C {devices/lab_pin.sym} 1620 1150 0 0 {name=l143 lab=REF}
C {devices/lab_pin.sym} 1620 1120 0 0 {name=l144 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1120 0 0 {name=MXHD3 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1090 0 0 {name=l145 lab=REF}
C {devices/lab_pin.sym} 1980 1120 0 0 {name=l146 lab=VDDD}
C {devices/lab_pin.sym} 2020 1150 0 0 {name=l147 lab=REF}
C {devices/lab_pin.sym} 2020 1120 0 0 {name=l148 lab=VSSA}

T {J bus and dummy bus carry the same drains} 0 1260 0 0 0.4 0.4 {}
T {The J bus has the reference's J-bus pair and six JOIN drains, the dummy bus four replicas' pairs and four JOIN drains. Each gets copies of what the other has. Copies share one draw, which a dummy load can afford.} 0 1300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MJB1P W=1 L=0.15 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l315 lab=JP}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l316 lab=VSSA}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l317 lab=CMT_F}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l318 lab=VSSA}
T {as an idle replica's MJTP, from CMT_F, held off} 50 1430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MJB1N W=1 L=0.15 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l319 lab=JN}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l320 lab=VSSA}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l321 lab=CMT_F}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l322 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=MJB2P W=0.5 L=0.15 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l323 lab=JP}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l324 lab=VDDD}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l325 lab=JP}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l326 lab=VSSA}
T {as MJTDP of an idle replica, channel on} 850 1430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=MJB2N W=0.5 L=0.15 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l327 lab=JN}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l328 lab=VDDD}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l329 lab=JN}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l330 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1400 0 0 {name=MJD1P W=1 L=0.15 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1370 0 0 {name=l331 lab=JDP}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l332 lab=VSSA}
C {devices/lab_pin.sym} 1620 1430 0 0 {name=l333 lab=VCM_B}
C {devices/lab_pin.sym} 1620 1400 0 0 {name=l334 lab=VSSA}
T {as JOIN switches, held off, sources near VCM_B as theirs: the J bus has six, the dummy bus four} 1650 1430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1400 0 0 {name=MJD1N W=1 L=0.15 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1370 0 0 {name=l335 lab=JDN}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l336 lab=VSSA}
C {devices/lab_pin.sym} 2020 1430 0 0 {name=l337 lab=VCM_B}
C {devices/lab_pin.sym} 2020 1400 0 0 {name=l338 lab=VSSA}

