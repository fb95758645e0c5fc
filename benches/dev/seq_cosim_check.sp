seq_cosim_check: sequencer RTL in ngspice, channel 1, fast, edge times against t_s
.include $ROOT/benches/common/sequencer.spice

vddd vddd_src 0 {vdd}
rddd vddd_src vddd 0.1
cddd vddd 0 10p

* clock sources, edges 50 ps, then kit drivers
vclk clk_gen 0 pulse(0 {vdd} 10n 50p 50p 2.45n 5n)
vsh0 sh0_gen 0 pulse(0 {vdd} 10n 50p 50p 4.95n 20n)
vsh1 sh1_gen 0 pulse(0 {vdd} 15n 50p 50p 4.95n 20n)
vsh2 sh2_gen 0 pulse(0 {vdd} 20n 50p 50p 4.95n 20n)
vsh3 sh3_gen 0 pulse(0 {vdd} 25n 50p 50p 4.95n 20n)
rclk clk_gen clk_src 50
rsh0 sh0_gen sh0_src 50
rsh1 sh1_gen sh1_src 50
rsh2 sh2_gen sh2_src 50
rsh3 sh3_gen sh3_src 50
xdclk clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_4
xdsh0 sh0_src 0 0 vddd vddd phi_sh0 sky130_fd_sc_hd__buf_4
xdsh1 sh1_src 0 0 vddd vddd phi_sh1 sky130_fd_sc_hd__buf_4
xdsh2 sh2_src 0 0 vddd vddd phi_sh2 sky130_fd_sc_hd__buf_4
xdsh3 sh3_src 0 0 vddd vddd phi_sh3 sky130_fd_sc_hd__buf_4

* clock wire estimates
cw_clk clk 0 20f
cw_sh0 phi_sh0 0 20f
cw_sh1 phi_sh1 0 20f
cw_sh2 phi_sh2 0 20f
cw_sh3 phi_sh3 0 20f

* controls: run, fast, chan = 1
vrstn rstn_gen 0 pwl(0 0 20n 0 20.05n {vdd})
rrstn rstn_gen rstn_src 50
xdrst rstn_src 0 0 vddd vddd rst_n sky130_fd_sc_hd__buf_2

xseq clk rst_n vddd vddd vddd 0 phi_sh0 inj inj_en en0 en1 en2 en3 en4
+ iso0 iso1 iso2 iso3 iso4 join0 join1 join2 join3 join4 xfr0 xfr1 xfr2 xfr3 xfr4
+ pol chop rst read ref_win fast_latched vddd 0 sequencer_cosim

* gate loads of the cells, wire estimates
cw_inj inj 0 30f
cw_inj_en inj_en 0 20f
cw_en1 en1 0 20f
cw_en4 en4 0 20f
cw_iso1 iso1 0 20f
cw_iso4 iso4 0 20f
cw_join1 join1 0 20f
cw_join4 join4 0 20f
cw_xfr1 xfr1 0 20f
cw_xfr4 xfr4 0 20f
cw_pol pol 0 20f
cw_chop chop 0 20f
cw_rst rst 0 20f
cw_read read 0 10f
cw_ref_win ref_win 0 10f

.control
save v(vddd) v(phi_sh1) v(inj) v(inj_en) v(en1) v(en4) v(iso1) v(iso4) v(join1) v(join4)
+ v(xfr1) v(xfr4) v(pol) v(chop) v(rst) v(read) v(ref_win)
tran 1n 1.4u

let half = mean(v(vddd)) / 2

* a failed measure keeps its old value, so every one starts out of range
let t_en_reset = 1e30
let t_s0 = 1e30
let t_en1_on = 1e30
let t_s = 1e30
let t_en_last = 1e30
let t_s5 = 1e30
let t_inj_en_on = 1e30
let t_inj_first = 1e30
let t_inj = 1e30
let t_en1_off = 1e30
let t_en4_on = 1e30
let t_en4_off = 1e30
let t_iso1_on = 1e30
let t_iso1_off = 1e30
let t_iso4_on = 1e30
let t_iso4_off = 1e30
let t_join1_on = 1e30
let t_join1_off = 1e30
let t_join4_on = 1e30
let t_join4_off = 1e30
let t_xfr1_on = 1e30
let t_xfr1_off = 1e30
let t_xfr4_on = 1e30
let t_xfr4_off = 1e30
let t_ref_on = 1e30
let t_ref_off = 1e30
let t_pol = 1e30
let t_chop = 1e30
let t_rst_off = 1e30
let t_read_x0 = 1e30
let t_read_xn = 1e30
let t_read_xn_off = 1e30
let t_rst_on = 1e30

