inj_ramp: the tap ramp against the channel's sampling edge, cells idle
.include $ROOT/benches/common/channel.spice
.include $ROOT/benches/common/front_end.spice

.param inj_on=1 cells_on=0 tone=0.2 cycle=160n xfr_len=80n t_first=37.5n t_en=117.5n t_cells=0
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
xfe vinp vinn vdda vddd front_end

.control
save v(vdda) v(xfe.cmt_r) v(xfe.cmt_f) v(vinp) v(vinn) v.xfe.vsupply_inj#branch v(xfe.xinj.d)
+ v(xfe.phi_sh0) v(xfe.inj) v(xfe.xinj.pu) v(xfe.xinj.pd) v(xfe.xinj.x) v(xfe.xinj.gup) v(xfe.xinj.gdn)
+ v(xfe.xinj.gvu) v(xfe.xinj.gvd) v(xfe.vcm_in) v(xfe.inp) v(xfe.inn)
let ncyc = 4
let period = 160n
let t_first = 197.5n
let tstop = t_first + ncyc * period
tran 0.05n $&tstop 0 0.05n
wrdata ramp.dat v(xfe.cmt_r) v(vinp) v(vinn) v.xfe.vsupply_inj#branch v(xfe.xinj.d) v(xfe.phi_sh0)
+ v(xfe.inj) v(xfe.xinj.pu) v(xfe.xinj.pd) v(xfe.xinj.x) v(xfe.xinj.gup) v(xfe.xinj.gdn)
+ v(xfe.xinj.gvu) v(xfe.xinj.gvd) v(xfe.vcm_in) v(xfe.inp) v(xfe.inn)

let tap = v(xfe.cmt_r)
let vcm = (v(vinp) + v(vinn)) / 2
let isup = v.xfe.vsupply_inj#branch
let dtap = deriv(tap)
let supply = 1e30
meas tran supply find v(vdda) at=1n
let half = supply / 2
let offset = vector(ncyc)
let slope = vector(ncyc)
let early = vector(ncyc)
let late = vector(ncyc)
let steepest = vector(ncyc)
let step_tap = vector(ncyc)
let step_vin = vector(ncyc)
let ipeak = vector(ncyc)
let start = vector(ncyc)
let before = vector(ncyc)
let lead = vector(ncyc)
let failed = 0
let n = 0
repeat $&ncyc
  let t0 = t_first + n * period
  let ta = t0 - 1n
  let tb = t0 + 8n
  let tw = t0 + 1n
  let v0 = 1e30
  let v1 = 1e30
  let c0 = 1e30
  let c1 = 1e30
  let tsamp = 1e30
  let tc = 1e30
  let ip = 1e30
  let dmax = 1e30
  let dmin = 1e30
  meas tran v0 find tap at=$&t0
  meas tran v1 find tap at=$&tb
  meas tran c0 find vcm at=$&t0
  meas tran c1 find vcm at=$&tb
  meas tran tsamp when v(xfe.phi_sh0)=$&half fall=1 from=$&tw to=$&tb
  let tinj = 1e30
  let tstart = 1e30
  let b1 = 1e30
  let b2 = 1e30
  meas tran tinj when v(xfe.inj)=$&half cross=1 from=$&ta to=$&tb
  let mid = (v0 + v1) / 2
  * ramp start: the tap 2 mV off its level at the INJ edge
  let v_inj = 1e30
  meas tran v_inj find tap at=$&tinj
  let moved = v_inj + 2m * (v1 - v0) / abs(v1 - v0)
  meas tran tstart when tap=$&moved cross=1 from=$&tinj to=$&tb
  * slope before the channel's own kick at t_s
  let pb1 = tsamp - 0.3n
  let pb2 = tsamp - 0.2n
  meas tran b1 find tap at=$&pb1
  meas tran b2 find tap at=$&pb2
  meas tran tc when tap=$&mid from=$&t0 to=$&tb
  meas tran ip max isup from=$&t0 to=$&tb
  meas tran dmax max dtap from=$&t0 to=$&tb
  meas tran dmin min dtap from=$&t0 to=$&tb
  let h = 0.1n
  let p1 = tc - h
  let p2 = tc + h
  let q1 = tc - 1n - h
  let q2 = tc - 1n + h
  let r1 = tc + 1n - h
  let r2 = tc + 1n + h
  let s1 = 1e30
  let s2 = 1e30
  let s3 = 1e30
  let s4 = 1e30
  let s5 = 1e30
  let s6 = 1e30
  meas tran s1 find tap at=$&p1
  meas tran s2 find tap at=$&p2
  meas tran s3 find tap at=$&q1
  meas tran s4 find tap at=$&q2
  meas tran s5 find tap at=$&r1
  meas tran s6 find tap at=$&r2
  if v0 > 1e29 | v1 > 1e29 | c0 > 1e29 | c1 > 1e29 | tsamp > 1e29 | tc > 1e29 | ip > 1e29 | dmax > 1e29 | dmin > 1e29
    let failed = 1
  end
  if s1 > 1e29 | s2 > 1e29 | s3 > 1e29 | s4 > 1e29 | s5 > 1e29 | s6 > 1e29
    let failed = 1
  end
  if tinj > 1e29 | v_inj > 1e29 | tstart > 1e29 | b1 > 1e29 | b2 > 1e29
    let failed = 1
  end
  let sl = (s2 - s1) / (2 * h)
  let offset[n] = tc - tsamp
  let slope[n] = sl
  let early[n] = (s4 - s3) / (2 * h) / sl
  let late[n] = (s6 - s5) / (2 * h) / sl
  let steepest[n] = max(dmax, -dmin) / abs(sl)
  let step_tap[n] = v1 - v0
  let step_vin[n] = c1 - c0
  let ipeak[n] = ip
  let start[n] = tstart - tsamp
  let before[n] = (b2 - b1) / 0.1n
  let lead[n] = tsamp - tinj
  let a1 = 1e12 * offset[n]
  let a2 = 1e-6 * sl
  let a3 = 100 * early[n]
  let a4 = 100 * late[n]
  let a5 = steepest[n]
  let a6 = 1e3 * step_tap[n]
  let a7 = 1e3 * step_vin[n]
  let a8 = 1e3 * ip
  echo "log: edge $&n crossing - t_s $&a1 ps, slope $&a2 mV/ns, at -1 ns $&a3 %, at +1 ns $&a4 %, steepest/slope $&a5, tap step $&a6 mV, vin step $&a7 mV, supply peak $&a8 mA"
  let n = n + 1
