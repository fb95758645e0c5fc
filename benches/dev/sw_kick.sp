sw_kick: switch array, integrator and OTA with the taps on an input node of realistic size, read at a skew
.include $ROOT/benches/common/channel.spice

vddd vddd 0 {vdd}
vdda vdda 0 {vdd}
iref vdda iref 10u
xbias iref fast pb nb pb_inj nb_inj vocm vcm_b vdda 0 bias
xbfast vddd 0 0 vddd vddd fast sky130_fd_sc_hd__buf_1

* input common mode: a half step at 40 ns, then 80 mV ramps at 30 mV/ns centred on t_s = 80 + n 160 ns
.param a=0.08 tr=2.667n skew=0
vfix vfix 0 {vdd/4}
vin vin vfix pwl(0 0 40n 0 {40n+tr/2} {-a/2}
+ {80n-tr/2} {-a/2} {80n+tr/2} {a/2} {240n-tr/2} {a/2} {240n+tr/2} {-a/2}
+ {400n-tr/2} {-a/2} {400n+tr/2} {a/2} {560n-tr/2} {a/2} {560n+tr/2} {-a/2}
+ {720n-tr/2} {-a/2} {720n+tr/2} {a/2} {880n-tr/2} {a/2} {880n+tr/2} {-a/2})
* the input node: 14 pF of coupling cap from the ramp, 2 pF of channel load
xccp vin vinx sky130_fd_pr__cap_mim_m3_1 W=83.6 L=83.6 MF=1 m=1
cch vinx 0 2p
rvin vinx vfix 1Meg
xctrp vinx cmt_r sky130_fd_pr__cap_mim_m3_1 W=31.63 L=31.63 MF=1 m=1
xctrn vinx cmt_r sky130_fd_pr__cap_mim_m3_1 W=31.63 L=31.63 MF=1 m=1
xctfp vinx cmt_f sky130_fd_pr__cap_mim_m3_1 W=31.63 L=31.63 MF=1 m=1
xctfn vinx cmt_f sky130_fd_pr__cap_mim_m3_1 W=31.63 L=31.63 MF=1 m=1
rtr cmt_r vcm_b 2Meg
rtf cmt_f vcm_b 2Meg
rl cmt_r cmt_f 5k

* clocks of channel 1 (every 20 ns) and the reference (once a cycle)
vck1 ck1_src 0 pulse(0 {vdd} 15n 50p 50p 4.95n 20n)
vckr ckr_src 0 pulse(0 {vdd} {75n-skew} 50p 50p 4.95n 160n)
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
save v(xsw.x4.b) v(xsw.x4.tp) v(xsw.x4.tn) v(xsw.x1.tn) v(vinx) v(phi1) v(xsw.x1.ckdb) v(xsw.x1.ckd) v(xsw.x1.tp) v(xsw.x1.b) v(xsw.x1.w) v(xsw.x1.mp) v(xsw.jp) v(sum_p) v(sum_n) v(outp) v(outn) v(cmt_r) v(cmt_f) v(vcm_b)
tran 0.5n 900n
let q1 = (v(xsw.x1.b) - v(xsw.x1.tp))*50f + (v(xsw.x1.b) - v(xsw.x1.tn))*50f
let q4 = (v(xsw.x4.b) - v(xsw.x4.tp))*50f + (v(xsw.x4.b) - v(xsw.x4.tn))*50f
let dq = (q1 - q4)*1e18
meas tran dq_a find dq at=403n
meas tran dq_b find dq at=563n
meas tran dq_c find dq at=399n
wrdata kick.dat v(cmt_r) v(cmt_f) v(vinx) v(phi1) v(xsw.x1.ckdb) v(xsw.x1.ckd) v(xsw.x1.tp) v(xsw.x1.b) v(xsw.x1.w) v(xsw.x1.mp) v(xsw.jp) v(vcm_b)
let cm = (v(sum_p) + v(sum_n)) / 2
let x = v(outp) - v(outn)
meas tran cm_reset find cm at=170n
meas tran cm_1 find cm at=330n
meas tran cm_2 find cm at=490n
meas tran cm_3 find cm at=650n
meas tran cm_4 find cm at=810n
meas tran x0 find x at=215n
meas tran xs1 find x at=375n
meas tran xs2 find x at=535n
meas tran xs3 find x at=695n
meas tran xb find x at=200n
meas tran xc find x at=230n
meas tran xd find x at=244n
meas tran x4 find x at=855n
meas tran vcmb find v(vcm_b) at=170n
let cm_steps_mv = (cm_4 - cm_reset) * 1e3
let read_uv = (x4 - x0) * 1e6
let cm1_mv = (cm_1 - cm_reset) * 1e3
print cm_steps_mv cm1_mv read_uv
meas tran kick_a find v(cmt_r) at=399.8n
meas tran kick_b find v(cmt_r) at=400.1n
let kick_mv = (kick_b-kick_a)*1e3
print kick_mv
.endc
.end
