ota_loop: OTA loop gain with the integrator load, both speeds, transfer and hold

* The differential loop is broken at the OTA inputs by Middlebrook double injection: a series
* voltage and a shunt current, antisymmetric on the two halves, in two AC runs, then
* T = (Tv*Ti - 1)/(Tv + Ti + 2). The common-mode loop lies inside the OTA, so it is opened at the
* CMFB control net CMC and at the outputs by forcing each through 1 F (a short in AC, open at DC):
* T_cm = -(CMC from the forced output common mode) * (output common mode from the forced CMC).

.param cbus=3.02 cser=4.85 cout=6.92

* one integrator with its own bias; rep and ref are open for the transfer cap
.subckt integ oin_p oin_n sum_p sum_n outp outn rep ref fast vdda vddd
xbias iref 0 pb nb pb_inj nb_inj vocm vcm_b vdda 0 bias
iref vdda iref 10u
xota oin_p oin_n outp outn vocm fast pb nb vdda 0 ota
xcaps rep ref sum_p sum_n outp outn pol rst vcm_b vocm vdda 0 int_caps
xbpol vddd 0 0 vddd vddd pol sky130_fd_sc_hd__buf_1
xbrst 0 0 0 vddd vddd rst sky130_fd_sc_hd__buf_1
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
vfast fin 0 {vdd}
xbfast fin 0 0 vddd vddd fhi sky130_fd_sc_hd__buf_1
xbslow 0 0 0 vddd vddd flo sky130_fd_sc_hd__buf_1

* differential loop: fast/slow, transfer/hold
xd1 d1ip d1in d1sp d1sn d1op d1on d1rp d1rf fhi vdda vddd integ
xs1 d1rp d1rf sky130_fd_pr__cap_mim_m3_1 W=cser L=cser MF=1 m=1
vx1p d1in d1sp dc 0 ac 1
vx1n d1ip d1sn dc 0 ac 1 180
ix1p 0 d1in dc 0 ac 0
ix1n 0 d1ip dc 0 ac 0 180

xd2 d2ip d2in d2sp d2sn d2op d2on d2rp d2rf fhi vdda vddd integ
vx2p d2in d2sp dc 0 ac 1
vx2n d2ip d2sn dc 0 ac 1 180
ix2p 0 d2in dc 0 ac 0
ix2n 0 d2ip dc 0 ac 0 180

xd3 d3ip d3in d3sp d3sn d3op d3on d3rp d3rf flo vdda vddd integ
xs3 d3rp d3rf sky130_fd_pr__cap_mim_m3_1 W=cser L=cser MF=1 m=1
vx3p d3in d3sp dc 0 ac 1
vx3n d3ip d3sn dc 0 ac 1 180
ix3p 0 d3in dc 0 ac 0
ix3n 0 d3ip dc 0 ac 0 180

xd4 d4ip d4in d4sp d4sn d4op d4on d4rp d4rf flo vdda vddd integ
vx4p d4in d4sp dc 0 ac 1
vx4n d4ip d4sn dc 0 ac 1 180
ix4p 0 d4in dc 0 ac 0
ix4n 0 d4ip dc 0 ac 0 180

* common-mode loop: a = outputs forced, b = CMC forced
xa1 a1sn a1sp a1sp a1sn a1op a1on a1rp a1rf fhi vdda vddd integ
xsa1 a1rp a1rf sky130_fd_pr__cap_mim_m3_1 W=cser L=cser MF=1 m=1
va1 a1f 0 dc 0 ac 1
cfa1p a1f a1op 1
cfa1n a1f a1on 1
xb1 b1sn b1sp b1sp b1sn b1op b1on b1rp b1rf fhi vdda vddd integ
xsb1 b1rp b1rf sky130_fd_pr__cap_mim_m3_1 W=cser L=cser MF=1 m=1
vb1 b1f 0 dc 0 ac 1
cfb1 b1f xb1.xota.cmc 1

xa2 a2sn a2sp a2sp a2sn a2op a2on a2rp a2rf fhi vdda vddd integ
va2 a2f 0 dc 0 ac 1
cfa2p a2f a2op 1
cfa2n a2f a2on 1
xb2 b2sn b2sp b2sp b2sn b2op b2on b2rp b2rf fhi vdda vddd integ
vb2 b2f 0 dc 0 ac 1
cfb2 b2f xb2.xota.cmc 1

