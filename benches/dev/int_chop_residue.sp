int_chop_residue: read residue of int_caps and the OTA alone, POL and CHOP toggling, no signal

* Two integrators side by side, each with its own bias, the 50 fF series cap between REP and REF
* (as in int_step) and 100 fF output loads. Copy a is nominal; copy b has 2 mV in series with the
* OTA's INN for its offset. POL and CHOP toggle together every 160 ns at 95 ns into each cycle, RST
* falls at 120 ns, X(0) is taken before 160 ns and X(4) before 800 ns, four toggles later and so in
* the same CHOP state.

.param cbus=3.02 cser=4.85 cout=6.92

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* controls from kit buffers, 100 ps edges at the sources
vrst rst_src 0 pwl(0 {vdd} 120n {vdd} 120.1n 0)
vpol pol_src 0 pulse({vdd} 0 95n 100p 100p 159.9n 320n)
vchop chop_src 0 pulse(0 {vdd} 95n 100p 100p 159.9n 320n)
xbrst rst_src 0 0 vddd vddd rst sky130_fd_sc_hd__buf_1
xbpol pol_src 0 0 vddd vddd pol sky130_fd_sc_hd__buf_1
xbchop chop_src 0 0 vddd vddd chop sky130_fd_sc_hd__buf_1
xbfast vddd 0 0 vddd vddd fhi sky130_fd_sc_hd__buf_1

.subckt integ outp outn sum_p sum_n pol chop rst fast vdda vos=0
iref vdda iref 10u
xbias iref fast pb nb pb_inj nb_inj vocm vcm_b vdda 0 bias
xota aip ain_os aop aon vocm fast pb nb vdda 0 ota
vos ain_os ain dc {vos}
xcaps rep ref sum_p sum_n outp outn aip ain aop aon pol chop rst vcm_b vocm vdda 0 int_caps
xcrep rep 0 sky130_fd_pr__cap_mim_m3_1 W=cbus L=cbus MF=1 m=1
xcref ref 0 sky130_fd_pr__cap_mim_m3_1 W=cbus L=cbus MF=1 m=1
xser rep ref sky130_fd_pr__cap_mim_m3_1 W=cser L=cser MF=1 m=1
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 W=cout L=cout MF=1 m=1
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 W=cout L=cout MF=1 m=1
.ends

xa aop aon asp asn pol chop rst fhi vdda integ vos=0
xb bop bon bsp bsn pol chop rst fhi vdda integ vos=2m

.control
save aop aon asp asn bop bon bsp bsn
let cf = 30e-15
tran 20p 800n

foreach c a b
  let x = v({$c}op) - v({$c}on)
  let scm = (v({$c}sp) + v({$c}sn))/2
  meas tran x0 avg x from=150n to=158n
  meas tran x4 avg x from=790n to=798n
  meas tran s0 avg scm from=150n to=158n
  meas tran s4 avg scm from=790n to=798n
  meas tran xr avg x from=100n to=118n
  let read_{$c}_uv = (x4 - x0)*1e6
  let charge_{$c}_ac = cf*(x4 - x0)/2*1e18
  let x0_{$c}_mv = x0*1e3
  let xreset_{$c}_mv = xr*1e3
  let sum_cm_{$c}_mv = s4*1e3
  let sum_drift_{$c}_mv = (s4 - s0)*1e3
  * X after every toggle settles, 60 ns into each hold
  foreach k 1 2 3 4
    let ta = 93e-9 + $k*160e-9
    let tb = 95e-9 + $k*160e-9
    meas tran xk avg x from=$&ta to=$&tb
    let xk_uv = (xk - x0)*1e6
    echo "copy $c X before toggle $k minus X(0): $&xk_uv uV"
  end
end
echo "read_nominal_uv = $&read_a_uv"
echo "charge_nominal_ac = $&charge_a_ac"
echo "read_offset_uv = $&read_b_uv"
echo "charge_offset_ac = $&charge_b_ac"
echo "x0_nominal_mv = $&x0_a_mv"
echo "x0_offset_mv = $&x0_b_mv"
echo "xreset_offset_mv = $&xreset_b_mv"
echo "sum_cm_nominal_mv = $&sum_cm_a_mv"
echo "sum_drift_nominal_mv = $&sum_drift_a_mv"
echo "sum_drift_offset_mv = $&sum_drift_b_mv"
.endc
.end
