* input network, switch array and channels of the detector, with the phases of channel 0 from
* PWL sources through kit buffers; t_s = 40 ns + n 160 ns. The deck's parameters inj_on and
* cells_on switch the injection and the cells' phases.

.subckt front_end VINP VINN VDDA VDDD

* input tone, 0.8 Vppd at 21.875 MHz, through 50 ohm
vinp srcp 0 sin(0 0.2 21.875meg)
vinn srcn 0 sin(0 -0.2 21.875meg)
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
vphir phisr 0 pulse(0 {vdd} 35n 50p 50p 4.95n 160n)
xck0 phis0 phi_sh0 VDDD 0 clock_driver
xckr phisr phi_ref VDDD 0 clock_driver
xck1 phis1 phi_sh1 VDDD 0 clock_driver_light
xck2 phis2 phi_sh2 VDDD 0 clock_driver_light
xck3 phis3 phi_sh3 VDDD 0 clock_driver_light

* phases of channel 0 and the reference, fast setting
vinj injs 0 pulse(0 {vdd*inj_on} 37.5n 50p 50p 159.95n 320n)
ven ens 0 pulse(0 {vdd*cells_on} 30n 50p 50p 14.95n 160n)
viso isos 0 pulse(0 {vdd*cells_on} 30n 50p 50p 19.95n 160n)
vxfr xfrs 0 pulse(0 {vdd*cells_on} 45n 50p 50p 79.95n 160n)
xbinj injs 0 0 VDDD VDDD inj sky130_fd_sc_hd__buf_1
xben ens 0 0 VDDD VDDD en sky130_fd_sc_hd__buf_1
xbiso isos 0 0 VDDD VDDD iso sky130_fd_sc_hd__buf_2
xbxfr xfrs 0 0 VDDD VDDD xfr sky130_fd_sc_hd__buf_1

xbias iref 0 pb nb pb_inj nb_inj vocm vcm_b VDDA 0 bias
xinj inp inn VINP VINN vcm_in inj pb_inj nb_inj VDDA 0 inj_net
xsw VINP VINN phi_sh0 phi_sh1 phi_sh2 phi_sh3 phi_ref vcm_b
+ en 0 0 0 en iso 0 0 0 iso xfr 0 0 0 xfr xfr 0 0 0 xfr rep ref VDDA 0 VDDD sw_array
* the integrator's summing nodes, which sit at VCM_B, stand in as 1 k to VCM_B
rrep rep vcm_b 1k
rref ref vcm_b 1k

* four channels, and the reference's dummy channel
xch0 VINP VINN phi_sh0 VDDD 0 channel_load
xch1 VINP VINN phi_sh1 VDDD 0 channel_load
xch2 VINP VINN phi_sh2 VDDD 0 channel_load
xch3 VINP VINN phi_sh3 VDDD 0 channel_load
xchr vcm_in vcm_in phi_ref VDDD 0 channel_load
.ends front_end
