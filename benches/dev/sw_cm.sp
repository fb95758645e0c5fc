sw_cm: switch array, integrator and OTA with ideal-ramp taps, summing-node common mode over a read
.include $ROOT/benches/common/channel.spice

vddd vddd 0 {vdd}
vdda vdda 0 {vdd}
iref vdda iref 10u
xbias iref fast pb nb pb_inj nb_inj vocm vcm_b vdda 0 bias
xbfast vddd 0 0 vddd vddd fast sky130_fd_sc_hd__buf_1

* input common mode: a half step at 40 ns, then 80 mV ramps at 30 mV/ns centred on t_s = 80 + n 160 ns
.param a=0.08 tr=2.667n
vin vin vcm_b pwl(0 0 40n 0 {40n+tr/2} {-a/2}
+ {80n-tr/2} {-a/2} {80n+tr/2} {a/2} {240n-tr/2} {a/2} {240n+tr/2} {-a/2}
+ {400n-tr/2} {-a/2} {400n+tr/2} {a/2} {560n-tr/2} {a/2} {560n+tr/2} {-a/2}
+ {720n-tr/2} {-a/2} {720n+tr/2} {a/2} {880n-tr/2} {a/2} {880n+tr/2} {-a/2})
xctrp vin cmt_r sky130_fd_pr__cap_mim_m3_1 W=31.63 L=31.63 MF=1 m=1
xctrn vin cmt_r sky130_fd_pr__cap_mim_m3_1 W=31.63 L=31.63 MF=1 m=1
xctfp vin cmt_f sky130_fd_pr__cap_mim_m3_1 W=31.63 L=31.63 MF=1 m=1
xctfn vin cmt_f sky130_fd_pr__cap_mim_m3_1 W=31.63 L=31.63 MF=1 m=1
rtr cmt_r vcm_b 2Meg
rtf cmt_f vcm_b 2Meg
rl cmt_r cmt_f 5k

* clocks of channel 1 (every 20 ns) and the reference (once a cycle)
vck1 ck1_src 0 pulse(0 {vdd} 15n 50p 50p 4.95n 20n)
vckr ckr_src 0 pulse(0 {vdd} 75n 50p 50p 4.95n 160n)
xd1 ck1_src phi1 vddd 0 clock_driver
xdr ckr_src phir vddd 0 clock_driver

* phases from pulse sources through kit buffers
ven en_src 0 pulse(0 {vdd} 65n 50p 50p 24.95n 160n)
vxf xf_src 0 pulse(0 {vdd} 85n 50p 50p 79.95n 160n)
vpol pol_src 0 pulse(0 {vdd} 15n 50p 50p 159.95n 320n)
vrst rst_src 0 pwl(0 {vdd} 180n {vdd} 180.05n 0)
xben en_src 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xbiso en_src 0 0 vddd vddd iso sky130_fd_sc_hd__buf_2
xbxf xf_src 0 0 vddd vddd xf sky130_fd_sc_hd__buf_1
xbjn xf_src 0 0 vddd vddd jn sky130_fd_sc_hd__buf_1
xbpol pol_src 0 0 vddd vddd pol sky130_fd_sc_hd__buf_1
xbchop pol_src 0 0 vddd vddd chop sky130_fd_sc_hd__buf_1
xbrst rst_src 0 0 vddd vddd rst sky130_fd_sc_hd__buf_1

xsw cmt_r cmt_f 0 phi1 0 0 phir vcm_b 0 en 0 0 en 0 iso 0 0 iso 0 jn 0 0 jn 0 xf 0 0 xf
+ rep ref vdda 0 vddd sw_array
xint rep ref sum_p sum_n outp outn aip ain aop aon pol chop rst vcm_b vocm vdda 0 int_caps
xota aip ain aop aon vocm fast pb nb vdda 0 ota
cop outp 0 100f
con outn 0 100f

.ic v(xsw.x1.tp)={vdd/4} v(xsw.x1.tn)={vdd/4} v(xsw.x1.b)={vdd/4} v(xsw.x1.w)={vdd/4}
.ic v(xsw.x4.tp)={vdd/4} v(xsw.x4.tn)={vdd/4} v(xsw.x4.b)={vdd/4} v(xsw.x4.w)={vdd/4}
.ic v(xsw.x1.mp)={vdd/4} v(xsw.x1.mn)={vdd/4} v(xsw.x4.mp)={vdd/4} v(xsw.x4.mn)={vdd/4}
.ic v(xsw.jp)={vdd/4} v(xsw.jn)={vdd/4}

.control
save v(sum_p) v(sum_n) v(outp) v(outn) v(cmt_r) v(cmt_f) v(vcm_b)
tran 0.5n 900n
let cm = (v(sum_p) + v(sum_n)) / 2
let x = v(outp) - v(outn)
meas tran cm_reset find cm at=170n
meas tran cm_1 find cm at=330n
meas tran cm_2 find cm at=490n
meas tran cm_3 find cm at=650n
meas tran cm_4 find cm at=810n
meas tran x0 find x at=215n
meas tran x4 find x at=855n
meas tran vcmb find v(vcm_b) at=170n
let cm_steps_mv = (cm_4 - cm_reset) * 1e3
let read_uv = (x4 - x0) * 1e6
let cm1_mv = (cm_1 - cm_reset) * 1e3
print cm_steps_mv cm1_mv read_uv
.endc
.end
