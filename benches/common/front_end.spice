* input network, switch array and channels of the detector, with the phases of channel 0 from
* pulse and PWL sources through kit gates; t_s = 40 ns + n cycle. The deck's parameters inj_on and
* cells_on switch the injection and the cells' phases, INJ first rises at t_first (37.5 ns plus
* a whole number of cycles), INJ_EN at t_en and the cells' phases start at t_cells, cycle is
* 160 ns fast or 640 ns slow, and xfr_len is the transfer time (80 ns fast, 320 ns slow).
* Decks name the instance xfe, which the initial conditions at the end rely on.

.subckt front_end VINP VINN VDDA VDDD

* input tone, 0.8 Vppd at 21.875 MHz, through 50 ohm
vinp srcp 0 sin(0 {tone} 21.875meg)
vinn srcn 0 sin(0 {-tone} 21.875meg)
rsp srcp inp 50
rsn srcn inn 50
vcm cm_src 0 0.8
rcm cm_src vcm_in 100
iref VDDA iref 10u

* clocks: PHI_SH[k] high for the 5 ns before t_s + 5k ns, every 20 ns; PHI_REF once a cycle
vphi0 phis0 0 pulse(0 {vdd} 35n 50p 50p 4.95n 20n)
vphi1 phis1 0 pulse(0 {vdd} 40n 50p 50p 4.95n 20n)
vphi2 phis2 0 pulse(0 {vdd} 45n 50p 50p 4.95n 20n)
vphi3 phis3 0 pulse(0 {vdd} 30n 50p 50p 4.95n 20n)
vphir phisr 0 pulse(0 {vdd} 35n 50p 50p 4.95n {cycle})
* channel 0 and the reference pass an and2 before their driver, as in the whole circuit
xgk0 phis0 VDDD 0 0 VDDD VDDD phis0_g sky130_fd_sc_hd__and2_1
xgkr phisr VDDD 0 0 VDDD VDDD phisr_g sky130_fd_sc_hd__and2_1
xck0 phis0_g phi_sh0 VDDD 0 clock_driver
xckr phisr_g phi_ref VDDD 0 clock_driver
xck1 phis1 phi_sh1 VDDD 0 clock_driver_light
xck2 phis2 phi_sh2 VDDD 0 clock_driver_light
xck3 phis3 phi_sh3 VDDD 0 clock_driver_light

* phases of channel 0 and the reference: EN and ISO from t_s - 15 ns to t_s + 10 ns, INJ at
* t_s - 2.5 ns, JOIN and XFR from t_s + 5 ns; the cells' phases start at t_cells
* INJ and INJ_EN leave the sequencer through 200 ohm and pass the bench's and2 and the IP's buf_1,
* and INJ also the channel's clock driver, as in the whole circuit. The sequencer's INJ edge is
* 2.468 ns ahead of the channel clock's source edge there, so the source here starts 27 ps after
* t_first.
vinj injs 0 pulse(0 {vdd} {t_first+27p} 60p 60p {cycle-60p} {2*cycle})
vinjen injens 0 pwl(0 0 {t_en} 0 {t_en+60p} {vdd*inj_on})
rinj injs injs_r 200
rinjen injens injens_r 200
xginj injs_r VDDD 0 0 VDDD VDDD injs_g sky130_fd_sc_hd__and2_1
xginjen injens_r VDDD 0 0 VDDD VDDD injens_g sky130_fd_sc_hd__and2_1
vcells cells_run 0 pwl(0 0 {t_cells} 0 {t_cells+50p} {vdd*cells_on})
ven ens 0 pulse(0 {vdd} 25n 50p 50p 24.95n {cycle})
vxfr xfrs 0 pulse(0 {vdd} 45n 50p 50p {xfr_len-50p} {cycle})
xcinj injs_g injs_c VDDD 0 clock_driver
xbinj injs_c 0 0 VDDD VDDD inj sky130_fd_sc_hd__buf_1
xbinjen injens_g 0 0 VDDD VDDD inj_en sky130_fd_sc_hd__buf_1
xgen ens cells_run 0 0 VDDD VDDD en sky130_fd_sc_hd__and2_1
xgiso ens cells_run 0 0 VDDD VDDD iso sky130_fd_sc_hd__and2_2
xgxfr xfrs cells_run 0 0 VDDD VDDD xfr sky130_fd_sc_hd__and2_1