* t_s of the reset cycle, the warm-up cycle and the last read cycle of the first frame
meas tran t_en_reset when v(en1)=$&half rise=1
meas tran t_s0 when v(phi_sh1)=$&half fall=1 td=$&t_en_reset
meas tran t_en1_on when v(en1)=$&half rise=2
meas tran t_s when v(phi_sh1)=$&half fall=1 td=$&t_en1_on
meas tran t_en_last when v(en1)=$&half rise=6
meas tran t_s5 when v(phi_sh1)=$&half fall=1 td=$&t_en_last
let t_before = t_s - 20e-9
let t_s6 = t_s5 + 160e-9

* frame start
meas tran t_inj_en_on when v(inj_en)=$&half rise=1
meas tran t_inj_first when v(inj)=$&half cross=1 td=$&t_inj_en_on

* warm-up cycle
meas tran t_inj when v(inj)=$&half cross=1 td=$&t_before
meas tran t_en1_off when v(en1)=$&half fall=1 td=$&t_s
meas tran t_en4_on when v(en4)=$&half rise=1 td=$&t_before
meas tran t_en4_off when v(en4)=$&half fall=1 td=$&t_s
meas tran t_iso1_on when v(iso1)=$&half rise=1 td=$&t_before
meas tran t_iso1_off when v(iso1)=$&half fall=1 td=$&t_s
meas tran t_iso4_on when v(iso4)=$&half rise=1 td=$&t_before
meas tran t_iso4_off when v(iso4)=$&half fall=1 td=$&t_s
meas tran t_join1_on when v(join1)=$&half rise=1 td=$&t_s
meas tran t_join1_off when v(join1)=$&half fall=1 td=$&t_s
meas tran t_join4_on when v(join4)=$&half rise=1 td=$&t_s
meas tran t_join4_off when v(join4)=$&half fall=1 td=$&t_s
meas tran t_xfr1_on when v(xfr1)=$&half rise=1 td=$&t_s
meas tran t_xfr1_off when v(xfr1)=$&half fall=1 td=$&t_s
meas tran t_xfr4_on when v(xfr4)=$&half rise=1 td=$&t_s
meas tran t_xfr4_off when v(xfr4)=$&half fall=1 td=$&t_s
meas tran t_ref_on when v(ref_win)=$&half rise=1 td=$&t_before
meas tran t_ref_off when v(ref_win)=$&half fall=1 td=$&t_s
meas tran t_pol when v(pol)=$&half cross=1 td=$&t_s
meas tran t_chop when v(chop)=$&half cross=1 td=$&t_s
meas tran t_rst_off when v(rst)=$&half fall=1
meas tran t_read_x0 when v(read)=$&half rise=1

* X(N) and the reset of the next frame
meas tran t_read_xn when v(read)=$&half rise=2
meas tran t_read_xn_off when v(read)=$&half fall=1 td=$&t_read_xn
meas tran t_rst_on when v(rst)=$&half rise=1 td=$&t_read_xn

let times = vector(33)
let times[0] = t_en_reset
let times[1] = t_s0
let times[2] = t_en1_on
let times[3] = t_s
let times[4] = t_en_last
let times[5] = t_s5
let times[6] = t_inj_en_on
let times[7] = t_inj_first
let times[8] = t_inj
let times[9] = t_en1_off
let times[10] = t_en4_on
let times[11] = t_en4_off
let times[12] = t_iso1_on
let times[13] = t_iso1_off
let times[14] = t_iso4_on
let times[15] = t_iso4_off
let times[16] = t_join1_on
let times[17] = t_join1_off
let times[18] = t_join4_on
let times[19] = t_join4_off
let times[20] = t_xfr1_on
let times[21] = t_xfr1_off
let times[22] = t_xfr4_on
let times[23] = t_xfr4_off
let times[24] = t_ref_on
let times[25] = t_ref_off
let times[26] = t_pol
let times[27] = t_chop
let times[28] = t_rst_off
let times[29] = t_read_x0
let times[30] = t_read_xn
let times[31] = t_read_xn_off
let times[32] = t_rst_on

if vecmax(times) > 1e29
  echo "error: an edge measure failed"