xa3 a3sn a3sp a3sp a3sn a3op a3on a3rp a3rf flo vdda vddd integ
xsa3 a3rp a3rf sky130_fd_pr__cap_mim_m3_1 W=cser L=cser MF=1 m=1
va3 a3f 0 dc 0 ac 1
cfa3p a3f a3op 1
cfa3n a3f a3on 1
xb3 b3sn b3sp b3sp b3sn b3op b3on b3rp b3rf flo vdda vddd integ
xsb3 b3rp b3rf sky130_fd_pr__cap_mim_m3_1 W=cser L=cser MF=1 m=1
vb3 b3f 0 dc 0 ac 1
cfb3 b3f xb3.xota.cmc 1

xa4 a4sn a4sp a4sp a4sn a4op a4on a4rp a4rf flo vdda vddd integ
va4 a4f 0 dc 0 ac 1
cfa4p a4f a4op 1
cfa4n a4f a4on 1
xb4 b4sn b4sp b4sp b4sn b4op b4on b4rp b4rf flo vdda vddd integ
vb4 b4f 0 dc 0 ac 1
cfb4 b4f xb4.xota.cmc 1

.control
save d1ip d1in d1sp d1op d1on d2ip d2in d2sp d3ip d3in d3sp d3op d3on d4ip d4in d4sp
+ i(vx1p) i(vx2p) i(vx3p) i(vx4p)
+ xa1.xota.cmc xa2.xota.cmc xa3.xota.cmc xa4.xota.cmc
+ b1op b1on b2op b2on b3op b3on b4op b4on

* voltage injection
ac dec 20 100 1e10
* current injection
foreach k 1 2 3 4
  alter @vx{$k}p[acmag] = 0
  alter @vx{$k}n[acmag] = 0
  alter @ix{$k}p[acmag] = 1
  alter @ix{$k}n[acmag] = 1
end
ac dec 20 100 1e10

* loop gains in the second plot
let tv1 = -ac1.d1sp/ac1.d1in
let tv2 = -ac1.d2sp/ac1.d2in
let tv3 = -ac1.d3sp/ac1.d3in
let tv4 = -ac1.d4sp/ac1.d4in
let ti1 = i(vx1p)/(1 - i(vx1p))
let ti2 = i(vx2p)/(1 - i(vx2p))
let ti3 = i(vx3p)/(1 - i(vx3p))
let ti4 = i(vx4p)/(1 - i(vx4p))
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let t3 = (tv3*ti3 - 1)/(tv3 + ti3 + 2)
let t4 = (tv4*ti4 - 1)/(tv4 + ti4 + 2)
let tc1 = -(ac1.xa1.xota.cmc)*(b1op + b1on)/2
let tc2 = -(ac1.xa2.xota.cmc)*(b2op + b2on)/2
let tc3 = -(ac1.xa3.xota.cmc)*(b3op + b3on)/2
let tc4 = -(ac1.xa4.xota.cmc)*(b4op + b4on)/2
let a1 = (ac1.d1op - ac1.d1on)/(ac1.d1ip - ac1.d1in)
let a3 = (ac1.d3op - ac1.d3on)/(ac1.d3ip - ac1.d3in)
let ga1 = db(a1)
let ga3 = db(a3)

* margins folded into (-180, 180], so an unstable loop reads negative
foreach n t1 t2 t3 t4 tc1 tc2 tc3 tc4
  let g_{$n} = db({$n})
  let p_{$n} = 180 + 180/pi*cph({$n})
  meas ac f_{$n} when g_{$n}=0 fall=1
  meas ac r_{$n} find p_{$n} at=f_{$n}
  let m_{$n} = r_{$n} - 360*floor((r_{$n} + 180)/360)
end
meas ac gdc1 find ga1 at=1k
meas ac gdc3 find ga3 at=1k
meas ac ugf1 when ga1=0 fall=1
meas ac ugf3 when ga3=0 fall=1

let pm_fast_deg = min(m_t1, m_t2)
let pm_slow_deg = min(m_t3, m_t4)
let pm_cm_fast_deg = min(m_tc1, m_tc2)
let pm_cm_slow_deg = min(m_tc3, m_tc4)
let dc_gain_fast_db = gdc1
let dc_gain_slow_db = gdc3
let gbw_fast_mhz = ugf1/1e6
let gbw_slow_mhz = ugf3/1e6
echo "pm_fast_deg = $&pm_fast_deg"
echo "pm_slow_deg = $&pm_slow_deg"
echo "pm_cm_fast_deg = $&pm_cm_fast_deg"
echo "pm_cm_slow_deg = $&pm_cm_slow_deg"
echo "dc_gain_fast_db = $&dc_gain_fast_db"
echo "dc_gain_slow_db = $&dc_gain_slow_db"
echo "gbw_fast_mhz = $&gbw_fast_mhz"
echo "gbw_slow_mhz = $&gbw_slow_mhz"
.endc
.end
