kick: a channel's held sample with the cells tracking against idle, no injection
.include $ROOT/benches/common/channel.spice
.include $ROOT/benches/common/front_end.spice

.param inj_on=0 cells_on=1 tone=0.2 cycle=160n xfr_len=80n t_first=37.5n t_en=5n t_cells=0
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
xfe vinp vinn vdda vddd front_end

.control
save v(xfe.xch0.hp) v(xfe.xch0.hn) v(xfe.xinj.x) v(vinp) v(vinn)

* every held sample of channel 0 in the last two cycles, 4 ns after its switch opens
let nsamp = 16
let held_a = vector(nsamp)
let held_b = vector(nsamp)
let pass = 0
let failed = 0
repeat 2
  if pass = 1
    alterparam cells_on=0
    reset
  end
  tran 1n 680n
  let vheld = v(xfe.xch0.hp) - v(xfe.xch0.hn)
  let k = 0
  repeat $&nsamp
    let th = 40n + 2 * 160n + k * 20n + 4n
    let held = 1e30
    meas tran held find vheld at=$&th
    if held > 1e29
      let failed = 1
    end
    if pass = 0
      let held_a[k] = held
    else
      let held_b[k] = held
    end
    let k = k + 1
  end
  if pass = 0
    meas tran x_max max v(xfe.xinj.x)
    meas tran x_min min v(xfe.xinj.x)
    let vd = v(vinp) - v(vinn)
    meas tran vd_max max vd
    meas tran vd_min min vd
    echo "log: V(X) $&x_min to $&x_max V, VINP-VINN $&vd_min to $&vd_max V"
  end
  let pass = pass + 1
end
* a failed measure keeps its old value, so a failure withholds the figure
if failed = 0
  let kick_mv = 1e3 * vecmax(abs(held_a - held_b))
  echo "kick_mv = $&kick_mv"
else
  echo "error: a held-sample measure failed"
end
.endc
.end
