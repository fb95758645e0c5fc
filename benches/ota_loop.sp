ota_loop: OTA loop gain through the choppers, both speeds, transfer, hold and reset, both CHOP states

* The differential loop is broken between the input chopper (int_caps AIP/AIN) and the OTA inputs by
* Middlebrook double injection: a series voltage and a shunt current, antisymmetric on the two halves,
* in two AC runs, then T = (Tv*Ti - 1)/(Tv + Ti + 2). The common-mode loop lies inside the OTA, so it is
* opened at the CMFB control net CMC and at the OTA outputs by forcing each through 1 F (a short in AC,
* open at DC): T_cm = -(CMC from the forced output common mode) * (output common mode from the forced CMC).
* Copy names: d = differential, a and b = common mode; then f/s speed, t/h/r transfer, hold or reset,
* CHOP 0/1. In reset RST is high, MR1 and MR2 short each Cf and the OTA is a unity-gain buffer through
* the choppers; the reset copies keep the transfer cap between REP and REF, the heavier of the two loads.

.param cbus=3.02 cser=4.85 cout=6.92

* one integrator with its own bias; rep and ref are open for the transfer cap
* Every copy buffers its own FAST and CHOP. A buffer shared between copies coupled the large signal of
* the differential copies into the common-mode ones through the drawn OTA's FAST wiring (failure note
* on the shared FAST line).
.subckt integ oin_p oin_n cin_p cin_n aop aon rep ref fast_level chop_level rst_level vdda vddd
xbfast fast_level 0 0 vddd vddd fast sky130_fd_sc_hd__buf_1
xbchop chop_level 0 0 vddd vddd chop sky130_fd_sc_hd__buf_1
xbias iref 0 pb nb pb_inj nb_inj vocm vcm_b vdda 0 bias
iref vdda iref 10u
xota oin_p oin_n aop aon vocm fast pb nb vdda 0 ota
xcaps rep ref sum_p sum_n outp outn cin_p cin_n aop aon pol chop rst vcm_b vocm vdda 0 int_caps
xbpol vddd 0 0 vddd vddd pol sky130_fd_sc_hd__buf_1
xbrst rst_level 0 0 vddd vddd rst sky130_fd_sc_hd__buf_1
xcrep rep 0 sky130_fd_pr__cap_mim_m3_1 W=cbus L=cbus MF=1 m=1
xcref ref 0 sky130_fd_pr__cap_mim_m3_1 W=cbus L=cbus MF=1 m=1
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 W=cout L=cout MF=1 m=1
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 W=cout L=cout MF=1 m=1
* bench-only DC path for the floating summing nodes, corner near 10 kHz
rdcp sum_p vcm_b 100Meg
rdcn sum_n vcm_b 100Meg
.ends

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* differential loops
xdft0 dft0ip dft0in dft0cp dft0cn dft0op dft0on dft0rp dft0rf vddd 0 0 vdda vddd integ
xdft1 dft1ip dft1in dft1cp dft1cn dft1op dft1on dft1rp dft1rf vddd vddd 0 vdda vddd integ
xdfh0 dfh0ip dfh0in dfh0cp dfh0cn dfh0op dfh0on dfh0rp dfh0rf vddd 0 0 vdda vddd integ
xdfh1 dfh1ip dfh1in dfh1cp dfh1cn dfh1op dfh1on dfh1rp dfh1rf vddd vddd 0 vdda vddd integ
xdst0 dst0ip dst0in dst0cp dst0cn dst0op dst0on dst0rp dst0rf 0 0 0 vdda vddd integ
xdst1 dst1ip dst1in dst1cp dst1cn dst1op dst1on dst1rp dst1rf 0 vddd 0 vdda vddd integ
xdsh0 dsh0ip dsh0in dsh0cp dsh0cn dsh0op dsh0on dsh0rp dsh0rf 0 0 0 vdda vddd integ
xdsh1 dsh1ip dsh1in dsh1cp dsh1cn dsh1op dsh1on dsh1rp dsh1rf 0 vddd 0 vdda vddd integ
xdfr0 dfr0ip dfr0in dfr0cp dfr0cn dfr0op dfr0on dfr0rp dfr0rf vddd 0 vddd vdda vddd integ
xdfr1 dfr1ip dfr1in dfr1cp dfr1cn dfr1op dfr1on dfr1rp dfr1rf vddd vddd vddd vdda vddd integ
xdsr0 dsr0ip dsr0in dsr0cp dsr0cn dsr0op dsr0on dsr0rp dsr0rf 0 0 vddd vdda vddd integ
xdsr1 dsr1ip dsr1in dsr1cp dsr1cn dsr1op dsr1on dsr1rp dsr1rf 0 vddd vddd vdda vddd integ
xsdft0 dft0rp dft0rf sky130_fd_pr__cap_mim_m3_1 W=cser L=cser MF=1 m=1
xsdft1 dft1rp dft1rf sky130_fd_pr__cap_mim_m3_1 W=cser L=cser MF=1 m=1
xsdst0 dst0rp dst0rf sky130_fd_pr__cap_mim_m3_1 W=cser L=cser MF=1 m=1
xsdst1 dst1rp dst1rf sky130_fd_pr__cap_mim_m3_1 W=cser L=cser MF=1 m=1

