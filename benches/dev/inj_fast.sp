inj_fast: common-mode ramp at the taps, fast setting, cells tracking
.include $ROOT/benches/common/channel.spice
.include $ROOT/benches/common/front_end.spice

* INJ_EN rises half a cycle before the first toggle, in the middle of a plateau
.param inj_on=1 cells_on=1 tone=0.2 cycle=160n xfr_len=80n t_first=197.5n t_en=117.5n t_cells=0
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
xfe vinp vinn vdda vddd front_end

.control
save v(xfe.cmt_r) v(xfe.cmt_f) v(vinp) v(vinn) v.xfe.vsupply_inj#branch v(xfe.xinj.d)
+ v(xfe.inj) v(xfe.xinj.pbl) v(xfe.xinj.nbl)
let ncyc = 13
let nchange = ncyc - 2
let period = 160n
let t_first = 197.5n
let tstop = t_first + ncyc * period + 10n
tran 0.1n $&tstop 0 0.1n
wrdata ramp.dat v(xfe.cmt_r) v(xfe.cmt_f) v(vinp) v(vinn) v.xfe.vsupply_inj#branch v(xfe.xinj.d) v(xfe.inj) v(xfe.xinj.pbl) v(xfe.xinj.nbl)

let tap = v(xfe.cmt_r)
let tapf = v(xfe.cmt_f)
let vcm = (v(vinp) + v(vinn)) / 2
let isup = v.xfe.vsupply_inj#branch
let level = vector(ncyc)
let levelf = vector(ncyc)
let delta = vector(ncyc)
let slope = vector(ncyc)
let slope_early = vector(ncyc)
let slope_late = vector(ncyc)
let position = vector(ncyc)
let step_vin = vector(ncyc)
let crossing = vector(ncyc)
let ipeak = vector(ncyc)
let failed = 0
let n = 0
repeat $&ncyc
  let ts = t_first + 2.5n + n * period
  let ta = ts - 3n
  let tb = ts + 5n
  let tm1 = ts - 1n
  let tp1 = ts + 1n
  let w0 = ts - period
  let w1 = ts + period
  let lv = 1e30
  let lf = 1e30
  let sl = 1e30
  let se = 1e30
  let sp = 1e30
  let va = 1e30
  let vb = 1e30
  let ca = 1e30
  let cb = 1e30
  let ip = 1e30
  meas tran lv find tap at=$&ts
  meas tran lf find tapf at=$&ts
  let h = 0.1n
  let ts_a = ts - h
  let ts_b = ts + h
  let tm1_a = tm1 - h
  let tm1_b = tm1 + h
  let tp1_a = tp1 - h
  let tp1_b = tp1 + h
  let s1 = 1e30
  let s2 = 1e30
  let s3 = 1e30
  let s4 = 1e30
  let s5 = 1e30
  let s6 = 1e30
  meas tran s1 find tap at=$&ts_a
  meas tran s2 find tap at=$&ts_b
  meas tran s3 find tap at=$&tm1_a
  meas tran s4 find tap at=$&tm1_b
  meas tran s5 find tap at=$&tp1_a
  meas tran s6 find tap at=$&tp1_b
  if s1 < 1e29 & s2 < 1e29 & s3 < 1e29 & s4 < 1e29 & s5 < 1e29 & s6 < 1e29
    let sl = (s2 - s1) / (2 * h)
    let se = (s4 - s3) / (2 * h)
    let sp = (s6 - s5) / (2 * h)
  end
  meas tran va find tap at=$&ta
  meas tran vb find tap at=$&tb
  meas tran ca find vcm at=$&ta
  meas tran cb find vcm at=$&tb
  meas tran ip max isup from=$&ta to=$&tb
  if lv > 1e29 | lf > 1e29 | sl > 1e29 | se > 1e29 | sp > 1e29 | va > 1e29 | vb > 1e29 | ca > 1e29 | cb > 1e29 | ip > 1e29
    echo "error: a level, slope, step or current measure failed in cycle $&n"
    let failed = 1
  end
  let level[n] = lv
  let levelf[n] = lf
  let slope[n] = sl
  let slope_early[n] = se
  let slope_late[n] = sp
  let position[n] = (lv - va) / (vb - va)
  let step_vin[n] = cb - ca
  let ipeak[n] = ip
  if n > 0 & n < ncyc - 1
    let mn = 1e30
    meas tran mn avg tap from=$&w0 to=$&w1
    if mn > 1e29
      echo "error: the mean failed in cycle $&n"
      let failed = 1
    end
    let delta[n] = lv - mn
    let tc = 1e30
    meas tran tc when tap=$&mn from=$&ta to=$&tb
    if tc > 1e29
      echo "error: the mean crossing failed in cycle $&n"
      let failed = 1
    end
    let crossing[n] = tc - (ts - 2.5n)
  end
  let n = n + 1
