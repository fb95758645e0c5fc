* disturb: injection and cell kickback on a channel's held sample

.include $ROOT/benches/common/channel.spice

.param inj_on=1 cells_on=1
.param hi={vdd}
.param inj_hi={vdd*inj_on}
.param ctl_hi={vdd*cells_on}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* input tone, 0.8 Vppd at 21.875 MHz, AC-coupled so centred on 0 V
vinp srcp 0 sin(0 0.2 21.875meg)
vinn srcn 0 sin(0 -0.2 21.875meg)
rsp srcp inp 50
rsn srcn inn 50
vcm cm_src 0 0.8
rcm cm_src vcm_in 100

* Bias stand-in until the bias cell exists: unit mirror devices at 10 uA, decoupled like the bias cell,
* and VCM_B from a 7.5 k divider with 2 pF
ipb pb_inj 0 10u
xpb pb_inj pb_inj vdda vdda sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpb pb_inj vdda sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
inb vdda nb_inj 10u
xnb nb_inj nb_inj 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcnb nb_inj 0 sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
rvb1 vdda vcm_b 30k
rvb2 vcm_b 0 10k
xcvb vcm_b 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1

* integrator summing nodes, held at VCM_B (stand-in)
rrep rep vcm_b 1k
rref ref vcm_b 1k

* clocks: PHI_SH[k] falls at t_s + 5k ns every 20 ns, PHI_REF once per cycle with channel 0
vphi0 phis0 0 pwl(0 0 35n 0 35.08n {hi} 40n {hi} 40.08n 0 55n 0) r=35n
vphi1 phis1 0 pwl(0 0 40n 0 40.08n {hi} 45n {hi} 45.08n 0 60n 0) r=40n
vphi2 phis2 0 pwl(0 0 45n 0 45.08n {hi} 50n {hi} 50.08n 0 65n 0) r=45n
vphi3 phis3 0 pwl(0 0 30n 0 30.08n {hi} 35n {hi} 35.08n 0 50n 0) r=30n
vphir phisr 0 pwl(0 0 35n 0 35.08n {hi} 40n {hi} 40.08n 0 195n 0) r=35n
xck0 phis0 phi_sh0 vddd 0 clock_driver
xck1 phis1 phi_sh1 vddd 0 clock_driver
xck2 phis2 phi_sh2 vddd 0 clock_driver
xck3 phis3 phi_sh3 vddd 0 clock_driver
xckr phisr phi_ref vddd 0 clock_driver

* controls for channel 0 and the reference, t_s = 40 ns in the first cycle
vinj injs 0 pwl(0 0 37.5n 0 37.58n {inj_hi} 197.5n {inj_hi} 197.58n 0 357.5n 0) r=37.5n
ven ens 0 pwl(0 0 30n 0 30.08n {ctl_hi} 45n {ctl_hi} 45.08n 0 190n 0) r=30n
viso isos 0 pwl(0 0 30n 0 30.08n {ctl_hi} 50n {ctl_hi} 50.08n 0 190n 0) r=30n
vjoin joins 0 pwl(0 0 45n 0 45.08n {ctl_hi} 125n {ctl_hi} 125.08n 0 205n 0) r=45n
xbinj injs inj vddd 0 logic_buffer
xben0 ens en0 vddd 0 logic_buffer
xben4 ens en4 vddd 0 logic_buffer
xbiso0 isos iso0 vddd 0 logic_buffer
xbiso4 isos iso4 vddd 0 logic_buffer
xbjoin0 joins join0 vddd 0 logic_buffer
xbjoin4 joins join4 vddd 0 logic_buffer
xbxfr0 joins xfr0 vddd 0 logic_buffer
xbxfr4 joins xfr4 vddd 0 logic_buffer

* device under test
xinj inp inn vinp vinn vcm_in inj pb_inj nb_inj vdda 0 inj_net
xsw vinp vinn phi_sh0 phi_sh1 phi_sh2 phi_sh3 phi_ref vcm_b
+ en0 0 0 0 en4 iso0 0 0 0 iso4 join0 0 0 0 join4 xfr0 0 0 0 xfr4
+ rep ref vdda 0 vddd sw_array

* four channels, and a dummy load on PHI_REF
xch0 vinp vinn phi_sh0 0 channel_load
xch1 vinp vinn phi_sh1 0 channel_load
xch2 vinp vinn phi_sh2 0 channel_load
xch3 vinp vinn phi_sh3 0 channel_load
xchr cm_src cm_src phi_ref 0 channel_load

.control
save v(xch0.hp) v(xch0.hn) v(xinj.x) v(vinp) v(vinn)
let nsamp = 8
let first = 2
let tstop = 40n + (first + nsamp) * 160n

* three runs: injection and cells on, injection off, cells idle too
let nrun = 0
repeat 3
  if nrun = 1
    alterparam inj_on=0
    reset
  end
  if nrun = 2
    alterparam cells_on=0
    reset
  end
  tran 10p $&tstop 0 20p
  let held = vector(nsamp)
  let k = 0
  repeat $&nsamp
    let th = 40n + (first + k) * 160n + 4n
    unlet hv
    meas tran hv find v(xch0.hp)-v(xch0.hn) at=$&th
    let held[k] = hv
    let k = k + 1
  end
  if nrun = 0
    meas tran x_max max v(xinj.x)
    meas tran x_min min v(xinj.x)
    let vd = v(vinp) - v(vinn)
    meas tran vd_max max vd
    meas tran vd_min min vd
    echo log: V(X) from $&x_min to $&x_max V, VINP-VINN from $&vd_min to $&vd_max V
  end
  if nrun = 0
    set run_on = $curplot
  end
  if nrun = 1
    set run_off = $curplot
  end
  if nrun = 2
    set run_idle = $curplot
  end
  let nrun = nrun + 1
end

* worst difference over the held samples
let held_on = {$run_on}.held
let held_off = {$run_off}.held
let held_idle = {$run_idle}.held
let dv = abs(held_on - held_off)
let kick = abs(held_off - held_idle)
echo log: held with injection $&held_on
echo log: held without injection $&held_off
echo log: held with idle cells $&held_idle
let dv_held_mv = 1e3 * vecmax(dv)
let kick_mv = 1e3 * vecmax(kick)
echo dv_held_mv = $&dv_held_mv
echo kick_mv = $&kick_mv
.endc
.end
