sw_timing: switch array alone, track-switch opening against the sampling switch and tracking lag
.include $ROOT/benches/common/channel.spice

vddd vddd 0 {vdd}
vdda vdda 0 {vdd}
vcmb vcm_b 0 {vdd/4}

* taps: 2 pF from each input node, ramping 30 mV/ns around t_s = 40 ns
vcm vin 0 pwl(0 {vdd/4} 38n {vdd/4} 42n {vdd/4+0.12})
xctrp vin cmt_r sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1 m=1
xctrn vin cmt_r sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1 m=1
xctfp vin cmt_f sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1 m=1
xctfn vin cmt_f sky130_fd_pr__cap_mim_m3_1 W=31.4 L=31.4 MF=1 m=1
rtr cmt_r vcm_b 500k
rtf cmt_f vcm_b 500k
rl cmt_r cmt_f 5k

* clocks of channel 1 and the reference, same driver
vck ck_src 0 pulse(0 {vdd} 35n 50p 50p 4.95n 20n)
xd1 ck_src phi1 vddd 0 clock_driver
xdr ck_src phir vddd 0 clock_driver
ven en_src 0 pwl(0 0 25n 0 25.05n {vdd} 50n {vdd} 50.05n 0)
xben en_src 0 0 vddd vddd en sky130_fd_sc_hd__buf_1
xbiso en_src 0 0 vddd vddd iso sky130_fd_sc_hd__buf_2

xsw cmt_r cmt_f 0 phi1 0 0 phir vcm_b 0 en 0 0 en 0 iso 0 0 iso 0 0 0 0 0 0 0 0 0 0
+ rep ref vdda 0 vddd sw_array
rrep rep vcm_b 1k
rref ref vcm_b 1k

.control
save v(phi1) v(xsw.x1.ckd) v(cmt_r) v(xsw.x1.tp) v(xsw.x1.b) v(xsw.x1.w) v(phir) v(xsw.x4.ckd) v(cmt_f) v(xsw.x4.tp)
+ v(ck_src) v(xsw.jp) v(xsw.jdp) v(xsw.x1.vl) v(xsw.x4.vl) v(vcm_b)
tran 1p 65n 30n
meas tran t_ms when v(phi1)=0.95 fall=1 from=39n
meas tran t_trk when v(xsw.x1.ckd)=0.95 fall=1 from=39n
let trk_delay_ps = (t_trk - t_ms)*1e12
meas tran t_msr when v(phir)=0.95 fall=1 from=39n
meas tran t_trkr when v(xsw.x4.ckd)=0.95 fall=1 from=39n
let trk_delay_ref_ps = (t_trkr - t_msr)*1e12
let lag = v(cmt_r) - v(xsw.x1.tp)
meas tran lag_mv avg lag from=39.0n to=39.8n
meas tran slope_a find v(cmt_r) at=39.0n
meas tran slope_b find v(cmt_r) at=39.8n
let slope_mv_ns = (slope_b - slope_a)/0.8
let tau_ps = lag_mv/slope_mv_ns*1e3
print trk_delay_ps trk_delay_ref_ps slope_mv_ns lag_mv tau_ps
meas tran edge_r when v(phi1)=1.35 fall=1 from=39n
meas tran edge_f when v(phi1)=0.45 fall=1 from=39n
let gate_edge_mv_ps = 0.9/((edge_f-edge_r)*1e12)*1e3
print gate_edge_mv_ps

* J bus against CMT_F and the dummy bus against CMT_R at the release
let jlag = v(cmt_f) - v(xsw.jp)
let jdlag = v(cmt_r) - v(xsw.jdp)
meas tran jlag_mv avg jlag from=39.0n to=39.8n
meas tran jdlag_mv avg jdlag from=39.0n to=39.8n
meas tran j_rel find v(xsw.jp) at=41n
meas tran jd_rel find v(xsw.jdp) at=41n
meas tran tp_rel find v(xsw.x1.tp) at=41n
meas tran tf_rel find v(xsw.x4.tp) at=41n
let j_minus_tops_mv = (j_rel - tf_rel)*1e3
let jd_minus_tops_mv = (jd_rel - tp_rel)*1e3
print jlag_mv jdlag_mv j_minus_tops_mv jd_minus_tops_mv

* local references at the sample
meas tran vl1 find v(xsw.x1.vl) at=t_ms
meas tran vl4 find v(xsw.x4.vl) at=t_msr
meas tran vcmb_ts find v(vcm_b) at=t_ms
let vl1_mv = (vl1 - vcmb_ts)*1e3
let vl4_mv = (vl4 - vcmb_ts)*1e3
print vl1_mv vl4_mv

* channel clock edge with its replica enabled (40 ns) and idle (60 ns)
meas tran src_on when v(ck_src)=0.9 fall=1 from=39n
meas tran phi_on when v(phi1)=0.9 fall=1 from=39n
meas tran src_off when v(ck_src)=0.9 fall=1 from=59n
meas tran phi_off when v(phi1)=0.9 fall=1 from=59n
let idle_edge_shift_ps = ((phi_off - src_off) - (phi_on - src_on))*1e12
print idle_edge_shift_ps
.endc
.end