end

* steady state: the last rising (even) and falling (odd) cycles with a full window
let kr = ncyc - 3
let kf = ncyc - 2
if kr % 2 = 1
  let kr = ncyc - 2
  let kf = ncyc - 3
end
let iavg = 1e30
let wa = t_first + 2.5n + kr * period
let wb = wa + 2 * period
meas tran iavg avg isup from=$&wa to=$&wb
let k = 0
repeat $&ncyc
  let a1 = level[k]
  let a2 = levelf[k]
  let a3 = slope[k]
  let a4 = position[k]
  let a5 = step_vin[k]
  let a6 = delta[k]
  let a7 = crossing[k]
  echo "log: cycle $&k tap_r $&a1 tap_f $&a2 V, slope $&a3 V/s, position $&a4, vin step $&a5 V, delta $&a6 V, crossing $&a7 s"
  let k = k + 1
end
if failed = 0
  let step_vin_mv = 1e3 * abs(step_vin[kr])
  let slope_rise_mv_ns = 1e-6 * slope[kr]
  let slope_fall_mv_ns = 1e-6 * slope[kf]
  let slope_rise_early_pct = 100 * slope_early[kr] / slope[kr]
  let slope_rise_late_pct = 100 * slope_late[kr] / slope[kr]
  let slope_fall_early_pct = 100 * slope_early[kf] / slope[kf]
  let slope_fall_late_pct = 100 * slope_late[kf] / slope[kf]
  let position_rise_pct = 100 * position[kr]
  let position_fall_pct = 100 * position[kf]
  let delta_rise_mv = 1e3 * delta[kr]
  let delta_fall_mv = 1e3 * delta[kf]
  let crossing_rise_ns = 1e9 * crossing[kr]
  let crossing_fall_ns = 1e9 * crossing[kf]
  let taps_apart_uv = 1e6 * (level[kr] - levelf[kr])
  let ipeak_ma = 1e3 * vecmax(ipeak)
  let iavg_ua = 1e6 * iavg
  * change per same-direction cycle, largest from cycle m on
  let change = vector(nchange)
  let m = 0
  repeat $&nchange
    let change[m] = abs(level[m + 2] - level[m])
    let m = m + 1
  end
  let change_after2_uv = 1e6 * vecmax(change[2,ncyc-3])
  let change_after6_uv = 1e6 * vecmax(change[6,ncyc-3])
  echo "step_vin_mv = $&step_vin_mv"
  echo "slope_rise_mv_ns = $&slope_rise_mv_ns"
  echo "slope_fall_mv_ns = $&slope_fall_mv_ns"
  echo "slope_rise_early_pct = $&slope_rise_early_pct"
  echo "slope_rise_late_pct = $&slope_rise_late_pct"
  echo "slope_fall_early_pct = $&slope_fall_early_pct"
  echo "slope_fall_late_pct = $&slope_fall_late_pct"
  echo "position_rise_pct = $&position_rise_pct"
  echo "position_fall_pct = $&position_fall_pct"
  echo "delta_rise_mv = $&delta_rise_mv"
  echo "delta_fall_mv = $&delta_fall_mv"
  echo "crossing_rise_ns = $&crossing_rise_ns"
  echo "crossing_fall_ns = $&crossing_fall_ns"
  echo "taps_apart_uv = $&taps_apart_uv"
  echo "change_after2_uv = $&change_after2_uv"
  echo "change_after6_uv = $&change_after6_uv"
  echo "ipeak_ma = $&ipeak_ma"
  echo "iavg_ua = $&iavg_ua"
else
  echo "error: a measure failed"
end
.endc
.end