end

* the last rising (odd) and falling (even) edges
let kr = ncyc - 1
let kf = ncyc - 2
if failed = 0
  let offset_rise_ps = 1e12 * offset[kr]
  let offset_fall_ps = 1e12 * offset[kf]
  let slope_rise_mv_ns = 1e-6 * slope[kr]
  let slope_fall_mv_ns = 1e-6 * slope[kf]
  let early_rise_pct = 100 * early[kr]
  let late_rise_pct = 100 * late[kr]
  let early_fall_pct = 100 * early[kf]
  let late_fall_pct = 100 * late[kf]
  let steepest_rise = steepest[kr]
  let steepest_fall = steepest[kf]
  let step_tap_mv = 1e3 * step_tap[kr]
  let step_vin_mv = 1e3 * step_vin[kr]
  let ipeak_ma = 1e3 * vecmax(ipeak[kr,kf])
  let start_rise_ps = 1e12 * start[kr]
  let start_fall_ps = 1e12 * start[kf]
  let slope_before_rise_mv_ns = 1e-6 * before[kr]
  let slope_before_fall_mv_ns = 1e-6 * before[kf]
  let inj_lead_rise_ps = 1e12 * lead[kr]
  let inj_lead_fall_ps = 1e12 * lead[kf]
  echo "offset_rise_ps = $&offset_rise_ps"
  echo "offset_fall_ps = $&offset_fall_ps"
  echo "slope_rise_mv_ns = $&slope_rise_mv_ns"
  echo "slope_fall_mv_ns = $&slope_fall_mv_ns"
  echo "early_rise_pct = $&early_rise_pct"
  echo "late_rise_pct = $&late_rise_pct"
  echo "early_fall_pct = $&early_fall_pct"
  echo "late_fall_pct = $&late_fall_pct"
  echo "steepest_rise = $&steepest_rise"
  echo "steepest_fall = $&steepest_fall"
  echo "step_tap_mv = $&step_tap_mv"
  echo "step_vin_mv = $&step_vin_mv"
  echo "ipeak_ma = $&ipeak_ma"
  echo "start_rise_ps = $&start_rise_ps"
  echo "start_fall_ps = $&start_fall_ps"
  echo "slope_before_rise_mv_ns = $&slope_before_rise_mv_ns"
  echo "slope_before_fall_mv_ns = $&slope_before_fall_mv_ns"
  echo "inj_lead_rise_ps = $&inj_lead_rise_ps"
  echo "inj_lead_fall_ps = $&inj_lead_fall_ps"
else
  echo "error: a measure failed"
end
.endc
.end