else
  * edges in ns against t_s of the warm-up cycle, frame start against the reset cycle,
  * X(N) against the last read cycle and the next RST against the cycle after it
  let cycle_ns = (t_s - t_s0) * 1e9
  let last_cycle_ns = (t_s5 - t_s) * 1e9
  let inj_en_on_ns = (t_inj_en_on - t_s0) * 1e9
  let inj_first_ns = (t_inj_first - t_s0) * 1e9
  let inj_ns = (t_inj - t_s) * 1e9
  let en1_on_ns = (t_en1_on - t_s) * 1e9
  let en1_off_ns = (t_en1_off - t_s) * 1e9
  let en4_on_ns = (t_en4_on - t_s) * 1e9
  let en4_off_ns = (t_en4_off - t_s) * 1e9
  let iso1_on_ns = (t_iso1_on - t_s) * 1e9
  let iso1_off_ns = (t_iso1_off - t_s) * 1e9
  let iso4_on_ns = (t_iso4_on - t_s) * 1e9
  let iso4_off_ns = (t_iso4_off - t_s) * 1e9
  let join1_on_ns = (t_join1_on - t_s) * 1e9
  let join1_off_ns = (t_join1_off - t_s) * 1e9
  let join4_on_ns = (t_join4_on - t_s) * 1e9
  let join4_off_ns = (t_join4_off - t_s) * 1e9
  let xfr1_on_ns = (t_xfr1_on - t_s) * 1e9
  let xfr1_off_ns = (t_xfr1_off - t_s) * 1e9
  let xfr4_on_ns = (t_xfr4_on - t_s) * 1e9
  let xfr4_off_ns = (t_xfr4_off - t_s) * 1e9
  let ref_on_ns = (t_ref_on - t_s) * 1e9
  let ref_off_ns = (t_ref_off - t_s) * 1e9
  let pol_ns = (t_pol - t_s) * 1e9
  let chop_ns = (t_chop - t_s) * 1e9
  let rst_off_ns = (t_rst_off - t_s) * 1e9
  let read_x0_ns = (t_read_x0 - t_s) * 1e9
  let read_xn_ns = (t_read_xn - t_s5) * 1e9
  let read_xn_off_ns = (t_read_xn_off - t_s5) * 1e9
  let rst_on_ns = (t_rst_on - t_s6) * 1e9

  let errors = vector(30)
  let errors[0] = abs(cycle_ns - 160)
  let errors[1] = abs(last_cycle_ns - 640)
  let errors[2] = abs(inj_en_on_ns + 45)
  let errors[3] = abs(inj_first_ns + 2.5)
  let errors[4] = abs(inj_ns + 2.5)
  let errors[5] = abs(en1_on_ns + 15)
  let errors[6] = abs(en1_off_ns - 10)
  let errors[7] = abs(en4_on_ns + 15)
  let errors[8] = abs(en4_off_ns - 10)
  let errors[9] = abs(iso1_on_ns + 15)
  let errors[10] = abs(iso1_off_ns - 10)
  let errors[11] = abs(iso4_on_ns + 15)
  let errors[12] = abs(iso4_off_ns - 10)
  let errors[13] = abs(join1_on_ns - 5)
  let errors[14] = abs(join1_off_ns - 85)
  let errors[15] = abs(join4_on_ns - 5)
  let errors[16] = abs(join4_off_ns - 85)
  let errors[17] = abs(xfr1_on_ns - 5)
  let errors[18] = abs(xfr1_off_ns - 85)
  let errors[19] = abs(xfr4_on_ns - 5)
  let errors[20] = abs(xfr4_off_ns - 85)
  let errors[21] = abs(ref_on_ns + 10)
  let errors[22] = abs(ref_off_ns - 5)
  let errors[23] = abs(pol_ns - 95)
  let errors[24] = abs(chop_ns - 95)
  let errors[25] = abs(rst_off_ns - 100)
  let errors[26] = abs(read_x0_ns - 135)
  let errors[27] = abs(read_xn_ns - 135)
  let errors[28] = abs(read_xn_off_ns - 140)
  let errors[29] = abs(rst_on_ns + 5)
  let worst_ns = vecmax(errors)

  echo "cycle_ns = $&cycle_ns"
  echo "last_cycle_ns = $&last_cycle_ns"
  echo "inj_en_on_ns = $&inj_en_on_ns"
  echo "inj_first_ns = $&inj_first_ns"
  echo "inj_ns = $&inj_ns"
  echo "en1_on_ns = $&en1_on_ns"
  echo "en1_off_ns = $&en1_off_ns"
  echo "en4_on_ns = $&en4_on_ns"
  echo "en4_off_ns = $&en4_off_ns"
  echo "iso1_on_ns = $&iso1_on_ns"
  echo "iso1_off_ns = $&iso1_off_ns"
  echo "iso4_on_ns = $&iso4_on_ns"
  echo "iso4_off_ns = $&iso4_off_ns"
  echo "join1_on_ns = $&join1_on_ns"
  echo "join1_off_ns = $&join1_off_ns"
  echo "join4_on_ns = $&join4_on_ns"
  echo "join4_off_ns = $&join4_off_ns"
  echo "xfr1_on_ns = $&xfr1_on_ns"
  echo "xfr1_off_ns = $&xfr1_off_ns"
  echo "xfr4_on_ns = $&xfr4_on_ns"
  echo "xfr4_off_ns = $&xfr4_off_ns"
  echo "ref_win_on_ns = $&ref_on_ns"
  echo "ref_win_off_ns = $&ref_off_ns"
  echo "pol_ns = $&pol_ns"
  echo "chop_ns = $&chop_ns"
  echo "rst_off_ns = $&rst_off_ns"
  echo "read_x0_ns = $&read_x0_ns"
  echo "read_xn_ns = $&read_xn_ns"
  echo "read_xn_off_ns = $&read_xn_off_ns"
  echo "rst_on_ns = $&rst_on_ns"
  echo "edge_error_ns = $&worst_ns"
end
.endc
.end