xsdfr0 dfr0rp dfr0rf sky130_fd_pr__cap_mim_m3_1 W=cser L=cser MF=1 m=1
xsdfr1 dfr1rp dfr1rf sky130_fd_pr__cap_mim_m3_1 W=cser L=cser MF=1 m=1
xsdsr0 dsr0rp dsr0rf sky130_fd_pr__cap_mim_m3_1 W=cser L=cser MF=1 m=1
xsdsr1 dsr1rp dsr1rf sky130_fd_pr__cap_mim_m3_1 W=cser L=cser MF=1 m=1

vxpdft0 dft0in dft0cn dc 0 ac 1
vxndft0 dft0ip dft0cp dc 0 ac 1 180
ixpdft0 0 dft0in dc 0 ac 0
ixndft0 0 dft0ip dc 0 ac 0 180
vxpdft1 dft1in dft1cn dc 0 ac 1
vxndft1 dft1ip dft1cp dc 0 ac 1 180
ixpdft1 0 dft1in dc 0 ac 0
ixndft1 0 dft1ip dc 0 ac 0 180
vxpdfh0 dfh0in dfh0cn dc 0 ac 1
vxndfh0 dfh0ip dfh0cp dc 0 ac 1 180
ixpdfh0 0 dfh0in dc 0 ac 0
ixndfh0 0 dfh0ip dc 0 ac 0 180
vxpdfh1 dfh1in dfh1cn dc 0 ac 1
vxndfh1 dfh1ip dfh1cp dc 0 ac 1 180
ixpdfh1 0 dfh1in dc 0 ac 0
ixndfh1 0 dfh1ip dc 0 ac 0 180
vxpdst0 dst0in dst0cn dc 0 ac 1
vxndst0 dst0ip dst0cp dc 0 ac 1 180
ixpdst0 0 dst0in dc 0 ac 0
ixndst0 0 dst0ip dc 0 ac 0 180
vxpdst1 dst1in dst1cn dc 0 ac 1
vxndst1 dst1ip dst1cp dc 0 ac 1 180
ixpdst1 0 dst1in dc 0 ac 0
ixndst1 0 dst1ip dc 0 ac 0 180
vxpdsh0 dsh0in dsh0cn dc 0 ac 1
vxndsh0 dsh0ip dsh0cp dc 0 ac 1 180
ixpdsh0 0 dsh0in dc 0 ac 0
ixndsh0 0 dsh0ip dc 0 ac 0 180
vxpdsh1 dsh1in dsh1cn dc 0 ac 1
vxndsh1 dsh1ip dsh1cp dc 0 ac 1 180
ixpdsh1 0 dsh1in dc 0 ac 0
ixndsh1 0 dsh1ip dc 0 ac 0 180

