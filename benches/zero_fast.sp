zero_fast: whole detector, fast setting, reads at 0 ps and +2 ps in one transient with the input tone
* reltol 1e-3 for this bench, which sign-off runs thirty times under mismatch: it takes about 27% less
* time than the configuration's 3e-4, and two tt mismatch samples read 26.3 and 1.0 ps against 21.5
* and 1.4 ps at 3e-4 (failure note on the CI time at landing). A residue near the 0.5 ps limit must be
* confirmed at reltol 1e-4.
.option reltol=1e-3
.include $ROOT/spice/skewdet.spice
.include $ROOT/benches/common/channel.spice
.include $ROOT/benches/common/sequencer.spice
.include $ROOT/benches/common/harness.spice
.include $ROOT/benches/common/initial.spice

* sampling-window time grid
.include $ROOT/benches/common/sampling_grid.spice
xgrid sampling_grid_fast

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
xh outp outn read en_ch phi_ch phi_ref vdda vddd whole_circuit
+ fast=1 tone=0.2 skew_a=0 skew_b=2p

.control
save v(outp) v(outn) v(read) v(en_ch) v(phi_ch) v(phi_ref) i(vdda)
+ v(xh.xdut.cmt_r) v(xh.xdut.cmt_f) v(xh.xdut.sum_p) v(xh.xdut.sum_n)
tran 1n 2.16u
let x = v(outp) - v(outn)
let idd = -i(vdda)
wrdata zero.dat x v(read) v(en_ch) v(phi_ch) v(phi_ref) idd
+ v(xh.xdut.cmt_r) v(xh.xdut.cmt_f) v(xh.xdut.sum_p) v(xh.xdut.sum_n)
echo "sim_done = 1"
.endc
.end