* the injection network has its own supply branch, so a deck can read its current
vsupply_inj VDDA vdda_inj 0
xbias iref 0 pb nb pb_inj nb_inj vocm vcm_b VDDA 0 bias
xinj inp inn VINP VINN cmt_r cmt_f vcm_in vcm_b inj inj_en pb_inj nb_inj vdda_inj 0 inj_net
xsw cmt_r cmt_f phi_sh0 phi_sh1 phi_sh2 phi_sh3 phi_ref vcm_b
+ en 0 0 0 en iso 0 0 0 iso xfr 0 0 0 xfr xfr 0 0 0 xfr rep ref VDDA 0 VDDD sw_array
* the integrator's summing nodes, which sit at VCM_B, stand in as 1 k to VCM_B
rrep rep vcm_b 1k
rref ref vcm_b 1k

* wire estimates
cw_vinp VINP 0 15f
cw_vinn VINN 0 15f
cw_cmt_r cmt_r 0 10f
cw_cmt_f cmt_f 0 10f

* four channels, and the reference's dummy channel
xch0 VINP VINN phi_sh0 VDDD 0 channel_load
xch1 VINP VINN phi_sh1 VDDD 0 channel_load
xch2 VINP VINN phi_sh2 VDDD 0 channel_load
xch3 VINP VINN phi_sh3 VDDD 0 channel_load
xchr vcm_in vcm_in phi_ref VDDD 0 channel_load
.ends front_end

* Initial conditions of the switch array's floating nodes
* The operating point leaves the cells' plates, mid nodes and J bus near 0 V, where nothing holds
* them, and the first track would pull each tap down for the rest of the run. They start at VCM_B.
.ic v(xfe.xsw.x0.tp)={vdd/4} v(xfe.xsw.x0.tn)={vdd/4} v(xfe.xsw.x0.b)={vdd/4} v(xfe.xsw.x0.w)={vdd/4}
.ic v(xfe.xsw.x0.mp)={vdd/4} v(xfe.xsw.x0.mn)={vdd/4}
.ic v(xfe.xsw.x1.tp)={vdd/4} v(xfe.xsw.x1.tn)={vdd/4} v(xfe.xsw.x1.b)={vdd/4} v(xfe.xsw.x1.w)={vdd/4}
.ic v(xfe.xsw.x1.mp)={vdd/4} v(xfe.xsw.x1.mn)={vdd/4}
.ic v(xfe.xsw.x2.tp)={vdd/4} v(xfe.xsw.x2.tn)={vdd/4} v(xfe.xsw.x2.b)={vdd/4} v(xfe.xsw.x2.w)={vdd/4}
.ic v(xfe.xsw.x2.mp)={vdd/4} v(xfe.xsw.x2.mn)={vdd/4}
.ic v(xfe.xsw.x3.tp)={vdd/4} v(xfe.xsw.x3.tn)={vdd/4} v(xfe.xsw.x3.b)={vdd/4} v(xfe.xsw.x3.w)={vdd/4}
.ic v(xfe.xsw.x3.mp)={vdd/4} v(xfe.xsw.x3.mn)={vdd/4}
.ic v(xfe.xsw.x4.tp)={vdd/4} v(xfe.xsw.x4.tn)={vdd/4} v(xfe.xsw.x4.b)={vdd/4} v(xfe.xsw.x4.w)={vdd/4}
.ic v(xfe.xsw.x4.mp)={vdd/4} v(xfe.xsw.x4.mn)={vdd/4}
.ic v(xfe.xsw.jp)={vdd/4} v(xfe.xsw.jn)={vdd/4}