vxpdfr0 dfr0in dfr0cn dc 0 ac 1
vxndfr0 dfr0ip dfr0cp dc 0 ac 1 180
ixpdfr0 0 dfr0in dc 0 ac 0
ixndfr0 0 dfr0ip dc 0 ac 0 180
vxpdfr1 dfr1in dfr1cn dc 0 ac 1
vxndfr1 dfr1ip dfr1cp dc 0 ac 1 180
ixpdfr1 0 dfr1in dc 0 ac 0
ixndfr1 0 dfr1ip dc 0 ac 0 180
vxpdsr0 dsr0in dsr0cn dc 0 ac 1
vxndsr0 dsr0ip dsr0cp dc 0 ac 1 180
ixpdsr0 0 dsr0in dc 0 ac 0
ixndsr0 0 dsr0ip dc 0 ac 0 180
vxpdsr1 dsr1in dsr1cn dc 0 ac 1
vxndsr1 dsr1ip dsr1cp dc 0 ac 1 180
ixpdsr1 0 dsr1in dc 0 ac 0
ixndsr1 0 dsr1ip dc 0 ac 0 180

* common-mode loops: a = OTA outputs forced, b = CMC forced
xaft0 aft0p aft0n aft0p aft0n aft0op aft0on aft0rp aft0rf vddd 0 0 vdda vddd integ
xaft1 aft1p aft1n aft1p aft1n aft1op aft1on aft1rp aft1rf vddd vddd 0 vdda vddd integ
xafh0 afh0p afh0n afh0p afh0n afh0op afh0on afh0rp afh0rf vddd 0 0 vdda vddd integ
xafh1 afh1p afh1n afh1p afh1n afh1op afh1on afh1rp afh1rf vddd vddd 0 vdda vddd integ
xast0 ast0p ast0n ast0p ast0n ast0op ast0on ast0rp ast0rf 0 0 0 vdda vddd integ
xast1 ast1p ast1n ast1p ast1n ast1op ast1on ast1rp ast1rf 0 vddd 0 vdda vddd integ
xash0 ash0p ash0n ash0p ash0n ash0op ash0on ash0rp ash0rf 0 0 0 vdda vddd integ
xash1 ash1p ash1n ash1p ash1n ash1op ash1on ash1rp ash1rf 0 vddd 0 vdda vddd integ
xafr0 afr0p afr0n afr0p afr0n afr0op afr0on afr0rp afr0rf vddd 0 vddd vdda vddd integ
xafr1 afr1p afr1n afr1p afr1n afr1op afr1on afr1rp afr1rf vddd vddd vddd vdda vddd integ
xasr0 asr0p asr0n asr0p asr0n asr0op asr0on asr0rp asr0rf 0 0 vddd vdda vddd integ
xasr1 asr1p asr1n asr1p asr1n asr1op asr1on asr1rp asr1rf 0 vddd vddd vdda vddd integ
xsaft0 aft0rp aft0rf sky130_fd_pr__cap_mim_m3_1 W=cser L=cser MF=1 m=1
xsaft1 aft1rp aft1rf sky130_fd_pr__cap_mim_m3_1 W=cser L=cser MF=1 m=1
xsast0 ast0rp ast0rf sky130_fd_pr__cap_mim_m3_1 W=cser L=cser MF=1 m=1
xsast1 ast1rp ast1rf sky130_fd_pr__cap_mim_m3_1 W=cser L=cser MF=1 m=1
xsafr0 afr0rp afr0rf sky130_fd_pr__cap_mim_m3_1 W=cser L=cser MF=1 m=1
xsafr1 afr1rp afr1rf sky130_fd_pr__cap_mim_m3_1 W=cser L=cser MF=1 m=1
xsasr0 asr0rp asr0rf sky130_fd_pr__cap_mim_m3_1 W=cser L=cser MF=1 m=1
xsasr1 asr1rp asr1rf sky130_fd_pr__cap_mim_m3_1 W=cser L=cser MF=1 m=1
vaft0 aft0f 0 dc 0 ac 1
cpaft0 aft0f aft0op 1
cnaft0 aft0f aft0on 1
vaft1 aft1f 0 dc 0 ac 1
cpaft1 aft1f aft1op 1
cnaft1 aft1f aft1on 1
vafh0 afh0f 0 dc 0 ac 1
cpafh0 afh0f afh0op 1
cnafh0 afh0f afh0on 1
vafh1 afh1f 0 dc 0 ac 1
cpafh1 afh1f afh1op 1
cnafh1 afh1f afh1on 1
vast0 ast0f 0 dc 0 ac 1
cpast0 ast0f ast0op 1
cnast0 ast0f ast0on 1
vast1 ast1f 0 dc 0 ac 1
cpast1 ast1f ast1op 1
cnast1 ast1f ast1on 1
vash0 ash0f 0 dc 0 ac 1
cpash0 ash0f ash0op 1
cnash0 ash0f ash0on 1
vash1 ash1f 0 dc 0 ac 1
cpash1 ash1f ash1op 1
cnash1 ash1f ash1on 1

