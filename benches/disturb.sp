disturb: a channel's held samples with the detector running against stopped
.include $ROOT/benches/common/channel.spice
.include $ROOT/benches/common/front_end.spice

* Stopped until 500 ns, then INJ_EN rises and the cells' phases start in the same cycle, as the
* sequencer starts them. The tone repeats every 320 ns (7 periods), so each sample of the last two
* cycles is compared with the sample taken 640 ns earlier, before the detector started. The
* stopped samples begin at 84 ns to leave out the channels' first track after the operating point.
* The held samples are read to 0.01 mV on 0.26 V: this bench keeps reltol 1e-4, where it agrees with
* reltol 1e-5 within 0.01 mV; at the whole-circuit benches' 3e-4 it read 0.18 mV high (failure note
* on the CI time-out). A step of up to 1 ns between the clock edges reads 0.757 mV at tt against 0.769
* with 0.1 ns, in 11% less time.
.option reltol=1e-4
.param inj_on=1 cells_on=1 tone=0.2 cycle=160n xfr_len=80n t_first=37.5n t_en=500n t_cells=500n
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
xfe vinp vinn vdda vddd front_end

.control
save v(xfe.xch0.hp) v(xfe.xch0.hn) v(xfe.xinj.x) v(vinp) v(vinn)
tran 1n 1030n

let vheld = v(xfe.xch0.hp) - v(xfe.xch0.hn)
let nsamp = 16
let shift = 640n
let dv = vector(nsamp)
let failed = 0
let k = 0
repeat $&nsamp
  let ta = 84n + k * 20n
  let tb = ta + shift
  let held_a = 1e30
  let held_b = 1e30
  meas tran held_a find vheld at=$&ta
  meas tran held_b find vheld at=$&tb
  if held_a > 1e29 | held_b > 1e29
    let failed = 1
  end
  let dv[k] = held_b - held_a
  let k = k + 1
end

let x_max = 1e30
let x_min = 1e30
meas tran x_max max v(xfe.xinj.x) from=600n to=1030n
meas tran x_min min v(xfe.xinj.x) from=600n to=1030n
let vd = v(vinp) - v(vinn)
let vd_max = 1e30
let vd_min = 1e30
meas tran vd_max max vd from=600n to=1030n
meas tran vd_min min vd from=600n to=1030n
echo "log: V(X) $&x_min to $&x_max V, VINP-VINN $&vd_min to $&vd_max V"
echo "log: held-sample change per sample (V)"
print dv

* a failed measure keeps its old value, so a failure withholds the figure
if failed = 0
  let dv_held_mv = 1e3 * vecmax(abs(dv))
  echo "dv_held_mv = $&dv_held_mv"
else
  echo "error: a held-sample measure failed"
end
.endc
.end
