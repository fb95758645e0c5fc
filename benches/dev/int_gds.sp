int_gds: driver output conductance against size and drain level

vdd vdd 0 1.8
vd d 0 0.43
.subckt drv d vdd w=20 l=1
ib vdd g 37.5u
xr g g 0 0 sky130_fd_pr__nfet_01v8 W={w} L={l} nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xt d g 0 0 sky130_fd_pr__nfet_01v8 W={w} L={l} nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
.ends
vm1 d d1 0
vm2 d d2 0
vm3 d d3 0
vm4 d d4 0
x1 d1 vdd drv w=20 l=1
x2 d2 vdd drv w=30 l=1.5
x3 d3 vdd drv w=40 l=2
x4 d4 vdd drv w=60 l=3
.control
dc vd 0.3 1.0 0.01
let g1 = deriv(i(vm1))
let g2 = deriv(i(vm2))
let g3 = deriv(i(vm3))
let g4 = deriv(i(vm4))
foreach v 0.35 0.43 0.6 0.9
  meas dc a1 find g1 at=$v
  meas dc a2 find g2 at=$v
  meas dc a3 find g3 at=$v
  meas dc a4 find g4 at=$v
  meas dc c1 find i(vm1) at=$v
  echo "gds at $v: 20/1 $&a1 30/1.5 $&a2 40/2 $&a3 60/3 $&a4 (id $&c1)"
end
.endc
.end
