int_mirror: PB and NB mirror currents against device size

vdda vdda 0 {vdd}
iref vdda iref 10u
xbias iref vdda pb nb pb_inj nb_inj vocm vcm_b vdda 0 bias
vd1 d1 0 0.8
vd2 d2 0 0.8
vd3 d3 0 0.8
vd4 d4 0 0.8
vd5 d5 0 0.8
vd6 d6 0 0.8
vn1 vdda n1 1.1
vn2 vdda n2 1.1
vn3 vdda n3 1.1
xp1 d1 pb vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xp2 d2 pb vdda vdda sky130_fd_pr__pfet_01v8 W=0.6 L=1 nf=1 ad=0.17 as=0.17 pd=1.8 ps=1.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xp3 d3 pb vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xp4 d4 pb vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xp5 d5 pb vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xp6 d6 pb vdda vdda sky130_fd_pr__pfet_01v8 W=1.5 L=1 nf=1 ad=0.43 as=0.43 pd=3.6 ps=3.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xn1 n1 nb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xn2 n2 nb 0 0 sky130_fd_pr__nfet_01v8 W=4.2 L=2 nf=1 ad=1.2 as=1.2 pd=9 ps=9 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xn3 n3 nb 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=2 nf=1 ad=0.43 as=0.43 pd=3.6 ps=3.6 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
.control
op
echo "p 0.42/1 $&i(vd1) 0.6/1 $&i(vd2) 1/1 $&i(vd3) 1/2 $&i(vd4) 2/1 $&i(vd5) 1.5/1 $&i(vd6)"
echo "n 1/2 $&i(vn1) 4.2/2 $&i(vn2) 1.5/2 $&i(vn3)"
.endc
.end
