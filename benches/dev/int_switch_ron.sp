int_switch_ron: on-resistance of the int_caps switches over their signal range

* Each switch is drawn as in int_caps with its gate at the supply and 1 mV across it; both terminals
* sweep together. Every switch works around VDDA/4 (VCM_B and VOCM); the range judged is that level
* plus and minus 150 mV, which covers the summing-node drift and the integrator's swing.

vdda vdda 0 {vdd}
vlev lev 0 0.45
vdrop lev lev2 1m
vq q 0 {vdd/4}
vm1 lev2 s1 0
vm2 lev2 s2 0
xpol lev vdda s1 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xout lev vdda s2 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

.control
dc vlev 0.1 1.0 0.01
let r1 = -1m/i(vm1)
let r2 = -1m/i(vm2)
let lo = v(q)[0] - 0.15
let hi = v(q)[0] + 0.15
echo "signal range $&lo to $&hi V" 
foreach v 0.15 0.3 0.45 0.6 0.75 0.9
  meas dc a1 find r1 at=$v
  meas dc a2 find r2 at=$v
  echo "ron at $v V: W=1 $&a1 ohm, W=4 $&a2 ohm"
end
meas dc rmax1 max r1 from=$&lo to=$&hi
meas dc rmax2 max r2 from=$&lo to=$&hi
echo "ron_w1_max_ohm = $&rmax1"
echo "ron_w4_max_ohm = $&rmax2"
.endc
.end
