int_step: integrator step through the polarity switches and choppers, fast setting

* The transfer path is the 50 fF MIM between REP and REF with a floating step source in series,
* so the loop sees the real transfer feedback factor while a charge step reaches SUM_P and SUM_N.
* The integrator starts in reset, which sets its DC state; RST falls at 40 ns and the step comes at
* 100 ns. reset_settle_ns is how long X takes after the release to stay within 0.1 mV of its value
* just before the step. A 2 mV source in series with the OTA's INN stands for its offset (one sigma
* of the plan), so that the reset has something to hold.

.param cbus=3.02 cser=4.85 cout=6.92 vstep=30m

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* controls from kit buffers
vrst rst_src 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
xbrst rst_src 0 0 vddd vddd rst sky130_fd_sc_hd__buf_1
xbpol vddd 0 0 vddd vddd pol sky130_fd_sc_hd__buf_1
xbchop 0 0 0 vddd vddd chop sky130_fd_sc_hd__buf_1
xbfast vddd 0 0 vddd vddd fhi sky130_fd_sc_hd__buf_1
xbslow 0 0 0 vddd vddd flo sky130_fd_sc_hd__buf_1

* fast integrator under test
iref vdda iref 10u
xbias iref fhi pb nb pb_inj nb_inj vocm vcm_b vdda 0 bias
xota aip ain_os aop aon vocm fhi pb nb vdda 0 ota
vos ain_os ain dc 2m
xcaps rep ref sum_p sum_n outp outn aip ain aop aon pol chop rst vcm_b vocm vdda 0 int_caps
xcrep rep 0 sky130_fd_pr__cap_mim_m3_1 W=cbus L=cbus MF=1 m=1
xcref ref 0 sky130_fd_pr__cap_mim_m3_1 W=cbus L=cbus MF=1 m=1
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 W=cout L=cout MF=1 m=1
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 W=cout L=cout MF=1 m=1

* transfer path with the step source, 100 ps edge through 100 ohm
xser rep mid sky130_fd_pr__cap_mim_m3_1 W=cser L=cser MF=1 m=1
rsrc mid src 100
vstep src ref pwl(0 0 100n 0 100.1n {vstep})

* slow copy on its own supply, for the current only
vdda2 vdda2 0 {vdd}
iref2 vdda2 iref2 10u
xbias2 iref2 flo pb2 nb2 pbi2 nbi2 vocm2 vcmb2 vdda2 0 bias
xota2 aip2 ain2 aop2 aon2 vocm2 flo pb2 nb2 vdda2 0 ota
xcaps2 rp2 rf2 sp2 sn2 op2 on2 aip2 ain2 aop2 aon2 pol chop rst vcmb2 vocm2 vdda2 0 int_caps
xcrep2 rp2 0 sky130_fd_pr__cap_mim_m3_1 W=cbus L=cbus MF=1 m=1
xcref2 rf2 0 sky130_fd_pr__cap_mim_m3_1 W=cbus L=cbus MF=1 m=1
xclp2 op2 0 sky130_fd_pr__cap_mim_m3_1 W=cout L=cout MF=1 m=1
xcln2 on2 0 sky130_fd_pr__cap_mim_m3_1 W=cout L=cout MF=1 m=1

.control
save outp outn sum_p sum_n i(vdda) i(vdda2)
tran 20p 400n

let x = v(outp) - v(outn)
meas tran x0 avg x from=90n to=100n
meas tran x1 avg x from=380n to=400n
meas tran idd_f avg i(vdda) from=60n to=100n
meas tran idd_s avg i(vdda2) from=60n to=100n
let scm = (v(sum_p) + v(sum_n))/2
meas tran sum_cm avg scm from=90n to=100n
let step = x1 - x0
let band = 1e-3*abs(step)
let err = abs(x - x1) - band
meas tran tlast when err=0 cross=LAST
let settle_ns = (tlast - 100.05n)*1e9
* last sample outside the band between release and step; none means it never left
let outside = (abs(x - x0) gt 0.1m) * (time gt 40n) * (time lt 100n)
let rlast = vecmax(outside*time)
let reset_settle_ns = max(rlast - 40n, 0)*1e9
let step_mv = step*1e3
let x_reset_mv = x0*1e3
let sum_cm_mv = sum_cm*1e3
let idd_fast_ua = -idd_f*1e6
let idd_slow_ua = -idd_s*1e6
if tlast < 100.05n
  echo "the output never left the 0.1% band"
  quit 1
end
echo "settle_ns = $&settle_ns"
echo "reset_settle_ns = $&reset_settle_ns"
echo "x_reset_mv = $&x_reset_mv"
echo "sum_cm_mv = $&sum_cm_mv"
echo "step_mv = $&step_mv"
echo "idd_fast_ua = $&idd_fast_ua"
echo "idd_slow_ua = $&idd_slow_ua"
.endc
.end