vafr0 afr0f 0 dc 0 ac 1
cpafr0 afr0f afr0op 1
cnafr0 afr0f afr0on 1
vafr1 afr1f 0 dc 0 ac 1
cpafr1 afr1f afr1op 1
cnafr1 afr1f afr1on 1
vasr0 asr0f 0 dc 0 ac 1
cpasr0 asr0f asr0op 1
cnasr0 asr0f asr0on 1
vasr1 asr1f 0 dc 0 ac 1
cpasr1 asr1f asr1op 1
cnasr1 asr1f asr1on 1

xbft0 bft0p bft0n bft0p bft0n bft0op bft0on bft0rp bft0rf vddd 0 0 vdda vddd integ
xbft1 bft1p bft1n bft1p bft1n bft1op bft1on bft1rp bft1rf vddd vddd 0 vdda vddd integ
xbfh0 bfh0p bfh0n bfh0p bfh0n bfh0op bfh0on bfh0rp bfh0rf vddd 0 0 vdda vddd integ
xbfh1 bfh1p bfh1n bfh1p bfh1n bfh1op bfh1on bfh1rp bfh1rf vddd vddd 0 vdda vddd integ
xbst0 bst0p bst0n bst0p bst0n bst0op bst0on bst0rp bst0rf 0 0 0 vdda vddd integ
xbst1 bst1p bst1n bst1p bst1n bst1op bst1on bst1rp bst1rf 0 vddd 0 vdda vddd integ
xbsh0 bsh0p bsh0n bsh0p bsh0n bsh0op bsh0on bsh0rp bsh0rf 0 0 0 vdda vddd integ
xbsh1 bsh1p bsh1n bsh1p bsh1n bsh1op bsh1on bsh1rp bsh1rf 0 vddd 0 vdda vddd integ
xbfr0 bfr0p bfr0n bfr0p bfr0n bfr0op bfr0on bfr0rp bfr0rf vddd 0 vddd vdda vddd integ
xbfr1 bfr1p bfr1n bfr1p bfr1n bfr1op bfr1on bfr1rp bfr1rf vddd vddd vddd vdda vddd integ
xbsr0 bsr0p bsr0n bsr0p bsr0n bsr0op bsr0on bsr0rp bsr0rf 0 0 vddd vdda vddd integ
xbsr1 bsr1p bsr1n bsr1p bsr1n bsr1op bsr1on bsr1rp bsr1rf 0 vddd vddd vdda vddd integ
xsbft0 bft0rp bft0rf sky130_fd_pr__cap_mim_m3_1 W=cser L=cser MF=1 m=1
xsbft1 bft1rp bft1rf sky130_fd_pr__cap_mim_m3_1 W=cser L=cser MF=1 m=1
xsbst0 bst0rp bst0rf sky130_fd_pr__cap_mim_m3_1 W=cser L=cser MF=1 m=1
xsbst1 bst1rp bst1rf sky130_fd_pr__cap_mim_m3_1 W=cser L=cser MF=1 m=1
xsbfr0 bfr0rp bfr0rf sky130_fd_pr__cap_mim_m3_1 W=cser L=cser MF=1 m=1
xsbfr1 bfr1rp bfr1rf sky130_fd_pr__cap_mim_m3_1 W=cser L=cser MF=1 m=1
xsbsr0 bsr0rp bsr0rf sky130_fd_pr__cap_mim_m3_1 W=cser L=cser MF=1 m=1
xsbsr1 bsr1rp bsr1rf sky130_fd_pr__cap_mim_m3_1 W=cser L=cser MF=1 m=1
vbft0 bft0f 0 dc 0 ac 1
cbft0 bft0f xbft0.xota.cmc 1
vbft1 bft1f 0 dc 0 ac 1
cbft1 bft1f xbft1.xota.cmc 1
vbfh0 bfh0f 0 dc 0 ac 1
cbfh0 bfh0f xbfh0.xota.cmc 1
vbfh1 bfh1f 0 dc 0 ac 1
cbfh1 bfh1f xbfh1.xota.cmc 1
vbst0 bst0f 0 dc 0 ac 1
cbst0 bst0f xbst0.xota.cmc 1
vbst1 bst1f 0 dc 0 ac 1
cbst1 bst1f xbst1.xota.cmc 1
vbsh0 bsh0f 0 dc 0 ac 1
cbsh0 bsh0f xbsh0.xota.cmc 1
vbsh1 bsh1f 0 dc 0 ac 1
cbsh1 bsh1f xbsh1.xota.cmc 1

