inj_transfer: differential transfer from the source to VINP/VINN at 21.875 MHz
.include $ROOT/benches/common/channel.spice

* Channel 0 and replica 0 are held in track, which is the load VIN always carries: one channel
* and one cell tracking. The small-signal source sits behind the 50 ohm of the bench.
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vsp srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac 0.5 180
rsp srcp inp 50
rsn srcn inn 50
vcm cm_src 0 0.8
rcm cm_src vcm_in 100
iref vdda iref 10u
vinj inj 0 0
vinjen inj_en 0 {vdd}
von on 0 {vdd}

xbias iref 0 pb nb pb_inj nb_inj vocm vcm_b vdda 0 bias
xinj inp inn vinp vinn cmt_r cmt_f vcm_in vcm_b inj inj_en pb_inj nb_inj vdda 0 inj_net
xsw cmt_r cmt_f on 0 0 0 0 vcm_b on 0 0 0 0 on 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rep ref vdda 0 vddd sw_array
rrep rep vcm_b 1k
rref ref vcm_b 1k
cw_vinp vinp 0 15f
cw_vinn vinn 0 15f
cw_cmt_r cmt_r 0 10f
cw_cmt_f cmt_f 0 10f
xch0 vinp vinn on vddd 0 channel_load
xch1 vinp vinn 0 vddd 0 channel_load
xch2 vinp vinn 0 vddd 0 channel_load
xch3 vinp vinn 0 vddd 0 channel_load
xchr vcm_in vcm_in 0 vddd 0 channel_load

.control
op
let g_on = v(xch0.xbp.g)
echo "log: channel 0 switch gate at the operating point $&g_on V"
ac lin 1 21.875meg 21.875meg
let vin_d = v(vinp) - v(vinn)
let pin_d = v(inp) - v(inn)
let src_d = v(srcp) - v(srcn)
let transfer = mag(vin_d / src_d)
let transfer_pins = mag(vin_d / pin_d)
let phase_deg = 180 / pi * cph(vin_d / src_d)
echo "transfer = $&transfer"
echo "transfer_pins = $&transfer_pins"
echo "transfer_phase_deg = $&phase_deg"
.endc
.end
