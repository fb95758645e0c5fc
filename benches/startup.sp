startup: bias, OTA and integrator from a supply ramp, reset held

* VDDA and VDDD ramp together in 1 us with IREF present. RST follows VDDD, so the integrator
* stays in reset, as the sequencer holds it after power-up, with the OTA in unity gain through the
* choppers. Fast and slow copies run side by side.

.param cout=6.92 cbus=3.02

vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vdd})
xbrst vddd 0 0 vddd vddd rst sky130_fd_sc_hd__buf_1
xbpol vddd 0 0 vddd vddd pol sky130_fd_sc_hd__buf_1
xbchop 0 0 0 vddd vddd chop sky130_fd_sc_hd__buf_1
xbfast vddd 0 0 vddd vddd fhi sky130_fd_sc_hd__buf_1
xbslow 0 0 0 vddd vddd flo sky130_fd_sc_hd__buf_1

.subckt integ fast vdda pol chop rst vocm vcm_b pb nb outp outn
iref vdda iref 10u
xbias iref fast pb nb pb_inj nb_inj vocm vcm_b vdda 0 bias
xota aip ain aop aon vocm fast pb nb vdda 0 ota
xcaps rep ref sum_p sum_n outp outn aip ain aop aon pol chop rst vcm_b vocm vdda 0 int_caps
xcrep rep 0 sky130_fd_pr__cap_mim_m3_1 W=cbus L=cbus MF=1 m=1
xcref ref 0 sky130_fd_pr__cap_mim_m3_1 W=cbus L=cbus MF=1 m=1
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 W=cout L=cout MF=1 m=1
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 W=cout L=cout MF=1 m=1
.ends

xf fhi vdda pol chop rst f_vocm f_vcmb f_pb f_nb f_outp f_outn integ
xs flo vdda pol chop rst s_vocm s_vcmb s_pb s_nb s_outp s_outn integ

.control
save vdda f_vocm f_vcmb f_pb f_nb f_outp f_outn s_vocm s_vcmb s_pb s_nb s_outp s_outn
tran 1n 5u uic

* final value from the last 200 ns; a node still moving in the last microsecond fails the run
let worst = 0
foreach nd f_vocm f_vcmb f_pb f_nb f_outp f_outn s_vocm s_vcmb s_pb s_nb s_outp s_outn
  unlet vf vpp tol err tl ts
  meas tran vf avg v($nd) from=4.8u to=5u
  meas tran vpp pp v($nd) from=4u to=5u
  let tol = max(0.01*abs(vf), 5m)
  if vpp > tol
    echo "$nd still moving at the end of the run"
    quit 1
  end
  let err = abs(v($nd) - vf) - tol
  meas tran tl when err=0 cross=LAST
  let ts = tl - 1u
  echo "$nd final $&vf settled $&ts s after the ramp"
  if ts > worst
    let worst = ts
  end
end
* a wrong operating point is no start-up
meas tran vsup avg v(vdda) from=4.8u to=5u
foreach side f s
  unlet vo vb vp vn
  meas tran vo avg v({$side}_vocm) from=4.8u to=5u
  meas tran vb avg v({$side}_vcmb) from=4.8u to=5u
  meas tran vp avg v({$side}_outp) from=4.8u to=5u
  meas tran vn avg v({$side}_outn) from=4.8u to=5u
  if abs(vo - vsup/4) > 0.05*vsup/4 or abs(vb - vsup/4) > 0.05*vsup/4 or abs(vp - vsup/4) > 0.1 or abs(vn - vsup/4) > 0.1
    echo "$side copy settled at a wrong operating point"
    quit 1
  end
end
let settle_us = worst*1e6
echo "settle_us = $&settle_us"
.endc
.end