vbfr0 bfr0f 0 dc 0 ac 1
cbfr0 bfr0f xbfr0.xota.cmc 1
vbfr1 bfr1f 0 dc 0 ac 1
cbfr1 bfr1f xbfr1.xota.cmc 1
vbsr0 bsr0f 0 dc 0 ac 1
cbsr0 bsr0f xbsr0.xota.cmc 1
vbsr1 bsr1f 0 dc 0 ac 1
cbsr1 bsr1f xbsr1.xota.cmc 1

.control
save dft0ip dft0in dft0cn dft0op dft0on dft1ip dft1in dft1cn dft1op dft1on
+ dfh0ip dfh0in dfh0cn dfh1ip dfh1in dfh1cn
+ dst0ip dst0in dst0cn dst0op dst0on dst1ip dst1in dst1cn dst1op dst1on
+ dsh0ip dsh0in dsh0cn dsh1ip dsh1in dsh1cn
+ dfr0ip dfr0in dfr0cn dfr1ip dfr1in dfr1cn dsr0ip dsr0in dsr0cn dsr1ip dsr1in dsr1cn
+ i(vxpdft0) i(vxpdft1) i(vxpdfh0) i(vxpdfh1) i(vxpdst0) i(vxpdst1) i(vxpdsh0) i(vxpdsh1)
+ i(vxpdfr0) i(vxpdfr1) i(vxpdsr0) i(vxpdsr1)
+ xaft0.xota.cmc xaft1.xota.cmc xafh0.xota.cmc xafh1.xota.cmc
+ xast0.xota.cmc xast1.xota.cmc xash0.xota.cmc xash1.xota.cmc
+ xafr0.xota.cmc xafr1.xota.cmc xasr0.xota.cmc xasr1.xota.cmc
+ bft0op bft0on bft1op bft1on bfh0op bfh0on bfh1op bfh1on
+ bst0op bst0on bst1op bst1on bsh0op bsh0on bsh1op bsh1on
+ bfr0op bfr0on bfr1op bfr1on bsr0op bsr0on bsr1op bsr1on

