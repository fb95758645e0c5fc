* whole detector around skewdet: input, clocks, channel loads and the sequencer
* Channel 1 is under test. The reference strobe is a copy of PHI_SH1's source moved earlier by
* the skew, switched from skew_a to skew_b at t_switch (between two read frames), and passes the
* sequencer's REF_WIN gate the way the ADC's clock generator would. shift moves every strobe
* against CLK_MAIN, and so against INJ; inject = 0 holds INJ low and parks the driver.

.subckt whole_circuit OUTP OUTN READ EN_CH PHI_CH PHI_REF VDDA VDDD
+ fast=1 tone=0.2 skew_a=2p skew_b=-2p t_switch=1.3u shift=0 inject=1 t_release=21n

* input tone through 50 ohm, AC-coupled inside the IP
vsrc_p src_p 0 sin(0 {tone} 21.875meg)
vsrc_n src_n 0 sin(0 {-tone} 21.875meg)
rsrc_p src_p inp 50
rsrc_n src_n inn 50
vcm vcm_src 0 0.8
rcm vcm_src vcm_in 100
iref VDDA iref 10u

* main clock and channel clocks, edges 50 ps at the source
* The reference trains carry one pulse a fast cycle, in the slot where the sequencer puts channel 1's
* t_s (80 ns + n 160 ns); a train that missed REF_WIN would leave the read without a reference edge.
* rst_n is released 1 ns after a CLK_MAIN edge, so the slot count does not hang on a tie.
vclk clk 0 pulse(0 {vdd} 10n 50p 50p 2.45n 5n)
vsh0 sh0_src 0 pulse(0 {vdd} {10n+shift} 50p 50p 4.95n 20n)
vsh1 sh1_src 0 pulse(0 {vdd} {15n+shift} 50p 50p 4.95n 20n)
vsh2 sh2_src 0 pulse(0 {vdd} {20n+shift} 50p 50p 4.95n 20n)
vsh3 sh3_src 0 pulse(0 {vdd} {25n+shift} 50p 50p 4.95n 20n)
vref_a ref_a 0 pulse(0 {vdd} {75n+shift-skew_a} 50p 50p 4.95n 160n)
vref_b ref_b 0 pulse(0 {vdd} {75n+shift-skew_b} 50p 50p 4.95n 160n)
vswitch select 0 pwl(0 0 {t_switch} 0 {t_switch+1n} 1)
bref ref_src 0 v = v(ref_a) * (1 - v(select)) + v(ref_b) * v(select)

* The channel under test and the reference pass the same and2 and clock driver. The other
* channels only load the input, so a lighter driver serves them. CLK_MAIN feeds only the
* sequencer's input bridge.
xg1 sh1_src VDDD 0 0 VDDD VDDD sh1_g sky130_fd_sc_hd__and2_1
xgr ref_src ref_win 0 0 VDDD VDDD ref_g sky130_fd_sc_hd__and2_1
xd1 sh1_g PHI_CH VDDD 0 clock_driver
xdr ref_g PHI_REF VDDD 0 clock_driver
xd0 sh0_src phi_sh0 VDDD 0 clock_driver_light
xd2 sh2_src phi_sh2 VDDD 0 clock_driver_light
xd3 sh3_src phi_sh3 VDDD 0 clock_driver_light

* four channels and the reference's dummy channel
xch0 vinp vinn phi_sh0 VDDD 0 channel_load
xch1 vinp vinn PHI_CH VDDD 0 channel_load
xch2 vinp vinn phi_sh2 VDDD 0 channel_load
xch3 vinp vinn phi_sh3 VDDD 0 channel_load
xchr vcm_in vcm_in PHI_REF VDDD 0 channel_load

* sequencer: channel 1
vrstn rst_n 0 pwl(0 0 {t_release} 0 {t_release+50p} {vdd})
xseq clk rst_n VDDD fast_net VDDD 0 phi_sh0 inj_seq inj_en_seq en0 EN_CH en2 en3 en4
+ iso0 iso1 iso2 iso3 iso4 join0 join1 join2 join3 join4 xfr0 xfr1 xfr2 xfr3 xfr4
+ pol chop rst READ ref_win fast_latched VDDD 0 sequencer_cosim
vfast fast_net 0 {fast*vdd}
vinject inject_en 0 {inject*vdd}
* INJ passes the same and2 and clock driver as the channel's clock, so that at the IP's pins it
* leads PHI_SH's fall by the timing table's 2.5 ns, less the load difference of the two drivers.
xgi inj_seq inject_en 0 0 VDDD VDDD inj_g sky130_fd_sc_hd__and2_1
xdi inj_g inj VDDD 0 clock_driver
xge inj_en_seq inject_en 0 0 VDDD VDDD inj_en sky130_fd_sc_hd__and2_1

xdut inp inn vinp vinn vcm_in iref phi_sh0 PHI_CH phi_sh2 phi_sh3 PHI_REF
+ inj inj_en en0 EN_CH en2 en3 en4 iso0 iso1 iso2 iso3 iso4 join0 join1 join2 join3 join4
+ xfr0 xfr1 xfr2 xfr3 xfr4 pol chop rst fast_latched OUTP OUTN VDDA 0 VDDD 0 skewdet

* next stage: 100 fF on each output
cload_p OUTP 0 100f
cload_n OUTN 0 100f
.ends whole_circuit
