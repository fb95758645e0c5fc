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

xseq clk rst_n vddd vddd vddd 0 phi_sh0 inj en0 en1 en2 en3 en4
+ iso0 iso1 iso2 iso3 iso4 join0 join1 join2 join3 join4 xfr0 xfr1 xfr2 xfr3 xfr4
+ pol rst read ref_win fast_latched vddd 0 sequencer_cosim

* gate loads of the cells, wire estimates
cw_inj inj 0 30f
cw_en1 en1 0 20f
cw_en4 en4 0 20f
cw_iso1 iso1 0 20f
cw_iso4 iso4 0 20f
cw_join1 join1 0 20f
cw_join4 join4 0 20f
cw_xfr1 xfr1 0 20f
cw_xfr4 xfr4 0 20f
cw_pol pol 0 20f
cw_rst rst 0 20f
cw_read read 0 10f
cw_ref_win ref_win 0 10f

.control
save v(vddd) v(phi_sh1) v(inj) v(en1) v(en4) v(iso1) v(iso4) v(join1) v(join4)
+ v(xfr1) v(xfr4) v(pol) v(rst) v(read) v(ref_win)
tran 1n 2u

let half = mean(v(vddd)) / 2

* first read cycle of the first frame and its t_s
meas tran t_en1_on when v(en1)=$&half rise=1
let t_from = t_en1_on
meas tran t_s when v(phi_sh1)=$&half fall=1 td=$&t_from
let t_prev = t_s - 160e-9
let t_next = t_s + 160e-9

meas tran t_inj when v(inj)=$&half cross=1 td=$&t_from
meas tran t_en1_off when v(en1)=$&half fall=1 td=$&t_from
meas tran t_en4_on when v(en4)=$&half rise=1
meas tran t_en4_off when v(en4)=$&half fall=1 td=$&t_from
meas tran t_iso1_on when v(iso1)=$&half rise=1
meas tran t_iso1_off when v(iso1)=$&half fall=1 td=$&t_from
meas tran t_join1_on when v(join1)=$&half rise=1
meas tran t_join1_off when v(join1)=$&half fall=1 td=$&t_from
meas tran t_xfr1_on when v(xfr1)=$&half rise=1
meas tran t_xfr1_off when v(xfr1)=$&half fall=1 td=$&t_from
meas tran t_ref_on when v(ref_win)=$&half rise=1 td=$&t_prev
meas tran t_ref_off when v(ref_win)=$&half fall=1 td=$&t_from
meas tran t_pol_on when v(pol)=$&half rise=1
meas tran t_rst_off when v(rst)=$&half fall=1
meas tran t_read when v(read)=$&half rise=1

* edge times against t_s in ns, READ and RST against the warm-up cycle before
let inj_ns = (t_inj - t_s) * 1e9
let en1_on_ns = (t_en1_on - t_s) * 1e9
let en1_off_ns = (t_en1_off - t_s) * 1e9
let en4_on_ns = (t_en4_on - t_s) * 1e9
let en4_off_ns = (t_en4_off - t_s) * 1e9
let iso1_on_ns = (t_iso1_on - t_s) * 1e9
let iso1_off_ns = (t_iso1_off - t_s) * 1e9
let join1_on_ns = (t_join1_on - t_s) * 1e9
let join1_off_ns = (t_join1_off - t_s) * 1e9
let xfr1_on_ns = (t_xfr1_on - t_s) * 1e9
let xfr1_off_ns = (t_xfr1_off - t_s) * 1e9
let ref_on_ns = (t_ref_on - t_s) * 1e9
let ref_off_ns = (t_ref_off - t_s) * 1e9
let pol_on_ns = (t_pol_on - t_next) * 1e9
let rst_off_ns = (t_rst_off - t_prev) * 1e9
let read_ns = (t_read - t_prev) * 1e9

let errors = vector(16)
let errors[0] = abs(inj_ns + 2.5)
let errors[1] = abs(en1_on_ns + 10)
let errors[2] = abs(en1_off_ns - 5)
let errors[3] = abs(en4_on_ns + 10)
let errors[4] = abs(en4_off_ns - 5)
let errors[5] = abs(iso1_on_ns + 10)
let errors[6] = abs(iso1_off_ns - 10)
let errors[7] = abs(join1_on_ns - 5)
let errors[8] = abs(join1_off_ns - 85)
let errors[9] = abs(xfr1_on_ns - 5)
let errors[10] = abs(xfr1_off_ns - 85)
let errors[11] = abs(ref_on_ns + 10)
let errors[12] = abs(ref_off_ns - 5)
let errors[13] = abs(pol_on_ns + 10)
let errors[14] = abs(rst_off_ns - 15)
let errors[15] = abs(read_ns - 135)
let worst_ns = vecmax(errors)

echo "inj_ns = $&inj_ns"
echo "en1_on_ns = $&en1_on_ns"
echo "en1_off_ns = $&en1_off_ns"
echo "en4_on_ns = $&en4_on_ns"
echo "en4_off_ns = $&en4_off_ns"
echo "iso1_on_ns = $&iso1_on_ns"
echo "iso1_off_ns = $&iso1_off_ns"
echo "join1_on_ns = $&join1_on_ns"
echo "join1_off_ns = $&join1_off_ns"
echo "xfr1_on_ns = $&xfr1_on_ns"
echo "xfr1_off_ns = $&xfr1_off_ns"
echo "ref_win_on_ns = $&ref_on_ns"
echo "ref_win_off_ns = $&ref_off_ns"
echo "pol_on_ns = $&pol_on_ns"
echo "rst_off_ns = $&rst_off_ns"
echo "read_ns = $&read_ns"
echo "edge_error_ns = $&worst_ns"
.endc
.end