* voltage injection
ac dec 20 100 1e10
* current injection
foreach k ft0 ft1 fh0 fh1 fr0 fr1 st0 st1 sh0 sh1 sr0 sr1
  alter @vxpd{$k}[acmag] = 0
  alter @vxnd{$k}[acmag] = 0
  alter @ixpd{$k}[acmag] = 1
  alter @ixnd{$k}[acmag] = 1
end
ac dec 20 100 1e10

* loop gains in the second plot; margins folded into (-180, 180], so an unstable loop reads negative
foreach k ft0 ft1 fh0 fh1 fr0 fr1 st0 st1 sh0 sh1 sr0 sr1
  let tv = -ac1.d{$k}cn/ac1.d{$k}in
  let ti = i(vxpd{$k})/(1 - i(vxpd{$k}))
  let t_d{$k} = (tv*ti - 1)/(tv + ti + 2)
  let t_c{$k} = -(ac1.xa{$k}.xota.cmc)*(b{$k}op + b{$k}on)/2
end
foreach n d c
  foreach k ft0 ft1 fh0 fh1 fr0 fr1 st0 st1 sh0 sh1 sr0 sr1
    let g_{$n}{$k} = db(t_{$n}{$k})
    let p_{$n}{$k} = 180 + 180/pi*cph(t_{$n}{$k})
    meas ac f_{$n}{$k} when g_{$n}{$k}=0 fall=1
    meas ac r_{$n}{$k} find p_{$n}{$k} at=f_{$n}{$k}
    let m_{$n}{$k} = r_{$n}{$k} - 360*floor((r_{$n}{$k} + 180)/360)
  end
end

* OTA gain from its own terminals
foreach k ft0 ft1 st0 st1
  let a_{$k} = db((ac1.d{$k}op - ac1.d{$k}on)/(ac1.d{$k}ip - ac1.d{$k}in))
  meas ac gdc_{$k} find a_{$k} at=1k
  meas ac ugf_{$k} when a_{$k}=0 fall=1
end

let pm_fast_deg = min(min(min(m_dft0, m_dft1), min(m_dfh0, m_dfh1)), min(m_dfr0, m_dfr1))
let pm_slow_deg = min(min(min(m_dst0, m_dst1), min(m_dsh0, m_dsh1)), min(m_dsr0, m_dsr1))
let pm_cm_fast_deg = min(min(min(m_cft0, m_cft1), min(m_cfh0, m_cfh1)), min(m_cfr0, m_cfr1))
let pm_cm_slow_deg = min(min(min(m_cst0, m_cst1), min(m_csh0, m_csh1)), min(m_csr0, m_csr1))
let dc_gain_fast_db = min(gdc_ft0, gdc_ft1)
let dc_gain_slow_db = min(gdc_st0, gdc_st1)
let gbw_fast_mhz = min(ugf_ft0, ugf_ft1)/1e6
let gbw_slow_mhz = min(ugf_st0, ugf_st1)/1e6
let xover_transfer_fast_mhz = min(f_dft0, f_dft1)/1e6
let xover_hold_fast_mhz = min(f_dfh0, f_dfh1)/1e6
echo "pm_fast_deg = $&pm_fast_deg"
echo "pm_slow_deg = $&pm_slow_deg"
echo "pm_cm_fast_deg = $&pm_cm_fast_deg"
echo "pm_cm_slow_deg = $&pm_cm_slow_deg"
echo "dc_gain_fast_db = $&dc_gain_fast_db"
echo "dc_gain_slow_db = $&dc_gain_slow_db"
echo "gbw_fast_mhz = $&gbw_fast_mhz"
echo "gbw_slow_mhz = $&gbw_slow_mhz"
echo "xover_transfer_fast_mhz = $&xover_transfer_fast_mhz"
let xover_reset_fast_mhz = min(f_dfr0, f_dfr1)/1e6
echo "xover_hold_fast_mhz = $&xover_hold_fast_mhz"
echo "xover_reset_fast_mhz = $&xover_reset_fast_mhz"
.endc
.end
